v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_bias: soft start and bias generator} -760 -440 0 0 0.5 0.5 {}
T {Soft start: RS1 + RS2 (2 x 0p35 L=100, 1.4 MOhm)
with CS (3 x 20x20 MIM, 2.4 pF): vrf follows VREF
with tau ~ 3 us, so VOUT ramps up without overshoot.} -760 360 0 0 0.3 0.3 {}
T {MB0 follows vrf: I = (vrf - Vgs) / RB ~ 1 uA.
MB1 mirrors it on pb to MB2, MB4 and the PMOS
sources of the amplifier and the hold-off.} -220 360 0 0 0.3 0.3 {}
T {nbias (MB3): NMOS tail bias.
vcp (MB7, W=1) and vcn (MB5, W=1):
cascode gate biases of the amplifier.} 380 360 0 0 0.3 0.3 {}
N -760 -320 -200 -320 {}
N -200 -320 100 -320 {}
N 100 -320 300 -320 {}
N 300 -320 600 -320 {}
N 600 -320 820 -320 {}
N -760 320 -660 320 {}
N -660 320 -480 320 {}
N -480 320 -240 320 {}
N -240 320 -200 320 {}
N -200 320 -50 320 {}
N -50 320 100 320 {}
N 100 320 300 320 {}
N 300 320 600 320 {}
N 600 320 820 320 {}
N -760 -160 -600 -160 {}
N -600 -160 -600 -130 {}
N -600 -70 -600 -30 {}
N -660 -100 -620 -100 {}
N -660 -100 -660 0 {}
N -660 0 -620 0 {}
N -660 0 -660 320 {}
N -600 30 -600 100 {}
N -600 100 -480 100 {}
N -480 100 -380 100 {}
N -480 100 -480 140 {}
N -480 200 -480 320 {}
N -380 100 -380 240 {}
N -380 240 -360 240 {}
N -380 100 -240 100 {}
N -200 100 -50 100 {}
N -50 100 -50 320 {}
N -200 130 -200 170 {}
N -200 230 -200 320 {}
N -240 200 -220 200 {}
N -240 200 -240 320 {}
N -200 -230 -200 -200 {}
N -200 -320 -200 -230 {}
N -200 -170 -200 -140 {}
N -200 -140 -200 70 {}
N -160 -200 -160 -140 {}
N -200 -140 -160 -140 {}
N 100 -230 100 -200 {}
N 100 -320 100 -230 {}
N -160 -200 -50 -200 {}
N -50 -200 60 -200 {}
N 100 100 100 130 {}
N 100 130 100 320 {}
N 100 -170 100 40 {}
N 100 40 100 70 {}
N 140 40 140 100 {}
N 100 40 140 40 {}
N 300 100 300 130 {}
N 300 130 300 320 {}
N 140 100 200 100 {}
N 200 100 260 100 {}
N 200 100 200 240 {}
N 200 240 220 240 {}
N 300 -230 300 -200 {}
N 300 -320 300 -230 {}
N 300 -170 300 -140 {}
N 300 -140 300 -60 {}
N 300 -60 300 70 {}
N 260 -200 260 -140 {}
N 260 -140 300 -140 {}
N 300 -60 420 -60 {}
N 600 -230 600 -200 {}
N 600 -320 600 -230 {}
N -50 -260 -50 -200 {}
N -50 -260 540 -260 {}
N 540 -260 540 -200 {}
N 540 -200 560 -200 {}
N 540 -260 820 -260 {}
N 600 100 600 130 {}
N 600 130 600 320 {}
N 600 -170 600 -60 {}
N 600 -60 600 40 {}
N 600 40 600 70 {}
N 640 40 640 100 {}
N 600 40 640 40 {}
N 600 -60 820 -60 {}
C {devices/iopin.sym} -760 -320 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -760 320 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -760 -160 0 0 {name=p3 lab=VREF}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -600 -100 0 0 {name=RS1 L=100 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -600 0 0 0 {name=RS2 L=100 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_wire.sym} -600 -50 0 0 {name=l4 sig_type=std_logic lab=rs1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 170 0 0 {name=CS model=cap_mim_m3_1 W=20 L=20 MF=3 spiceprefix=X}
C {devices/opin.sym} -360 240 0 0 {name=p5 lab=vrf}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -220 100 0 0 {name=MB0 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -200 200 0 0 {name=RB L=31 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_wire.sym} -200 150 0 0 {name=l6 sig_type=std_logic lab=rb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -180 -200 0 1 {name=MB1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 -200 0 0 {name=MB2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 100 0 1 {name=MB3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 100 0 0 {name=MB6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/opin.sym} 220 240 0 0 {name=p7 lab=nbias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -200 0 0 {name=MB7 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/opin.sym} 420 -60 0 0 {name=p8 lab=vcp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -200 0 0 {name=MB4 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/opin.sym} 820 -260 0 0 {name=p9 lab=pb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 100 0 1 {name=MB5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/opin.sym} 820 -60 0 0 {name=p10 lab=vcn}
