# bglib.tcl -- drawing helpers of the IMPAR bandgap layout generator.
#
# Magic 8.3 + sky130A.  All coordinates here are Magic internal units
# (magscale 1 2: 1 unit = 5 nm, 200 units = 1 um); `bg::u` converts microns.
# Devices come only from the kit's generators (magic::gencell sky130::...);
# everything else (rings, stubs, tracks, vias, bus) is painted here.
#
# Routing scheme (the same in every block):
#   * a MOS row has its gate contacts on top (topc 1, botc 0); gate stubs (m1)
#     go up into the row's top channel, source/drain stubs (m1) go down into
#     its bottom channel; a channel is a set of horizontal metal2 tracks, one
#     net per track segment (left-edge packing), a via1 where a stub meets the
#     track of its net;
#   * a net that leaves its channel runs on its track to the block's port edge;
#     the top cell carries it from there to a vertical metal3 trunk of that net
#     (left column of blocks on metal2, right column on metal4, so port lines of
#     the two columns can never touch);
#   * guard rings are tap + licon + li (li only, so m1/m2 cross them freely),
#     with rungs between rows and tap columns between fingers (LU.2/LU.3: every
#     diffusion within 15 um of a tap), tied to their supply by mcon/via1 pads.

namespace eval bg {
    variable U 200
    variable dev        ;# dev(name,model|nets|W|L|m)
    variable devnames {}
    variable geo        ;# geo(cell,key) geometry of generated device cells
    variable made {}    ;# cells created by this generator (the only ones saved)
    variable ports      ;# ports(cell) = list of {net y}
    variable side       ;# side(cell) = L|R  (port edge)
    variable chnets     ;# chnets(net) = list of channel ids the net appears in
    variable labels     ;# labels(cell) = list of {net layer x y}: net names, painted by the top cell
    variable named {}   ;# dict net -> where its one label stands
    variable PNP sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
}

proc bg::u {x} { return [expr {int(round($x * 200.0))}] }
proc bg::um {i} { return [format %.3f [expr {$i / 200.0}]] }

proc bg::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box $x1 $y1 $x2 $y2
    paint $layer
}
proc bg::sq {layer x y half} { bg::rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }
# Magic draws a via as its contact area (via1 >= 0.26, via2 >= 0.28,
# via3 >= 0.32, mcon = 0.17 um); the metals around it need their own margin.
proc bg::via1 {x y} { bg::sq metal1 $x $y 36; bg::sq metal2 $x $y 36; bg::sq m2contact $x $y 26 }
proc bg::via2 {x y} { bg::sq metal2 $x $y 38; bg::sq metal3 $x $y 38; bg::sq m3contact $x $y 28 }
proc bg::via3 {x y} { bg::sq metal3 $x $y 40; bg::sq metal4 $x $y 40; bg::sq via3 $x $y 32 }
proc bg::mcon {x y} { bg::sq locali $x $y 30; bg::sq metal1 $x $y 30; bg::sq viali $x $y 17 }
# horizontal / vertical wires of width w (internal units) between two points
proc bg::hwire {layer x1 x2 y w} { set h [expr {$w/2}]; bg::rect $layer $x1 [expr {$y-$h}] $x2 [expr {$y+$w-$h}] }
proc bg::vwire {layer x y1 y2 w} { set h [expr {$w/2}]; bg::rect $layer [expr {$x-$h}] $y1 [expr {$x+$w-$h}] $y2 }

# ---------------------------------------------------------------- netlist
# Reads the xschem LVS netlist: every X line; W, L, m from its parameters.
proc bg::read_netlist {path} {
    variable dev
    variable devnames
    set f [open $path]; set txt [read $f]; close $f
    regsub -all {\n\+} $txt " " txt
    foreach line [split $txt \n] {
        set line [string trim $line]
        if {![string match -nocase {x*} $line]} continue
        set toks [regexp -all -inline {\S+} $line]
        set idx -1
        for {set k 1} {$k < [llength $toks]} {incr k} {
            if {[string match sky130_fd_pr__* [lindex $toks $k]]} { set idx $k; break }
        }
        if {$idx < 0} { error "netlist: no sky130 model on: $line" }
        set name [string range [lindex $toks 0] 1 end]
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
proc bg::d {name key} { variable dev; return $dev($name,$key) }
proc bg::has {name} { variable dev; return [info exists dev($name,model)] }

# ---------------------------------------------------------------- device cells
proc bg::fmt {x} { return [string map {. p - m} [format %g $x]] }

# Make (once) the device cell for `kind` (pmos nmos res cap) and a size;
# returns its name.  The generator's random cell name is replaced by a
# stable one (bg_pfet_w8_l20, bg_rhp0p69_l29p3 ...).  Arguments: pmos/nmos
# W L; res MODEL L (the netlist's model, e.g. sky130_fd_pr__res_high_po_0p69);
# cap W L.
proc bg::devcell {kind args} {
    variable made
    switch -- $kind {
        pmos { lassign $args w l; set name bg_pfet_w[bg::fmt $w]_l[bg::fmt $l]
               set gen sky130_fd_pr__pfet_g5v0d10v5
               set par [list w $w l $l m 1 nf 1 guard 0 topc 1 botc 0] }
        nmos { lassign $args w l; set name bg_nfet_w[bg::fmt $w]_l[bg::fmt $l]
               set gen sky130_fd_pr__nfet_g5v0d10v5
               set par [list w $w l $l m 1 nf 1 guard 0 topc 1 botc 0] }
        res  { lassign $args model l
               # any poly resistor of the kit's high_po / xhigh_po families: the
               # generator is the model's own (same parameter names: l m nx guard)
               if {![regexp {^sky130_fd_pr__res_(x?high)_po_(\d+p\d+)$} $model -> fam wtag]} {
                   error "devcell res: $model is not a sky130_fd_pr__res_high_po_* / res_xhigh_po_* model"
               }
               set name bg_r[expr {$fam eq "xhigh" ? "xh" : "hp"}]${wtag}_l[bg::fmt $l]
               set gen $model
               set par [list l $l m 1 nx 1 guard 0] }
        cap  { lassign $args w l; set name bg_mim_w[bg::fmt $w]_l[bg::fmt $l]
               set gen sky130_fd_pr__cap_mim_m3_1
               set par [list w $w l $l nx 1 ny 1] }
        default { error "devcell: unknown kind $kind" }
    }
    if {[lsearch $made $name] >= 0} { return $name }
    load bg_scratch
    set before [cellname list children bg_scratch]
    box 0 0 0 0
    eval [list magic::gencell sky130::$gen gtmp] $par
    set new {}
    foreach c [cellname list children bg_scratch] {
        if {[lsearch $before $c] < 0} { lappend new $c }
    }
    if {[llength $new] != 1} { error "devcell: gencell $gen made {$new}" }
    select cell gtmp
    delete
    cellname rename [lindex $new 0] $name
    lappend made $name
    bg::parse_geo $name $kind
    return $name
}

# Geometry of a generated cell, read from its own paint: write it, parse it.
proc bg::parse_geo {name kind} {
    variable geo
    writeall force $name
    set f [open $name.mag]; set txt [read $f]; close $f
    set layer ""
    array set R {}
    # file units: lambda (2 internal units) scaled by "magscale n d"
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
    # bounding box
    set bx0 1e9; set by0 1e9; set bx1 -1e9; set by1 -1e9
    foreach l [array names R] { foreach r $R($l) {
        lassign $r a b c e
        set bx0 [expr {min($bx0,$a)}]; set by0 [expr {min($by0,$b)}]
        set bx1 [expr {max($bx1,$c)}]; set by1 [expr {max($by1,$e)}]
    } }
    set geo($name,bbox) [list $bx0 $by0 $bx1 $by1]
    switch -- $kind {
        pmos - nmos {
            set dl [expr {$kind eq "pmos" ? {mvpdiff mvpdiffc} : {mvndiff mvndiffc}}]
            set dx0 1e9; set dy0 1e9; set dx1 -1e9; set dy1 -1e9
            foreach l $dl { foreach r $R($l) {
                lassign $r a b c e
                set dx0 [expr {min($dx0,$a)}]; set dy0 [expr {min($dy0,$b)}]
                set dx1 [expr {max($dx1,$c)}]; set dy1 [expr {max($dy1,$e)}]
            } }
            set geo($name,diff) [list $dx0 $dy0 $dx1 $dy1]
            # source/drain stripes: metal1 inside the diffusion; gate: metal1 above it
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
        }
        res {
            # terminal heads: metal1 above / below the body
            set ty0 1e9; set ty1 -1e9; set by0 1e9; set by1 -1e9
            foreach r $R(metal1) {
                lassign $r a b c e
                if {$b > 0} { set ty0 [expr {min($ty0,$b)}]; set ty1 [expr {max($ty1,$e)}] } \
                else { set by0 [expr {min($by0,$b)}]; set by1 [expr {max($by1,$e)}] }
            }
            set geo($name,top) [list $ty0 $ty1]
            set geo($name,bot) [list $by0 $by1]
        }
        cap {
            # top plate: metal4 over the mimcap contact; bottom: metal3 plate
            set cx0 1e9; set cy0 1e9; set cx1 -1e9; set cy1 -1e9
            foreach r $R(mimcapcontact) {
                lassign $r a b c e
                set cx0 [expr {min($cx0,$a)}]; set cy0 [expr {min($cy0,$b)}]
                set cx1 [expr {max($cx1,$c)}]; set cy1 [expr {max($cy1,$e)}]
            }
            set geo($name,top) [list $cx0 $cy0 $cx1 $cy1]
            set mx0 1e9; set my0 1e9; set mx1 -1e9; set my1 -1e9
            foreach r $R(metal3) {
                lassign $r a b c e
                set mx0 [expr {min($mx0,$a)}]; set my0 [expr {min($my0,$b)}]
                set mx1 [expr {max($mx1,$c)}]; set my1 [expr {max($my1,$e)}]
            }
            set geo($name,m3) [list $mx0 $my0 $mx1 $my1]
        }
    }
}

# Place cell `c` with its origin at (x, y); name the instance `inst`.
proc bg::place {c inst x y} {
    set r [getcell $c child 0 0 parent $x $y]
    select cell $r
    identify $inst
    select clear
    return $inst
}

# ---------------------------------------------------------------- tracks
# Left-edge packing of net intervals into tracks.  ivs: list of {net x0 x1}.
# Returns list of {net x0 x1 track}.
proc bg::pack {ivs sp} {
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

# Is `net` needed outside channel `ch`?  (supplies always are)
proc bg::is_global {net ch} {
    variable chnets
    if {$net in {VDD VSS VREF TRIM_2 TRIM_1 TRIM_0}} { return 1 }   ;# pins reach the top
    if {![info exists chnets($net)]} { return 1 }
    return [expr {[llength [lsort -unique $chnets($net)]] > 1 || [lindex $chnets($net) 0] ne $ch}]
}
proc bg::note_net {net ch} { variable chnets; lappend chnets($net) $ch }

# Track intervals of a channel: pins {net x}; global nets reach the port edge.
proc bg::channel_ivs {pins ch side edge} {
    array set lo {}; array set hi {}
    foreach p $pins {
        lassign $p net x
        if {![info exists lo($net)]} { set lo($net) $x; set hi($net) $x }
        set lo($net) [expr {min($lo($net),$x)}]; set hi($net) [expr {max($hi($net),$x)}]
    }
    set ivs {}
    foreach net [array names lo] {
        set a [expr {$lo($net) - 60}]; set b [expr {$hi($net) + 60}]
        if {[bg::is_global $net $ch]} {
            if {$side eq "R"} { set b $edge } else { set a $edge }
        }
        lappend ivs [list $net $a $b]
    }
    return $ivs
}
# ---------------------------------------------------------------- net names
# Every net of the layout is named in the top cell by one label (extresist drops
# the coupling capacitors of an unnamed net it splits, and an unnamed net takes a
# name from its paint's position or a kit cell's label).  A net that leaves its
# channel is named on its bus trunk (top-cell paint); a net local to one channel
# (one track segment: n1, s1, r2_5, trs4 ...) on that segment, recorded here by the
# block and painted by the top cell over the block's wire, because a label attaches
# only to paint of its own cell (bg::paint_labels: a 0.1-um patch of the wire's
# layer inside the wire, no new shape).  One label per net: same-named labels on
# two pieces would be merged by the netlister and hide an open.
proc bg::netlabel {cell net layer x y} {
    variable labels
    lappend labels($cell) [list $net $layer $x $y]
}
proc bg::name_net {net where} {
    variable named
    if {[dict exists $named $net]} { error "net $net named twice: [dict get $named $net] and $where" }
    dict set named $net $where
}
# A label `lab` (default: the net) on layer at (x, y) of the top cell, on a 0.1-um patch.
proc bg::toplabel {net layer x y where {lab ""}} {
    bg::name_net $net $where
    box [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    paint $layer
    label [expr {$lab eq "" ? $net : $lab}] c $layer
}
# Paint the labels recorded for `cell` in the (current) top cell, the block at (ox, oy).
proc bg::paint_labels {cell ox oy} {
    variable labels
    if {![info exists labels($cell)]} return
    foreach lb $labels($cell) {
        lassign $lb net layer lx ly
        bg::toplabel $net $layer [expr {$ox + $lx}] [expr {$oy + $ly}] "$cell track"
    }
}
proc bg::trackw {net} { return [expr {$net in {VDD VSS} ? 100 : 60}] }

# ---------------------------------------------------------------- rings
# Tap band (tap diffusion + licon + li) of a rectangle; `t` = p (p-tap) or n.
proc bg::tapband {t x1 y1 x2 y2 {lv 0} {inset 40}} {
    if {$lv} { set tap [expr {$t eq "p" ? "psubdiff" : "nsubdiff"}]
               set con [expr {$t eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    } else {   set tap [expr {$t eq "p" ? "mvpsubdiff" : "mvnsubdiff"}]
               set con [expr {$t eq "p" ? "mvpsubdiffcont" : "mvnsubdiffcont"}] }
    bg::rect $tap $x1 $y1 $x2 $y2
    bg::rect locali $x1 $y1 $x2 $y2
    # contact stripe along the long direction, 0.17 wide, `inset` short of the
    # ends (bands that cross or meet keep their contact arrays apart: licon.2)
    if {[expr {$x2-$x1}] >= [expr {$y2-$y1}]} {
        set yc [expr {($y1+$y2)/2}]
        bg::rect $con [expr {$x1+$inset}] [expr {$yc-17}] [expr {$x2-$inset}] [expr {$yc+17}]
    } else {
        set xc [expr {($x1+$x2)/2}]
        bg::rect $con [expr {$xc-17}] [expr {$y1+$inset}] [expr {$xc+17}] [expr {$y2-$inset}]
    }
}
# Closed ring: outer rectangle, band width w.
proc bg::ring {t x1 y1 x2 y2 w {lv 0}} {
    bg::tapband $t $x1 $y1 $x2 [expr {$y1+$w}] $lv
    bg::tapband $t $x1 [expr {$y2-$w}] $x2 $y2 $lv
    bg::tapband $t $x1 $y1 [expr {$x1+$w}] $y2 $lv [expr {$w+100}]
    bg::tapband $t [expr {$x2-$w}] $y1 $x2 $y2 $lv [expr {$w+100}]
}
# Supply pad on a ring band at (x, y): mcon + via1, and an m2 line to the edge.
proc bg::ringpad {x y edge net cell} {
    variable ports
    bg::mcon $x $y
    bg::via1 $x $y
    bg::hwire metal2 $x $edge $y [bg::trackw $net]
    lappend ports($cell) [list $net $y]
}
