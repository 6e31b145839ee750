# extract_lvs.tcl -- LVS netlist of the flattened LDO layout (own Magic process).
# env: LD_MAG (folder of the .mag cells), LD_OUT (spice file to write).
# Run with a build folder as working directory: only .ext files are written there.
addpath $env(LD_MAG)
drc off
load ldo
# flat copy under the schematic's name (nothing is saved)
cellname rename ldo ldo_hier
flatten ldo
load ldo
select top cell
extract do local
extract no all
extract all
ext2spice lvs
ext2spice -o $env(LD_OUT)
quit -noprompt
