* bandgap PSRR bench: small signal on VDD, VREF response, 10 Hz to 10 MHz.
* The AC analysis linearises about a DC solution; it starts from the settled
* start-up state (.nodeset from bandgap_settle.spice), and impar.bandgap checks
* the solution (vref_op) against the settled transient value.
{LIB:{CORNER}}
.include {DUT}
* 1 Tohm from every node to ground (see bandgap_temp.spice).
.option rshunt=1e12
VDD vdd 0 dc {VDD} ac 1
* TRIM[2:0] on VSS: code 000, the untrimmed centre (issue 14)
XDUT vdd 0 vref 0 0 0 bandgap
.include {NODESET}
.control
option temp={TEMP}
op
echo "@r vdd={VDD} vref_op=$&v(vref)"
ac dec 20 10 10meg
meas ac psr1k find vdb(vref) at=1e3
echo "@r vdd={VDD} psrr_1k_db=$&psr1k"
wrdata {WORK}/{TAG}_psrr_{VDD} vdb(vref)
.endc
.end
