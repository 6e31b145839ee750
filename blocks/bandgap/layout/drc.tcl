# drc.tcl -- full DRC (drc(full)) of a cell; prints per-rule counts and
# "BG_DRC_COUNT n".  Usage: magic ... drc.tcl   with env BG_CELL (default bandgap)
set cell [expr {[info exists env(BG_CELL)] ? $env(BG_CELL) : "bandgap"}]
load $cell
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set total 0
set why [drc listall why]
foreach {msg boxes} $why {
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
