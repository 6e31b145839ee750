magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -594 -476 594 442
<< mvpmos >>
rect -500 -414 500 342
<< mvpdiff >>
rect -558 330 -500 342
rect -558 -402 -546 330
rect -512 -402 -500 330
rect -558 -414 -500 -402
rect 500 330 558 342
rect 500 -402 512 330
rect 546 -402 558 330
rect 500 -414 558 -402
<< mvpdiffc >>
rect -546 -402 -512 330
rect 512 -402 546 330
<< poly >>
rect -500 423 500 439
rect -500 389 -484 423
rect 484 389 500 423
rect -500 342 500 389
rect -500 -440 500 -414
<< polycont >>
rect -484 389 484 423
<< locali >>
rect -500 389 -484 423
rect 484 389 500 423
rect -546 330 -512 346
rect -546 -418 -512 -402
rect 512 330 546 346
rect 512 -418 546 -402
<< viali >>
rect -484 389 484 423
rect -546 -402 -512 330
rect 512 -402 546 330
<< metal1 >>
rect -496 423 496 429
rect -496 389 -484 423
rect 484 389 496 423
rect -496 383 496 389
rect -552 330 -506 342
rect -552 -402 -546 330
rect -512 -402 -506 330
rect -552 -414 -506 -402
rect 506 330 552 342
rect 506 -402 512 330
rect 546 -402 552 330
rect 506 -414 552 -402
<< properties >>
string gencell sky130_fd_pr__pfet_g5v0d10v5
string library sky130
string parameters w 3.78 l 5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
