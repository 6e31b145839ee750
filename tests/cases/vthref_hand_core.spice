* vthref hand analysis: the reference core with ideal bias currents.
*   M1    g5v0d10v5 diode, W1/L1, carries I
*   M2    the nvt stack (N devices, L 0.9, gates on n1) under an nvt cascode (L 0.5)
*   VREF = v(n1) - VGS(M2 stack) at I
* I = IB*k: k = 1 is the library's flat res_xhigh_po (I = VREF/R constant over T),
* k = R(27)/R(T) the intended tempco (kit model card tc1, tc2 about 25 C).
* KR scales the current as a resistor corner would (R -15 %: KR = 1/0.85).
* DV1 and DV2 are gate-series sources (a threshold shift of M1 or of the nvt stack).
* Filled by impar.vthref_hand: CORNER, STACK, W1S, L1, IB, KR, TEMPS, VD.
{LIB:{CORNER}}
.param w1=1 ib={IB} k=1 kr={KR} vd={VD} dv1=0 dv2=0
VD d 0 {vd}
I1 d n1 {ib*k*kr}
VS1 n1 g1 {dv1}
XM1 n1 g1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w1} L={L1} m=1 mult=1
VS2 n1 g2 {dv2}
{STACK}
I2 vref 0 {ib*k*kr}
.control
let tc1 = -2.47e-3
let tc2 = 2.7e-6
let r27 = 1 + tc1*2 + tc2*4
foreach w1 {W1S}
  alterparam w1=$w1
  foreach t {TEMPS}
    alterparam k=1
    reset
    * reset returns ngspice to 27 C: the temperature is set after every reset
    option temp=$t
    op
    echo "@r w1=$w1 t=$t model=lib vref=$&v(vref) n1=$&v(n1) top=$&v(st)"
    let dt = $t - 25
    let kk = r27 / (1 + tc1*dt + tc2*dt*dt)
    alterparam k=$&kk
    reset
    option temp=$t
    op
    echo "@r w1=$w1 t=$t model=rtc vref=$&v(vref) n1=$&v(n1) top=$&v(st)"
  end
end
.endc
.end
