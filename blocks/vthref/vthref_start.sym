v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
T {VDD} 4 -58 0 0 0.2 0.2 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
T {n1} 95 -6 0 1 0.2 0.2 {}
L 4 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=n1 dir=inout}
T {VSS} 4 38 0 0 0.2 0.2 {}
L 4 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {start-up} -90 -14 0 0 0.25 0.25 {}
T {@name} -100 -82 0 0 0.2 0.2 {}
