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
T {VIN} 4 -58 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VIN dir=inout}
L 4 -100 0 -80 0 {}
T {X} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=X dir=in}
L 4 80 0 100 0 {}
T {VOUT} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VOUT dir=inout}
L 4 0 60 0 80 {}
T {VSS} 4 44 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {ldo_pass
MP, CO} 0.0 -20.0 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -82 0 0 0.2 0.2 {}
