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
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
T {VDD} 4 -78 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=pg dir=in}
T {pg} -115 -46 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=tail dir=out}
T {tail} -115 14 0 0 0.2 0.2 {}
L 4 -60 100 -60 80 {}
B 5 -62.5 97.5 -57.5 102.5 {name=e1 dir=out}
T {e1} -56 64 0 0 0.2 0.2 {}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=m dir=out}
T {m} 4 64 0 0 0.2 0.2 {}
L 4 60 100 60 80 {}
B 5 57.5 97.5 62.5 102.5 {name=VREF dir=out}
T {VREF} 64 64 0 0 0.2 0.2 {}
L 4 140 40 120 40 {}
B 5 137.5 37.5 142.5 42.5 {name=nd dir=in}
T {nd} 115 34 0 1 0.2 0.2 {}
L 4 100 100 100 80 {}
B 5 97.5 97.5 102.5 102.5 {name=VSS dir=inout}
T {VSS} 96 64 0 1 0.2 0.2 {}
T {bandgap_mirror
PMOS mirror from VDD,
cascoded} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -102 0 0 0.2 0.2 {}
