* Dose-sensitivity bench of the LDO fed by the real bandgap (issue 6): VOUT and VREF
* after a power-up transient, one point per dose-model parameter set, looped inside
* this one ngspice process with alterparam + reset.  BOTH blocks are transformed
* copies (impar.dose): the same per-type shifts and leakage apply to every MOS of
* the bandgap and of the LDO.  The load is applied after power-up, as in ldo_dc.
* Filled by impar.dose: CORNER, RSHUNT, PARAMS, BG, DUT, VDD, TEMP, ILOAD, TSTOP, TREAD,
* TEARLY, POINTS.
{LIB:{CORNER}}
{PARAMS}
.include {BG}
.include {DUT}
.option rshunt={RSHUNT}
VIN vin 0 pwl(0 0 10u {VDD})
* TRIM[2:0] on VSS: code 000, the untrimmed centre (issue 14)
XBG vin 0 vref 0 0 0 bandgap
XLDO vin vref vout 0 ldo
IL vout 0 pwl(0 0 20u 0 21u {ILOAD})
.control
{POINTS}
.endc
.end
