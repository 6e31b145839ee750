# layblocks.tcl -- sub-block builders shared by the IMPAR layout generators:
# channel tracks, MOS rows (bandgap and LDO; the vthref centres its fingers and
# keeps its own), resistor rows.  Sourced by each block's *blocks.tcl after its
# library (which sourced laylib.tcl); the builders the blocks call under their
# own name (bg::draw_tracks ...) are imported by `lay::adopt`, the MOS and
# resistor blocks are called through the block's own wrapper (its body net,
# its resistor cells, its property names).  Internal units (200 = 1 um).

namespace eval lay {
    # layout rules of every block's builders
    variable RW   120   ;# guard-ring / rung band width (0.6 um)
    variable EDGE 300   ;# ring inner edge to the first diffusion (1.5 um)
    variable GAP  480   ;# diffusion to diffusion between fingers (2.4 um, tap column inside)
    variable TP   180   ;# track pitch (0.9 um)
    variable D0   200   ;# diffusion / gate contact to the nearest track (1.0 um)
    variable CM   160   ;# rung to the nearest track centre (0.8 um)
    variable NWM  120   ;# n-well beyond the n-tap ring (0.6 um)
    variable SP   200   ;# end-to-end space of two segments on one track (1 um)
    variable info       ;# info(cell,key): data for the top level, faults, ring check
    lappend SHARED RW EDGE GAP TP D0 CM NWM SP info
    namespace export draw_tracks stub mos_row_nets place_fingers note_mos_rows note_res_rows
}

# ------------------------------------------------------------------ helpers
# Draw a channel's packed track segments (lay::pack) as metal2 wires.
# dir = -1: track 0 at ybase, then downwards; +1: upwards.
# Returns dict net -> y of its track (one segment per net per channel).
# A net that leaves the channel is a port of the block at its track's y.
proc lay::draw_tracks {packed ybase dir cell ch} {
    variable TP
    variable ports
    variable ONE_LABEL
    set ymap {}
    foreach seg $packed {
        lassign $seg net x0 x1 t
        set y [expr {$ybase + $dir * $t * $TP}]
        lay::hwire metal2 $x0 $x1 $y [lay::trackw $net]
        dict set ymap $net $y
        set global [lay::is_global $net $ch]
        if {$global} { lappend ports($cell) [list $net $y] }
        # ONE_LABEL: a global net is named on its bus trunk (top cell), not here
        if {!$global || !$ONE_LABEL} { lay::netlabel $cell $net metal2 [expr {($x0 + $x1)/2}] $y }
    }
    return $ymap
}
proc lay::stub {x ya yb} { lay::vwire metal1 $x $ya $yb 60 }

# Channel pins of a MOS row: gate pins (top channel) and S/D pins (bottom).
proc lay::mos_row_nets {row} {
    set top {}; set bot {}
    foreach f $row {
        lassign [lay::d $f nets] dn gn sn bn
        lappend top $gn; lappend bot $sn $dn
    }
    return [list $top $bot]
}

# Net pre-pass (before any block is drawn): the channels each net appears in, so
# that a net found in more than one channel runs to the port edge (lay::is_global).
# A MOS block's rows: gates in row r's top channel, sources and drains in its bottom one.
proc lay::note_mos_rows {cell rows} {
    set r 0
    foreach row $rows {
        lassign [lay::mos_row_nets $row] tn bn
        foreach n $tn { lay::note_net $n $cell:$r:t }
        foreach n $bn { lay::note_net $n $cell:$r:b }
        incr r
    }
}
# A resistor block's rows of units {inst top-net bottom-net ...}.
proc lay::note_res_rows {cell rows} {
    set r 0
    foreach row $rows {
        foreach u $row { lassign $u inst a b; lay::note_net $a $cell:$r:t; lay::note_net $b $cell:$r:b }
        incr r
    }
}

# A finger of device f drawn as cell c with its diffusion's left edge at x:
# {device cell origin-x source-x drain-x gate-x diffusion-right-x}.
proc lay::finger {f c x} {
    variable geo
    lassign $geo($c,diff) dx0 dy0 dx1 dy1
    set ox [expr {$x - $dx0}]
    return [list $f $c $ox [expr {$ox + $geo($c,sdl)}] [expr {$ox + $geo($c,sdr)}] \
                [expr {$ox + ($dx0 + $dx1)/2}] [expr {$ox + $dx1}]]
}

# Place a row's fingers (fs: {device cell x source-x drain-x gate-x ...}) with the diffusion's
# bottom at yb, and stub source and drain down to their tracks (bmap) and the gate up to its
# track (tmap); instance names device_k from the caller's counter k, appended to its devs.
proc lay::place_fingers {fs yb bmap tmap kvar devsvar} {
    variable geo
    upvar 1 $kvar k $devsvar devs
    foreach fi $fs {
        lassign $fi f c ox sl sr gx dxr
        lassign [lay::d $f nets] dn gn sn bn
        set oy [expr {$yb - [lindex $geo($c,diff) 1]}]
        lay::place $c ${f}_$k $ox $oy
        lappend devs ${f}_$k
        incr k
        foreach {net xs} [list $sn $sl $dn $sr] {
            set yt [dict get $bmap $net]
            lay::stub $xs [expr {$yt - 32}] [expr {$yb + 60}]
            lay::via1 $xs $yt
        }
        set yt [dict get $tmap $gn]
        lay::stub $gx [expr {$oy + $geo($c,gtop) - 40}] [expr {$yt + 32}]
        lay::via1 $gx $yt
    }
}

# ------------------------------------------------------------------ MOS block
# rows: top to bottom, each a list of device names (one entry per finger).
# type: p (own n-well, n-tap ring) or n (p-tap ring); bnet: the body net of
# every device in the block, which the ring (and, for p, the n-well) is tied to.
# The devices are the thick-oxide pfet / nfet, bottoms of the diffusions aligned.
proc lay::mos_block {cell type rows pside bnet} {
    variable RW; variable EDGE; variable GAP; variable TP; variable D0; variable CM
    variable NWM; variable SP; variable geo; variable ports; variable side; variable info
    variable labels
    set labels($cell) {}
    set side($cell) $pside
    set ports($cell) {}
    set kind [expr {$type eq "p" ? "pmos" : "nmos"}]
    set nr [llength $rows]
    # ---- horizontal placement
    set xmax 0
    set R {}
    foreach row $rows {
        set x [expr {$RW + $EDGE}]
        set fs {}
        foreach f $row {
            if {[lay::d $f model] ne "sky130_fd_pr__[expr {$type eq {p} ? {pfet} : {nfet}}]_g5v0d10v5"} {
                error "mos_block $cell: $f is [lay::d $f model], not a $kind"
            }
            lassign [lay::d $f nets] dn gn sn bn
            if {$bn ne $bnet} { error "mos_block $cell: body of $f is $bn, ring is $bnet" }
            set c [lay::devcell $kind [lay::d $f W] [lay::d $f L]]
            lappend fs [lay::finger $f $c $x]
            set x [expr {[lindex $fs end 6] + $GAP}]
        }
        set xmax [expr {max($xmax, $x - $GAP)}]
        lappend R $fs
    }
    set rx1 [expr {$xmax + $EDGE + $RW}]
    if {$type eq "p"} { set e0 [expr {-$NWM}]; set e1 [expr {$rx1 + $NWM}] } else { set e0 0; set e1 $rx1 }
    set edge [expr {$pside eq "R" ? $e1 : $e0}]
    set PK [lay::mos_channels $cell $R $pside $edge]
    # ---- vertical placement and drawing (bottom row first)
    load $cell
    set y 0
    set rungs [list 0]
    set devs {}
    set k 0    ;# finger number, unique in the block
    for {set r [expr {$nr-1}]} {$r >= 0} {incr r -1} {
        set fs [lindex $R $r]
        lassign [lindex $PK $r] tk bk
        lassign $tk tsegs nt
        lassign $bk bsegs nb
        set nb [expr {max($nb,1)}]; set nt [expr {max($nt,1)}]
        set ylo [expr {$y + $RW}]
        set yb [expr {$ylo + $CM + ($nb-1)*$TP + $D0}]
        set hmax 0
        foreach fi $fs {
            set c [lindex $fi 1]
            set hmax [expr {max($hmax, $geo($c,gtop) - [lindex $geo($c,diff) 1])}]
        }
        set ytop0 [expr {$yb + $hmax + $D0}]
        set ymid [expr {$ytop0 + ($nt-1)*$TP + $CM}]
        # tracks
        set bmap [lay::draw_tracks $bsegs [expr {$yb - $D0}] -1 $cell $cell:$r:b]
        set tmap [lay::draw_tracks $tsegs $ytop0 1 $cell $cell:$r:t]
        # devices, stubs, vias
        lay::place_fingers $fs $yb $bmap $tmap k devs
        lay::mos_taps $fs $type $ylo $ymid
        set y $ymid
        lappend rungs $y
    }
    lay::mos_ring $cell $type $R $rx1 [expr {$y + $RW}] $rungs $pside $edge $bnet
    property devices $devs
    property blocktype mos$type
}

# Channels of a MOS block's rows R (each a list of fingers {device cell x source-x
# drain-x gate-x ...}): gates in the row's top channel, sources and drains in its
# bottom one, packed into tracks; a net that leaves its channel runs to `edge`.
# Returns per row {{top segments, count} {bottom segments, count}}.
proc lay::mos_channels {cell R pside edge} {
    variable SP
    set PK {}
    for {set r 0} {$r < [llength $R]} {incr r} {
        set tp {}; set bp {}
        foreach fi [lindex $R $r] {
            lassign $fi f c ox sl sr gx
            lassign [lay::d $f nets] dn gn sn bn
            lappend tp [list $gn $gx]
            lappend bp [list $sn $sl] [list $dn $sr]
        }
        set tk [lay::pack [lay::channel_ivs $tp $cell:$r:t $pside $edge] $SP]
        set bk [lay::pack [lay::channel_ivs $bp $cell:$r:b $pside $edge] $SP]
        lappend PK [list $tk $bk]
    }
    return $PK
}

# Tap columns between a row's fingers fs, rung (ylo) to rung (ymid): every
# diffusion within reach of a tap (LU.2/LU.3).
proc lay::mos_taps {fs type ylo ymid} {
    variable GAP
    for {set i 0} {$i < [llength $fs] - 1} {incr i} {
        set xc [expr {[lindex $fs $i 6] + $GAP/2}]
        lay::tapband [expr {$type eq "p" ? "n" : "p"}] [expr {$xc-60}] [expr {$ylo - 60}] [expr {$xc+60}] [expr {$ymid + 60}] 0 160
    }
}

# A MOS block's guard ring (outer edge 0 0 rx1 ytop), its rungs between rows, for
# p its n-well, one supply pad per rung on the port side tied to bnet; records the
# block's port edge, bounding box and fingers R (info) and the ring (property ring).
proc lay::mos_ring {cell type R rx1 ytop rungs pside edge bnet} {
    variable RW; variable NWM; variable info
    set tt [expr {$type eq "p" ? "n" : "p"}]
    foreach yr $rungs { lay::tapband $tt 0 $yr $rx1 [expr {$yr + $RW}] 0 [expr {$RW + 100}] }
    lay::ring $tt 0 0 $rx1 $ytop $RW
    if {$type eq "p"} { lay::rect nwell [expr {-$NWM}] [expr {-$NWM}] [expr {$rx1+$NWM}] [expr {$ytop+$NWM}] }
    # ring supply pads on the port side, one per rung
    set xp [expr {$pside eq "R" ? $rx1 - $RW/2 : $RW/2}]
    foreach yr $rungs { lay::ringpad $xp [expr {$yr + $RW/2}] $edge $bnet $cell }
    set info($cell,edge) $edge
    set info($cell,bbox) [list [expr {$type eq "p" ? -$NWM : 0}] [expr {$type eq "p" ? -$NWM : 0}] \
                              [expr {$type eq "p" ? $rx1+$NWM : $rx1}] [expr {$type eq "p" ? $ytop+$NWM : $ytop}]]
    set info($cell,fingers) $R
    property ring "0 0 $rx1 $ytop $RW $tt mv"
}

# ------------------------------------------------------------------ resistor rows
# rows: top to bottom; a unit is {inst topnet botnet cell} (the resistor's cell,
# made by the block's devcell); dummies are units like the others.  p-tap ring
# and rungs on VSS.  rowsprop: the property that lists the rows' instances.
proc lay::res_block {cell rows pside {rowsprop resrows}} {
    variable RW; variable EDGE; variable TP; variable D0; variable CM; variable SP
    variable geo; variable ports; variable side; variable info
    variable labels
    set labels($cell) {}
    set side($cell) $pside
    set ports($cell) {}
    set RGAP 240
    set nr [llength $rows]
    set xmax 0
    set R {}
    foreach row $rows {
        set x [expr {$RW + $EDGE}]
        set us {}
        foreach un $row {
            lassign $un inst tn bn c
            lassign $geo($c,bbox) bx0 by0 bx1 by1
            set ox [expr {$x - $bx0}]
            lappend us [list $inst $c $ox $tn $bn]
            set x [expr {$ox + $bx1 + $RGAP}]
        }
        set xmax [expr {max($xmax, $x - $RGAP)}]
        lappend R $us
    }
    set rx1 [expr {$xmax + $EDGE + $RW}]
    set edge [expr {$pside eq "R" ? $rx1 : 0}]
    load $cell
    set y 0
    set rungs [list 0]
    set devs {}
    set rowinfo {}
    for {set r [expr {$nr-1}]} {$r >= 0} {incr r -1} {
        set us [lindex $R $r]
        set tp {}; set bp {}
        foreach u $us { lassign $u inst c ox tn bn; lappend tp [list $tn $ox]; lappend bp [list $bn $ox] }
        lassign [lay::pack [lay::channel_ivs $tp $cell:$r:t $pside $edge] $SP] tsegs nt
        lassign [lay::pack [lay::channel_ivs $bp $cell:$r:b $pside $edge] $SP] bsegs nb
        set nb [expr {max($nb,1)}]; set nt [expr {max($nt,1)}]
        set ylo [expr {$y + $RW}]
        set yb [expr {$ylo + $CM + ($nb-1)*$TP + $D0}]
        # common origin: lowest bottom head at yb
        set lo 1e9; set hi -1e9
        foreach u $us { set c [lindex $u 1]; set lo [expr {min($lo, [lindex $geo($c,bot) 0])}] }
        set oy [expr {$yb - $lo}]
        foreach u $us { set c [lindex $u 1]; set hi [expr {max($hi, $oy + [lindex $geo($c,top) 1])}] }
        set ytop0 [expr {$hi + $D0}]
        set ymid [expr {$ytop0 + ($nt-1)*$TP + $CM}]
        set bmap [lay::draw_tracks $bsegs [expr {$yb - $D0}] -1 $cell $cell:$r:b]
        set tmap [lay::draw_tracks $tsegs $ytop0 1 $cell $cell:$r:t]
        set names {}
        foreach u $us {
            lassign $u inst c ox tn bn
            lay::place $c $inst $ox $oy
            lappend devs $inst; lappend names $inst
            set yt [dict get $tmap $tn]
            lay::stub $ox [expr {$oy + [lindex $geo($c,top) 1] - 60}] [expr {$yt + 32}]
            lay::via1 $ox $yt
            set yt [dict get $bmap $bn]
            lay::stub $ox [expr {$yt - 32}] [expr {$oy + [lindex $geo($c,bot) 0] + 60}]
            lay::via1 $ox $yt
            set info($cell,unit,$inst) [list $ox [expr {$oy + [lindex $geo($c,top) 0]}] [expr {$oy + [lindex $geo($c,bot) 1]}]]
        }
        lappend rowinfo $names
        set y $ymid
        lappend rungs $y
    }
    set ytop [expr {$y + $RW}]
    foreach yr $rungs { lay::tapband p 0 $yr $rx1 [expr {$yr + $RW}] 1 [expr {$RW + 100}] }
    lay::ring p 0 0 $rx1 $ytop $RW 1
    set xp [expr {$pside eq "R" ? $rx1 - $RW/2 : $RW/2}]
    foreach yr $rungs { lay::ringpad $xp [expr {$yr + $RW/2}] $edge VSS $cell }
    set info($cell,edge) $edge
    set info($cell,bbox) [list 0 0 $rx1 $ytop]
    property ring "0 0 $rx1 $ytop $RW p lv"
    property devices $devs
    property $rowsprop $rowinfo
    property blocktype res
}

# ------------------------------------------------------------------ top cell: two columns and a bus
# A block's top cell: its sub-blocks in two columns, the left one with its port
# edge at x 0 and the right one at XR, and between them a bus of vertical metal3
# trunks, one per net.  The left column's port lines run on metal2 into the bus,
# the right column's on metal4 over it, so port lines of the two columns never touch.

# The nets that leave the sub-blocks `cells` (their ports), sorted.
proc lay::port_nets {cells} {
    variable ports
    set nets {}
    foreach cell $cells { foreach p $ports($cell) { lappend nets [lindex $p 0] } }
    return [lsort -unique $nets]
}

# Trunk positions: the nets of `order` left to right, 320 apart from x 800 ("-": an
# empty slot); every net must have a port.  Returns {TX XR}: dict net -> trunk x,
# and the right column's port edge.
proc lay::bus {order nets} {
    set TX {}
    set x 800
    foreach n $order {
        if {$n ne "-"} {
            if {$n ni $nets} { error "bus: net $n has no port" }
            dict set TX $n $x
        }
        incr x 320
    }
    return [list $TX [expr {$x + 480}]]
}

# Place the columns LEFT and RIGHT top-down from y 0, each block `gap` below the one
# above, and wire every port to its net's trunk (via2 / via3 onto it).  With
# `labels` the blocks' net labels are painted (lay::paint_labels).
# Returns {origin PY}: dict cell -> {ox oy}; dict net -> the y of its ports.
proc lay::columns {LEFT RIGHT TX XR gap labels} {
    variable info
    variable ports
    set origin {}
    set PY {}
    foreach col {L R} cells [list $LEFT $RIGHT] {
        set y 0
        foreach cell $cells {
            lassign $info($cell,bbox) bx0 by0 bx1 by1
            set ox [expr {($col eq "L" ? 0 : $XR) - $info($cell,edge)}]
            set oy [expr {$y - $by1}]
            lay::place $cell ${cell}_0 $ox $oy
            dict set origin $cell [list $ox $oy]
            if {$labels} { lay::paint_labels $cell $ox $oy }
            foreach p $ports($cell) {
                lassign $p net py
                set ya [expr {$oy + $py}]
                set xt [dict get $TX $net]
                if {$col eq "L"} {
                    lay::hwire metal2 0 [expr {$xt + 40}] $ya [lay::trackw $net]
                    lay::via2 $xt $ya
                } else {
                    set xs [expr {$XR - 300}]
                    lay::hwire metal2 $xs $XR $ya [lay::trackw $net]
                    lay::via2 $xs $ya
                    lay::via3 $xs $ya
                    lay::rect metal3 [expr {$xs-70}] [expr {$ya-38}] [expr {$xs+70}] [expr {$ya+38}]  ;# lone metal3 island: met3.6 area
                    lay::hwire metal4 [expr {$xt - 40}] $xs $ya 80
                    lay::via3 $xt $ya
                }
                dict lappend PY $net $ya
            }
            set y [expr {$oy + $by0 - $gap}]
        }
    }
    return [list $origin $PY]
}
