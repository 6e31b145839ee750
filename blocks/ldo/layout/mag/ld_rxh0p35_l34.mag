magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1295 -4644 1295 4644
<< xpolycontact >>
rect -35 3384 35 3816
rect -35 -3816 35 -3384
<< xpolyres >>
rect -35 -3384 35 3384
<< viali >>
rect -19 3401 19 3798
rect -19 -3798 19 -3401
<< metal1 >>
rect -25 3798 25 3810
rect -25 3401 -19 3798
rect 19 3401 25 3798
rect -25 3389 25 3401
rect -25 -3401 25 -3389
rect -25 -3798 -19 -3401
rect 19 -3798 25 -3401
rect -25 -3810 25 -3798
<< properties >>
string gencell sky130_fd_pr__res_xhigh_po_0p35
string library sky130
string parameters w 0.350 l 34 m 1 nx 1 wmin 0.350 lmin 0.50 class resistor rho 2000 val 195.361k dummy 0 dw 0.0 term 188.2 sterm 0.0 caplen 0 wmax 0.350 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_xhigh_po_0p35  sky130_fd_pr__res_xhigh_po_0p69 sky130_fd_pr__res_xhigh_po_1p41  sky130_fd_pr__res_xhigh_po_2p85 sky130_fd_pr__res_xhigh_po_5p73} snake 0 full_metal 1 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
