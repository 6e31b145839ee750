v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_ea: error amplifier, NMOS pair into a folded cascode, output X = pass gate} -100 -560 0 0 0.5 0.5 {}
T {MA1 (FB) and MA2 (vrf): 2 x W40/L4 each on the tail MT (6 x W4/L4).
MA_DUM1, MA_DUM2: dummies of the pair (W40/L4), all terminals on VSS.} -100 470 0 0 0.3 0.3 {}
T {Symmetric folded cascode: both branches alike:
MP3, MP4: 17 x W32/L16;  MPC3, MPC4: 12 x W8/L1;
MNC5, MNC6: 12 x W8/L2;  MN5, MN6: 12 x W4/L16.
MN5 is a diode through the cascode MNC5 (gate d3).} 620 470 0 0 0.3 0.3 {}
T {s4, s6: low-impedance cascode sources.
CCP (s4) and CCN (s6) from VOUT inject here,
CM from VOUT on X itself (top sheet).} 1000 -500 0 0 0.3 0.3 {}
N -100 -420 900 -420 {}
N 900 -420 1200 -420 {}
N 1200 -420 1450 -420 {}
N -100 420 60 420 {}
N 60 420 350 420 {}
N 350 420 640 420 {}
N 640 420 900 420 {}
N 900 420 1200 420 {}
N 1200 420 1450 420 {}
N 900 -330 900 -300 {}
N 900 -420 900 -330 {}
N 1200 -330 1200 -300 {}
N 1200 -420 1200 -330 {}
N 940 -300 1050 -300 {}
N 1050 -300 1160 -300 {}
N 1000 -360 1050 -360 {}
N 1050 -360 1050 -300 {}
N 900 -270 900 -240 {}
N 900 -240 900 -160 {}
N 1200 -270 1200 -200 {}
N 1200 -200 1200 -160 {}
N 940 -130 1050 -130 {}
N 1050 -130 1160 -130 {}
N 1000 -180 1050 -180 {}
N 1050 -180 1050 -130 {}
N 760 -130 900 -130 {}
N 1200 -130 1340 -130 {}
N 900 -100 900 -45 {}
N 900 -45 900 10 {}
N 1200 -100 1200 -45 {}
N 1200 -45 1200 10 {}
N 940 40 1150 40 {}
N 1150 40 1160 40 {}
N 1130 -10 1150 -10 {}
N 1150 -10 1150 40 {}
N 760 40 900 40 {}
N 1200 40 1340 40 {}
N 900 200 900 230 {}
N 900 230 900 420 {}
N 1200 200 1200 230 {}
N 1200 230 1200 420 {}
N 900 70 900 120 {}
N 900 120 900 170 {}
N 1200 70 1200 120 {}
N 1200 120 1200 170 {}
N 940 200 1000 200 {}
N 1000 200 1160 200 {}
N 900 -45 1000 -45 {}
N 1000 -45 1000 200 {}
N 1200 -200 1450 -200 {}
N 1200 -45 1450 -45 {}
N 1200 120 1450 120 {}
N 200 230 350 230 {}
N 350 230 500 230 {}
N 350 180 350 230 {}
N 200 -240 200 200 {}
N 200 -240 900 -240 {}
N 500 -200 500 200 {}
N 500 -200 1200 -200 {}
N -100 150 140 150 {}
N 140 150 140 230 {}
N 140 230 160 230 {}
N 560 120 560 230 {}
N 540 230 560 230 {}
N 200 260 200 290 {}
N 200 290 350 290 {}
N 350 290 500 290 {}
N 500 260 500 290 {}
N 350 340 350 370 {}
N 350 290 350 310 {}
N 350 370 350 420 {}
N 200 340 310 340 {}
N 60 230 60 260 {}
N 60 260 60 280 {}
N 60 280 60 420 {}
N 60 180 60 200 {}
N 60 180 120 180 {}
N 120 180 120 230 {}
N 100 230 120 230 {}
N 120 230 120 280 {}
N 60 280 120 280 {}
N 640 230 640 260 {}
N 640 260 640 280 {}
N 640 280 640 420 {}
N 640 180 640 200 {}
N 580 180 640 180 {}
N 580 180 580 230 {}
N 580 230 600 230 {}
N 580 230 580 280 {}
N 580 280 640 280 {}
C {devices/iopin.sym} -100 -420 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -100 420 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -300 0 1 {name=MP3 L=16 W=32 nf=1 mult=17 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 -300 0 0 {name=MP4 L=16 W=32 nf=1 mult=17 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/ipin.sym} 1000 -360 0 0 {name=p3 lab=pb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -130 0 1 {name=MPC3 L=1 W=8 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 -130 0 0 {name=MPC4 L=1 W=8 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/ipin.sym} 1000 -180 0 0 {name=p4 lab=vcp}
C {devices/lab_pin.sym} 760 -130 0 0 {name=l5 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1340 -130 0 1 {name=l6 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 40 0 1 {name=MNC5 L=2 W=8 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 40 0 0 {name=MNC6 L=2 W=8 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/ipin.sym} 1130 -10 0 0 {name=p7 lab=vcn}
C {devices/lab_pin.sym} 760 40 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 40 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 200 0 1 {name=MN5 L=16 W=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 200 0 0 {name=MN6 L=16 W=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_wire.sym} 960 -45 0 0 {name=l10 sig_type=std_logic lab=d3}
C {devices/iopin.sym} 1450 -200 0 0 {name=p11 lab=s4}
C {devices/opin.sym} 1450 -45 0 0 {name=p12 lab=X}
C {devices/iopin.sym} 1450 120 0 0 {name=p13 lab=s6}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 230 0 0 {name=MA1 L=4 W=40 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 230 0 1 {name=MA2 L=4 W=40 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 350 180 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 860 -240 0 0 {name=l15 sig_type=std_logic lab=s3}
C {devices/lab_wire.sym} 900 120 0 0 {name=l16 sig_type=std_logic lab=s5}
C {devices/ipin.sym} -100 150 0 0 {name=p17 lab=FB}
C {devices/ipin.sym} 560 120 0 0 {name=p18 lab=vrf}
C {devices/lab_wire.sym} 300 290 0 0 {name=l19 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 330 340 0 0 {name=MT L=4 W=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/ipin.sym} 200 340 0 0 {name=p20 lab=nbias}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 230 0 1 {name=MA_DUM1 L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 230 0 0 {name=MA_DUM2 L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
