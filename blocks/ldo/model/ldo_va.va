// Behavioural model of the IMPAR capless LDO (blocks/ldo/ldo.sch) at its pins.
// Its parameters are fitted from the transistor-level LDO at tt (VIN 1.9..5.5 V, load
// 0..5 mA, -40/27/125 C, VREF at the bandgap's nominal, 1.238 V) by src/impar/ldo_vamodel.py, which writes them
// as the defaults below: `.model x ldo_va` with no parameters is the fitted LDO.
// dT = T - 27 C, x = V(VIN), r = V(VREF), i = current the regulator delivers.
//
//   regulated   a = r gain (1 + tc1 dT) + kline (x - 3.3) - rout i
//                   + vhi exp((x - 5.5)/shi + thi dT) (1 - khi ln(1 + i/ihi))
//                   - klo slo softplus((vlo + tlo dT - x) / slo)
//   dropout     b = x - i ron (1 + tron dT)
//   DC output   VOUT = smooth min(a, b) = (a + b - sqrt((a - b)^2 + vsm^2)) / 2
//   supply      I(VIN) = iq0 (1 + iqt1 dT + iqt2 dT^2) (1 + iqv (x - 3.3)) + i
//   dynamics    VOUT = DC output - rpk (i - i low-passed by tau)  [Zout = rout +
//               rpk s tau / (1 + s tau)], and cout from VOUT to VSS
// The high-VIN term is the loop gain falling at high VIN (the amplifier's output
// cascode sees most of VIN): VOUT rises at no load and the pass gate's logarithmic
// swing with load current shows through.  The low-VIN term: below about 2.1 V
// (2.3 V at -40 C) the soft-start switch MSR, gated from the hold-off node (about
// VIN) with its source at VREF, loses its drive; the reference node then sags with
// time and VOUT with it.  The term is VOUT on a 1 V/ms falling supply (the rate of
// the project's dropout bench), not a DC value.
// Not modelled: the loop's ringing on a load step (first order only), start-up and
// soft start, PSRR and noise, process corners and mismatch (tt only), VREF other
// than through the gain term, an output that cannot sink current (this one can).
`include "disciplines.vams"
`include "constants.vams"

module ldo_va(vin, vref, vout, vss);
  inout vin, vref, vout, vss;
  electrical vin, vref, vout, vss, nsrc, nlp;

  // fitted parameters: begin (written by impar.ldo_vamodel.write_params)
  parameter real gain = 1.454299;
  parameter real tc1 = -3.063871e-07;
  parameter real kline = -9.352573e-05;
  parameter real rout = 0.01696386 from [0:inf);
  parameter real vhi = 0.01310663;
  parameter real shi = 0.5538501 from (0:inf);
  parameter real thi = 0.005666364;
  parameter real khi = 0.1116606;
  parameter real ihi = 2.849578e-05 from (0:inf);
  parameter real vlo = 2.204544;
  parameter real slo = 0.07879056 from (0:inf);
  parameter real klo = 0.01972247;
  parameter real tlo = -0.001519023;
  parameter real ron = 28.56166 from (0:inf);
  parameter real tron = 0.001958297;
  parameter real vsm = 0.0164571 from (0:inf);
  parameter real iq0 = 4.128178e-05;
  parameter real iqt1 = 0.002051662;
  parameter real iqt2 = -6.357466e-07;
  parameter real iqv = 0.01089385;
  parameter real rpk = 26.03351 from (0:inf);
  parameter real tau = 2.145795e-07 from (0:inf);
  parameter real cout = 1.018105e-10 from [0:inf);
  // fitted parameters: end

  real dt, x, r, i, li, z, sp, a, b, vdc, iq;

  analog begin
    dt = $temperature - 300.15;
    x = V(vin, vss);
    r = V(vref, vss);
    // the regulator's output current: through rpk from the internal source to VOUT
    i = V(nsrc, vout) / rpk;
    // ln(1 + i/ihi), continued linearly (same value and slope at 0) for i < 0
    if (i > 0)
      li = ln(1 + i / ihi);
    else
      li = i / ihi;
    z = (vlo + tlo * dt - x) / slo;
    if (z > 0)
      sp = z + ln(1 + exp(-z));
    else
      sp = ln(1 + exp(z));
    a = r * gain * (1 + tc1 * dt) + kline * (x - 3.3) - rout * i
        + vhi * exp((x - 5.5) / shi + thi * dt) * (1 - khi * li)
        - klo * slo * sp;
    b = x - i * ron * (1 + tron * dt);
    vdc = 0.5 * (a + b - sqrt((a - b) * (a - b) + vsm * vsm));
    // output impedance: V(nlp) is rpk*i low-passed by tau (1-kohm, tau/1k-farad node);
    // at DC it cancels the drop across rpk, within tau of a step it does not
    V(nsrc, vss) <+ vdc + V(nlp, vss);
    I(nsrc, vout) <+ V(nsrc, vout) / rpk;
    I(nlp, vss) <+ (V(nlp, vss) - V(nsrc, vout)) / 1e3;
    I(nlp, vss) <+ ddt(tau / 1e3 * V(nlp, vss));
    I(vout, vss) <+ ddt(cout * V(vout, vss));
    // supply: quiescent current (to zero with VIN) and the current delivered
    iq = iq0 * (1 + iqt1 * dt + iqt2 * dt * dt) * (1 + iqv * (x - 3.3)) * tanh(x / 0.2);
    I(vin, vss) <+ iq + i;
  end
endmodule
