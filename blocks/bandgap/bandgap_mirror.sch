v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap_mirror: VDD-referenced PMOS mirror (gate pg)} -300 -520 0 0 0.5 0.5 {}
T {M0 diode (W24/L5) sets pg from the output stage's current;
M1, M2, M3: 6 x W8/L20 each, feed Q1 (e1), R1 + Q2 (m), R2 + Q3 (VREF);
M4 (W12/L5): the amplifier's tail current.} -300 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -320 0 1 {name=p1 lab=VDD}
C {devices/ipin.sym} -300 -120 0 0 {name=p2 lab=pg}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -200 0 0 {name=M0 L=5 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 0 -230 0 -260 {}
N 0 -260 0 -320 {}
N 0 -200 30 -200 {}
N 30 -200 30 -260 {}
N 30 -260 0 -260 {}
N -40 -200 -40 -120 {}
N 0 -170 0 -120 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 -200 0 0 {name=M4 L=5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 200 -230 200 -260 {}
N 200 -260 200 -320 {}
N 200 -200 230 -200 {}
N 230 -200 230 -260 {}
N 230 -260 200 -260 {}
N 160 -200 160 -120 {}
N 200 -170 200 40 {}
N 200 40 260 40 {}
C {devices/opin.sym} 260 40 0 0 {name=p3 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -200 0 0 {name=M1 L=20 W=8 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 400 -230 400 -260 {}
N 400 -260 400 -320 {}
N 400 -200 430 -200 {}
N 430 -200 430 -260 {}
N 430 -260 400 -260 {}
N 360 -200 360 -120 {}
N 400 -170 400 40 {}
N 400 40 460 40 {}
C {devices/opin.sym} 460 40 0 0 {name=p4 lab=e1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -200 0 0 {name=M2 L=20 W=8 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 600 -230 600 -260 {}
N 600 -260 600 -320 {}
N 600 -200 630 -200 {}
N 630 -200 630 -260 {}
N 630 -260 600 -260 {}
N 560 -200 560 -120 {}
N 600 -170 600 40 {}
N 600 40 660 40 {}
C {devices/opin.sym} 660 40 0 0 {name=p5 lab=m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -200 0 0 {name=M3 L=20 W=8 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 800 -230 800 -260 {}
N 800 -260 800 -320 {}
N 800 -200 830 -200 {}
N 830 -200 830 -260 {}
N 830 -260 800 -260 {}
N 760 -200 760 -120 {}
N 800 -170 800 40 {}
N 800 40 860 40 {}
C {devices/opin.sym} 860 40 0 0 {name=p6 lab=VREF}
N -300 -320 0 -320 {}
N 0 -320 200 -320 {}
N 200 -320 400 -320 {}
N 400 -320 600 -320 {}
N 600 -320 800 -320 {}
N 800 -320 900 -320 {}
N -300 -120 -40 -120 {}
N -40 -120 0 -120 {}
N 0 -120 160 -120 {}
N 160 -120 360 -120 {}
N 360 -120 560 -120 {}
N 560 -120 760 -120 {}
C {devices/lab_wire.sym} -200 -120 0 0 {name=l7 sig_type=std_logic lab=pg}
