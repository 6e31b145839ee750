# ringlib.tcl -- the guard-ring walk shared by the blocks' ring checks
# (blocks/*/layout/ringcheck.tcl).  The calling check defines `problem {msg}`
# (its report line: BG_RING_PROBLEM, LD_..., VT_...) before calling these.
# Internal units (200 = 1 um); nothing is drawn or saved.

namespace eval lay {}

# first uncovered point of layer T on a line along a band (a sixth of its
# width in from its edge `o`, clear of the contact stripe in its middle), or "".
proc lay::gap_on {T x0 y0 x1 y1 o} {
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

# bounding box of instance `inst` of the loaded cell, or {} when there is none
proc lay::inst_bbox {inst} {
    select clear
    # `select cell` returns the instance's name when it exists
    if {[catch {select cell $inst} got] || $got ne $inst} { return {} }
    return [box values]
}

# A guard ring (x0 y0 x1 y1 width tap-type kind, as the builders record it in
# property `ring`) must be closed: each of its four sides is walked along its
# length, once on the tap diffusion and once on li; the first gap of a side is
# reported with its position.  `tag` names the ring in the report.
proc lay::check_ring_closed {tag ring} {
    lassign $ring x0 y0 x1 y1 w t kind
    if {$kind eq "lv"} { set T [expr {$t eq "p" ? "psubdiff" : "nsubdiff"}] } else { set T [expr {$t eq "p" ? "mvpsubdiff" : "mvnsubdiff"}] }
    set sides [list bottom [list $x0 $y0 $x1 [expr {$y0+$w}] lo] top [list $x0 [expr {$y1-$w}] $x1 $y1 hi] \
                    left [list $x0 $y0 [expr {$x0+$w}] $y1 lo] right [list [expr {$x1-$w}] $y0 $x1 $y1 hi]]
    foreach {name r} $sides {
        foreach L [list $T locali] {
            set g [lay::gap_on $L {*}$r]
            if {$g ne ""} {
                set at [format %.2f [expr {$g / 200.0}]]
                set where [expr {$name in {left right} ? "y=$at um" : "x=$at um"}]
                problem "$tag: guard ring ($T ring) open: $name side has no $L at $where"
                break
            }
        }
    }
}

# Every instance of `devs` lies inside the ring's inner edge; returns a dict
# instance -> its left x, of the instances found (for the dummy checks).
proc lay::check_inside {tag ring devs} {
    lassign $ring x0 y0 x1 y1 w
    set xs {}
    foreach inst $devs {
        set bb [lay::inst_bbox $inst]
        if {$bb eq ""} { problem "$tag: device $inst missing"; continue }
        lassign $bb a b c d
        dict set xs $inst $a
        if {$a < $x0 + $w || $b < $y0 + $w || $c > $x1 - $w || $d > $y1 - $w} {
            problem "$tag: device $inst not inside its guard ring"
        }
    }
    return $xs
}
