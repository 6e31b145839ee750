magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< mvnmos >>
rect -1600 -431 1600 369
<< mvndiff >>
rect -1658 357 -1600 369
rect -1658 -419 -1646 357
rect -1612 -419 -1600 357
rect -1658 -431 -1600 -419
rect 1600 357 1658 369
rect 1600 -419 1612 357
rect 1646 -419 1658 357
rect 1600 -431 1658 -419
<< mvndiffc >>
rect -1646 -419 -1612 357
rect 1612 -419 1646 357
<< poly >>
rect -1600 441 1600 457
rect -1600 407 -1584 441
rect 1584 407 1600 441
rect -1600 369 1600 407
rect -1600 -457 1600 -431
<< polycont >>
rect -1584 407 1584 441
<< locali >>
rect -1600 407 -1584 441
rect 1584 407 1600 441
rect -1646 357 -1612 373
rect -1646 -435 -1612 -419
rect 1612 357 1646 373
rect 1612 -435 1646 -419
<< viali >>
rect -1584 407 1584 441
rect -1646 -419 -1612 357
rect 1612 -419 1646 357
<< metal1 >>
rect -1596 441 1596 447
rect -1596 407 -1584 441
rect 1584 407 1596 441
rect -1596 401 1596 407
rect -1652 357 -1606 369
rect -1652 -419 -1646 357
rect -1612 -419 -1606 357
rect -1652 -431 -1606 -419
rect 1606 357 1652 369
rect 1606 -419 1612 357
rect 1646 -419 1652 357
rect 1606 -431 1652 -419
<< properties >>
string gencell sky130_fd_pr__nfet_g5v0d10v5
string library sky130
string parameters w 4 l 16 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
