v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap_start: start-up} -300 -560 0 0 0.5 0.5 {}
T {MS2A-C (W0.42/L20, gates on VSS): a weak pull-up of s from VDD.
While the core is off, s rises and the follower MS1 lifts o1,
which turns the output stage and the mirror on.  Once the amplifier runs,
nd turns MS3 on: s is held low and MS1 is off (it cannot inject).} -300 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -380 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 300 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -250 0 0 {name=MS2A L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -150 0 0 {name=MS2B L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -50 0 0 {name=MS2C L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 0 -280 0 -380 {}
N 0 -220 0 -180 {}
C {devices/lab_wire.sym} 0 -200 0 0 {name=l3 sig_type=std_logic lab=s1}
N 0 -120 0 -80 {}
C {devices/lab_wire.sym} 0 -100 0 0 {name=l4 sig_type=std_logic lab=s2}
N 0 -250 40 -250 {}
C {devices/lab_pin.sym} 40 -250 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 0 -150 40 -150 {}
C {devices/lab_pin.sym} 40 -150 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 0 -50 40 -50 {}
C {devices/lab_pin.sym} 40 -50 0 1 {name=l7 sig_type=std_logic lab=VDD}
N -40 -250 -100 -250 {}
N -40 -150 -100 -150 {}
N -40 -50 -100 -50 {}
N -100 -250 -100 -150 {}
N -100 -150 -100 -50 {}
N -100 -50 -100 300 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 20 100 0 1 {name=MS3 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 0 -20 0 0 {}
N 0 0 0 70 {}
C {devices/lab_wire.sym} 0 40 0 0 {name=l8 sig_type=std_logic lab=s}
N 0 100 -40 100 {}
C {devices/lab_pin.sym} -40 100 0 0 {name=l9 sig_type=std_logic lab=VSS}
N 0 130 0 300 {}
N 40 100 300 100 {}
C {devices/ipin.sym} 300 100 0 1 {name=p10 lab=nd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 -100 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 0 0 120 0 {}
N 120 0 120 -100 {}
N 120 -100 160 -100 {}
N 200 -130 200 -380 {}
N 200 -100 240 -100 {}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 200 -70 200 -20 {}
N 200 -20 300 -20 {}
C {devices/opin.sym} 300 -20 0 0 {name=p12 lab=o1}
N -300 -380 0 -380 {}
N 0 -380 200 -380 {}
N 200 -380 300 -380 {}
N -300 300 -100 300 {}
N -100 300 0 300 {}
N 0 300 300 300 {}
