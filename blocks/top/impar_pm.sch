v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {impar_pm: the power-management macro  VDD 2.5-5.5 V, VOUT 1.8 V 0-5 mA} -300 -420 0 0 0.55 0.55 {}
T {The bandgap's VREF (1.22 V) is the LDO's reference; both run from the one VDD rail.
VREF is brought out as a test / monitor pin (high impedance: do not load it).
TRIM[2:0] (issue 14): the bandgap's trim code from outside the macro (fuses or a register),
CMOS levels of VDD, two's complement; all low (000) is the untrimmed centre.} -300 -360 0 0 0.35 0.35 {}
T {layout: blocks/top/layout (the committed bandgap and ldo cells placed,
VREF routed on metal3 between VSS shields, TRIM[2:0] to the west edge)} -300 330 0 0 0.3 0.3 {}
N -300 -200 0 -200 {}
N 0 -200 250 -200 {}
N 0 -200 0 -80 {}
N 250 -200 250 -40 {}
N 250 -40 300 -40 {}
N -300 250 0 250 {}
N 0 250 400 250 {}
N 0 80 0 250 {}
N 400 80 400 250 {}
N 100 0 200 0 {}
N 200 0 300 0 {}
N 200 0 200 140 {}
N 200 140 650 140 {}
N 500 0 650 0 {}
N -300 0 -100 0 {}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 250 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 650 0 0 0 {name=p3 lab=VOUT}
C {devices/opin.sym} 650 140 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -300 0 0 0 {name=p5 lab=TRIM[2:0]}
C {bandgap/bandgap.sym} 0 0 0 0 {name=xbg}
C {ldo/ldo.sym} 400 0 0 0 {name=xldo}
