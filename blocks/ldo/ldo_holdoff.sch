v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_holdoff: pass gate held at VIN until the bias current exists} -300 -420 0 0 0.5 0.5 {}
T {MSW (4 x 8/4) copies the bias current (gate pb). At power-up it carries
none: RSW keeps m at VSS, MXU is on and ties the pass gate X to VIN.
Once the bias runs, MSW lifts m to VIN, MXU turns off and the error
amplifier takes over X.} -300 280 0 0 0.3 0.3 {}
T {RSW[7:0]: 8 units res_xhigh_po_0p35
L=105 in series, m -> VSS
(bus labels chain them)} 170 20 0 0 0.3 0.3 {}
T {Start-up: until the bias current exists, m is low: MXU holds the pass gate at VIN,
MSS (in ldo_bias, gate hb = not m, from MHP/MHN) holds the soft-start node vrf at 0
and MSR (gate m) disconnects VREF; at release vrf ramps from 0 and VOUT follows.
MHF (gate hb) latches the release: once hb falls it holds m at VIN, so the
hold-off has no half-released state (MSR and MSS both partly on would load
VREF with RS1 + RS2 and starve the bias: seen at ff -40 C, 5.5 V).} -300 370 0 0 0.3 0.3 {}
N -300 -300 20 -300 {}
N 20 -300 260 -300 {}
N 260 -300 420 -300 {}
N 420 -300 600 -300 {}
N 600 -300 780 -300 {}
N -300 240 420 240 {}
N 420 240 600 240 {}
N 600 240 780 240 {}
N 20 -230 20 -200 {}
N 20 -300 20 -230 {}
N -300 -200 -20 -200 {}
N 20 -170 20 -100 {}
N 20 -100 140 -100 {}
N 140 -100 220 -100 {}
N 260 -130 260 -100 {}
N 260 -300 260 -130 {}
N 260 -70 260 -30 {}
N 260 -30 420 -30 {}
N 140 -100 140 160 {}
N 140 160 520 160 {}
N 520 160 780 160 {}
N 520 160 520 -40 {}
N 520 -40 520 -160 {}
N 520 -160 560 -160 {}
N 520 -40 560 -40 {}
N 600 -300 600 -190 {}
N 600 -190 600 -160 {}
N 600 -130 600 -100 {}
N 600 -100 600 -70 {}
N 600 -100 780 -100 {}
N 600 -40 600 -10 {}
N 600 -10 600 240 {}
N 780 -300 900 -300 {}
N 900 -300 900 -230 {}
N 900 -230 900 -200 {}
N 780 -100 820 -100 {}
N 820 -100 820 -200 {}
N 820 -200 860 -200 {}
N 900 -170 900 160 {}
N 780 160 900 160 {}
C {devices/iopin.sym} -300 -300 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -300 240 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -200 0 0 {name=p3 lab=pb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MSW L=4 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_wire.sym} 80 -100 0 0 {name=l4 sig_type=std_logic lab=m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -100 0 0 {name=MXU L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/opin.sym} 420 -30 0 0 {name=p5 lab=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 20 40 0 0 {name=RSW[7:0] L=105 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 10 0 0 {name=l6 sig_type=std_logic lab=m,rw[6:0]}
C {devices/lab_pin.sym} 20 70 0 0 {name=l7 sig_type=std_logic lab=rw[6:0],VSS}
C {devices/lab_pin.sym} 0 40 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -160 0 0 {name=MHP L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -200 0 0 {name=MHF L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 -40 0 0 {name=MHN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/opin.sym} 780 -100 0 0 {name=p9 lab=hb}
C {devices/opin.sym} 780 160 0 0 {name=p10 lab=m}
