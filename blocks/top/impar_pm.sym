v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=VOUT dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VREF dir=out}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM[2:0] dir=in}
T {TRIM[2:0]} -75 -6 0 0 0.2 0.2 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {VOUT} 75 -26 0 1 0.2 0.2 {}
T {VREF} 75 14 0 1 0.2 0.2 {}
T {@symname} -70 -20 0 0 0.25 0.25 {}
T {@name} -70 -90 0 0 0.2 0.2 {}
T {bandgap + 1.8 V LDO, 2.5-5.5 V} -70 5 0 0 0.15 0.15 {}
