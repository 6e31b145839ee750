* bandgap loop-gain bench: the block's own feedback loop, opened for AC only at the
* mirror gate pg (impar.bandgap.probe_netlist: the output stage's drain moved to lga,
* a 0-V source from pg to lga and a 0-A source into pg inside the DUT), measured by
* Tian / Middlebrook double injection (tests/cases/ldo_probe.ctl).  The DC loop is not
* broken.  Operating point: .nodeset of every node from the settled start-up
* (bandgap_settle.spice); impar.bandgap checks vref_op against the settled value.
{LIB:{CORNER}}
.include {DUT}
* 1 Tohm from every node to ground (see bandgap_temp.spice).
.option rshunt=1e12
VDD vdd 0 dc {VDD} ac 0
* TRIM[2:0] on VSS: code 000, the untrimmed centre (issue 14)
XDUT vdd 0 vref 0 0 0 bandgap
.include {NODESET}
.control
option temp={TEMP}
op
echo "@r vdd={VDD} vref_op=$&v(vref)"
{PROBE}
.endc
.end
