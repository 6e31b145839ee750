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
proc um {i} { return [format %.2f [expr {$i / 200.0}]] }

proc gap_on {T x0 y0 x1 y1 o} {
    set vert [expr {($y1 - $y0) > ($x1 - $x0)}]
    if {$vert} {
        set q [expr {($x1 - $x0) / 6}]
        set c [expr {$o eq "lo" ? $x0 + $q : $x1 - $q}]; set s $y0; set e $y1
    } else {
        set q [expr {($y1 - $y0) / 6}]
        set c [expr {$o eq "lo" ? $y0 + $q : $y1 - $q}]; set s $x0; set e $x1
    }
    set p $s
    while {$p < $e} {
        if {$vert} { box $c $p $c $p } else { box $p $c $p $c }
        select clear
        select chunk $T
        if {[lindex [what -list] 0] eq {}} { return $p }
        lassign [select bbox] a b cc d
        set n [expr {$vert ? $d : $cc}]
        if {$n <= $p} { return $p }
        set p $n
    }
    return ""
}

proc inst_bbox {inst} {
    select clear
    if {[catch {select cell $inst} got] || $got ne $inst} { return {} }
    return [box values]
}

set checked 0
foreach cell $BLOCKS {
    if {[catch {load $cell} err]} { problem "$cell: cannot load ($err)"; continue }
    incr checked
    set ring [property ring]
    if {$ring eq ""} { problem "$cell: no guard ring recorded"; continue }
    lassign $ring x0 y0 x1 y1 w t kind
    if {$kind eq "lv"} { set T [expr {$t eq "p" ? "psubdiff" : "nsubdiff"}] } else { set T [expr {$t eq "p" ? "mvpsubdiff" : "mvnsubdiff"}] }
    set sides [list bottom [list $x0 $y0 $x1 [expr {$y0+$w}] lo] top [list $x0 [expr {$y1-$w}] $x1 $y1 hi] \
                    left [list $x0 $y0 [expr {$x0+$w}] $y1 lo] right [list [expr {$x1-$w}] $y0 $x1 $y1 hi]]
    foreach {name r} $sides {
        foreach L [list $T locali] {
            set g [gap_on $L {*}$r]
            if {$g ne ""} {
                set where [expr {$name in {left right} ? "y=[um $g] um" : "x=[um $g] um"}]
                problem "$cell: guard ring ($T ring) open: $name side has no $L at $where"
                break
            }
        }
    }
    set devs [property ringdevs]
    if {$devs eq ""} { set devs [property devices] }
    if {$devs eq ""} { problem "$cell: no devices recorded" }
    foreach inst $devs {
        set bb [inst_bbox $inst]
        if {$bb eq ""} { problem "$cell: device $inst missing"; continue }
        lassign $bb a b c d
        if {$a < $x0 + $w || $b < $y0 + $w || $c > $x1 - $w || $d > $y1 - $w} {
            problem "$cell: device $inst not inside its guard ring"
        }
    }
    if {[dict exists $DUMMY_ENDS $cell]} {
        lassign [dict get $DUMMY_ENDS $cell] rowpat dumpat
        set xs {}
        foreach inst [property devices] {
            if {![regexp $rowpat $inst]} continue
            set bb [inst_bbox $inst]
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
