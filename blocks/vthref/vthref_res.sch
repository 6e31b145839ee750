v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vthref_res: R = 8 x res_xhigh_po_0p35 L 27.41 in series, VREF to VSS} -900 -760 0 0 0.5 0.5 {}
T {I = VREF / R, about 0.5 uA at 27 C.
RD0/RD1: end dummies (all terminals on VSS).} -900 620 0 0 0.3 0.3 {}
N -900 560 -250 560 {}
N -250 560 -200 560 {}
N -200 560 0 560 {}
N 0 560 200 560 {}
N -900 -500 0 -500 {}
N 0 -500 0 -470 {}
N -20 -440 -60 -440 {}
N 0 -410 0 -350 {}
N -20 -320 -60 -320 {}
N 0 -290 0 -230 {}
N -20 -200 -60 -200 {}
N 0 -170 0 -110 {}
N -20 -80 -60 -80 {}
N 0 -50 0 10 {}
N -20 40 -60 40 {}
N 0 70 0 130 {}
N -20 160 -60 160 {}
N 0 190 0 250 {}
N -20 280 -60 280 {}
N 0 310 0 370 {}
N -20 400 -60 400 {}
N 0 430 0 560 {}
N -60 -440 -60 -320 {}
N -60 -320 -60 -200 {}
N -60 -200 -60 -80 {}
N -60 -80 -60 40 {}
N -60 40 -60 160 {}
N -60 160 -60 280 {}
N -60 280 -60 400 {}
N -60 400 -60 520 {}
N -60 520 -200 520 {}
N -200 520 -200 560 {}
N -270 0 -270 60 {}
N -270 60 -250 60 {}
N -250 -30 -210 -30 {}
N -210 -30 -210 30 {}
N -210 30 -250 30 {}
N -250 30 -250 60 {}
N -250 60 -250 560 {}
N 180 0 180 60 {}
N 180 60 200 60 {}
N 200 -30 240 -30 {}
N 240 -30 240 30 {}
N 240 30 200 30 {}
N 200 30 200 60 {}
N 200 60 200 560 {}
C {devices/iopin.sym} -900 -500 0 0 {name=p_VREF lab=VREF}
C {devices/iopin.sym} -900 560 0 1 {name=p_VSS lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -440 0 0 {name=R7 L=27.41 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -320 0 0 {name=R6 L=27.41 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -200 0 0 {name=R5 L=27.41 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -80 0 0 {name=R4 L=27.41 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 40 0 0 {name=R3 L=27.41 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 160 0 0 {name=R2 L=27.41 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 280 0 0 {name=R1 L=27.41 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 400 0 0 {name=R0 L=27.41 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -250 0 0 0 {name=RD0 L=27.41 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 0 0 0 {name=RD1 L=27.41 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
