# drc.tcl -- full-deck DRC (drc(full)) of one layout cell, flattened so that errors
# inside every sub-cell and between sub-cells are counted.  One script for every
# block (impar.layout.full_drc).  Prints "DRC_RULE n why", up to 3
# "DRC_AT x0 y0 x1 y1 why" (internal units, 5 nm) per rule and "DRC_COUNT n".
# Nothing is saved.  env: DRC_PATH (folders of the .mag cells, space-separated),
# DRC_CELL (the cell).
foreach d $env(DRC_PATH) { addpath $d }
set cell $env(DRC_CELL)
drc off
load $cell
flatten ${cell}_drcflat
load ${cell}_drcflat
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
    puts "DRC_RULE $n $msg"
    set k 0
    foreach b $boxes {
        if {$k < 3} { puts "DRC_AT [join $b { }] $msg" }
        incr k
    }
}
puts "DRC_COUNT $total"
quit -noprompt
