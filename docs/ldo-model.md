# LDO Verilog-A model (hand-over view)

Written by `impar.ldo_vamodel.build` (`make ldo-va`); every number below is measured. The model is `blocks/ldo/model/ldo_va.va` (compiled by OpenVAF into `build/ldo_va/ldo_va.osdi`, loaded in ngspice with `pre_osdi`, placed as `N<name> VIN VREF VOUT VSS <model>` with `.model <model> ldo_va`); its fitted parameters are the defaults in the .va.

## Fit

Transistor level: the schematic netlist of `blocks/ldo/ldo.sch`, tt, VREF an ideal 1.22 V source (tests/cases/ldo_va_fit.spice): per temperature and load a power-up, then VIN falling 5.5 -> 1.8 V at 1 V/ms, read at VIN 1.9, 1.95, 2, 2.05, 2.1, 2.2, 2.3, 2.5, 2.8, 3.3, 3.8, 4.2, 4.6, 5, 5.25, 5.5 V, loads 0, 0.25, 0.5, 1, 2, 3.5, 5 mA, -40, 27, 125 C (336 points). At half the ramp rate VOUT moved at most 0.16 mV from 2.5 V up (at 125 C, 5 mA, 2.5 V: quasi-static), and up to 1.92 mV below it (at -40 C, 0 mA, 1.9 V; see the last section). DC and Iq parameters: least squares of the relative error over every point; rpk and tau: the first-order impedance with the dip and the charge (area) of the transistor-level 0 -> 5 mA step.

## Parameters

| parameter | value | unit | meaning |
|---|---|---|---|
| gain | 1.478 |  | VOUT / VREF at 27 C, mid-range VIN, no load (divider ratio and the loop's static error) |
| tc1 | -4.3079e-07 | 1/K | relative drift of the gain with temperature |
| kline | -0.00010543 | V/V | line regulation in the middle of the VIN range |
| rout | 0.016767 | ohm | output resistance (load regulation) in the middle of the VIN range |
| vhi | 0.01342 | V | rise of VOUT at VIN 5.5 V, 27 C, no load (loop gain falling at high VIN) |
| shi | 0.55635 | V | VIN over which that rise grows e-fold |
| thi | 0.0056606 | 1/K | its temperature coefficient (exponential) |
| khi | 0.11078 |  | fall of that rise per e-fold of load current (the pass gate's logarithmic swing) |
| ihi | 2.6889e-05 | A | load current where that fall starts |
| vlo | 2.1683 | V | VIN below which the soft-start switch MSR (gate on the hold-off node, about VIN; source at VREF) loses its drive and the reference node sags, at 27 C |
| slo | 0.087728 | V | softness of that knee |
| klo | 0.020405 | V/V | slope of VOUT against VIN below the knee (on a 1 V/ms falling supply) |
| tlo | -0.0016209 | V/K | temperature coefficient of the knee (MSR's threshold, with body effect) |
| ron | 28.509 | ohm | dropout resistance VIN to VOUT, pass device fully on, 27 C |
| tron | 0.0019716 | 1/K | its temperature coefficient |
| vsm | 0.016635 | V | smoothing of the corner between regulation and dropout |
| iq0 | 4.0883e-05 | A | quiescent current at VIN 3.3 V, 27 C, no load |
| iqt1 | 0.00218 | 1/K | its linear temperature coefficient |
| iqt2 | -6.7129e-07 | 1/K^2 | its quadratic temperature coefficient |
| iqv | 0.011209 | 1/V | its relative change per volt of VIN |
| rpk | 26.034 | ohm | high-frequency part of the output impedance (first order: rpk s tau / (1 + s tau)) |
| tau | 2.1644e-07 | s | its time constant: the recovery after a load step |
| cout | 1.0181e-10 | F | on-chip output capacitance (cap_mim_m3_1 VOUT to VSS, from the netlist) |

Equations: see the head of the .va.

## Accuracy against the transistor level

| figure | model vs transistor | limit |
|---|---|---|
| VOUT, worst point of the grid | 0.070 % (at 27 C, 5 mA, 1.9 V) | 0.5 % |
| VOUT, rms over the grid | 0.017 % | |
| Iq (supply current less the load), worst point | 1.62 % (at 125 C, 5 mA, 1.9 V) | 10 % |
| dropout: VOUT at VIN 1.9 V, 5 mA, -40 C | 1.7732 V vs 1.7738 V: -0.037 % | 1 % |
| dropout: VOUT at VIN 1.9 V, 5 mA, 27 C | 1.7558 V vs 1.7546 V: +0.070 % | 1 % |
| dropout: VOUT at VIN 1.9 V, 5 mA, 125 C | 1.7289 V vs 1.7298 V: -0.051 % | 1 % |

Planted fault: the gain 1 % high gives 1.06 % at the worst point: refused by the 0.5 % check.

VOUT, transistor level (T) and model (M), V:

| C | mA | 1.9 V | 1.95 V | 2 V | 2.05 V | 2.1 V | 2.2 V | 2.3 V | 2.5 V | 2.8 V | 3.3 V | 3.8 V | 4.2 V | 4.6 V | 5 V | 5.25 V | 5.5 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -40 | 0 T | 1.7949 | 1.7959 | 1.7970 | 1.7980 | 1.7990 | 1.8009 | 1.8024 | 1.8031 | 1.8032 | 1.8033 | 1.8035 | 1.8038 | 1.8046 | 1.8063 | 1.8082 | 1.8109 |
| | M | 1.7950 | 1.7962 | 1.7973 | 1.7983 | 1.7993 | 1.8010 | 1.8022 | 1.8031 | 1.8033 | 1.8033 | 1.8036 | 1.8040 | 1.8049 | 1.8068 | 1.8089 | 1.8121 |
| -40 | 1 T | 1.7947 | 1.7958 | 1.7968 | 1.7979 | 1.7989 | 1.8008 | 1.8023 | 1.8030 | 1.8031 | 1.8032 | 1.8034 | 1.8035 | 1.8040 | 1.8052 | 1.8065 | 1.8086 |
| | M | 1.7948 | 1.7961 | 1.7972 | 1.7983 | 1.7993 | 1.8010 | 1.8021 | 1.8031 | 1.8032 | 1.8033 | 1.8034 | 1.8036 | 1.8041 | 1.8052 | 1.8065 | 1.8084 |
| -40 | 5 T | 1.7738 | 1.7948 | 1.7965 | 1.7976 | 1.7987 | 1.8007 | 1.8022 | 1.8029 | 1.8030 | 1.8032 | 1.8033 | 1.8034 | 1.8037 | 1.8045 | 1.8054 | 1.8071 |
| | M | 1.7732 | 1.7944 | 1.7967 | 1.7980 | 1.7990 | 1.8008 | 1.8020 | 1.8030 | 1.8031 | 1.8032 | 1.8032 | 1.8034 | 1.8037 | 1.8045 | 1.8054 | 1.8067 |
| 27 | 0 T | 1.7978 | 1.7988 | 1.7998 | 1.8007 | 1.8015 | 1.8026 | 1.8030 | 1.8032 | 1.8033 | 1.8035 | 1.8037 | 1.8042 | 1.8056 | 1.8086 | 1.8116 | 1.8160 |
| | M | 1.7971 | 1.7983 | 1.7993 | 1.8002 | 1.8010 | 1.8022 | 1.8028 | 1.8032 | 1.8033 | 1.8034 | 1.8037 | 1.8043 | 1.8057 | 1.8084 | 1.8115 | 1.8163 |
| 27 | 1 T | 1.7975 | 1.7986 | 1.7996 | 1.8005 | 1.8013 | 1.8024 | 1.8029 | 1.8030 | 1.8032 | 1.8033 | 1.8035 | 1.8038 | 1.8045 | 1.8063 | 1.8084 | 1.8116 |
| | M | 1.7968 | 1.7981 | 1.7992 | 1.8001 | 1.8010 | 1.8021 | 1.8028 | 1.8031 | 1.8032 | 1.8033 | 1.8034 | 1.8038 | 1.8046 | 1.8062 | 1.8080 | 1.8109 |
| 27 | 5 T | 1.7546 | 1.7936 | 1.7988 | 1.8001 | 1.8010 | 1.8022 | 1.8027 | 1.8029 | 1.8031 | 1.8033 | 1.8034 | 1.8036 | 1.8040 | 1.8052 | 1.8066 | 1.8090 |
| | M | 1.7558 | 1.7936 | 1.7984 | 1.7997 | 1.8007 | 1.8020 | 1.8027 | 1.8030 | 1.8031 | 1.8031 | 1.8033 | 1.8035 | 1.8040 | 1.8052 | 1.8064 | 1.8085 |
| 125 | 0 T | 1.7993 | 1.8006 | 1.8016 | 1.8023 | 1.8027 | 1.8031 | 1.8032 | 1.8034 | 1.8035 | 1.8037 | 1.8042 | 1.8052 | 1.8079 | 1.8133 | 1.8187 | 1.8261 |
| | M | 1.7999 | 1.8009 | 1.8016 | 1.8021 | 1.8025 | 1.8029 | 1.8031 | 1.8032 | 1.8033 | 1.8035 | 1.8041 | 1.8052 | 1.8076 | 1.8124 | 1.8178 | 1.8262 |
| 125 | 1 T | 1.7988 | 1.8002 | 1.8013 | 1.8019 | 1.8024 | 1.8028 | 1.8030 | 1.8031 | 1.8033 | 1.8035 | 1.8037 | 1.8042 | 1.8054 | 1.8085 | 1.8118 | 1.8168 |
| | M | 1.7995 | 1.8007 | 1.8015 | 1.8020 | 1.8024 | 1.8028 | 1.8030 | 1.8031 | 1.8032 | 1.8033 | 1.8036 | 1.8043 | 1.8057 | 1.8085 | 1.8117 | 1.8168 |
| 125 | 5 T | 1.7298 | 1.7773 | 1.7992 | 1.8011 | 1.8019 | 1.8025 | 1.8027 | 1.8029 | 1.8031 | 1.8034 | 1.8036 | 1.8038 | 1.8045 | 1.8063 | 1.8085 | 1.8121 |
| | M | 1.7289 | 1.7771 | 1.7995 | 1.8014 | 1.8021 | 1.8027 | 1.8029 | 1.8030 | 1.8031 | 1.8031 | 1.8034 | 1.8038 | 1.8048 | 1.8068 | 1.8091 | 1.8126 |

## Load step (3.3 V, 27 C, 0 -> 5 -> 0 mA, 100-ns edges)

The transistor-level step at impar.ldo's step grid and TMAX and at half of both: dip, rpk, tau and the settling moved at most 1.68 % (limit 2 %).

| figure | transistor | transistor, half step | model |
|---|---|---|---|
| dip_mv (mV) | 104.3 | 104.3 | 104.2 |
| overshoot_mv (mV) | 77.79 | 77.78 | 104.2 |
| undershoot_mv (mV) | 40.34 | 40.36 | 0.2195 |
| settle_up_us (us) | 0.5324 | 0.5413 | 0.48 |
| settle_down_us (us) | 2.733 | 2.725 | 0.48 |
| rpk (ohm) | 26.03 | 26.04 | 25.94 |
| tau (s) | 2.164e-07 | 2.164e-07 | 2.172e-07 |

## What the model does not do

- The loop's second-order behaviour: the transistor-level LDO recovers from a load step fast, then slowly, and rings after the 5 -> 0 mA release (undershoot above); the model is first order with one time constant, the same for both edges.
- The asymmetry of the edges: the pass device cannot sink current; the model's output can.
- DC below VIN of about 2.3 V at -40 C (2.1 V at 27 C): there the soft-start switch MSR (gate on the hold-off node, which follows VIN; source at VREF, body at VSS) loses its drive, the reference node then floats on CS and sags with time, and VOUT with it (the loop still regulates to it). The model's low-VIN term is VOUT on the bench's 1 V/ms falling supply, the rate of the project's dropout bench (ldo_dc.spice); a slower fall gives a lower VOUT there.
- Start-up and soft start, the hold-off, and anything with VIN below 1.9 V.
- PSRR, noise, process corners and mismatch (fitted at tt only).
- VREF other than through the gain term (fitted at 1.22 V).

Runtime of the fit flow: 254 s.
