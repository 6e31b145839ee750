* LDO small-signal bench (one corner, one load): loop gain by a Tian / Middlebrook
* double-injection probe at the pass device's drain, and PSRR.
* The probe does not break the DC loop: Vi is a 0-V source between the pass drain (a)
* and the output node (b), Ii a 0-A source into b; both carry only AC.  Every loop of
* the block (divider -> error amplifier, and the compensation path through CF/CF2)
* closes through the pass device, so the break at its drain sees all of them.
* Operating point: .nodeset of every node from the power-up transient at the same
* supply and load (ldo_tran.spice); a DC solve alone lands on false solutions with
* this kit.  The op's VOUT is printed and impar.ldo fails loudly if it differs from
* the transient's.
{LIB:{CORNER}}
.include {BG}
.include {DUT}
.option rshunt=1e12
{NODESET}
VIN vin 0 dc {VIN} ac 0
VBG vin vbg dc 0
XBG vbg 0 vref bandgap
XLDO vin vref b 0 a ldo_probe
Vi b a dc 0 ac 1
Ii 0 b dc 0 ac 0
IL b 0 dc {IL}
.control
option temp={TEMP}
{PROBE}
* PSRR: probe sources silent, 1 V AC on the common supply of bandgap and LDO
alter @Ii[acmag] = 0
alter @VIN[acmag] = 1
ac dec {PTS} 10 100meg
meas ac psrr1k find vdb(b) at=1e3
echo "@r psrr_1k_db=$&psrr1k"
wrdata {WORK}/{TAG}_psrr vdb(b)
.endc
.end
