magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nnmos >>
rect -90 -4031 90 3969
<< mvndiff >>
rect -148 3957 -90 3969
rect -148 -4019 -136 3957
rect -102 -4019 -90 3957
rect -148 -4031 -90 -4019
rect 90 3957 148 3969
rect 90 -4019 102 3957
rect 136 -4019 148 3957
rect 90 -4031 148 -4019
<< mvndiffc >>
rect -136 -4019 -102 3957
rect 102 -4019 136 3957
<< poly >>
rect -90 4041 90 4057
rect -90 4007 -74 4041
rect 74 4007 90 4041
rect -90 3969 90 4007
rect -90 -4057 90 -4031
<< polycont >>
rect -74 4007 74 4041
<< locali >>
rect -90 4007 -74 4041
rect 74 4007 90 4041
rect -136 3957 -102 3973
rect -136 -4035 -102 -4019
rect 102 3957 136 3973
rect 102 -4035 136 -4019
<< viali >>
rect -74 4007 74 4041
rect -136 -4019 -102 3957
rect 102 -4019 136 3957
<< metal1 >>
rect -86 4041 86 4047
rect -86 4007 -74 4041
rect 74 4007 86 4041
rect -86 4001 86 4007
rect -142 3957 -96 3969
rect -142 -4019 -136 3957
rect -102 -4019 -96 3957
rect -142 -4031 -96 -4019
rect 96 3957 142 3969
rect 96 -4019 102 3957
rect 136 -4019 142 3957
rect 96 -4031 142 -4019
<< properties >>
string gencell sky130_fd_pr__nfet_03v3_nvt
string library sky130
string parameters w 40.0 l 0.9 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
