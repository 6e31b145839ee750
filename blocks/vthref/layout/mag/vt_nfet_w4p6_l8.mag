magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< mvnmos >>
rect -800 -491 800 429
<< mvndiff >>
rect -858 417 -800 429
rect -858 -479 -846 417
rect -812 -479 -800 417
rect -858 -491 -800 -479
rect 800 417 858 429
rect 800 -479 812 417
rect 846 -479 858 417
rect 800 -491 858 -479
<< mvndiffc >>
rect -846 -479 -812 417
rect 812 -479 846 417
<< poly >>
rect -800 501 800 517
rect -800 467 -784 501
rect 784 467 800 501
rect -800 429 800 467
rect -800 -517 800 -491
<< polycont >>
rect -784 467 784 501
<< locali >>
rect -800 467 -784 501
rect 784 467 800 501
rect -846 417 -812 433
rect -846 -495 -812 -479
rect 812 417 846 433
rect 812 -495 846 -479
<< viali >>
rect -784 467 784 501
rect -846 -479 -812 417
rect 812 -479 846 417
<< metal1 >>
rect -796 501 796 507
rect -796 467 -784 501
rect 784 467 796 501
rect -796 461 796 467
rect -852 417 -806 429
rect -852 -479 -846 417
rect -812 -479 -806 417
rect -852 -491 -806 -479
rect 806 417 852 429
rect 806 -479 812 417
rect 846 -479 852 417
rect 806 -491 852 -479
<< properties >>
string gencell sky130_fd_pr__nfet_g5v0d10v5
string library sky130
string parameters w 4.6 l 8 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
