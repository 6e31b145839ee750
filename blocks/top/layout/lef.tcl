# lef.tcl -- LEF abstract of the top macro (size, pins, obstructions), written by
# Magic's `lef write -hide` as the blocks' (blocks/bandgap/layout/lef.tcl).
# env: TOP_MAG, TOP_BG_MAG, TOP_LDO_MAG, TOP_LEF.  Writes only that file.
addpath $env(TOP_MAG)
addpath $env(TOP_BG_MAG)
addpath $env(TOP_LDO_MAG)
drc off
load impar_pm
select top cell
lef write $env(TOP_LEF) -hide
quit -noprompt
