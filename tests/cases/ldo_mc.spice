* LDO Monte Carlo of VOUT (process and mismatch: corner mc_mm), unloaded, VIN {VIN} V.
* Each sample: setseed N + reset (sample N then equals a separate run with seed N), op
* from the tt transient's node values (.nodeset); impar.ldo re-runs any sample whose
* operating point is implausible as a power-up transient.
{LIB:{CORNER}}
.include {BG}
.include {DUT}
.option rshunt=1e12
{NODESET}
VIN vin 0 dc {VIN}
VBG vin vbg dc 0
* TRIM[2:0] on VSS: code 000, the untrimmed centre (issue 14)
XBG vbg 0 vref 0 0 0 bandgap
XLDO vin vref vout 0 ldo
{TRAN}
.control
option temp={TEMP}
{BODY}
.endc
.end
