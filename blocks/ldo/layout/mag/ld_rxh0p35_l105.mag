magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1295 -11744 1295 11744
<< xpolycontact >>
rect -35 10484 35 10916
rect -35 -10916 35 -10484
<< xpolyres >>
rect -35 -10484 35 10484
<< viali >>
rect -19 10501 19 10898
rect -19 -10898 19 -10501
<< metal1 >>
rect -25 10898 25 10910
rect -25 10501 -19 10898
rect 19 10501 25 10898
rect -25 10489 25 10501
rect -25 -10501 25 -10489
rect -25 -10898 -19 -10501
rect 19 -10898 25 -10501
rect -25 -10910 25 -10898
<< properties >>
string gencell sky130_fd_pr__res_xhigh_po_0p35
string library sky130
string parameters w 0.350 l 105 m 1 nx 1 wmin 0.350 lmin 0.50 class resistor rho 2000 val 601.075k dummy 0 dw 0.0 term 188.2 sterm 0.0 caplen 0 wmax 0.350 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_xhigh_po_0p35  sky130_fd_pr__res_xhigh_po_0p69 sky130_fd_pr__res_xhigh_po_1p41  sky130_fd_pr__res_xhigh_po_2p85 sky130_fd_pr__res_xhigh_po_5p73} snake 0 full_metal 1 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
