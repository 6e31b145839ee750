# drc.tcl -- full-deck DRC (drc(full)) of the whole layout, flattened so that
# errors inside every sub-cell are counted too.  Prints "BG_DRC_RULE n why",
# up to 3 "BG_DRC_AT x0 y0 x1 y1 why" (internal units, 5 nm) per rule, and
# "BG_DRC_COUNT n".  Nothing is saved.  env: BG_CELL (default bandgap).
if {[info exists env(BG_MAG)]} { addpath $env(BG_MAG) }
set cell [expr {[info exists env(BG_CELL)] ? $env(BG_CELL) : "bandgap"}]
drc off
load $cell
flatten bg_drcflat
load bg_drcflat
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
    puts "BG_DRC_RULE $n $msg"
    set k 0
    foreach b $boxes {
        if {$k < 3} { puts "BG_DRC_AT [join $b { }] $msg" }
        incr k
    }
}
puts "BG_DRC_COUNT $total"
quit -noprompt
