# vtblocks.tcl -- sub-block builders of the vthref generator (MOS rows, resistor
# array); the shared builders and layout rules are in blocks/common/layout/
# layblocks.tcl (see laylib.tcl for the routing scheme).  Internal units
# throughout (200 = 1 um).
# Differences from the bandgap's: a MOS block may hold the nvt nfet beside the
# thick-oxide nfet (both thick oxide, one p-tap ring); a device may be drawn as
# several equal fingers (vt::nfing: W/n each; netgen adds parallel widths), and
# the fingers of a row are centred on one horizontal line, so that devices of
# different W share a centroid in y as well as in x.
source [file join [file dirname [file normalize [info script]]] .. .. common layout layblocks.tcl]
lay::adopt vt

namespace eval vt {
    variable nfing      ;# nfing(dev): number of fingers the device is drawn as
}
proc vt::fingerw {f} { variable nfing; return [expr {[vt::d $f W] / double($nfing($f))}] }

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
        lay::mos_taps $fs $type $ylo $ymid
        set y $ymid
        lappend rungs $y
        lappend rowinfo $rowdevs
    }
    lay::mos_ring $cell $type $R $rx1 [expr {$y + $RW}] $rungs $pside $edge $bnet
    property devices $devs
    property rows $rowinfo
    property blocktype mos$type
}

# ------------------------------------------------------------------ resistor array
# rows: top to bottom; a unit is {inst topnet botnet L}; dummies are RD* (schematic devices).
proc vt::res_block {cell rows pside} {
    set cr {}
    foreach row $rows {
        set us {}
        foreach un $row { lassign $un inst tn bn L; lappend us [list $inst $tn $bn [vt::devcell res $L [vt::d $inst model]]] }
        lappend cr $us
    }
    lay::res_block $cell $cr $pside rows
}
