* vthref characterisation bench at one condition (corner, temperature): the bandgap's
* analyses (impar.bandgap) in one deck, because loading the kit library (about 5 s) costs
* more than all of them together.  Sections, each switched by a field (1 runs it):
*   TEMP    VREF from -40 to 125 C at each supply: a 10-us start-up per point, read at
*           39 and 30 us (settled when they agree); no DC analysis (self-biased loops
*           land on false DC solutions now and then, the transient from 0 V never does)
*   SUPPLY  a 10-us start-up to 3.3 V alone (the reference at 59 us), then 1 V/ms down to
*           2.4 V and up to 3.6 V (each instant a DC point): the supply sweep
*   SETTLE  the powered-up state at 3.0 and 3.6 V written whole (every node): the AC
*           bench's .nodeset and the nvt rating row
*   START   10-us ramps to 3.0 and 3.6 V, 150 us
*   SLOW    1-ms ramps to 3.0 and 3.6 V, 1.1 ms
* One supply source, its pwl set per section; after every reset the temperature is set
* again (reset returns ngspice to 27 C).  Every transient has an explicit TMAX (halved
* by tests/test_vthref.py).  Filled by impar.vthref.
{LIB:{CORNER}}
.include {DUT}
* 1 Tohm from every node to ground: keeps the res_xhigh_po model out of false solutions.
.option rshunt=1e12
.param t1=10u v1=3.3 t2=1 v2=3.3 t3=2 v3=3.3 t4=3 v4=3.3
VDD vdd 0 pwl(0 0 {t1} {v1} {t2} {v2} {t3} {v3} {t4} {v4})
XDUT vdd 0 vref vthref
.control
set filetype=ascii
* ---------------------------------------------------------------- TEMP
if {DO_TEMP}
  foreach v {VDDS}
    alterparam t1=10u
    alterparam v1=$v
    alterparam v2=$v
    alterparam v3=$v
    alterparam v4=$v
    reset
    foreach t {TEMPS}
      option temp=$t
      tran 0.2u 40u 0 {TMAX_TEMP} uic
      meas tran vr39 find v(vref) at=39u
      meas tran vr30 find v(vref) at=30u
      meas tran idd find i(VDD) at=39u
      echo "@r sec=temp vdd=$v temp=$t vref=$&vr39 vref_early=$&vr30 idd=$&idd"
    end
  end
end
* ---------------------------------------------------------------- SUPPLY
if {DO_SUPPLY}
  alterparam t1=10u
  alterparam v1=3.3
  alterparam t2=100u
  alterparam v2=3.3
  alterparam t3=1m
  alterparam v3=2.4
  alterparam t4=2.2m
  alterparam v4=3.6
  reset
  option temp={TEMP}
  tran 0.1u 60u 0 {TMAX_START} uic
  meas tran vtran find v(vref) at=59u
  echo "@r sec=supply vtran=$&vtran"
  reset
  option temp={TEMP}
  tran 2u 2.2m 0 {TMAX_SUPPLY} uic
  linearize
  wrdata {WORK}/{TAG}_supply v(vdd) v(vref) i(VDD)
  alterparam t2=1
  alterparam t3=2
  alterparam t4=3
end
* ---------------------------------------------------------------- SETTLE
if {DO_SETTLE}
  foreach v {VDD_LO} {VDD_HI}
    alterparam t1=10u
    alterparam v1=$v
    alterparam v2=$v
    alterparam v3=$v
    alterparam v4=$v
    reset
    option temp={TEMP}
    tran 0.2u 80u 79u {TMAX_SETTLE} uic
    write {WORK}/{TAG}_settle_$v
    let vr = v(vref)[length(time)-1]
    echo "@r sec=settle vdd=$v vref_settled=$&vr"
  end
end
* ---------------------------------------------------------------- START, SLOW
if {DO_START}
  foreach v {VDD_LO} {VDD_HI}
    alterparam t1={TRISE}
    alterparam v1=$v
    alterparam v2=$v
    alterparam v3=$v
    alterparam v4=$v
    reset
    option temp={TEMP}
    tran 0.1u {TSTOP} 0 {TMAX_START} uic
    wrdata {WORK}/{TAG}_start_$v v(vref) v(vdd)
  end
end
if {DO_SLOW}
  foreach v {VDD_LO} {VDD_HI}
    alterparam t1=1m
    alterparam v1=$v
    alterparam v2=$v
    alterparam v3=$v
    alterparam v4=$v
    reset
    option temp={TEMP}
    tran 1u 1.1m 0 {TMAX_SLOW} uic
    wrdata {WORK}/{TAG}_slow_start_$v v(vref) v(vdd)
  end
end
.endc
.end
