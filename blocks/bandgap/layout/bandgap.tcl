# bandgap.tcl -- draws the IMPAR bandgap layout (cell `bandgap`, pins VDD VSS VREF TRIM[2:0]).
#
# Run by `make layout` (see mk/layout.mk) as
#   cd blocks/bandgap/layout/mag && BG_NETLIST=<xschem LVS netlist> BG_GEOM=<out> \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../bandgap.tcl
# Device sizes (W, L, m, resistor L, unit counts) come from the LVS netlist;
# the arrangement (which device sits where) is the table below.

set srcdir [file dirname [file normalize [info script]]]
source $srcdir/bglib.tcl
source $srcdir/bgblocks.tcl
snap internal
drc off
bg::read_netlist $env(BG_NETLIST)

# ------------------------------------------------------------------ arrangement table
# MOS blocks: rows top to bottom.  {cc2 A B C}: the devices' fingers in two
# rows, ABC CBA ABC ... then the mirror image (common centroid in x and y);
# {abba A B ...}: pairs A B interdigitated ABBA in one row; {legs A AS B BS ...}:
# legs of two devices in series (A over AS, m fingers each, m = the number of
# legs), a leg's fingers as adjacent pairs A AS, one row per finger, the legs'
# order rotated by one from row to row (a Latin square: each leg once in every
# row and every pair column, so the legs share their centroid in x and y, and
# so do all the A and all the AS); {row A B}: each
# device's fingers side by side; {pre A B}: A's fingers at the left end of the
# first row so far, B's of the second (same width: the centroids stay put).
# Each block's ring (and a p block's n-well) is tied to the body net that its
# devices share in the netlist (VDD for M1-M3, M0, M4 and the start-up p
# devices; `tail` for the input pair MP1/MP2, whose n-well is its own).
# M0 (mirror diode) and M4 (tail source) have their body on VDD: they sit in
# their own VDD n-well (bg_mirror_p), not beside the pair; so does the cascode
# bias diode MB with MBS, its series partner, beside it.
# Mirror legs (sigma study): each leg M1/M2/M3 is two devices in series, Mx
# (source VDD) over MxS (drain x1/x2/x3), 3 fingers each: bg_core is a 3 x 3
# Latin square of the legs' finger pairs (kind legs).
set MOS {
    bg_core     p {{legs M1 M1S M2 M2S M3 M3S}}
    bg_mirror_p p {{row M0 M4 MB MBS}}
    bg_opamp_p  p {{cc2 MP1 MP2}}
    bg_start_p p {{row MS2A MS2B MS2C}}
    bg_start_n n {{row MS3 MS1 MNB}}
    bg_opamp_n n {{abba MN1A MN2A MN1B MN2B} {row MCSA} {row MCSB}}
    bg_trim_p  p {{row MPI0 MPI1}}
    bg_trim_n  n {{row MSW4 MSW2 MSW1} {row MNI0 MNI1}}
}
# Cascodes of the mirror legs (v3): M1C M2C M3C side by side in one row, each in
# an n-well of its own with its ring on its body net (its source x1 / x2 / x3),
# the wells 2 um apart (nwell.8); the block sits right under bg_core.
set WELLS {bg_casc {M1C M2C M3C}}
# Trim (issue 14): the 7 units of bandgap_trim in string order (RT6 at r2b ... RT0 at
# e3) in one row of their own, a dummy at each end (the schematic's RTD[1:0]).
set RES_TRIM {RT6 RT5 RT4 RT3 RT2 RT1 RT0}
# PNP core (common centroid, Q1 in the middle of the 8 Q2), surrounded by a
# full ring of dummies; "D" = dummy inside the core.
set PNP_CORE {
    {Q2 Q2 Q2 D }
    {Q2 Q1 Q2 Q3}
    {Q2 Q2 Q2 D }
}
# Resistors: one row per unit of the PTAT resistor R1, the R1 unit in the
# middle of its row's R2 units (interdigitated); the other strings (RES_ROWS:
# the curvature resistor Rx and the output divider Rc) spread over the same rows,
# each string's units split evenly over all rows (counts from the netlist), in
# the order {Rc} {R2 half, R1, R2 half} {Rx} on even rows and mirrored on odd rows
# (every string's centroid in the middle of the array); a dummy at each row end
# (L and model of RES_DUMMY's units: the schematic's RD vector).
set RES_PTAT R1
set RES_OUT  R2
set RES_LEFT  RC
set RES_RIGHT RX
set RES_DUMMY RC
set CAP CC
# CC: 36 units as 9 x 4 (the old 7 x 4's height: the macro impar_pm keeps its size)
set CAP_NX 9
# the cascode bias capacitor: a MiM block of its own beside CC
set CAPB CB

# ------------------------------------------------------------------ expansion
proc expand_rows {spec} {
    set rows {}
    foreach item $spec {
        set kind [lindex $item 0]; set ds [lrange $item 1 end]
        switch -- $kind {
            row { set r {}; foreach d $ds { for {set k 0} {$k < [bg::m_of $d]} {incr k} { lappend r $d } }; lappend rows $r }
            cc2 {
                set m [bg::m_of [lindex $ds 0]]
                foreach d $ds { if {[bg::m_of $d] != $m} { error "cc2: $ds need equal m" } }
                set seq {}
                for {set k 0} {$k < $m} {incr k} {
                    if {$k % 2 == 0} { lappend seq {*}$ds } else { lappend seq {*}[lreverse $ds] }
                }
                set half [expr {[llength $seq] / 2}]
                set r0 [lrange $seq 0 [expr {$half-1}]]
                set ok [expr {$m % 2 == 0}]
                foreach d $ds { if {[llength [lsearch -all $r0 $d]] * 2 != $m} { set ok 0 } }
                if {$ok} { lappend rows $r0 [lreverse $r0] } else { lappend rows $seq }
            }
            legs {
                set legs {}
                foreach {a b} $ds { lappend legs [list $a $b] }
                set n [llength $legs]
                foreach d $ds {
                    if {[bg::m_of $d] != $n} { error "legs: $ds need m = $n (the number of legs) each" }
                }
                for {set k 0} {$k < $n} {incr k} {
                    set r {}
                    for {set c 0} {$c < $n} {incr c} { lappend r {*}[lindex $legs [expr {($c + $k) % $n}]] }
                    lappend rows $r
                }
            }
            abba {
                set r {}
                foreach {a b} $ds {
                    set m [bg::m_of $a]
                    if {[bg::m_of $b] != $m} { error "abba: $a $b need equal m" }
                    for {set k 0} {$k < $m} {incr k} {
                        if {$k % 2 == 0} { lappend r $a $b } else { lappend r $b $a }
                    }
                }
                lappend rows $r
            }
            pre {
                set k 0
                foreach d $ds {
                    set add {}
                    for {set j 0} {$j < [bg::m_of $d]} {incr j} { lappend add $d }
                    lset rows $k [concat $add [lindex $rows $k]]
                    incr k
                }
            }
            default { error "unknown row kind $kind" }
        }
    }
    return $rows
}

# resistor units of a chain, in netlist order: {inst nodeA nodeB L model}.
# The model is the netlist's (any res_high_po_* / res_xhigh_po_*, see
# bg::devcell res); all units of one chain must share it.
proc chain {prefix} {
    set us {}
    set models {}
    foreach d $bg::devnames {
        if {[regexp "^${prefix}(_\\d+)?\$" $d]} {
            set model [bg::d $d model]
            if {![regexp {^sky130_fd_pr__res_x?high_po_} $model]} { error "$d is $model, not a res_high_po / res_xhigh_po" }
            if {[bg::m_of $d] != 1} { error "$d: m>1 not drawn" }
            lassign [bg::d $d nets] a b s
            if {$s ne "VSS"} { error "$d: substrate terminal $s, not VSS" }
            lappend us [list $d $a $b [bg::d $d L] $model]
            lappend models $model
        }
    }
    if {[llength [lsort -unique $models]] > 1} { error "$prefix units mix models: [lsort -unique $models]" }
    # order: follow the chain from its end that no other unit shares (the end
    # unit of lower index first), so that consecutive units share a net
    set cnt {}
    foreach u $us { dict incr cnt [lindex $u 1]; dict incr cnt [lindex $u 2] }
    if {[llength $us] < 2} { return $us }
    set ends {}
    foreach u $us {
        if {[dict get $cnt [lindex $u 1]] == 1 || [dict get $cnt [lindex $u 2]] == 1} { lappend ends $u }
    }
    if {[llength $ends] != 2} { error "$prefix: not a single chain ([llength $ends] end units)" }
    set ends [lsort -command {apply {{a b} {
        regexp {(\d+)$} [lindex $a 0] -> i; regexp {(\d+)$} [lindex $b 0] -> j
        expr {$i - $j} }}} $ends]
    set cur [lindex $ends 0]
    set free [expr {[dict get $cnt [lindex $cur 1]] == 1 ? [lindex $cur 2] : [lindex $cur 1]}]
    set out [list $cur]
    set left [lsearch -all -inline -not -exact $us $cur]
    while {[llength $left]} {
        set k -1
        for {set i 0} {$i < [llength $left]} {incr i} {
            set u [lindex $left $i]
            if {[lindex $u 1] eq $free || [lindex $u 2] eq $free} { set k $i; break }
        }
        if {$k < 0} { error "$prefix: chain broken after [lindex $out end 0]" }
        set u [lindex $left $k]
        set free [expr {[lindex $u 1] eq $free ? [lindex $u 2] : [lindex $u 1]}]
        lappend out $u
        set left [lreplace $left $k $k]
    }
    return $out
}
set R1 [chain $RES_PTAT]
set R2 [chain $RES_OUT]
set nrow [llength $R1]
if {$nrow < 1} { error "no $RES_PTAT units" }
# a string's units split into nrow chunks of consecutive units (sizes differ by
# at most one, the larger first), each chunk oriented so that consecutive units
# share a side (their common net in one channel)
proc chunks {units nrow} {
    set n [llength $units]
    set out {}
    set j 0
    for {set r 0} {$r < $nrow} {incr r} {
        set k [expr {$n / $nrow + ($r < $n % $nrow ? 1 : 0)}]
        set o {}
        set flip 0
        foreach u [lrange $units $j [expr {$j + $k - 1}]] {
            lassign $u inst a b L model
            if {$flip} { lappend o [list $inst $b $a $L $model] } else { lappend o [list $inst $a $b $L $model] }
            set flip [expr {!$flip}]
        }
        incr j $k
        lappend out $o
    }
    return $out
}
set RL [chain $RES_LEFT]
set RR [chain $RES_RIGHT]
foreach {nm us} [list $RES_LEFT $RL $RES_RIGHT $RR] {
    if {[llength $us] < $nrow} { error "$nm: [llength $us] units for $nrow rows" }
}
set C2 [chunks $R2 $nrow]
set CL [chunks $RL $nrow]
set CR [chunks $RR $nrow]
# end dummies: a unit of RES_DUMMY (model and L), every terminal on VSS
set DU [chain $RES_DUMMY]
set LD [lindex $DU 0 3]
set MD [lindex $DU 0 4]
set RROWS {}
for {set r 0} {$r < $nrow} {incr r} {
    set o [lindex $C2 $r]
    set h [expr {[llength $o] / 2}]
    set mid [concat [lrange $o 0 [expr {$h-1}]] [list [lindex $R1 $r]] [lrange $o $h end]]
    set body [concat [lindex $CL $r] $mid [lindex $CR $r]]
    if {$r % 2} { set body [lreverse $body] }
    set row [list [list RD_${r}_L VSS VSS $LD $MD]]
    lappend row {*}$body
    lappend row [list RD_${r}_R VSS VSS $LD $MD]
    lappend RROWS $row
}

set TROW {}
set flip 0
foreach d $RES_TRIM {
    if {![bg::has $d]} { error "trim unit $d not in the netlist" }
    lassign [bg::d $d nets] a b s
    if {$s ne "VSS"} { error "$d: substrate terminal $s, not VSS" }
    set model [bg::d $d model]
    if {![regexp {^sky130_fd_pr__res_x?high_po_} $model]} { error "$d is $model, not a res_high_po / res_xhigh_po" }
    if {$flip} { lappend TROW [list $d $b $a [bg::d $d L] $model] } else { lappend TROW [list $d $a $b [bg::d $d L] $model] }
    set flip [expr {!$flip}]
}
set LT [lindex $TROW 0 3]
set MT [lindex $TROW 0 4]
set TROWS [list [concat [list [list RD_T_L VSS VSS $LT $MT]] $TROW [list [list RD_T_R VSS VSS $LT $MT]]]]

# PNP grid with its dummy ring; instance names and emitter nets
set qcount {}
foreach row $PNP_CORE { foreach e $row { if {$e ne "D"} { dict incr qcount $e } } }
dict for {q n} $qcount {
    if {[bg::m_of $q] != $n} { error "PNP_CORE has $n x $q, the netlist has m=[bg::m_of $q]: update the table" }
    lassign [bg::d $q nets] c b e
    if {$c ne "VSS" || $b ne "VSS"} { error "$q: collector/base not VSS" }
}
set ncc [llength [lindex $PNP_CORE 0]]
set GRID {}; set GNAMES {}
set idx {}
set dn 0
for {set r -1} {$r <= [llength $PNP_CORE]} {incr r} {
    set gr {}; set gn {}
    for {set c -1} {$c <= $ncc} {incr c} {
        set e D
        if {$r >= 0 && $r < [llength $PNP_CORE] && $c >= 0 && $c < $ncc} { set e [lindex $PNP_CORE $r $c] }
        if {$e eq "D"} {
            lappend gr -; lappend gn QD_[expr {$r+1}]_[expr {$c+1}]
        } else {
            lappend gr [lindex [bg::d $e nets] 2]
            dict incr idx $e
            lappend gn ${e}_[expr {[dict get $idx $e] - 1}]
        }
    }
    lappend GRID $gr; lappend GNAMES $gn
}

# the body net of a block: the one its devices share in the netlist
proc body_net {cell rows} {
    set bs {}
    foreach row $rows { foreach f $row { lappend bs [lindex [bg::d $f nets] 3] } }
    set bs [lsort -unique $bs]
    if {[llength $bs] != 1} { error "$cell: its devices have the bodies {$bs}: one n-well / ring per body net, split the block" }
    return [lindex $bs 0]
}

# ------------------------------------------------------------------ net pre-pass
set MOSROWS {}
foreach {cell type spec} $MOS {
    set rows [expand_rows $spec]
    dict set MOSROWS $cell $rows
    bg::note_mos_rows $cell $rows
    # the ring's net leaves the block at its ring pads: a channel's segment of it
    # must reach the port edge too (the bus joins them)
    bg::note_net [body_net $cell $rows] $cell:ring
}
# the wells block: one row; each device's body (its ring) leaves the block
foreach {cell devs} $WELLS {
    set row {}
    foreach d $devs { for {set k 0} {$k < [bg::m_of $d]} {incr k} { lappend row $d } }
    lassign [bg::mos_row_nets $row] tn bn
    foreach n $tn { bg::note_net $n $cell:0:t }
    foreach n $bn { bg::note_net $n $cell:0:b }
    foreach d $devs { bg::note_net [lindex [bg::d $d nets] 3] $cell:ring }
}
bg::note_res_rows bg_res $RROWS
bg::note_res_rows bg_tres $TROWS
foreach row $GRID { foreach e $row { if {$e ne "-"} { bg::note_net $e bg_pnp } } }
foreach n [bg::d $CAP nets] { bg::note_net $n bg_cap }
foreach n [bg::d $CAPB nets] { bg::note_net $n bg_capb }

# ------------------------------------------------------------------ floorplan
# Two columns of blocks, top to bottom, either side of the bus; a block's
# ports face the bus (left column: right edge, right column: left edge).  The
# PNP array sits under the op-amp's n block: with the taller high_po resistor
# rows it evens the two columns out.
# The trim (issue 14): its switches and inverters (bg_trim_p, bg_trim_n) in the left
# column, its resistor row (bg_tres) under R1/R2's rows.
set LEFT  {bg_core bg_casc bg_mirror_p bg_opamp_p bg_start_p bg_start_n bg_opamp_n bg_trim_p bg_trim_n bg_pnp bg_capb}
set RIGHT {bg_res bg_tres bg_cap}
proc side_of {cell} {
    global LEFT RIGHT
    if {$cell in $LEFT} { return R }
    if {$cell in $RIGHT} { return L }
    error "floorplan: block $cell is in neither column"
}

# ------------------------------------------------------------------ blocks
foreach {cell type spec} $MOS {
    set rows [dict get $MOSROWS $cell]
    bg::mos_block $cell $type $rows [side_of $cell] [body_net $cell $rows]
}
foreach {cell devs} $WELLS { bg::wells_block $cell $devs [side_of $cell] }
bg::res_block bg_res $RROWS [side_of bg_res]
bg::res_block bg_tres $TROWS [side_of bg_tres]
bg::pnp_block bg_pnp $GRID $GNAMES [side_of bg_pnp]
set cm [bg::m_of $CAP]
if {$cm % $CAP_NX} { error "CC m=$cm is not a multiple of CAP_NX=$CAP_NX" }
bg::cap_block bg_cap $CAP $CAP_NX [expr {$cm / $CAP_NX}] [side_of bg_cap]
if {[bg::m_of $CAPB] != 1} { error "$CAPB: m=[bg::m_of $CAPB], one unit drawn" }
bg::cap_block bg_capb $CAPB 1 1 [side_of bg_capb]

# ------------------------------------------------------------------ top: two columns and a bus
set GAPB 600
load bandgap
set nets [lay::port_nets [concat $LEFT $RIGHT]]
# PTAT pair (e1, m) side by side in the middle of the bus
set order [list VDD VREF]
foreach n $nets { if {$n ni {VDD VSS VREF e1 m e2}} { lappend order $n } }
lappend order e1 m e2 VSS
lassign [lay::bus $order $nets] TX XR
lassign [lay::columns $LEFT $RIGHT $TX $XR $GAPB 1] origin PY
# pins: net -> {port index, label}; the trim inputs are TRIM_n in the generator's
# netlist (no brackets in Tcl words) and TRIM[n] on the layout (the schematic's names)
set PINS {VDD {1 VDD} VSS {2 VSS} VREF {3 VREF} TRIM_2 {4 TRIM[2]} TRIM_1 {5 TRIM[1]} TRIM_0 {6 TRIM[0]}}
# every pin's trunk reaches the top edge of the bus (the trim inputs' ports are low in
# the left column; their pins must still be on the cell's edge for the LEF)
set YTOP 0
dict for {net x} $TX { set YTOP [expr {max($YTOP, [lindex [lsort -integer [dict get $PY $net]] end] + 200)}] }
dict for {net x} $TX {
    set ys [lsort -integer [dict get $PY $net]]
    set w [expr {$net in {VDD VSS} ? 200 : 120}]
    set ytop [expr {[dict exists $PINS $net] ? $YTOP : [lindex $ys end] + 200}]
    bg::vwire metal3 $x [expr {[lindex $ys 0] - 200}] $ytop $w
    if {[dict exists $PINS $net]} {
        lassign [dict get $PINS $net] idx lab
        box [expr {$x - $w/2}] [expr {$ytop - 200}] [expr {$x + $w - $w/2}] $ytop
        label $lab c metal3
        port make $idx
        bg::name_net $net "pin $lab"
    } else {
        # the net's name on its trunk, below its lowest port (no via there)
        bg::toplabel $net metal3 $x [expr {[lindex $ys 0] - 150}] "trunk"
    }
}
# every net of the netlist is named exactly once (bg::name_net refuses a second name)
set want {}
foreach d $bg::devnames { foreach n [bg::d $d nets] { dict set want $n 1 } }
foreach n [dict keys $want] {
    if {![dict exists $bg::named $n]} { error "net $n is drawn but not named" }
}
foreach n [dict keys $bg::named] {
    if {![dict exists $want $n]} { error "label $n names no net of the netlist" }
}
puts "BG_NAMED [dict size $bg::named] nets"
property blocktype top
# trunks: x and the port heights of each net (used by the fault scripts), and the drawn
# top end of each pin's trunk (the top cell's edge: the macro's floorplan checks it)
dict for {net x} $TX { property trunk_$net "$x [lsort -integer [dict get $PY $net]]" }
dict for {net x} $TX { if {[dict exists $PINS $net]} { property trunktop_$net $YTOP } }

# ------------------------------------------------------------------ geometry record (faults, report)
if {[info exists env(BG_GEOM)]} {
    set f [open $env(BG_GEOM) w]
    puts $f "# written by bandgap.tcl: coordinates (internal units) used by the fault scripts"
    dict for {cell o} $origin { puts $f "set origin($cell) {$o}" }
    dict for {net x} $TX { puts $f "set trunk($net) {$x [lsort -integer [dict get $PY $net]]}" }
    foreach k [array names bg::info] {
        if {[string match bg_res,unit,* $k]} { puts $f "set unit([lindex [split $k ,] 2]) {$bg::info($k)}" }
    }
    foreach cell $LEFT { puts $f "set bbox($cell) {$bg::info($cell,bbox)}" }
    foreach cell $RIGHT { puts $f "set bbox($cell) {$bg::info($cell,bbox)}" }
    # first finger of each MOS device: {cell inst ox oy}
    close $f
}

# ------------------------------------------------------------------ save (named cells only)
set save [concat $bg::made $LEFT $RIGHT bandgap]
eval writeall force $save
puts "BG_SAVED [llength $save] cells"
quit -noprompt
