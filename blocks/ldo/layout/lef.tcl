# lef.tcl -- LEF abstract of the LDO top cell (size, pins on metal, obstructions)
# into the build folder (env LDO_LEF; LDO_MAG = .mag folder).  Writes only that file.
if {[info exists env(LDO_MAG)]} { addpath $env(LDO_MAG) }
drc off
load ldo
select top cell
lef write $env(LDO_LEF) -hide
quit -noprompt
