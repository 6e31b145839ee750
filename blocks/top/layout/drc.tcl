# drc.tcl -- full-deck DRC (drc(full)) of the whole top macro, flattened so that
# errors inside both blocks and between them are counted.  Prints
# "TOP_DRC_RULE n why", up to 3 "TOP_DRC_AT x0 y0 x1 y1 why" (internal units) per
# rule and "TOP_DRC_COUNT n".  Nothing is saved.
# env: TOP_MAG (folder of impar_pm.mag), TOP_BG_MAG, TOP_LDO_MAG.
addpath $env(TOP_MAG)
addpath $env(TOP_BG_MAG)
addpath $env(TOP_LDO_MAG)
drc off
load impar_pm
flatten top_drcflat
load top_drcflat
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
    puts "TOP_DRC_RULE $n $msg"
    set k 0
    foreach b $boxes {
        if {$k < 3} { puts "TOP_DRC_AT [join $b { }] $msg" }
        incr k
    }
}
puts "TOP_DRC_COUNT $total"
quit -noprompt
