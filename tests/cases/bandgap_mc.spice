* bandgap Monte Carlo bench: one library load, samples by setseed + reset.
* Each sample powers up on a 10 us ramp and reports VREF at TSTOP and whether
* it started (VREF above half its nominal at the end).
{LIB:{CORNER}}
.include {DUT}
* 1 Tohm from every node to ground: keeps the res_xhigh_po model out of false
* DC solutions (seen: +-4e15 V on a resistor chain at VDD = 0); 1 pA at 1 V.
.option rshunt=1e12
.param vfin={VDD}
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
let s = {SEED0}
while s <= {SEED1}
  setseed $&s
  reset
  option temp={TEMP}
  tran 0.2u {TSTOP} 0 {TMAX} uic
  let vend = v(vref)[length(v(vref))-1]
  * 4 us before the end, by time (a point count would follow the step)
  meas tran vmid find v(vref) at={TEARLY}
  let idd = i(VDD)[length(time)-1]
  let vth = v(nth)[length(time)-1]
  echo "@r seed=$&s vref=$&vend vref_prev=$&vmid idd=$&idd vth=$&vth"
  let s = s + 1
end
.endc
.end
