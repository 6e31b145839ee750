* trim analysis bench (impar.trim_hand): Monte Carlo samples of a bench copy of the
* bandgap with IDEAL trim elements (bench only, never in the block):
*   rtr: a resistor in series with R2 at Q3's emitter (a change of the PTAT gain R2/R1);
*   vos: a voltage source in series with the amplifier's negative input (an offset).
* Each sample (seed) gets its own rtr and vos; VREF is read at every temperature after
* a 10-us start-up ramp (as bandgap_temp.spice, shorter: TREAD), at one supply; VREF
* 9 us earlier (TEARLY) shows it settled.
{LIB:{CORNER}}
.include {DUT}
* 1 Tohm from every node to ground (see bandgap_temp.spice).
.option rshunt=1e12
.param vfin={VDD} rtr=0 vos=0
VDD vdd 0 pwl(0 0 10u {vfin})
XDUT vdd 0 vref bandgap
.control
* every list ends in a padding 0 (impar.trim_hand._vec): loop to length - 1
compose seeds values {SEEDS}
compose rtrs values {RTRS}
compose voss values {VOSS}
let k = 0
while k < length(seeds) - 1
  let s = seeds[k]
  let r = rtrs[k]
  let o = voss[k]
  * alterparam first: it re-reads the deck, which draws random numbers; setseed
  * after it and then reset, so sample s is the same draw as in bandgap_mc.spice
  alterparam rtr=$&r
  alterparam vos=$&o
  setseed $&s
  reset
  foreach t {TEMPS}
    * reset returns ngspice to 27 C: the temperature is set at every point
    option temp=$t
    tran 0.2u {TSTOP} 0 {TMAX} uic
    meas tran vr1 find v(vref) at={TREAD}
    meas tran vr0 find v(vref) at={TEARLY}
    echo "@r seed=$&s rtr=$&r vos=$&o temp=$t vref=$&vr1 vref_early=$&vr0"
  end
  let k = k + 1
end
.endc
.end
