* vthref PSRR bench: small signal on VDD, VREF's response, 10 Hz to 10 MHz, linearised
* about the settled 3.0-V start-up state (.nodeset from the SETTLE section of
* vthref_char.spice), then at 3.6 V from that solution; impar.vthref checks each
* operating point (vref_op) against the settled value.
* Filled by impar.vthref: CORNER, DUT, TEMP, VDD_LO, VDD_HI, TAG, NODESET.
{LIB:{CORNER}}
.include {DUT}
.option rshunt=1e12
VDD vdd 0 dc {VDD_LO} ac 1
XDUT vdd 0 vref vthref
.include {NODESET}
.control
option temp={TEMP}
foreach v {VDD_LO} {VDD_HI}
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
