magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -594 -2258 594 2224
<< mvpmos >>
rect -500 -2196 500 2124
<< mvpdiff >>
rect -558 2112 -500 2124
rect -558 -2184 -546 2112
rect -512 -2184 -500 2112
rect -558 -2196 -500 -2184
rect 500 2112 558 2124
rect 500 -2184 512 2112
rect 546 -2184 558 2112
rect 500 -2196 558 -2184
<< mvpdiffc >>
rect -546 -2184 -512 2112
rect 512 -2184 546 2112
<< poly >>
rect -500 2205 500 2221
rect -500 2171 -484 2205
rect 484 2171 500 2205
rect -500 2124 500 2171
rect -500 -2222 500 -2196
<< polycont >>
rect -484 2171 484 2205
<< locali >>
rect -500 2171 -484 2205
rect 484 2171 500 2205
rect -546 2112 -512 2128
rect -546 -2200 -512 -2184
rect 512 2112 546 2128
rect 512 -2200 546 -2184
<< viali >>
rect -484 2171 484 2205
rect -546 -2184 -512 2112
rect 512 -2184 546 2112
<< metal1 >>
rect -496 2205 496 2211
rect -496 2171 -484 2205
rect 484 2171 496 2205
rect -496 2165 496 2171
rect -552 2112 -506 2124
rect -552 -2184 -546 2112
rect -512 -2184 -506 2112
rect -552 -2196 -506 -2184
rect 506 2112 552 2124
rect 506 -2184 512 2112
rect 546 -2184 552 2112
rect 506 -2196 552 -2184
<< properties >>
string gencell sky130_fd_pr__pfet_g5v0d10v5
string library sky130
string parameters w 21.6 l 5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
