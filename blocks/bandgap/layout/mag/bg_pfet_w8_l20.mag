magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -2094 -898 2094 864
<< mvpmos >>
rect -2000 -836 2000 764
<< mvpdiff >>
rect -2058 752 -2000 764
rect -2058 -824 -2046 752
rect -2012 -824 -2000 752
rect -2058 -836 -2000 -824
rect 2000 752 2058 764
rect 2000 -824 2012 752
rect 2046 -824 2058 752
rect 2000 -836 2058 -824
<< mvpdiffc >>
rect -2046 -824 -2012 752
rect 2012 -824 2046 752
<< poly >>
rect -2000 845 2000 861
rect -2000 811 -1984 845
rect 1984 811 2000 845
rect -2000 764 2000 811
rect -2000 -862 2000 -836
<< polycont >>
rect -1984 811 1984 845
<< locali >>
rect -2000 811 -1984 845
rect 1984 811 2000 845
rect -2046 752 -2012 768
rect -2046 -840 -2012 -824
rect 2012 752 2046 768
rect 2012 -840 2046 -824
<< viali >>
rect -1984 811 1984 845
rect -2046 -824 -2012 752
rect 2012 -824 2046 752
<< metal1 >>
rect -1996 845 1996 851
rect -1996 811 -1984 845
rect 1984 811 1996 845
rect -1996 805 1996 811
rect -2052 752 -2006 764
rect -2052 -824 -2046 752
rect -2012 -824 -2006 752
rect -2052 -836 -2006 -824
rect 2006 752 2052 764
rect 2006 -824 2012 752
rect 2046 -824 2052 752
rect 2006 -836 2052 -824
<< properties >>
string gencell sky130_fd_pr__pfet_g5v0d10v5
string library sky130
string parameters w 8 l 20 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
