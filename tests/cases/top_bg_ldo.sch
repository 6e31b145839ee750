v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Top-level bench (issue 7): the bandgap symbol feeds the LDO symbol.
VIN ramps 0 -> 3.3 V in 10 us; at 90 us (start-up done) the load steps 0 -> 5 mA in 100 ns.
The load carries a breakpoint every 2 ns through the edge and 400 ns after it (the time grid
of the converged load-step bench tests/cases/ldo_step.spice); the maximum step is 50 ns elsewhere.
Netlisted by xschem (blocks/ on the symbol path), run by impar.handover.top_bench().} -200 -260 0 0 0.3 0.3 {}
C {bandgap/bandgap.sym} 0 0 0 0 {name=xbg}
C {ldo/ldo.sym} 400 0 0 0 {name=xldo}
C {devices/lab_pin.sym} -100 0 0 0 {name=l12 sig_type=std_logic lab=0,0,0}
T {TRIM[2:0] on 0: code 000, the untrimmed centre (issue 14)} -300 40 0 0 0.25 0.25 {}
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
C {devices/isource.sym} 600 0 0 0 {name=ILOAD value="pwl(0u 0 90u 0 90.002u 0.0001 90.004u 0.0002 90.006u 0.0003 90.008u 0.0004 90.01u 0.0005 90.012u 0.0006 90.014u 0.0007 90.016u 0.0008 90.018u 0.0009 90.02u 0.001 90.022u 0.0011 90.024u 0.0012 90.026u 0.0013 90.028u 0.0014 90.03u 0.0015 90.032u 0.0016 90.034u 0.0017 90.036u 0.0018 90.038u 0.0019 90.04u 0.002 90.042u 0.0021 90.044u 0.0022 90.046u 0.0023 90.048u 0.0024 90.05u 0.0025 90.052u 0.0026 90.054u 0.0027 90.056u 0.0028 90.058u 0.0029 90.06u 0.003 90.062u 0.0031 90.064u 0.0032 90.066u 0.0033 90.068u 0.0034 90.07u 0.0035 90.072u 0.0036 90.074u 0.0037 90.076u 0.0038 90.078u 0.0039 90.08u 0.004 90.082u 0.0041 90.084u 0.0042 90.086u 0.0043 90.088u 0.0044 90.09u 0.0045 90.092u 0.0046 90.094u 0.0047 90.096u 0.0048 90.098u 0.0049 90.1u 0.005 90.102u 0.005 90.104u 0.005 90.106u 0.005 90.108u 0.005 90.11u 0.005 90.112u 0.005 90.114u 0.005 90.116u 0.005 90.118u 0.005 90.12u 0.005 90.122u 0.005 90.124u 0.005 90.126u 0.005 90.128u 0.005 90.13u 0.005 90.132u 0.005 90.134u 0.005 90.136u 0.005 90.138u 0.005 90.14u 0.005 90.142u 0.005 90.144u 0.005 90.146u 0.005 90.148u 0.005 90.15u 0.005 90.152u 0.005 90.154u 0.005 90.156u 0.005 90.158u 0.005 90.16u 0.005 90.162u 0.005 90.164u 0.005 90.166u 0.005 90.168u 0.005 90.17u 0.005 90.172u 0.005 90.174u 0.005 90.176u 0.005 90.178u 0.005 90.18u 0.005 90.182u 0.005 90.184u 0.005 90.186u 0.005 90.188u 0.005 90.19u 0.005 90.192u 0.005 90.194u 0.005 90.196u 0.005 90.198u 0.005 90.2u 0.005 90.202u 0.005 90.204u 0.005 90.206u 0.005 90.208u 0.005 90.21u 0.005 90.212u 0.005 90.214u 0.005 90.216u 0.005 90.218u 0.005 90.22u 0.005 90.222u 0.005 90.224u 0.005 90.226u 0.005 90.228u 0.005 90.23u 0.005 90.232u 0.005 90.234u 0.005 90.236u 0.005 90.238u 0.005 90.24u 0.005 90.242u 0.005 90.244u 0.005 90.246u 0.005 90.248u 0.005 90.25u 0.005 90.252u 0.005 90.254u 0.005 90.256u 0.005 90.258u 0.005 90.26u 0.005 90.262u 0.005 90.264u 0.005 90.266u 0.005 90.268u 0.005 90.27u 0.005 90.272u 0.005 90.274u 0.005 90.276u 0.005 90.278u 0.005 90.28u 0.005 90.282u 0.005 90.284u 0.005 90.286u 0.005 90.288u 0.005 90.29u 0.005 90.292u 0.005 90.294u 0.005 90.296u 0.005 90.298u 0.005 90.3u 0.005 90.302u 0.005 90.304u 0.005 90.306u 0.005 90.308u 0.005 90.31u 0.005 90.312u 0.005 90.314u 0.005 90.316u 0.005 90.318u 0.005 90.32u 0.005 90.322u 0.005 90.324u 0.005 90.326u 0.005 90.328u 0.005 90.33u 0.005 90.332u 0.005 90.334u 0.005 90.336u 0.005 90.338u 0.005 90.34u 0.005 90.342u 0.005 90.344u 0.005 90.346u 0.005 90.348u 0.005 90.35u 0.005 90.352u 0.005 90.354u 0.005 90.356u 0.005 90.358u 0.005 90.36u 0.005 90.362u 0.005 90.364u 0.005 90.366u 0.005 90.368u 0.005 90.37u 0.005 90.372u 0.005 90.374u 0.005 90.376u 0.005 90.378u 0.005 90.38u 0.005 90.382u 0.005 90.384u 0.005 90.386u 0.005 90.388u 0.005 90.39u 0.005 90.392u 0.005 90.394u 0.005 90.396u 0.005 90.398u 0.005 90.4u 0.005 90.402u 0.005 90.404u 0.005 90.406u 0.005 90.408u 0.005 90.41u 0.005 90.412u 0.005 90.414u 0.005 90.416u 0.005 90.418u 0.005 90.42u 0.005 90.422u 0.005 90.424u 0.005 90.426u 0.005 90.428u 0.005 90.43u 0.005 90.432u 0.005 90.434u 0.005 90.436u 0.005 90.438u 0.005 90.44u 0.005 90.442u 0.005 90.444u 0.005 90.446u 0.005 90.448u 0.005 90.45u 0.005 90.452u 0.005 90.454u 0.005 90.456u 0.005 90.458u 0.005 90.46u 0.005 90.462u 0.005 90.464u 0.005 90.466u 0.005 90.468u 0.005 90.47u 0.005 90.472u 0.005 90.474u 0.005 90.476u 0.005 90.478u 0.005 90.48u 0.005 90.482u 0.005 90.484u 0.005 90.486u 0.005 90.488u 0.005 90.49u 0.005 90.492u 0.005 90.494u 0.005 90.496u 0.005 90.498u 0.005 90.5u 0.005)"}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l10 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 600 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -200 200 0 0 {name=MODELS only_toplevel=true value="tcleval(.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
* 1 Tohm from every node to ground keeps the res_xhigh_po model out of false DC points
.option rshunt=1e12)"}
C {devices/code_shown.sym} 300 200 0 0 {name=CONTROL only_toplevel=true value="
.control
option temp=27
tran 2n 120u 0 50n uic
wrdata top_bg_ldo_wave v(vref) v(vout) i(VIN)
.endc"}
