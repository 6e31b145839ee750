* LDO load-step bench (one corner, one supply, one edge): 0 -> 5 mA at {TUP} s and
* 5 -> 0 mA at {TDN} s, each edge {EDGE} s long, from the DC operating point (.nodeset
* from the power-up bench at this supply and corner; a DC solve alone lands on false
* solutions here).
* Time step: the load's PWL (written by impar.ldo) carries a breakpoint every {GRID} s
* through each edge and for a while after it, so ngspice steps at most that finely where
* VOUT dips and rings; elsewhere the maximum step is {TMAX} s, and the truncation-error
* tolerance is tightened (trtol=1, default 7).  Without this ngspice steps over the edge
* and the dip is a function of the step (kit notes); impar.ldo.converge() re-runs the
* bench with both halved.  The whole VOUT waveform is written: dip, peak and minimum
* over either window, overshoot and settling come from it.
{LIB:{CORNER}}
.include {BG}
.include {DUT}
.option rshunt=1e12 trtol=1
{NODESET}
VIN vin 0 dc {VIN}
VBG vin vbg dc 0
* TRIM[2:0] on VSS: code 000, the untrimmed centre (issue 14)
XBG vbg 0 vref 0 0 0 bandgap
XLDO vin vref vout 0 ldo
{LOAD}
ITH 0 th dc 1u
XQTH 0 0 th sky130_fd_pr__pnp_05v5_W3p40L3p40
.control
option temp={TEMP}
tran {GRID} {TSTOP} 0 {TMAX}
meas tran vth find v(th) at={TUP}
echo "@r vth=$&vth"
wrdata {WORK}/{TAG}_step v(vout)
.endc
.end
