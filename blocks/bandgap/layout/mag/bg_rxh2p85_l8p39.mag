magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1545 -2083 1545 2083
<< xpolycontact >>
rect -285 823 285 1255
rect -285 -1255 285 -823
<< xpolyres >>
rect -285 -823 285 823
<< viali >>
rect -269 840 269 1237
rect -269 -1237 269 -840
<< metal1 >>
rect -281 1237 281 1243
rect -281 840 -269 1237
rect 269 840 281 1237
rect -281 834 281 840
rect -281 -840 281 -834
rect -281 -1237 -269 -840
rect 269 -1237 281 -840
rect -281 -1243 281 -1237
<< properties >>
string gencell sky130_fd_pr__res_xhigh_po_2p85
string library sky130
string parameters w 2.850 l 8.39 m 1 nx 1 wmin 2.850 lmin 0.50 class resistor rho 2000 val 6.019k dummy 0 dw 0.0 term 188.2 sterm 0.0 caplen 0 wmax 2.850 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_xhigh_po_0p35  sky130_fd_pr__res_xhigh_po_0p69 sky130_fd_pr__res_xhigh_po_1p41  sky130_fd_pr__res_xhigh_po_2p85 sky130_fd_pr__res_xhigh_po_5p73} snake 0 full_metal 1 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
