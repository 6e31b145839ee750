# bgblocks.tcl -- sub-block builders of the bandgap (MOS rows, wells row,
# resistor array, PNP array, MIM array).  Internal units throughout (200 = 1 um).
# The shared builders and layout rules (RW, EDGE, GAP, TP, ...; draw_tracks,
# place_fingers, the MOS and resistor blocks) are in blocks/common/layout/
# layblocks.tcl; see laylib.tcl there for the routing scheme.
source [file join [file dirname [file normalize [info script]]] .. .. common layout layblocks.tcl]
lay::adopt bg

# ------------------------------------------------------------------ MOS block
# rows: top to bottom, each a list of device names (one entry per finger).
# type: p (own n-well, n-tap ring) or n (p-tap ring).
# bnet: the body net of every device in the block, which the ring (and, for
# p, the block's n-well) is tied to; default VDD for p, VSS for n.  A p block
# whose body is not VDD (e.g. an input pair on its tail) is an n-well of its
# own potential: the top level keeps it 2 um from every other n-well (nwell.8).
# The ring's net is recorded (property ringnet) for the ring check.
proc bg::mos_block {cell type rows pside {bnet ""}} {
    variable info
    if {$bnet eq ""} { set bnet [expr {$type eq "p" ? "VDD" : "VSS"}] }
    if {$type eq "n" && $bnet ne "VSS"} { error "mos_block $cell: an n block sits in the substrate, its body must be VSS (not $bnet)" }
    lay::mos_block $cell $type $rows $pside $bnet
    property ringnet $bnet
    set info($cell,ringnet) $bnet
}

# ------------------------------------------------------------------ one row, a well per device
# devs: device names, left to right; each device's m fingers side by side in a
# p block of its own: its own n-well and n-tap ring, tied to the device's body
# net (for a cascode: its source), the wells WS apart (HV n-well spacing,
# nwell.8: 2 um).  One pair of channels runs across all of them (m2 tracks
# cross the li-only rings and the gaps between the wells).  Each ring is tied
# to its body net's track where that track crosses the ring's band on the port
# side (mcon + via1), so the ring's net leaves the block on its track.
proc bg::wells_block {cell devs pside} {
    variable RW; variable EDGE; variable GAP; variable TP; variable D0; variable CM
    variable NWM; variable SP; variable geo; variable ports; variable side; variable info
    set WS 400
    set side($cell) $pside
    set ports($cell) {}
    # ---- horizontal placement, group by group
    set fs {}
    set groups {}
    set gx0 0
    foreach d $devs {
        if {[bg::d $d model] ne "sky130_fd_pr__pfet_g5v0d10v5"} { error "wells_block $cell: $d is [bg::d $d model], not a pmos" }
        set bnet [lindex [bg::d $d nets] 3]
        set x [expr {$gx0 + $RW + $EDGE}]
        set first [llength $fs]
        for {set k 0} {$k < [expr {int([bg::d $d m])}]} {incr k} {
            set c [bg::devcell pmos [bg::d $d W] [bg::d $d L]]
            lappend fs [lay::finger $d $c $x]
            set x [expr {[lindex $fs end 6] + $GAP}]
        }
        set gx1 [expr {$x - $GAP + $EDGE + $RW}]
        set xband [expr {$pside eq "R" ? $gx1 - $RW/2 : $gx0 + $RW/2}]
        lappend groups [list $d $bnet $gx0 $gx1 $first [expr {[llength $fs] - 1}] $xband]
        set gx0 [expr {$gx1 + 2*$NWM + $WS}]
    }
    set rx1 $gx1
    set edge [expr {$pside eq "R" ? $rx1 + $NWM : -$NWM}]
    # ---- channels: gates on top; sources, drains and the ring ties below
    set tp {}; set bp {}
    foreach fi $fs {
        lassign $fi f c ox sl sr gx
        lassign [bg::d $f nets] dn gn sn bn
        lappend tp [list $gn $gx]
        lappend bp [list $sn $sl] [list $dn $sr]
    }
    foreach g $groups { lassign $g d bnet gx0 gx1 i0 i1 xband; lappend bp [list $bnet $xband] }
    lassign [bg::pack [bg::channel_ivs $tp $cell:0:t $pside $edge] $SP] tsegs nt
    lassign [bg::pack [bg::channel_ivs $bp $cell:0:b $pside $edge] $SP] bsegs nb
    set nb [expr {max($nb,1)}]; set nt [expr {max($nt,1)}]
    load $cell
    set ylo $RW
    set yb [expr {$ylo + $CM + ($nb-1)*$TP + $D0}]
    set hmax 0
    foreach fi $fs { set c [lindex $fi 1]; set hmax [expr {max($hmax, $geo($c,gtop) - [lindex $geo($c,diff) 1])}] }
    set ytop0 [expr {$yb + $hmax + $D0}]
    set ymid [expr {$ytop0 + ($nt-1)*$TP + $CM}]
    set ytop [expr {$ymid + $RW}]
    set bmap [bg::draw_tracks $bsegs [expr {$yb - $D0}] -1 $cell $cell:0:b]
    set tmap [bg::draw_tracks $tsegs $ytop0 1 $cell $cell:0:t]
    set devs {}
    set k 0
    bg::place_fingers $fs $yb $bmap $tmap k devs
    set rings {}
    set wells {}
    foreach g $groups {
        lassign $g d bnet gx0 gx1 i0 i1 xband
        # tap columns between the group's fingers, ring, n-well
        for {set i $i0} {$i < $i1} {incr i} {
            set xc [expr {[lindex $fs $i 6] + $GAP/2}]
            bg::tapband n [expr {$xc-60}] [expr {$ylo - 60}] [expr {$xc+60}] [expr {$ymid + 60}] 0 160
        }
        bg::ring n $gx0 0 $gx1 $ytop $RW
        bg::rect nwell [expr {$gx0 - $NWM}] [expr {-$NWM}] [expr {$gx1 + $NWM}] [expr {$ytop + $NWM}]
        # the ring on its body net's track
        set yt [dict get $bmap $bnet]
        bg::mcon $xband $yt
        bg::via1 $xband $yt
        set gd {}
        for {set i $i0} {$i <= $i1} {incr i} { lappend gd [lindex $devs $i] }
        lappend rings [list $gx0 0 $gx1 $ytop $RW n mv $bnet $gd]
        lappend wells [list [expr {$gx0 - $NWM}] [expr {-$NWM}] [expr {$gx1 + $NWM}] [expr {$ytop + $NWM}] $bnet]
    }
    set info($cell,edge) $edge
    set info($cell,bbox) [list [expr {-$NWM}] [expr {-$NWM}] [expr {$rx1 + $NWM}] [expr {$ytop + $NWM}]]
    set info($cell,fingers) [list $fs]
    property rings $rings
    property wells $wells
    property devices $devs
    property blocktype wells
}

# ------------------------------------------------------------------ resistor array
# rows: top to bottom; a unit is {inst topnet botnet L model} (model: the
# netlist's resistor model, see bg::devcell res); dummies have inst RD*.
proc bg::res_block {cell rows pside} {
    set cr {}
    foreach row $rows {
        set us {}
        foreach un $row { lassign $un inst tn bn L model; lappend us [list $inst $tn $bn [bg::devcell res $model $L]] }
        lappend cr $us
    }
    lay::res_block $cell $cr $pside
    property ringnet VSS
}

# ------------------------------------------------------------------ PNP array
# grid: rows top to bottom; an entry is the emitter net of an active device,
# or "-" for a dummy (emitter, base and collector all tied to the ring, VSS).
proc bg::pnp_block {cell grid names pside} {
    variable RW; variable PNP; variable ports; variable side; variable info
    set side($cell) $pside
    set ports($cell) {}
    set P 1288           ;# kit array step (6.44 um): the collector taps abut
    set S 1340           ;# cell size (6.7 um)
    set G 240            ;# guard ring to the array (1.2 um)
    set nr [llength $grid]; set nc [llength [lindex $grid 0]]
    set x0 [expr {$RW + $G}]; set y0 [expr {$RW + $G}]
    set rx1 [expr {$x0 + ($nc-1)*$P + $S + $G + $RW}]
    set ry1 [expr {$y0 + ($nr-1)*$P + $S + $G + $RW}]
    set edge [expr {$pside eq "R" ? $rx1 : 0}]
    load $cell
    set devs {}
    set slots {510 670 830}
    for {set r 0} {$r < $nr} {incr r} {
        set rowi [expr {$nr - 1 - $r}]     ;# grid is given top to bottom
        set oy [expr {$y0 + $rowi*$P}]
        set row [lindex $grid $r]
        set nrow [lindex $names $r]
        set rightmost {}
        for {set c 0} {$c < $nc} {incr c} {
            set ox [expr {$x0 + $c*$P}]
            set net [lindex $row $c]
            set inst [lindex $nrow $c]
            bg::place $PNP $inst $ox $oy
            lappend devs $inst
            # base to collector (li), on every device
            bg::rect locali [expr {$ox+600}] [expr {$oy+1140}] [expr {$ox+740}] [expr {$oy+1230}]
            if {$net eq "-"} {
                # dummy: emitter to base (li)
                bg::rect locali [expr {$ox+600}] [expr {$oy+1000}] [expr {$ox+740}] [expr {$oy+1090}]
            } else {
                dict set rightmost $net [expr {$ox + 670}]
                lappend pins($r) [list $net [expr {$ox+670}]]
            }
            # collector rings of the outer devices tied to the guard ring (li)
            if {$rowi == 0} { bg::rect locali [expr {$ox+600}] [expr {$RW-20}] [expr {$ox+740}] [expr {$oy+100}] }
            if {$rowi == $nr-1} { bg::rect locali [expr {$ox+600}] [expr {$oy+1240}] [expr {$ox+740}] [expr {$ry1-$RW+20}] }
        }
        # emitter tracks over the row
        set k 0
        foreach net [lsort [dict keys $rightmost]] {
            set yt [expr {$oy + [lindex $slots $k]}]
            incr k
            set xr [dict get $rightmost $net]
            set xl [expr {1e9}]
            foreach p $pins($r) { lassign $p n x; if {$n eq $net} { set xl [expr {min($xl,$x)}]; bg::via1 $x $yt } }
            if {$pside eq "L"} { bg::hwire metal2 $edge [expr {$xr+60}] $yt 60 } else { bg::hwire metal2 [expr {$xl-60}] $edge $yt 60 }
            lappend ports($cell) [list $net $yt]
        }
    }
    bg::ring p 0 0 $rx1 $ry1 $RW 1
    set xp [expr {$pside eq "R" ? $rx1 - $RW/2 : $RW/2}]
    foreach yr [list 0 [expr {$ry1 - $RW}]] { bg::ringpad $xp [expr {$yr + $RW/2}] $edge VSS $cell }
    # Collector (= base, VSS) return on metal1: a strap along each collector band
    # shared by two rows (li of the abutted rings), mcon every half cell, tied to
    # the guard ring on both sides and to a VSS port.  Without it the emitter
    # currents return through li rings and lift the bases unequally (mV of VREF).
    for {set r 1} {$r < $nr} {incr r} {
        set ys [expr {$y0 + $r*$P + 24}]
        bg::hwire metal1 [expr {$RW/2 - 30}] [expr {$rx1 - $RW/2 + 30}] $ys 60
        for {set c 0} {$c < $nc} {incr c} {
            foreach dx {200 1100} { bg::mcon [expr {$x0 + $c*$P + $dx}] $ys }
        }
        bg::mcon [expr {$RW/2}] $ys
        bg::mcon [expr {$rx1 - $RW/2}] $ys
        bg::via1 $xp $ys
        bg::hwire metal2 $xp $edge $ys 100
        lappend ports($cell) [list VSS $ys]
    }
    set info($cell,edge) $edge
    set info($cell,bbox) [list 0 0 $rx1 $ry1]
    property ring "0 0 $rx1 $ry1 $RW p lv"
    property ringnet VSS
    property devices $devs
    property pnpgrid "$x0 $y0 $P $nr $nc"
    property blocktype pnp
}

# ------------------------------------------------------------------ MIM array
# nx x ny units of the capacitor `cdev` (W L from the netlist); bottom plates
# (metal3) abut into one sheet = `bnet`; top plates (metal4) strapped = `tnet`.
proc bg::cap_block {cell cdev nx ny pside} {
    variable geo; variable ports; variable side; variable info
    set side($cell) $pside
    set ports($cell) {}
    lassign [bg::d $cdev nets] tnet bnet
    set c [bg::devcell cap [bg::d $cdev W] [bg::d $cdev L]]
    lassign $geo($c,m3) mx0 my0 mx1 my1
    lassign $geo($c,top) tx0 ty0 tx1 ty1
    # pitch: metal3 plates abut in x; in y the MiM plates need 0.84 um (capm.2a),
    # so rows sit 1 um apart and the metal3 gap between them is filled
    set px [expr {$mx1 - $mx0}]; set py [expr {max($my1 - $my0, $ty1 - $ty0 + 400)}]
    set x0 600; set y0 600
    load $cell
    set devs {}
    for {set r 0} {$r < $ny} {incr r} {
        for {set k 0} {$k < $nx} {incr k} {
            set ox [expr {$x0 + $k*$px - $mx0}]
            set oy [expr {$y0 + $r*$py - $my0}]
            bg::place $c C_${r}_$k $ox $oy
            lappend devs C_${r}_$k
            set tcx [expr {$ox + ($tx0+$tx1)/2}]
            if {$r < $ny-1} {
                bg::vwire metal4 $tcx [expr {$oy + $ty1 - 100}] [expr {$oy + $py + $ty0 + 100}] 400
            } else {
                bg::vwire metal4 $tcx [expr {$oy + $ty1 - 100}] [expr {$y0 + $ny*$py + 500}] 400
            }
        }
    }
    set sx1 [expr {$x0 + $nx*$px}]
    set sy1 [expr {$y0 + ($ny-1)*$py + $my1 - $my0}]
    for {set r 0} {$r < $ny-1} {incr r} {
        bg::rect metal3 $x0 [expr {$y0 + $r*$py + $my1 - $my0 - 20}] $sx1 [expr {$y0 + ($r+1)*$py + 20}]
    }
    # top-plate bus above the sheet, down to metal2 at the port edge
    set yb [expr {$sy1 + 400}]
    bg::hwire metal4 [expr {$x0 + 200}] [expr {$sx1 - 200}] $yb 400
    set xv [expr {$x0 + 200}]
    bg::via3 $xv $yb
    bg::via2 $xv $yb
    bg::sq metal3 $xv $yb 52
    bg::hwire metal2 [expr {$pside eq "L" ? 0 : $sx1+600}] $xv $yb 60
    lappend ports($cell) [list $tnet $yb]
    # bottom sheet to metal2: a metal3 tab out of the sheet's lower left corner
    set yv [expr {$y0 + 200}]
    bg::rect metal3 [expr {$x0 - 400}] [expr {$yv - 100}] $x0 [expr {$yv + 100}]
    bg::via2 [expr {$x0 - 300}] $yv
    set edge [expr {$pside eq "R" ? $sx1 + 600 : 0}]
    # (a block facing right: the line runs under the sheet, metal2 below its metal3)
    bg::hwire metal2 $edge [expr {$x0 - 300}] $yv 100
    lappend ports($cell) [list $bnet $yv]
    set info($cell,edge) $edge
    set info($cell,bbox) [list 0 0 [expr {$sx1 + 600}] [expr {$yb + 400}]]
    property devices $devs
    property blocktype cap
}
