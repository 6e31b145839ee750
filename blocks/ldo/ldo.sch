v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -600 -280 0 0 {name=p4 lab=VOUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MB0 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vrf}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MB1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MB2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l11 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MB3 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MT L=8 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MSN L=0.5 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l21 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l23 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MAB1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=MAB2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MA1 L=2 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l33 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=MA2 L=2 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l37 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l38 sig_type=std_logic lab=vrf}
C {devices/lab_pin.sym} 220 230 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 200 0 0 {name=ML1 L=8 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l41 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l42 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l43 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 200 0 1 {name=l44 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=ML2 L=8 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l45 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 580 200 0 0 {name=l46 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l47 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 620 200 0 1 {name=l48 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 200 0 0 {name=MSW L=8 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 1 {name=l49 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 780 200 0 0 {name=l50 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 170 0 1 {name=l51 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 200 0 1 {name=l52 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 200 0 0 {name=MXU L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l53 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 980 200 0 0 {name=l54 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l55 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l56 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 200 0 0 {name=MTU L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l57 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l58 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l59 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l60 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 200 0 0 {name=MP L=0.5 W=50 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l61 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l62 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l63 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l64 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MBN1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l65 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 370 0 1 {name=l67 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=MBN2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l69 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 180 400 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 430 0 1 {name=l71 sig_type=std_logic lab=rbn}
C {devices/lab_pin.sym} 220 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=MSD L=8 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l73 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 380 400 0 0 {name=l74 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 420 430 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=MD1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l77 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 580 400 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 430 0 1 {name=l79 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 620 400 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 400 0 0 {name=MTL L=2 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 1 {name=l81 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 780 400 0 0 {name=l82 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 370 0 1 {name=l83 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 400 0 1 {name=l84 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 400 0 0 {name=MTR1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l85 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 980 400 0 0 {name=l86 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l87 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l88 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=MTR2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l89 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l90 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l91 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l92 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 400 0 0 {name=MTRS L=8 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l93 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l94 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MCL L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 20 570 0 1 {name=l99 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 20 600 0 1 {name=l100 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 600 0 0 {name=MPX L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 1 {name=l101 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 180 600 0 0 {name=l102 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 220 570 0 1 {name=l103 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 220 600 0 1 {name=l104 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=MQ1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l105 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 380 600 0 0 {name=l106 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 420 630 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=MQS L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l109 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 580 600 0 0 {name=l110 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 620 630 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 600 0 0 {name=MQ2 L=0.5 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l113 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l114 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 820 630 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 600 0 0 {name=MBP1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l117 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 980 600 0 0 {name=l118 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=MBP2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l121 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l122 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l123 sig_type=std_logic lab=rbp}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l124 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 600 0 0 {name=MSU L=8 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l125 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l126 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l127 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l128 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MU1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l129 sig_type=std_logic lab=U}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 770 0 1 {name=l131 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 20 800 0 1 {name=l132 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 800 0 0 {name=MUL L=4 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l133 sig_type=std_logic lab=U}
C {devices/lab_pin.sym} 180 800 0 0 {name=l134 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 830 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 800 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 800 0 0 {name=MUX L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l137 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 380 800 0 0 {name=l138 sig_type=std_logic lab=U}
C {devices/lab_pin.sym} 420 830 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 800 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 800 0 0 {name=MW1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 830 0 1 {name=l141 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 580 800 0 0 {name=l142 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 620 770 0 1 {name=l143 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 620 800 0 1 {name=l144 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 800 0 0 {name=MWS L=8 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 830 0 1 {name=l145 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 780 800 0 0 {name=l146 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 770 0 1 {name=l147 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 800 0 1 {name=l148 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 800 0 0 {name=MW2 L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l149 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 980 800 0 0 {name=l150 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l151 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l152 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1200 0 0 {name=RB L=62 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l153 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 1200 0 0 {name=RS_0 L=100 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1170 0 0 {name=l156 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 100 1230 0 0 {name=l157 sig_type=std_logic lab=rs_1}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 1200 0 0 {name=RS_1 L=100 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l159 sig_type=std_logic lab=rs_1}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l160 sig_type=std_logic lab=vrf}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 1200 0 0 {name=RBN L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l162 sig_type=std_logic lab=rbn}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 1200 0 0 {name=RBP L=44 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l165 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l166 sig_type=std_logic lab=rbp}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 1200 0 0 {name=RSW_0 L=105 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l168 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l169 sig_type=std_logic lab=rsw_1}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1200 0 0 {name=RSW_1 L=105 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l171 sig_type=std_logic lab=rsw_1}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l172 sig_type=std_logic lab=rsw_2}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 1200 0 0 {name=RSW_2 L=105 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1170 0 0 {name=l174 sig_type=std_logic lab=rsw_2}
C {devices/lab_pin.sym} 700 1230 0 0 {name=l175 sig_type=std_logic lab=rsw_3}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1200 0 0 {name=RSW_3 L=105 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l177 sig_type=std_logic lab=rsw_3}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l178 sig_type=std_logic lab=rsw_4}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 1200 0 0 {name=RSW_4 L=105 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l180 sig_type=std_logic lab=rsw_4}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l181 sig_type=std_logic lab=rsw_5}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 1200 0 0 {name=RSW_5 L=105 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l183 sig_type=std_logic lab=rsw_5}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l184 sig_type=std_logic lab=rsw_6}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 1200 0 0 {name=RSW_6 L=105 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l186 sig_type=std_logic lab=rsw_6}
C {devices/lab_pin.sym} 1100 1230 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 1400 0 0 {name=R1_0 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l189 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l190 sig_type=std_logic lab=r1_1}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 100 1400 0 0 {name=R1_1 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1370 0 0 {name=l192 sig_type=std_logic lab=r1_1}
C {devices/lab_pin.sym} 100 1430 0 0 {name=l193 sig_type=std_logic lab=r1_2}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 200 1400 0 0 {name=R1_2 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1370 0 0 {name=l195 sig_type=std_logic lab=r1_2}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l196 sig_type=std_logic lab=r1_3}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 300 1400 0 0 {name=R1_3 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l198 sig_type=std_logic lab=r1_3}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l199 sig_type=std_logic lab=r1_4}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 400 1400 0 0 {name=R1_4 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l201 sig_type=std_logic lab=r1_4}
C {devices/lab_pin.sym} 400 1430 0 0 {name=l202 sig_type=std_logic lab=r1_5}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 500 1400 0 0 {name=R1_5 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1370 0 0 {name=l204 sig_type=std_logic lab=r1_5}
C {devices/lab_pin.sym} 500 1430 0 0 {name=l205 sig_type=std_logic lab=r1_6}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 600 1400 0 0 {name=R1_6 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l207 sig_type=std_logic lab=r1_6}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l208 sig_type=std_logic lab=r1_7}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 700 1400 0 0 {name=R1_7 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1370 0 0 {name=l210 sig_type=std_logic lab=r1_7}
C {devices/lab_pin.sym} 700 1430 0 0 {name=l211 sig_type=std_logic lab=r1_8}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 800 1400 0 0 {name=R1_8 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l213 sig_type=std_logic lab=r1_8}
C {devices/lab_pin.sym} 800 1430 0 0 {name=l214 sig_type=std_logic lab=r1_9}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 900 1400 0 0 {name=R1_9 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1370 0 0 {name=l216 sig_type=std_logic lab=r1_9}
C {devices/lab_pin.sym} 900 1430 0 0 {name=l217 sig_type=std_logic lab=r1_10}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1000 1400 0 0 {name=R1_10 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l219 sig_type=std_logic lab=r1_10}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l220 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1100 1400 0 0 {name=R2_0 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1370 0 0 {name=l222 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1100 1430 0 0 {name=l223 sig_type=std_logic lab=r2_1}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 1600 0 0 {name=R2_1 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l225 sig_type=std_logic lab=r2_1}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l226 sig_type=std_logic lab=r2_2}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 100 1600 0 0 {name=R2_2 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1570 0 0 {name=l228 sig_type=std_logic lab=r2_2}
C {devices/lab_pin.sym} 100 1630 0 0 {name=l229 sig_type=std_logic lab=r2_3}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 200 1600 0 0 {name=R2_3 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l231 sig_type=std_logic lab=r2_3}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l232 sig_type=std_logic lab=r2_4}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l233 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 300 1600 0 0 {name=R2_4 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l234 sig_type=std_logic lab=r2_4}
C {devices/lab_pin.sym} 300 1630 0 0 {name=l235 sig_type=std_logic lab=r2_5}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 400 1600 0 0 {name=R2_5 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l237 sig_type=std_logic lab=r2_5}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l238 sig_type=std_logic lab=r2_6}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 500 1600 0 0 {name=R2_6 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1570 0 0 {name=l240 sig_type=std_logic lab=r2_6}
C {devices/lab_pin.sym} 500 1630 0 0 {name=l241 sig_type=std_logic lab=r2_7}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 600 1600 0 0 {name=R2_7 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l243 sig_type=std_logic lab=r2_7}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l244 sig_type=std_logic lab=r2_8}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l245 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 700 1600 0 0 {name=R2_8 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1570 0 0 {name=l246 sig_type=std_logic lab=r2_8}
C {devices/lab_pin.sym} 700 1630 0 0 {name=l247 sig_type=std_logic lab=r2_9}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 800 1600 0 0 {name=R2_9 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l249 sig_type=std_logic lab=r2_9}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l250 sig_type=std_logic lab=r2_10}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l251 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 900 1600 0 0 {name=R2_10 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1570 0 0 {name=l252 sig_type=std_logic lab=r2_10}
C {devices/lab_pin.sym} 900 1630 0 0 {name=l253 sig_type=std_logic lab=r2_11}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1000 1600 0 0 {name=R2_11 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l255 sig_type=std_logic lab=r2_11}
C {devices/lab_pin.sym} 1000 1630 0 0 {name=l256 sig_type=std_logic lab=r2_12}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l257 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1100 1600 0 0 {name=R2_12 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1570 0 0 {name=l258 sig_type=std_logic lab=r2_12}
C {devices/lab_pin.sym} 1100 1630 0 0 {name=l259 sig_type=std_logic lab=r2_13}
C {devices/lab_pin.sym} 1080 1600 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 1800 0 0 {name=R2_13 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l261 sig_type=std_logic lab=r2_13}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l262 sig_type=std_logic lab=r2_14}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 100 1800 0 0 {name=R2_14 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1770 0 0 {name=l264 sig_type=std_logic lab=r2_14}
C {devices/lab_pin.sym} 100 1830 0 0 {name=l265 sig_type=std_logic lab=r2_15}
C {devices/lab_pin.sym} 80 1800 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 200 1800 0 0 {name=R2_15 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l267 sig_type=std_logic lab=r2_15}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l268 sig_type=std_logic lab=r2_16}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l269 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 300 1800 0 0 {name=R2_16 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l270 sig_type=std_logic lab=r2_16}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l271 sig_type=std_logic lab=r2_17}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 400 1800 0 0 {name=R2_17 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l273 sig_type=std_logic lab=r2_17}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l274 sig_type=std_logic lab=r2_18}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 500 1800 0 0 {name=R2_18 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1770 0 0 {name=l276 sig_type=std_logic lab=r2_18}
C {devices/lab_pin.sym} 500 1830 0 0 {name=l277 sig_type=std_logic lab=r2_19}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 600 1800 0 0 {name=R2_19 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l279 sig_type=std_logic lab=r2_19}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l280 sig_type=std_logic lab=r2_20}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l281 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 700 1800 0 0 {name=R2_20 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1770 0 0 {name=l282 sig_type=std_logic lab=r2_20}
C {devices/lab_pin.sym} 700 1830 0 0 {name=l283 sig_type=std_logic lab=r2_21}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 800 1800 0 0 {name=R2_21 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l285 sig_type=std_logic lab=r2_21}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l286 sig_type=std_logic lab=r2_22}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l287 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 900 1800 0 0 {name=R2_22 L=7.1 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1770 0 0 {name=l288 sig_type=std_logic lab=r2_22}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l289 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=CS model=cap_mim_m3_1 W=20 L=20 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l291 sig_type=std_logic lab=vrf}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2200 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 2170 0 0 {name=l293 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 200 2230 0 0 {name=l294 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2200 0 0 {name=CBN model=cap_mim_m3_1 W=20 L=20 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 2170 0 0 {name=l295 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 400 2230 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2200 0 0 {name=CTR model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2170 0 0 {name=l297 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 600 2230 0 0 {name=l298 sig_type=std_logic lab=a2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2200 0 0 {name=CBP model=cap_mim_m3_1 W=20 L=20 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 800 2170 0 0 {name=l299 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 800 2230 0 0 {name=l300 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2200 0 0 {name=CD1 model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2170 0 0 {name=l301 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1000 2230 0 0 {name=l302 sig_type=std_logic lab=D}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2200 0 0 {name=CD2 model=cap_mim_m3_1 W=20 L=20 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2170 0 0 {name=l303 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1200 2230 0 0 {name=l304 sig_type=std_logic lab=E}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2200 0 0 {name=CO model=cap_mim_m3_1 W=30 L=30 MF=56 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2170 0 0 {name=l305 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1400 2230 0 0 {name=l306 sig_type=std_logic lab=VSS}
