# extract_rc.tcl -- R+C extraction of the whole (flattened) top macro, in its own
# Magic process, as the LDO's (blocks/ldo/layout/extract_rc.tcl).  Writes TOP_OUT
# with `.subckt impar_pm VDD VSS VOUT VREF`.  env: TOP_MAG, TOP_BG_MAG,
# TOP_LDO_MAG, TOP_OUT, TOP_LUMPED (nets extresist leaves lumped).  Run in a build folder.
addpath $env(TOP_MAG)
addpath $env(TOP_BG_MAG)
addpath $env(TOP_LDO_MAG)
drc off
load impar_pm
cellname rename impar_pm impar_pm_hier
flatten impar_pm
load impar_pm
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
foreach n $env(TOP_LUMPED) { extresist ignore $n }
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o $env(TOP_OUT)
quit -noprompt
