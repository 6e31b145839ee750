# extract_lvs.tcl -- LVS netlist of the flattened LDO layout (own Magic process).
# env: LD_MAG (folder of the .mag cells), LD_OUT (spice file to write), LD_CAPS.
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
# LD_CAPS: also capacitance and coupling (the plain extraction the RC netlist is
# checked against), with the options of extract_rc.tcl; only extresist is left out.
# `extract do resistance` stays: it changes the node capacitance Magic writes
# (measured: d3 to substrate 158 fF without it, 172 fF with it).
if {[info exists env(LD_CAPS)] && $env(LD_CAPS)} {
    extract do resistance
    extract do capacitance
    extract do coupling
} else {
    extract no all
}
extract all
ext2spice lvs
if {[info exists env(LD_CAPS)] && $env(LD_CAPS)} { ext2spice cthresh 0 }
ext2spice -o $env(LD_OUT)
quit -noprompt
