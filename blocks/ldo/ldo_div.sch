v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_div: feedback divider, VOUT = VREF x (10 + 22) / 22 = 1.238 V x 1.4545 = 1.801 V} -400 -600 0 0 0.5 0.5 {}
T {R1[9:0]: 10 units, VOUT -> FB
R2[21:0]: 22 units, FB -> VSS
each unit res_xhigh_po_5p73 L=10.65 (3.8 kOhm);
one vector instance per string, the bus labels
on its ends chain the units in series.} 180 -240 0 0 0.3 0.3 {}
T {Sizing (hand, impar.ldo_hand.divider_hand): VREF nominal 1.238 V
(bandgap v2, spec/bandgap.csv vref_nom_v; was 1.2203 V) needs
R1/R2 = 1.8 / 1.238 - 1 = 0.4540. The 11/23 string (0.4783) gave
1.830 V at tt and 1.844 V at ss 125 C 5.5 V 0 mA, over 1.836 V.
R1/R2 had to scale by 0.4540 / 0.4783 = 0.949; 10/22 = 0.4545
(ideal 1.8007 V) keeps the unit, the area and the current (14.9 uA
at 1.8 V, 11/23: 14.0 uA). 5/11 is the same ratio at twice the
current, 15/33 at 2/3 of it and 1.5x the area.
Simulated 0 mA (bandgap feeding): tt 27 C 1.7996/1.8008/1.8119 V,
ss 125 C 1.7963/1.7974/1.8146 V, ff -40 C 1.7906/1.7920/1.7999 V
at VIN 2.5/3.3/5.5 V; VOUT/VREF 1.4545 at tt 3.3 V (1 + 10/22 =
1.4545); at 5.5 V the loop's lower gain leaves 6-14 mV on FB.} -400 -880 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 -160 0 0 {name=R1[9:0] L=10.65 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 60 0 0 {name=R2[21:0] L=10.65 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l4 sig_type=std_logic lab=VOUT,r1[8:0]}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l5 sig_type=std_logic lab=r1[8:0],FB}
C {devices/lab_pin.sym} 0 30 0 0 {name=l6 sig_type=std_logic lab=FB,r2[20:0]}
C {devices/lab_pin.sym} 0 90 0 0 {name=l7 sig_type=std_logic lab=r2[20:0],VSS}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 60 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 -420 0 0 {name=R_DUM1 L=10.65 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 320 0 0 {name=R_DUM2 L=10.65 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
