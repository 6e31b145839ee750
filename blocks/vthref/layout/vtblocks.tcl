# vtblocks.tcl -- sub-block builders of the vthref generator (MOS rows, resistor
# array), carried over from the bandgap's bgblocks.tcl.  Internal units
# throughout (200 = 1 um).  See vtlib.tcl for the routing scheme.
# Differences from the bandgap's: a MOS block may hold the nvt nfet beside the
# thick-oxide nfet (both thick oxide, one p-tap ring); a device may be drawn as
# several equal fingers (vt::nfing: W/n each; netgen adds parallel widths), and
# the fingers of a row are centred on one horizontal line, so that devices of
# different W share a centroid in y as well as in x.

namespace eval vt {
    variable RW   120   ;# guard-ring / rung band width (0.6 um)
    variable EDGE 300   ;# ring inner edge to the first diffusion (1.5 um)
    variable GAP  480   ;# diffusion to diffusion between fingers (2.4 um, tap column inside)
    variable TP   180   ;# track pitch (0.9 um)
    variable D0   200   ;# diffusion / gate contact to the nearest track (1.0 um)
    variable CM   160   ;# rung to the nearest track centre (0.8 um)
    variable NWM  120   ;# n-well beyond the n-tap ring (0.6 um)
    variable SP   200   ;# end-to-end space of two segments on one track (1 um)
    variable info       ;# info(cell,key): data for the top level, faults, ring check
    variable nfing      ;# nfing(dev): number of fingers the device is drawn as
}
proc vt::fingerw {f} { variable nfing; return [expr {[vt::d $f W] / double($nfing($f))}] }

# ------------------------------------------------------------------ helpers
proc vt::draw_tracks {packed ybase dir cell ch} {
    # dir = -1: track 0 at ybase, then downwards; +1: upwards.
    # Returns dict net -> y of its track (one segment per net per channel).
    variable TP
    variable ports
    set ymap {}
    foreach seg $packed {
        lassign $seg net x0 x1 t
        set y [expr {$ybase + $dir * $t * $TP}]
        vt::hwire metal2 $x0 $x1 $y [vt::trackw $net]
        dict set ymap $net $y
        if {[vt::is_global $net $ch]} { lappend ports($cell) [list $net $y] }
    }
    return $ymap
}
proc vt::stub {x ya yb} { vt::vwire metal1 $x $ya $yb 60 }

# Channel pins of a MOS row: gate pins (top channel) and S/D pins (bottom).
proc vt::mos_row_nets {row} {
    set top {}; set bot {}
    foreach f $row {
        lassign [vt::d $f nets] dn gn sn bn
        lappend top $gn; lappend bot $sn $dn
    }
    return [list $top $bot]
}

# ------------------------------------------------------------------ MOS block
# rows: top to bottom, each a list of device names (one entry per finger).
# type: p (n-well, n-tap ring, body VDD) or n (p-tap ring, body VSS).
proc vt::mos_block {cell type rows pside} {
    variable RW; variable EDGE; variable GAP; variable TP; variable D0; variable CM
    variable NWM; variable SP; variable geo; variable ports; variable side; variable info
    set side($cell) $pside
    set ports($cell) {}
    set bnet [expr {$type eq "p" ? "VDD" : "VSS"}]
    set nr [llength $rows]
    # ---- horizontal placement
    set xmax 0
    set R {}
    foreach row $rows {
        set x [expr {$RW + $EDGE}]
        set fs {}
        foreach f $row {
            switch -- [vt::d $f model] {
                sky130_fd_pr__pfet_g5v0d10v5 { set kind pmos }
                sky130_fd_pr__nfet_g5v0d10v5 { set kind nmos }
                sky130_fd_pr__nfet_03v3_nvt  { set kind nvt }
                default { error "mos_block $cell: $f is [vt::d $f model]" }
            }
            if {($type eq "p") != ($kind eq "pmos")} { error "mos_block $cell: $f ($kind) in a $type block" }
            lassign [vt::d $f nets] dn gn sn bn
            if {$bn ne $bnet} { error "mos_block $cell: body of $f is $bn, ring is $bnet" }
            set c [vt::devcell $kind [vt::fingerw $f] [vt::d $f L]]
            lassign $geo($c,diff) dx0 dy0 dx1 dy1
            set ox [expr {$x - $dx0}]
            lappend fs [list $f $c $ox [expr {$ox + $geo($c,sdl)}] [expr {$ox + $geo($c,sdr)}] \
                            [expr {$ox + ($dx0 + $dx1)/2}] [expr {$ox + $dx1}]]
            set x [expr {$ox + $dx1 + $GAP}]
        }
        set xmax [expr {max($xmax, $x - $GAP)}]
        lappend R $fs
    }
    set rx1 [expr {$xmax + $EDGE + $RW}]
    if {$type eq "p"} { set e0 [expr {-$NWM}]; set e1 [expr {$rx1 + $NWM}] } else { set e0 0; set e1 $rx1 }
    set edge [expr {$pside eq "R" ? $e1 : $e0}]
    # ---- channels (track packing)
    set PK {}
    for {set r 0} {$r < $nr} {incr r} {
        set tp {}; set bp {}
        foreach fi [lindex $R $r] {
            lassign $fi f c ox sl sr gx
            lassign [vt::d $f nets] dn gn sn bn
            lappend tp [list $gn $gx]
            lappend bp [list $sn $sl] [list $dn $sr]
        }
        set tk [vt::pack [vt::channel_ivs $tp $cell:$r:t $pside $edge] $SP]
        set bk [vt::pack [vt::channel_ivs $bp $cell:$r:b $pside $edge] $SP]
        lappend PK [list $tk $bk]
    }
    # ---- vertical placement and drawing (bottom row first)
    load $cell
    set y 0
    set rungs [list 0]
    set devs {}
    set rowinfo {}
    set k 0    ;# finger number, unique in the block
    for {set r [expr {$nr-1}]} {$r >= 0} {incr r -1} {
        set fs [lindex $R $r]
        set rowdevs {}
        lassign [lindex $PK $r] tk bk
        lassign $tk tsegs nt
        lassign $bk bsegs nb
        set nb [expr {max($nb,1)}]; set nt [expr {max($nt,1)}]
        set ylo [expr {$y + $RW}]
        set yb [expr {$ylo + $CM + ($nb-1)*$TP + $D0}]
        # fingers centred on one line: tallest diffusion from yb up
        set hd 0
        foreach fi $fs {
            lassign $geo([lindex $fi 1],diff) dx0 dy0 dx1 dy1
            set hd [expr {max($hd, $dy1 - $dy0)}]
        }
        set ycen [expr {$yb + $hd/2}]
        set gmax -1e9
        foreach fi $fs {
            set c [lindex $fi 1]
            lassign $geo($c,diff) dx0 dy0 dx1 dy1
            set oy [expr {$ycen - ($dy0 + $dy1)/2}]
            set gmax [expr {max($gmax, $oy + $geo($c,gtop))}]
        }
        set ytop0 [expr {$gmax + $D0}]
        set ymid [expr {$ytop0 + ($nt-1)*$TP + $CM}]
        # tracks
        set bmap [vt::draw_tracks $bsegs [expr {$yb - $D0}] -1 $cell $cell:$r:b]
        set tmap [vt::draw_tracks $tsegs $ytop0 1 $cell $cell:$r:t]
        # devices, stubs, vias
        foreach fi $fs {
            lassign $fi f c ox sl sr gx dxr
            lassign [vt::d $f nets] dn gn sn bn
            lassign $geo($c,diff) dx0 dy0 dx1 dy1
            set oy [expr {$ycen - ($dy0 + $dy1)/2}]
            vt::place $c ${f}_$k $ox $oy
            lappend devs ${f}_$k
            lappend rowdevs ${f}_$k
            incr k
            foreach {net xs} [list $sn $sl $dn $sr] {
                set yt [dict get $bmap $net]
                vt::stub $xs [expr {$yt - 32}] [expr {$oy + $dy0 + 60}]
                vt::via1 $xs $yt
            }
            set yt [dict get $tmap $gn]
            vt::stub $gx [expr {$oy + $geo($c,gtop) - 40}] [expr {$yt + 32}]
            vt::via1 $gx $yt
        }
        # tap columns between fingers, rung to rung
        for {set i 0} {$i < [llength $fs] - 1} {incr i} {
            set xc [expr {[lindex $fs $i 6] + $GAP/2}]
            vt::tapband [expr {$type eq "p" ? "n" : "p"}] [expr {$xc-60}] [expr {$ylo - 60}] [expr {$xc+60}] [expr {$ymid + 60}] 0 160
        }
        set y $ymid
        lappend rungs $y
        lappend rowinfo $rowdevs
    }
    set ytop [expr {$y + $RW}]
    set tt [expr {$type eq "p" ? "n" : "p"}]
    foreach yr $rungs { vt::tapband $tt 0 $yr $rx1 [expr {$yr + $RW}] 0 [expr {$RW + 100}] }
    vt::ring $tt 0 0 $rx1 $ytop $RW
    if {$type eq "p"} { vt::rect nwell [expr {-$NWM}] [expr {-$NWM}] [expr {$rx1+$NWM}] [expr {$ytop+$NWM}] }
    # ring supply pads on the port side, one per rung
    set xp [expr {$pside eq "R" ? $rx1 - $RW/2 : $RW/2}]
    foreach yr $rungs { vt::ringpad $xp [expr {$yr + $RW/2}] $edge $bnet $cell }
    set info($cell,edge) $edge
    set info($cell,bbox) [list [expr {$type eq "p" ? -$NWM : 0}] [expr {$type eq "p" ? -$NWM : 0}] \
                              [expr {$type eq "p" ? $rx1+$NWM : $rx1}] [expr {$type eq "p" ? $ytop+$NWM : $ytop}]]
    set info($cell,fingers) $R
    property ring "0 0 $rx1 $ytop $RW $tt mv"
    property devices $devs
    property rows $rowinfo
    property blocktype mos$type
}

# ------------------------------------------------------------------ resistor array
# rows: top to bottom; a unit is {inst topnet botnet L}; dummies are RD* (schematic devices).
proc vt::res_block {cell rows pside} {
    variable RW; variable EDGE; variable TP; variable D0; variable CM; variable SP
    variable geo; variable ports; variable side; variable info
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
            lassign $un inst tn bn L
            set c [vt::devcell res $L [vt::d $inst model]]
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
        lassign [vt::pack [vt::channel_ivs $tp $cell:$r:t $pside $edge] $SP] tsegs nt
        lassign [vt::pack [vt::channel_ivs $bp $cell:$r:b $pside $edge] $SP] bsegs nb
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
        set bmap [vt::draw_tracks $bsegs [expr {$yb - $D0}] -1 $cell $cell:$r:b]
        set tmap [vt::draw_tracks $tsegs $ytop0 1 $cell $cell:$r:t]
        set names {}
        foreach u $us {
            lassign $u inst c ox tn bn
            vt::place $c $inst $ox $oy
            lappend devs $inst; lappend names $inst
            set yt [dict get $tmap $tn]
            vt::stub $ox [expr {$oy + [lindex $geo($c,top) 1] - 60}] [expr {$yt + 32}]
            vt::via1 $ox $yt
            set yt [dict get $bmap $bn]
            vt::stub $ox [expr {$yt - 32}] [expr {$oy + [lindex $geo($c,bot) 0] + 60}]
            vt::via1 $ox $yt
            set info($cell,unit,$inst) [list $ox [expr {$oy + [lindex $geo($c,top) 0]}] [expr {$oy + [lindex $geo($c,bot) 1]}]]
        }
        lappend rowinfo $names
        set y $ymid
        lappend rungs $y
    }
    set ytop [expr {$y + $RW}]
    foreach yr $rungs { vt::tapband p 0 $yr $rx1 [expr {$yr + $RW}] 1 [expr {$RW + 100}] }
    vt::ring p 0 0 $rx1 $ytop $RW 1
    set xp [expr {$pside eq "R" ? $rx1 - $RW/2 : $RW/2}]
    foreach yr $rungs { vt::ringpad $xp [expr {$yr + $RW/2}] $edge VSS $cell }
    set info($cell,edge) $edge
    set info($cell,bbox) [list 0 0 $rx1 $ytop]
    property ring "0 0 $rx1 $ytop $RW p lv"
    property devices $devs
    property rows $rowinfo
    property blocktype res
}

