# ldoblocks.tcl -- sub-block builders of the LDO layout: MOS rows, resistor
# rows, MIM arrays with several top-plate nets, and the pass block (pass
# device array, output MIM stack CO + CSN, RSN).
# Internal units throughout (200 = 1 um).  The shared builders and layout rules
# are in blocks/common/layout/layblocks.tcl (see laylib.tcl for the scheme).
source [file join [file dirname [file normalize [info script]]] .. .. common layout layblocks.tcl]
lay::adopt ld

namespace eval ld {
    variable em {}      ;# current-density record of the 5-mA path: {what layer width_or_count current_mA}
}

# ------------------------------------------------------------------ MOS block
# rows: top to bottom, each a list of device names (one entry per finger).
# type: p (n-well, n-tap ring, body VIN) or n (p-tap ring, body VSS).
proc ld::mos_block {cell type rows pside} {
    lay::mos_block $cell $type $rows $pside [expr {$type eq "p" ? "VIN" : "VSS"}]
}

# ------------------------------------------------------------------ resistor rows
# rows: top to bottom; a unit is {inst topnet botnet cell}.
proc ld::res_block {cell rows pside} { lay::res_block $cell $rows $pside }

# ------------------------------------------------------------------ MIM array, several top nets
# cols: list of {device count}: a column of `count` units of `device`
# (cap_mim_m3_1, W L from the netlist); every device must have the same
# bottom net.  Bottom plates (metal3) abut into one sheet; the top plates of
# a column are strapped on metal4, the strap rises to its net's metal3 bus
# above the array, which runs to the port edge.
proc ld::cap_block {cell cols pside} {
    set ld::labels($cell) {}
    variable geo; variable ports; variable side; variable info
    set side($cell) $pside
    set ports($cell) {}
    set bnet ""
    set tnets {}
    set ny 0
    foreach col $cols {
        lassign $col d n
        lassign [ld::d $d nets] tn bn
        if {$bnet eq ""} { set bnet $bn } elseif {$bn ne $bnet} { error "cap_block $cell: bottom nets $bnet and $bn" }
        if {$tn ni $tnets} { lappend tnets $tn }
        set ny [expr {max($ny, $n)}]
        set c [ld::devcell cap1 [ld::d $d W] [ld::d $d L] 10]
    }
    lassign $geo($c,m3) mx0 my0 mx1 my1
    lassign $geo($c,top) tx0 ty0 tx1 ty1
    set px [expr {$mx1 - $mx0}]; set py [expr {max($my1 - $my0, $ty1 - $ty0 + 400)}]
    set x0 600; set y0 600
    set nx [llength $cols]
    load $cell
    set devs {}
    set sy1 [expr {$y0 + ($ny-1)*$py + $my1 - $my0}]
    # buses above the sheet: one metal3 line per top net
    set ybus {}
    set k 0
    foreach tn $tnets { dict set ybus $tn [expr {$sy1 + 1700 + $k*300}]; incr k }
    set sx1 [expr {$x0 + $nx*$px}]
    set xe [expr {$pside eq "L" ? 0 : $sx1 + 600}]
    set xfar {}
    for {set k 0} {$k < $nx} {incr k} {
        lassign [lindex $cols $k] d n
        lassign [ld::d $d nets] tn bn
        for {set r 0} {$r < $n} {incr r} {
            set ox [expr {$x0 + $k*$px - $mx0}]
            set oy [expr {$y0 + $r*$py - $my0}]
            ld::place $c ${d}_${k}_$r $ox $oy
            lappend devs ${d}_${k}_$r
            set tcx [expr {$ox + ($tx0+$tx1)/2}]
            if {$r < $n-1} {
                ld::vwire metal4 $tcx [expr {$oy + $ty1 - 100}] [expr {$oy + $py + $ty0 + 100}] 400
            } else {
                set yb [dict get $ybus $tn]
                dict set xfar $tn $tcx
                ld::vwire metal4 $tcx [expr {$oy + $ty1 - 100}] [expr {$yb + 80}] 400
                ld::via3 $tcx $yb
            }
        }
        # metal3 sheet: fill between rows of this column
        for {set r 0} {$r < $n-1} {incr r} {
            ld::rect metal3 [expr {$x0 + $k*$px}] [expr {$y0 + $r*$py + $my1 - $my0 - 20}] \
                            [expr {$x0 + ($k+1)*$px}] [expr {$y0 + ($r+1)*$py + 20}]
        }
    }
    # metal3 buses to the port edge (metal2 from there)
    dict for {tn yb} $ybus {
        ld::netlabel $cell $tn metal3 600 $yb
        if {$pside eq "L"} { ld::hwire metal3 240 [expr {[dict get $xfar $tn] + 80}] $yb 100 } else { ld::hwire metal3 [expr {$x0 + 100}] [expr {$sx1 + 300}] $yb 100 }
        set xv [expr {$pside eq "L" ? 300 : $sx1 + 300}]
        ld::via2 $xv $yb
        ld::hwire metal2 $xe $xv $yb 60
        lappend ports($cell) [list $tn $yb]
    }
    # bottom sheet to metal2: a metal3 tab out of the sheet's lower left corner
    set yv [expr {$y0 + 200}]
    if {$pside eq "L"} {
        ld::rect metal3 [expr {$x0 - 400}] [expr {$yv - 100}] $x0 [expr {$yv + 100}]
        ld::via2 [expr {$x0 - 300}] $yv
        ld::hwire metal2 0 [expr {$x0 - 300}] $yv 100
    } else {
        ld::rect metal3 $sx1 [expr {$yv - 100}] [expr {$sx1 + 400}] [expr {$yv + 100}]
        ld::via2 [expr {$sx1 + 300}] $yv
        ld::hwire metal2 [expr {$sx1 + 300}] $xe $yv 100
    }
    lappend ports($cell) [list $bnet $yv]
    set info($cell,edge) $xe
    set info($cell,bbox) [list 0 0 [expr {$sx1 + 600}] [expr {[lindex [lsort -integer [dict values $ybus]] end] + 400}]]
    property devices $devs
    property blocktype cap
}

# ------------------------------------------------------------------ pass block
# Sub-block ldo_pass in one cell: the pass device MP (12 fingers W50/L0.5, one
# kit finger each) between its two dummies in a row with an n-tap ring and a
# tap column between fingers; source/drain stripes strapped on metal1+metal2,
# neighbouring stripes of one net (fingers mirrored) share one metal2 strip
# over the tap column between them; metal3 bands across the fingers, VIN bands
# to a VIN spine on the left, VOUT bands to a VOUT spine on the right
# (metal3 + metal4).  Below it the output capacitor: CO (cap_mim_m3_1 30x30,
# top plate VOUT contacted along one edge only, ccov) with CSN (cap_mim_m3_2
# 30x30, bottom plate VSS on metal4, top plate sn on metal5 contacted along a
# centre strip: a metal plate over a whole MiM contact is extracted by Magic as
# plate-to-plate capacitance beside the device) stacked over it;
# the rows of CSN beyond CO's count sit below, over the same VSS sheet.  RSN
# (res_generic_po) joins VOUT and sn above the array.
#   args: device names; nc columns of the MIM array; pside (port edge: L)
proc ld::pass_block {cell mp dums co csn rsn nc pside} {
    set ld::labels($cell) {}
    variable RW; variable EDGE; variable GAP; variable TP; variable D0; variable CM
    variable NWM; variable SP; variable geo; variable ports; variable side; variable info; variable em
    set side($cell) $pside
    set ports($cell) {}
    foreach d [list $mp {*}$dums] {
        lassign [ld::d $d nets] dn gn sn bn
        if {$bn ne "VIN" || $sn ne "VIN"} { error "pass_block: $d source/body $sn/$bn, not VIN" }
    }
    lassign [ld::d $mp nets] MD MG MS
    lassign [ld::d $co nets] cot cob
    lassign [ld::d $csn nets] cst csb
    lassign [ld::d $rsn nets] ra rb
    if {$cot ne $MD || $cob ne "VSS" || $csb ne "VSS"} { error "pass_block: CO $cot/$cob CSN $cst/$csb" }
    if {$ra eq $MD} { set rsn_out $ra; set rsn_sn $rb } else { set rsn_out $rb; set rsn_sn $ra }
    if {$rsn_sn ne $cst || $rsn_out ne $MD} { error "pass_block: RSN $ra $rb does not join $MD and $cst" }
    set nco [ld::m_of $co]; set ncs [ld::m_of $csn]
    if {$nco % $nc || $ncs % $nc} { error "pass_block: CO m=$nco, CSN m=$ncs not multiples of $nc columns" }
    set rco [expr {$nco / $nc}]; set rcs [expr {$ncs / $nc}]
    if {$rcs < $rco} { error "pass_block: fewer CSN than CO rows" }
    set c1 [ld::devcell cap1 [ld::d $co W] [ld::d $co L] -10]
    set c2 [ld::devcell cap2 [ld::d $csn W] [ld::d $csn L] 10]
    set fc [ld::devcell pmos [ld::d $mp W] [ld::d $mp L]]
    foreach d $dums { if {[ld::devcell pmos [ld::d $d W] [ld::d $d L]] ne $fc} { error "pass_block: dummy $d sized unlike $mp" } }
    set rc [ld::devcell rgen [ld::d $rsn W] [ld::d $rsn L]]
    load $cell

    # ================= output MIM stack (rows 0 .. rcs-1 from the bottom; CO in the top rco rows)
    lassign $geo($c1,cap) k0 ky0 k1 ky1
    lassign $geo($c1,top) t0 ty0 t1 ty1
    lassign $geo($c1,m3) m30 m3y0 m31 m3y1
    lassign $geo($c1,m4) m40 m4y0 m41 m4y1
    lassign $geo($c2,cap) q0 qy0 q1 qy1
    lassign $geo($c2,top) u0 uy0 u1 uy1
    lassign $geo($c2,m4) p0 py0 p1 py1
    lassign $geo($c2,m5) n0 ny0 n1 ny1
    # frame of a column: CO's capm west edge at x = 0
    set ox1 [expr {-$k0}]
    set sx0 [expr {$ox1 + $t0 - 1}]; set sx1 [expr {$ox1 + $t1 + 1}]      ;# VOUT strip (top plate contact)
    set bc0 [expr {$ox1 + $m41 - 96}]; set bc1 [expr {$ox1 + $m41}]       ;# CO bottom-plate contact column (m4)
    set qe [expr {$sx0 - 300 - ($p1 - $q1)}]                               ;# CSN capm2 east edge
    set ox2 [expr {$qe - $q1}]
    set pw [expr {$ox2 + $p0}]; set pe [expr {$ox2 + $p1}]                 ;# CSN metal4 plate
    set P [expr {$sx1 + 300 - $pw + 8}]
    if {$pw + $P > $bc1} { error "pass_block: CSN plate does not reach the CO bottom contact" }
    set Q [expr {max($ky1 - $ky0, $qy1 - $qy0) + 240}]
    set XW 700                                                             ;# VSS tie strip west of column 0
    set X0 [expr {-$pw + $XW + 200}]                                       ;# column 0 frame origin
    set Y0 [expr {-$qy0 + 600}]                                            ;# row 0 centre
    set devs {}
    set colx {}
    for {set j 0} {$j < $nc} {incr j} {
        set xc [expr {$X0 + $j*$P}]
        lappend colx $xc
        for {set r 0} {$r < $rcs} {incr r} {
            set yc [expr {$Y0 + $r*$Q}]
            ld::place $c2 CSN_${r}_$j [expr {$xc + $ox2}] $yc
            lappend devs CSN_${r}_$j
            set hasco [expr {$r >= $rcs - $rco}]
            if {$hasco} {
                ld::place $c1 CO_${r}_$j [expr {$xc + $ox1}] $yc
                lappend devs CO_${r}_$j
            }
            if {$r < $rcs - 1} {
                set yn [expr {$yc + $Q}]
                # CSN: plate (VSS m4), sn (m5) and the VSS m5 column bridged to the next row
                ld::rect metal4 [expr {$xc + $pw}] [expr {$yc + $py1 - 10}] [expr {$xc + $pe}] [expr {$yn + $py0 + 10}]
                ld::rect metal5 [expr {$xc + $ox2 + $u0 - 24}] [expr {$yc + $uy1}] [expr {$xc + $ox2 + $u1 + 24}] [expr {$yn + $uy0}]
                ld::rect metal5 [expr {$xc + $ox2 + $n1 - 320}] [expr {$yc + $ny1 - 10}] [expr {$xc + $ox2 + $n1}] [expr {$yn + $ny0 + 10}]
                if {$hasco} {
                    ld::rect metal4 [expr {$xc + $sx0}] [expr {$yc + $ty1}] [expr {$xc + $sx1}] [expr {$yn + $ty0}]
                    ld::rect metal3 [expr {$xc + $ox1 + $m30}] [expr {$yc + $m3y1 - 10}] [expr {$xc + $ox1 + $m31}] [expr {$yn + $m3y0 + 10}]
                }
            }
        }
        # metal3 sheet between this column's CO and the next one's
        set ylo [expr {$Y0 + ($rcs - $rco)*$Q + $m3y0}]
        set yhi [expr {$Y0 + ($rcs - 1)*$Q + $m3y1}]
        if {$j < $nc - 1} {
            ld::rect metal3 [expr {$xc + $ox1 + $m31 - 10}] $ylo [expr {$xc + $P + $ox1 + $m30 + 10}] $yhi
        }
    }
    set ybot [expr {$Y0 + $py0}]
    set ytopp [expr {$Y0 + ($rcs-1)*$Q + $py1}]
    # VSS tie west of column 0: plate extension, via3 onto a metal3 strip, and
    # the metal3 sheet extended under the CSN-only rows (all VSS)
    set xw0 [expr {$X0 + $pw - $XW}]
    ld::rect metal4 $xw0 $ybot [expr {$X0 + $pw + 10}] $ytopp
    ld::rect metal3 $xw0 $ybot [expr {$X0 + $ox1 + $m30 + 10}] [expr {$Y0 + ($rcs-1)*$Q + $m3y1}]
    ld::via3a $xw0 $ybot [expr {$X0 + $pw - 20}] $ytopp
    # VSS port: a metal3 tab to the west, via2, metal2 to the edge
    set yvss [expr {$Y0 + 2000}]
    # ================= buses above the stack
    set yt [expr {$Y0 + ($rcs-1)*$Q}]                                        ;# top row centre
    set yV0 [expr {$yt + $qy1 + 400}]; set yV1 [expr {$yV0 + 800}]          ;# VOUT bus (m4)
    set yS0 [expr {$yt + $ny1 + 400}]; set yS1 [expr {$yS0 + 1600}]         ;# sn bus (m5)
    set xlast [expr {$X0 + ($nc-1)*$P}]
    for {set j 0} {$j < $nc} {incr j} {
        set xc [expr {$X0 + $j*$P}]
        ld::rect metal4 [expr {$xc + $sx0}] [expr {$yt + $ty1 - 10}] [expr {$xc + $sx1}] $yV1
        set xm [expr {$xc + $ox2 + ($u0 + $u1)/2}]
        ld::rect metal5 [expr {$xc + $ox2 + $u0 - 24}] [expr {$yt + $uy1 - 10}] [expr {$xc + $ox2 + $u1 + 24}] $yS1
    }
    # RSN east of the array, above the buses: bottom head sn (stack to m5), top head VOUT
    lassign $geo($rc,bbox) rx0 ry0 rx1 ry1
    lassign $geo($rc,top) rt0 rt1
    lassign $geo($rc,bot) rb0 rb1
    set xr [expr {$xlast + $m41 - $k0 + 2500}]
    set yr [expr {$yS1 + 1200 - $rb0}]
    ld::place $rc RSN $xr $yr
    lappend devs RSN
    set ysn [expr {$yr + ($rb0 + $rb1)/2}]
    ld::via1 $xr $ysn; ld::via2 $xr $ysn; ld::via3 $xr $ysn; ld::sq metal3 $xr $ysn 60
    ld::sq metal4 $xr $ysn 160
    ld::via4 $xr $ysn
    ld::rect metal5 [expr {$xr - 160}] $yS0 [expr {$xr + 160}] $ysn
    set xsn0 [expr {$X0 + $ox2 + ($u0 + $u1)/2 - 1000}]
    ld::rect metal5 $xsn0 $yS0 [expr {$xr + 160}] $yS1
    ld::netlabel $cell $cst metal5 [expr {$xsn0 + 400}] [expr {($yS0 + $yS1)/2}]
    # top head: metal1 west and down to the VOUT bus, via stack onto it
    set yto [expr {$yr + ($rt0 + $rt1)/2}]
    set xo [expr {$xr - 900}]
    ld::hwire metal1 $xo $xr $yto 200
    set yvm [expr {($yV0 + $yV1)/2}]
    ld::vwire metal1 $xo $yvm $yto 200
    ld::via1 $xo $yvm; ld::via2 $xo $yvm; ld::via3 $xo $yvm; ld::sq metal3 $xo $yvm 60
    set xvw [expr {$X0 + $sx0}]
    ld::rect metal4 $xvw $yV0 [expr {$xo + 300}] $yV1
    # VOUT to the port edge: via3 + via2 on the bus over column 0's strip
    set xvp [expr {$X0 + ($sx0 + $sx1)/2}]
    ld::via3 $xvp $yvm; ld::sq metal3 $xvp $yvm 60; ld::via2 $xvp $yvm
    # ================= pass device array (above)
    lassign $geo($fc,diff) dx0 dy0 dx1 dy1
    lassign $geo($fc,cy) cy0 cy1
    set dw [expr {$dx1 - $dx0}]
    set fingers [list [lindex $dums 0]]
    for {set k 0} {$k < [ld::m_of $mp]} {incr k} { lappend fingers $mp }
    lappend fingers [lindex $dums 1]
    set nf [llength $fingers]
    set AW [expr {2*($RW + $EDGE) + $nf*$dw + ($nf-1)*$GAP}]
    set ax [expr {$X0 + 200}]                           ;# array at the port side (short gate line)
    set AY [expr {$yS1 + 3000}]
    set yb [expr {$AY + $RW + $EDGE}]                   ;# diffusion bottom
    set oy [expr {$yb - $dy0}]
    set ytop0 [expr {$oy + $geo($fc,gtop) + $D0}]
    # gate channel: tracks of the gates (X, VIN), to the port edge (west)
    set pins {}
    set FX {}
    set x [expr {$ax + $RW + $EDGE}]
    for {set i 0} {$i < $nf} {incr i} {
        set f [lindex $fingers $i]
        set ox [expr {$x - $dx0}]
        lappend FX [list $f $ox]
        if {$f eq $mp} { lappend pins [list [lindex [ld::d $f nets] 1] [expr {$ox + ($dx0 + $dx1)/2}]] }
        set x [expr {$ox + $dx1 + $GAP}]
    }
    set edge -1000000    ;# replaced below
    set tk [ld::pack [ld::channel_ivs $pins $cell:pass:t L $ax] $SP]
    lassign $tk tsegs nt
    set ymid [expr {$ytop0 + ($nt-1)*$TP + $CM}]
    set ytop [expr {$ymid + $RW}]
    set rx1 [expr {$ax + $AW}]
    # devices, gate stubs, stripes
    set tmap {}
    foreach seg $tsegs { lassign $seg net a b t; dict set tmap $net [expr {$ytop0 + $t*$TP}] }
    set k 0
    set strips {}        ;# {x0 x1 net}
    set finfo {}
    set i 0
    foreach fx $FX {
        lassign $fx f ox
        set inst ${f}_$k
        ld::place $fc $inst $ox $oy
        lappend devs $inst
        incr k
        set gx [expr {$ox + ($dx0 + $dx1)/2}]
        if {$f eq $mp} {
            set ytk [dict get $tmap [lindex [ld::d $f nets] 1]]
            ld::stub $gx [expr {$oy + $geo($fc,gtop) - 40}] [expr {$ytk + 32}]
            ld::via1 $gx $ytk
        } else {
            # dummy: gate tied to its own source/drain stripes (all VIN) on metal1,
            # no VIN track beside the pass gate's
            ld::rect metal1 [expr {$ox + $geo($fc,sdl) - 23}] [expr {$oy + $cy1 - 200}] [expr {$ox + $geo($fc,sdr) + 23}] [expr {$oy + $geo($fc,gtop)}]
        }
        # mirrored fingers: odd ones have the drain on the left
        lassign [ld::d $f nets] dn gn sn bn
        set xl [expr {$ox + $geo($fc,sdl)}]; set xr2 [expr {$ox + $geo($fc,sdr)}]
        # finger 0 is a dummy (all VIN); MP's odd fingers have the source on the
        # left, its even ones the drain: facing stripes carry one net
        if {$f ne $mp} { set nl VIN; set nr VIN } elseif {$i % 2 == 1} { set nl $sn; set nr $dn } else { set nl $dn; set nr $sn }
        # straps widen each stripe outwards only (away from the gate): a metal edge
        # over the 0.5-um gate adds tens of fF of fringe to the pass gate x
        foreach {xs net o} [list $xl $nl -1 $xr2 $nr 1] {
            set mi [expr {$xs - $o*23}]; set mo [expr {$xs + $o*57}]; set vx [expr {$xs + $o*17}]
            ld::rect metal1 $mi [expr {$oy + $cy0}] $mo [expr {$oy + $cy1}]
            set nv1 [ld::cutarray m2contact [expr {$vx - 40}] [expr {$oy + $cy0}] [expr {$vx + 40}] [expr {$oy + $cy1}] 26 120 40]
            set lo [expr {min($mi, $xs + $o*77)}]; set hi [expr {max($mi, $xs + $o*77)}]
            ld::rect metal2 $lo [expr {$oy + $cy0}] $hi [expr {$oy + $cy1}]
            lappend strips [list $xs $net $lo $hi]
        }
        if {$f eq $mp} {
            set ddx [expr {$nl eq $MD ? $xl : $xr2}]
            lappend finfo [list $inst $ddx [expr {$oy + $cy0}] [expr {$oy + $cy1}]]
        }
        incr i
    }
    # merge facing stripes of one net into one metal2 strip over the tap column
    set m2s {}
    set strips [lsort -integer -index 0 $strips]
    set cur {}
    foreach s $strips {
        lassign $s xs net lo hi
        if {$cur ne "" && [lindex $cur 2] eq $net && $lo - [lindex $cur 1] < $GAP + 200} {
            lset cur 1 $hi
        } else {
            if {$cur ne ""} { lappend m2s $cur }
            set cur [list $lo $hi $net]
        }
    }
    lappend m2s $cur
    set ys0 [expr {$oy + $cy0}]; set ys1 [expr {$oy + $cy1}]
    foreach s $m2s {
        lassign $s a b net
        ld::rect metal2 $a $ys0 $b $ys1
    }
    # metal3 bands: VOUT, VIN, VOUT, VIN from the bottom
    set nb 4
    set gb 160
    set hb [expr {($ys1 - $ys0 - ($nb-1)*$gb) / $nb}]
    set VINSP0 [expr {$ax - $NWM - 1200}]; set VINSP1 [expr {$ax + $RW}]
    set VOSP0 [expr {$rx1 + $NWM + 400}]; set VOSP1 [expr {$VOSP0 + 1000}]
    set nv2 {}
    for {set b 0} {$b < $nb} {incr b} {
        set net [expr {$b % 2 == 0 ? $MD : "VIN"}]
        set y0 [expr {$ys0 + $b*($hb + $gb)}]; set y1 [expr {$y0 + $hb}]
        if {$net eq "VIN"} { ld::rect metal3 $VINSP0 $y0 [expr {$rx1 - $RW}] $y1 } else { ld::rect metal3 [expr {$ax + $RW + 200}] $y0 $VOSP1 $y1 }
        foreach s $m2s {
            lassign $s a c sn2
            if {$sn2 eq $net} { lappend nv2 [ld::via2a $a $y0 $c $y1] }
        }
    }
    # tap columns between fingers, ring, n-well
    set ylo [expr {$AY + $RW}]
    for {set i 0} {$i < $nf - 1} {incr i} {
        set ox [lindex $FX $i 1]
        set xc [expr {$ox + $dx1 + $GAP/2}]
        ld::tapband n [expr {$xc-60}] [expr {$ylo - 60}] [expr {$xc+60}] [expr {$ymid + 60}] 0 160
    }
    ld::ring n $ax $AY $rx1 $ytop $RW
    ld::rect nwell [expr {$ax - $NWM}] [expr {$AY - $NWM}] [expr {$rx1 + $NWM}] [expr {$ytop + $NWM}]
    # ring to the VIN spine: pads along the left band
    set XL [expr {min($VINSP0, $xw0) - 800}]        ;# port edge (west)
    foreach yp [list [expr {$AY + $RW/2}] [expr {$ytop - $RW/2}] [expr {($AY + $ytop)/2}]] {
        ld::mcon [expr {$ax + $RW/2}] $yp; ld::via1 [expr {$ax + $RW/2}] $yp; ld::via2 [expr {$ax + $RW/2}] $yp
    }
    # spines: VIN (west, m3 + m4) from the array to the top; VOUT (east, m3 + m4) down to the VOUT bus
    set ytopS [expr {$ytop + $NWM + 1500}]
    ld::rect metal3 $VINSP0 [expr {$AY - $NWM}] $VINSP1 $ytopS
    ld::rect metal4 $VINSP0 [expr {$AY - $NWM}] $VINSP1 $ytopS
    set nv3vin [ld::via3a $VINSP0 $ys0 $VINSP1 $ytopS]
    ld::rect metal3 $VOSP0 $yV0 $VOSP1 $ytopS
    ld::rect metal4 $VOSP0 $yV0 $VOSP1 $ytopS
    set nv3vo [ld::via3a $VOSP0 $ys0 $VOSP1 $ytopS]
    ld::rect metal4 [expr {$xlast + $sx0}] $yV0 $VOSP1 $yV1
    # ports (metal2 lines to the west edge)
    foreach seg $tsegs {
        lassign $seg net a b t
        set y [expr {$ytop0 + $t*$TP}]
        ld::hwire metal2 $XL $b $y [ld::trackw $net]
        lappend ports($cell) [list $net $y]
        if {$net eq "VIN"} { ld::via2 [expr {($VINSP0 + $VINSP1)/2}] $y }
    }
    set yvp [expr {$ytop + $NWM + 700}]
    ld::via2 [expr {($VINSP0 + $VINSP1)/2}] $yvp
    ld::hwire metal2 $XL [expr {($VINSP0 + $VINSP1)/2}] $yvp 100
    lappend ports($cell) [list VIN $yvp]
    ld::hwire metal2 $XL $xvp $yvm 60
    lappend ports($cell) [list $MD $yvm]
    set xv [expr {$xw0 + 200}]
    ld::rect metal3 [expr {$xv - 150}] [expr {$yvss - 150}] [expr {$xw0 + 10}] [expr {$yvss + 150}]
    ld::via2 $xv $yvss
    ld::hwire metal2 $XL $xv $yvss 100
    lappend ports($cell) [list VSS $yvss]
    # pins of the macro on the spines (labels drawn by the top cell)
    set info($cell,vinpin) [list $VINSP0 [expr {$ytopS - 1000}] $VINSP1 $ytopS]
    set info($cell,voutpin) [list $VOSP0 [expr {$ytopS - 1000}] $VOSP1 $ytopS]
    set info($cell,edge) $XL
    set info($cell,bbox) [list $XL $ybot [expr {max($VOSP1, $xr + 600) + 200}] $ytopS]
    # the 5-mA path, for the current-density table of the report (um, counts, mA)
    set I 5.0
    set nmp [ld::m_of $mp]
    set If [expr {$I / $nmp}]
    set em {}
    # the kit cell's stripe: mcon cuts of 0.17 um at 0.36-um pitch along it (li carries
    # the current only from a diffusion contact to the mcon above it)
    set nmc [expr {int((($cy1 - $cy0) / 200.0 - 0.17) / 0.36) + 1}]
    lappend em [list "mcon along one finger stripe (kit cell)" mcon $nmc $If]
    lappend em [list "finger stripe strap" metal1 [ld::um 80] $If]
    lappend em [list "via1 along one stripe" via $nv1 $If]
    lappend em [list "metal2 strip of two facing stripes (two fingers)" metal2 [ld::um [expr {$GAP + 2*($dx1 - $geo($fc,sdr)) + 46}]] [expr {2*$If}]]
    lappend em [list "via2 of one strip into its two bands" via2 [expr {2*[lindex [lsort -integer $nv2] 0]}] [expr {2*$If}]]
    lappend em [list "metal3 band (two per net)" metal3 [ld::um $hb] [expr {$I/2}]]
    lappend em [list "VIN spine (metal3, metal4 in parallel)" metal3 [ld::um [expr {$VINSP1 - $VINSP0}]] $I]
    lappend em [list "VIN spine via3 (metal3 to metal4)" via3 $nv3vin $I]
    lappend em [list "VOUT spine (metal3, metal4 in parallel)" metal3 [ld::um [expr {$VOSP1 - $VOSP0}]] $I]
    lappend em [list "VOUT spine via3 (metal3 to metal4)" via3 $nv3vo $I]
    set info($cell,em) $em
    set info($cell,passfingers) $finfo
    property ring "$ax $AY $rx1 $ytop $RW n mv"
    property devices $devs
    property ringdevs [lsearch -all -inline -regexp $devs {^MP}]
    property passfingers $finfo
    property costack "$nc $rcs $rco"
    property blocktype pass
}
