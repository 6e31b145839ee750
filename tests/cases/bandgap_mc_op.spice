* bandgap Monte Carlo by operating point: one library load, samples by setseed + reset.
* The same circuit, supply and sampling as bandgap_mc.spice, without the power-up:
* each sample reports the DC solution of VREF and the supply current.  For the sigma
* row only: start-up is the yield row's point and keeps the transient deck.
* impar.benchrunner.prove_equal holds it to the transient on the same seeds.
{LIB:{CORNER}}
.include {DUT}
* 1 Tohm from every node to ground, as in bandgap_mc.spice (the same circuit)
.option rshunt=1e12
* Straight to gmin stepping: the plain Newton start spent its 100 iterations and failed
* on each of seeds 1-4 (404-505 iterations in all, then 303-404); skipping it gave the
* same VREF on seeds 1-40 to the last printed digit, about 10 % faster.
.option noopiter
VDD vdd 0 {VDD}
XDUT vdd 0 vref 0 0 0 bandgap
.control
let s = {SEED0}
while s <= {SEED1}
  setseed $&s
  reset
  option temp={TEMP}
  op
  let idd = i(VDD)
  echo "@r seed=$&s vref=$&v(vref) idd=$&idd"
  let s = s + 1
end
.endc
.end
