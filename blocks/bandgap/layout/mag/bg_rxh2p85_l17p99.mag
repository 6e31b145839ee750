magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1545 -3043 1545 3043
<< xpolycontact >>
rect -285 1783 285 2215
rect -285 -2215 285 -1783
<< xpolyres >>
rect -285 -1783 285 1783
<< viali >>
rect -269 1800 269 2197
rect -269 -2197 269 -1800
<< metal1 >>
rect -281 2197 281 2203
rect -281 1800 -269 2197
rect 269 1800 281 2197
rect -281 1794 281 1800
rect -281 -1800 281 -1794
rect -281 -2197 -269 -1800
rect 269 -2197 281 -1800
rect -281 -2203 281 -2197
<< properties >>
string gencell sky130_fd_pr__res_xhigh_po_2p85
string library sky130
string parameters w 2.850 l 17.99 m 1 nx 1 wmin 2.850 lmin 0.50 class resistor rho 2000 val 12.756k dummy 0 dw 0.0 term 188.2 sterm 0.0 caplen 0 wmax 2.850 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_xhigh_po_0p35  sky130_fd_pr__res_xhigh_po_0p69 sky130_fd_pr__res_xhigh_po_1p41  sky130_fd_pr__res_xhigh_po_2p85 sky130_fd_pr__res_xhigh_po_5p73} snake 0 full_metal 1 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
