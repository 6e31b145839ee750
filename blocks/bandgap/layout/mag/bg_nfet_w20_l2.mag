magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< mvnmos >>
rect -200 -2031 200 1969
<< mvndiff >>
rect -258 1957 -200 1969
rect -258 -2019 -246 1957
rect -212 -2019 -200 1957
rect -258 -2031 -200 -2019
rect 200 1957 258 1969
rect 200 -2019 212 1957
rect 246 -2019 258 1957
rect 200 -2031 258 -2019
<< mvndiffc >>
rect -246 -2019 -212 1957
rect 212 -2019 246 1957
<< poly >>
rect -200 2041 200 2057
rect -200 2007 -184 2041
rect 184 2007 200 2041
rect -200 1969 200 2007
rect -200 -2057 200 -2031
<< polycont >>
rect -184 2007 184 2041
<< locali >>
rect -200 2007 -184 2041
rect 184 2007 200 2041
rect -246 1957 -212 1973
rect -246 -2035 -212 -2019
rect 212 1957 246 1973
rect 212 -2035 246 -2019
<< viali >>
rect -184 2007 184 2041
rect -246 -2019 -212 1957
rect 212 -2019 246 1957
<< metal1 >>
rect -196 2041 196 2047
rect -196 2007 -184 2041
rect 184 2007 196 2041
rect -196 2001 196 2007
rect -252 1957 -206 1969
rect -252 -2019 -246 1957
rect -212 -2019 -206 1957
rect -252 -2031 -206 -2019
rect 206 1957 252 1969
rect 206 -2019 212 1957
rect 246 -2019 252 1957
rect 206 -2031 252 -2019
<< properties >>
string gencell sky130_fd_pr__nfet_g5v0d10v5
string library sky130
string parameters w 20 l 2 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
