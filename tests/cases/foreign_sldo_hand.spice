* Kit data for the hand analysis of the foreign LDO sldo (tests/test_foreign_ldo.py):
* its bias branch alone (RB from the supply into the NMOS diode MNB, W 2 / L 2), the
* diode voltage at each supply, and the divider's two resistors at 1 V.
{LIB:tt}
.option rshunt=1e12
VS vs 0 3.3
XRB vs nb 0 sky130_fd_pr__res_xhigh_po_0p35 L=147 m=1 mult=1
XMNB nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 m=1 mult=1
V1 r1 0 1
XR1 r1 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=190 m=1 mult=1
V2 r2 0 1
XR2 r2 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=400 m=1 mult=1
.control
option temp=27
foreach v 2.5 3.3 5.5
  alter VS dc=$v
  op
  echo "@r vin=$v vnb=$&v(nb) irb=$&i(VS) ir1=$&i(V1) ir2=$&i(V2)"
end
.endc
.end
