* Kit data for the hand analysis of the foreign bandgap kvref (tests/test_foreign.py):
* its sub-blocks alone, each driven as in the cell, one operating point per temperature
* and supply.  Devices and sizes as in tests/cases/foreign_kvref.spice.
*   pnp W3p40 1x and 8x at 1 uA emitter current: VBE (Is and ideality)
*   the start-up chain (PMOS diode, RS, NMOS diode) from VDD into a node held at each of {VAS} V
*   the bias branch (PMOS diode, RB, NMOS diode, enable switch on)
*   the core resistors R1, R2 and the leak RLK (0.1 V across each)
{LIB:tt}
.option rshunt=1e12
VDD vdd 0 3.3
IQ1 0 e1 1u
XQ1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
IQ8 0 e8 1u
XQ8 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8
XMS1 s1 s1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 m=1 mult=1
XRS s1 s2 0 sky130_fd_pr__res_xhigh_po_0p35 L=294 m=1 mult=1
XMS2 s2 s2 a 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 m=1 mult=1
VA a 0 0.7
XMB nb nb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 m=1 mult=1
XRB nb nbn 0 sky130_fd_pr__res_xhigh_po_0p35 L=323 m=1 mult=1
XMBN nbn nbn ne 0 sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 m=1 mult=1
XMEN ne vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 m=1 mult=1
VR1 r1 0 0.1
XR1 r1 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=1.95 m=1 mult=1
VR2 r2 0 0.1
XR2 r2 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=17.8 m=1 mult=1
VRLK rlk 0 0.1
XRLK rlk 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=2940 m=1 mult=1
.control
foreach t {TEMPS}
  option temp=$t
  foreach v {VDDS}
    alter VDD dc=$v
    foreach va {VAS}
      alter VA dc=$va
      op
      let ichain = i(VA)
      let ibias = -i(VDD) - ichain
      let r1 = -0.1 / i(VR1)
      let r2 = -0.1 / i(VR2)
      let rlk = -0.1 / i(VRLK)
      echo "@r temp=$t vdd=$v va=$va vbe1=$&v(e1) vbe8=$&v(e8) ichain=$&ichain ibias=$&ibias r1=$&r1 r2=$&r2 rlk=$&rlk"
    end
  end
end
.endc
.end
