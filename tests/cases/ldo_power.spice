* LDO power-up bench (one corner): the bandgap and the LDO on one supply ramped from
* 0 V (uic: every node at 0 V, as at power-up), once per supply of {VINS} V.
*   0..10 us      VIN 0 -> vfin
*   t0            read VOUT, supply currents and every node at 0 mA (written as a raw
*                 file: the load-step and AC benches start from these node values)
*   t0..t0+1 us   load 0 -> 5 mA (slow: a DC point, not a step); t1: read at 5 mA
*   t1..t1+1 us   load 5 -> 1 mA;  t2: read at 1 mA
* A thermometer (a kit PNP at 1 uA) reports the temperature the devices really saw:
* ngspice's `reset` returns the temperature to 27 C, so it is set again after each one.
{LIB:{CORNER}}
.include {BG}
.include {DUT}
* 1 Tohm from every node to ground: keeps the res_xhigh_po model out of false
* DC solutions (its body resistance turns negative at hundreds of volts).
.option rshunt=1e12
.param vfin=3.3 t0={T0} t1={T1}
VIN vin 0 pwl(0 0 10u {vfin})
* 0-V ammeter: the bandgap's supply current is reported apart from the LDO's
VBG vin vbg dc 0
* TRIM[2:0] on VSS: code 000, the untrimmed centre (issue 14)
XBG vbg 0 vref 0 0 0 bandgap
XLDO vin vref vout 0 ldo
IL vout 0 pwl(0 0 {t0} 0 {t0+1u} 5m {t1} 5m {t1+1u} 1m)
ITH 0 th dc 1u
XQTH 0 0 th sky130_fd_pr__pnp_05v5_W3p40L3p40
.control
set filetype=binary
foreach vin {VINS}
  alterparam vfin=$vin
  reset
  option temp={TEMP}
  tran {TSTEP} {T2} 0 {TMAX} uic
  meas tran vout0 find v(vout) at={T0}
  meas tran ivin0 find i(VIN) at={T0}
  meas tran ibg0 find i(VBG) at={T0}
  meas tran vout5 find v(vout) at={T1}
  meas tran vout1 find v(vout) at={T2}
  meas tran vth find v(th) at={T0}
  echo "@r vin=$vin vout0=$&vout0 vout5=$&vout5 vout1=$&vout1 ivin0=$&ivin0 ibg0=$&ibg0 vth=$&vth"
  write {WORK}/{TAG}_$vin
end
.endc
.end
