magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -594 -1178 594 1144
<< mvpmos >>
rect -500 -1116 500 1044
<< mvpdiff >>
rect -558 1032 -500 1044
rect -558 -1104 -546 1032
rect -512 -1104 -500 1032
rect -558 -1116 -500 -1104
rect 500 1032 558 1044
rect 500 -1104 512 1032
rect 546 -1104 558 1032
rect 500 -1116 558 -1104
<< mvpdiffc >>
rect -546 -1104 -512 1032
rect 512 -1104 546 1032
<< poly >>
rect -500 1125 500 1141
rect -500 1091 -484 1125
rect 484 1091 500 1125
rect -500 1044 500 1091
rect -500 -1142 500 -1116
<< polycont >>
rect -484 1091 484 1125
<< locali >>
rect -500 1091 -484 1125
rect 484 1091 500 1125
rect -546 1032 -512 1048
rect -546 -1120 -512 -1104
rect 512 1032 546 1048
rect 512 -1120 546 -1104
<< viali >>
rect -484 1091 484 1125
rect -546 -1104 -512 1032
rect 512 -1104 546 1032
<< metal1 >>
rect -496 1125 496 1131
rect -496 1091 -484 1125
rect 484 1091 496 1125
rect -496 1085 496 1091
rect -552 1032 -506 1044
rect -552 -1104 -546 1032
rect -512 -1104 -506 1032
rect -552 -1116 -506 -1104
rect 506 1032 552 1044
rect 506 -1104 512 1032
rect 546 -1104 552 1032
rect 506 -1116 552 -1104
<< properties >>
string gencell sky130_fd_pr__pfet_g5v0d10v5
string library sky130
string parameters w 10.8 l 5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
