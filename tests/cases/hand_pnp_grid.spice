* hand analysis: one pnp_05v5 unit's VBE against temperature at four fixed currents
* (ideal bench sources), the table the v3 core model interpolates in ln(I).
{LIB:tt}
XQ1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ3 0 0 e3 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ4 0 0 e4 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
I1 0 e1 0.05u
I2 0 e2 0.2u
I3 0 e3 0.8u
I4 0 e4 3.2u
.control
dc temp -40 125 5
wrdata {WORK}/{TAG}_vbegrid v(e1) v(e2) v(e3) v(e4)
.endc
.end
