* vthref hand analysis: threshold voltage of single kit devices against temperature
* and channel length (ngspice's BSIM4 [vth] at VDS 0.1 V, VBS 0) and VGS at a fixed
* current per square (a second, model-independent definition).  Filled by
* impar.vthref_hand: CORNER, DEVICES (one X line per device), PROBES (echo lines), TEMPS.
{LIB:{CORNER}}
VDL dl 0 0.1
VG g 0 0.5
{DEVICES}
.control
foreach t {TEMPS}
  option temp=$t
  op
{PROBES}
end
.endc
.end
