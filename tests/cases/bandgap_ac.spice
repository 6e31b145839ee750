* bandgap PSRR bench: small signal on VDD, VREF response, 10 Hz to 10 MHz.
* The AC analysis linearises about a DC solution; impar.bandgap checks that
* solution (printed as vref_op) against the settled transient value.
{LIB:{CORNER}}
.include {DUT}
* 1 Tohm from every node to ground: keeps the res_xhigh_po model out of false
* DC solutions (seen: +-4e15 V on a resistor chain at VDD = 0); 1 pA at 1 V.
.option rshunt=1e12
VDD vdd 0 dc 3.3 ac 1
XDUT vdd 0 vref bandgap
.control
option temp={TEMP}
foreach v {VDDS}
  alter VDD dc=$v
  op
  echo "@r vdd=$v vref_op=$&v(vref)"
  ac dec 20 10 10meg
  meas ac psr1k find vdb(vref) at=1e3
  echo "@r vdd=$v psrr_1k_db=$&psr1k"
  wrdata {WORK}/{TAG}_psrr_$v vdb(vref)
end
.endc
.end
