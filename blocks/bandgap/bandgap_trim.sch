v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap_trim: 3-bit trim of the output divider Rc (issue 14)} -700 -860 0 0 0.5 0.5 {}
T {The bottom of Rc (rtop, the core's rcb) reaches VSS (rbot) through three segments of
trim units (res_high_po_0p69, L 51.5 um; one unit = one LSB, about 0.47 % of VREF,
the same fraction at every temperature: the trim scales VREF, bandgap v3):
4 units rtop -> trt2, 2 units trt2 -> trt1, 1 unit trt1 -> rbot (node names
unique in the whole bandgap: the layout generator flattens by leaf name).  A closed switch shorts its
segment.  TRIM[2:0] is two's complement: 000 (all low) = 4 units in = the untrimmed
centre; each code step moves VREF by one LSB, -4 .. +3 LSB.  MSW4 is closed by
TRIM[2]; MSW2 and MSW1 by the inverted TRIM[1], TRIM[0] (inverters from VDD).
Switches nfet_g5v0d10v5 W 5 um x 12, L 0.5 um (sized for 90 % of the budget): Ron about 45 Ohm, its swing over
temperature costs under 1 ppm/C (docs/trim-analysis.md).
RTD[1:0]: the dummy units at the ends of the layout's trim row, on VSS.} -700 -800 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 -420 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 480 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -700 -100 0 0 {name=p3 lab=TRIM[2:0]}
C {devices/iopin.sym} 400 -340 0 0 {name=p4 lab=rtop}
C {devices/iopin.sym} 400 400 0 0 {name=p5 lab=rbot}
N -700 -100 -640 -100 {}
C {devices/lab_pin.sym} -640 -100 0 1 {name=l1 sig_type=std_logic lab=TRIM[2:0]}
N -700 -420 -420 -420 {}
N -420 -420 -270 -420 {}
N -700 480 -570 480 {}
N -570 480 -520 480 {}
N -520 480 -420 480 {}
N -420 480 -270 480 {}
N 0 -340 200 -340 {}
N 200 -340 400 -340 {}
N 0 -340 0 -330 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -300 0 0 {name=RT6 L=51.5 model=res_high_po_0p69 spiceprefix=X mult=1}
N -20 -300 -60 -300 {}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -220 0 0 {name=RT5 L=51.5 model=res_high_po_0p69 spiceprefix=X mult=1}
N -20 -220 -60 -220 {}
C {devices/lab_pin.sym} -60 -220 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -140 0 0 {name=RT4 L=51.5 model=res_high_po_0p69 spiceprefix=X mult=1}
N -20 -140 -60 -140 {}
C {devices/lab_pin.sym} -60 -140 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -60 0 0 {name=RT3 L=51.5 model=res_high_po_0p69 spiceprefix=X mult=1}
N -20 -60 -60 -60 {}
C {devices/lab_pin.sym} -60 -60 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 60 0 0 {name=RT2 L=51.5 model=res_high_po_0p69 spiceprefix=X mult=1}
N -20 60 -60 60 {}
C {devices/lab_pin.sym} -60 60 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 140 0 0 {name=RT1 L=51.5 model=res_high_po_0p69 spiceprefix=X mult=1}
N -20 140 -60 140 {}
C {devices/lab_pin.sym} -60 140 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 260 0 0 {name=RT0 L=51.5 model=res_high_po_0p69 spiceprefix=X mult=1}
N -20 260 -60 260 {}
C {devices/lab_pin.sym} -60 260 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 0 -270 0 -250 {}
C {devices/lab_wire.sym} 0 -260 0 0 {name=l9 sig_type=std_logic lab=trs6}
N 0 -190 0 -170 {}
C {devices/lab_wire.sym} 0 -180 0 0 {name=l10 sig_type=std_logic lab=trs5}
N 0 -110 0 -90 {}
C {devices/lab_wire.sym} 0 -100 0 0 {name=l11 sig_type=std_logic lab=trs4}
N 0 -30 0 0 {}
N 0 0 0 30 {}
C {devices/lab_wire.sym} 0 15 0 0 {name=l12 sig_type=std_logic lab=trt2}
N 0 90 0 110 {}
C {devices/lab_wire.sym} 0 100 0 0 {name=l13 sig_type=std_logic lab=trs2}
N 0 170 0 200 {}
N 0 200 0 230 {}
C {devices/lab_wire.sym} 0 215 0 0 {name=l14 sig_type=std_logic lab=trt1}
N 0 290 0 400 {}
N 0 400 200 400 {}
N 200 400 400 400 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 -200 0 0 {name=MSW4 L=0.5 W=5 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 100 0 0 {name=MSW2 L=0.5 W=5 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 260 0 0 {name=MSW1 L=0.5 W=5 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 200 -340 200 -230 {}
N 200 -170 200 0 {}
N 200 0 200 70 {}
N 0 0 200 0 {}
N 200 130 200 200 {}
N 200 200 200 230 {}
N 0 200 200 200 {}
N 200 290 200 400 {}
N 200 -200 240 -200 {}
C {devices/lab_pin.sym} 240 -200 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 200 100 240 100 {}
C {devices/lab_pin.sym} 240 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 200 260 240 260 {}
C {devices/lab_pin.sym} 240 260 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 160 -200 100 -200 {}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l18 sig_type=std_logic lab=TRIM[2]}
N 160 100 100 100 {}
C {devices/lab_pin.sym} 100 100 0 0 {name=l19 sig_type=std_logic lab=trn1}
N 160 260 100 260 {}
C {devices/lab_pin.sym} 100 260 0 0 {name=l20 sig_type=std_logic lab=trn0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -440 -250 0 0 {name=MPI0 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -440 -150 0 0 {name=MNI0 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -420 -420 -420 -280 {}
N -420 -220 -420 -180 {}
C {devices/lab_wire.sym} -420 -200 0 0 {name=l21 sig_type=std_logic lab=trn0}
N -420 -120 -420 480 {}
N -420 -250 -380 -250 {}
C {devices/lab_pin.sym} -380 -250 0 1 {name=l22 sig_type=std_logic lab=VDD}
N -420 -150 -380 -150 {}
C {devices/lab_pin.sym} -380 -150 0 1 {name=l23 sig_type=std_logic lab=VSS}
N -460 -250 -460 -200 {}
N -460 -200 -460 -150 {}
N -460 -200 -500 -200 {}
C {devices/lab_pin.sym} -500 -200 0 0 {name=l24 sig_type=std_logic lab=TRIM[0]}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -290 -250 0 0 {name=MPI1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -290 -150 0 0 {name=MNI1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -270 -420 -270 -280 {}
N -270 -220 -270 -180 {}
C {devices/lab_wire.sym} -270 -200 0 0 {name=l25 sig_type=std_logic lab=trn1}
N -270 -120 -270 480 {}
N -270 -250 -230 -250 {}
C {devices/lab_pin.sym} -230 -250 0 1 {name=l26 sig_type=std_logic lab=VDD}
N -270 -150 -230 -150 {}
C {devices/lab_pin.sym} -230 -150 0 1 {name=l27 sig_type=std_logic lab=VSS}
N -310 -250 -310 -200 {}
N -310 -200 -310 -150 {}
N -310 -200 -350 -200 {}
C {devices/lab_pin.sym} -350 -200 0 0 {name=l28 sig_type=std_logic lab=TRIM[1]}
C {sky130_fd_pr/res_high_po_0p69.sym} -520 300 0 0 {name=RTD[1:0] L=51.5 model=res_high_po_0p69 spiceprefix=X mult=1}
N -520 270 -520 240 {}
N -520 240 -570 240 {}
N -570 240 -570 300 {}
N -570 300 -570 480 {}
N -540 300 -570 300 {}
N -520 330 -520 480 {}
T {dummies} -620 340 0 0 0.25 0.25 {}
