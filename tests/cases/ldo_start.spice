* LDO start-up bench (one corner): bandgap and LDO on one supply ramped 0 -> VIN
* in TRISE (uic: every node at 0 V, as at power-up), no load and full load.
* impar.ldo takes from the waveform the time for VOUT to stay within 1 % of its
* final value and the peaks of VOUT and of the pass device's |VGS| and |VDS|.
* Each run: alterparam + reset, then the temperature again (reset returns 27 C);
* the thermometer (kit PNP at 1 uA) shows the temperature the devices saw.
{LIB:{CORNER}}
.include {BG}
.include {DUT}
.option rshunt=1e12
.param vfin=3.3 rl=1e9
VIN vin 0 pwl(0 0 {TRISE} {vfin})
VBG vin vbg dc 0
* TRIM[2:0] on VSS: code 000, the untrimmed centre (issue 14)
XBG vbg 0 vref 0 0 0 bandgap
XLDO vin vref vout 0 ldo
* resistive load: a resistor draws nothing from a dead output, as a real load
RL vout 0 {rl}
ITH 0 th dc 1u
XQTH 0 0 th sky130_fd_pr__pnp_05v5_W3p40L3p40
.control
* runs: (supply, load resistor) pairs, e.g. 5.5 V unloaded (largest overshoot) and
* 2.5 V with 5 mA (least headroom)
{RUNS}
.endc
.end
