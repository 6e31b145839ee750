# lef.tcl -- LEF abstract of the top cell (size, pins on metal, obstructions)
# into the build folder (env BG_LEF; BG_MAG = .mag folder).  Writes only that file.
if {[info exists env(BG_MAG)]} { addpath $env(BG_MAG) }
drc off
load bandgap
select top cell
lef write $env(BG_LEF) -hide
quit -noprompt
