magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1329 -6394 1329 6394
<< xpolycontact >>
rect -69 5134 69 5566
rect -69 -5566 69 -5134
<< ppolyres >>
rect -69 -5134 69 5134
<< viali >>
rect -53 5151 53 5548
rect -53 -5548 53 -5151
<< metal1 >>
rect -59 5548 59 5560
rect -59 5151 -53 5548
rect 53 5151 59 5548
rect -59 5139 59 5151
rect -59 -5151 59 -5139
rect -59 -5548 -53 -5151
rect 53 -5548 59 -5151
rect -59 -5560 59 -5548
<< properties >>
string gencell sky130_fd_pr__res_high_po_0p69
string library sky130
string parameters w 0.690 l 51.5 m 1 nx 1 wmin 0.690 lmin 0.50 class resistor rho 319.8 val 24.433k dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 0.690 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
