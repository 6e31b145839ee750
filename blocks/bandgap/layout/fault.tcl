# fault.tcl -- plants one layout fault in a COPY of the generated cells.
# Run with the copy's folder as working directory; env BG_FAULT names the
# fault; only the edited cell (or a new device cell) is saved, into that folder.
#   r1_short      metal1 strapped across every unit of the PTAT resistor R1   -> LVS
#   well_spacing  start-up p block moved up: its n-well 1 um from the
#                 op-amp's (HV n-well spacing is 2 um, nwell.8)              -> DRC
#   no_guard_ring guard ring of the start-up n block removed                 -> ring check
#   missized      one finger of M2 (core mirror) redrawn 1 um wider          -> LVS property
#   open_net      trunk of e1 (M1 drain to Q1 and MP2) cut below the core    -> LVS
#   dummy_pnp_removed  one dummy of the PNP ring (corner QD_0_0) deleted      -> LVS and ring check
#   casc_well_merged   n-well painted across the gap between the first cascode's
#                 well (M1C, on x1) and the core mirror's VDD n-well           -> LVS and ring check
#   pair_well_merged   n-well painted across the gap between the input pair's
#                 block (n-well on tail) and the VDD n-well above it         -> LVS and ring check
set srcdir [file dirname [file normalize [info script]]]
source $srcdir/bglib.tcl
snap internal
drc off
set f $env(BG_FAULT)
switch -- $f {
    r1_short {
        load bg_res
        set n 0
        foreach inst [property devices] {
            if {![regexp {^R1(_\d+)?$} $inst]} continue
            select cell $inst
            lassign [box values] a b c d
            set xc [expr {($a + $c) / 2}]
            bg::rect metal1 [expr {$xc - 100}] [expr {$b + 100}] [expr {$xc + 100}] [expr {$d - 100}]
            incr n
        }
        if {$n == 0} { error "r1_short: no R1 unit found" }
        writeall force bg_res
    }
    well_spacing {
        load bandgap
        select cell bg_opamp_p_0
        set above [lindex [box values] 1]
        select cell bg_start_p_0
        set top [lindex [box values] 3]
        # cell boxes are the n-wells of these blocks: leave 1.0 um between them
        move n [expr {$above - $top - 200}]
        writeall force bandgap
    }
    no_guard_ring {
        load bg_start_n
        lassign [property ring] x0 y0 x1 y1 w
        foreach r [list [list $x0 $y0 $x1 [expr {$y0+$w}]] [list $x0 [expr {$y1-$w}] $x1 $y1] \
                        [list $x0 $y0 [expr {$x0+$w}] $y1] [list [expr {$x1-$w}] $y0 $x1 $y1]] {
            box {*}$r
            erase mvpsubdiffcont
            erase mvpsubdiff
            erase viali
            erase locali
        }
        writeall force bg_start_n
    }
    missized {
        # the cell of the first M2 finger, from bg_core.mag's use lines
        set fh [open bg_core.mag]; set txt [read $fh]; close $fh
        load bg_core
        set inst [lindex [lsearch -all -inline -regexp [property devices] {^M2_}] 0]
        if {![regexp "use (\\S+) +$inst\\y" $txt -> oc]} { error "missized: no use line for $inst" }
        regexp {_w([0-9p]+)_l([0-9p]+)$} $oc -> w l
        set w [string map {p .} $w]; set l [string map {p .} $l]
        bg::parse_geo $oc pmos
        set nc [bg::devcell pmos [expr {$w + 1}] $l]
        load bg_core
        select cell $inst
        lassign [box values] a b c d
        lassign $bg::geo($oc,bbox) bx0 by0
        set ox [expr {$a - $bx0}]; set oy [expr {$b - $by0}]
        set oy2 [expr {$oy + [lindex $bg::geo($oc,diff) 1] - [lindex $bg::geo($nc,diff) 1]}]
        delete
        bg::place $nc $inst $ox $oy2
        writeall force bg_core
        puts "BG_FAULT_INFO $inst $oc -> $nc"
    }
    open_net {
        load bandgap
        lassign [property trunk_e1] x y0 y1
        set ys [lrange [property trunk_e1] 1 end]
        set hi [lindex $ys end]; set lo [lindex $ys end-1]
        set ym [expr {($hi + $lo) / 2}]
        box [expr {$x - 200}] [expr {$ym - 100}] [expr {$x + 200}] [expr {$ym + 100}]
        erase metal3
        writeall force bandgap
    }
    dummy_pnp_removed {
        load bg_pnp
        if {[lsearch -exact [property devices] QD_0_0] < 0} {
            error "dummy_pnp_removed: no dummy QD_0_0 in bg_pnp"
        }
        select cell QD_0_0
        delete
        writeall force bg_pnp
    }
    pair_well_merged {
        load bandgap
        # the p blocks' instance boxes are their n-wells; fill the gap between
        # the pair's block and the VDD-bodied p block right above it
        select cell bg_opamp_p_0
        lassign [box values] a0 b0 c0 d0
        set best ""
        foreach c {bg_mirror_p_0 bg_core_0 bg_start_p_0} {
            select clear
            if {[catch {select cell $c} got] || $got ne $c} continue
            lassign [box values] a1 b1 c1 d1
            if {$b1 >= $d0 && ($best eq "" || $b1 < [lindex $best 2])} { set best [list $a1 $c1 $b1] }
        }
        if {$best eq ""} { error "pair_well_merged: no p block above bg_opamp_p" }
        lassign $best a1 c1 b1
        select clear
        bg::rect nwell [expr {max($a0,$a1)}] [expr {$d0 - 10}] [expr {min($c0,$c1)}] [expr {$b1 + 10}]
        writeall force bandgap
    }
    casc_well_merged {
        # n-well painted across the gap between the first cascode's well (M1C, on
        # its source x1) and the core mirror's VDD n-well right above it
        load bg_casc
        set w0 [lindex [property wells] 0]
        lassign $w0 wx0 wy0 wx1 wy1 wnet
        select top cell
        lassign [box values] cx0 cy0
        load bandgap
        select cell bg_casc_0
        lassign [box values] ix0 iy0
        set dx [expr {$ix0 - $cx0}]; set dy [expr {$iy0 - $cy0}]
        select clear
        select cell bg_core_0
        lassign [box values] a1 b1 c1 d1
        select clear
        set top [expr {$wy1 + $dy}]
        if {$b1 <= $top} { error "casc_well_merged: bg_core is not above bg_casc" }
        bg::rect nwell [expr {max($wx0 + $dx, $a1)}] [expr {$top - 10}] [expr {min($wx1 + $dx, $c1)}] [expr {$b1 + 10}]
        writeall force bandgap
        puts "BG_FAULT_INFO well of $wnet merged with bg_core's"
    }
    default { error "unknown fault $f" }
}
puts "BG_FAULT_DONE $f"
quit -noprompt
