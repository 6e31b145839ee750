magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1545 -2044 1545 2044
<< xpolycontact >>
rect -285 784 285 1216
rect -285 -1216 285 -784
<< xpolyres >>
rect -285 -784 285 784
<< viali >>
rect -269 801 269 1198
rect -269 -1198 269 -801
<< metal1 >>
rect -281 1198 281 1204
rect -281 801 -269 1198
rect 269 801 281 1198
rect -281 795 281 801
rect -281 -801 281 -795
rect -281 -1198 -269 -801
rect 269 -1198 281 -801
rect -281 -1204 281 -1198
<< properties >>
string gencell sky130_fd_pr__res_xhigh_po_2p85
string library sky130
string parameters w 2.850 l 8.0 m 1 nx 1 wmin 2.850 lmin 0.50 class resistor rho 2000 val 5.746k dummy 0 dw 0.0 term 188.2 sterm 0.0 caplen 0 wmax 2.850 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_xhigh_po_0p35  sky130_fd_pr__res_xhigh_po_0p69 sky130_fd_pr__res_xhigh_po_1p41  sky130_fd_pr__res_xhigh_po_2p85 sky130_fd_pr__res_xhigh_po_5p73} snake 0 full_metal 1 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
