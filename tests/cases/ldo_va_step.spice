* LDO load step for the Verilog-A model (impar.ldo_vamodel): the transistor-level LDO
* or the model (the DUT line {XDUT} and the set-up above it are filled in), the same
* stimulus for both.  VIN and VREF (ideal) rise together in 10 us (uic: every node at
* 0 V, as at power-up); from {T0} s the load steps 0 -> 5 -> 0 mA as in ldo_step.spice
* (impar.ldo.load_pwl shifted by {T0} s: a breakpoint every {GRID} s through each edge
* and for a while after it); elsewhere the largest step is {TMAX} s (trtol=1).
* impar.ldo_vamodel.converge() re-runs it with both halved.
{SETUP}
VIN vin 0 pwl(0 0 10u {VIN})
VREF vref 0 pwl(0 0 10u {VREF})
{XDUT}
{LOAD}
.control
{PRE}
option temp={TEMP}
tran {GRID} {TSTOP} 0 {TMAX} uic
wrdata {WORK}/{TAG}_step v(vout)
.endc
.end
