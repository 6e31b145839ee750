# extract_lvs.tcl -- LVS netlist of the flattened top macro (own Magic process).
# env: TOP_MAG, TOP_BG_MAG, TOP_LDO_MAG, TOP_OUT (spice file to write).
# Run with a build folder as working directory: only .ext files are written there.
addpath $env(TOP_MAG)
addpath $env(TOP_BG_MAG)
addpath $env(TOP_LDO_MAG)
drc off
load impar_pm
# flat copy under the schematic's name (nothing is saved)
cellname rename impar_pm impar_pm_hier
flatten impar_pm
load impar_pm
select top cell
extract do local
extract no all
extract all
ext2spice lvs
ext2spice -o $env(TOP_OUT)
quit -noprompt
