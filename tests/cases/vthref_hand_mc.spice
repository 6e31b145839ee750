* vthref hand analysis: spread of the core by fixed-seed Monte Carlo (setseed N +
* reset in one process; sample N is seed N).  CORNER tt_mm draws mismatch only, mc_mm
* process and mismatch, mc process only.  The core at ideal currents (see
* vthref_hand_core.spice) and, apart, the PMOS mirror pair: MP1 a diode at IB, MP2 on
* the same gate with its drain held at the diode's voltage (a 0-V probe): dI/I.
* Filled by impar.vthref_hand: CORNER, STACK, W1, L1, IB, WP, LP, SEEDS.
{LIB:{CORNER}}
.param ib={IB}
VD d 0 2
I1 d n1 {ib}
VS1 n1 g1 0
XM1 n1 g1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={W1} L={L1} m=1 mult=1
VS2 n1 g2 0
{STACK}
I2 vref 0 {ib}
VDDP vp 0 3.3
XP1 pg pg vp vp sky130_fd_pr__pfet_g5v0d10v5 W={WP} L={LP} m=1 mult=1
IP pg 0 {ib}
XP2 p2 pg vp vp sky130_fd_pr__pfet_g5v0d10v5 W={WP} L={LP} m=1 mult=1
EP p2x 0 pg 0 1
VPR p2 p2x 0
.control
let s = 1
while s <= {SEEDS}
  setseed $&s
  reset
  * reset returns ngspice to 27 C: this bench is at 27 C by design
  option temp=27
  op
  let di = i(VPR) / {IB} - 1
  echo "@r seed=$&s vref=$&v(vref) n1=$&v(n1) dimir=$&di"
  let s = s + 1
end
.endc
.end
