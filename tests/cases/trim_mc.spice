* trim analysis bench (impar.trim_hand): Monte Carlo samples of a bench copy of the
* bandgap with IDEAL trim elements (bench only, never in the block):
*   rtr: a resistor in series with R2 at Q3's emitter e3 (the ratio trim: R2's PTAT term);
*   rdv: a resistor in series with the output divider Rc at its foot rcb (the divider
*        trim: VREF scaled, as the drawn bandgap_trim at rcb does);
*   vos: a voltage source in series with the amplifier's negative input (an offset);
* and the real trim: TRIM[2:0] driven to a code (b2 b1 b0).
* Each sample (seed) gets its own rtr and vos; VREF is read at every temperature after
* a 10-us start-up ramp (as bandgap_temp.spice, shorter: TREAD), at one supply; VREF
* 9 us earlier (TEARLY) shows it settled.
{LIB:{CORNER}}
.include {DUT}
* 1 Tohm from every node to ground (see bandgap_temp.spice).
.option rshunt=1e12
.param vfin={VDD} rtr=0 rdv=0 vos=0 b2=0 b1=0 b0=0
VDD vdd 0 pwl(0 0 10u {vfin})
* TRIM[2:0] (issue 14): each bit a CMOS level b * VDD (ideal sources, bench only);
* all 0: code 000, the untrimmed centre
Et2 t2 0 vdd 0 {b2}
Et1 t1 0 vdd 0 {b1}
Et0 t0 0 vdd 0 {b0}
XDUT vdd 0 vref t2 t1 t0 bandgap
.control
* every list ends in a padding 0 (impar.trim_hand._vec): loop to length - 1
compose seeds values {SEEDS}
compose rtrs values {RTRS}
compose voss values {VOSS}
compose rdvs values {RDVS}
compose b2s values {B2S}
compose b1s values {B1S}
compose b0s values {B0S}
let k = 0
while k < length(seeds) - 1
  let s = seeds[k]
  let r = rtrs[k]
  let o = voss[k]
  let d = rdvs[k]
  let c2 = b2s[k]
  let c1 = b1s[k]
  let c0 = b0s[k]
  * alterparam first: it re-reads the deck, which draws random numbers; setseed
  * after it and then reset, so sample s is the same draw as in bandgap_mc.spice
  alterparam rtr=$&r
  alterparam vos=$&o
  alterparam rdv=$&d
  alterparam b2=$&c2
  alterparam b1=$&c1
  alterparam b0=$&c0
  setseed $&s
  reset
  foreach t {TEMPS}
    * reset returns ngspice to 27 C: the temperature is set at every point
    option temp=$t
    tran 0.2u {TSTOP} 0 {TMAX} uic
    meas tran vr1 find v(vref) at={TREAD}
    meas tran vr0 find v(vref) at={TEARLY}
    echo "@r seed=$&s rtr=$&r rdv=$&d vos=$&o code=$&c2$&c1$&c0 temp=$t vref=$&vr1 vref_early=$&vr0"
  end
  let k = k + 1
end
.endc
.end
