* hand analysis: resistance of one kit resistor unit of each length (tt, 27 C).
{LIB:tt}
.param l=1
I1 0 a 1u
XR a 0 0 sky130_fd_pr__{MODEL} L={l} mult=1 m=1
.control
foreach len {LS}
  alterparam l=$len
  reset
  * reset returns ngspice to 27 C; this bench is at 27 C by design: say so
  option temp=27
  op
  let r = v(a) / 1e-6
  echo "@r l=$len r=$&r"
end
.endc
.end
