# gds.tcl -- GDS of the top macro into the build folder.
# env: TOP_MAG, TOP_BG_MAG, TOP_LDO_MAG, TOP_GDS.
addpath $env(TOP_MAG)
addpath $env(TOP_BG_MAG)
addpath $env(TOP_LDO_MAG)
drc off
load impar_pm
select top cell
gds write $env(TOP_GDS)
quit -noprompt
