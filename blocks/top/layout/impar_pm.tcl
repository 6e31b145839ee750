# impar_pm.tcl -- draws the top macro impar_pm: the committed `bandgap` and `ldo`
# cells placed (never regenerated, never rewritten) and routed; see toplib.tcl
# for the floorplan.  Run by impar.top_layout.build() (make top-layout) as
#   cd blocks/top/layout/mag && magic -dnull -noconsole -rcfile <sky130A.magicrc> ../impar_pm.tcl
# env: TOP_BG_MAG, TOP_LDO_MAG (the blocks' .mag folders).  Saves impar_pm only.
set srcdir [file dirname [file normalize [info script]]]
source $env(TOP_LDO_LIB)
source $srcdir/toplib.tcl
addpath $env(TOP_BG_MAG)
addpath $env(TOP_LDO_MAG)
snap internal
drc off
top::check_bandgap
load impar_pm -force
lassign [top::draw] nvdd nvss nvout
puts "TOP_VIA4 VDD $nvdd VSS $nvss VOUT $nvout"
writeall force impar_pm
puts "TOP_SAVED impar_pm"
quit -noprompt
