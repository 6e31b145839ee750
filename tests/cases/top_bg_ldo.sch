v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Top-level bench (issue 7): the bandgap symbol feeds the LDO symbol.
VIN ramps 0 -> 3.3 V in 10 us; at 40 us the load steps 0 -> 5 mA in 100 ns.
Netlisted by xschem (blocks/ on the symbol path), run by impar.handover.top_bench().} -200 -260 0 0 0.3 0.3 {}
C {bandgap/bandgap.sym} 0 0 0 0 {name=xbg}
C {ldo/ldo.sym} 400 0 0 0 {name=xldo}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 0 80 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 100 0 0 1 {name=l3 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 300 0 0 0 {name=l4 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l5 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 400 80 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 500 0 0 1 {name=l7 sig_type=std_logic lab=vout}
C {devices/vsource.sym} -200 0 0 0 {name=VIN value="pwl(0 0 10u 3.3)"}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l8 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -200 30 0 0 {name=l9 sig_type=std_logic lab=0}
C {devices/isource.sym} 600 0 0 0 {name=ILOAD value="pwl(0 0 40u 0 40.1u 5m)"}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l10 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 600 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -200 200 0 0 {name=MODELS only_toplevel=true value="tcleval(.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
* 1 Tohm from every node to ground keeps the res_xhigh_po model out of false DC points
.option rshunt=1e12)"}
C {devices/code_shown.sym} 300 200 0 0 {name=CONTROL only_toplevel=true value="
.control
option temp=27
tran 50n 70u uic
wrdata top_bg_ldo_wave v(vref) v(vout) i(VIN)
.endc"}
