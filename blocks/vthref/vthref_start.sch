v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vthref_start: start-up (pull-up chain, injection MS1, release MS2)} -900 -760 0 0 0.5 0.5 {}
T {MC0..MC3: pfet_g5v0d10v5 W 0.42 L 20, gates on VSS:
a weak pull-up of su (0.2-0.7 uA).
MS1: while n1 is low, su is high: MS1 drives VDD into n1.
MS2: once n1 runs (about 0.9 V), MS2 holds su low,
MS1's VGS = -n1: no injection in the running state.} -900 560 0 0 0.3 0.3 {}
N -900 -600 -80 -600 {}
N -80 -600 -20 -600 {}
N -20 -600 120 -600 {}
N 120 -600 300 -600 {}
N -900 520 -180 520 {}
N -180 520 120 520 {}
N 120 520 160 520 {}
N 160 520 300 520 {}
N -80 -600 -80 -510 {}
N -120 -480 -180 -480 {}
N -80 -480 -20 -480 {}
N -80 -450 -80 -380 {}
N -120 -350 -180 -350 {}
N -80 -350 -20 -350 {}
N -80 -320 -80 -250 {}
N -120 -220 -180 -220 {}
N -80 -220 -20 -220 {}
N -80 -190 -80 -120 {}
N -120 -90 -180 -90 {}
N -80 -90 -20 -90 {}
N -20 -480 -20 -350 {}
N -20 -350 -20 -220 {}
N -20 -220 -20 -90 {}
N -20 -480 -20 -600 {}
N -180 -480 -180 -350 {}
N -180 -350 -180 -220 {}
N -180 -220 -180 -90 {}
N -180 -90 -180 520 {}
N -80 -60 -80 0 {}
N -80 0 -80 100 {}
N -80 100 -80 200 {}
N -80 200 100 200 {}
N 100 200 100 150 {}
N -80 0 200 0 {}
N 200 0 200 -100 {}
N 200 -100 280 -100 {}
N 300 -600 320 -600 {}
N 320 -600 320 -130 {}
N 320 -70 320 100 {}
N 320 100 500 100 {}
N 500 100 700 100 {}
N 320 -100 360 -100 {}
N 360 -100 360 520 {}
N 360 520 300 520 {}
N 100 150 120 150 {}
N 120 150 120 270 {}
N 80 300 60 300 {}
N 60 300 60 400 {}
N 60 400 500 400 {}
N 500 400 500 100 {}
N 120 330 120 520 {}
N 120 300 160 300 {}
N 160 300 160 520 {}
C {devices/iopin.sym} -900 -600 0 1 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -900 520 0 1 {name=p_VSS lab=VSS}
C {devices/iopin.sym} 700 100 0 0 {name=p_n1 lab=n1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -480 0 0 {name=MC0 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -350 0 0 {name=MC1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -220 0 0 {name=MC2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -90 0 0 {name=MC3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_wire.sym} -80 80 0 0 {name=l_su_-80_80 sig_type=std_logic lab=su}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -100 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 300 0 0 {name=MS2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
