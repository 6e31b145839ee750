magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< mvnmos >>
rect -400 -4031 400 3969
<< mvndiff >>
rect -458 3957 -400 3969
rect -458 -4019 -446 3957
rect -412 -4019 -400 3957
rect -458 -4031 -400 -4019
rect 400 3957 458 3969
rect 400 -4019 412 3957
rect 446 -4019 458 3957
rect 400 -4031 458 -4019
<< mvndiffc >>
rect -446 -4019 -412 3957
rect 412 -4019 446 3957
<< poly >>
rect -400 4041 400 4057
rect -400 4007 -384 4041
rect 384 4007 400 4041
rect -400 3969 400 4007
rect -400 -4057 400 -4031
<< polycont >>
rect -384 4007 384 4041
<< locali >>
rect -400 4007 -384 4041
rect 384 4007 400 4041
rect -446 3957 -412 3973
rect -446 -4035 -412 -4019
rect 412 3957 446 3973
rect 412 -4035 446 -4019
<< viali >>
rect -384 4007 384 4041
rect -446 -4019 -412 3957
rect 412 -4019 446 3957
<< metal1 >>
rect -396 4041 396 4047
rect -396 4007 -384 4041
rect 384 4007 396 4041
rect -396 4001 396 4007
rect -452 3957 -406 3969
rect -452 -4019 -446 3957
rect -412 -4019 -406 3957
rect -452 -4031 -406 -4019
rect 406 3957 452 3969
rect 406 -4019 412 3957
rect 446 -4019 452 3957
rect 406 -4031 452 -4019
<< properties >>
string gencell sky130_fd_pr__nfet_g5v0d10v5
string library sky130
string parameters w 40 l 4 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
