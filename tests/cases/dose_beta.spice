* Current gain of the bandgap's PNP (one W3p40 unit, base and collector at 0 V as in
* the block) at {IE} emitter current: converts the thesis's "base current x k"
* statement into the excess-current level of impar.dose's PNP model.
* Filled by impar.dose: CORNER, TEMP, IE.
{LIB:{CORNER}}
IE 0 e {IE}
VB b 0 0
VC c 0 0
XQ c b e sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
.control
option temp={TEMP}
op
let ib = i(VB)
let ic = i(VC)
let ve = v(e)
echo "@r ib=$&ib ic=$&ic vbe=$&ve"
.endc
.end
