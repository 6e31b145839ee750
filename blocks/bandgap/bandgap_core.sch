v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap_core: PNP pair 1 : 8 (Q1, Q2), PTAT resistor R1, curvature resistor Rx, R2, Q3, output divider Rc} -300 -760 0 0 0.5 0.5 {}
T {VREF = (VBE(Q3) + R2 x I) / (1 + R2/Rc), with I x R1 = Vt ln 8 - Vt ln(1 - VBE(Q2)/(Rx x I)) (the loop holds e1 = m):
R1[3:0]: 4 units, m -> e2 (the PTAT resistor);  Rx[67:0]: 68 units, e2 -> VSS: Q2 carries I - VBE(Q2)/Rx,
and the second term, convex in T, cancels VBE(Q3)'s curvature (issue 11);
R2[66:0]: 67 units, VREF -> e3 (Q3's emitter);  Rc[123:0]: 124 units, VREF -> rcb, then the trim
(bandgap_trim, 4 units at code 000) to VSS: an output divider that brings the corrected
zero-TC point back to 1.238 V, and a trim that scales VREF (constant per code, no tilt: issue 14).
res_high_po_0p69 (the resistor whose tempco the kit models, docs/port-notes.md); R1, Rx, Rc units
alike (L 28.0 um), R2's units L 27.44 um; one vector instance per string, the bus labels
on its ends chain the units in series.} -300 -700 0 0 0.3 0.3 {}
T {Dummies as in the layout (blocks/bandgap/layout):
QD[19:0]: the PNP ring around the 3x4 core (18) and the two free
core sites (2): emitter, base and collector on VSS.
RD[7:0]: one dummy unit (L 28.0) at each end of the
four resistor rows: both ends and body on VSS.} 1150 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -380 0 0 {name=p1 lab=e1}
C {devices/ipin.sym} 300 -380 0 0 {name=p2 lab=m}
C {devices/iopin.sym} 600 -380 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -300 400 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} -20 200 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 0 -380 0 170 {}
C {sky130_fd_pr/pnp_05v5.sym} 280 200 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 580 200 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -150 0 0 {name=R1[3:0] L=28.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 -150 0 0 {name=R2[66:0] L=27.44 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l5 sig_type=std_logic lab=m,r1[2:0]}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l6 sig_type=std_logic lab=r1[2:0],e2}
N 280 -150 250 -150 {}
C {devices/lab_pin.sym} 250 -150 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l8 sig_type=std_logic lab=VREF,r2[65:0]}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l9 sig_type=std_logic lab=r2[65:0],e3}
N 580 -150 550 -150 {}
C {devices/lab_pin.sym} 550 -150 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 300 -380 300 -240 {}
C {devices/lab_pin.sym} 300 -240 0 0 {name=l11 sig_type=std_logic lab=m}
N 600 -380 600 -240 {}
C {devices/lab_pin.sym} 600 -240 0 0 {name=l12 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 300 100 0 0 {name=l13 sig_type=std_logic lab=e2}
N 300 100 300 170 {}
C {devices/lab_pin.sym} 600 100 0 0 {name=l14 sig_type=std_logic lab=e3}
N 600 100 600 170 {}
N -40 200 -70 200 {}
N -70 200 -70 400 {}
N 0 230 0 400 {}
N 260 200 230 200 {}
N 230 200 230 400 {}
N 300 230 300 400 {}
N 560 200 530 200 {}
N 530 200 530 400 {}
N 600 230 600 400 {}
C {sky130_fd_pr/pnp_05v5.sym} 880 200 0 0 {name=QD[19:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 900 170 900 130 {}
N 900 130 830 130 {}
N 830 130 830 200 {}
N 860 200 830 200 {}
N 830 200 830 400 {}
N 900 230 900 400 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 200 0 0 {name=RD[7:0] L=28.0 model=res_high_po_0p69 spiceprefix=X mult=1}
N 1200 170 1200 130 {}
N 1200 130 1150 130 {}
N 1150 130 1150 200 {}
N 1180 200 1150 200 {}
N 1150 200 1150 400 {}
N 1200 230 1200 400 {}
N -300 400 -70 400 {}
N -70 400 0 400 {}
N 0 400 230 400 {}
N 230 400 300 400 {}
N 300 400 530 400 {}
N 530 400 600 400 {}
N 600 400 830 400 {}
N 830 400 900 400 {}
N 900 400 1150 400 {}
N 1150 400 1200 400 {}
N 1200 400 1300 400 {}

C {sky130_fd_pr/res_high_po_0p69.sym} 420 100 0 0 {name=Rx[67:0] L=28.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 70 0 1 {name=l15 sig_type=std_logic lab=e2,rx[66:0]}
C {devices/lab_pin.sym} 420 130 0 1 {name=l16 sig_type=std_logic lab=rx[66:0],VSS}
N 400 100 370 100 {}
C {devices/lab_pin.sym} 370 100 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 950 -150 0 0 {name=Rc[123:0] L=28.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 950 -180 0 1 {name=l18 sig_type=std_logic lab=VREF,rc[122:0]}
C {devices/lab_pin.sym} 950 -120 0 1 {name=l19 sig_type=std_logic lab=rc[122:0],rcb}
N 930 -150 900 -150 {}
C {devices/lab_pin.sym} 900 -150 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 1250 -120 0 0 {name=p6 lab=rcb}
T {rcb (joined by its name, as the strings' ends):
to the trim (bandgap_trim), whose other end is on VSS} 980 -80 0 0 0.25 0.25 {}
