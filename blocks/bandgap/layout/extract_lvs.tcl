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
# BG_CAPS: also capacitance and coupling (the plain extraction the RC netlist is
# checked against), with the options of extract_rc.tcl; only extresist is left out.
# `extract do resistance` stays: it changes the node capacitance Magic writes.
if {[info exists env(BG_CAPS)] && $env(BG_CAPS)} {
    extract do resistance
    extract do capacitance
    extract do coupling
} else {
    extract no all
}
extract all
ext2spice lvs
if {[info exists env(BG_CAPS)] && $env(BG_CAPS)} { ext2spice cthresh 0 }
ext2spice -o $env(BG_OUT)
quit -noprompt
