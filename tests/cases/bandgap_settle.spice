* bandgap settle bench: the powered-up state at each supply, written whole
* (every node voltage) so that an AC bench can start its operating point from
* it (.nodeset): a plain `op` of the extracted netlist was seen to give VREF = 9.5 V.
{LIB:{CORNER}}
.include {DUT}
* 1 Tohm from every node to ground (see bandgap_temp.spice).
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
set filetype=ascii
foreach v {VDDS}
  alterparam vfin=$v
  reset
  option temp={TEMP}
  * uic: start from 0 V as at power-up; keep only the last microsecond
  tran 0.2u 60u 59u {TMAX} uic
  write {WORK}/{TAG}_settle_$v
  let vr = v(vref)[length(time)-1]
  let idd = i(VDD)[length(time)-1]
  let vth = v(nth)[length(time)-1]
  echo "@r vdd=$v vref_settled=$&vr idd=$&idd vth=$&vth"
end
.endc
.end
