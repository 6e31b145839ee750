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
proc um {i} { return [format %.2f [expr {$i / 200.0}]] }

# first uncovered point of layer T on a line along a band (a sixth of its
# width in from its edge `o`, clear of the contact stripe in its middle), or "".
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
    # `select cell` returns the instance's name when it exists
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
    # devices inside the ring
    set devs [property devices]
    if {$devs eq ""} { problem "$cell: no devices recorded" }
    array unset X
    foreach inst $devs {
        set bb [inst_bbox $inst]
        if {$bb eq ""} { problem "$cell: device $inst missing"; continue }
        lassign $bb a b c d
        set X($inst) $a
        if {$a < $x0 + $w || $b < $y0 + $w || $c > $x1 - $w || $d > $y1 - $w} {
            problem "$cell: device $inst not inside its guard ring"
        }
    }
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
