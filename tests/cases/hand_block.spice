* hand analysis: the bandgap's own operating point (after a start-up transient)
* at a corner and temperature, and the small-signal parameters of its devices.
{LIB:{CORNER}}
.include {DUT}
.option rshunt=1e12
VDD vdd 0 pwl(0 0 10u {VDD})
* TRIM[2:0] on VSS: code 000, the untrimmed centre (issue 14)
XDUT vdd 0 vref 0 0 0 bandgap
.control
option temp={TEMP}
tran 0.2u 60u 0 {TMAX} uic
let n = length(v(vref)) - 1
let vr = v(vref)[n]
* 4 us before the end, by time (a point count would follow the step)
meas tran vr2 find v(vref) at=56u
let idd = i(VDD)[n]
* the amplifier's input difference e1 - m as it settles (its systematic offset, for the core model)
let voff = v(xdut.e1)[n] - v(xdut.m)[n]
echo "@r vref=$&vr vref_early=$&vr2 idd=$&idd voff=$&voff"
* small-signal parameters of the devices at the last (settled) time point
* one line per device: @r dev=<name> id=... gm=... gds=...
{PROBES}
.endc
.end
