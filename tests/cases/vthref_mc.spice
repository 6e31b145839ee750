* vthref Monte Carlo bench: one library load, samples by setseed + reset (sample N is
* seed N).  Each sample powers up on a 10-us ramp and reports VREF at TSTOP and TEARLY
* (settled when they agree).  Point A (VDD_A, TEMP_A) gives the sigma, point B (VDD_B,
* TEMP_B) the low-voltage yield; DO_A / DO_B switch them (1 runs).
* Filled by impar.vthref: CORNER, DUT, DO_A, VDD_A, TEMP_A, DO_B, VDD_B, TEMP_B, SEED0,
* SEED1, TSTOP, TEARLY, TMAX.
{LIB:{CORNER}}
.include {DUT}
.option rshunt=1e12
.param vfin=3.3
VDD vdd 0 pwl(0 0 10u {vfin})
XDUT vdd 0 vref vthref
.control
if {DO_A}
  alterparam vfin={VDD_A}
  let s = {SEED0}
  while s <= {SEED1}
    setseed $&s
    reset
    * reset returns ngspice to 27 C: the temperature is set after every reset
    option temp={TEMP_A}
    tran 0.2u {TSTOP} 0 {TMAX} uic
    let vend = v(vref)[length(v(vref))-1]
    meas tran vmid find v(vref) at={TEARLY}
    let idd = i(VDD)[length(time)-1]
    echo "@r point=a seed=$&s vref=$&vend vref_prev=$&vmid idd=$&idd"
    let s = s + 1
  end
end
if {DO_B}
  alterparam vfin={VDD_B}
  let s = {SEED0}
  while s <= {SEED1}
    setseed $&s
    reset
    option temp={TEMP_B}
    tran 0.2u {TSTOP} 0 {TMAX} uic
    let vend = v(vref)[length(v(vref))-1]
    meas tran vmid find v(vref) at={TEARLY}
    let idd = i(VDD)[length(time)-1]
    echo "@r point=b seed=$&s vref=$&vend vref_prev=$&vmid idd=$&idd"
    let s = s + 1
  end
end
.endc
.end
