v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vthref: threshold-difference reference, 3.0-3.6 V, VREF about 0.81 V (issue 13)} -900 -760 0 0 0.5 0.5 {}
T {VREF = VGS(M1, g5v0d10v5) - VGS(nvt stack) at I = VREF / R;
the mirror returns the stack's current into M1.
No bipolar; thick oxide and nfet_03v3_nvt only.} -900 -700 0 0 0.3 0.3 {}
N -900 -500 -500 -500 {}
N -500 -500 0 -500 {}
N 0 -500 700 -500 {}
N -900 500 -500 500 {}
N -500 500 0 500 {}
N 0 500 600 500 {}
N 600 500 700 500 {}
N 0 -500 0 -380 {}
N -500 -500 -500 -80 {}
N -500 80 -500 500 {}
N 0 200 0 500 {}
N 600 320 600 500 {}
N 60 -220 60 0 {}
N -60 -220 -60 -160 {}
N -60 -160 -200 -160 {}
N -200 -160 -200 0 {}
N -200 0 -200 80 {}
N -200 80 -140 80 {}
N -380 0 -200 0 {}
N 140 120 600 120 {}
N 600 120 600 160 {}
N 600 120 600 20 {}
N 600 20 900 20 {}
C {devices/iopin.sym} -900 -500 0 1 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -900 500 0 1 {name=p_VSS lab=VSS}
C {devices/opin.sym} 900 20 0 0 {name=p_VREF lab=VREF}
C {vthref/vthref_mirror.sym} 0 -300 0 0 {name=xmir}
C {vthref/vthref_core.sym} 0 100 0 0 {name=xcore}
C {vthref/vthref_res.sym} 600 240 0 0 {name=xres}
C {vthref/vthref_start.sym} -500 0 0 0 {name=xstart}
C {devices/lab_wire.sym} 60 -120 0 0 {name=l_pg_60_-120 sig_type=std_logic lab=pg}
C {devices/lab_wire.sym} -300 0 0 0 {name=l_n1_-300_0 sig_type=std_logic lab=n1}
