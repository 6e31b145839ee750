v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_bias: soft start and bias generator} -760 -440 0 0 0.5 0.5 {}
T {Soft start: RS1 + RS2 (2 x 0p35 L=100, 1.4 MOhm)
with CS (3 x 20x20 MIM, 2.4 pF): vrf follows VREF
with tau ~ 3 us. Start-up hold (m, hb from ldo_holdoff):
while m is low, MSR is open (VREF off RS1) and MSS
(gate hb = not m) holds vrf at 0; after the release
vrf ramps from 0, so VOUT ramps up without overshoot.} -760 360 0 0 0.3 0.3 {}
T {MB0 follows VREF: I = (VREF - Vgs) / RB ~ 0.8 uA,
from power-up (it does not wait for the soft start).
MB1 mirrors it on pb to MB2, MB4 and the PMOS
sources of the amplifier and the hold-off.
RB L 34 (was 31): sized for VREF 1.238 V (bandgap v2).
Only 0.19 V of VREF stands across RB, so VREF's
+17.8 mV (1.2203 -> 1.2381 V) raised I by 4-6 %
and Iq to 50.2 uA at ss 125 C 5.5 V (limit 50).
Hand: RB x (VREF_new - Vgs) / (VREF_old - Vgs)
= 31 x 0.201 / 0.183 = 34.0 (tt, Vgs 1.037 V);
simulated Iq 48.6 uA at ss 125 C 5.5 V.} -20 360 0 0 0.3 0.3 {}
T {nbias (MB3): NMOS tail bias.
vcp (MB7, W=1) and vcn (MB5, W=1):
cascode gate biases of the amplifier.} 580 360 0 0 0.3 0.3 {}
N -760 -320 0 -320 {}
N 0 -320 300 -320 {}
N 300 -320 500 -320 {}
N 500 -320 800 -320 {}
N 800 -320 1020 -320 {}
N -760 320 -660 320 {}
N -660 320 -480 320 {}
N -40 320 0 320 {}
N 0 320 150 320 {}
N 150 320 300 320 {}
N 300 320 500 320 {}
N 500 320 800 320 {}
N 800 320 1020 320 {}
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
N 0 100 150 100 {}
N 150 100 150 320 {}
N 0 130 0 170 {}
N 0 230 0 320 {}
N -40 200 -20 200 {}
N -40 200 -40 320 {}
N 0 -230 0 -200 {}
N 0 -320 0 -230 {}
N 0 -170 0 -140 {}
N 0 -140 0 70 {}
N 40 -200 40 -140 {}
N 0 -140 40 -140 {}
N 300 -230 300 -200 {}
N 300 -320 300 -230 {}
N 40 -200 150 -200 {}
N 150 -200 260 -200 {}
N 300 100 300 130 {}
N 300 130 300 320 {}
N 300 -170 300 40 {}
N 300 40 300 70 {}
N 340 40 340 100 {}
N 300 40 340 40 {}
N 500 100 500 130 {}
N 500 130 500 320 {}
N 340 100 400 100 {}
N 400 100 460 100 {}
N 400 100 400 240 {}
N 400 240 420 240 {}
N 500 -230 500 -200 {}
N 500 -320 500 -230 {}
N 500 -170 500 -140 {}
N 500 -140 500 -60 {}
N 500 -60 500 70 {}
N 460 -200 460 -140 {}
N 460 -140 500 -140 {}
N 500 -60 620 -60 {}
N 800 -230 800 -200 {}
N 800 -320 800 -230 {}
N 150 -260 150 -200 {}
N 150 -260 740 -260 {}
N 740 -260 740 -200 {}
N 740 -200 760 -200 {}
N 740 -260 1020 -260 {}
N 800 100 800 130 {}
N 800 130 800 320 {}
N 800 -170 800 -60 {}
N 800 -60 800 40 {}
N 800 40 800 70 {}
N 840 40 840 100 {}
N 800 40 840 40 {}
N 800 -60 1020 -60 {}
N -760 -280 -600 -280 {}
N -600 -280 -100 -280 {}
N -600 -280 -600 -230 {}
N -100 -280 -100 100 {}
N -100 100 -40 100 {}
N -600 -170 -600 -130 {}
N -760 -200 -640 -200 {}
N -600 -200 -500 -200 {}
N -480 320 -260 320 {}
N -260 320 -40 320 {}
N -380 100 -260 100 {}
N -260 100 -260 200 {}
N -260 100 -260 40 {}
N -260 40 -200 40 {}
N -260 230 -260 260 {}
N -260 260 -260 320 {}
N -340 230 -300 230 {}
C {devices/iopin.sym} -760 -320 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -760 320 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -760 -280 0 0 {name=p3 lab=VREF}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -600 -100 0 0 {name=RS1 L=100 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -600 0 0 0 {name=RS2 L=100 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_wire.sym} -600 -50 0 0 {name=l4 sig_type=std_logic lab=rs1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 170 0 0 {name=CS model=cap_mim_m3_1 W=20 L=20 MF=3 spiceprefix=X}
C {devices/opin.sym} -200 40 0 0 {name=p5 lab=vrf}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -20 100 0 0 {name=MB0 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 200 0 0 {name=RB L=34 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_wire.sym} 0 150 0 0 {name=l6 sig_type=std_logic lab=rb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 20 -200 0 1 {name=MB1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -200 0 0 {name=MB2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 100 0 1 {name=MB3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 100 0 0 {name=MB6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/opin.sym} 420 240 0 0 {name=p7 lab=nbias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -200 0 0 {name=MB7 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/opin.sym} 620 -60 0 0 {name=p8 lab=vcp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -200 0 0 {name=MB4 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/opin.sym} 1020 -260 0 0 {name=p9 lab=pb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 100 0 1 {name=MB5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/opin.sym} 1020 -60 0 0 {name=p10 lab=vcn}
C {devices/ipin.sym} -760 -200 0 0 {name=p11 lab=m}
C {devices/ipin.sym} -340 230 0 0 {name=p12 lab=hb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -620 -200 2 1 {name=MSR L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -500 -200 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -600 -140 0 0 {name=l14 sig_type=std_logic lab=rs0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -280 230 0 0 {name=MSS L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
