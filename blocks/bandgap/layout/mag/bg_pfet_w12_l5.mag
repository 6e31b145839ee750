magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -594 -1298 594 1264
<< mvpmos >>
rect -500 -1236 500 1164
<< mvpdiff >>
rect -558 1152 -500 1164
rect -558 -1224 -546 1152
rect -512 -1224 -500 1152
rect -558 -1236 -500 -1224
rect 500 1152 558 1164
rect 500 -1224 512 1152
rect 546 -1224 558 1152
rect 500 -1236 558 -1224
<< mvpdiffc >>
rect -546 -1224 -512 1152
rect 512 -1224 546 1152
<< poly >>
rect -500 1245 500 1261
rect -500 1211 -484 1245
rect 484 1211 500 1245
rect -500 1164 500 1211
rect -500 -1262 500 -1236
<< polycont >>
rect -484 1211 484 1245
<< locali >>
rect -500 1211 -484 1245
rect 484 1211 500 1245
rect -546 1152 -512 1168
rect -546 -1240 -512 -1224
rect 512 1152 546 1168
rect 512 -1240 546 -1224
<< viali >>
rect -484 1211 484 1245
rect -546 -1224 -512 1152
rect 512 -1224 546 1152
<< metal1 >>
rect -496 1245 496 1251
rect -496 1211 -484 1245
rect 484 1211 496 1245
rect -496 1205 496 1211
rect -552 1152 -506 1164
rect -552 -1224 -546 1152
rect -512 -1224 -506 1152
rect -552 -1236 -506 -1224
rect 506 1152 552 1164
rect 506 -1224 512 1152
rect 546 -1224 552 1152
rect 506 -1236 552 -1224
<< properties >>
string gencell sky130_fd_pr__pfet_g5v0d10v5
string library sky130
string parameters w 12 l 5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
