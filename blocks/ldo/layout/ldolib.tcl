# ldolib.tcl -- the LDO's part of the layout generator's helpers: the shared ones
# (wires, vias and via arrays, netlist, device cells, tracks, rings, net labels;
# the routing scheme) are in blocks/common/layout/laylib.tcl, imported here as
# ld::*.  Cells are named ld_* so that the LDO and the bandgap can sit in one
# macro (the top macro draws with these helpers: blocks/top/layout/toplib.tcl).

source [file join [file dirname [file normalize [info script]]] .. .. common layout laylib.tcl]

namespace eval lay {
    variable PREFIX  ld_
    variable GLOBALS {VIN VSS VREF VOUT}
    variable WIDE    {VIN VSS}
    # every track of a net carries its name (the top level's trunks are not labelled)
    variable ONE_LABEL 0
}
lay::adopt ld

# Make (once) the device cell of a kind and size; returns its name.  The
# generator's random cell name is replaced by a stable one.
#   pmos/nmos w l         g5v0d10v5, one finger, gate contact on top, no ring
#   rxh sfx l             res_xhigh_po_<sfx>, no ring
#   rgen w l              res_generic_po, no ring
#   cap1 w l ccov         cap_mim_m3_1 (ccov: top-plate contact coverage, %)
#   cap2 w l ccov         cap_mim_m3_2
proc ld::devcell {kind args} {
    switch -- $kind {
        rxh  { lassign $args sfx l
               return [lay::kitcell rxh ld_rxh${sfx}_l[ld::fmt $l] sky130_fd_pr__res_xhigh_po_$sfx \
                           [list l $l m 1 nx 1 guard 0]] }
        rgen { lassign $args w l
               return [lay::kitcell rgen ld_rpo_w[ld::fmt $w]_l[ld::fmt $l] sky130_fd_pr__res_generic_po \
                           [list w $w l $l m 1 nx 1 guard 0]] }
        cap1 { lassign $args w l ccov
               return [lay::kitcell cap1 ld_mim1_w[ld::fmt $w]_l[ld::fmt $l]_c[ld::fmt $ccov] sky130_fd_pr__cap_mim_m3_1 \
                           [list w $w l $l nx 1 ny 1 ccov $ccov]] }
        cap2 { lassign $args w l ccov
               return [lay::kitcell cap2 ld_mim2_w[ld::fmt $w]_l[ld::fmt $l]_c[ld::fmt $ccov] sky130_fd_pr__cap_mim_m3_2 \
                           [list w $w l $l nx 1 ny 1 ccov $ccov]] }
        pmos - nmos { return [lay::devcell $kind {*}$args] }
        default { error "devcell: unknown kind $kind" }
    }
}
