magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< mvnmos >>
rect -400 -431 400 369
<< mvndiff >>
rect -458 357 -400 369
rect -458 -419 -446 357
rect -412 -419 -400 357
rect -458 -431 -400 -419
rect 400 357 458 369
rect 400 -419 412 357
rect 446 -419 458 357
rect 400 -431 458 -419
<< mvndiffc >>
rect -446 -419 -412 357
rect 412 -419 446 357
<< poly >>
rect -400 441 400 457
rect -400 407 -384 441
rect 384 407 400 441
rect -400 369 400 407
rect -400 -457 400 -431
<< polycont >>
rect -384 407 384 441
<< locali >>
rect -400 407 -384 441
rect 384 407 400 441
rect -446 357 -412 373
rect -446 -435 -412 -419
rect 412 357 446 373
rect 412 -435 446 -419
<< viali >>
rect -384 407 384 441
rect -446 -419 -412 357
rect 412 -419 446 357
<< metal1 >>
rect -396 441 396 447
rect -396 407 -384 441
rect 384 407 396 441
rect -396 401 396 407
rect -452 357 -406 369
rect -452 -419 -446 357
rect -412 -419 -406 357
rect -452 -431 -406 -419
rect 406 357 452 369
rect 406 -419 412 357
rect 446 -419 452 357
rect 406 -431 452 -419
<< properties >>
string gencell sky130_fd_pr__nfet_g5v0d10v5
string library sky130
string parameters w 4 l 4 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
