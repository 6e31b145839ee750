magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -2094 -2598 2094 2564
<< mvpmos >>
rect -2000 -2536 2000 2464
<< mvpdiff >>
rect -2058 2452 -2000 2464
rect -2058 -2524 -2046 2452
rect -2012 -2524 -2000 2452
rect -2058 -2536 -2000 -2524
rect 2000 2452 2058 2464
rect 2000 -2524 2012 2452
rect 2046 -2524 2058 2452
rect 2000 -2536 2058 -2524
<< mvpdiffc >>
rect -2046 -2524 -2012 2452
rect 2012 -2524 2046 2452
<< poly >>
rect -2000 2545 2000 2561
rect -2000 2511 -1984 2545
rect 1984 2511 2000 2545
rect -2000 2464 2000 2511
rect -2000 -2562 2000 -2536
<< polycont >>
rect -1984 2511 1984 2545
<< locali >>
rect -2000 2511 -1984 2545
rect 1984 2511 2000 2545
rect -2046 2452 -2012 2468
rect -2046 -2540 -2012 -2524
rect 2012 2452 2046 2468
rect 2012 -2540 2046 -2524
<< viali >>
rect -1984 2511 1984 2545
rect -2046 -2524 -2012 2452
rect 2012 -2524 2046 2452
<< metal1 >>
rect -1996 2545 1996 2551
rect -1996 2511 -1984 2545
rect 1984 2511 1996 2545
rect -1996 2505 1996 2511
rect -2052 2452 -2006 2464
rect -2052 -2524 -2046 2452
rect -2012 -2524 -2006 2452
rect -2052 -2536 -2006 -2524
rect 2006 2452 2052 2464
rect 2006 -2524 2012 2452
rect 2046 -2524 2052 2452
rect 2006 -2536 2052 -2524
<< properties >>
string gencell sky130_fd_pr__pfet_g5v0d10v5
string library sky130
string parameters w 25 l 20 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
