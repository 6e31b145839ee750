v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_div: feedback divider, VOUT = VREF x (11 + 23) / 23 = 1.80 V} -400 -600 0 0 0.5 0.5 {}
T {R1[10:0]: 11 units, VOUT -> FB
R2[22:0]: 23 units, FB -> VSS
each unit res_xhigh_po_5p73 L=10.65 (3.7 kOhm);
one vector instance per string, the bus labels
on its ends chain the units in series.} 180 -240 0 0 0.3 0.3 {}
T {R_DUM1, R_DUM2: one dummy unit at each end
of the string (same unit), both ends and
body on VSS.} 180 290 0 0 0.3 0.3 {}
N -400 460 -160 460 {}
N -160 460 300 460 {}
N 0 -470 0 -450 {}
N -160 -470 0 -470 {}
N -160 -470 -160 -420 {}
N -160 -420 -20 -420 {}
N -160 -420 -160 -370 {}
N -160 -370 0 -370 {}
N 0 -390 0 -370 {}
N 0 270 0 290 {}
N -160 270 0 270 {}
N -160 270 -160 320 {}
N -160 320 -20 320 {}
N -160 320 -160 370 {}
N -160 370 0 370 {}
N 0 350 0 370 {}
N -160 -370 -160 270 {}
N -160 370 -160 460 {}
C {devices/iopin.sym} -400 460 0 1 {name=p1 lab=VSS}
C {devices/ipin.sym} -260 -290 0 0 {name=p2 lab=VOUT}
C {devices/opin.sym} 160 -50 0 0 {name=p3 lab=FB}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 -160 0 0 {name=R1[10:0] L=10.65 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 60 0 0 {name=R2[22:0] L=10.65 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l4 sig_type=std_logic lab=VOUT,r1[9:0]}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l5 sig_type=std_logic lab=r1[9:0],FB}
C {devices/lab_pin.sym} 0 30 0 0 {name=l6 sig_type=std_logic lab=FB,r2[21:0]}
C {devices/lab_pin.sym} 0 90 0 0 {name=l7 sig_type=std_logic lab=r2[21:0],VSS}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 60 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 -420 0 0 {name=R_DUM1 L=10.65 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 320 0 0 {name=R_DUM2 L=10.65 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
