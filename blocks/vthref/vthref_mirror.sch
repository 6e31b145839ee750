v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vthref_mirror: PMOS mirror, MP1 diode on pg, MP2 returns the current into n1} -900 -760 0 0 0.5 0.5 {}
T {MP1, MP2: pfet_g5v0d10v5 W 4 L 16 (matched pair, dummies MPD0/MPD1 at the row ends)} -900 260 0 0 0.3 0.3 {}
N -900 -300 -420 -300 {}
N -420 -300 -170 -300 {}
N -170 -300 -120 -300 {}
N -120 -300 120 -300 {}
N 120 -300 170 -300 {}
N 170 -300 420 -300 {}
N -120 -300 -120 -180 {}
N 120 -300 120 -180 {}
N -120 -150 -170 -150 {}
N -170 -150 -170 -300 {}
N 120 -150 170 -150 {}
N 170 -150 170 -300 {}
N -80 -150 0 -150 {}
N 0 -150 80 -150 {}
N 0 -150 0 -60 {}
N 0 -60 -120 -60 {}
N -120 -120 -120 -60 {}
N -120 -60 -120 100 {}
N 120 -120 120 100 {}
N -420 -300 -420 -210 {}
N -420 -210 -420 -180 {}
N -420 -180 -420 -150 {}
N -420 -150 -420 -120 {}
N -380 -150 -380 -210 {}
N -380 -210 -420 -210 {}
N 420 -300 420 -210 {}
N 420 -210 420 -180 {}
N 420 -180 420 -150 {}
N 420 -150 420 -120 {}
N 380 -150 380 -210 {}
N 380 -210 420 -210 {}
C {devices/iopin.sym} -900 -300 0 1 {name=p_VDD lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -150 0 1 {name=MP1 L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -150 0 0 {name=MP2 L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -150 0 1 {name=MPD0 L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -150 0 0 {name=MPD1 L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/iopin.sym} -120 100 0 0 {name=p_pg lab=pg}
C {devices/iopin.sym} 120 100 0 0 {name=p_n1 lab=n1}
