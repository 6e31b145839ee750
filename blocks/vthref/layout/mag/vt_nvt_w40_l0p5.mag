magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nnmos >>
rect -50 -4031 50 3969
<< mvndiff >>
rect -108 3957 -50 3969
rect -108 -4019 -96 3957
rect -62 -4019 -50 3957
rect -108 -4031 -50 -4019
rect 50 3957 108 3969
rect 50 -4019 62 3957
rect 96 -4019 108 3957
rect 50 -4031 108 -4019
<< mvndiffc >>
rect -96 -4019 -62 3957
rect 62 -4019 96 3957
<< poly >>
rect -50 4041 50 4057
rect -50 4007 -34 4041
rect 34 4007 50 4041
rect -50 3969 50 4007
rect -50 -4057 50 -4031
<< polycont >>
rect -34 4007 34 4041
<< locali >>
rect -50 4007 -34 4041
rect 34 4007 50 4041
rect -96 3957 -62 3973
rect -96 -4035 -62 -4019
rect 62 3957 96 3973
rect 62 -4035 96 -4019
<< viali >>
rect -34 4007 34 4041
rect -96 -4019 -62 3957
rect 62 -4019 96 3957
<< metal1 >>
rect -46 4041 46 4047
rect -46 4007 -34 4041
rect 34 4007 46 4041
rect -46 4001 46 4007
rect -102 3957 -56 3969
rect -102 -4019 -96 3957
rect -62 -4019 -56 3957
rect -102 -4031 -56 -4019
rect 56 3957 102 3969
rect 56 -4019 62 3957
rect 96 -4019 102 3957
rect 56 -4031 102 -4019
<< properties >>
string gencell sky130_fd_pr__nfet_03v3_nvt
string library sky130
string parameters w 40.0 l 0.5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
