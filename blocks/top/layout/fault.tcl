# fault.tcl -- plants one fault in a COPY of impar_pm.mag (run with the copy's folder
# as working directory; env TOP_FAULT names the fault, TOP_MAG is the copy's folder).
# Only impar_pm is saved, into that folder; the blocks' cells are never written.
#   vref_cut        1 um of the VREF route removed below its pin label: the LDO's
#                   VREF floats                                   -> LVS, bench (VOUT)
#   vref_vss_short  metal3 from the VREF route to its west VSS shield -> LVS
#   vdd_vss_short   metal3 from the VDD link to the east VSS shield   -> LVS
#   well_spacing    the bandgap moved down: its core n-well 1.5 um from the
#                   LDO's n-wells (HV n-well spacing 2.0 um, nwell.8) -> DRC
#                   (not further: the bandgap's rcb trunk ends 0.4 um below its
#                   edge, over the VSS link's jog in the gap)
#   trim_bridge     metal3 from the TRIM[1] line to the TRIM[2] line in the gap
#                   (two bits of the code tied together)         -> LVS
set srcdir [file dirname [file normalize [info script]]]
source $env(TOP_LDO_LIB)
source $srcdir/toplib.tcl
addpath $env(TOP_MAG)
addpath $env(TOP_BG_MAG)
addpath $env(TOP_LDO_MAG)
snap internal
drc off
load impar_pm
set f $env(TOP_FAULT)
set h [expr {$top::VREF_W / 2.0}]
switch -- $f {
    vref_cut {
        set y [expr {$top::VREF_LABEL_Y - 50.0}]
        box [lay::u [expr {$top::VREF_X - $h}]] [lay::u [expr {$y - 0.5}]] [lay::u [expr {$top::VREF_X + $h}]] [lay::u [expr {$y + 0.5}]]
        erase metal3
    }
    vref_vss_short {
        set y [expr {$top::VREF_LABEL_Y + 50.0}]
        top::r metal3 [expr {$top::VREF_X - $h - $top::SH_GAP - 0.1}] [expr {$y - 0.5}] [expr {$top::VREF_X - $h + 0.1}] [expr {$y + 0.5}]
    }
    vdd_vss_short {
        set x1 [lindex $top::BG_VDD_X 0]
        top::r metal3 [expr {$x1 - $top::SH_GAP - 0.1}] 1.5 [expr {$x1 + 0.1}] 2.5
    }
    well_spacing {
        select cell xbg
        move s [lay::u [expr {$top::GAP - 1.5}]]
    }
    trim_bridge {
        set y1 [lindex $top::TRIM_Y 1]; set y2 [lindex $top::TRIM_Y 2]
        top::r metal3 -100.2 [expr {min($y1, $y2)}] -99.8 [expr {max($y1, $y2)}]
    }
    default { error "unknown fault $f" }
}
writeall force impar_pm
puts "TOP_FAULT_DONE $f"
quit -noprompt
