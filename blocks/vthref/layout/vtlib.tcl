# vtlib.tcl -- the vthref's part of the layout generator's helpers (issue 13):
# the shared ones (wires, vias, netlist, device cells, tracks, rings; the routing
# scheme) are in blocks/common/layout/laylib.tcl, imported here as vt::*.
# Devices: thick-oxide nfet/pfet, the nvt nfet and res_xhigh_po_0p35.

source [file join [file dirname [file normalize [info script]]] .. .. common layout laylib.tcl]

namespace eval lay {
    variable PREFIX  vt_
    variable GLOBALS {VDD VSS VREF}
    variable WIDE    {VDD VSS}
}
lay::adopt vt

# Make (once) the device cell of a kind and size; returns its name (vt_pfet_w8_l20 ...).
#   pmos/nmos/nvt w l     one finger, gate contact on top, no ring
#   res l model           the netlist's res_xhigh_po model, no ring
proc vt::devcell {kind args} {
    switch -- $kind {
        res  { lassign $args l model
               return [lay::kitcell res vt_r[string range $model end-3 end]_l[vt::fmt $l] $model \
                           [list l $l m 1 nx 1 guard 0]] }
        pmos - nmos - nvt { return [lay::devcell $kind {*}$args] }
        default { error "devcell: unknown kind $kind" }
    }
}
