# ringcheck.tcl -- guard ring and dummy check of the bandgap layout.
#
# For every sub-block cell:
#   * the guard ring recorded in the cell (property `ring`: x0 y0 x1 y1 width
#     tap-type) must be closed: each of its four sides is walked along its
#     centre line with `select chunk`, once on the tap diffusion and once on
#     local interconnect; a gap is reported with its position;
#   * every device instance of the cell (property `devices`) lies inside the
#     ring's inner edge;
# and for the PNP array every position of the outer ring of the grid holds a
# dummy (QD_*) whose emitter is tied to its base (li across the emitter-base
# gap), for the resistor array every row starts and ends with a dummy (RD_*).
# A cell of several wells (bg_casc: the mirror's cascodes, each in an n-well of
# its own on its source) records them all (property `rings`: one entry
# x0 y0 x1 y1 width tap-type kind net {devices} per ring): each is checked as
# above, its own devices inside it, and traced to its own net's trunk.
# Every ring also records its net (property `ringnet`: VDD, VSS, or the body
# net of a p block whose devices have their own n-well, e.g. `tail` for the
# input pair).  In the top cell, flattened, the net of each ring (tap, li, and
# for an n-tap ring its n-well) is traced with `select net`: it must reach the
# bus trunk of its own net and no other (a ring tied to the wrong supply, or an
# n-well merged with a neighbour of another potential, reaches two trunks or
# the wrong one; a ring whose pads are cut off reaches none).
# Prints "BG_RING_PROBLEM <text>" for each problem and "BG_RING_CHECKED n";
# exits 1 when something is missing.  Run with the .mag folder as working
# directory (or env BG_MAG); nothing is saved.

if {[info exists env(BG_MAG)]} { addpath $env(BG_MAG) }
snap internal
drc off
set BLOCKS {bg_core bg_casc bg_mirror_p bg_opamp_p bg_start_p bg_start_n bg_opamp_n bg_trim_p bg_trim_n bg_res bg_tres bg_pnp}
set problems {}
proc problem {msg} { global problems; lappend problems $msg; puts "BG_RING_PROBLEM $msg" }
source [file join [file dirname [file normalize [info script]]] .. .. common layout ringlib.tcl]

set checked 0
array set RING {}
foreach cell $BLOCKS {
    if {[catch {load $cell} err]} { problem "$cell: cannot load ($err)"; continue }
    incr checked
    # the cell's rings: {x0 y0 x1 y1 w t kind net devices}
    set rl [property rings]
    if {$rl eq ""} {
        set ring [property ring]
        if {$ring eq ""} { problem "$cell: no guard ring recorded"; continue }
        set rnet [property ringnet]
        if {$rnet eq ""} { problem "$cell: no ring net recorded" }
        set devs [property devices]
        set rl [list [concat $ring [list $rnet $devs]]]
    }
    set devs [property devices]
    if {$devs eq ""} { problem "$cell: no devices recorded" }
    select top cell
    set cll [lrange [box values] 0 1]
    set ri 0
    foreach rg $rl {
        lassign $rg x0 y0 x1 y1 w t kind rnet rdevs
        set tag [expr {[llength $rl] > 1 ? "$cell ring $ri ($rnet)" : $cell}]
        lappend RING($cell) [list $x0 $y0 $w $t $rnet $cll $tag]
        incr ri
        lay::check_ring_closed $tag $rg
        # devices inside the ring
        if {$rdevs eq ""} { problem "$tag: no devices recorded" }
        lay::check_inside $tag $rg $rdevs
    }
    # PNP array: complete ring of tied dummies
    set grid [property pnpgrid]
    if {$cell eq "bg_pnp"} {
        if {$grid eq ""} { problem "bg_pnp: no grid recorded"; continue }
        lassign $grid gx gy P nr nc
        array unset at
        foreach inst $devs {
            set bb [lay::inst_bbox $inst]
            if {$bb ne ""} { set at([lindex $bb 0],[lindex $bb 1]) $inst }
        }
        for {set r 0} {$r < $nr} {incr r} {
            for {set c 0} {$c < $nc} {incr c} {
                if {!($r == 0 || $c == 0 || $r == $nr-1 || $c == $nc-1)} continue
                set ox [expr {$gx + $c*$P}]; set oy [expr {$gy + $r*$P}]
                if {![info exists at($ox,$oy)]} { problem "bg_pnp: dummy ring: no PNP at row $r column $c (rows counted from the bottom)"; continue }
                set inst $at($ox,$oy)
                if {![string match QD_* $inst]} { problem "bg_pnp: dummy ring: $inst at row $r column $c is not a dummy"; continue }
                box [expr {$ox+660}] [expr {$oy+1030}] [expr {$ox+680}] [expr {$oy+1070}]
                select clear
                select area locali
                if {[lindex [what -list] 0] eq {}} { problem "bg_pnp: dummy $inst: emitter not tied to base" }
            }
        }
    }
    # resistor rows: a dummy at both ends
    if {$cell eq "bg_res"} {
        set rows [property resrows]
        if {$rows eq ""} { problem "bg_res: no rows recorded" }
        set k 0
        foreach row $rows {
            set xs {}
            foreach inst $row {
                set bb [lay::inst_bbox $inst]
                if {$bb eq ""} { problem "bg_res: row $k (from the bottom): $inst missing"; continue }
                lappend xs [list $inst [lindex $bb 0]]
            }
            set xs [lsort -integer -index 1 $xs]
            if {[llength $xs] < 3} { problem "bg_res: row $k has [llength $xs] units"; incr k; continue }
            foreach {end e} [list left [lindex $xs 0 0] right [lindex $xs end 0]] {
                if {![string match RD_* $e]} { problem "bg_res: row $k (from the bottom): no end dummy on the $end ($e is at the end)" }
            }
            incr k
        }
    }
}
# ---- ring nets, traced in the top cell (flattened: connectivity across blocks)
proc trunk_labels {} {
    set got {}
    foreach l [lindex [what -list] 1] {
        foreach w $l { if {[regexp {^BG_TRUNK_(\S+)$} $w -> n]} { lappend got $n } }
    }
    return [lsort -unique $got]
}
if {[catch {load bandgap} err]} {
    problem "bandgap: cannot load ($err)"
} else {
    set org {}
    foreach cell [array names RING] {
        select clear
        if {[catch {select cell ${cell}_0} got] || $got ne "${cell}_0"} { problem "bandgap: no instance ${cell}_0"; continue }
        lassign [box values] ix iy
        lassign [lindex $RING($cell) 0 5] cx cy
        dict set org $cell [list [expr {$ix - $cx}] [expr {$iy - $cy}]]
    }
    # the bus: property trunk_<net> = "x y_port ..." (a vertical metal3 trunk
    # from 1 um below its lowest port to 1 um above its highest)
    set trunks {}
    foreach kv [property] {
        lassign $kv k v
        if {[regexp {^trunk_(\S+)$} $k -> n]} { dict set trunks $n $v }
    }
    if {![dict size $trunks]} { problem "bandgap: no bus trunks recorded" }
    select clear
    flatten bg_ringflat
    load bg_ringflat
    dict for {n t} $trunks {
        set x [lindex $t 0]; set y [expr {[lindex $t 1] - 100}]
        box $x $y $x $y
        label BG_TRUNK_$n c metal3
    }
    foreach cell [lsort [dict keys $org]] {
      lassign [dict get $org $cell] ox oy
      foreach rg $RING($cell) {
        lassign $rg x0 y0 w t rnet cll tag
        # a corner of the ring: tap diffusion and li of two sides
        set px [expr {$ox + $x0 + $w/2}]; set py [expr {$oy + $y0 + $w/2}]
        box $px $py $px $py
        select clear
        select net
        set got [trunk_labels]
        if {$got ne [list $rnet]} {
            set what [expr {[llength $got] ? "the trunks of {$got}" : "no bus trunk"}]
            problem "$tag: guard ring ($t-tap, net $rnet) reaches $what, not the $rnet trunk alone"
        }
      }
    }
    select clear
}
puts "BG_RING_CHECKED $checked"
if {[llength $problems]} { exit 1 }
exit 0
