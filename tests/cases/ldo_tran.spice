* LDO transient bench (one corner): power-up, DC load values, load step, node values.
*   0..10 us   VIN ramps 0 -> {VIN} V (uic: every node starts at 0 V, as at power-up;
*              the bandgap feeds VREF on the same rail)
*   t0         read VOUT and the supply currents at 0 mA, and every node (for .nodeset)
*   t0         load 0 -> 5 mA in {TEDGE} (the step of spec/ldo.csv)
*   t1         read VOUT at 5 mA and every node;  load 5 -> 0 mA in {TEDGE}
*   t2         load 0 -> 1 mA (slow, 1 us ramp: a DC point, not a step)
*   t3         read VOUT at 1 mA
* The waveform is written for impar.ldo, which takes dip, overshoot and settling time
* from it (so a block that never settles still gives a number).
{LIB:{CORNER}}
.include {BG}
.include {DUT}
* 1 Tohm from every node to ground: keeps the res_xhigh_po model out of false
* DC solutions (its body resistance turns negative at hundreds of volts).
.option rshunt=1e12
.param t0={T0} t1={T1} t2={T2} t3={T3} te={TEDGE}
VIN vin 0 pwl(0 0 10u {VIN})
* 0-V ammeter: the bandgap's supply current is reported apart from the LDO's
VBG vin vbg dc 0
XBG vbg 0 vref bandgap
XLDO vin vref vout 0 ldo
IL vout 0 pwl(0 0 {t0} 0 {t0+te} 5m {t1} 5m {t1+te} 0 {t2} 0 {t2+1u} 1m)
.control
option temp={TEMP}
tran {TSTEP} {T3} uic
meas tran vout0 find v(vout) at={T0}
meas tran ivin0 find i(VIN) at={T0}
meas tran ibg0 find i(VBG) at={T0}
meas tran vout5 find v(vout) at={T1}
meas tran vout1 find v(vout) at={T3}
meas tran vpeak max v(vout) from=0 to={T0}
echo "@r vout0=$&vout0 vout5=$&vout5 vout1=$&vout1 ivin0=$&ivin0 ibg0=$&ibg0 vpeak=$&vpeak"
{NODEMEAS}
wrdata {WORK}/{TAG}_tran v(vout) v(vin) v(vref)
.endc
.end
