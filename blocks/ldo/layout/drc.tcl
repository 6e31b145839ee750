# drc.tcl -- full-deck DRC (drc(full)) of the whole LDO layout, flattened so that
# errors inside every sub-cell are counted.  Prints "LD_DRC_RULE n why", up to
# 3 "LD_DRC_AT x0 y0 x1 y1 why" (internal units, 5 nm) per rule and
# "LD_DRC_COUNT n".  Nothing is saved.  env: LD_MAG (.mag folder), LD_CELL.
if {[info exists env(LD_MAG)]} { addpath $env(LD_MAG) }
set cell [expr {[info exists env(LD_CELL)] ? $env(LD_CELL) : "ldo"}]
drc off
load $cell
flatten ld_drcflat
load ld_drcflat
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
    puts "LD_DRC_RULE $n $msg"
    set k 0
    foreach b $boxes {
        if {$k < 3} { puts "LD_DRC_AT [join $b { }] $msg" }
        incr k
    }
}
puts "LD_DRC_COUNT $total"
quit -noprompt
