* LDO load-step bench (one corner, one supply): 0 -> 5 mA at tup and 5 -> 0 mA at tdn,
* each edge {EDGES} s long, from the DC operating point (.nodeset from the power-up
* bench at this supply and corner; a DC solve alone lands on false solutions here).
* The maximum time step is given (TMAX) and the truncation-error tolerance tightened
* (trtol=1, default 7): without them ngspice steps over the edge and the dip is a
* function of the step (kit notes).  impar.ldo proves every figure converged by
* re-running at TMAX/2.  The whole VOUT waveform is written: dip, peak and minimum
* over either window, overshoot and settling come from it.
{LIB:{CORNER}}
.include {BG}
.include {DUT}
.option rshunt=1e12 trtol=1
{NODESET}
.param edge=100n tup={TUP} tdn={TDN}
VIN vin 0 dc {VIN}
VBG vin vbg dc 0
XBG vbg 0 vref bandgap
XLDO vin vref vout 0 ldo
IL vout 0 pwl(0 0 {tup} 0 {tup+edge} 5m {tdn} 5m {tdn+edge} 0)
ITH 0 th dc 1u
XQTH 0 0 th sky130_fd_pr__pnp_05v5_W3p40L3p40
.control
foreach e {EDGES}
  alterparam edge=$e
  reset
  option temp={TEMP}
  tran {TSTEP} {TSTOP} 0 {TMAX}
  meas tran vth find v(th) at={TUP}
  echo "@r edge=$e vth=$&vth"
  wrdata {WORK}/{TAG}_$e v(vout)
end
.endc
.end
