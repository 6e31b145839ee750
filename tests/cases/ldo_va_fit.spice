* LDO at its pins, for the Verilog-A model fit (impar.ldo_vamodel): VREF an ideal
* source, one temperature per process, one run per load current of {LOADS} A.
* Each run:
*   0..10 us      VIN 0 -> 5.5 V and VREF 0 -> {VREF} V together (uic: every node at 0 V,
*                 as at power-up; a VREF already present at t = 0 is an inconsistent
*                 start that threw the soft-start node below ground, a false state)
*   60..70 us     the load 0 -> IL (a current source would pull a dead output below 0)
*   90 us         VOUT read: a start-up that went wrong is caught here
*   100 us..      VIN 5.5 -> 1.8 V at {RATE} V/ms: slow next to every time constant of
*                 the loop, so each point is a DC point (impar.ldo_vamodel checks it
*                 against a ramp half as fast)
* VBRK puts a breakpoint every {TGRID} s through the start-up (to 90 us), so the step
* is at most that there (a 5-us step started the loop in a stuck state at -40 C);
* TMAX bounds it on the ramp.  alterparam + reset per load, then the temperature
* again (reset returns 27 C); the thermometer (a kit PNP at 1 uA) shows the
* temperature the devices saw.
{LIB:{CORNER}}
.include {DUT}
.option rshunt=1e12
.param il=0 tdn={TDN}
VIN vin 0 pwl(0 0 10u 5.5 100u 5.5 {100u+tdn} 1.8)
VREF vref 0 pwl(0 0 10u {VREF})
XLDO vin vref vout 0 ldo
IL vout 0 pwl(0 0 60u 0 70u {il})
{BREAKS}
RBRK brk 0 1k
ITH 0 th dc 1u
XQTH 0 0 th sky130_fd_pr__pnp_05v5_W3p40L3p40
.control
foreach il {LOADS}
  alterparam il=$il
  reset
  option temp={TEMP}
  tran 1u {TSTOP} 0 {TMAX} uic
  meas tran vth find v(th) at=90u
  meas tran vstart find v(vout) at=90u
  echo "@r temp={TEMP} il=$il vth=$&vth vstart=$&vstart"
  wrdata {WORK}/{TAG}_$il v(vin) v(vout) i(VIN)
end
.endc
.end
