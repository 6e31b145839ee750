magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -144 -5098 144 5064
<< mvpmos >>
rect -50 -5036 50 4964
<< mvpdiff >>
rect -108 4952 -50 4964
rect -108 -5024 -96 4952
rect -62 -5024 -50 4952
rect -108 -5036 -50 -5024
rect 50 4952 108 4964
rect 50 -5024 62 4952
rect 96 -5024 108 4952
rect 50 -5036 108 -5024
<< mvpdiffc >>
rect -96 -5024 -62 4952
rect 62 -5024 96 4952
<< poly >>
rect -50 5045 50 5061
rect -50 5011 -34 5045
rect 34 5011 50 5045
rect -50 4964 50 5011
rect -50 -5062 50 -5036
<< polycont >>
rect -34 5011 34 5045
<< locali >>
rect -50 5011 -34 5045
rect 34 5011 50 5045
rect -96 4952 -62 4968
rect -96 -5040 -62 -5024
rect 62 4952 96 4968
rect 62 -5040 96 -5024
<< viali >>
rect -34 5011 34 5045
rect -96 -5024 -62 4952
rect 62 -5024 96 4952
<< metal1 >>
rect -46 5045 46 5051
rect -46 5011 -34 5045
rect 34 5011 46 5045
rect -46 5005 46 5011
rect -102 4952 -56 4964
rect -102 -5024 -96 4952
rect -62 -5024 -56 4952
rect -102 -5036 -56 -5024
rect 56 4952 102 4964
rect 56 -5024 62 4952
rect 96 -5024 102 4952
rect 56 -5036 102 -5024
<< properties >>
string gencell sky130_fd_pr__pfet_g5v0d10v5
string library sky130
string parameters w 50 l 0.5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
