v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap_ea: error amplifier, PMOS pair + NMOS mirror load, NMOS output stage} -100 -560 0 0 0.5 0.5 {}
T {MP2 (inp = e1) and MP1 (inn = m): 6 x W25/L20 each on the tail from M4 (bandgap_mirror),
bodies on the tail (own n-well): no body effect, so the tail does not follow VDD (PSRR).
MN2A/MN2B: diode stack (nd); MN1A/MN1B copy it into o1.  MCSA/MCSB (8 x W8/L20 each):
output stage o1 -> pg; CC on o1 (top sheet) sets the dominant pole.} -100 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -420 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 400 0 1 {name=p2 lab=VSS}
N -100 -420 0 -420 {}
C {devices/lab_pin.sym} 0 -420 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 -150 0 0 {name=MP2 L=20 W=25 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -150 0 1 {name=MP1 L=20 W=25 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 200 -180 200 -230 {}
N 200 -230 300 -230 {}
N 300 -230 400 -230 {}
N 400 -230 400 -180 {}
C {devices/ipin.sym} 300 -320 0 0 {name=p4 lab=tail}
N 300 -320 300 -230 {}
N 200 -150 240 -150 {}
C {devices/lab_pin.sym} 240 -150 0 1 {name=l5 sig_type=std_logic lab=tail}
N 400 -150 360 -150 {}
C {devices/lab_pin.sym} 360 -150 0 0 {name=l6 sig_type=std_logic lab=tail}
C {devices/ipin.sym} 0 -150 0 0 {name=p7 lab=inp}
N 0 -150 160 -150 {}
C {devices/ipin.sym} 600 -150 0 1 {name=p8 lab=inn}
N 440 -150 600 -150 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 0 0 1 {name=MN2A L=20 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 0 0 0 {name=MN1A L=20 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 100 0 1 {name=MN2B L=20 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 100 0 0 {name=MN1B L=20 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 200 -120 200 -75 {}
N 200 -75 200 -30 {}
N 400 -120 400 -75 {}
N 400 -75 400 -30 {}
N 240 0 300 0 {}
N 300 0 360 0 {}
N 240 100 300 100 {}
N 300 100 360 100 {}
N 300 0 300 100 {}
N 200 -75 300 -75 {}
N 300 -75 300 0 {}
N 200 30 200 70 {}
C {devices/lab_wire.sym} 200 50 0 0 {name=l9 sig_type=std_logic lab=n2}
N 400 30 400 70 {}
C {devices/lab_wire.sym} 400 50 0 0 {name=l10 sig_type=std_logic lab=n1}
N 200 0 160 0 {}
C {devices/lab_pin.sym} 160 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 200 100 160 100 {}
C {devices/lab_pin.sym} 160 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 400 0 440 0 {}
C {devices/lab_pin.sym} 440 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 400 100 440 100 {}
C {devices/lab_pin.sym} 440 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 200 -75 40 -75 {}
C {devices/opin.sym} 40 -75 0 1 {name=p15 lab=nd}
C {devices/lab_wire.sym} 260 -75 0 0 {name=l16 sig_type=std_logic lab=nd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 0 0 0 {name=MCSA L=20 W=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 100 0 0 {name=MCSB L=20 W=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 400 -75 600 -75 {}
N 600 -75 600 0 {}
N 600 0 660 0 {}
N 600 0 600 100 {}
N 600 100 660 100 {}
N 600 100 600 200 {}
C {devices/iopin.sym} 600 200 0 0 {name=p17 lab=o1}
C {devices/lab_wire.sym} 500 -75 0 0 {name=l18 sig_type=std_logic lab=o1}
N 700 30 700 70 {}
C {devices/lab_wire.sym} 700 50 0 0 {name=l19 sig_type=std_logic lab=ncs}
N 700 0 740 0 {}
C {devices/lab_pin.sym} 740 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 700 100 740 100 {}
C {devices/lab_pin.sym} 740 100 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 700 -30 700 -250 {}
N 700 -250 900 -250 {}
C {devices/opin.sym} 900 -250 0 0 {name=p22 lab=pg}
C {devices/lab_wire.sym} 800 -250 0 0 {name=l23 sig_type=std_logic lab=pg}
N 200 130 200 400 {}
N 400 130 400 400 {}
N 700 130 700 400 {}
N -100 400 200 400 {}
N 200 400 400 400 {}
N 400 400 700 400 {}
N 700 400 900 400 {}
