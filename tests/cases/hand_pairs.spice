* hand analysis: threshold mismatch of the bandgap's matched pairs, by Monte
* Carlo (tt_mm, fixed seeds): two diode-connected devices of each kind at the
* current they carry in the block; the Vgs difference is the pair offset.
{LIB:tt_mm}
VDD vdd 0 3.3
XP1 p1 p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={WP} L={LP} m={MP} mult={MP}
XP2 p2 p2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={WP} L={LP} m={MP} mult={MP}
I1 p1 0 {IP}
I2 p2 0 {IP}
* the load is a stack of two devices per side, as in the block
XN1A n1 n1 n1b 0 sky130_fd_pr__nfet_g5v0d10v5 W={WN} L={LN} m={MN} mult={MN}
XN1B n1b n1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={WN} L={LN} m={MN} mult={MN}
XN2A n2 n2 n2b 0 sky130_fd_pr__nfet_g5v0d10v5 W={WN} L={LN} m={MN} mult={MN}
XN2B n2b n2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={WN} L={LN} m={MN} mult={MN}
I3 vdd n1 {IN}
I4 vdd n2 {IN}
* each mirror leg is a stack of two devices on one gate, as in the block (the sigma study):
* diode-connected at the top, the gate difference is the stack's offset
XM1A m1s m1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={WM} L={LM} m={MM} mult={MM}
XM1B m1 m1 m1s vdd sky130_fd_pr__pfet_g5v0d10v5 W={WM} L={LM} m={MM} mult={MM}
XM2A m2s m2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={WM} L={LM} m={MM} mult={MM}
XM2B m2 m2 m2s vdd sky130_fd_pr__pfet_g5v0d10v5 W={WM} L={LM} m={MM} mult={MM}
I5 m1 0 {IM}
I6 m2 0 {IM}
* unit pnp pair and unit resistor pair
XQ1 0 0 q1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2 0 0 q2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
I7 vdd q1 {IM}
I8 vdd q2 {IM}
XR1 r1 0 0 sky130_fd_pr__{RMODEL} L={RL} mult=1 m=1
XR2 r2 0 0 sky130_fd_pr__{RMODEL} L={RL} mult=1 m=1
I9 vdd r1 {IM}
I10 vdd r2 {IM}
.control
let s = 1
while s <= {SEEDS}
  setseed $&s
  reset
  * reset returns ngspice to 27 C; this bench is at 27 C by design: say so
  option temp=27
  op
  let dp = v(p1) - v(p2)
  let dn = v(n1) - v(n2)
  let dm = v(m1) - v(m2)
  let dq = v(q1) - v(q2)
  let dr = (v(r1) - v(r2)) / v(r2)
  echo "@r seed=$&s dp=$&dp dn=$&dn dm=$&dm dq=$&dq dr=$&dr"
  let s = s + 1
end
.endc
.end
