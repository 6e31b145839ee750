* kvref: a small foreign bandgap for the characterisation test of issue 10 (part 2).
* Not this project's design: drawn for the test from kit devices only, weak on purpose.
*
* Core (Kuijk type, resistor-loaded): the error amplifier's output drives VBG; equal R2 from
* VBG to A (Q1, 1x) and to B (R1 then Q2, 8x); the amplifier holds A = B, so
*   VBG = VBE1 + (R2/R1) * dVBE, with dVBE = (kT/q) ln 8 at equal branch currents.
* Amplifier: PMOS pair (input common mode at VBE), NMOS mirror load, NMOS gain stage into a
* PMOS mirror 1:4 that sources VBG; its bias is a PMOS diode, RB and an NMOS diode, gated by EN.
* Weaknesses (deliberate, for the test):
*   RLK, 20 Mohm from AVDD into B: holds the zero-current state (B above A) and makes the
*       line regulation poor (a supply-dependent current into one branch only);
*   start-up is only a PMOS diode + RS + NMOS diode chain from AVDD into A, always on: its
*       two thresholds leave it in weak inversion at 2.5 V, too weak when cold, so the
*       circuit does not start at 2.5 V at -40 C; at 5.5 V it adds its own line error.
* Pin order and names differ from the project's bandgap: GND VBG AVDD EN.
.subckt kvref GND VBG AVDD EN
* bias
XMB nb nb AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 m=1 mult=1
XRB nb nbn GND sky130_fd_pr__res_xhigh_po_0p35 L=323 m=1 mult=1
XMBN nbn nbn ne GND sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 m=1 mult=1
XMEN ne EN GND GND sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 m=1 mult=1
* error amplifier: PMOS pair, NMOS mirror (diode on the A side), output o1
XMT tail nb AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 m=2 mult=2
XM1 d1 A tail AVDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 m=1 mult=1
XM2 o1 B tail AVDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 m=1 mult=1
XM3 d1 d1 GND GND sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 m=1 mult=1
XM4 o1 d1 GND GND sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 m=1 mult=1
* dominant pole at o1 (about 1.8 pF)
XCC o1 GND sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1 mult=1
* gain stage and the PMOS mirror (1:4, long channels for 5.5 V) that sources VBG
XM5 n5 o1 GND GND sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 m=1 mult=1
XM6 n5 n5 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=1 mult=1
XM7 VBG n5 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 m=4 mult=4
* core: R2 = 121 kohm (L 17.8), R1 = 13.5 kohm (L 1.95), xhigh_po 0p35
XR2A VBG A GND sky130_fd_pr__res_xhigh_po_0p35 L=17.8 m=1 mult=1
XQ1 GND GND A sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XR2B VBG B GND sky130_fd_pr__res_xhigh_po_0p35 L=17.8 m=1 mult=1
XR1 B C GND sky130_fd_pr__res_xhigh_po_0p35 L=1.95 m=1 mult=1
XQ2 GND GND C sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8
* weak points: leak into B (20 Mohm), start-up chain into A (RS 2 Mohm)
XRLK AVDD B GND sky130_fd_pr__res_xhigh_po_0p35 L=2940 m=1 mult=1
XMS1 s1 s1 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 m=1 mult=1
XRS s1 s2 GND sky130_fd_pr__res_xhigh_po_0p35 L=294 m=1 mult=1
XMS2 s2 s2 A GND sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 m=1 mult=1
.ends kvref
