* LDO supply bench (one corner): slow supply ramps inside a transient instead of
* `dc` sweeps (which land on false solutions with this kit).  For each load:
*   0..10 us      VIN 0 -> 2.5 V (uic power-up), held to 40 us
*   40 us..3.04 ms  VIN 2.5 -> 5.5 V at 1 V/ms: line regulation, quiescent current
*   3.04..3.1 ms  held at 5.5 V
*   3.1..6.8 ms   VIN 5.5 -> 1.8 V at 1 V/ms: dropout (VOUT against VIN)
* The load is applied after power-up (a current sink on a dead output would pull
* it below ground) and 1 V/ms is slow next to every time constant of the loop, so
* each point is a DC point; impar.ldo checks that the up and down ramps agree.
* `reset` returns ngspice to 27 C: the temperature is set again after it (the
* thermometer, a kit PNP at 1 uA, shows the temperature the devices saw).
{LIB:{CORNER}}
.include {BG}
.include {DUT}
.option rshunt=1e12
.param il=0
VIN vin 0 pwl(0 0 10u 2.5 40u 2.5 3.04m 5.5 3.1m 5.5 6.8m 1.8)
VBG vin vbg dc 0
XBG vbg 0 vref bandgap
XLDO vin vref vout 0 ldo
IL vout 0 pwl(0 0 20u 0 21u {il} 7m {il})
ITH 0 th dc 1u
XQTH 0 0 th sky130_fd_pr__pnp_05v5_W3p40L3p40
.control
foreach il {LOADS}
  alterparam il=$il
  reset
  option temp={TEMP}
  tran 2u 6.8m 0 {TMAX} uic
  meas tran vth find v(th) at=1m
  echo "@r il=$il vth=$&vth"
  wrdata {WORK}/{TAG}_dc_$il v(vin) v(vout) i(VIN) i(VBG) v(vref)
end
.endc
.end
