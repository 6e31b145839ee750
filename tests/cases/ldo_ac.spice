* LDO small-signal bench (one corner, one supply, one load): loop gain by Tian /
* Middlebrook double injection at two breaks, and PSRR.
*   break "fb":    between the divider tap (fbt) and the error amplifier's input gate
*                  (fbg): the outer regulation loop, with the local current-buffer
*                  loops (VOUT -> compensation capacitors -> cascodes -> pass gate)
*                  closed, as they are in operation;
*   break "drain": between the pass device's drain (pd) and the output node: every
*                  loop of the block opened at once (outer and local loops).
* Both are exact return ratios of different loops; the limit holds on the worse.
* The probe sources carry only AC: the DC loop is not broken.  Operating point:
* .nodeset of every node from the power-up bench at the same corner, supply and load;
* impar.ldo fails loudly if the op's VOUT differs from the power-up's.
{LIB:{CORNER}}
.include {BG}
.include {DUT}
.option rshunt=1e12
{NODESET}
VIN vin 0 dc {VIN} ac 0
VBG vin vbg dc 0
* TRIM[2:0] on VSS: code 000, the untrimmed centre (issue 14)
XBG vbg 0 vref 0 0 0 bandgap
XLDO vin vref vout 0 fbt fbg pd ldo_probe
Vfb fbg fbt dc 0 ac 0
Ifb 0 fbg dc 0 ac 0
Vpd vout pd dc 0 ac 0
Ipd 0 vout dc 0 ac 0
IL vout 0 dc {IL}
.control
option temp={TEMP}
op
let vop = v(vout)
echo "@r vop=$&vop"
{PROBE_FB}
{PROBE_DRAIN}
* PSRR: probe sources silent, 1 V AC on the common supply of bandgap and LDO
alter @VIN[acmag] = 1
ac dec {PTS} 10 100meg
meas ac psrr1k find vdb(vout) at=1e3
echo "@r psrr_1k_db=$&psrr1k"
wrdata {WORK}/{TAG}_psrr vdb(vout)
.endc
.end
