magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -1694 -3298 1694 3264
<< mvpmos >>
rect -1600 -3236 1600 3164
<< mvpdiff >>
rect -1658 3152 -1600 3164
rect -1658 -3224 -1646 3152
rect -1612 -3224 -1600 3152
rect -1658 -3236 -1600 -3224
rect 1600 3152 1658 3164
rect 1600 -3224 1612 3152
rect 1646 -3224 1658 3152
rect 1600 -3236 1658 -3224
<< mvpdiffc >>
rect -1646 -3224 -1612 3152
rect 1612 -3224 1646 3152
<< poly >>
rect -1600 3245 1600 3261
rect -1600 3211 -1584 3245
rect 1584 3211 1600 3245
rect -1600 3164 1600 3211
rect -1600 -3262 1600 -3236
<< polycont >>
rect -1584 3211 1584 3245
<< locali >>
rect -1600 3211 -1584 3245
rect 1584 3211 1600 3245
rect -1646 3152 -1612 3168
rect -1646 -3240 -1612 -3224
rect 1612 3152 1646 3168
rect 1612 -3240 1646 -3224
<< viali >>
rect -1584 3211 1584 3245
rect -1646 -3224 -1612 3152
rect 1612 -3224 1646 3152
<< metal1 >>
rect -1596 3245 1596 3251
rect -1596 3211 -1584 3245
rect 1584 3211 1596 3245
rect -1596 3205 1596 3211
rect -1652 3152 -1606 3164
rect -1652 -3224 -1646 3152
rect -1612 -3224 -1606 3152
rect -1652 -3236 -1606 -3224
rect 1606 3152 1652 3164
rect 1606 -3224 1612 3152
rect 1646 -3224 1652 3152
rect 1606 -3236 1652 -3224
<< properties >>
string gencell sky130_fd_pr__pfet_g5v0d10v5
string library sky130
string parameters w 32 l 16 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
