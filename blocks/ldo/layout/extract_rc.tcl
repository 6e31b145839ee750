# extract_rc.tcl -- R+C extraction of the whole (flattened) LDO layout, in its own
# Magic process.  Writes LD_OUT with `.subckt ldo VIN VREF VOUT VSS`.
# env: LD_MAG (folder of the .mag cells), LD_OUT, LD_LUMPED (nets extresist
# leaves lumped, space-separated).  Run in a build folder.
addpath $env(LD_MAG)
drc off
load ldo
cellname rename ldo ldo_hier
flatten ldo
load ldo
select top cell
extract do local
extract do resistance
extract do capacitance
extract do coupling
extract all
ext2sim labels on
ext2sim cthresh infinite
ext2sim
extresist tolerance 10
foreach n $env(LD_LUMPED) { extresist ignore $n }
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o $env(LD_OUT)
quit -noprompt
