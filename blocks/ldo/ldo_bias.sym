v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 0 -160 0 -140 {}
T {VIN} 4 -138 0 0 0.2 0.2 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VIN dir=inout}
L 4 -120 0 -100 0 {}
T {VREF} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VREF dir=in}
L 4 100 -100 120 -100 {}
T {pb} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=pb dir=out}
L 4 100 -60 120 -60 {}
T {vrf} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vrf dir=out}
L 4 100 -20 120 -20 {}
T {nbias} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=nbias dir=out}
L 4 100 20 120 20 {}
T {vcp} 95 14 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vcp dir=out}
L 4 100 60 120 60 {}
T {vcn} 95 54 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vcn dir=out}
L 4 40 -160 40 -140 {}
T {m} 36 -136 0 0 0.2 0.2 {}
B 5 37.5 -162.5 42.5 -157.5 {name=m dir=in}
L 4 80 -160 80 -140 {}
T {hb} 72 -136 0 0 0.2 0.2 {}
B 5 77.5 -162.5 82.5 -157.5 {name=hb dir=in}
L 4 0 140 0 160 {}
T {VSS} 4 124 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {ldo_bias
soft start
+ bias} 0.0 -30.0 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -162 0 0 0.2 0.2 {}
