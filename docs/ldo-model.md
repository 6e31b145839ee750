# LDO Verilog-A model (hand-over view)

Written by `impar.ldo_vamodel.build` (`make ldo-va`); every number below is measured. The model is `blocks/ldo/model/ldo_va.va` (compiled by OpenVAF into `build/ldo_va/ldo_va.osdi`, loaded in ngspice with `pre_osdi`, placed as `N<name> VIN VREF VOUT VSS <model>` with `.model <model> ldo_va`); its fitted parameters are the defaults in the .va.

## Fit

Transistor level: the schematic netlist of `blocks/ldo/ldo.sch`, tt, VREF an ideal 1.238 V source (tests/cases/ldo_va_fit.spice): per temperature and load a power-up, then VIN falling 5.5 -> 1.8 V at 1 V/ms, read at VIN 1.9, 1.95, 2, 2.05, 2.1, 2.2, 2.3, 2.5, 2.8, 3.3, 3.8, 4.2, 4.6, 5, 5.25, 5.5 V, loads 0, 0.25, 0.5, 1, 2, 3.5, 5 mA, -40, 27, 125 C (336 points). At half the ramp rate VOUT moved at most 0.16 mV from 2.5 V up (at 125 C, 5 mA, 2.5 V: quasi-static), and up to 2.09 mV below it (at -40 C, 0 mA, 1.9 V; see the last section). DC and Iq parameters: least squares of the relative error over every point; rpk and tau: the first-order impedance with the dip and the charge (area) of the transistor-level 0 -> 5 mA step.

## Parameters

| parameter | value | unit | meaning |
|---|---|---|---|
| gain | 1.4543 |  | VOUT / VREF at 27 C, mid-range VIN, no load (divider ratio and the loop's static error) |
| tc1 | -3.0639e-07 | 1/K | relative drift of the gain with temperature |
| kline | -9.3526e-05 | V/V | line regulation in the middle of the VIN range |
| rout | 0.016964 | ohm | output resistance (load regulation) in the middle of the VIN range |
| vhi | 0.013107 | V | rise of VOUT at VIN 5.5 V, 27 C, no load (loop gain falling at high VIN) |
| shi | 0.55385 | V | VIN over which that rise grows e-fold |
| thi | 0.0056664 | 1/K | its temperature coefficient (exponential) |
| khi | 0.11166 |  | fall of that rise per e-fold of load current (the pass gate's logarithmic swing) |
| ihi | 2.8496e-05 | A | load current where that fall starts |
| vlo | 2.2045 | V | VIN below which the soft-start switch MSR (gate on the hold-off node, about VIN; source at VREF) loses its drive and the reference node sags, at 27 C |
| slo | 0.078791 | V | softness of that knee |
| klo | 0.019722 | V/V | slope of VOUT against VIN below the knee (on a 1 V/ms falling supply) |
| tlo | -0.001519 | V/K | temperature coefficient of the knee (MSR's threshold, with body effect) |
| ron | 28.562 | ohm | dropout resistance VIN to VOUT, pass device fully on, 27 C |
| tron | 0.0019583 | 1/K | its temperature coefficient |
| vsm | 0.016457 | V | smoothing of the corner between regulation and dropout |
| iq0 | 4.1282e-05 | A | quiescent current at VIN 3.3 V, 27 C, no load |
| iqt1 | 0.0020517 | 1/K | its linear temperature coefficient |
| iqt2 | -6.3575e-07 | 1/K^2 | its quadratic temperature coefficient |
| iqv | 0.010894 | 1/V | its relative change per volt of VIN |
| rpk | 26.034 | ohm | high-frequency part of the output impedance (first order: rpk s tau / (1 + s tau)) |
| tau | 2.1458e-07 | s | its time constant: the recovery after a load step |
| cout | 1.0181e-10 | F | on-chip output capacitance (cap_mim_m3_1 VOUT to VSS, from the netlist) |

Equations: see the head of the .va.

## Accuracy against the transistor level

| figure | model vs transistor | limit |
|---|---|---|
| VOUT, worst point of the grid | 0.066 % (at 27 C, 5 mA, 1.9 V) | 0.5 % |
| VOUT, rms over the grid | 0.018 % | |
| Iq (supply current less the load), worst point | 1.65 % (at 125 C, 5 mA, 1.9 V) | 10 % |
| dropout: VOUT at VIN 1.9 V, 5 mA, -40 C | 1.7725 V vs 1.7731 V: -0.033 % | 1 % |
| dropout: VOUT at VIN 1.9 V, 5 mA, 27 C | 1.7554 V vs 1.7543 V: +0.066 % | 1 % |
| dropout: VOUT at VIN 1.9 V, 5 mA, 125 C | 1.7288 V vs 1.7298 V: -0.060 % | 1 % |

Planted fault: the gain 1 % high gives 1.06 % at the worst point: refused by the 0.5 % check.

VOUT, transistor level (T) and model (M), V:

| C | mA | 1.9 V | 1.95 V | 2 V | 2.05 V | 2.1 V | 2.2 V | 2.3 V | 2.5 V | 2.8 V | 3.3 V | 3.8 V | 4.2 V | 4.6 V | 5 V | 5.25 V | 5.5 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -40 | 0 T | 1.7918 | 1.7928 | 1.7938 | 1.7949 | 1.7959 | 1.7978 | 1.7994 | 1.8003 | 1.8004 | 1.8006 | 1.8007 | 1.8010 | 1.8018 | 1.8035 | 1.8053 | 1.8080 |
| | M | 1.7919 | 1.7931 | 1.7942 | 1.7952 | 1.7962 | 1.7980 | 1.7993 | 1.8003 | 1.8005 | 1.8006 | 1.8008 | 1.8012 | 1.8021 | 1.8039 | 1.8060 | 1.8092 |
| -40 | 1 T | 1.7916 | 1.7927 | 1.7937 | 1.7947 | 1.7958 | 1.7977 | 1.7993 | 1.8002 | 1.8003 | 1.8005 | 1.8006 | 1.8008 | 1.8012 | 1.8024 | 1.8036 | 1.8058 |
| | M | 1.7917 | 1.7930 | 1.7941 | 1.7952 | 1.7961 | 1.7979 | 1.7993 | 1.8003 | 1.8005 | 1.8005 | 1.8006 | 1.8008 | 1.8014 | 1.8024 | 1.8037 | 1.8056 |
| -40 | 5 T | 1.7731 | 1.7918 | 1.7934 | 1.7945 | 1.7956 | 1.7976 | 1.7992 | 1.8001 | 1.8003 | 1.8004 | 1.8005 | 1.8007 | 1.8010 | 1.8017 | 1.8027 | 1.8043 |
| | M | 1.7725 | 1.7915 | 1.7936 | 1.7949 | 1.7959 | 1.7978 | 1.7992 | 1.8002 | 1.8004 | 1.8004 | 1.8005 | 1.8006 | 1.8010 | 1.8017 | 1.8026 | 1.8039 |
| 27 | 0 T | 1.7947 | 1.7957 | 1.7967 | 1.7976 | 1.7984 | 1.7997 | 1.8002 | 1.8004 | 1.8005 | 1.8007 | 1.8009 | 1.8015 | 1.8028 | 1.8057 | 1.8087 | 1.8130 |
| | M | 1.7939 | 1.7951 | 1.7961 | 1.7970 | 1.7979 | 1.7993 | 1.8000 | 1.8004 | 1.8005 | 1.8006 | 1.8010 | 1.8016 | 1.8029 | 1.8056 | 1.8086 | 1.8133 |
| 27 | 1 T | 1.7943 | 1.7954 | 1.7965 | 1.7974 | 1.7983 | 1.7995 | 1.8001 | 1.8003 | 1.8004 | 1.8006 | 1.8008 | 1.8010 | 1.8018 | 1.8035 | 1.8055 | 1.8087 |
| | M | 1.7936 | 1.7949 | 1.7960 | 1.7970 | 1.7979 | 1.7992 | 1.8000 | 1.8004 | 1.8004 | 1.8005 | 1.8007 | 1.8010 | 1.8018 | 1.8034 | 1.8052 | 1.8080 |
| 27 | 5 T | 1.7543 | 1.7914 | 1.7958 | 1.7970 | 1.7980 | 1.7993 | 1.7999 | 1.8002 | 1.8003 | 1.8005 | 1.8007 | 1.8008 | 1.8013 | 1.8024 | 1.8038 | 1.8062 |
| | M | 1.7554 | 1.7912 | 1.7952 | 1.7966 | 1.7976 | 1.7991 | 1.7998 | 1.8003 | 1.8003 | 1.8004 | 1.8005 | 1.8008 | 1.8013 | 1.8024 | 1.8037 | 1.8056 |
| 125 | 0 T | 1.7960 | 1.7974 | 1.7985 | 1.7993 | 1.7998 | 1.8003 | 1.8005 | 1.8006 | 1.8007 | 1.8010 | 1.8014 | 1.8024 | 1.8050 | 1.8103 | 1.8156 | 1.8229 |
| | M | 1.7966 | 1.7976 | 1.7985 | 1.7991 | 1.7996 | 1.8001 | 1.8003 | 1.8004 | 1.8005 | 1.8008 | 1.8014 | 1.8024 | 1.8047 | 1.8095 | 1.8147 | 1.8230 |
| 125 | 1 T | 1.7954 | 1.7970 | 1.7982 | 1.7990 | 1.7995 | 1.8000 | 1.8002 | 1.8004 | 1.8005 | 1.8007 | 1.8010 | 1.8014 | 1.8027 | 1.8056 | 1.8089 | 1.8138 |
| | M | 1.7963 | 1.7975 | 1.7984 | 1.7991 | 1.7995 | 1.8001 | 1.8003 | 1.8004 | 1.8004 | 1.8006 | 1.8009 | 1.8015 | 1.8029 | 1.8057 | 1.8089 | 1.8138 |
| 125 | 5 T | 1.7298 | 1.7766 | 1.7963 | 1.7982 | 1.7990 | 1.7997 | 1.8000 | 1.8002 | 1.8004 | 1.8006 | 1.8008 | 1.8011 | 1.8017 | 1.8035 | 1.8057 | 1.8092 |
| | M | 1.7288 | 1.7766 | 1.7967 | 1.7985 | 1.7992 | 1.7999 | 1.8001 | 1.8003 | 1.8003 | 1.8004 | 1.8007 | 1.8011 | 1.8020 | 1.8040 | 1.8062 | 1.8097 |

## Load step (3.3 V, 27 C, 0 -> 5 -> 0 mA, 100-ns edges)

The transistor-level step at impar.ldo's step grid and TMAX and at half of both: dip, rpk, tau and the settling moved at most 0.05 % (limit 2 %).

| figure | transistor | transistor, half step | model |
|---|---|---|---|
| dip_mv (mV) | 104.1 | 104.1 | 104 |
| overshoot_mv (mV) | 78.08 | 78.07 | 104 |
| undershoot_mv (mV) | 39.08 | 39.13 | 0.2139 |
| settle_up_us (us) | 0.5259 | 0.5257 | 0.4771 |
| settle_down_us (us) | 2.562 | 2.556 | 0.4771 |
| rpk (ohm) | 26.03 | 26.04 | 25.94 |
| tau (s) | 2.146e-07 | 2.145e-07 | 2.154e-07 |

## What the model does not do

- The loop's second-order behaviour: the transistor-level LDO recovers from a load step fast, then slowly, and rings after the 5 -> 0 mA release (undershoot above); the model is first order with one time constant, the same for both edges.
- The asymmetry of the edges: the pass device cannot sink current; the model's output can.
- DC below VIN of about 2.3 V at -40 C (2.1 V at 27 C): there the soft-start switch MSR (gate on the hold-off node, which follows VIN; source at VREF, body at VSS) loses its drive, the reference node then floats on CS and sags with time, and VOUT with it (the loop still regulates to it). The model's low-VIN term is VOUT on the bench's 1 V/ms falling supply, the rate of the project's dropout bench (ldo_dc.spice); a slower fall gives a lower VOUT there.
- Start-up and soft start, the hold-off, and anything with VIN below 1.9 V.
- PSRR, noise, process corners and mismatch (fitted at tt only).
- VREF other than through the gain term (fitted at 1.238 V).

Runtime of the fit flow: 82 s.
