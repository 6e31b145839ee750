* vthref hand analysis: sensitivities of the core at one W1, 27 C (see
* vthref_hand_core.spice): VREF against bias current (k), against the stack's drain
* voltage (the composite's DIBL: the top follows VDD), and against a threshold shift
* of M1 or of the nvt stack (gate-series sources; the dose model's first-order term).
* Filled by impar.vthref_hand: CORNER, STACK, W1, L1, IB, VD.
{LIB:{CORNER}}
.param ib={IB} k=1 vd={VD} dv1=0 dv2=0
VD d 0 {vd}
I1 d n1 {ib*k}
VS1 n1 g1 {dv1}
XM1 n1 g1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={W1} L={L1} m=1 mult=1
VS2 n1 g2 {dv2}
{STACK}
I2 vref 0 {ib*k}
.control
foreach k 0.8 1 1.25
  alterparam k=$k
  reset
  * 27 C by design: said after every reset
  option temp=27
  op
  echo "@r what=k x=$k vref=$&v(vref)"
end
alterparam k=1
foreach v 1.5 2.5
  alterparam vd=$v
  reset
  option temp=27
  op
  echo "@r what=vd x=$v vref=$&v(vref) top=$&v(st)"
end
alterparam vd={VD}
foreach v 0 0.01
  alterparam dv1=$v
  reset
  option temp=27
  op
  echo "@r what=dv1 x=$v vref=$&v(vref)"
end
alterparam dv1=0
foreach v 0 0.01
  alterparam dv2=$v
  reset
  option temp=27
  op
  echo "@r what=dv2 x=$v vref=$&v(vref)"
end
.endc
.end
