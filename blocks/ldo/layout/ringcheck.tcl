# ringcheck.tcl -- guard ring and dummy check of the LDO layout (the bandgap's
# ringcheck.tcl, extended to the LDO's blocks).
#
# For every sub-block cell with devices on the substrate:
#   * its guard ring (property `ring`: x0 y0 x1 y1 width tap-type kind) is closed:
#     each side is walked along a line a sixth of the band in from its edge with
#     `select chunk`, once on the tap diffusion and once on local interconnect;
#   * every device it guards (property `ringdevs`, else `devices`) lies inside
#     the ring's inner edge;
# and the dummies are where the arrangement puts them: the pass array starts
# and ends with MP_DUM*, the input-pair row of ld_ea_n with MA_DUM*, the
# divider row with R_DUM*.  Prints "LD_RING_PROBLEM <text>" per problem and
# "LD_RING_CHECKED n"; exits 1 when something is missing.  Nothing is saved.

if {[info exists env(LD_MAG)]} { addpath $env(LD_MAG) }
snap internal
drc off
set BLOCKS {ld_hold_p ld_ea_p ld_ea_n ld_div ld_bias_p ld_bias_n ld_hold_n ld_bias_r ld_hold_r ld_pass}
# cell -> {instance-name pattern of the row, dummy pattern at both ends}
set DUMMY_ENDS {
    ld_pass {{^MP(_DUM\d+)?_\d+$} {^MP_DUM}}
    ld_ea_n {{^MA(\d|_DUM\d)+_\d+$} {^MA_DUM}}
    ld_div  {{.} {^R_DUM}}
}
set problems {}
proc problem {msg} { global problems; lappend problems $msg; puts "LD_RING_PROBLEM $msg" }
source [file join [file dirname [file normalize [info script]]] .. .. common layout ringlib.tcl]

set checked 0
foreach cell $BLOCKS {
    if {[catch {load $cell} err]} { problem "$cell: cannot load ($err)"; continue }
    incr checked
    set ring [property ring]
    if {$ring eq ""} { problem "$cell: no guard ring recorded"; continue }
    lay::check_ring_closed $cell $ring
    set devs [property ringdevs]
    if {$devs eq ""} { set devs [property devices] }
    if {$devs eq ""} { problem "$cell: no devices recorded" }
    lay::check_inside $cell $ring $devs
    if {[dict exists $DUMMY_ENDS $cell]} {
        lassign [dict get $DUMMY_ENDS $cell] rowpat dumpat
        set xs {}
        foreach inst [property devices] {
            if {![regexp $rowpat $inst]} continue
            set bb [lay::inst_bbox $inst]
            if {$bb ne ""} { lappend xs [list $inst [lindex $bb 0]] }
        }
        set xs [lsort -integer -index 1 $xs]
        if {[llength $xs] < 3} {
            problem "$cell: the dummy row has [llength $xs] devices"
        } else {
            foreach {end e} [list left [lindex $xs 0 0] right [lindex $xs end 0]] {
                if {![regexp $dumpat $e]} { problem "$cell: no end dummy on the $end of its row ($e is at the end)" }
            }
        }
    }
}
puts "LD_RING_CHECKED $checked"
if {[llength $problems]} { exit 1 }
exit 0
