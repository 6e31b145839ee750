# extract_rc.tcl -- R+C extraction of the whole (flattened) layout, in its own
# Magic process.  Writes VT_OUT with `.subckt vthref VDD VSS VREF` (the
# schematic's name and pin order) for the benches' DUT switch.
# env: VT_MAG (folder of the .mag cells), VT_OUT.  Run in a build folder.
addpath $env(VT_MAG)
drc off
load vthref
# the flat copy takes the schematic's name (nothing is saved)
cellname rename vthref vthref_hier
flatten vthref
load vthref
select top cell
extract do local
extract do resistance
extract do capacitance
extract do coupling
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
# VSS is the substrate/tap mesh (about 11800 resistors on its own): left lumped.
# Measured: VREF moves 0.06 mV with it, the deck runs 3x slower.
extresist ignore VSS
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o $env(VT_OUT)
quit -noprompt
