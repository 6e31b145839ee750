magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -2094 -698 2094 664
<< mvpmos >>
rect -2000 -636 2000 564
<< mvpdiff >>
rect -2058 552 -2000 564
rect -2058 -624 -2046 552
rect -2012 -624 -2000 552
rect -2058 -636 -2000 -624
rect 2000 552 2058 564
rect 2000 -624 2012 552
rect 2046 -624 2058 552
rect 2000 -636 2058 -624
<< mvpdiffc >>
rect -2046 -624 -2012 552
rect 2012 -624 2046 552
<< poly >>
rect -2000 645 2000 661
rect -2000 611 -1984 645
rect 1984 611 2000 645
rect -2000 564 2000 611
rect -2000 -662 2000 -636
<< polycont >>
rect -1984 611 1984 645
<< locali >>
rect -2000 611 -1984 645
rect 1984 611 2000 645
rect -2046 552 -2012 568
rect -2046 -640 -2012 -624
rect 2012 552 2046 568
rect 2012 -640 2046 -624
<< viali >>
rect -1984 611 1984 645
rect -2046 -624 -2012 552
rect 2012 -624 2046 552
<< metal1 >>
rect -1996 645 1996 651
rect -1996 611 -1984 645
rect 1984 611 1996 645
rect -1996 605 1996 611
rect -2052 552 -2006 564
rect -2052 -624 -2046 552
rect -2012 -624 -2006 552
rect -2052 -636 -2006 -624
rect 2006 552 2052 564
rect 2006 -624 2012 552
rect 2046 -624 2052 552
rect 2006 -636 2052 -624
<< properties >>
string gencell sky130_fd_pr__pfet_g5v0d10v5
string library sky130
string parameters w 6 l 20 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
