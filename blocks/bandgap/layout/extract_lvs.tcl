# extract_lvs.tcl -- LVS netlist of the flattened layout (own Magic process).
# env: BG_MAG (folder of the .mag cells), BG_OUT (spice file to write).
# Run with the build folder as working directory: only .ext files are written.
addpath $env(BG_MAG)
drc off
load bandgap
# flat copy under the schematic's name (nothing is saved)
cellname rename bandgap bandgap_hier
flatten bandgap
load bandgap
select top cell
extract do local
extract no all
extract all
ext2spice lvs
ext2spice -o $env(BG_OUT)
quit -noprompt
