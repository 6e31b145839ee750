* hand analysis: gate-source voltages of single devices at a given current
* (thick-oxide thresholds at the corner and temperature), and the start-up
* chain's current against supply.
{LIB:{CORNER}}
VDD vdd 0 {VDD}
XP p p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={WP} L={LP} m={MP} mult={MP}
IP p 0 {IP}
XN n n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={WN} L={LN} m={MN} mult={MN}
IN vdd n {IN}
XC1 c1 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={WC} L={LC} m=1 mult=1
XC2 c2 0 c1 vdd sky130_fd_pr__pfet_g5v0d10v5 W={WC} L={LC} m=1 mult=1
XC3 c3 0 c2 vdd sky130_fd_pr__pfet_g5v0d10v5 W={WC} L={LC} m=1 mult=1
VC c3 0 0
.control
option temp={TEMP}
op
let vsg = v(vdd) - v(p)
echo "@r vsg_p=$&vsg vgs_n=$&v(n) ichain=$&i(VC)"
.endc
.end
