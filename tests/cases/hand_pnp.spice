* hand analysis: pnp_05v5 VBE against temperature, 1x and 8x at equal total
* current, both biased by an ideal PTAT current (bench source) of I0 at 27 C.
{LIB:tt}
.param i0={I0} n={N}
XQ1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m={N} mult={N}
B1 0 e1 I=i0*(temper+273.15)/300.15
B2 0 e2 I=i0*(temper+273.15)/300.15
* constant-current pair for the slope at fixed current
XQ3 0 0 e3 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
I3 0 e3 {I0}
.control
dc temp -40 125 5
wrdata {WORK}/{TAG}_vbe v(e1) v(e2) v(e3)
.endc
.end
