v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -600 -320 0 0 {name=p3 lab=VREF}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M0 L=5 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M1 L=20 W=8 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M2 L=20 W=8 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M3 L=20 W=8 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l13 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=M4 L=5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MP1 L=20 W=25 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 20 170 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 200 0 0 {name=MP2 L=20 W=25 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l25 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 220 170 0 1 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MN1A L=20 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l29 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 20 430 0 1 {name=l31 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=MN1B L=20 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l33 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l34 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 20 530 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 500 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=MN2A L=20 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l37 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l38 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 220 430 0 1 {name=l39 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 220 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 500 0 0 {name=MN2B L=20 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l41 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 180 500 0 0 {name=l42 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 220 530 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 500 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=MCSA L=20 W=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l45 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 380 400 0 0 {name=l46 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 420 430 0 1 {name=l47 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 420 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 500 0 0 {name=MCSB L=20 W=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l49 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 380 500 0 0 {name=l50 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 420 530 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 500 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 0 {name=l53 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 600 430 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 700 0 0 {name=MS2A L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 1 {name=l55 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -20 700 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 670 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 700 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MS2B L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l59 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 770 0 1 {name=l61 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=MS2C L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l63 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -20 900 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 870 0 1 {name=l65 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 20 900 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 800 0 0 {name=MS3 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l67 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 180 800 0 0 {name=l68 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 220 830 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 800 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 800 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 800 0 0 {name=l72 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 420 830 0 1 {name=l73 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 420 800 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 1100 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l75 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 1100 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l78 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 400 1100 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l81 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 1300 0 0 {name=R1_0 L=18.6 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l84 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l85 sig_type=std_logic lab=r1_1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 100 1300 0 0 {name=R1_1 L=18.6 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1270 0 0 {name=l87 sig_type=std_logic lab=r1_1}
C {devices/lab_pin.sym} 100 1330 0 0 {name=l88 sig_type=std_logic lab=r1_2}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 200 1300 0 0 {name=R1_2 L=18.6 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l90 sig_type=std_logic lab=r1_2}
C {devices/lab_pin.sym} 200 1330 0 0 {name=l91 sig_type=std_logic lab=r1_3}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 300 1300 0 0 {name=R1_3 L=18.6 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1270 0 0 {name=l93 sig_type=std_logic lab=r1_3}
C {devices/lab_pin.sym} 300 1330 0 0 {name=l94 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 1500 0 0 {name=R2_0 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l96 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l97 sig_type=std_logic lab=r2_1}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 100 1500 0 0 {name=R2_1 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1470 0 0 {name=l99 sig_type=std_logic lab=r2_1}
C {devices/lab_pin.sym} 100 1530 0 0 {name=l100 sig_type=std_logic lab=r2_2}
C {devices/lab_pin.sym} 80 1500 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 200 1500 0 0 {name=R2_2 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l102 sig_type=std_logic lab=r2_2}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l103 sig_type=std_logic lab=r2_3}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 300 1500 0 0 {name=R2_3 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1470 0 0 {name=l105 sig_type=std_logic lab=r2_3}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l106 sig_type=std_logic lab=r2_4}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 400 1500 0 0 {name=R2_4 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l108 sig_type=std_logic lab=r2_4}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l109 sig_type=std_logic lab=r2_5}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 500 1500 0 0 {name=R2_5 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l111 sig_type=std_logic lab=r2_5}
C {devices/lab_pin.sym} 500 1530 0 0 {name=l112 sig_type=std_logic lab=r2_6}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 600 1500 0 0 {name=R2_6 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l114 sig_type=std_logic lab=r2_6}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l115 sig_type=std_logic lab=r2_7}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 700 1500 0 0 {name=R2_7 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1470 0 0 {name=l117 sig_type=std_logic lab=r2_7}
C {devices/lab_pin.sym} 700 1530 0 0 {name=l118 sig_type=std_logic lab=r2_8}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 800 1500 0 0 {name=R2_8 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l120 sig_type=std_logic lab=r2_8}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l121 sig_type=std_logic lab=r2_9}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 900 1500 0 0 {name=R2_9 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1470 0 0 {name=l123 sig_type=std_logic lab=r2_9}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l124 sig_type=std_logic lab=r2_10}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 1600 0 0 {name=R2_10 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l126 sig_type=std_logic lab=r2_10}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l127 sig_type=std_logic lab=r2_11}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 100 1600 0 0 {name=R2_11 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1570 0 0 {name=l129 sig_type=std_logic lab=r2_11}
C {devices/lab_pin.sym} 100 1630 0 0 {name=l130 sig_type=std_logic lab=r2_12}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 200 1600 0 0 {name=R2_12 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l132 sig_type=std_logic lab=r2_12}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l133 sig_type=std_logic lab=r2_13}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 300 1600 0 0 {name=R2_13 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l135 sig_type=std_logic lab=r2_13}
C {devices/lab_pin.sym} 300 1630 0 0 {name=l136 sig_type=std_logic lab=r2_14}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 400 1600 0 0 {name=R2_14 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l138 sig_type=std_logic lab=r2_14}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l139 sig_type=std_logic lab=r2_15}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 500 1600 0 0 {name=R2_15 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1570 0 0 {name=l141 sig_type=std_logic lab=r2_15}
C {devices/lab_pin.sym} 500 1630 0 0 {name=l142 sig_type=std_logic lab=r2_16}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 600 1600 0 0 {name=R2_16 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l144 sig_type=std_logic lab=r2_16}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l145 sig_type=std_logic lab=r2_17}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 700 1600 0 0 {name=R2_17 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1570 0 0 {name=l147 sig_type=std_logic lab=r2_17}
C {devices/lab_pin.sym} 700 1630 0 0 {name=l148 sig_type=std_logic lab=r2_18}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 800 1600 0 0 {name=R2_18 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l150 sig_type=std_logic lab=r2_18}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l151 sig_type=std_logic lab=r2_19}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 900 1600 0 0 {name=R2_19 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1570 0 0 {name=l153 sig_type=std_logic lab=r2_19}
C {devices/lab_pin.sym} 900 1630 0 0 {name=l154 sig_type=std_logic lab=r2_20}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 1700 0 0 {name=R2_20 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l156 sig_type=std_logic lab=r2_20}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l157 sig_type=std_logic lab=r2_21}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 100 1700 0 0 {name=R2_21 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1670 0 0 {name=l159 sig_type=std_logic lab=r2_21}
C {devices/lab_pin.sym} 100 1730 0 0 {name=l160 sig_type=std_logic lab=r2_22}
C {devices/lab_pin.sym} 80 1700 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 200 1700 0 0 {name=R2_22 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1670 0 0 {name=l162 sig_type=std_logic lab=r2_22}
C {devices/lab_pin.sym} 200 1730 0 0 {name=l163 sig_type=std_logic lab=r2_23}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 300 1700 0 0 {name=R2_23 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1670 0 0 {name=l165 sig_type=std_logic lab=r2_23}
C {devices/lab_pin.sym} 300 1730 0 0 {name=l166 sig_type=std_logic lab=r2_24}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 400 1700 0 0 {name=R2_24 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1670 0 0 {name=l168 sig_type=std_logic lab=r2_24}
C {devices/lab_pin.sym} 400 1730 0 0 {name=l169 sig_type=std_logic lab=r2_25}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 500 1700 0 0 {name=R2_25 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1670 0 0 {name=l171 sig_type=std_logic lab=r2_25}
C {devices/lab_pin.sym} 500 1730 0 0 {name=l172 sig_type=std_logic lab=r2_26}
C {devices/lab_pin.sym} 480 1700 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 600 1700 0 0 {name=R2_26 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1670 0 0 {name=l174 sig_type=std_logic lab=r2_26}
C {devices/lab_pin.sym} 600 1730 0 0 {name=l175 sig_type=std_logic lab=r2_27}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 700 1700 0 0 {name=R2_27 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1670 0 0 {name=l177 sig_type=std_logic lab=r2_27}
C {devices/lab_pin.sym} 700 1730 0 0 {name=l178 sig_type=std_logic lab=r2_28}
C {devices/lab_pin.sym} 680 1700 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 800 1700 0 0 {name=R2_28 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1670 0 0 {name=l180 sig_type=std_logic lab=r2_28}
C {devices/lab_pin.sym} 800 1730 0 0 {name=l181 sig_type=std_logic lab=r2_29}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 900 1700 0 0 {name=R2_29 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1670 0 0 {name=l183 sig_type=std_logic lab=r2_29}
C {devices/lab_pin.sym} 900 1730 0 0 {name=l184 sig_type=std_logic lab=r2_30}
C {devices/lab_pin.sym} 880 1700 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 1800 0 0 {name=R2_30 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l186 sig_type=std_logic lab=r2_30}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l187 sig_type=std_logic lab=r2_31}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 100 1800 0 0 {name=R2_31 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1770 0 0 {name=l189 sig_type=std_logic lab=r2_31}
C {devices/lab_pin.sym} 100 1830 0 0 {name=l190 sig_type=std_logic lab=r2_32}
C {devices/lab_pin.sym} 80 1800 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 200 1800 0 0 {name=R2_32 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l192 sig_type=std_logic lab=r2_32}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l193 sig_type=std_logic lab=r2_33}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 300 1800 0 0 {name=R2_33 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l195 sig_type=std_logic lab=r2_33}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l196 sig_type=std_logic lab=r2_34}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 400 1800 0 0 {name=R2_34 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l198 sig_type=std_logic lab=r2_34}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l199 sig_type=std_logic lab=r2_35}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 500 1800 0 0 {name=R2_35 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1770 0 0 {name=l201 sig_type=std_logic lab=r2_35}
C {devices/lab_pin.sym} 500 1830 0 0 {name=l202 sig_type=std_logic lab=r2_36}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 600 1800 0 0 {name=R2_36 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l204 sig_type=std_logic lab=r2_36}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l205 sig_type=std_logic lab=r2_37}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 700 1800 0 0 {name=R2_37 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1770 0 0 {name=l207 sig_type=std_logic lab=r2_37}
C {devices/lab_pin.sym} 700 1830 0 0 {name=l208 sig_type=std_logic lab=r2_38}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 800 1800 0 0 {name=R2_38 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l210 sig_type=std_logic lab=r2_38}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l211 sig_type=std_logic lab=r2_39}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 900 1800 0 0 {name=R2_39 L=18.8 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1770 0 0 {name=l213 sig_type=std_logic lab=r2_39}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l214 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l215 sig_type=std_logic lab=VSS}
