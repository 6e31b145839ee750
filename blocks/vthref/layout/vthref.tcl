# vthref.tcl -- draws the IMPAR threshold-difference reference (issue 13):
# cell `vthref`, pins VDD VSS VREF.
#
# Run by `make vthref-layout` (mk/vthref_layout.mk, impar.vthref_layout.build) as
#   cd blocks/vthref/layout/mag && VT_NETLIST=<flattened LVS netlist> VT_GEOM=<out> \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../vthref.tcl
# Every device comes from the kit's generators (magic::gencell sky130::...); sizes
# (W, L) come from the schematic's LVS netlist; the arrangement is the table below.
# Every device of the netlist, dummies included, is drawn exactly once (checked).

set srcdir [file dirname [file normalize [info script]]]
source $srcdir/vtlib.tcl
source $srcdir/vtblocks.tcl
snap internal
drc off
vt::read_netlist $env(VT_NETLIST)

# ------------------------------------------------------------------ arrangement table
# MOS blocks: rows top to bottom, one entry per finger.  A device named k times
# is drawn as k fingers of W/k (netgen adds the widths of parallel fingers).
#   vt_core:   one row of nvt-height fingers: the thick-oxide diode M1 in the
#              middle of the nvt stack M2_0..7 (four stack devices each side:
#              M1 and the stack share their centroid in x; every finger is
#              centred on one line, so in y too), M1's dummies M1D0/M1D1 on
#              its two sides (same W/L as M1), the cascode MT as two fingers
#              of W/2 placed symmetrically outside the stack, the nvt dummies
#              MND0/MND1 at the row ends.
#   vt_mirror: MP1/MP2 as two fingers each, cross-coupled in two rows
#              (A B / B A: common centroid in x and y), two fingers of a dummy
#              at each end (MPD0 left, MPD1 right: same W/2 and L).
#   vt_start_p / vt_start_n: the start-up chain MC0..3 and MS1, MS2.
set MOS {
    vt_mirror  p {{MPD0 MP1 MP2 MPD1} {MPD0 MP2 MP1 MPD1}}
    vt_core    n {{MND0 MT M2_0 M2_1 M2_2 M2_3 M1D0 M1 M1D1 M2_4 M2_5 M2_6 M2_7 MT MND1}}
    vt_start_p p {{MC0 MC1 MC2 MC3}}
    vt_start_n n {{MS1 MS2}}
}
# Resistor: one row, the units of R in chain order (consecutive units share a
# head track), an end dummy (RD0, RD1) at each end.
set RES_UNITS {R7 R6 R5 R4 R3 R2 R1 R0}
set RES_DUMMIES {RD0 RD1}
set LEFT  {vt_mirror vt_start_p vt_start_n}
set RIGHT {vt_core vt_res}

# ------------------------------------------------------------------ fingers, checks
set drawn {}
foreach {cell type rows} $MOS {
    foreach row $rows { foreach f $row {
        if {![vt::has $f]} { error "$cell: $f is not in the netlist" }
        incr vt::nfing($f)
        lappend drawn $f
    } }
}
foreach d [concat $RES_UNITS $RES_DUMMIES] {
    if {![vt::has $d]} { error "vt_res: $d is not in the netlist" }
    lappend drawn $d
}
foreach d $vt::devnames {
    if {$d ni $drawn} { error "$d is in the netlist but not in the arrangement table" }
    if {[vt::d $d m] != 1} { error "$d: m=[vt::d $d m] not drawn" }
}

# resistor row: orient units so that consecutive units share a side
proc res_row {} {
    global RES_UNITS RES_DUMMIES
    set row {}
    lassign $RES_DUMMIES dl dr
    lappend row [list $dl {*}[lrange [vt::d $dl nets] 0 1] [vt::d $dl L]]
    set prev ""
    foreach u $RES_UNITS {
        lassign [vt::d $u nets] a b s
        if {$s ne "VSS"} { error "$u: substrate terminal $s, not VSS" }
        # top, bottom: the shared node of two neighbours goes on the same side
        if {$prev eq ""} {
            set t $a; set bo $b
        } elseif {$a eq [lindex $prev 2]} { set bo $a; set t $b
        } elseif {$b eq [lindex $prev 2]} { set bo $b; set t $a
        } elseif {$a eq [lindex $prev 1]} { set t $a; set bo $b
        } else { set t $b; set bo $a }
        set prev [list $u $t $bo]
        lappend row [list $u $t $bo [vt::d $u L]]
    }
    lappend row [list $dr {*}[lrange [vt::d $dr nets] 0 1] [vt::d $dr L]]
    return [list $row]
}
set RROWS [res_row]

# ------------------------------------------------------------------ net pre-pass
foreach {cell type rows} $MOS { vt::note_mos_rows $cell $rows }
vt::note_res_rows vt_res $RROWS

# ------------------------------------------------------------------ blocks
foreach {cell type rows} $MOS {
    vt::mos_block $cell $type $rows [expr {$cell in $LEFT ? "R" : "L"}]
}
vt::res_block vt_res $RROWS [expr {"vt_res" in $LEFT ? "R" : "L"}]

# ------------------------------------------------------------------ top: two columns and a bus
# Left column: port lines on metal2 into the bus; right column: metal4 over the
# bus (so port lines of the two columns never touch); one metal3 trunk per net.
set GAPB 600
load vthref
set nets [lay::port_nets [concat $LEFT $RIGHT]]
set order [list VDD VREF]
foreach n $nets { if {$n ni {VDD VSS VREF}} { lappend order $n } }
lappend order VSS
lassign [lay::bus $order $nets] TX XR
lassign [lay::columns $LEFT $RIGHT $TX $XR $GAPB 0] origin PY
set PINS {VDD 1 VSS 2 VREF 3}
dict for {net x} $TX {
    set ys [lsort -integer [dict get $PY $net]]
    set w [expr {$net in {VDD VSS} ? 200 : 120}]
    set ytop [expr {[lindex $ys end] + 200}]
    vt::vwire metal3 $x [expr {[lindex $ys 0] - 200}] $ytop $w
    box [expr {$x - $w/2}] [expr {$ytop - 200}] [expr {$x + $w - $w/2}] $ytop
    label $net c metal3
    # pins: VDD VSS VREF; every other trunk carries its net's name (a plain label)
    if {[dict exists $PINS $net]} { port make [dict get $PINS $net] }
}
property blocktype top
dict for {net x} $TX { property trunk_$net "$x [lsort -integer [dict get $PY $net]]" }

# ------------------------------------------------------------------ geometry record (faults, report)
if {[info exists env(VT_GEOM)]} {
    set f [open $env(VT_GEOM) w]
    puts $f "# written by vthref.tcl: coordinates (internal units) of the top cell"
    dict for {cell o} $origin { puts $f "set origin($cell) {$o}" }
    dict for {net x} $TX { puts $f "set trunk($net) {$x [lsort -integer [dict get $PY $net]]}" }
    foreach cell [concat $LEFT $RIGHT] { puts $f "set bbox($cell) {$vt::info($cell,bbox)}" }
    close $f
}

# ------------------------------------------------------------------ save (named cells only)
set save [concat $vt::made $LEFT $RIGHT vthref]
eval writeall force $save
puts "VT_SAVED [llength $save] cells"
quit -noprompt
