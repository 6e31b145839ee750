v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo: capless 1.8 V LDO (v2)  VIN 2.5-5.5 V, 0-5 mA, VREF 1.238 V from the bandgap} -1000 -640 0 0 0.55 0.55 {}
T {bias -> error amplifier -> pass gate X -> VOUT;
the divider returns FB = VOUT x 22/32 to the amplifier} -1000 -580 0 0 0.35 0.35 {}
T {CCN 12 x 20x20 MIM (9.8 pF), VOUT -> s6: dip path.
A fall of VOUT pulls s6 down; MNC6 passes the charge
to X at once, X falls and MP conducts more.} -120 230 0 0 0.3 0.3 {}
T {CCP 8 x 20x20 MIM (6.5 pF), VOUT -> s4: overshoot path.
A rise of VOUT lifts s4; MPC4 passes it to X,
X rises and MP conducts less.} -120 320 0 0 0.3 0.3 {}
T {Both act through the low-impedance cascode sources
(current-buffer compensation), not on X itself.} -120 410 0 0 0.3 0.3 {}
T {CM 1 x 20x20 MIM (0.8 pF): Miller capacitor X-VOUT; with CCN/CCP
it sets the phase margin at the pass-drain break.} -120 490 0 0 0.3 0.3 {}
T {hold-off: X at VIN, vrf at 0 until the bias runs (m, hb)} 20 -470 0 0 0.3 0.3 {}
N -1000 -500 -700 -500 {}
N -700 -500 -250 -500 {}
N -250 -500 -100 -500 {}
N -100 -500 700 -500 {}
N 700 -500 1100 -500 {}
N -1000 600 -700 600 {}
N -700 600 -290 600 {}
N -290 600 1000 600 {}
N 1000 600 1100 600 {}
N -1000 0 -820 0 {}
N -700 -500 -700 -160 {}
N -250 -500 -250 -160 {}
N -100 -500 -100 -440 {}
N 700 -500 700 -180 {}
N -700 160 -700 600 {}
N -290 160 -290 600 {}
N 1000 300 1000 600 {}
N -580 -60 -370 -60 {}
N -580 -20 -370 -20 {}
N -580 20 -370 20 {}
N -580 60 -370 60 {}
N -580 -100 -475 -100 {}
N -475 -100 -370 -100 {}
N -475 -330 -475 -100 {}
N -475 -330 -200 -330 {}
N -100 -260 -100 -230 {}
N 700 -20 700 0 {}
N -130 -100 100 -100 {}
N 100 -100 500 -100 {}
N 500 -100 600 -100 {}
N 0 -330 100 -330 {}
N 100 -330 100 -100 {}
N 800 -100 850 -100 {}
N 850 -100 1000 -100 {}
N 1000 -100 1100 -100 {}
N 1000 -100 1000 100 {}
N -210 200 900 200 {}
N -210 160 -210 200 {}
N -130 60 0 60 {}
N 0 60 0 70 {}
N -130 20 250 20 {}
N 250 20 250 70 {}
N 0 130 0 150 {}
N 0 150 250 150 {}
N 250 150 500 150 {}
N 500 150 850 150 {}
N 850 -100 850 150 {}
N 250 130 250 150 {}
N 500 -100 500 70 {}
N 500 130 500 150 {}
N -660 -160 -660 -390 {}
N -660 -390 -200 -390 {}
N -620 -160 -620 -360 {}
N -620 -360 -200 -360 {}
C {devices/iopin.sym} -1000 -500 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -1000 600 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -1000 0 0 0 {name=p3 lab=VREF}
C {ldo/ldo_bias.sym} -700 0 0 0 {name=xbias}
C {ldo/ldo_ea.sym} -250 0 0 0 {name=xea}
C {ldo/ldo_holdoff.sym} -100 -330 0 0 {name=xhold}
C {ldo/ldo_pass.sym} 700 -100 0 0 {name=xpass}
C {ldo/ldo_div.sym} 1000 200 0 0 {name=xdiv}
C {devices/lab_pin.sym} -100 -230 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 60 -100 0 0 {name=l6 sig_type=std_logic lab=X}
C {devices/iopin.sym} 1100 -100 0 0 {name=p7 lab=VOUT}
C {devices/lab_wire.sym} 200 200 0 0 {name=l8 sig_type=std_logic lab=FB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CCN model=cap_mim_m3_1 W=20 L=20 MF=12 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 100 0 0 {name=CCP model=cap_mim_m3_1 W=20 L=20 MF=8 spiceprefix=X}
C {devices/lab_wire.sym} -520 -100 0 0 {name=l9 sig_type=std_logic lab=pb}
C {devices/lab_wire.sym} -520 -60 0 0 {name=l10 sig_type=std_logic lab=vrf}
C {devices/lab_wire.sym} -520 -20 0 0 {name=l11 sig_type=std_logic lab=nbias}
C {devices/lab_wire.sym} -520 20 0 0 {name=l12 sig_type=std_logic lab=vcp}
C {devices/lab_wire.sym} -520 60 0 0 {name=l13 sig_type=std_logic lab=vcn}
C {devices/lab_wire.sym} -60 20 0 0 {name=l14 sig_type=std_logic lab=s4}
C {devices/lab_wire.sym} -60 60 0 0 {name=l15 sig_type=std_logic lab=s6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=CM model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} -420 -390 0 0 {name=l16 sig_type=std_logic lab=m}
C {devices/lab_wire.sym} -420 -360 0 0 {name=l17 sig_type=std_logic lab=hb}
