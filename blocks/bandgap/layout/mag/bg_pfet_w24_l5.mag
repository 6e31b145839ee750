magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -594 -2498 594 2464
<< mvpmos >>
rect -500 -2436 500 2364
<< mvpdiff >>
rect -558 2352 -500 2364
rect -558 -2424 -546 2352
rect -512 -2424 -500 2352
rect -558 -2436 -500 -2424
rect 500 2352 558 2364
rect 500 -2424 512 2352
rect 546 -2424 558 2352
rect 500 -2436 558 -2424
<< mvpdiffc >>
rect -546 -2424 -512 2352
rect 512 -2424 546 2352
<< poly >>
rect -500 2445 500 2461
rect -500 2411 -484 2445
rect 484 2411 500 2445
rect -500 2364 500 2411
rect -500 -2462 500 -2436
<< polycont >>
rect -484 2411 484 2445
<< locali >>
rect -500 2411 -484 2445
rect 484 2411 500 2445
rect -546 2352 -512 2368
rect -546 -2440 -512 -2424
rect 512 2352 546 2368
rect 512 -2440 546 -2424
<< viali >>
rect -484 2411 484 2445
rect -546 -2424 -512 2352
rect 512 -2424 546 2352
<< metal1 >>
rect -496 2445 496 2451
rect -496 2411 -484 2445
rect 484 2411 496 2445
rect -496 2405 496 2411
rect -552 2352 -506 2364
rect -552 -2424 -546 2352
rect -512 -2424 -506 2352
rect -552 -2436 -506 -2424
rect 506 2352 552 2364
rect 506 -2424 512 2352
rect 546 -2424 552 2352
rect 506 -2436 552 -2424
<< properties >>
string gencell sky130_fd_pr__pfet_g5v0d10v5
string library sky130
string parameters w 24 l 5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
