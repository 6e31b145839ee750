# bglib.tcl -- the bandgap's part of the layout generator's helpers: the shared
# ones (wires, vias, netlist, device cells, tracks, rings, net labels; the
# routing scheme) are in blocks/common/layout/laylib.tcl, imported here as bg::*.

source [file join [file dirname [file normalize [info script]]] .. .. common layout laylib.tcl]

namespace eval lay {
    variable PREFIX  bg_
    variable GLOBALS {VDD VSS VREF TRIM_2 TRIM_1 TRIM_0}   ;# pins reach the top
    variable WIDE    {VDD VSS}
    variable ONE_LABEL 1
    variable XNAMES  1
}
lay::adopt bg
namespace eval bg {
    variable PNP sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
}

# Make (once) the device cell for `kind` (pmos nmos res cap) and a size;
# returns its name (bg_pfet_w8_l20, bg_rhp0p69_l29p3 ...).  Arguments:
# pmos/nmos W L; res MODEL L (the netlist's model, e.g.
# sky130_fd_pr__res_high_po_0p69); cap W L.
proc bg::devcell {kind args} {
    switch -- $kind {
        res  { lassign $args model l
               # any poly resistor of the kit's high_po / xhigh_po families: the
               # generator is the model's own (same parameter names: l m nx guard)
               if {![regexp {^sky130_fd_pr__res_(x?high)_po_(\d+p\d+)$} $model -> fam wtag]} {
                   error "devcell res: $model is not a sky130_fd_pr__res_high_po_* / res_xhigh_po_* model"
               }
               set name bg_r[expr {$fam eq "xhigh" ? "xh" : "hp"}]${wtag}_l[bg::fmt $l]
               return [lay::kitcell res $name $model [list l $l m 1 nx 1 guard 0]] }
        cap  { lassign $args w l
               return [lay::kitcell cap bg_mim_w[bg::fmt $w]_l[bg::fmt $l] sky130_fd_pr__cap_mim_m3_1 \
                           [list w $w l $l nx 1 ny 1]] }
        pmos - nmos { return [lay::devcell $kind {*}$args] }
        default { error "devcell: unknown kind $kind" }
    }
}
