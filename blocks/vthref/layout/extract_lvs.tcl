# extract_lvs.tcl -- LVS netlist of the flattened layout (own Magic process).
# env: VT_MAG (folder of the .mag cells), VT_OUT (spice file to write).
# Run with the build folder as working directory: only .ext files are written.
addpath $env(VT_MAG)
drc off
load vthref
# flat copy under the schematic's name (nothing is saved)
cellname rename vthref vthref_hier
flatten vthref
load vthref
select top cell
extract do local
extract no all
extract all
ext2spice lvs
ext2spice -o $env(VT_OUT)
quit -noprompt
