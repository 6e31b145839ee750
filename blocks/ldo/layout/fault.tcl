# fault.tcl -- plants one layout fault in a COPY of the generated LDO cells.
# Run with the copy's folder as working directory; env LD_FAULT names the fault;
# only the edited cell is saved, into that folder.
#   pass_finger_open  the via1 column of one pass-device finger's drain stripe
#                     removed: that finger's drain floats                 -> LVS (dropout reported)
#   div_unit_short    metal1 strapped across one unit of the divider (R1,
#                     VOUT side: VOUT = VREF (1 + (n1 - 1)/n2))          -> LVS and the vout_v row
#   mim_quarter       a quarter of the output capacitor CO (14 of 56 units)
#                     deleted                                            -> LVS and the cout_pf row
#   well_spacing      hold-off p block moved down: its n-well 1 um from the
#                     amplifier's (HV n-well spacing is 2 um, nwell.8)   -> DRC
#   no_guard_ring     guard ring of the bias n block removed              -> ring check
set srcdir [file dirname [file normalize [info script]]]
source $srcdir/ldolib.tcl
snap internal
drc off
set f $env(LD_FAULT)
switch -- $f {
    pass_finger_open {
        load ld_pass
        set pf [property passfingers]
        if {[llength $pf] < 2} { error "pass_finger_open: no pass fingers recorded" }
        lassign [lindex $pf [expr {[llength $pf] / 2}]] inst x y0 y1
        box [expr {$x - 80}] $y0 [expr {$x + 80}] $y1
        erase m2contact
        writeall force ld_pass
        puts "LD_FAULT_INFO $inst drain stripe at x=$x"
    }
    div_unit_short {
        load ld_div
        set hit ""
        foreach inst [property devices] { if {[regexp {^R1_\d+$} $inst]} { set hit $inst; break } }
        if {$hit eq ""} { error "div_unit_short: no R1 unit" }
        select cell $hit
        lassign [box values] a b c d
        set xc [expr {($a + $c) / 2}]
        ld::rect metal1 [expr {$xc - 100}] [expr {$b + 100}] [expr {$xc + 100}] [expr {$d - 100}]
        writeall force ld_div
        puts "LD_FAULT_INFO $hit"
    }
    mim_quarter {
        load ld_pass
        lassign [property costack] nc rcs rco
        set n 0
        set want [expr {($nc * $rco) / 4}]
        for {set r [expr {$rcs - $rco}]} {$r < $rcs && $n < $want} {incr r} {
            for {set j 0} {$j < $nc && $n < $want} {incr j} {
                select cell CO_${r}_$j
                delete
                incr n
            }
        }
        if {$n != $want} { error "mim_quarter: deleted $n of $want" }
        writeall force ld_pass
        puts "LD_FAULT_INFO $n CO units deleted"
    }
    well_spacing {
        load ldo
        select cell ld_ea_p_0
        set top [lindex [box values] 3]
        select cell ld_hold_p_0
        set bot [lindex [box values] 1]
        # cell boxes are the n-wells of these blocks: leave 1.0 um between them
        move s [expr {$bot - $top - 200}]
        writeall force ldo
    }
    no_guard_ring {
        load ld_bias_n
        lassign [property ring] x0 y0 x1 y1 w
        foreach r [list [list $x0 $y0 $x1 [expr {$y0+$w}]] [list $x0 [expr {$y1-$w}] $x1 $y1] \
                        [list $x0 $y0 [expr {$x0+$w}] $y1] [list [expr {$x1-$w}] $y0 $x1 $y1]] {
            box {*}$r
            erase mvpsubdiffcont
            erase mvpsubdiff
            erase viali
            erase locali
        }
        writeall force ld_bias_n
    }
    default { error "unknown fault $f" }
}
puts "LD_FAULT_DONE $f"
quit -noprompt
