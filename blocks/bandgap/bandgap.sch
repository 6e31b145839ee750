v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap: 1.238 V reference (v3)  VDD 2.5-5.5 V, about 9 uA} -1100 -700 0 0 0.55 0.55 {}
T {VREF = (VBE(Q3) + R2 x I) / (1 + R2/Rc), I from dVBE(Q1 : 8 x Q2) across R1 with Rx's curvature
term (bandgap_core).  The error amplifier holds e1 = m; its output stage sets the mirror gate pg,
so the cascoded legs M1, M2, M3 carry the same current I.} -1100 -640 0 0 0.35 0.35 {}
C {bandgap/bandgap_start.sym} -800 0 0 0 {name=xstart}
C {bandgap/bandgap_ea.sym} -250 0 0 0 {name=xea}
C {bandgap/bandgap_mirror.sym} 400 -250 0 0 {name=xmir}
C {bandgap/bandgap_core.sym} 400 250 0 0 {name=xcore}
C {devices/iopin.sym} -1100 -500 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1100 500 0 1 {name=p2 lab=VSS}
C {devices/opin.sym} 900 0 0 0 {name=p3 lab=VREF}
N -1100 -500 -800 -500 {}
N -800 -500 -250 -500 {}
N -250 -500 400 -500 {}
N 400 -500 800 -500 {}
N -1100 500 -800 500 {}
N -800 500 -540 500 {}
N -540 500 -250 500 {}
N -250 500 400 500 {}
N 400 500 750 500 {}
N 750 500 800 500 {}
N -800 -500 -800 -100 {}
N -800 100 -800 500 {}
N -250 -500 -250 -140 {}
N -250 140 -250 500 {}
N 400 -500 400 -350 {}
N 400 350 400 500 {}
N -680 -40 -390 -40 {}
C {devices/lab_wire.sym} -560 -40 0 0 {name=l4 sig_type=std_logic lab=nd}
N -680 40 -540 40 {}
N -540 40 -390 40 {}
C {devices/lab_wire.sym} -470 40 0 0 {name=l5 sig_type=std_logic lab=o1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -540 200 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=36 spiceprefix=X}
N -540 40 -540 170 {}
N -540 230 -540 500 {}
T {CC: 36 x 20x20 um MIM (29.2 pF) on o1,
the dominant pole of the loop} -500 240 0 0 0.3 0.3 {}
N -110 -80 100 -80 {}
N 100 -80 100 -290 {}
N 100 -290 260 -290 {}
C {devices/lab_wire.sym} 170 -290 0 0 {name=l6 sig_type=std_logic lab=pg}
N -110 -40 150 -40 {}
N 150 -40 150 -230 {}
N 150 -230 260 -230 {}
C {devices/lab_wire.sym} 200 -230 0 0 {name=l7 sig_type=std_logic lab=tail}
N 340 -150 340 40 {}
N 340 40 340 150 {}
C {devices/lab_wire.sym} 340 -110 0 0 {name=l8 sig_type=std_logic lab=e1}
N 400 -150 400 80 {}
N 400 80 400 150 {}
C {devices/lab_wire.sym} 400 -90 0 0 {name=l9 sig_type=std_logic lab=m}
N 460 -150 460 0 {}
N 460 0 460 150 {}
C {devices/lab_wire.sym} 460 -70 0 0 {name=l10 sig_type=std_logic lab=VREF}
N -110 40 340 40 {}
N -110 80 400 80 {}
N 460 0 900 0 {}
T {e1 -> inp, m -> inn: the amplifier's
negative input is the PTAT node m} -60 120 0 0 0.3 0.3 {}
T {break for the loop-gain probe:
the wire pg (bandgap_probe)} -100 -420 0 0 0.3 0.3 {}
C {bandgap/bandgap_trim.sym} 750 250 0 1 {name=xtrim}
N 540 230 590 230 {}
N 590 230 590 210 {}
N 590 210 630 210 {}
C {devices/lab_wire.sym} 600 210 0 0 {name=l11 sig_type=std_logic lab=rcb}
N 630 290 600 290 {}
C {devices/lab_pin.sym} 600 290 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 750 150 750 120 {}
C {devices/lab_pin.sym} 750 120 3 0 {name=l13 sig_type=std_logic lab=VDD}
N 750 350 750 500 {}
N 870 250 950 250 {}
C {devices/ipin.sym} 950 250 0 1 {name=p4 lab=TRIM[2:0]}
T {TRIM[2:0]: 3-bit trim of the output divider Rc (issue 14),
two's complement, 000 (all low) = the untrimmed centre} 800 140 0 0 0.3 0.3 {}
N 540 -210 600 -210 {}
C {devices/lab_pin.sym} 600 -210 0 1 {name=l14 sig_type=std_logic lab=nd}
N 500 -150 500 -120 {}
C {devices/lab_pin.sym} 500 -120 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {nd: the cascode bias
copies the amplifier's
load current} 620 -240 0 0 0.25 0.25 {}
