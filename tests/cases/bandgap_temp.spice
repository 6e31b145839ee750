* bandgap temperature bench: VREF from -40 to 125 C at each supply.
* Each point is a start-up transient (10-us ramp, read at 60 us): DC analyses
* of this circuit were seen to land on false or unstable solutions (VREF 1.42 V,
* VREF = VDD, -555 V) that the transient never reaches.
* Filled by impar.bandgap: CORNER, DUT, VDDS, TEMPS.
{LIB:{CORNER}}
.include {DUT}
* 1 Tohm from every node to ground: keeps the res_xhigh_po model out of false
* solutions (seen: +-4e15 V on a resistor chain at VDD = 0); 1 pA at 1 V.
.option rshunt=1e12
.param vfin=3.3
VDD vdd 0 pwl(0 0 10u {vfin})
* TRIM[2:0] on VSS: code 000, the untrimmed centre (issue 14)
XDUT vdd 0 vref 0 0 0 bandgap
* thermometer of the bench audit (tests/test_bench_audit.py): a bench diode at 1 uA, whose voltage
* shows the temperature each analysis ran at (v3's VREF and supply current hardly move with it)
Ith 0 nth 1u
Dth nth 0 dtherm
.model dtherm D
.control
* uic: start from all nodes at 0 V with VDD = 0, as at power-up, and skip the
* initial operating point (seen to iterate without end at ss -25 C).
foreach v {VDDS}
  alterparam vfin=$v
  reset
  foreach t {TEMPS}
    * reset returns ngspice to 27 C: the temperature is set at every point
    option temp=$t
    * TMAX: the largest time step, explicit (docs/bench-audit-bandgap.md)
    tran 0.2u 60u 0 {TMAX} uic
    meas tran vr59 find v(vref) at=59u
    meas tran vr50 find v(vref) at=50u
    * the supply current (about PTAT) shows the temperature really applied
    meas tran idd find i(VDD) at=59u
    meas tran vth find v(nth) at=59u
    echo "@r vdd=$v temp=$t vref=$&vr59 vref_early=$&vr50 idd=$&idd vth=$&vth"
  end
end
.endc
.end
