* Dose-sensitivity bench of the bandgap (issue 6): VREF after a start-up transient,
* one point per (threshold shift, leakage, PNP excess current) set, looped inside
* this one ngspice process with alterparam + reset.  The DUT is a COPY of the block
* netlist transformed by impar.dose (a 0-V-default source in series with every MOS
* gate, a leakage source across every channel, an excess emitter current per PNP);
* the block's own netlist is never edited.  {PARAMS} defines every parameter the
* copy refers to (all 0 = the untransformed circuit).
* Start-up transient from 0 V (kit lesson: op/dc can land on false solutions);
* read VREF at {TREAD} and {TEARLY} to check it settled.
* Filled by impar.dose: CORNER, RSHUNT, PARAMS, DUT, VDD, TEMP, TSTOP, TREAD, TEARLY, POINTS.
{LIB:{CORNER}}
{PARAMS}
.include {DUT}
* 1 Tohm from every node to ground (keeps res_xhigh_po out of false solutions);
* the transformed copy cancels it on the nodes it adds.
.option rshunt={RSHUNT}
VDD vdd 0 pwl(0 0 10u {VDD})
* TRIM[2:0] on VSS: code 000, the untrimmed centre (issue 14)
XDUT vdd 0 vref 0 0 0 bandgap
* thermometer of the bench audit (tests/test_bench_audit.py): a bench diode at 1 uA, read as
* node nth beside VREF; v3's VREF moves only tens of microvolts between -40 and 27 C
Ith 0 nth 1u
Dth nth 0 dtherm
.model dtherm D
.control
{POINTS}
.endc
.end
