magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1329 -4070 1329 4070
<< xpolycontact >>
rect -69 2810 69 3242
rect -69 -3242 69 -2810
<< ppolyres >>
rect -69 -2810 69 2810
<< viali >>
rect -53 2827 53 3224
rect -53 -3224 53 -2827
<< metal1 >>
rect -59 3224 59 3236
rect -59 2827 -53 3224
rect 53 2827 59 3224
rect -59 2815 59 2827
rect -59 -2827 59 -2815
rect -59 -3224 -53 -2827
rect 53 -3224 59 -2827
rect -59 -3236 59 -3224
<< properties >>
string gencell sky130_fd_pr__res_high_po_0p69
string library sky130
string parameters w 0.690 l 28.255 m 1 nx 1 wmin 0.690 lmin 0.50 class resistor rho 319.8 val 13.66k dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 0.690 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
