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
* the supply current averaged over the last 10 us: since the sigma study (stacked mirror legs) the
* last point of i(VDD) alternates step to step by +-0.4 uA at TMAX 0.2 us (+-0.03 uA at 0.1 us) about a
* mean that does not move (8.152 uA from 40 to 200 us, tt 27 C 3.3 V): trapezoidal ringing of a
* capacitive current, not the circuit's; the average is the DC current at any step
meas tran idd avg i(VDD) from=50u to=60u
* the amplifier's input difference e1 - m as it settles (its systematic offset, for the core model)
let voff = v(xdut.e1)[n] - v(xdut.m)[n]
echo "@r vref=$&vr vref_early=$&vr2 idd=$&idd voff=$&voff"
* small-signal parameters of the devices at the last (settled) time point
* one line per device: @r dev=<name> id=... gm=... gds=...
{PROBES}
.endc
.end
