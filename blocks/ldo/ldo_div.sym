v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
T {VOUT} 4 -78 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VOUT dir=in}
L 4 -100 0 -80 0 {}
T {FB} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=FB dir=out}
L 4 0 80 0 100 {}
T {VSS} 4 64 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {ldo_div
11 : 23} 0.0 -20.0 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -102 0 0 0.2 0.2 {}
