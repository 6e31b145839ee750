* LDO supply bench (one corner, one load): slow supply ramps inside a transient
* instead of `dc` sweeps (which land on false solutions with this kit).
*   0..20 us          VIN held at 2.5 V: the run starts from the DC operating point at
*                     2.5 V and this load (.nodeset from the power-up bench)
*   20 us..3.02 ms    VIN 2.5 -> 5.5 V at 1 V/ms: line regulation, quiescent current
*   3.02..3.08 ms     held at 5.5 V
*   3.08..6.78 ms     VIN 5.5 -> 1.8 V at 1 V/ms: dropout (VOUT against VIN)
* 1 V/ms is slow next to every time constant of the loop, so each point is a DC
* point; impar.ldo checks that the up and down ramps agree.  The thermometer (a kit
* PNP at 1 uA) shows the temperature the devices saw.
{LIB:{CORNER}}
.include {BG}
.include {DUT}
.option rshunt=1e12
{NODESET}
VIN vin 0 pwl(0 2.5 20u 2.5 3.02m 5.5 3.08m 5.5 6.78m 1.8)
VBG vin vbg dc 0
* TRIM[2:0] on VSS: code 000, the untrimmed centre (issue 14)
XBG vbg 0 vref 0 0 0 bandgap
XLDO vin vref vout 0 ldo
IL vout 0 dc {IL}
ITH 0 th dc 1u
XQTH 0 0 th sky130_fd_pr__pnp_05v5_W3p40L3p40
.control
option temp={TEMP}
tran 2u 6.78m 0 {TMAX}
meas tran vth find v(th) at=1m
echo "@r vth=$&vth"
wrdata {WORK}/{TAG}_dc v(vin) v(vout) i(VIN) i(VBG) v(vref)
.endc
.end
