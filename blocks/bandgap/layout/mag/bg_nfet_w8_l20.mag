magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< mvnmos >>
rect -2000 -831 2000 769
<< mvndiff >>
rect -2058 757 -2000 769
rect -2058 -819 -2046 757
rect -2012 -819 -2000 757
rect -2058 -831 -2000 -819
rect 2000 757 2058 769
rect 2000 -819 2012 757
rect 2046 -819 2058 757
rect 2000 -831 2058 -819
<< mvndiffc >>
rect -2046 -819 -2012 757
rect 2012 -819 2046 757
<< poly >>
rect -2000 841 2000 857
rect -2000 807 -1984 841
rect 1984 807 2000 841
rect -2000 769 2000 807
rect -2000 -857 2000 -831
<< polycont >>
rect -1984 807 1984 841
<< locali >>
rect -2000 807 -1984 841
rect 1984 807 2000 841
rect -2046 757 -2012 773
rect -2046 -835 -2012 -819
rect 2012 757 2046 773
rect 2012 -835 2046 -819
<< viali >>
rect -1984 807 1984 841
rect -2046 -819 -2012 757
rect 2012 -819 2046 757
<< metal1 >>
rect -1996 841 1996 847
rect -1996 807 -1984 841
rect 1984 807 1996 841
rect -1996 801 1996 807
rect -2052 757 -2006 769
rect -2052 -819 -2046 757
rect -2012 -819 -2006 757
rect -2052 -831 -2006 -819
rect 2006 757 2052 769
rect 2006 -819 2012 757
rect 2046 -819 2052 757
rect 2006 -831 2052 -819
<< properties >>
string gencell sky130_fd_pr__nfet_g5v0d10v5
string library sky130
string parameters w 8 l 20 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
