# ldo.tcl -- draws the IMPAR LDO layout (cell `ldo`, pins VIN VREF VOUT VSS).
#
# Run by impar.ldo_layout.build() (make ldo-layout) as
#   cd blocks/ldo/layout/mag && LD_NETLIST=<generator netlist> LD_GEOM=<out> \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../ldo.tcl
# Sizes (W, L, m) come from the schematic's LVS netlist, flattened by
# impar.ldo_layout.generator_netlist(); the arrangement is the table below.
# Every device drawn is a device of the schematic (its dummies included).

set srcdir [file dirname [file normalize [info script]]]
source $srcdir/ldolib.tcl
source $srcdir/ldoblocks.tcl
snap internal
drc off
ld::read_netlist $env(LD_NETLIST)

# ------------------------------------------------------------------ arrangement table
# MOS blocks (one guard ring each), rows top to bottom.  The current sources
# MP3/MP4, MN5/MN6 and the input pair MA1/MA2 are common-centroid; the
# cascodes MPC4 and MNC6 (drain x, the pass gate) sit together at the port end
# of their rows, which keeps the x tracks short.
#   {row A B ..}   each device's fingers side by side
#   {abba A B}     A and B (equal m) interdigitated ABBA ABBA ..
#   {alt A B}      A and B (equal m) in two rows, ABAB.. over BABA.. (common centroid)
#   {seq A B ..}   exactly these fingers, in this order (one per name)
set MOS {
    ld_ea_p   p {{alt MP3 MP4} {row MPC3 MPC4}}
    ld_ea_n   n {{row MNC5 MNC6} {alt MN5 MN6} {seq MA_DUM1 MA1 MA2 MA2 MA1 MA_DUM2} {row MT}}
    ld_bias_p p {{row MB1 MB2 MB4 MB7}}
    ld_bias_n n {{row MB0 MB3 MB6 MB5 MSR MSS}}
    ld_hold_p p {{row MSW MXU MHP MHF}}
    ld_hold_n n {{row MHN}}
}
# resistor blocks: chains drawn in one row each (units of a chain oriented so
# that consecutive units share a side)
set RES {
    ld_bias_r {{RS2 RS1 RB}}
    ld_hold_r {{RSW_7 RSW_6 RSW_5 RSW_4 RSW_3 RSW_2 RSW_1 RSW_0}}
}
# the divider: R1 (VOUT-FB) units spread evenly among the R2 (FB-VSS) units,
# chain order kept in each, an end dummy at each end of the row
set DIV_A R1
set DIV_B R2
set DIV_DUMMIES {R_DUM1 R_DUM2}
# MIM arrays: columns {device units}
set CAPS {
    ld_ccomp {{CM 1} {CCP 4} {CCP 4} {CCN 4} {CCN 4} {CCN 4}}
    ld_cs    {{CS 3}}
}
# pass block: device, its dummies, output capacitor, stacked capacitor, damping resistor, MIM columns
set PASS {ld_pass MP {MP_DUM1 MP_DUM2} CO CSN RSN 7}
# The pass gate x is the node the load step is most sensitive to (about 0.06 mV of
# dip per fF at ss 125 C): its blocks (hold-off switch MXU, amplifier output
# MPC4/MNC6, Miller cap CM, pass gate) sit at the top of both columns so that
# its trunk is short; the divider sits right below the amplifier (short fb).
set LEFT  {ld_hold_p ld_ea_p ld_ea_n ld_div ld_bias_p ld_bias_n ld_hold_n ld_bias_r ld_hold_r}
set RIGHT {ld_ccomp ld_pass ld_cs}

# ------------------------------------------------------------------ expansion
proc expand_rows {spec} {
    set rows {}
    foreach item $spec {
        set kind [lindex $item 0]; set ds [lrange $item 1 end]
        switch -- $kind {
            row { set r {}; foreach d $ds { for {set k 0} {$k < [ld::m_of $d]} {incr k} { lappend r $d } }; lappend rows $r }
            seq { lappend rows $ds }
            abba {
                lassign $ds a b
                set m [ld::m_of $a]
                if {[ld::m_of $b] != $m} { error "abba: $a $b need equal m" }
                set r {}
                for {set k 0} {$k < $m} {incr k} {
                    if {$k % 2 == 0} { lappend r $a $b } else { lappend r $b $a }
                }
                lappend rows $r
            }
            alt {
                lassign $ds a b
                set m [ld::m_of $a]
                if {[ld::m_of $b] != $m} { error "alt: $a $b need equal m" }
                set r0 {}; set r1 {}
                for {set k 0} {$k < $m} {incr k} {
                    if {$k % 2 == 0} { lappend r0 $a; lappend r1 $b } else { lappend r0 $b; lappend r1 $a }
                }
                lappend rows $r0 $r1
            }
            default { error "unknown row kind $kind" }
        }
    }
    # every finger of every device of the block drawn exactly m times
    set cnt {}
    foreach r $rows { foreach d $r { dict incr cnt $d } }
    dict for {d n} $cnt { if {$n != [ld::m_of $d]} { error "rows draw $n fingers of $d, the netlist has m=[ld::m_of $d]" } }
    return $rows
}

proc rescell {d} {
    set model [ld::d $d model]
    if {![regexp {res_xhigh_po_(\w+)$} $model -> sfx]} { error "$d: $model is not a res_xhigh_po" }
    if {[ld::m_of $d] != 1} { error "$d: m>1 not drawn" }
    lassign [ld::d $d nets] a b s
    if {$s ne "VSS"} { error "$d: substrate terminal $s, not VSS" }
    return [ld::devcell rxh $sfx [ld::d $d L]]
}
# chains of the divider in chain order (from the net `from`)
proc chain_order {prefix from} {
    set us {}
    foreach d $ld::devnames { if {[regexp "^${prefix}_\\d+\$" $d]} { lappend us $d } }
    set out {}
    set at $from
    while {[llength $us]} {
        set hit ""
        foreach d $us { lassign [ld::d $d nets] a b; if {$a eq $at || $b eq $at} { set hit $d; break } }
        if {$hit eq ""} { error "chain $prefix broken at $at" }
        lappend out $hit
        lassign [ld::d $hit nets] a b
        set at [expr {$a eq $at ? $b : $a}]
        set us [lsearch -all -inline -not -exact $us $hit]
    }
    return $out
}
# orient the units of a row so that consecutive units of one chain have their
# common node on the same side (top or bottom channel); units {inst top bot cell}
proc orient_chain {names} {
    set out {}
    set n [llength $names]
    for {set i 0} {$i < $n} {incr i} {
        set d [lindex $names $i]
        lassign [ld::d $d nets] a b
        set c [rescell $d]
        set shared_prev ""
        if {$i > 0} {
            lassign [lindex $out end] pd pt pb
            lassign [ld::d $pd nets] pa pb2
            foreach x [list $a $b] { if {$x in [list $pa $pb2]} { set shared_prev $x } }
        }
        if {$shared_prev ne ""} {
            # the shared node on the side where the previous unit has it
            set other [expr {$shared_prev eq $a ? $b : $a}]
            if {$pt eq $shared_prev} { lappend out [list $d $shared_prev $other $c] } else { lappend out [list $d $other $shared_prev $c] }
            continue
        }
        # a chain starts: its node shared with the next unit at the bottom
        set shared_next ""
        if {$i < $n - 1} {
            lassign [ld::d [lindex $names [expr {$i+1}]] nets] na nb
            foreach x [list $a $b] { if {$x in [list $na $nb]} { set shared_next $x } }
        }
        if {$shared_next eq $a} { lappend out [list $d $b $a $c] } else { lappend out [list $d $a $b $c] }
    }
    return $out
}

set R1 [orient_chain [chain_order $DIV_A VOUT]]
set R2 [orient_chain [chain_order $DIV_B VSS]]
set na [llength $R1]; set nb [llength $R2]; set n [expr {$na + $nb}]
set posA {}
for {set i 0} {$i < $na} {incr i} { lappend posA [expr {int(floor(($i + 0.5) * $n / double($na)))}] }
set DROW {}
set ia 0; set ib 0
for {set p 0} {$p < $n} {incr p} {
    if {$p in $posA} { lappend DROW [lindex $R1 $ia]; incr ia } else { lappend DROW [lindex $R2 $ib]; incr ib }
}
lassign $DIV_DUMMIES dl dr
set DROW [concat [list [list $dl VSS VSS [rescell $dl]]] $DROW [list [list $dr VSS VSS [rescell $dr]]]]

set RESROWS {}
foreach {cell rows} $RES {
    set rr {}
    foreach r $rows { lappend rr [orient_chain $r] }
    dict set RESROWS $cell $rr
}
dict set RESROWS ld_div [list $DROW]

# ------------------------------------------------------------------ net pre-pass
set MOSROWS {}
foreach {cell type spec} $MOS {
    set rows [expand_rows $spec]
    dict set MOSROWS $cell $rows
    ld::note_mos_rows $cell $rows
}
dict for {cell rows} $RESROWS { ld::note_res_rows $cell $rows }
foreach {cell cols} $CAPS { foreach col $cols { foreach n [ld::d [lindex $col 0] nets] { ld::note_net $n $cell } } }
lassign $PASS pcell pmp pdums pco pcsn prsn pnc
foreach d [list $pmp {*}$pdums $pco $pcsn $prsn] { foreach n [ld::d $d nets] { ld::note_net $n $pcell } }
# every device of the netlist drawn once
set drawn {}
foreach {cell type spec} $MOS { foreach row [dict get $MOSROWS $cell] { foreach d $row { dict set drawn $d 1 } } }
dict for {cell rows} $RESROWS { foreach row $rows { foreach u $row { dict set drawn [lindex $u 0] 1 } } }
foreach {cell cols} $CAPS { foreach col $cols { dict set drawn [lindex $col 0] 1 } }
foreach d [list $pmp {*}$pdums $pco $pcsn $prsn] { dict set drawn $d 1 }
foreach d $ld::devnames { if {![dict exists $drawn $d]} { error "device $d of the netlist is not placed" } }
dict for {d v} $drawn { if {![ld::has $d]} { error "arrangement names $d, not in the netlist" } }

# ------------------------------------------------------------------ blocks
foreach {cell type spec} $MOS { ld::mos_block $cell $type [dict get $MOSROWS $cell] R }
dict for {cell rows} $RESROWS { ld::res_block $cell $rows R }
foreach {cell cols} $CAPS { ld::cap_block $cell $cols L }
ld::pass_block $pcell $pmp $pdums $pco $pcsn $prsn $pnc L
foreach c [concat $LEFT $RIGHT] { if {![info exists ld::info($c,edge)]} { error "block $c not built" } }

# ------------------------------------------------------------------ top: two columns and a bus of metal3 trunks
set GAPB 600
load ldo
set nets [lay::port_nets [concat $LEFT $RIGHT]]
# bus order: x beside VIN with an empty slot on its other side (coupling into x
# loads the pass gate), the feedback node fb between VOUT and VSS
set order [list VIN x - s4 s6 VREF]
foreach n $nets { if {$n ni {VIN VSS VREF VOUT fb x s4 s6}} { lappend order $n } }
lappend order VOUT fb VSS
lassign [lay::bus $order $nets] TX XR
lassign [lay::columns $LEFT $RIGHT $TX $XR $GAPB 1] origin PY
set PINS {VIN 1 VREF 2 VOUT 3 VSS 4}
dict for {net x} $TX {
    set ys [lsort -integer [dict get $PY $net]]
    set w [expr {$net in {VIN VSS} ? 200 : 120}]
    set ytop [expr {[lindex $ys end] + 200}]
    ld::vwire metal3 $x [expr {[lindex $ys 0] - 200}] $ytop $w
    # every trunk carries its net's name (internal nets too: the benches name fb and x)
    if {$net ni {VIN VOUT}} {
        box [expr {$x - $w/2}] [expr {$ytop - 200}] [expr {$x + $w - $w/2}] $ytop
        label $net c metal3
        if {$net in {VREF VSS}} { port make [dict get $PINS $net] }
    }
}
# VIN and VOUT pins on the pass block's spines (the 5-mA path never uses a trunk)
lassign [dict get $origin ld_pass] pox poy
foreach {net key} {VIN vinpin VOUT voutpin} {
    lassign $ld::info(ld_pass,$key) a b c d
    box [expr {$pox + $a}] [expr {$poy + $b}] [expr {$pox + $c}] [expr {$poy + $d}]
    paint metal4
    label $net c metal4
    port make [dict get $PINS $net]
}
property blocktype top
dict for {net x} $TX { property trunk_$net "$x [lsort -integer [dict get $PY $net]]" }

# ------------------------------------------------------------------ geometry record (faults, report)
if {[info exists env(LD_GEOM)]} {
    set f [open $env(LD_GEOM) w]
    puts $f "# written by ldo.tcl: coordinates (internal units) used by the fault scripts and the report"
    dict for {cell o} $origin { puts $f "set origin($cell) {$o}" }
    dict for {net x} $TX { puts $f "set trunk($net) {$x [lsort -integer [dict get $PY $net]]}" }
    foreach cell [concat $LEFT $RIGHT] { puts $f "set bbox($cell) {$ld::info($cell,bbox)}" }
    foreach k [array names ld::info] {
        if {[string match ld_div,unit,* $k]} { puts $f "set unit([lindex [split $k ,] 2]) {$ld::info($k)}" }
    }
    puts $f "set em {$ld::info(ld_pass,em)}"
    close $f
}

# ------------------------------------------------------------------ save (named cells only)
set save [concat $ld::made $LEFT $RIGHT ldo]
eval writeall force $save
puts "LD_SAVED [llength $save] cells"
quit -noprompt
