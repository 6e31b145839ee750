magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< mvnmos >>
rect -2000 -231 2000 169
<< mvndiff >>
rect -2058 157 -2000 169
rect -2058 -219 -2046 157
rect -2012 -219 -2000 157
rect -2058 -231 -2000 -219
rect 2000 157 2058 169
rect 2000 -219 2012 157
rect 2046 -219 2058 157
rect 2000 -231 2058 -219
<< mvndiffc >>
rect -2046 -219 -2012 157
rect 2012 -219 2046 157
<< poly >>
rect -2000 241 2000 257
rect -2000 207 -1984 241
rect 1984 207 2000 241
rect -2000 169 2000 207
rect -2000 -257 2000 -231
<< polycont >>
rect -1984 207 1984 241
<< locali >>
rect -2000 207 -1984 241
rect 1984 207 2000 241
rect -2046 157 -2012 173
rect -2046 -235 -2012 -219
rect 2012 157 2046 173
rect 2012 -235 2046 -219
<< viali >>
rect -1984 207 1984 241
rect -2046 -219 -2012 157
rect 2012 -219 2046 157
<< metal1 >>
rect -1996 241 1996 247
rect -1996 207 -1984 241
rect 1984 207 1996 241
rect -1996 201 1996 207
rect -2052 157 -2006 169
rect -2052 -219 -2046 157
rect -2012 -219 -2006 157
rect -2052 -231 -2006 -219
rect 2006 157 2052 169
rect 2006 -219 2012 157
rect 2046 -219 2052 157
rect 2006 -231 2052 -219
<< properties >>
string gencell sky130_fd_pr__nfet_g5v0d10v5
string library sky130
string parameters w 2 l 20 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
