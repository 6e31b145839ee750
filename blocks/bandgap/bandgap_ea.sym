v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
T {VDD} 4 -118 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=nd dir=out}
T {nd} -115 -46 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=o1 dir=inout}
T {o1} -115 34 0 0 0.2 0.2 {}
L 4 140 -80 120 -80 {}
B 5 137.5 -82.5 142.5 -77.5 {name=pg dir=out}
T {pg} 115 -86 0 1 0.2 0.2 {}
L 4 140 -40 120 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=tail dir=in}
T {tail} 115 -46 0 1 0.2 0.2 {}
L 4 140 40 120 40 {}
B 5 137.5 37.5 142.5 42.5 {name=inp dir=in}
T {inp} 115 34 0 1 0.2 0.2 {}
L 4 140 80 120 80 {}
B 5 137.5 77.5 142.5 82.5 {name=inn dir=in}
T {inn} 115 74 0 1 0.2 0.2 {}
L 4 0 140 0 120 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {VSS} 4 104 0 0 0.2 0.2 {}
T {bandgap_ea
error amplifier
two-stage} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -142 0 0 0.2 0.2 {}
