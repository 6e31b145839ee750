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
L 4 -60 -100 -60 -80 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=e1 dir=in}
T {e1} -56 -78 0 0 0.2 0.2 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=m dir=in}
T {m} 4 -78 0 0 0.2 0.2 {}
L 4 60 -100 60 -80 {}
B 5 57.5 -102.5 62.5 -97.5 {name=VREF dir=inout}
T {VREF} 64 -78 0 0 0.2 0.2 {}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VSS} 4 64 0 0 0.2 0.2 {}
L 4 140 -20 120 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=rcb dir=inout}
T {rcb} 115 -26 0 1 0.2 0.2 {}
T {bandgap_core
PNP 1:8, R1, Rx,
R2, Rc} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -102 0 0 0.2 0.2 {}
