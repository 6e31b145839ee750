* bandgap supply bench: VREF and supply current against VDD at one temperature.
* After a 10-us start-up to 3.3 V the supply moves slowly (1 V/ms, far below the
* loop's bandwidth, so each instant is a DC point): down to 1.8 V, then up to 5.5 V.
* The rising part is the supply sweep.  Filled by impar.bandgap: CORNER, DUT, TEMP.
{LIB:{CORNER}}
.include {DUT}
* 1 Tohm from every node to ground (see bandgap_temp.spice).
.option rshunt=1e12
VDD vdd 0 pwl(0 0 10u 3.3 100u 3.3 1.6m 1.8 5.3m 5.5)
* TRIM[2:0] on VSS: code 000, the untrimmed centre (issue 14)
XDUT vdd 0 vref 0 0 0 bandgap
.control
* uic: start from all nodes at 0 V with VDD = 0, as at power-up, and skip the
* initial operating point (seen to iterate without end at ss -25 C).
option temp={TEMP}
* the start-up to 3.3 V on its own, at the start-up bench's step: VREF at 99 us is the
* reference the sweep must agree with (the sweep's 2-us step is for the slow ramp; on a
* 10-us ramp it was seen to leave a foreign netlist wandering by 5 mV)
tran 0.1u 100u 0 {TMAX_START} uic
meas tran vtran find v(vref) at=99u
echo "@r vtran=$&vtran"
tran 2u 5.3m 0 {TMAX} uic
linearize
wrdata {WORK}/{TAG}_supply v(vdd) v(vref) i(VDD)
.endc
.end
