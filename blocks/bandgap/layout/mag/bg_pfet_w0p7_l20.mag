magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -2094 -168 2094 134
<< mvpmos >>
rect -2000 -106 2000 34
<< mvpdiff >>
rect -2058 22 -2000 34
rect -2058 -94 -2046 22
rect -2012 -94 -2000 22
rect -2058 -106 -2000 -94
rect 2000 22 2058 34
rect 2000 -94 2012 22
rect 2046 -94 2058 22
rect 2000 -106 2058 -94
<< mvpdiffc >>
rect -2046 -94 -2012 22
rect 2012 -94 2046 22
<< poly >>
rect -2000 115 2000 131
rect -2000 81 -1984 115
rect 1984 81 2000 115
rect -2000 34 2000 81
rect -2000 -132 2000 -106
<< polycont >>
rect -1984 81 1984 115
<< locali >>
rect -2000 81 -1984 115
rect 1984 81 2000 115
rect -2046 22 -2012 38
rect -2046 -110 -2012 -94
rect 2012 22 2046 38
rect 2012 -110 2046 -94
<< viali >>
rect -1984 81 1984 115
rect -2046 -94 -2012 22
rect 2012 -94 2046 22
<< metal1 >>
rect -1996 115 1996 121
rect -1996 81 -1984 115
rect 1984 81 1996 115
rect -1996 75 1996 81
rect -2052 22 -2006 34
rect -2052 -94 -2046 22
rect -2012 -94 -2006 22
rect -2052 -106 -2006 -94
rect 2006 22 2052 34
rect 2006 -94 2012 22
rect 2046 -94 2052 22
rect 2006 -106 2052 -94
<< properties >>
string gencell sky130_fd_pr__pfet_g5v0d10v5
string library sky130
string parameters w 0.7 l 20 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
