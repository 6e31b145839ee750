# gds.tcl -- GDS of the LDO top cell into the build folder (env LD_GDS; LD_MAG = .mag folder)
if {[info exists env(LD_MAG)]} { addpath $env(LD_MAG) }
drc off
load ldo
select top cell
gds write $env(LD_GDS)
quit -noprompt
