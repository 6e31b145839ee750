# ldolib.tcl -- drawing helpers of the IMPAR LDO layout generator.
#
# Magic 8.3 + sky130A.  Coordinates are Magic internal units (magscale 1 2:
# 1 unit = 5 nm, 200 units = 1 um); `ld::u` converts microns.
# Devices come only from the kit's generators (magic::gencell sky130::...);
# everything else (rings, stubs, tracks, vias, buses) is painted here.
# The routing scheme is the bandgap's (blocks/bandgap/layout/bglib.tcl), in a
# namespace of its own, with cells named ld_* so that the two blocks can sit
# in one macro:
#   * a MOS row has its gate contacts on top; gate stubs (m1) go up into the
#     row's top channel, source/drain stubs (m1) down into its bottom channel;
#     a channel is a set of horizontal metal2 tracks (left-edge packing), a
#     via1 where a stub meets the track of its net;
#   * a net that leaves its block runs on its track to the block's port edge;
#     the top cell carries it to a vertical metal3 trunk of that net;
#   * guard rings are tap + licon + li, with rungs between rows and tap
#     columns between fingers, tied to their supply by mcon/via1 pads.

namespace eval ld {
    variable U 200
    variable dev        ;# dev(name,model|nets|W|L|m)
    variable devnames {}
    variable geo        ;# geo(cell,key) geometry of generated device cells
    variable made {}    ;# cells created by this generator (the only ones saved)
    variable ports      ;# ports(cell) = list of {net y}
    variable side       ;# side(cell) = L|R  (port edge)
    variable chnets     ;# chnets(net) = list of channel ids the net appears in
    variable GLOBALS {VIN VSS VREF VOUT}
    variable labels     ;# labels(cell) = list of {net layer x y} (drawn by the top cell)
    variable cur ""     ;# the block being built
}

proc ld::u {x} { return [expr {int(round($x * 200.0))}] }
proc ld::um {i} { return [format %.3f [expr {$i / 200.0}]] }

proc ld::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box $x1 $y1 $x2 $y2
    paint $layer
}
proc ld::sq {layer x y half} { ld::rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }
# Magic draws a via as its contact area (via1 >= 0.26, via2 >= 0.28,
# via3 >= 0.32, via4 >= 1.18 um, mcon = 0.17 um); metals get their own margin.
proc ld::via1 {x y} { ld::sq metal1 $x $y 36; ld::sq metal2 $x $y 36; ld::sq m2contact $x $y 26 }
proc ld::via2 {x y} { ld::sq metal2 $x $y 38; ld::sq metal3 $x $y 38; ld::sq m3contact $x $y 28 }
proc ld::via3 {x y} { ld::sq metal3 $x $y 40; ld::sq metal4 $x $y 40; ld::sq via3 $x $y 32 }
proc ld::via4 {x y} { ld::sq metal4 $x $y 130; ld::sq metal5 $x $y 160; ld::sq via4 $x $y 118 }
proc ld::mcon {x y} { ld::sq locali $x $y 30; ld::sq metal1 $x $y 30; ld::sq viali $x $y 17 }
proc ld::hwire {layer x1 x2 y w} { set h [expr {$w/2}]; ld::rect $layer $x1 [expr {$y-$h}] $x2 [expr {$y+$w-$h}] }
proc ld::vwire {layer x y1 y2 w} { set h [expr {$w/2}]; ld::rect $layer [expr {$x-$h}] $y1 [expr {$x+$w-$h}] $y2 }

# Array of contacts of one type over a rectangle (the metals around are the
# caller's): pitch p, cut half-size h, at least `m` from the rectangle's edge.
proc ld::cutarray {type x1 y1 x2 y2 h p m} {
    set nx [expr {max(1, ($x2 - $x1 - 2*$m - 2*$h) / $p + 1)}]
    set ny [expr {max(1, ($y2 - $y1 - 2*$m - 2*$h) / $p + 1)}]
    set sx [expr {($x1 + $x2 - ($nx-1)*$p) / 2}]
    set sy [expr {($y1 + $y2 - ($ny-1)*$p) / 2}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            ld::sq $type [expr {$sx + $i*$p}] [expr {$sy + $j*$p}] $h
        }
    }
    return [expr {$nx * $ny}]
}
# via arrays over an overlap rectangle of the two metals (which the caller draws)
proc ld::via1a {x1 y1 x2 y2} { return [ld::cutarray m2contact $x1 $y1 $x2 $y2 26 120 20] }
proc ld::via2a {x1 y1 x2 y2} { return [ld::cutarray m3contact $x1 $y1 $x2 $y2 28 130 20] }
proc ld::via3a {x1 y1 x2 y2} { return [ld::cutarray via3 $x1 $y1 $x2 $y2 32 140 20] }
proc ld::via4a {x1 y1 x2 y2} { return [ld::cutarray via4 $x1 $y1 $x2 $y2 118 400 40] }

# ---------------------------------------------------------------- netlist
# Reads the generator netlist (impar.ldo_layout.generator_netlist): one line
# per kit device, `name nets... model key=value...`.
proc ld::read_netlist {path} {
    variable dev
    variable devnames
    set f [open $path]; set txt [read $f]; close $f
    regsub -all {\n\+} $txt " " txt
    foreach line [split $txt \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set toks [regexp -all -inline {\S+} $line]
        set idx -1
        for {set k 1} {$k < [llength $toks]} {incr k} {
            if {[string match sky130_fd_pr__* [lindex $toks $k]]} { set idx $k; break }
        }
        if {$idx < 0} { error "netlist: no sky130 model on: $line" }
        set name [lindex $toks 0]
        lappend devnames $name
        set dev($name,model) [lindex $toks $idx]
        set dev($name,nets) [lrange $toks 1 [expr {$idx-1}]]
        set dev($name,W) 0; set dev($name,L) 0; set dev($name,m) 1
        foreach kv [lrange $toks [expr {$idx+1}] end] {
            if {[regexp {^([A-Za-z]+)=(\S+)$} $kv -> k v]} {
                switch -- [string tolower $k] {
                    w { set dev($name,W) $v }
                    l { set dev($name,L) $v }
                    m { set dev($name,m) $v }
                }
            }
        }
    }
}
proc ld::d {name key} { variable dev; return $dev($name,$key) }
proc ld::has {name} { variable dev; return [info exists dev($name,model)] }
proc ld::m_of {d} { return [expr {int([ld::d $d m])}] }

# ---------------------------------------------------------------- device cells
proc ld::fmt {x} { return [string map {. p - m} [format %g $x]] }

# Make (once) the device cell of a kind and size; returns its name.  The
# generator's random cell name is replaced by a stable one.
#   pmos/nmos w l         g5v0d10v5, one finger, gate contact on top, no ring
#   rxh sfx l             res_xhigh_po_<sfx>, no ring
#   rgen w l              res_generic_po, no ring
#   cap1 w l ccov         cap_mim_m3_1 (ccov: top-plate contact coverage, %)
#   cap2 w l ccov         cap_mim_m3_2
proc ld::devcell {kind args} {
    variable made
    switch -- $kind {
        pmos { lassign $args w l; set name ld_pfet_w[ld::fmt $w]_l[ld::fmt $l]
               set gen sky130_fd_pr__pfet_g5v0d10v5
               set par [list w $w l $l m 1 nf 1 guard 0 topc 1 botc 0] }
        nmos { lassign $args w l; set name ld_nfet_w[ld::fmt $w]_l[ld::fmt $l]
               set gen sky130_fd_pr__nfet_g5v0d10v5
               set par [list w $w l $l m 1 nf 1 guard 0 topc 1 botc 0] }
        rxh  { lassign $args sfx l; set name ld_rxh${sfx}_l[ld::fmt $l]
               set gen sky130_fd_pr__res_xhigh_po_$sfx
               set par [list l $l m 1 nx 1 guard 0] }
        rgen { lassign $args w l; set name ld_rpo_w[ld::fmt $w]_l[ld::fmt $l]
               set gen sky130_fd_pr__res_generic_po
               set par [list w $w l $l m 1 nx 1 guard 0] }
        cap1 { lassign $args w l ccov; set name ld_mim1_w[ld::fmt $w]_l[ld::fmt $l]_c[ld::fmt $ccov]
               set gen sky130_fd_pr__cap_mim_m3_1
               set par [list w $w l $l nx 1 ny 1 ccov $ccov] }
        cap2 { lassign $args w l ccov; set name ld_mim2_w[ld::fmt $w]_l[ld::fmt $l]_c[ld::fmt $ccov]
               set gen sky130_fd_pr__cap_mim_m3_2
               set par [list w $w l $l nx 1 ny 1 ccov $ccov] }
        default { error "devcell: unknown kind $kind" }
    }
    if {[lsearch $made $name] >= 0} { return $name }
    load ld_scratch
    set before [cellname list children ld_scratch]
    box 0 0 0 0
    eval [list magic::gencell sky130::$gen gtmp] $par
    set new {}
    foreach c [cellname list children ld_scratch] {
        if {[lsearch $before $c] < 0} { lappend new $c }
    }
    if {[llength $new] != 1} { error "devcell: gencell $gen made {$new}" }
    select cell gtmp
    delete
    cellname rename [lindex $new 0] $name
    lappend made $name
    ld::parse_geo $name $kind
    return $name
}

proc ld::bbox_of {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c e
        set x0 [expr {min($x0,$a)}]; set y0 [expr {min($y0,$b)}]
        set x1 [expr {max($x1,$c)}]; set y1 [expr {max($y1,$e)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Geometry of a generated cell, read from its own paint: write it, parse it.
proc ld::parse_geo {name kind} {
    variable geo
    writeall force $name
    set f [open $name.mag]; set txt [read $f]; close $f
    set layer ""
    array set R {}
    set f 2.0
    if {[regexp {magscale (\d+) (\d+)} $txt -> ms1 ms2]} { set f [expr {2.0 * $ms1 / $ms2}] }
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            if {$layer ne "checkpaint"} {
                lappend R($layer) [list [expr {int(round($a*$f))}] [expr {int(round($b*$f))}] \
                                        [expr {int(round($c*$f))}] [expr {int(round($e*$f))}]]
            }
        }
    }
    set all {}
    foreach l [array names R] { lappend all {*}$R($l) }
    set geo($name,bbox) [ld::bbox_of $all]
    switch -- $kind {
        pmos - nmos {
            set dl [expr {$kind eq "pmos" ? {mvpdiff mvpdiffc} : {mvndiff mvndiffc}}]
            set dr {}
            foreach l $dl { lappend dr {*}$R($l) }
            set geo($name,diff) [ld::bbox_of $dr]
            lassign $geo($name,diff) dx0 dy0 dx1 dy1
            set sx {}
            set gy1 -1e9
            foreach r $R(metal1) {
                lassign $r a b c e
                if {$b >= $dy1} { set gy1 [expr {max($gy1,$e)}]; continue }
                lappend sx [expr {($a+$c)/2}]
            }
            set sx [lsort -integer -unique $sx]
            set geo($name,sdl) [lindex $sx 0]
            set geo($name,sdr) [lindex $sx end]
            set geo($name,gtop) $gy1
            # contact stripes (li) of the source/drain: y range
            set cb [ld::bbox_of $R([lindex $dl 1])]
            set geo($name,cy) [list [lindex $cb 1] [lindex $cb 3]]
        }
        rxh - rgen {
            set ty0 1e9; set ty1 -1e9; set by0 1e9; set by1 -1e9
            set mx0 1e9; set mx1 -1e9
            foreach r $R(metal1) {
                lassign $r a b c e
                set mx0 [expr {min($mx0,$a)}]; set mx1 [expr {max($mx1,$c)}]
                if {$b > 0} { set ty0 [expr {min($ty0,$b)}]; set ty1 [expr {max($ty1,$e)}] } \
                else { set by0 [expr {min($by0,$b)}]; set by1 [expr {max($by1,$e)}] }
            }
            set geo($name,top) [list $ty0 $ty1]
            set geo($name,bot) [list $by0 $by1]
            set geo($name,mx) [list $mx0 $mx1]
        }
        cap1 {
            set geo($name,cap) [ld::bbox_of $R(mimcap)]
            set geo($name,top) [ld::bbox_of $R(mimcapcontact)]
            set geo($name,m3) [ld::bbox_of $R(metal3)]
            set geo($name,m4) [ld::bbox_of $R(metal4)]
        }
        cap2 {
            set geo($name,cap) [ld::bbox_of $R(mimcap2)]
            set geo($name,top) [ld::bbox_of $R(mimcap2contact)]
            set geo($name,m4) [ld::bbox_of $R(metal4)]
            set geo($name,m5) [ld::bbox_of $R(metal5)]
        }
    }
}

# Place cell `c` with its origin at (x, y); name the instance `inst`.
proc ld::place {c inst x y} {
    set r [getcell $c child 0 0 parent $x $y]
    select cell $r
    identify $inst
    select clear
    return $inst
}

# ---------------------------------------------------------------- tracks
# Left-edge packing of net intervals into tracks.  ivs: list of {net x0 x1}.
proc ld::pack {ivs sp} {
    set ivs [lsort -integer -index 1 $ivs]
    set ends {}
    set out {}
    foreach iv $ivs {
        lassign $iv net x0 x1
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + $sp > $x0} { incr t }
        if {$t == [llength $ends]} { lappend ends $x1 } else { lset ends $t $x1 }
        lappend out [list $net $x0 $x1 $t]
    }
    return [list $out [llength $ends]]
}

proc ld::is_global {net ch} {
    variable chnets
    variable GLOBALS
    if {$net in $GLOBALS} { return 1 }
    if {![info exists chnets($net)]} { return 1 }
    return [expr {[llength [lsort -unique $chnets($net)]] > 1 || [lindex $chnets($net) 0] ne $ch}]
}
proc ld::note_net {net ch} { variable chnets; lappend chnets($net) $ch }

proc ld::channel_ivs {pins ch side edge} {
    array set lo {}; array set hi {}
    foreach p $pins {
        lassign $p net x
        if {![info exists lo($net)]} { set lo($net) $x; set hi($net) $x }
        set lo($net) [expr {min($lo($net),$x)}]; set hi($net) [expr {max($hi($net),$x)}]
    }
    set ivs {}
    foreach net [array names lo] {
        set a [expr {$lo($net) - 60}]; set b [expr {$hi($net) + 60}]
        if {[ld::is_global $net $ch]} {
            if {$side eq "R"} { set b $edge } else { set a $edge }
        }
        lappend ivs [list $net $a $b]
    }
    return $ivs
}
# A net's name on its wire (every net of the layout named: extresist drops the
# coupling capacitors of an unnamed net it splits).  Names are the generator
# netlist's, unique by construction.
# The labels are recorded per block and painted by the top cell over the
# block's wire (a label inside a sub-cell gets the instance path in the flat
# extraction's net names).
proc ld::netlabel {net layer x y} {
    variable labels
    variable cur
    lappend labels($cur) [list $net $layer $x $y]
}
# Paint a block's net labels in the top cell at the block's origin (ox, oy).  A label
# attaches only to paint of its own cell, so each sits on a 0.1-um patch of its layer
# drawn inside the block's wire (no new shape: the patch lies on the wire).
proc ld::paint_labels {cell ox oy} {
    variable labels
    foreach lb $labels($cell) {
        lassign $lb net layer lx ly
        set x [expr {$ox + $lx}]; set y [expr {$oy + $ly}]
        box [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
        paint $layer
        label $net c $layer
    }
}
proc ld::trackw {net} { return [expr {$net in {VIN VSS} ? 100 : 60}] }

# ---------------------------------------------------------------- rings
# Tap band (tap diffusion + licon + li) of a rectangle; `t` = p (p-tap) or n.
proc ld::tapband {t x1 y1 x2 y2 {lv 0} {inset 40}} {
    if {$lv} { set tap [expr {$t eq "p" ? "psubdiff" : "nsubdiff"}]
               set con [expr {$t eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    } else {   set tap [expr {$t eq "p" ? "mvpsubdiff" : "mvnsubdiff"}]
               set con [expr {$t eq "p" ? "mvpsubdiffcont" : "mvnsubdiffcont"}] }
    ld::rect $tap $x1 $y1 $x2 $y2
    ld::rect locali $x1 $y1 $x2 $y2
    if {[expr {$x2-$x1}] >= [expr {$y2-$y1}]} {
        set yc [expr {($y1+$y2)/2}]
        ld::rect $con [expr {$x1+$inset}] [expr {$yc-17}] [expr {$x2-$inset}] [expr {$yc+17}]
    } else {
        set xc [expr {($x1+$x2)/2}]
        ld::rect $con [expr {$xc-17}] [expr {$y1+$inset}] [expr {$xc+17}] [expr {$y2-$inset}]
    }
}
proc ld::ring {t x1 y1 x2 y2 w {lv 0}} {
    ld::tapband $t $x1 $y1 $x2 [expr {$y1+$w}] $lv
    ld::tapband $t $x1 [expr {$y2-$w}] $x2 $y2 $lv
    ld::tapband $t $x1 $y1 [expr {$x1+$w}] $y2 $lv [expr {$w+100}]
    ld::tapband $t [expr {$x2-$w}] $y1 $x2 $y2 $lv [expr {$w+100}]
}
# Supply pad on a ring band at (x, y): mcon + via1, and an m2 line to the edge.
proc ld::ringpad {x y edge net cell} {
    variable ports
    ld::mcon $x $y
    ld::via1 $x $y
    ld::hwire metal2 $x $edge $y [ld::trackw $net]
    lappend ports($cell) [list $net $y]
}
