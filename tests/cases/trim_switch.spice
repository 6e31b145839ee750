* trim analysis bench (impar.trim_hand): one thick-oxide NMOS trim switch
* (nfet_g5v0d10v5) as it sits at the foot of the output divider Rc (bandgap v3), its
* source a few tens of mV above VSS.
* On: gate at VDD, the string current istr forced through it, source held at vs
* (the segment voltage below it at the temperature) by an ideal source: Ron = (v(d) - v(s)) / istr.
* Off: gate at 0, drain voff above the source (the voltage of the largest segment):
* the channel current (drain to source) and the junction current into the body.
* Loops: temperature (with its vs, istr, voff) and supply, in one library load.
{LIB:{CORNER}}
.param vdd=3.3 vs=0.7 istr=1u voff=20m
VG g 0 {vdd}
VSRC s 0 {vs}
ID 0 d {istr}
XON d g s 0 sky130_fd_pr__nfet_g5v0d10v5 W={W} L={L} nf={NF} m=1 mult=1
VGO go 0 0
VDO do 0 {vs+voff}
VSO so 0 {vs}
VBO bo 0 0
XOFF do go so bo sky130_fd_pr__nfet_g5v0d10v5 W={W} L={L} nf={NF} m=1 mult=1
.control
* every list ends in a padding 0 (impar.trim_hand._vec): loop to length - 1
compose temps values {TEMPS}
compose vss values {VSS}
compose istrs values {ISTRS}
compose voffs values {VOFFS}
let k = 0
while k < length(temps) - 1
  let t = temps[k]
  let a = vss[k]
  let b = istrs[k]
  let c = voffs[k]
  foreach v {VDDS}
    alterparam vdd=$v
    alterparam vs=$&a
    alterparam istr=$&b
    alterparam voff=$&c
    reset
    * reset returns ngspice to 27 C: the temperature is set after it
    option temp=$&t
    op
    let ron = (v(d) - v(s)) / b
    let ich = i(VSO)
    let ibody = i(VBO)
    echo "@r temp=$&t vdd=$v ron=$&ron ich=$&ich ibody=$&ibody"
  end
  let k = k + 1
end
.endc
.end
