v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -60 {}
T {VDD} 4 -58 0 0 0.2 0.2 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
T {pg} 64 38 0 0 0.2 0.2 {}
L 4 60 80 60 60 {}
B 5 57.5 77.5 62.5 82.5 {name=pg dir=inout}
T {n1} -56 38 0 0 0.2 0.2 {}
L 4 -60 80 -60 60 {}
B 5 -62.5 77.5 -57.5 82.5 {name=n1 dir=inout}
T {mirror} -110 -14 0 0 0.25 0.25 {}
T {@name} -120 -82 0 0 0.2 0.2 {}
