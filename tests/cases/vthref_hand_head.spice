* vthref hand analysis: headroom and start-up facts at one corner, per temperature
* and supply.  The core at ideal currents gives n1, the top of the nvt stack and VREF;
* the PMOS mirror at the block's current gives its VSG and saturation voltage, and its
* output (drain held at 0.9 V, about n1) the current error against the supply;
* the start-up chain (pull-up of the start-up node, gates at 0) gives its current with
* its bottom at 0 V (released: the running block holds the node low through MS2), and
* MS2 (gate on n1) how much it can sink against the chain.
* Filled by impar.vthref_hand: CORNER, STACK, W1, L1, IB, WP, LP, CHAIN,
* WS2, LS2, TEMPS, VDDS.
{LIB:{CORNER}}
.param vdd=3.3
VDD vdd 0 {vdd}
I1 vdd n1 {IB}
VS1 n1 g1 0
XM1 n1 g1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={W1} L={L1} m=1 mult=1
VS2 n1 g2 0
VD d 0 2
{STACK}
I2 vref 0 {IB}
XP1 pg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={WP} L={LP} m=1 mult=1
IP pg 0 {IB}
XP2 p2 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={WP} L={LP} m=1 mult=1
VP2 p2 0 0.9
{CHAIN}
VCH cbot 0 0
XS2 su n1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={WS2} L={LS2} m=1 mult=1
VS2D su 0 0.3
.control
foreach v {VDDS}
  alterparam vdd=$v
  reset
  foreach t {TEMPS}
    * reset returns ngspice to 27 C: the temperature is set at every point
    option temp=$t
    op
    let vsgp = v(vdd) - v(pg)
    let imir = i(VP2)
    let ich = i(VCH)
    let is2 = i(VS2D)
    echo "@r vdd=$v temp=$t vsgp=$&vsgp vdsatp=$&@m.xp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] imir=$&imir n1=$&v(n1) top=$&v(st) vref=$&v(vref) ichain=$&ich ims2=$&is2"
  end
end
.endc
.end
