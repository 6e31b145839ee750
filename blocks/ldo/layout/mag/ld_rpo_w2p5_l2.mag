magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1510 -1460 1510 1460
<< poly >>
rect -250 614 250 630
rect -250 580 -234 614
rect 234 580 250 614
rect -250 200 250 580
rect -250 -580 250 -200
rect -250 -614 -234 -580
rect 234 -614 250 -580
rect -250 -630 250 -614
<< polycont >>
rect -234 580 234 614
rect -234 -614 234 -580
<< npolyres >>
rect -250 -200 250 200
<< locali >>
rect -250 580 -234 614
rect 234 580 250 614
rect -250 -614 -234 -580
rect 234 -614 250 -580
<< viali >>
rect -234 580 234 614
rect -234 217 234 580
rect -234 -580 234 -217
rect -234 -614 234 -580
<< metal1 >>
rect -246 614 246 620
rect -246 217 -234 614
rect 234 217 246 614
rect -246 211 246 217
rect -246 -217 246 -211
rect -246 -614 -234 -217
rect 234 -614 246 -217
rect -246 -620 246 -614
<< properties >>
string gencell sky130_fd_pr__res_generic_po
string library sky130
string parameters w 2.5 l 2 m 1 nx 1 wmin 0.330 lmin 1.650 class resistor rho 48.2 val 38.56 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0.4 snake 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 roverlap 0 endcov 100 full_metal 1 hv_guard 0 n_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
