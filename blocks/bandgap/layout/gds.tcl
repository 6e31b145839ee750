# gds.tcl -- GDS of the top cell into the build folder (env BG_GDS; BG_MAG = .mag folder)
if {[info exists env(BG_MAG)]} { addpath $env(BG_MAG) }
drc off
load bandgap
select top cell
gds write $env(BG_GDS)
quit -noprompt
