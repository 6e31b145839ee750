* Verilog-A model of the bandgap (OpenVAF -> OSDI) at the points the fit is
* checked on: each temperature and supply, VREF after a 10-us start-up ramp.
.param vfin=3.3
VDD vdd 0 pwl(0 0 10u {vfin})
* TRIM[2:0] (issue 14): bits of the code as CMOS levels of VDD (ideal sources, bench only)
Et2 t2 0 vdd 0 {B2}
Et1 t1 0 vdd 0 {B1}
Et0 t0 0 vdd 0 {B0}
NBG vdd 0 vref t2 t1 t0 bgfit
{MODEL}
.control
pre_osdi {OSDI}
foreach v {VDDS}
  alterparam vfin=$v
  reset
  foreach t {TEMPS}
    * reset returns ngspice to 27 C: the temperature is set at every point
    option temp=$t
    tran 0.5u 60u 0 {TMAX}
    meas tran vr find v(vref) at=59u
    meas tran ii find i(VDD) at=59u
    echo "@r vdd=$v temp=$t vref=$&vr idd=$&ii"
  end
end
.endc
.end
