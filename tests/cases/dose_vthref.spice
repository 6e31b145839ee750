* Dose-sensitivity bench of the threshold-difference reference vthref (issue 13):
* VREF after a start-up transient, one point per (threshold shift, leakage) set,
* looped inside this one ngspice process with alterparam + reset.  The DUT is a COPY
* of the block netlist transformed by impar.dose (a 0-V-default source in series with
* every MOS gate: dvthn for the regular nfet_g5v0d10v5, dvthnv for nfet_03v3_nvt,
* dvthp for the pfets; a leakage source across every channel); the block's own
* netlist is never edited.  The parameter block below defines every parameter
* (all 0 = the plain circuit).
* Filled by impar.vthref_dose (corner, shunt, parameters, netlist, supply, points).
{LIB:{CORNER}}
{PARAMS}
.include {DUT}
* 1 Tohm from every node to ground (keeps res_xhigh_po out of false solutions);
* the transformed copy cancels it on the nodes it adds.
.option rshunt={RSHUNT}
VDD vdd 0 pwl(0 0 10u {VDD})
XDUT vdd 0 vref vthref
.control
{POINTS}
.endc
.end
