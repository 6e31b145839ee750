v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
T {VDD} 4 -78 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=TRIM[2:0] dir=in}
T {TRIM[2:0]} -95 -6 0 0 0.2 0.2 {}
L 4 120 -40 100 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=rtop dir=inout}
T {rtop} 95 -46 0 1 0.2 0.2 {}
L 4 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=rbot dir=inout}
T {rbot} 95 34 0 1 0.2 0.2 {}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VSS} 4 64 0 0 0.2 0.2 {}
T {bandgap_trim
3-bit R2 trim} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -102 0 0 0.2 0.2 {}
