v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -90 {}
L 4 0 -110 0 -90 {}
T {VIN} 4 -88 0 0 0.2 0.2 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VIN dir=inout}
L 4 -100 0 -80 0 {}
T {pb} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pb dir=in}
L 4 80 0 100 0 {}
T {X} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=X dir=out}
L 4 -100 -60 -80 -60 {}
T {m} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=m dir=out}
L 4 -100 -30 -80 -30 {}
T {hb} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=hb dir=out}
L 4 0 50 0 70 {}
T {VSS} 4 34 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {ldo_holdoff} 0.0 -10.0 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -112 0 0 0.2 0.2 {}
