# extract_rc.tcl -- R+C extraction of the whole (flattened) layout, in its own
# Magic process.  Writes BG_OUT with `.subckt bandgap VDD VSS VREF` (the
# schematic's name and pin order) for the benches' DUT switch.
# env: BG_MAG (folder of the .mag cells), BG_OUT.  Run in a build folder.
addpath $env(BG_MAG)
drc off
load bandgap
# the flat copy takes the schematic's name (nothing is saved)
cellname rename bandgap bandgap_hier
flatten bandgap
load bandgap
select top cell
extract do local
extract do resistance
extract do capacitance
extract do coupling
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
# VSS is the substrate/tap mesh (about 12000 resistors on its own): left lumped.
# Measured on the v2 layout (high_po resistors): VREF moves less than 1 uV with
# it, the start-up deck runs 2.4x slower.
extresist ignore VSS
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o $env(BG_OUT)
quit -noprompt
