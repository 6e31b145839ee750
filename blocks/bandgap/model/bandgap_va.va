// Behavioural model of the IMPAR bandgap (blocks/bandgap/bandgap.sch).
// Parameters are fitted from the transistor-level benches by src/impar/vamodel.py
// and passed on the .model line; the defaults here are placeholders only.
//   VREF(T, VDD) = vr0 + vt1 dT + vt2 dT^2 + vt3 dT^3 + vs1 (VDD - 3.3) + vs2 (VDD - 3.3) dT
//   supply current  = iq0 (1 + it1 dT + it2 dT^2) (1 + is1 (VDD - 3.3)) once VDD > von
//   start-up: VREF follows its target through a first-order lag (tau) once VDD > von
//   PSRR: first-order coupling of dVDD/dt to VREF (kpsrr = |H(1 kHz)| / (2 pi 1 kHz))
//   trim (issue 14): TRIM[2:0] (trim2 trim1 trim0, CMOS levels of VDD) read as two's
//   complement code -4..+3 moves VREF by code * lsb * T/300.15 (the step is PTAT: it is
//   the string current times a trim unit of R2)
`include "disciplines.vams"
`include "constants.vams"

module bandgap_va(vdd, vss, vref, trim2, trim1, trim0);
  inout vdd, vss, vref;
  input trim2, trim1, trim0;
  electrical vdd, vss, vref, vint, trim2, trim1, trim0;

  parameter real vr0 = 1.22;
  parameter real vt1 = 0.0;
  parameter real vt2 = 0.0;
  parameter real vt3 = 0.0;
  parameter real vs1 = 0.0;
  parameter real vs2 = 0.0;
  parameter real iq0 = 7e-6;
  parameter real it1 = 0.0;
  parameter real it2 = 0.0;
  parameter real is1 = 0.0;
  parameter real von = 1.8;
  parameter real tau = 5e-6 from (0:inf);
  parameter real kpsrr = 0.0;
  parameter real rout = 1e3 from (0:inf);
  parameter real lsb = 0.006;

  real dt, vs, target, on, code;

  analog begin
    dt = $temperature - 300.15;
    vs = V(vdd, vss);
    on = 0.5 * (1 + tanh((vs - von) / 0.05));
    // each trim input is a logic 1 above VDD/2 (smooth, for the simulator)
    code = -4 * 0.5 * (1 + tanh((V(trim2, vss) - vs / 2) / 0.05))
           + 2 * 0.5 * (1 + tanh((V(trim1, vss) - vs / 2) / 0.05))
           + 0.5 * (1 + tanh((V(trim0, vss) - vs / 2) / 0.05));
    target = on * (vr0 + vt1 * dt + vt2 * dt * dt + vt3 * dt * dt * dt
                   + vs1 * (vs - 3.3) + vs2 * (vs - 3.3) * dt
                   + code * lsb * (dt + 300.15) / 300.15);
    // first-order start-up lag on an internal node (1-F capacitor, tau-ohm resistor)
    I(vint, vss) <+ (V(vint, vss) - target) / tau;
    I(vint, vss) <+ ddt(V(vint, vss));
    // output: the lagged target plus the supply feed-through, through rout
    I(vref, vss) <+ (V(vref, vss) - V(vint, vss) - kpsrr * ddt(vs)) / rout;
    I(vdd, vss) <+ on * iq0 * (1 + it1 * dt + it2 * dt * dt) * (1 + is1 * (vs - 3.3));
  end
endmodule
