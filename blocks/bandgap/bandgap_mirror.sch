v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap_mirror: VDD-referenced PMOS mirror (gate pg), each leg cascoded (gate pgc)} -300 -640 0 0 0.5 0.5 {}
T {M0 diode (W3.78/L5) sets pg from the output stage's current; M4 (W1.25/L5): the amplifier's tail.
M1, M2, M3: each two devices in series (Mx over MxS), 3 x W6/L20 each (W/L 0.45 against v3's 2.4 for
6 x W8/L20, on three quarters of its gate): the higher overdrive lowers gm/Id and with it the legs'
current mismatch (sigma study, docs/sigma-study.md); they feed Q1 (e1), R1 + Q2 (m), R2 + Q3 (VREF) through the cascodes
M1C, M2C, M3C (3 x W8/L4), each in its own n-well with its body on its source (x1, x2, x3):
the legs' Vsd is then about 0.6 V at every supply, so their substrate (impact-ionisation) current,
which grows exponentially with Vsd and differed between M1/M2 (drain at VBE) and M3 (drain at
VREF), no longer moves VREF with VDD (issue 11: PSRR at 5.5 V, line slope); in its own well a
cascode's substrate current returns into its own leg.
Cascode bias (right): MNB (W2/L20, gate nd: a copy of the amplifier's load current) into the
diode MB + MBS (two W0.7/L20 in series: room for the legs' larger Vdsat), pgc = VDD - Vsg(MB, MBS); CB (20x20 um MIM) holds pgc to VDD.} -300 -590 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -320 0 1 {name=p1 lab=VDD}
C {devices/ipin.sym} -300 -120 0 0 {name=p2 lab=pg}
C {devices/ipin.sym} 1400 240 0 1 {name=p7 lab=nd}
C {devices/iopin.sym} -300 420 0 1 {name=p8 lab=VSS}
N -300 -320 1300 -320 {}
N -300 -120 760 -120 {}
C {devices/lab_wire.sym} -200 -120 0 0 {name=l1 sig_type=std_logic lab=pg}
N -300 420 1300 420 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -200 0 0 {name=M0 L=5 W=3.78 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 0 -230 0 -320 {}
N 0 -200 30 -200 {}
N 30 -200 30 -260 {}
N 30 -260 0 -260 {}
N -40 -200 -40 -120 {}
N 0 -170 0 -120 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 -200 0 0 {name=M4 L=5 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 200 -230 200 -320 {}
N 200 -200 230 -200 {}
N 230 -200 230 -260 {}
N 230 -260 200 -260 {}
N 160 -200 160 -120 {}
N 200 -170 200 340 {}
N 200 340 260 340 {}
C {devices/opin.sym} 260 340 0 0 {name=p3 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -200 0 0 {name=M1 L=20 W=6 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -100 0 0 {name=M1S L=20 W=6 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 400 -230 400 -320 {}
N 400 -200 430 -200 {}
N 400 -100 430 -100 {}
N 430 -100 430 -200 {}
N 430 -200 430 -260 {}
N 430 -260 400 -260 {}
N 360 -200 360 -120 {}
N 360 -120 360 -100 {}
N 400 -170 400 -130 {}
C {devices/lab_wire.sym} 400 -150 0 0 {name=lM1s sig_type=std_logic lab=s1}
N 400 -70 400 30 {}
C {devices/lab_wire.sym} 400 -60 0 0 {name=lM1x sig_type=std_logic lab=x1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 60 0 0 {name=M1C L=4 W=8 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 400 60 430 60 {}
N 430 60 430 0 {}
N 430 0 400 0 {}
N 360 60 360 140 {}
N 400 90 400 340 {}
N 400 340 460 340 {}
C {devices/opin.sym} 460 340 0 0 {name=p4 lab=e1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -200 0 0 {name=M2 L=20 W=6 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -100 0 0 {name=M2S L=20 W=6 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 600 -230 600 -320 {}
N 600 -200 630 -200 {}
N 600 -100 630 -100 {}
N 630 -100 630 -200 {}
N 630 -200 630 -260 {}
N 630 -260 600 -260 {}
N 560 -200 560 -120 {}
N 560 -120 560 -100 {}
N 600 -170 600 -130 {}
C {devices/lab_wire.sym} 600 -150 0 0 {name=lM2s sig_type=std_logic lab=s2}
N 600 -70 600 30 {}
C {devices/lab_wire.sym} 600 -60 0 0 {name=lM2x sig_type=std_logic lab=x2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 60 0 0 {name=M2C L=4 W=8 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 600 60 630 60 {}
N 630 60 630 0 {}
N 630 0 600 0 {}
N 560 60 560 140 {}
N 600 90 600 340 {}
N 600 340 660 340 {}
C {devices/opin.sym} 660 340 0 0 {name=p5 lab=m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -200 0 0 {name=M3 L=20 W=6 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -100 0 0 {name=M3S L=20 W=6 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 800 -230 800 -320 {}
N 800 -200 830 -200 {}
N 800 -100 830 -100 {}
N 830 -100 830 -200 {}
N 830 -200 830 -260 {}
N 830 -260 800 -260 {}
N 760 -200 760 -120 {}
N 760 -120 760 -100 {}
N 800 -170 800 -130 {}
C {devices/lab_wire.sym} 800 -150 0 0 {name=lM3s sig_type=std_logic lab=s3}
N 800 -70 800 30 {}
C {devices/lab_wire.sym} 800 -60 0 0 {name=lM3x sig_type=std_logic lab=x3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 60 0 0 {name=M3C L=4 W=8 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 800 60 830 60 {}
N 830 60 830 0 {}
N 830 0 800 0 {}
N 760 60 760 140 {}
N 800 90 800 340 {}
N 800 340 860 340 {}
C {devices/opin.sym} 860 340 0 0 {name=p6 lab=VREF}
N 360 140 1100 140 {}
C {devices/lab_wire.sym} 950 140 0 0 {name=l2 sig_type=std_logic lab=pgc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -200 0 0 {name=MB L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -100 0 0 {name=MBS L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1100 -230 1100 -320 {}
N 1100 -200 1130 -200 {}
N 1100 -100 1130 -100 {}
N 1130 -100 1130 -200 {}
N 1130 -200 1130 -260 {}
N 1130 -260 1100 -260 {}
N 1060 -200 1060 -100 {}
N 1060 -100 1060 -20 {}
N 1060 -20 1100 -20 {}
N 1100 -170 1100 -130 {}
C {devices/lab_wire.sym} 1100 -150 0 0 {name=lMBs sig_type=std_logic lab=sb}
N 1100 -70 1100 140 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 240 0 1 {name=MNB L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1100 140 1100 210 {}
N 1100 270 1100 420 {}
N 1100 240 1070 240 {}
N 1070 240 1070 420 {}
N 1140 240 1400 240 {}
C {devices/lab_wire.sym} 1300 240 0 0 {name=l3 sig_type=std_logic lab=nd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -40 2 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1250 -70 1250 -320 {}
N 1250 -10 1250 140 {}
N 1100 140 1250 140 {}
T {CB: 20x20 um MIM (0.8 pF); without it
the cascode gate rang at the
benches' time step} 1290 -200 0 0 0.25 0.25 {}
