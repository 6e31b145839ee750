* bandgap start-up bench: VDD ramps from 0 in TRISE; time until VREF stays
* within +-1 % of its settled (DC) value; the time is taken from the waveform
* by impar.bandgap so that a circuit that never starts still gives a figure.
{LIB:{CORNER}}
.include {DUT}
* 1 Tohm from every node to ground: keeps the res_xhigh_po model out of false
* DC solutions (seen: +-4e15 V on a resistor chain at VDD = 0); 1 pA at 1 V.
.option rshunt=1e12
.param vfin=3.3 trise=10u
VDD vdd 0 pwl(0 0 {trise} {vfin})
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
option temp={TEMP}
foreach v {VDDS}
  alterparam vfin=$v
  alterparam trise={TRISE}
  reset
  option temp={TEMP}
  tran {TSTEP} {TSTOP} 0 {TMAX} uic
  wrdata {WORK}/{TAG}_start_$v v(vref) v(vdd)
  let idd = i(VDD)[length(time)-1]
  let vth = v(nth)[length(time)-1]
  echo "@r vdd=$v idd=$&idd vth=$&vth"
end
.endc
.end
