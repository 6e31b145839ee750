# drc.tcl -- full-deck DRC (drc(full)) of the whole layout, flattened so that
# errors inside every sub-cell are counted too.  Prints "VT_DRC_RULE n why",
# up to 3 "VT_DRC_AT x0 y0 x1 y1 why" (internal units, 5 nm) per rule, and
# "VT_DRC_COUNT n".  Nothing is saved.  env: VT_CELL (default vthref).
if {[info exists env(VT_MAG)]} { addpath $env(VT_MAG) }
set cell [expr {[info exists env(VT_CELL)] ? $env(VT_CELL) : "vthref"}]
drc off
load $cell
flatten vt_drcflat
load vt_drcflat
select top cell
drc style drc(full)
drc euclidean on
drc on
drc check
drc catchup
set total 0
foreach {msg boxes} [drc listall why] {
    set n [llength $boxes]
    incr total $n
    puts "VT_DRC_RULE $n $msg"
    set k 0
    foreach b $boxes {
        if {$k < 3} { puts "VT_DRC_AT [join $b { }] $msg" }
        incr k
    }
}
puts "VT_DRC_COUNT $total"
quit -noprompt
