magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -494 -898 494 864
<< mvpmos >>
rect -400 -836 400 764
<< mvpdiff >>
rect -458 752 -400 764
rect -458 -824 -446 752
rect -412 -824 -400 752
rect -458 -836 -400 -824
rect 400 752 458 764
rect 400 -824 412 752
rect 446 -824 458 752
rect 400 -836 458 -824
<< mvpdiffc >>
rect -446 -824 -412 752
rect 412 -824 446 752
<< poly >>
rect -400 845 400 861
rect -400 811 -384 845
rect 384 811 400 845
rect -400 764 400 811
rect -400 -862 400 -836
<< polycont >>
rect -384 811 384 845
<< locali >>
rect -400 811 -384 845
rect 384 811 400 845
rect -446 752 -412 768
rect -446 -840 -412 -824
rect 412 752 446 768
rect 412 -840 446 -824
<< viali >>
rect -384 811 384 845
rect -446 -824 -412 752
rect 412 -824 446 752
<< metal1 >>
rect -396 845 396 851
rect -396 811 -384 845
rect 384 811 396 845
rect -396 805 396 811
rect -452 752 -406 764
rect -452 -824 -446 752
rect -412 -824 -406 752
rect -452 -836 -406 -824
rect 406 752 452 764
rect 406 -824 412 752
rect 446 -824 452 752
rect 406 -836 452 -824
<< properties >>
string gencell sky130_fd_pr__pfet_g5v0d10v5
string library sky130
string parameters w 8 l 4 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
