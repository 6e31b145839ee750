* trim analysis probe (impar.trim_hand.typical_op): the typical circuit's VREF, Q3's
* emitter (the foot of R2) and the foot of the output divider Rc (rcb, the trim's top)
* at each temperature, read after the start-up as trim_mc.spice does.
{LIB:{CORNER}}
.include {DUT}
.option rshunt=1e12
VDD vdd 0 pwl(0 0 10u {VDD})
XDUT vdd 0 vref 0 0 0 bandgap
.control
foreach t {TEMPS}
  option temp=$t
  tran 0.2u {TSTOP} 0 {TMAX} uic
  meas tran vr find v(vref) at={TREAD}
  meas tran ve3 find v({E3}) at={TREAD}
  meas tran vrcb find v({RCB}) at={TREAD}
  echo "@r temp=$t vref=$&vr e3=$&ve3 rcb=$&vrcb"
end
.endc
.end
