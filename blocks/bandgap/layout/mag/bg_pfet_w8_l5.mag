magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -594 -898 594 864
<< mvpmos >>
rect -500 -836 500 764
<< mvpdiff >>
rect -558 752 -500 764
rect -558 -824 -546 752
rect -512 -824 -500 752
rect -558 -836 -500 -824
rect 500 752 558 764
rect 500 -824 512 752
rect 546 -824 558 752
rect 500 -836 558 -824
<< mvpdiffc >>
rect -546 -824 -512 752
rect 512 -824 546 752
<< poly >>
rect -500 845 500 861
rect -500 811 -484 845
rect 484 811 500 845
rect -500 764 500 811
rect -500 -862 500 -836
<< polycont >>
rect -484 811 484 845
<< locali >>
rect -500 811 -484 845
rect 484 811 500 845
rect -546 752 -512 768
rect -546 -840 -512 -824
rect 512 752 546 768
rect 512 -840 546 -824
<< viali >>
rect -484 811 484 845
rect -546 -824 -512 752
rect 512 -824 546 752
<< metal1 >>
rect -496 845 496 851
rect -496 811 -484 845
rect 484 811 496 845
rect -496 805 496 811
rect -552 752 -506 764
rect -552 -824 -546 752
rect -512 -824 -506 752
rect -552 -836 -506 -824
rect 506 752 552 764
rect 506 -824 512 752
rect 546 -824 552 752
rect 506 -836 552 -824
<< properties >>
string gencell sky130_fd_pr__pfet_g5v0d10v5
string library sky130
string parameters w 8 l 5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
