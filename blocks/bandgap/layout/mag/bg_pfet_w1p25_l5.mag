magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -594 -223 594 189
<< mvpmos >>
rect -500 -161 500 89
<< mvpdiff >>
rect -558 77 -500 89
rect -558 -149 -546 77
rect -512 -149 -500 77
rect -558 -161 -500 -149
rect 500 77 558 89
rect 500 -149 512 77
rect 546 -149 558 77
rect 500 -161 558 -149
<< mvpdiffc >>
rect -546 -149 -512 77
rect 512 -149 546 77
<< poly >>
rect -500 170 500 186
rect -500 136 -484 170
rect 484 136 500 170
rect -500 89 500 136
rect -500 -187 500 -161
<< polycont >>
rect -484 136 484 170
<< locali >>
rect -500 136 -484 170
rect 484 136 500 170
rect -546 77 -512 93
rect -546 -165 -512 -149
rect 512 77 546 93
rect 512 -165 546 -149
<< viali >>
rect -484 136 484 170
rect -546 -149 -512 77
rect 512 -149 546 77
<< metal1 >>
rect -496 170 496 176
rect -496 136 -484 170
rect 484 136 496 170
rect -496 130 496 136
rect -552 77 -506 89
rect -552 -149 -546 77
rect -512 -149 -506 77
rect -552 -161 -506 -149
rect 506 77 552 89
rect 506 -149 512 77
rect 546 -149 552 77
rect 506 -161 552 -149
<< properties >>
string gencell sky130_fd_pr__pfet_g5v0d10v5
string library sky130
string parameters w 1.25 l 5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
