# fault.tcl -- plants one layout fault in a COPY of the generated vthref cells.
# Run with the copy's folder as working directory; env VT_FAULT names the fault;
# only the edited cell (or a new device cell) is saved, into that folder.
#   missized      one finger of MP2 (mirror output) redrawn 1 um wider: W 3 + 2
#                 instead of 2 + 2 (the schematic fault mp2_ratio's W 5)     -> LVS property, vref_nom_v
#   open_net      the VREF trunk cut between the core and the resistor       -> LVS
#   short_net     metal3 bridge between the n1 and pg trunks                 -> LVS
#   well_spacing  start-up p block moved up: its n-well 1 um from the
#                 mirror's (HV n-well spacing is 2 um, nwell.8)              -> DRC
#   no_guard_ring guard ring of the core block removed                       -> ring check
#   dummy_removed the nvt dummy at the right end of the core row deleted     -> LVS and ring check
set srcdir [file dirname [file normalize [info script]]]
source $srcdir/vtlib.tcl
snap internal
drc off
set f $env(VT_FAULT)

# trunk of `net` in the top cell: x and the heights of its ports
proc trunk {net} {
    set t [property trunk_$net]
    if {$t eq ""} { error "no trunk recorded for $net" }
    return $t
}

switch -- $f {
    missized {
        set fh [open vt_mirror.mag]; set txt [read $fh]; close $fh
        load vt_mirror
        set inst [lindex [lsearch -all -inline -regexp [property devices] {^MP2_}] 0]
        if {$inst eq ""} { error "missized: no MP2 finger in vt_mirror" }
        if {![regexp "use (\\S+) +$inst\\y" $txt -> oc]} { error "missized: no use line for $inst" }
        regexp {_w([0-9p]+)_l([0-9p]+)$} $oc -> w l
        set w [string map {p .} $w]; set l [string map {p .} $l]
        vt::parse_geo $oc pmos
        set nc [vt::devcell pmos [expr {$w + 1}] $l]
        load vt_mirror
        select cell $inst
        lassign [box values] a b c d
        lassign $vt::geo($oc,bbox) bx0 by0
        set ox [expr {$a - $bx0}]; set oy [expr {$b - $by0}]
        # the wider diffusion centred where the old one was
        lassign $vt::geo($oc,diff) - oy0 - oy1
        lassign $vt::geo($nc,diff) - ny0 - ny1
        set oy2 [expr {$oy + ($oy0 + $oy1)/2 - ($ny0 + $ny1)/2}]
        delete
        vt::place $nc $inst $ox $oy2
        writeall force vt_mirror $nc
        puts "VT_FAULT_INFO $inst $oc -> $nc"
    }
    open_net {
        load vthref
        lassign [trunk VREF] x
        set ys [lrange [trunk VREF] 1 end]
        if {[llength $ys] < 2} { error "open_net: VREF trunk has [llength $ys] ports" }
        # between the two lowest ports: the resistor's and the core's
        set ym [expr {([lindex $ys 0] + [lindex $ys 1]) / 2}]
        box [expr {$x - 200}] [expr {$ym - 100}] [expr {$x + 200}] [expr {$ym + 100}]
        erase metal3
        writeall force vthref
    }
    short_net {
        load vthref
        set a [trunk n1]; set b [trunk pg]
        set xa [lindex $a 0]; set xb [lindex $b 0]
        if {abs($xa - $xb) != 320} { error "short_net: n1 and pg trunks are not neighbours" }
        # a height on both trunks, as far as possible from any port of the two
        set lo [expr {max([lindex [lsort -integer [lrange $a 1 end]] 0], [lindex [lsort -integer [lrange $b 1 end]] 0])}]
        set hi [expr {min([lindex [lsort -integer [lrange $a 1 end]] end], [lindex [lsort -integer [lrange $b 1 end]] end])}]
        set ports [lsort -integer [concat [lrange $a 1 end] [lrange $b 1 end]]]
        set best -1; set ym ""
        foreach p $ports q [lrange $ports 1 end] {
            if {$q eq "" || $p < $lo || $q > $hi} continue
            if {$q - $p > $best} { set best [expr {$q - $p}]; set ym [expr {($p + $q) / 2}] }
        }
        if {$ym eq ""} { error "short_net: no common stretch of the n1 and pg trunks" }
        vt::hwire metal3 [expr {min($xa,$xb)}] [expr {max($xa,$xb)}] $ym 120
        writeall force vthref
        puts "VT_FAULT_INFO bridge at y=$ym"
    }
    well_spacing {
        load vthref
        select cell vt_mirror_0
        set above [lindex [box values] 1]
        select cell vt_start_p_0
        set top [lindex [box values] 3]
        # cell boxes are the n-wells of these blocks: leave 1.0 um between them
        move n [expr {$above - $top - 200}]
        writeall force vthref
    }
    no_guard_ring {
        load vt_core
        lassign [property ring] x0 y0 x1 y1 w
        foreach r [list [list $x0 $y0 $x1 [expr {$y0+$w}]] [list $x0 [expr {$y1-$w}] $x1 $y1] \
                        [list $x0 $y0 [expr {$x0+$w}] $y1] [list [expr {$x1-$w}] $y0 $x1 $y1]] {
            box {*}$r
            erase mvpsubdiffcont
            erase mvpsubdiff
            erase viali
            erase locali
        }
        writeall force vt_core
    }
    dummy_removed {
        load vt_core
        set inst [lindex [lsearch -all -inline -regexp [property devices] {^MND1_}] 0]
        if {$inst eq ""} { error "dummy_removed: no MND1 finger in vt_core" }
        select cell $inst
        delete
        writeall force vt_core
        puts "VT_FAULT_INFO $inst deleted"
    }
    default { error "unknown fault $f" }
}
puts "VT_FAULT_DONE $f"
quit -noprompt
