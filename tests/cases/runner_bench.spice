* runner micro-benchmark: the bandgap's operating point, one sample per seed.
{LIB:tt_mm}
.include {DUT}
.option rshunt=1e12
VDD vdd 0 3.3
* TRIM[2:0] on VSS: code 000, the untrimmed centre (issue 14)
XDUT vdd 0 vref 0 0 0 bandgap
.control
let s = {SEED0}
while s <= {SEED1}
  setseed $&s
  reset
  * reset returns ngspice to 27 C; this bench is at 27 C by design: say so
  option temp=27
  op
  echo "@r seed=$&s vref=$&v(vref)"
  let s = s + 1
end
.endc
.end
