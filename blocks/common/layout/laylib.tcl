# laylib.tcl -- drawing helpers shared by the IMPAR layout generators (bandgap,
# LDO, vthref; the top macro uses them through the LDO's library).
#
# Magic 8.3 + sky130A.  All coordinates here are Magic internal units
# (magscale 1 2: 1 unit = 5 nm, 200 units = 1 um); `lay::u` converts microns.
# Devices come only from the kit's generators (magic::gencell sky130::...);
# everything else (rings, stubs, tracks, vias, buses) is painted here.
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
#
# One block is drawn per Magic run.  Its library (bglib.tcl, ldolib.tcl,
# vtlib.tcl) sources this file, sets the block's data below (PREFIX, GLOBALS,
# WIDE, ONE_LABEL) and imports these procs into its own namespace, so that
# bg::via1 and lay::via1 are one proc; the generator state (devices, cell
# geometry, ports ...) lives here and is linked into the block's namespace
# (bg::geo is lay::geo), where the block's builders read it.

namespace eval lay {
    # ---- the block's data (set by its library)
    variable PREFIX  ""   ;# cell-name prefix of the block (bg_, ld_, vt_): cells of two blocks can share a macro
    variable GLOBALS {}   ;# pins: nets that always leave their channel for the block's port edge
    variable WIDE    {}   ;# nets drawn on 0.5-um tracks (the supplies); others 0.3 um
    variable ONE_LABEL 1  ;# 1: a net is named by one label (checked); 0: every track of a net carries its label
    variable XNAMES 0     ;# 1: the generator netlist keeps xschem's X on the device names (XM1 is device M1)
    # ---- generator state
    variable dev        ;# dev(name,model|nets|W|L|m)
    variable devnames {}
    variable geo        ;# geo(cell,key) geometry of generated device cells
    variable made {}    ;# cells created by this generator (the only ones saved)
    variable ports      ;# ports(cell) = list of {net y}
    variable side       ;# side(cell) = L|R  (port edge)
    variable chnets     ;# chnets(net) = list of channel ids the net appears in
    variable labels     ;# labels(cell) = list of {net layer x y}: net names, painted by the top cell
    variable named {}   ;# dict net -> where its one label stands
    # the state linked into each block's namespace (layblocks.tcl adds its own)
    variable SHARED {dev devnames geo made ports side chnets labels named}
    namespace export u um rect sq via1 via2 via3 via4 mcon hwire vwire cutarray via1a via2a via3a via4a \
        read_netlist d has m_of fmt kitcell parse_geo bbox_of place pack is_global note_net channel_ivs \
        netlabel name_net toplabel paint_labels trackw tapband ring ringpad
}

# Link the generator state into a block's namespace and import the helpers
# there (called by each block library, `lay::adopt bg`, and again by its
# builders' file after layblocks.tcl).
proc lay::adopt {ns} {
    variable SHARED
    foreach v $SHARED { namespace eval ::$ns [list namespace upvar ::lay $v $v] }
    namespace eval ::$ns { namespace import ::lay::* }
}

proc lay::u {x} { return [expr {int(round($x * 200.0))}] }
proc lay::um {i} { return [format %.3f [expr {$i / 200.0}]] }

proc lay::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box $x1 $y1 $x2 $y2
    paint $layer
}
proc lay::sq {layer x y half} { lay::rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }
# Magic draws a via as its contact area (via1 >= 0.26, via2 >= 0.28,
# via3 >= 0.32, via4 >= 1.18 um, mcon = 0.17 um); the metals around it need their own margin.
proc lay::via1 {x y} { lay::sq metal1 $x $y 36; lay::sq metal2 $x $y 36; lay::sq m2contact $x $y 26 }
proc lay::via2 {x y} { lay::sq metal2 $x $y 38; lay::sq metal3 $x $y 38; lay::sq m3contact $x $y 28 }
proc lay::via3 {x y} { lay::sq metal3 $x $y 40; lay::sq metal4 $x $y 40; lay::sq via3 $x $y 32 }
proc lay::via4 {x y} { lay::sq metal4 $x $y 130; lay::sq metal5 $x $y 160; lay::sq via4 $x $y 118 }
proc lay::mcon {x y} { lay::sq locali $x $y 30; lay::sq metal1 $x $y 30; lay::sq viali $x $y 17 }
# horizontal / vertical wires of width w (internal units) between two points
proc lay::hwire {layer x1 x2 y w} { set h [expr {$w/2}]; lay::rect $layer $x1 [expr {$y-$h}] $x2 [expr {$y+$w-$h}] }
proc lay::vwire {layer x y1 y2 w} { set h [expr {$w/2}]; lay::rect $layer [expr {$x-$h}] $y1 [expr {$x+$w-$h}] $y2 }

# Array of contacts of one type over a rectangle (the metals around are the
# caller's): pitch p, cut half-size h, at least `m` from the rectangle's edge.
proc lay::cutarray {type x1 y1 x2 y2 h p m} {
    set nx [expr {max(1, ($x2 - $x1 - 2*$m - 2*$h) / $p + 1)}]
    set ny [expr {max(1, ($y2 - $y1 - 2*$m - 2*$h) / $p + 1)}]
    set sx [expr {($x1 + $x2 - ($nx-1)*$p) / 2}]
    set sy [expr {($y1 + $y2 - ($ny-1)*$p) / 2}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            lay::sq $type [expr {$sx + $i*$p}] [expr {$sy + $j*$p}] $h
        }
    }
    return [expr {$nx * $ny}]
}
# via arrays over an overlap rectangle of the two metals (which the caller draws)
proc lay::via1a {x1 y1 x2 y2} { return [lay::cutarray m2contact $x1 $y1 $x2 $y2 26 120 20] }
proc lay::via2a {x1 y1 x2 y2} { return [lay::cutarray m3contact $x1 $y1 $x2 $y2 28 130 20] }
proc lay::via3a {x1 y1 x2 y2} { return [lay::cutarray via3 $x1 $y1 $x2 $y2 32 140 20] }
proc lay::via4a {x1 y1 x2 y2} { return [lay::cutarray via4 $x1 $y1 $x2 $y2 118 400 40] }

# ---------------------------------------------------------------- netlist
# Reads the generator netlist (impar.*_layout.generator_netlist): one line per
# kit device, `name nets... model key=value...`; W, L, m from its parameters.
# XNAMES 1: the names carry xschem's X (the bandgap's: XM1 is device M1) and
# only X lines are devices; else every line but comments is one.
proc lay::read_netlist {path} {
    variable dev
    variable devnames
    variable XNAMES
    set f [open $path]; set txt [read $f]; close $f
    regsub -all {\n\+} $txt " " txt
    foreach line [split $txt \n] {
        set line [string trim $line]
        if {$XNAMES} {
            if {![string match -nocase {x*} $line]} continue
        } elseif {$line eq "" || [string match {[*.+]*} $line]} continue
        set toks [regexp -all -inline {\S+} $line]
        set idx -1
        for {set k 1} {$k < [llength $toks]} {incr k} {
            if {[string match sky130_fd_pr__* [lindex $toks $k]]} { set idx $k; break }
        }
        if {$idx < 0} { error "netlist: no sky130 model on: $line" }
        set name [lindex $toks 0]
        if {$XNAMES} { set name [string range $name 1 end] }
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
proc lay::d {name key} { variable dev; return $dev($name,$key) }
proc lay::has {name} { variable dev; return [info exists dev($name,model)] }
proc lay::m_of {d} { return [expr {int([lay::d $d m])}] }

# ---------------------------------------------------------------- device cells
proc lay::fmt {x} { return [string map {. p - m} [format %g $x]] }

# The MOS cells every block uses: thick-oxide pfet / nfet and the 3.3-V nvt
# nfet, one finger, gate contact on top, no ring (the block draws its own);
# named <prefix>pfet_w8_l20 ...  Other kinds are the block's devcell's.
proc lay::devcell {kind args} {
    variable PREFIX
    lassign $args w l
    switch -- $kind {
        pmos { set name ${PREFIX}pfet_w[lay::fmt $w]_l[lay::fmt $l]; set gen sky130_fd_pr__pfet_g5v0d10v5 }
        nmos { set name ${PREFIX}nfet_w[lay::fmt $w]_l[lay::fmt $l]; set gen sky130_fd_pr__nfet_g5v0d10v5 }
        nvt  { set name ${PREFIX}nvt_w[lay::fmt $w]_l[lay::fmt $l];  set gen sky130_fd_pr__nfet_03v3_nvt }
        default { error "devcell: unknown kind $kind" }
    }
    return [lay::kitcell $kind $name $gen [list w $w l $l m 1 nf 1 guard 0 topc 1 botc 0]]
}

# Make (once) the cell `name` from the kit generator `gen` with parameters
# `par`; returns its name.  The generator's random cell name is replaced by the
# stable one, and the cell's geometry is read for the builders (parse_geo).
proc lay::kitcell {kind name gen par} {
    variable made
    variable PREFIX
    if {[lsearch $made $name] >= 0} { return $name }
    load ${PREFIX}scratch
    set before [cellname list children ${PREFIX}scratch]
    box 0 0 0 0
    eval [list magic::gencell sky130::$gen gtmp] $par
    set new {}
    foreach c [cellname list children ${PREFIX}scratch] {
        if {[lsearch $before $c] < 0} { lappend new $c }
    }
    if {[llength $new] != 1} { error "devcell: gencell $gen made {$new}" }
    select cell gtmp
    delete
    cellname rename [lindex $new 0] $name
    lappend made $name
    lay::parse_geo $name $kind
    return $name
}

proc lay::bbox_of {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c e
        set x0 [expr {min($x0,$a)}]; set y0 [expr {min($y0,$b)}]
        set x1 [expr {max($x1,$c)}]; set y1 [expr {max($y1,$e)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Geometry of a generated cell, read from its own paint: write it, parse it.
proc lay::parse_geo {name kind} {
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
    set all {}
    foreach l [array names R] { lappend all {*}$R($l) }
    set geo($name,bbox) [lay::bbox_of $all]
    switch -- $kind {
        pmos - nmos - nvt {
            set dl [expr {$kind eq "pmos" ? {mvpdiff mvpdiffc} : {mvndiff mvndiffc}}]
            set dr {}
            foreach l $dl { lappend dr {*}$R($l) }
            set geo($name,diff) [lay::bbox_of $dr]
            lassign $geo($name,diff) dx0 dy0 dx1 dy1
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
            # contact stripes (li) of the source/drain: y range
            set cb [lay::bbox_of $R([lindex $dl 1])]
            set geo($name,cy) [list [lindex $cb 1] [lindex $cb 3]]
        }
        res - rxh - rgen {
            # terminal heads: metal1 above / below the body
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
        cap - cap1 {
            # cap_mim_m3_1: top plate = metal4 over the mimcap contact; bottom = metal3 plate
            set geo($name,cap) [lay::bbox_of $R(mimcap)]
            set geo($name,top) [lay::bbox_of $R(mimcapcontact)]
            set geo($name,m3) [lay::bbox_of $R(metal3)]
            set geo($name,m4) [lay::bbox_of $R(metal4)]
        }
        cap2 {
            set geo($name,cap) [lay::bbox_of $R(mimcap2)]
            set geo($name,top) [lay::bbox_of $R(mimcap2contact)]
            set geo($name,m4) [lay::bbox_of $R(metal4)]
            set geo($name,m5) [lay::bbox_of $R(metal5)]
        }
    }
}

# Place cell `c` with its origin at (x, y); name the instance `inst`.
proc lay::place {c inst x y} {
    set r [getcell $c child 0 0 parent $x $y]
    select cell $r
    identify $inst
    select clear
    return $inst
}

# ---------------------------------------------------------------- tracks
# Left-edge packing of net intervals into tracks.  ivs: list of {net x0 x1}.
# Returns list of {net x0 x1 track}.
proc lay::pack {ivs sp} {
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

# Is `net` needed outside channel `ch`?  (the block's pins always are)
proc lay::is_global {net ch} {
    variable chnets
    variable GLOBALS
    if {$net in $GLOBALS} { return 1 }
    if {![info exists chnets($net)]} { return 1 }
    return [expr {[llength [lsort -unique $chnets($net)]] > 1 || [lindex $chnets($net) 0] ne $ch}]
}
proc lay::note_net {net ch} { variable chnets; lappend chnets($net) $ch }

# Track intervals of a channel: pins {net x}; global nets reach the port edge.
proc lay::channel_ivs {pins ch side edge} {
    array set lo {}; array set hi {}
    foreach p $pins {
        lassign $p net x
        if {![info exists lo($net)]} { set lo($net) $x; set hi($net) $x }
        set lo($net) [expr {min($lo($net),$x)}]; set hi($net) [expr {max($hi($net),$x)}]
    }
    set ivs {}
    foreach net [array names lo] {
        set a [expr {$lo($net) - 60}]; set b [expr {$hi($net) + 60}]
        if {[lay::is_global $net $ch]} {
            if {$side eq "R"} { set b $edge } else { set a $edge }
        }
        lappend ivs [list $net $a $b]
    }
    return $ivs
}
proc lay::trackw {net} { variable WIDE; return [expr {$net in $WIDE ? 100 : 60}] }

# ---------------------------------------------------------------- net names
# Every net of the layout is named in the top cell (extresist drops the
# coupling capacitors of an unnamed net it splits, and an unnamed net takes a
# name from its paint's position or a kit cell's label).  A block records the
# label of a net on its wire (netlabel); the top cell paints it over the
# block's wire (paint_labels), because a label attaches only to paint of its
# own cell (a 0.1-um patch of the wire's layer inside the wire, no new shape),
# and a label inside a sub-cell would get the instance path in the flat names.
# ONE_LABEL 1 (bandgap): a net that leaves its channel is named on its bus
# trunk, a net local to one channel on that segment, and each net once
# (name_net refuses a second name: same-named labels on two pieces would be
# merged by the netlister and hide an open).
proc lay::netlabel {cell net layer x y} {
    variable labels
    lappend labels($cell) [list $net $layer $x $y]
}
proc lay::name_net {net where} {
    variable named
    if {[dict exists $named $net]} { error "net $net named twice: [dict get $named $net] and $where" }
    dict set named $net $where
}
# A label `lab` (default: the net) on layer at (x, y) of the top cell, on a 0.1-um patch.
proc lay::toplabel {net layer x y where {lab ""}} {
    lay::name_net $net $where
    box [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    paint $layer
    label [expr {$lab eq "" ? $net : $lab}] c $layer
}
# Paint the labels recorded for `cell` in the (current) top cell, the block at (ox, oy).
proc lay::paint_labels {cell ox oy} {
    variable labels
    variable ONE_LABEL
    if {![info exists labels($cell)]} return
    foreach lb $labels($cell) {
        lassign $lb net layer lx ly
        set x [expr {$ox + $lx}]; set y [expr {$oy + $ly}]
        if {$ONE_LABEL} {
            lay::toplabel $net $layer $x $y "$cell track"
        } else {
            box [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
            paint $layer
            label $net c $layer
        }
    }
}

# ---------------------------------------------------------------- rings
# Tap band (tap diffusion + licon + li) of a rectangle; `t` = p (p-tap) or n.
proc lay::tapband {t x1 y1 x2 y2 {lv 0} {inset 40}} {
    if {$lv} { set tap [expr {$t eq "p" ? "psubdiff" : "nsubdiff"}]
               set con [expr {$t eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    } else {   set tap [expr {$t eq "p" ? "mvpsubdiff" : "mvnsubdiff"}]
               set con [expr {$t eq "p" ? "mvpsubdiffcont" : "mvnsubdiffcont"}] }
    lay::rect $tap $x1 $y1 $x2 $y2
    lay::rect locali $x1 $y1 $x2 $y2
    # contact stripe along the long direction, 0.17 wide, `inset` short of the
    # ends (bands that cross or meet keep their contact arrays apart: licon.2)
    if {[expr {$x2-$x1}] >= [expr {$y2-$y1}]} {
        set yc [expr {($y1+$y2)/2}]
        lay::rect $con [expr {$x1+$inset}] [expr {$yc-17}] [expr {$x2-$inset}] [expr {$yc+17}]
    } else {
        set xc [expr {($x1+$x2)/2}]
        lay::rect $con [expr {$xc-17}] [expr {$y1+$inset}] [expr {$xc+17}] [expr {$y2-$inset}]
    }
}
# Closed ring: outer rectangle, band width w.
proc lay::ring {t x1 y1 x2 y2 w {lv 0}} {
    lay::tapband $t $x1 $y1 $x2 [expr {$y1+$w}] $lv
    lay::tapband $t $x1 [expr {$y2-$w}] $x2 $y2 $lv
    lay::tapband $t $x1 $y1 [expr {$x1+$w}] $y2 $lv [expr {$w+100}]
    lay::tapband $t [expr {$x2-$w}] $y1 $x2 $y2 $lv [expr {$w+100}]
}
# Supply pad on a ring band at (x, y): mcon + via1, and an m2 line to the edge.
proc lay::ringpad {x y edge net cell} {
    variable ports
    lay::mcon $x $y
    lay::via1 $x $y
    lay::hwire metal2 $x $edge $y [lay::trackw $net]
    lappend ports($cell) [list $net $y]
}
