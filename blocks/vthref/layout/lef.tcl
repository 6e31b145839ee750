# lef.tcl -- LEF abstract of the top cell (size, pins on metal, obstructions)
# into the build folder (env VT_LEF; VT_MAG = .mag folder).  Writes only that file.
if {[info exists env(VT_MAG)]} { addpath $env(VT_MAG) }
drc off
load vthref
select top cell
lef write $env(VT_LEF) -hide
quit -noprompt
