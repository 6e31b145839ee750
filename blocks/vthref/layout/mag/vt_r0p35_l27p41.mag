magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1295 -3985 1295 3985
<< xpolycontact >>
rect -35 2725 35 3157
rect -35 -3157 35 -2725
<< xpolyres >>
rect -35 -2725 35 2725
<< viali >>
rect -19 2742 19 3139
rect -19 -3139 19 -2742
<< metal1 >>
rect -25 3139 25 3151
rect -25 2742 -19 3139
rect 19 2742 25 3139
rect -25 2730 25 2742
rect -25 -2742 25 -2730
rect -25 -3139 -19 -2742
rect 19 -3139 25 -2742
rect -25 -3151 25 -3139
<< properties >>
string gencell sky130_fd_pr__res_xhigh_po_0p35
string library sky130
string parameters w 0.350 l 27.41 m 1 nx 1 wmin 0.350 lmin 0.50 class resistor rho 2000 val 157.704k dummy 0 dw 0.0 term 188.2 sterm 0.0 caplen 0 wmax 0.350 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_xhigh_po_0p35  sky130_fd_pr__res_xhigh_po_0p69 sky130_fd_pr__res_xhigh_po_1p41  sky130_fd_pr__res_xhigh_po_2p85 sky130_fd_pr__res_xhigh_po_5p73} snake 0 full_metal 1 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
