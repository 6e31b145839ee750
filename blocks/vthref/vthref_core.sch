v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vthref_core: VREF = VGS(M1) - VGS(nvt stack M2_0..M2_7) at one current} -900 -760 0 0 0.5 0.5 {}
T {M1: nfet_g5v0d10v5 W 4.6 L 8, diode (VTH about 0.8 V).
M2_0..M2_7: nfet_03v3_nvt W 40 L 0.9 in series,
the long nvt device the kit does not bin (L <= 0.9 um).
MT: nfet_03v3_nvt W 80 L 0.5 cascode, gate on n1
(VTH < 0 at L 0.5): holds the stack's top above n1.} -900 520 0 0 0.3 0.3 {}
T {dummies (all terminals on VSS):
MND0/MND1 at the ends of the nvt row,
M1D0/M1D1 beside M1} 420 520 0 0 0.3 0.3 {}
N -900 480 -420 480 {}
N -420 480 -380 480 {}
N -380 480 -230 480 {}
N -230 480 -80 480 {}
N -80 480 -40 480 {}
N -40 480 380 480 {}
N 380 480 640 480 {}
N 320 -700 320 -630 {}
N -900 -600 -80 -600 {}
N -80 -600 200 -600 {}
N 200 -600 280 -600 {}
N 320 -570 320 -530 {}
N 200 -500 280 -500 {}
N 320 -500 380 -500 {}
N 320 -470 320 -420 {}
N 200 -390 280 -390 {}
N 320 -390 380 -390 {}
N 320 -360 320 -310 {}
N 200 -280 280 -280 {}
N 320 -280 380 -280 {}
N 320 -250 320 -200 {}
N 200 -170 280 -170 {}
N 320 -170 380 -170 {}
N 320 -140 320 -90 {}
N 200 -60 280 -60 {}
N 320 -60 380 -60 {}
N 320 -30 320 20 {}
N 200 50 280 50 {}
N 320 50 380 50 {}
N 320 80 320 130 {}
N 200 160 280 160 {}
N 320 160 380 160 {}
N 320 190 320 240 {}
N 200 270 280 270 {}
N 320 270 380 270 {}
N 200 -600 200 -500 {}
N 200 -500 200 -390 {}
N 200 -390 200 -280 {}
N 200 -280 200 -170 {}
N 200 -170 200 -60 {}
N 200 -60 200 50 {}
N 200 50 200 160 {}
N 200 160 200 270 {}
N 320 -600 380 -600 {}
N 380 -600 380 -500 {}
N 380 -500 380 -390 {}
N 380 -390 380 -280 {}
N 380 -280 380 -170 {}
N 380 -170 380 -60 {}
N 380 -60 380 50 {}
N 380 50 380 160 {}
N 380 160 380 270 {}
N 380 270 380 480 {}
N 320 300 320 380 {}
N 320 380 700 380 {}
N -80 -600 -80 240 {}
N -80 240 -80 270 {}
N -120 300 -120 240 {}
N -120 240 -80 240 {}
N -80 330 -80 480 {}
N -80 300 -40 300 {}
N -40 300 -40 480 {}
N -380 270 -380 300 {}
N -380 300 -380 330 {}
N -380 330 -380 380 {}
N -380 380 -380 480 {}
N -420 300 -420 380 {}
N -420 380 -380 380 {}
N -230 270 -230 300 {}
N -230 300 -230 330 {}
N -230 330 -230 380 {}
N -230 380 -230 480 {}
N -270 300 -270 380 {}
N -270 380 -230 380 {}
N 580 -230 580 -200 {}
N 580 -200 580 -170 {}
N 540 -200 540 -150 {}
N 540 -150 580 -150 {}
N 580 -170 580 -150 {}
N 580 70 580 100 {}
N 580 100 580 130 {}
N 540 100 540 150 {}
N 540 150 580 150 {}
N 580 130 580 150 {}
N 580 -150 640 -150 {}
N 640 -150 640 150 {}
N 580 150 640 150 {}
N 640 150 640 480 {}
C {devices/iopin.sym} 320 -700 0 0 {name=p_pg lab=pg}
C {devices/ipin.sym} -900 -600 0 0 {name=p_n1 lab=n1}
C {devices/iopin.sym} 700 380 0 0 {name=p_VREF lab=VREF}
C {devices/iopin.sym} -900 480 0 1 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 -600 0 0 {name=MT L=0.5 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 -500 0 0 {name=M2_7 L=0.9 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 -390 0 0 {name=M2_6 L=0.9 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 -280 0 0 {name=M2_5 L=0.9 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 -170 0 0 {name=M2_4 L=0.9 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 -60 0 0 {name=M2_3 L=0.9 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 50 0 0 {name=M2_2 L=0.9 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 160 0 0 {name=M2_1 L=0.9 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 270 0 0 {name=M2_0 L=0.9 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_wire.sym} 320 -540 0 0 {name=l_st_320_-540 sig_type=std_logic lab=st}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 300 0 0 {name=M1 L=8 W=4.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 300 0 0 {name=M1D0 L=8 W=4.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -250 300 0 0 {name=M1D1 L=8 W=4.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 560 -200 0 0 {name=MND0 L=0.9 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 560 100 0 0 {name=MND1 L=0.9 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
