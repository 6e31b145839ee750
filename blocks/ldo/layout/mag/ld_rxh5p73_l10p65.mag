magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1833 -2309 1833 2309
<< xpolycontact >>
rect -573 1049 573 1481
rect -573 -1481 573 -1049
<< xpolyres >>
rect -573 -1049 573 1049
<< viali >>
rect -557 1066 557 1463
rect -557 -1463 557 -1066
<< metal1 >>
rect -569 1463 569 1469
rect -569 1066 -557 1463
rect 557 1066 569 1463
rect -569 1060 569 1066
rect -569 -1066 569 -1060
rect -569 -1463 -557 -1066
rect 557 -1463 569 -1066
rect -569 -1469 569 -1463
<< properties >>
string gencell sky130_fd_pr__res_xhigh_po_5p73
string library sky130
string parameters w 5.730 l 10.65 m 1 nx 1 wmin 5.730 lmin 0.50 class resistor rho 2000 val 3.782k dummy 0 dw 0.0 term 188.2 sterm 0.0 caplen 0 wmax 5.730 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_xhigh_po_0p35  sky130_fd_pr__res_xhigh_po_0p69 sky130_fd_pr__res_xhigh_po_1p41  sky130_fd_pr__res_xhigh_po_2p85 sky130_fd_pr__res_xhigh_po_5p73} snake 0 full_metal 1 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
