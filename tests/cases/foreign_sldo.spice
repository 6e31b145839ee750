* sldo: a small foreign LDO for the characterisation test of issue 10 (part 2, the LDO side).
* Not this project's design: drawn for the test from kit devices only, weak on purpose.
*
* PMOS pass device MP (W 400 / L 0.5) from AVDD to VO; 100 pF of cap_mim_m3_1 on VO.
* Error amplifier: one 5-transistor stage, NMOS pair (VREFIN on MA1, the divider tap EFB
* on MA2), PMOS mirror with its diode on the EFB side, output G on the pass gate; a
* Miller capacitor CC from G to VO.  Divider: R1 (VO-EFB) and R2 (EFB-AGND) of
* res_xhigh_po_1p41 units, VO = VREFIN * (1 + R1/R2), R1/R2 about 0.475.
* Bias: the tail is mirrored (1:2) from RB, a resistor from AVDD into an NMOS diode, so
* the tail current follows the supply (about (AVDD - VGS) / RB).
* Weaknesses (deliberate, for the test):
*   one gain stage with short channels (L 0.5): low loop gain, so load regulation is
*       poor (several mV/mA) and VOUT drops with load;
*   no start-up hold and no soft start: the pass gate floats low while the bias comes up
*       with the supply, so VOUT follows AVDD at power-up and overshoots;
*   supply-dependent bias: line regulation and PSRR are poor.
* Pins differ from the project's LDO in names and order: AGND VO AVDD VREFIN EN; the
* feedback net is EFB (the probe needs --fb EFB).
.subckt sldo AGND VO AVDD VREFIN EN
* bias: RB 1 Mohm from AVDD into MNB, gated by EN
XRB AVDD nb AGND sky130_fd_pr__res_xhigh_po_0p35 L=147 m=1 mult=1
XMNB nb nb ne AGND sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 m=1 mult=1
XMEN ne EN AGND AGND sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 m=1 mult=1
XMT tail nb AGND AGND sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 m=2 mult=2
* error amplifier
XMA1 G VREFIN tail AGND sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 m=1 mult=1
XMA2 dl EFB tail AGND sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 m=1 mult=1
XML2 dl dl AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 m=1 mult=1
XML1 G dl AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 m=1 mult=1
XCC G VO sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=2 mult=2
* pass device and output capacitor
XMP VO G AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 m=8 mult=8
XCO VO AGND sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=54 mult=54
* divider: one unit each of 1p41 (about 280 and 590 kohm)
XR1 VO EFB AGND sky130_fd_pr__res_xhigh_po_1p41 L=190 m=1 mult=1
XR2 EFB AGND AGND sky130_fd_pr__res_xhigh_po_1p41 L=400 m=1 mult=1
.ends sldo
