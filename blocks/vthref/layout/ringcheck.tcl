# ringcheck.tcl -- guard ring and dummy check of the vthref layout (as the
# bandgap's blocks/bandgap/layout/ringcheck.tcl).
#
# For every sub-block cell:
#   * the guard ring recorded in the cell (property `ring`: x0 y0 x1 y1 width
#     tap-type kind) must be closed: each of its four sides is walked along its
#     length with `select chunk`, once on the tap diffusion and once on local
#     interconnect; a gap is reported with its position;
#   * every device instance of the cell (property `devices`) lies inside the
#     ring's inner edge;
#   * dummies, read from where the instances really are (not from the table):
#     in the blocks of DUMMY_ENDS every row (property `rows`) starts and ends
#     with a dummy instance; in vt_core the diode M1 has a dummy (M1D*) on each side.
# Prints "VT_RING_PROBLEM <text>" for each problem and "VT_RING_CHECKED n";
# exits 1 when something is missing.  env VT_MAG: folder of the cells; nothing is saved.

if {[info exists env(VT_MAG)]} { addpath $env(VT_MAG) }
snap internal
drc off
set BLOCKS {vt_mirror vt_core vt_start_p vt_start_n vt_res}
# block -> pattern of its dummies' instance names
set DUMMY_ENDS {vt_mirror {^MPD\d+_} vt_core {^MND\d+_} vt_res {^RD\d+$}}
set problems {}
proc problem {msg} { global problems; lappend problems $msg; puts "VT_RING_PROBLEM $msg" }
source [file join [file dirname [file normalize [info script]]] .. .. common layout ringlib.tcl]

set checked 0
foreach cell $BLOCKS {
    if {[catch {load $cell} err]} { problem "$cell: cannot load ($err)"; continue }
    incr checked
    set ring [property ring]
    if {$ring eq ""} { problem "$cell: no guard ring recorded"; continue }
    lay::check_ring_closed $cell $ring
    # devices inside the ring
    set devs [property devices]
    if {$devs eq ""} { problem "$cell: no devices recorded" }
    array unset X
    array set X [lay::check_inside $cell $ring $devs]
    # dummies where the instances are
    if {[dict exists $DUMMY_ENDS $cell]} {
        set pat [dict get $DUMMY_ENDS $cell]
        set rows [property rows]
        if {$rows eq ""} { problem "$cell: no rows recorded" }
        set k 0
        foreach row $rows {
            set xs {}
            foreach inst $row { if {[info exists X($inst)]} { lappend xs [list $inst $X($inst)] } }
            set xs [lsort -integer -index 1 $xs]
            if {[llength $xs] < 3} { problem "$cell: row $k has [llength $xs] devices"; incr k; continue }
            foreach {end e} [list left [lindex $xs 0 0] right [lindex $xs end 0]] {
                if {![regexp $pat $e]} { problem "$cell: row $k (from the bottom): no end dummy on the $end ($e is at the end)" }
            }
            if {$cell eq "vt_core"} {
                set names [lmap p $xs {lindex $p 0}]
                foreach i [lsearch -all -regexp $names {^M1_}] {
                    foreach j [list [expr {$i-1}] [expr {$i+1}]] {
                        set nb [lindex $names $j]
                        if {![string match M1D* $nb]} { problem "vt_core: diode [lindex $names $i] has no dummy beside it ($nb)" }
                    }
                }
            }
            incr k
        }
    }
}
puts "VT_RING_CHECKED $checked"
if {[llength $problems]} { exit 1 }
exit 0
