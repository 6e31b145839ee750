v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_pass: pass device and on-chip output capacitor} -460 -300 0 0 0.5 0.5 {}
T {MP: 12 fingers of W=50 L=0.5 (600 um). Gate X from the error amplifier;
the hold-off pulls X to VIN (MP off) until the bias current exists.} -460 390 0 0 0.3 0.3 {}
T {MP_DUM1, MP_DUM2: end dummies of the pass array (W=50 L=0.5),
gate, source, drain and body on VIN: always off.} -460 460 0 0 0.3 0.3 {}
T {CO: 56 x 30x30 um MIM = 101.8 pF,
the whole output capacitance (capless).} 340 390 0 0 0.3 0.3 {}
T {RSN/CSN: damps the output node (RSN res_generic_po W=2.5 L=2,
CSN 84 x 30x30 um); CSN is cap_mim_m3_2 stacked over CO.} 340 460 0 0 0.3 0.3 {}
N -460 -200 -240 -200 {}
N -240 -200 20 -200 {}
N 20 -200 220 -200 {}
N 220 -200 520 -200 {}
N -460 360 380 360 {}
N 380 360 600 360 {}
N 20 -30 20 0 {}
N 20 -200 20 -30 {}
N -460 90 -60 90 {}
N -60 0 -60 90 {}
N -60 0 -20 0 {}
N 20 30 20 120 {}
N 20 120 380 120 {}
N 380 120 600 120 {}
N 600 120 760 120 {}
N 380 120 380 140 {}
N 380 200 380 360 {}
N 600 120 600 150 {}
N 600 210 600 260 {}
N 600 320 600 360 {}
N -240 -30 -240 0 {}
N -240 -200 -240 -60 {}
N -240 -60 -240 -30 {}
N -240 30 -240 50 {}
N -300 50 -240 50 {}
N -300 0 -300 50 {}
N -300 0 -280 0 {}
N -300 -60 -300 0 {}
N -300 -60 -240 -60 {}
N 220 -30 220 0 {}
N 220 -200 220 -60 {}
N 220 -60 220 -30 {}
N 220 30 220 50 {}
N 160 50 220 50 {}
N 160 0 160 50 {}
N 160 0 180 0 {}
N 160 -60 160 0 {}
N 160 -60 220 -60 {}
C {devices/iopin.sym} -460 -200 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -460 360 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP L=0.5 W=50 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/ipin.sym} -460 90 0 0 {name=p3 lab=X}
C {devices/iopin.sym} 760 120 0 0 {name=p4 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 170 0 0 {name=CO model=cap_mim_m3_1 W=30 L=30 MF=56 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -260 0 0 0 {name=MP_DUM1 L=0.5 W=50 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MP_DUM2 L=0.5 W=50 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_generic_po.sym} 600 180 2 0 {name=RSN W=2.5 L=2 model=res_generic_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 290 0 0 {name=CSN model=cap_mim_m3_2 W=30 L=30 MF=84 spiceprefix=X}
C {devices/lab_wire.sym} 600 235 0 0 {name=l5 sig_type=std_logic lab=sn}
