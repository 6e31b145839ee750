# toplib.tcl -- the floorplan and routes of the top macro impar_pm, in one place.
# Sourced by impar_pm.tcl (which draws the cell) and fault.tcl (which plants the
# faults on a copy).  Coordinates in microns; lay::u turns them into Magic internal
# units (the layout generators' shared helpers, blocks/common/layout/laylib.tcl, loaded with
# the LDO's library, blocks/ldo/layout/ldolib.tcl).
#
# Floorplan: the LDO at the origin; the bandgap above it, mirrored top to bottom
# (transform 1 0 0 0 -1 Y0), so that the two blocks' buses of metal3 trunks line
# up in x: the bandgap's VDD trunk ends right above the LDO's VIN trunk
# (x 3.5..4.5), and the bandgap's core n-well (bg_core, now at its bottom edge)
# faces the LDO's hold-off and amplifier n-wells (ld_hold_p, ld_ea_p) across
# TOP_GAP: the HV n-well spacing between the blocks (nwell.8: 2.0 um).
#
# Free channel: in both blocks x 0..3.2 carries no metal3 or metal4 (their
# trunks start at x 3.5, their metal4 at 3.8); VREF runs down it on metal3
# between two VSS shields from the bandgap's VREF trunk (x 5.3..5.9, reached by
# a metal4 jog over the VDD trunk) to the LDO's VREF trunk (x 11.7..12.3, bottom
# at y -283.9), and the shields are tied to the LDO's VSS trunk (x 37.1..38.1)
# by a metal4 strap.  The bandgap's VSS trunk (x 65.9..66.9, over the LDO's
# compensation capacitor) jogs west in the gap between the blocks to x 32.3..33.3
# and continues down an empty slot of the LDO's bus to the top of the LDO's VSS trunk.
# TRIM[2:0] (issue 14): the bandgap's trim trunks (x 6.9..10.7) end on its top edge,
# which the mirror turns to face the LDO across the gap.  Each is continued into the
# gap on metal3, bridged on metal4 over the VDD link, the VREF route and its shields
# to the west of x 0.6 (no block has metal3 or metal4 there), and runs on metal3 in
# the gap, clear of both blocks, to the macro's west edge: one line per bit, 0.4 um
# wide on a 1-um pitch, none crossing another.
# Pins: VDD and VOUT are metal5 pads with via4 arrays on the LDO's pass-device
# spines (the 5-mA path never uses a trunk); VSS a metal5 pad on the VSS link;
# VREF (monitor) a label on its metal3 route; TRIM[2:0] metal3 labels at the west
# end of their lines, on the macro's edge (the code comes from outside: fuses or a
# register).

namespace eval top {
    variable GAP 4.0             ;# bandgap core n-well above the LDO's n-wells (>= 2.0, nwell.8)
    variable BG_Y0 $GAP          ;# bandgap transform: (x, y) -> (x, BG_Y0 - y)
    # the bandgap's trunks (its own x; y in its own frame, mirrored by BG_Y0)
    variable BG_VREF_X {5.3 5.9}
    variable BG_VREF_JOG -18.0   ;# where the metal4 jog leaves its VREF trunk (trunk: up to its top edge, 0.7)
    variable BG_VDD_X {3.5 4.5}
    variable BG_VDD_END 0.7      ;# top end of its VDD trunk
    variable BG_VSS_X {65.9 66.9}
    variable BG_VSS_END 0.7
    # its TRIM[0], TRIM[1], TRIM[2] trunks and their top end (issue 14)
    variable BG_TRIM_X {{6.9 7.5} {8.5 9.1} {10.1 10.7}}
    variable BG_TRIM_END 0.7
    # the LDO's (at the origin)
    variable LD_VIN_TOP 0.1      ;# top end of its VIN trunk (x 3.5..4.5)
    variable LD_VREF_X {11.7 12.3}
    variable LD_VREF_BOT -283.9
    variable LD_VSS_X {37.1 38.1}
    variable LD_VSS_TOP -118.24
    variable LD_VIN_SPINE {51.655 58.855}   ;# pass block's metal4 spines, top at y -104.7
    variable LD_VOUT_SPINE {111.375 116.375}
    variable SPINE_TOP -104.7
    # VREF route and its shields (metal3)
    variable VREF_X 1.8          ;# centre of the vertical, 0.6 wide
    variable VREF_W 0.6
    variable VREF_Y -277.2       ;# centre of the horizontal into the LDO's trunk
    variable SH_W 0.4            ;# shield width
    variable SH_GAP 0.5          ;# shield to VREF (and to the VDD trunks)
    variable SH_TOP 24.0         ;# shields end above the jog (absolute y)
    variable VREF_LABEL_Y -150.0
    # VSS link (metal3, 1 um): from the bandgap's VSS trunk west in the gap at
    # VSS_GAP_Y to the slot x VSS_SLOT_X, down it, across at VSS_JOG_Y, down x 37.6
    variable VSS_GAP_Y 0.8       ;# centre of the jog in the gap (LDO metal3 below -1.0, the bandgap's above 3.3)
    variable VSS_SLOT_X {32.3 33.3}
    variable VSS_JOG_Y -94.5
    variable VSS_PAD_Y -50.0     ;# VSS pin pad on the link
    # TRIM lines in the gap (absolute y of TRIM[0], TRIM[1], TRIM[2]): the LDO's metal3
    # ends at -1.0 and its metal4 at -1.8 below them, the bandgap's trunks start at 3.3
    variable TRIM_Y {2.5 1.5 0.5}
    variable TRIM_W 0.4
    variable TRIM_DROP_X -0.5    ;# metal4 -> metal3, west of the VREF route's west shield (x 0.6)
    variable TRIM_PIN_L 2.0      ;# length of the pin label at the west end
}

# The bandgap's constants above are read off its bus, which the bandgap generator
# records in its top cell: property trunk_<net> = "x y_port ..." (internal units;
# a metal3 trunk 1 um wide for VDD/VSS, 0.6 um otherwise, from 1 um below its
# lowest port to 1 um above its highest).  A regenerated bandgap whose bus moved
# stops the macro here, with the numbers, instead of drawing a broken link.
proc top::check_bandgap {} {
    variable BG_VDD_X; variable BG_VDD_END; variable BG_VSS_X; variable BG_VSS_END
    variable BG_VREF_X; variable BG_VREF_JOG
    load bandgap
    set bad {}
    foreach {net xs end} [list VDD $BG_VDD_X $BG_VDD_END VSS $BG_VSS_X $BG_VSS_END VREF $BG_VREF_X {}] {
        set t [property trunk_$net]
        if {$t eq ""} { lappend bad "no property trunk_$net"; continue }
        set x [lindex $t 0]
        set ys [lsort -integer [lrange $t 1 end]]
        set w [expr {$net in {VDD VSS} ? 200 : 120}]
        set got [list [lay::um [expr {$x - $w/2}]] [lay::um [expr {$x + $w - $w/2}]]]
        if {[lay::u [lindex $got 0]] != [lay::u [lindex $xs 0]] || [lay::u [lindex $got 1]] != [lay::u [lindex $xs 1]]} {
            lappend bad "$net trunk at x $got um, floorplan BG_${net}_X {$xs}"
        }
        set top [expr {[lindex $ys end] + 200}]
        if {[property trunktop_$net] ne ""} { set top [property trunktop_$net] }   ;# a pin's trunk: to the edge
        if {$end ne "" && $top != [lay::u $end]} { lappend bad "$net trunk ends at y [lay::um $top] um, floorplan BG_${net}_END $end" }
        if {$net eq "VREF"} {
            set lo [expr {[lindex $ys 0] - 200}]
            if {[lay::u $BG_VREF_JOG] < $lo + 80 || [lay::u $BG_VREF_JOG] > $top - 80} {
                lappend bad "BG_VREF_JOG $BG_VREF_JOG um is off the VREF trunk ([lay::um $lo] .. [lay::um $top] um)"
            }
        }
    }
    if {[llength $bad]} { error "toplib.tcl: the bandgap's bus no longer fits the floorplan: [join $bad {; }]" }
}

proc top::c {pair} { return [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}] }
proc top::bg_y {y} { variable BG_Y0; return [expr {$BG_Y0 - $y}] }
# rectangle in microns
proc top::r {layer x1 y1 x2 y2} { lay::rect $layer [lay::u $x1] [lay::u $y1] [lay::u $x2] [lay::u $y2] }
proc top::v3 {x y} { lay::via3 [lay::u $x] [lay::u $y] }
# metal4 + metal5 pad over an area of metal4 (a spine or our own), via4 array; returns the cut count
proc top::m5pad {x1 y1 x2 y2} {
    top::r metal4 $x1 $y1 $x2 $y2
    top::r metal5 $x1 $y1 $x2 $y2
    return [lay::via4a [lay::u $x1] [lay::u $y1] [lay::u $x2] [lay::u $y2]]
}
proc top::pin {name layer x1 y1 x2 y2 port} {
    box [lay::u $x1] [lay::u $y1] [lay::u $x2] [lay::u $y2]
    label $name c $layer
    port make $port
}

# The VREF route's pieces as {layer x1 y1 x2 y2}; the vertical is cut by the vref_cut fault.
proc top::vref_vertical {} {
    variable VREF_X; variable VREF_W; variable VREF_Y; variable BG_VREF_JOG
    set h [expr {$VREF_W / 2.0}]
    return [list metal3 [expr {$VREF_X - $h}] [expr {$VREF_Y - $h}] [expr {$VREF_X + $h}] [expr {[top::bg_y $BG_VREF_JOG] + $h}]]
}

proc top::draw {} {
    variable BG_Y0; variable GAP
    variable BG_VREF_X; variable BG_VREF_JOG; variable BG_VDD_X; variable BG_VDD_END
    variable BG_VSS_X; variable BG_VSS_END
    variable LD_VIN_TOP; variable LD_VREF_X; variable LD_VREF_BOT; variable LD_VSS_X; variable LD_VSS_TOP
    variable LD_VIN_SPINE; variable LD_VOUT_SPINE; variable SPINE_TOP
    variable VREF_X; variable VREF_W; variable VREF_Y; variable SH_W; variable SH_GAP; variable SH_TOP
    variable VREF_LABEL_Y; variable VSS_JOG_Y; variable VSS_PAD_Y; variable VSS_GAP_Y; variable VSS_SLOT_X
    variable BG_TRIM_X; variable BG_TRIM_END; variable TRIM_Y; variable TRIM_W; variable TRIM_DROP_X; variable TRIM_PIN_L
    set h [expr {$VREF_W / 2.0}]

    # ---- the blocks (their committed cells, placed, never rewritten)
    box 0 0 0 0
    getcell ldo child 0 0 parent 0 0
    identify xldo
    getcell bandgap v child 0 0 parent 0 [lay::u $BG_Y0]
    identify xbg

    # ---- VDD: the bandgap's VDD trunk meets the LDO's VIN trunk across the gap
    lassign $BG_VDD_X x1 x2
    top::r metal3 $x1 [expr {$LD_VIN_TOP - 0.1}] $x2 [expr {[top::bg_y $BG_VDD_END] + 0.3}]

    # ---- VREF: metal4 jog from the bandgap's trunk over its VDD trunk into the channel
    set yj [top::bg_y $BG_VREF_JOG]
    set xb [top::c $BG_VREF_X]
    top::v3 $xb $yj
    top::r metal4 $VREF_X [expr {$yj - 0.2}] $xb [expr {$yj + 0.2}]
    top::v3 $VREF_X $yj
    top::r {*}[top::vref_vertical]
    # across into the LDO's VREF trunk (its bottom part)
    lassign $LD_VREF_X lx1 lx2
    top::r metal3 [expr {$VREF_X - $h}] [expr {$VREF_Y - $h}] $lx2 [expr {$VREF_Y + $h}]
    # ---- VSS shields: west + south (one L), east + north (another L)
    set wx2 [expr {$VREF_X - $h - $SH_GAP}];  set wx1 [expr {$wx2 - $SH_W}]
    set ex1 [expr {$VREF_X + $h + $SH_GAP}];  set ex2 [expr {$ex1 + $SH_W}]
    set sy2 [expr {$VREF_Y - $h - $SH_GAP}];  set sy1 [expr {$sy2 - $SH_W}]
    set ny1 [expr {$VREF_Y + $h + $SH_GAP}];  set ny2 [expr {$ny1 + $SH_W}]
    set shx [expr {$lx1 - $SH_GAP}]          ;# shields stop short of the LDO's VREF trunk
    top::r metal3 $wx1 $sy1 $wx2 $SH_TOP
    top::r metal3 $wx1 $sy1 $shx $sy2
    top::r metal3 $ex1 $ny1 $ex2 $SH_TOP
    top::r metal3 $ex1 $ny1 $shx $ny2
    # tie both to the LDO's VSS trunk: a metal4 strap over the horizontal part
    lassign $LD_VSS_X vx1 vx2
    top::r metal4 $wx1 [expr {$sy1 - 0.2}] $vx2 [expr {$ny2 + 0.2}]
    foreach x [list [expr {$ex2 + 1.0}] [expr {$ex2 + 4.0}] [expr {$shx - 0.3}]] {
        top::v3 $x [expr {($sy1 + $sy2) / 2.0}]
        top::v3 $x [expr {($ny1 + $ny2) / 2.0}]
    }
    foreach y [list [expr {$VREF_Y - 0.8}] $VREF_Y [expr {$VREF_Y + 0.8}]] { top::v3 [top::c $LD_VSS_X] $y }

    # ---- VSS: the bandgap's VSS trunk west in the gap, down an empty slot of the LDO's
    # bus, across to the top of its VSS trunk
    lassign $BG_VSS_X bx1 bx2
    lassign $VSS_SLOT_X sx1 sx2
    top::r metal3 $bx1 [expr {$VSS_GAP_Y - 0.5}] $bx2 [expr {[top::bg_y $BG_VSS_END] + 0.3}]
    top::r metal3 $sx1 [expr {$VSS_GAP_Y - 0.5}] $bx2 [expr {$VSS_GAP_Y + 0.5}]
    top::r metal3 $sx1 [expr {$VSS_JOG_Y - 0.5}] $sx2 [expr {$VSS_GAP_Y + 0.5}]
    top::r metal3 $sx1 [expr {$VSS_JOG_Y - 0.5}] $vx2 [expr {$VSS_JOG_Y + 0.5}]
    top::r metal3 $vx1 [expr {$LD_VSS_TOP - 0.3}] $vx2 [expr {$VSS_JOG_Y + 0.5}]

    # ---- TRIM[2:0]: each trunk continued into the gap, a metal4 bridge west over the
    # VDD link and the VREF route, metal3 on to the macro's west edge (set by the blocks)
    set west [top::west_edge]
    foreach bit {0 1 2} {
        lassign [top::trim_line $bit] tx y
        set tw [expr {$TRIM_W / 2.0}]
        lassign [lindex $BG_TRIM_X $bit] x1 x2
        top::r metal3 $x1 [expr {$y - $tw}] $x2 [expr {[top::bg_y $BG_TRIM_END] + 0.3}]
        top::v3 $tx $y
        top::r metal4 $TRIM_DROP_X [expr {$y - $tw}] $tx [expr {$y + $tw}]
        top::v3 $TRIM_DROP_X $y
        top::r metal3 $west [expr {$y - $tw}] $TRIM_DROP_X [expr {$y + $tw}]
    }

    # ---- pins
    set sxc [top::c $VSS_SLOT_X]
    set p1 [expr {$sxc - 2.5}]; set p2 [expr {$sxc + 2.5}]
    lay::via3a [lay::u $sx1] [lay::u [expr {$VSS_PAD_Y - 2.5}]] [lay::u $sx2] [lay::u [expr {$VSS_PAD_Y + 2.5}]]
    set nvss [top::m5pad $p1 [expr {$VSS_PAD_Y - 2.5}] $p2 [expr {$VSS_PAD_Y + 2.5}]]
    lassign $LD_VIN_SPINE a b
    set nvdd [top::m5pad [expr {$a + 0.3}] [expr {$SPINE_TOP - 8.5}] [expr {$b - 0.3}] [expr {$SPINE_TOP - 0.3}]]
    lassign $LD_VOUT_SPINE a b
    set nvout [top::m5pad [expr {$a + 0.3}] [expr {$SPINE_TOP - 8.5}] [expr {$b - 0.3}] [expr {$SPINE_TOP - 0.3}]]
    lassign $LD_VIN_SPINE a b
    top::pin VDD metal5 [expr {$a + 0.3}] [expr {$SPINE_TOP - 8.5}] [expr {$b - 0.3}] [expr {$SPINE_TOP - 0.3}] 1
    top::pin VSS metal5 $p1 [expr {$VSS_PAD_Y - 2.5}] $p2 [expr {$VSS_PAD_Y + 2.5}] 2
    lassign $LD_VOUT_SPINE a b
    top::pin VOUT metal5 [expr {$a + 0.3}] [expr {$SPINE_TOP - 8.5}] [expr {$b - 0.3}] [expr {$SPINE_TOP - 0.3}] 3
    top::pin VREF metal3 [expr {$VREF_X - $h}] [expr {$VREF_LABEL_Y - $h}] [expr {$VREF_X + $h}] [expr {$VREF_LABEL_Y + $h}] 4
    foreach bit {2 1 0} port {5 6 7} {
        lassign [top::trim_line $bit] tx y
        set tw [expr {$TRIM_W / 2.0}]
        top::pin "TRIM\[$bit\]" metal3 $west [expr {$y - $tw}] [expr {$west + $TRIM_PIN_L}] [expr {$y + $tw}] $port
    }
    return [list $nvdd $nvss $nvout]
}

# The west edge of what is placed so far (the blocks), in microns.
proc top::west_edge {} {
    select top cell
    set x [lindex [box values] 0]
    select clear
    return [expr {$x / 200.0}]
}

# TRIM[bit]'s line: {x of the via3 on its trunk, y of the line}.
proc top::trim_line {bit} {
    variable BG_TRIM_X; variable TRIM_Y
    return [list [top::c [lindex $BG_TRIM_X $bit]] [lindex $TRIM_Y $bit]]
}
