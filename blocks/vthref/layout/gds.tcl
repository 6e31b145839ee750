# gds.tcl -- GDS of the top cell into the build folder (env VT_GDS; VT_MAG = .mag folder)
if {[info exists env(VT_MAG)]} { addpath $env(VT_MAG) }
drc off
load vthref
select top cell
gds write $env(VT_GDS)
quit -noprompt
