* hand analysis: resistance of one kit resistor unit of each length, at each temperature (tt).
{LIB:tt}
.param l=1
I1 0 a 1u
XR a 0 0 sky130_fd_pr__{MODEL} L={l} mult=1 m=1
.control
foreach len {LS}
  alterparam l=$len
  reset
  foreach t {TEMPS}
    * reset returns ngspice to 27 C: the temperature is set at every point
    option temp=$t
    op
    let r = v(a) / 1e-6
    echo "@r l=$len t=$t r=$&r"
  end
end
.endc
.end
