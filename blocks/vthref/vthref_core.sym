v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
T {n1} -115 -26 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=n1 dir=in}
T {pg} 64 -78 0 0 0.2 0.2 {}
L 4 60 -100 60 -80 {}
B 5 57.5 -102.5 62.5 -97.5 {name=pg dir=inout}
T {VREF} 115 14 0 1 0.2 0.2 {}
L 4 140 20 120 20 {}
B 5 137.5 17.5 142.5 22.5 {name=VREF dir=inout}
T {VSS} 4 58 0 0 0.2 0.2 {}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {core} -110 -14 0 0 0.25 0.25 {}
T {@name} -120 -102 0 0 0.2 0.2 {}
