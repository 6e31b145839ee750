magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1545 -3124 1545 3124
<< xpolycontact >>
rect -285 1864 285 2296
rect -285 -2296 285 -1864
<< xpolyres >>
rect -285 -1864 285 1864
<< viali >>
rect -269 1881 269 2278
rect -269 -2278 269 -1881
<< metal1 >>
rect -281 2278 281 2284
rect -281 1881 -269 2278
rect 269 1881 281 2278
rect -281 1875 281 1881
rect -281 -1881 281 -1875
rect -281 -2278 -269 -1881
rect 269 -2278 281 -1881
rect -281 -2284 281 -2278
<< properties >>
string gencell sky130_fd_pr__res_xhigh_po_2p85
string library sky130
string parameters w 2.850 l 18.8 m 1 nx 1 wmin 2.850 lmin 0.50 class resistor rho 2000 val 13.325k dummy 0 dw 0.0 term 188.2 sterm 0.0 caplen 0 wmax 2.850 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_xhigh_po_0p35  sky130_fd_pr__res_xhigh_po_0p69 sky130_fd_pr__res_xhigh_po_1p41  sky130_fd_pr__res_xhigh_po_2p85 sky130_fd_pr__res_xhigh_po_5p73} snake 0 full_metal 1 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
