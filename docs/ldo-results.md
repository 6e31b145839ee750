# LDO (issue 15, v2): results

Written by `impar.ldo.write_report` from the last characterisation (`make char`); every number below is measured by a bench or by the kit-data decks of `impar.ldo_hand`.

## Block

Capless 1.8-V LDO for a 2.5-5.5 V rail, fed by the bandgap's VREF (after the thesis's VREF_9 regulator, `../shared/references/000_c9c02ce4a5fe4b3d.txt` lines 1709-1724). Hierarchical schematic `blocks/ldo/ldo.sch` with sub-blocks ldo_bias, ldo_holdoff, ldo_ea, ldo_pass, ldo_div; symbol `blocks/ldo/ldo.sym` (VIN VREF VOUT VSS).

- pass device pfet_g5v0d10v5 W = 600 um, L = 0.5 um; output capacitor 101.8 pF of cap_mim_m3_1, damped by RSN (res_generic_po) and CSN (153 pF of cap_mim_m3_2 stacked over it);
- error amplifier: NMOS pair W = 80 / L = 4 um on a 6-unit tail, symmetric folded cascode (14 units in each output branch), output on the pass gate X;
- compensation by current buffers: CCN (9.7 pF) from VOUT into the NMOS cascode's source (the dip path: a fall of VOUT pulls X down through the cascode), CCP (6.5 pF) into the PMOS cascode's source (the release path), and a Miller capacitor CM (0.81 pF) from X to VOUT;
- start-up: until the bias current exists the hold-off keeps the pass gate at VIN and the soft-start node at 0; after the release the reference ramps with RS x CS and VOUT follows;
- divider 11+23 units of res_xhigh_po_5p73 L = 10.65 um (beta = 0.6765), with end dummies.

Schematics:

![ldo](img/ldo_sch.png)

![ldo_bias](img/ldo_bias_sch.png)

![ldo_holdoff](img/ldo_holdoff_sch.png)

![ldo_ea](img/ldo_ea_sch.png)

![ldo_pass](img/ldo_pass_sch.png)

![ldo_div](img/ldo_div_sch.png)

## Spec table (spec/ldo.csv)

| parameter | unit | brief | active | measured (condition: value) | worst margin | status |
|---|---|---|---|---|---|---|
| Output voltage | V | = 1.8 | 1.764 .. 1.836 | tt 27C 0mA 2.5V: 1.803<br>tt 27C 1mA 2.5V: 1.804<br>tt 27C 5mA 2.5V: 1.804<br>tt 27C 0mA 3.3V: 1.804<br>tt 27C 1mA 3.3V: 1.805<br>tt 27C 5mA 3.3V: 1.805<br>tt 27C 0mA 5.5V: 1.816<br>tt 27C 1mA 5.5V: 1.812<br>tt 27C 5mA 5.5V: 1.809<br>tt 27C 0mA 2.5V ramp: 1.805<br>tt 27C 0mA 5.5V ramp: 1.816<br>tt 27C 5mA 2.5V ramp: 1.804<br>tt 27C 5mA 5.5V ramp: 1.809<br>ss 125C 0mA 2.5V: 1.794<br>ss 125C 1mA 2.5V: 1.795<br>ss 125C 5mA 2.5V: 1.794<br>ss 125C 0mA 3.3V: 1.795<br>ss 125C 1mA 3.3V: 1.795<br>ss 125C 5mA 3.3V: 1.795<br>ss 125C 0mA 5.5V: 1.813<br>ss 125C 1mA 5.5V: 1.804<br>ss 125C 5mA 5.5V: 1.8<br>ss 125C 0mA 2.5V ramp: 1.795<br>ss 125C 0mA 5.5V ramp: 1.813<br>ss 125C 5mA 2.5V ramp: 1.794<br>ss 125C 5mA 5.5V ramp: 1.799<br>ff -40C 0mA 2.5V: 1.799<br>ff -40C 1mA 2.5V: 1.801<br>ff -40C 5mA 2.5V: 1.801<br>ff -40C 0mA 3.3V: 1.8<br>ff -40C 1mA 3.3V: 1.802<br>ff -40C 5mA 3.3V: 1.801<br>ff -40C 0mA 5.5V: 1.808<br>ff -40C 1mA 5.5V: 1.807<br>ff -40C 5mA 5.5V: 1.805<br>ff -40C 0mA 2.5V ramp: 1.801<br>ff -40C 0mA 5.5V ramp: 1.809<br>ff -40C 5mA 2.5V ramp: 1.801<br>ff -40C 5mA 5.5V ramp: 1.805 | 0.02017 | **PASS** |
| Load current range (maximum tested with VOUT in window) | mA | >= 5 | >= 5 | tt 27C: 5<br>ss 125C: 5<br>ff -40C: 5 | 0 | **PASS** |
| On-chip output capacitance (cap_mim_m3_1) | pF | >= 100 | >= 100 | netlist: 101.8 | 1.811 | **PASS** |
| Dropout at 5 mA (VIN - VOUT where VOUT is 1 % below its 3.3-V value) | mV | <= 300 | <= 300 | tt 27C 5mA: 149<br>ss 125C 5mA: 193<br>ff -40C 5mA: 116.2 | 107 | **PASS** |
| Quiescent current at no load (divider included; bandgap reported apart) | uA | <= 50 | <= 50 | tt 27C 5.5V 0mA: 42.14<br>ss 125C 5.5V 0mA: 48.17<br>ff -40C 5.5V 0mA: 37.51 | 1.825 | **PASS** |
| Phase margin by loop-gain probe | deg | >= 45 | >= 45 | tt 27C 2.5V 0mA drain: 52.07<br>tt 27C 2.5V 0mA fb: 73.7<br>tt 27C 2.5V 5mA drain: 55.51<br>tt 27C 2.5V 5mA fb: 82.91<br>tt 27C 3.3V 0mA drain: 51.75<br>tt 27C 3.3V 0mA fb: 73.52<br>tt 27C 3.3V 5mA drain: 55.34<br>tt 27C 3.3V 5mA fb: 82.86<br>tt 27C 5.5V 0mA drain: 52.22<br>tt 27C 5.5V 0mA fb: 73.18<br>tt 27C 5.5V 5mA drain: 56.06<br>tt 27C 5.5V 5mA fb: 82.32<br>ss 125C 2.5V 0mA drain: 53.4<br>ss 125C 2.5V 0mA fb: 72<br>ss 125C 2.5V 5mA drain: 55.26<br>ss 125C 2.5V 5mA fb: 82.91<br>ss 125C 3.3V 0mA drain: 53.09<br>ss 125C 3.3V 0mA fb: 71.78<br>ss 125C 3.3V 5mA drain: 54.87<br>ss 125C 3.3V 5mA fb: 82.9<br>ss 125C 5.5V 0mA drain: 55.68<br>ss 125C 5.5V 0mA fb: 72.65<br>ss 125C 5.5V 5mA drain: 55.58<br>ss 125C 5.5V 5mA fb: 82.55<br>ff -40C 2.5V 0mA drain: 50.52<br>ff -40C 2.5V 0mA fb: 74.31<br>ff -40C 2.5V 5mA drain: 56.33<br>ff -40C 2.5V 5mA fb: 82.69<br>ff -40C 3.3V 0mA drain: 50.16<br>ff -40C 3.3V 0mA fb: 74.12<br>ff -40C 3.3V 5mA drain: 56.39<br>ff -40C 3.3V 5mA fb: 82.62<br>ff -40C 5.5V 0mA drain: 49.42<br>ff -40C 5.5V 0mA fb: 72.98<br>ff -40C 5.5V 5mA drain: 57.16<br>ff -40C 5.5V 5mA fb: 81.85 | 4.423 | **PASS** |
| Output dip on a 0 to 5 mA step with a 100 ns edge | mV | <= 150 | <= 150 | tt 27C 2.5V: 105.8<br>tt 27C 3.3V: 104.1<br>tt 27C 5.5V: 102<br>ss 125C 2.5V: 134.3<br>ss 125C 3.3V: 132.7<br>ss 125C 5.5V: 130.5<br>ff -40C 2.5V: 87.91<br>ff -40C 3.3V: 86.34<br>ff -40C 5.5V: 84.61 | 15.67 | **PASS** |
| VOUT at every instant of either load step (0 -> 5 mA and 5 -> 0 mA, 100-ns edges) | V | (added) | 1.65 .. 1.95 | tt 27C 2.5V min: 1.699<br>tt 27C 2.5V max: 1.887<br>tt 27C 3.3V min: 1.701<br>tt 27C 3.3V max: 1.883<br>tt 27C 5.5V min: 1.714<br>tt 27C 5.5V max: 1.882<br>ss 125C 2.5V min: 1.661<br>ss 125C 2.5V max: 1.893<br>ss 125C 3.3V min: 1.663<br>ss 125C 3.3V max: 1.889<br>ss 125C 5.5V min: 1.682<br>ss 125C 5.5V max: 1.888<br>ff -40C 2.5V min: 1.713<br>ff -40C 2.5V max: 1.872<br>ff -40C 3.3V min: 1.715<br>ff -40C 3.3V max: 1.868<br>ff -40C 5.5V min: 1.725<br>ff -40C 5.5V max: 1.868 | 0.01054 | **PASS** |
| Output overshoot on a 5 to 0 mA step with a 100 ns edge | mV | (added) | <= 150 | tt 27C 2.5V 5->0mA: 82.42<br>tt 27C 3.3V 5->0mA: 77.72<br>tt 27C 5.5V 5->0mA: 73.39<br>ss 125C 2.5V 5->0mA: 98.67<br>ss 125C 3.3V 5->0mA: 93.22<br>ss 125C 5.5V 5->0mA: 88.71<br>ff -40C 2.5V 5->0mA: 70.72<br>ff -40C 3.3V 5->0mA: 66.79<br>ff -40C 5.5V 5->0mA: 62.95 | 51.33 | **PASS** |
| Settling of VOUT to +-1 % of its DC value after either load step | us | (added) | <= 5 | tt 27C 2.5V 0->5mA: 0.5642<br>tt 27C 2.5V 5->0mA: 2.858<br>tt 27C 3.3V 0->5mA: 0.5249<br>tt 27C 3.3V 5->0mA: 2.708<br>tt 27C 5.5V 0->5mA: 0.368<br>tt 27C 5.5V 5->0mA: 1.833<br>ss 125C 2.5V 0->5mA: 0.7625<br>ss 125C 2.5V 5->0mA: 3.433<br>ss 125C 3.3V 0->5mA: 0.7169<br>ss 125C 3.3V 5->0mA: 3.233<br>ss 125C 5.5V 0->5mA: 0.4945<br>ss 125C 5.5V 5->0mA: 2.183<br>ff -40C 2.5V 0->5mA: 0.4231<br>ff -40C 2.5V 5->0mA: 2.458<br>ff -40C 3.3V 0->5mA: 0.3902<br>ff -40C 3.3V 5->0mA: 2.308<br>ff -40C 5.5V 0->5mA: 0.2779<br>ff -40C 5.5V 5->0mA: 1.758 | 1.567 | **PASS** |
| Load regulation (DC, VOUT at 0 mA minus VOUT at 5 mA, per mA) | mV/mA | (added) | <= 3 | tt 27C 2.5V: -0.152<br>tt 27C 3.3V: -0.07<br>tt 27C 5.5V: 1.308<br>ss 125C 2.5V: -0.002<br>ss 125C 3.3V: 0.02<br>ss 125C 5.5V: 2.636<br>ff -40C 2.5V: -0.366<br>ff -40C 3.3V: -0.218<br>ff -40C 5.5V: 0.508 | 0.364 | **PASS** |
| Power-supply rejection at 1 kHz (bandgap and LDO on one supply) | dB | (added) | >= 30 | tt 27C 2.5V 0mA: 45.88<br>tt 27C 2.5V 5mA: 45.9<br>tt 27C 3.3V 0mA: 47.77<br>tt 27C 3.3V 5mA: 47.79<br>tt 27C 5.5V 0mA: 35.95<br>tt 27C 5.5V 5mA: 42.43<br>ss 125C 2.5V 0mA: 47.27<br>ss 125C 2.5V 5mA: 47.25<br>ss 125C 3.3V 0mA: 49.06<br>ss 125C 3.3V 5mA: 49.1<br>ss 125C 5.5V 0mA: 32.09<br>ss 125C 5.5V 5mA: 41.2<br>ff -40C 2.5V 0mA: 44.96<br>ff -40C 2.5V 5mA: 44.97<br>ff -40C 3.3V 0mA: 46.93<br>ff -40C 3.3V 5mA: 46.94<br>ff -40C 5.5V 0mA: 39.26<br>ff -40C 5.5V 5mA: 43.99 | 2.089 | **PASS** |
| Peak VOUT during start-up | V | (added) | <= 1.95 | tt 27C 2.5V 5mA: 1.804<br>tt 27C 3.3V 0mA: 1.805<br>tt 27C 5.5V 0mA: 1.816<br>ss 125C 2.5V 5mA: 1.794<br>ss 125C 3.3V 0mA: 1.795<br>ss 125C 5.5V 0mA: 1.813<br>ff -40C 2.5V 5mA: 1.801<br>ff -40C 3.3V 0mA: 1.801<br>ff -40C 5.5V 0mA: 1.809 | 0.1339 | **PASS** |
| Start-up: time after the supply ramp until VOUT stays within 1 % of its final value | us | (added) | <= 100 | tt 27C 2.5V 5mA: 43.51<br>tt 27C 3.3V 0mA: 40.3<br>tt 27C 5.5V 0mA: 39.99<br>ss 125C 2.5V 5mA: 38.53<br>ss 125C 3.3V 0mA: 35.26<br>ss 125C 5.5V 0mA: 34.01<br>ff -40C 2.5V 5mA: 47.59<br>ff -40C 3.3V 0mA: 44.9<br>ff -40C 5.5V 0mA: 45.86 | 52.41 | **PASS** |
| Monte Carlo 1-sigma of the LDO's own gain error VOUT/VREF (offset and divider mismatch) | % | (added) | <= 0.333 | mc_mm 27C 3.3V 0mA n=40: 0.1296 | 0.2034 | **PASS** |

## How the benches measure

- Supplies: every bench runs at VIN 2.5, 3.3, 5.5 V and at each corner (tt 27 C, ss 125 C, ff -40 C in CI). The bandgap feeds the LDO in every bench.
- Load steps (tests/cases/ldo_step.spice): from the DC operating point; the load's PWL carries a breakpoint every 2 ns through each 100-ns edge and for 1000 ns after it, the maximum step elsewhere is 25 ns, trtol 1. Start-up: maximum step 50 ns.
- Temperature: every bench sets it after each `reset` and carries a thermometer (a kit PNP at 1 uA); the table below is its VBE per bench.
- Loop gain: Tian double injection at two breaks: the error amplifier's feedback gate (fb: the regulation loop with the local current-buffer loops closed) and the pass device's drain (drain: every loop opened). The limit holds on the worse.

## Time step converged

Each figure at the bench's step and at half of it (impar.ldo.converge):

| condition | figure | step | half step | moved | allowed |
|---|---|---|---|---|---|
| tt 27C 2.5V | dip_mv | 105.77 | 105.82 | 0.054 | 2.1 |
| tt 27C 2.5V | overshoot_mv | 82.422 | 82.418 | 0.0045 | 2 |
| tt 27C 2.5V | vmin | 1.6988 | 1.6987 | 5.4e-05 | 0.034 |
| tt 27C 2.5V | vmax | 1.8869 | 1.8868 | 4.9e-06 | 0.038 |
| tt 27C 2.5V | settle_up_us | 0.56416 | 0.56429 | 0.00013 | 0.011 |
| tt 27C 2.5V | settle_down_us | 2.8576 | 2.8663 | 0.0087 | 0.057 |
| tt 27C 3.3V | dip_mv | 104.14 | 104.16 | 0.023 | 2.1 |
| tt 27C 3.3V | overshoot_mv | 77.719 | 77.716 | 0.0038 | 2 |
| tt 27C 3.3V | vmin | 1.7009 | 1.7009 | 2.3e-05 | 0.034 |
| tt 27C 3.3V | vmax | 1.8827 | 1.8827 | 4.2e-06 | 0.038 |
| tt 27C 3.3V | settle_up_us | 0.5249 | 0.52496 | 6.5e-05 | 0.01 |
| tt 27C 3.3V | settle_down_us | 2.7076 | 2.6913 | 0.016 | 0.054 |
| tt 27C 5.5V | dip_mv | 102.01 | 102.03 | 0.015 | 2 |
| tt 27C 5.5V | overshoot_mv | 73.386 | 73.382 | 0.0042 | 2 |
| tt 27C 5.5V | vmin | 1.7142 | 1.7141 | 1.5e-05 | 0.034 |
| tt 27C 5.5V | vmax | 1.8824 | 1.8824 | 3.9e-06 | 0.038 |
| tt 27C 5.5V | settle_up_us | 0.368 | 0.36789 | 0.00011 | 0.0074 |
| tt 27C 5.5V | settle_down_us | 1.8326 | 1.8163 | 0.016 | 0.037 |
| tt 27C 2.5V 5mA start | settle_us | 53.508 | 53.477 | 0.03 | 1.1 |
| tt 27C 2.5V 5mA start | vout_peak | 1.8041 | 1.8041 | 2.8e-07 | 0.036 |
| tt 27C 2.5V 5mA start | vout_final | 1.8042 | 1.8042 | 0 | 0.036 |
| tt 27C 3.3V 0mA start | settle_us | 50.301 | 50.264 | 0.037 | 1 |
| tt 27C 3.3V 0mA start | vout_peak | 1.805 | 1.805 | 5.3e-06 | 0.036 |
| tt 27C 3.3V 0mA start | vout_final | 1.8045 | 1.8045 | 0 | 0.036 |
| tt 27C 5.5V 0mA start | settle_us | 49.992 | 49.948 | 0.044 | 1 |
| tt 27C 5.5V 0mA start | vout_peak | 1.8161 | 1.8161 | 5.8e-07 | 0.036 |
| tt 27C 5.5V 0mA start | vout_final | 1.8156 | 1.8156 | 0 | 0.036 |
| ss 125C 2.5V | dip_mv | 134.33 | 134.33 | 0.0051 | 2.7 |
| ss 125C 2.5V | overshoot_mv | 98.667 | 98.664 | 0.0034 | 2 |
| ss 125C 2.5V | vmin | 1.6605 | 1.6605 | 5.1e-06 | 0.033 |
| ss 125C 2.5V | vmax | 1.8933 | 1.8933 | 3.7e-06 | 0.038 |
| ss 125C 2.5V | settle_up_us | 0.76247 | 0.7625 | 3.1e-05 | 0.015 |
| ss 125C 2.5V | settle_down_us | 3.4326 | 3.4163 | 0.016 | 0.069 |
| ss 125C 3.3V | dip_mv | 132.68 | 132.69 | 0.014 | 2.7 |
| ss 125C 3.3V | overshoot_mv | 93.223 | 93.221 | 0.0025 | 2 |
| ss 125C 3.3V | vmin | 1.6628 | 1.6628 | 1.4e-05 | 0.033 |
| ss 125C 3.3V | vmax | 1.8885 | 1.8885 | 2.8e-06 | 0.038 |
| ss 125C 3.3V | settle_up_us | 0.71686 | 0.71696 | 0.0001 | 0.014 |
| ss 125C 3.3V | settle_down_us | 3.2326 | 3.2413 | 0.0087 | 0.065 |
| ss 125C 5.5V | dip_mv | 130.48 | 130.5 | 0.022 | 2.6 |
| ss 125C 5.5V | overshoot_mv | 88.713 | 88.71 | 0.0033 | 2 |
| ss 125C 5.5V | vmin | 1.6825 | 1.6825 | 2.2e-05 | 0.034 |
| ss 125C 5.5V | vmax | 1.8881 | 1.8881 | 2.4e-06 | 0.038 |
| ss 125C 5.5V | settle_up_us | 0.49446 | 0.4945 | 3.7e-05 | 0.0099 |
| ss 125C 5.5V | settle_down_us | 2.1826 | 2.1663 | 0.016 | 0.044 |
| ss 125C 2.5V 5mA start | settle_us | 48.533 | 48.503 | 0.03 | 0.97 |
| ss 125C 2.5V 5mA start | vout_peak | 1.7944 | 1.7944 | 3.3e-07 | 0.036 |
| ss 125C 2.5V 5mA start | vout_final | 1.7944 | 1.7944 | 0 | 0.036 |
| ss 125C 3.3V 0mA start | settle_us | 45.264 | 45.251 | 0.013 | 0.91 |
| ss 125C 3.3V 0mA start | vout_peak | 1.7954 | 1.7954 | 1.7e-07 | 0.036 |
| ss 125C 3.3V 0mA start | vout_final | 1.7953 | 1.7953 | 0 | 0.036 |
| ss 125C 5.5V 0mA start | settle_us | 44.012 | 44.071 | 0.059 | 0.88 |
| ss 125C 5.5V 0mA start | vout_peak | 1.8129 | 1.8129 | 2.8e-06 | 0.036 |
| ss 125C 5.5V 0mA start | vout_final | 1.8128 | 1.8128 | 0 | 0.036 |
| ff -40C 2.5V | dip_mv | 87.91 | 87.916 | 0.0061 | 2 |
| ff -40C 2.5V | overshoot_mv | 70.718 | 70.713 | 0.0049 | 2 |
| ff -40C 2.5V | vmin | 1.7133 | 1.7133 | 6.1e-06 | 0.034 |
| ff -40C 2.5V | vmax | 1.8718 | 1.8718 | 5.3e-06 | 0.037 |
| ff -40C 2.5V | settle_up_us | 0.42312 | 0.42291 | 0.00021 | 0.0085 |
| ff -40C 2.5V | settle_down_us | 2.4576 | 2.4538 | 0.0038 | 0.049 |
| ff -40C 3.3V | dip_mv | 86.342 | 86.41 | 0.068 | 2 |
| ff -40C 3.3V | overshoot_mv | 66.785 | 66.781 | 0.0045 | 2 |
| ff -40C 3.3V | vmin | 1.7153 | 1.7153 | 6.8e-05 | 0.034 |
| ff -40C 3.3V | vmax | 1.8684 | 1.8684 | 4.8e-06 | 0.037 |
| ff -40C 3.3V | settle_up_us | 0.3902 | 0.39023 | 3.2e-05 | 0.0078 |
| ff -40C 3.3V | settle_down_us | 2.3076 | 2.3038 | 0.0038 | 0.046 |
| ff -40C 5.5V | dip_mv | 84.615 | 84.626 | 0.011 | 2 |
| ff -40C 5.5V | overshoot_mv | 62.949 | 62.945 | 0.0038 | 2 |
| ff -40C 5.5V | vmin | 1.7247 | 1.7247 | 1.1e-05 | 0.034 |
| ff -40C 5.5V | vmax | 1.8682 | 1.8682 | 3.6e-06 | 0.037 |
| ff -40C 5.5V | settle_up_us | 0.27792 | 0.278 | 8e-05 | 0.0056 |
| ff -40C 5.5V | settle_down_us | 1.7576 | 1.7538 | 0.0038 | 0.035 |
| ff -40C 2.5V 5mA start | settle_us | 57.59 | 57.555 | 0.035 | 1.2 |
| ff -40C 2.5V 5mA start | vout_peak | 1.8006 | 1.8006 | 1.5e-06 | 0.036 |
| ff -40C 2.5V 5mA start | vout_final | 1.8009 | 1.8009 | 0 | 0.036 |
| ff -40C 3.3V 0mA start | settle_us | 54.896 | 54.85 | 0.046 | 1.1 |
| ff -40C 3.3V 0mA start | vout_peak | 1.8015 | 1.8015 | 6.8e-06 | 0.036 |
| ff -40C 3.3V 0mA start | vout_final | 1.8004 | 1.8004 | 0 | 0.036 |
| ff -40C 5.5V 0mA start | settle_us | 55.862 | 55.884 | 0.021 | 1.1 |
| ff -40C 5.5V 0mA start | vout_peak | 1.8091 | 1.8091 | 2.6e-06 | 0.036 |
| ff -40C 5.5V 0mA start | vout_final | 1.8077 | 1.8077 | 0 | 0.036 |

## Temperature read back

| condition | dc 0mA | dc 5mA | power 2.5V | power 3.3V | power 5.5V | start 2.5V | start 3.3V | start 5.5V | step 2.5V 100ns | step 2.5V 10ns | step 3.3V 100ns | step 3.3V 10ns | step 5.5V 100ns | step 5.5V 10ns |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27C | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 |
| ss 125C | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 |
| ff -40C | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 |

## Reported figures (no limit)

| figure | condition: value |
|---|---|
| line_mv_per_v | tt 27C 0mA: 3.76<br>tt 27C 5mA: 1.51<br>ss 125C 0mA: 5.95<br>ss 125C 5mA: 1.66<br>ff -40C 0mA: 2.58<br>ff -40C 5mA: 1.3 |
| gm_db | tt 27C 2.5V 0mA drain: inf<br>tt 27C 2.5V 0mA fb: 15.2<br>tt 27C 2.5V 5mA drain: inf<br>tt 27C 2.5V 5mA fb: 32.6<br>tt 27C 3.3V 0mA drain: inf<br>tt 27C 3.3V 0mA fb: 15.1<br>tt 27C 3.3V 5mA drain: inf<br>tt 27C 3.3V 5mA fb: 32.6<br>tt 27C 5.5V 0mA drain: inf<br>tt 27C 5.5V 0mA fb: 14.5<br>tt 27C 5.5V 5mA drain: inf<br>tt 27C 5.5V 5mA fb: 32.1<br>ss 125C 2.5V 0mA drain: inf<br>ss 125C 2.5V 0mA fb: 15.1<br>ss 125C 2.5V 5mA drain: inf<br>ss 125C 2.5V 5mA fb: 33<br>ss 125C 3.3V 0mA drain: inf<br>ss 125C 3.3V 0mA fb: 14.9<br>ss 125C 3.3V 5mA drain: inf<br>ss 125C 3.3V 5mA fb: 32.9<br>ss 125C 5.5V 0mA drain: inf<br>ss 125C 5.5V 0mA fb: 14.9<br>ss 125C 5.5V 5mA drain: inf<br>ss 125C 5.5V 5mA fb: 32.6<br>ff -40C 2.5V 0mA drain: inf<br>ff -40C 2.5V 0mA fb: 15<br>ff -40C 2.5V 5mA drain: inf<br>ff -40C 2.5V 5mA fb: 32.2<br>ff -40C 3.3V 0mA drain: inf<br>ff -40C 3.3V 0mA fb: 14.9<br>ff -40C 3.3V 5mA drain: inf<br>ff -40C 3.3V 5mA fb: 32.2<br>ff -40C 5.5V 0mA drain: inf<br>ff -40C 5.5V 0mA fb: 13.9<br>ff -40C 5.5V 5mA drain: inf<br>ff -40C 5.5V 5mA fb: 31.6 |
| ugf_mhz | tt 27C 2.5V 0mA drain: 1.26<br>tt 27C 2.5V 0mA fb: 0.273<br>tt 27C 2.5V 5mA drain: 19.3<br>tt 27C 2.5V 5mA fb: 0.269<br>tt 27C 3.3V 0mA drain: 1.27<br>tt 27C 3.3V 0mA fb: 0.278<br>tt 27C 3.3V 5mA drain: 21<br>tt 27C 3.3V 5mA fb: 0.275<br>tt 27C 5.5V 0mA drain: 1.32<br>tt 27C 5.5V 0mA fb: 0.301<br>tt 27C 5.5V 5mA drain: 22.6<br>tt 27C 5.5V 5mA fb: 0.313<br>ss 125C 2.5V 0mA drain: 0.979<br>ss 125C 2.5V 0mA fb: 0.239<br>ss 125C 2.5V 5mA drain: 16.9<br>ss 125C 2.5V 5mA fb: 0.237<br>ss 125C 3.3V 0mA drain: 0.983<br>ss 125C 3.3V 0mA fb: 0.244<br>ss 125C 3.3V 5mA drain: 18.6<br>ss 125C 3.3V 5mA fb: 0.242<br>ss 125C 5.5V 0mA drain: 1.02<br>ss 125C 5.5V 0mA fb: 0.249<br>ss 125C 5.5V 5mA drain: 20.2<br>ss 125C 5.5V 5mA fb: 0.269<br>ff -40C 2.5V 0mA drain: 1.5<br>ff -40C 2.5V 0mA fb: 0.31<br>ff -40C 2.5V 5mA drain: 21.6<br>ff -40C 2.5V 5mA fb: 0.305<br>ff -40C 3.3V 0mA drain: 1.52<br>ff -40C 3.3V 0mA fb: 0.317<br>ff -40C 3.3V 5mA drain: 23.3<br>ff -40C 3.3V 5mA fb: 0.313<br>ff -40C 5.5V 0mA drain: 1.58<br>ff -40C 5.5V 0mA fb: 0.357<br>ff -40C 5.5V 5mA drain: 24.9<br>ff -40C 5.5V 5mA fb: 0.363 |
| ring_mv | tt 27C 2.5V 0->5mA: 0.118<br>tt 27C 3.3V 0->5mA: 0.0648<br>tt 27C 5.5V 0->5mA: 7.15<br>ss 125C 2.5V 0->5mA: 0.254<br>ss 125C 3.3V 0->5mA: 0.163<br>ss 125C 5.5V 0->5mA: 13.6<br>ff -40C 2.5V 0->5mA: 0.0734<br>ff -40C 3.3V 0->5mA: 0.0409<br>ff -40C 5.5V 0->5mA: 4.09 |
| undershoot_mv | tt 27C 2.5V 5->0mA: 43.2<br>tt 27C 3.3V 5->0mA: 40<br>tt 27C 5.5V 5->0mA: 18.7<br>ss 125C 2.5V 5->0mA: 47.4<br>ss 125C 3.3V 5->0mA: 44.4<br>ss 125C 5.5V 5->0mA: 19.9<br>ff -40C 2.5V 5->0mA: 38.8<br>ff -40C 3.3V 5->0mA: 36<br>ff -40C 5.5V 5->0mA: 21.5 |
| dip_fast_mv | tt 27C 2.5V 10ns: 211<br>tt 27C 3.3V 10ns: 208<br>tt 27C 5.5V 10ns: 204<br>ss 125C 2.5V 10ns: 251<br>ss 125C 3.3V 10ns: 248<br>ss 125C 5.5V 10ns: 245<br>ff -40C 2.5V 10ns: 183<br>ff -40C 3.3V 10ns: 180<br>ff -40C 5.5V 10ns: 176 |
| overshoot_fast_mv | tt 27C 2.5V 10ns: 141<br>tt 27C 3.3V 10ns: 133<br>tt 27C 5.5V 10ns: 125<br>ss 125C 2.5V 10ns: 161<br>ss 125C 3.3V 10ns: 151<br>ss 125C 5.5V 10ns: 142<br>ff -40C 2.5V 10ns: 125<br>ff -40C 3.3V 10ns: 118<br>ff -40C 5.5V 10ns: 111 |
| iq_3v3_ua | tt 27C 3.3V 0mA: 41.1<br>ss 125C 3.3V 0mA: 47.2<br>ff -40C 3.3V 0mA: 37.4 |
| iq_bandgap_ua | tt 27C 5.5V: 7.63<br>ss 125C 5.5V: 9.06<br>ff -40C 5.5V: 7.05 |
| start_pass_peak_v | tt 27C 2.5V 5mA: 2.5<br>tt 27C 3.3V 0mA: 3.29<br>tt 27C 5.5V 0mA: 5.47<br>ss 125C 2.5V 5mA: 2.5<br>ss 125C 3.3V 0mA: 3.27<br>ss 125C 5.5V 0mA: 5.44<br>ff -40C 2.5V 5mA: 2.5<br>ff -40C 3.3V 0mA: 3.29<br>ff -40C 5.5V 0mA: 5.48 |
| mc_vout_mean_v | mc_mm 27C 3.3V 0mA n=40: 1.81 |
| mc_vout_sigma_pct | mc_mm 27C 3.3V 0mA n=40: 0.503 |
| ramp_agree_mv | tt 27C 0mA: 1.58<br>tt 27C 5mA: 1.57<br>ss 125C 0mA: 1.34<br>ss 125C 5mA: 1.33<br>ff -40C 0mA: 1.75<br>ff -40C 5mA: 1.75 |

## Hand analysis beside simulation

Kit data from `impar.ldo_hand` (pass device in dropout and at 3.3/5.5 V, input device, output-branch cascode, divider). Outer loop (fb break): the current buffers make the pass gate the dominant pole, UGF = beta gm1 / (2 pi (CCN + CCP + CM)). Local loop (drain break): T = (CC/Cx) gm_p / (s Cout) up to the current buffer's pole gm_casc / CC, a double integrator above it: its crossover at 5 mA lies above that pole, which is why the drain break has the lower margin and why CM and the RSN-CSN damping are there.

| corner | W for 5 mA in dropout (have) | dX 0->5 mA | gm_p 0 / 5 mA | gm1 | gm cascode | UGF fb hand / sim | PM fb / drain sim, 0 mA | CC pole hand | local UGF 5 mA hand | PSRR LDO alone hand / combined sim (5.5 V, 0 mA) | dip: charge-sharing hand / sim (3.3 V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27C | 508 um (600) | 496 mV | 0.27 / 22.8 mS | 50 uS | 233 uS | 0.31 / 0.278 MHz | 73.5 / 51.8 deg | 2.29 MHz | 441 MHz | 53 / 36 dB | 92 / 104 mV |
| ss 125C | 558 um (600) | 604 mV | 0.21 / 19.0 mS | 38 uS | 179 uS | 0.24 / 0.244 MHz | 71.8 / 53.1 deg | 1.75 MHz | 369 MHz | 53 / 32.1 dB | 112 / 133 mV |
| ff -40C | 450 um (600) | 420 mV | 0.34 / 27.1 mS | 63 uS | 296 uS | 0.40 / 0.317 MHz | 74.1 / 50.2 deg | 2.90 MHz | 524 MHz | 53 / 39.3 dB | 78 / 86.3 mV |

Large-signal account of the load step (0 -> 5 mA in 100 ns, slope 5e+04 A/s): with nothing responding VOUT falls S t^2 / (2 Cout), 100 mV after 20.2 ns and 150 mV after 24.7 ns. What limits the dip is how fast the pass gate X falls by dX (table): a fall of VOUT drives CCN's displacement current through the NMOS cascode out of X (the cascode's VGS rises, so the path is class AB: far more than its 14-uA bias (tt, hand) flows), i.e. charge sharing CCN dV = Cx dX; the hand column is dX Cx / CCN with Cx = CM + 1 pF. What stops the ring: the release path (CCP through the PMOS cascode) pulls X back up as soon as VOUT rises above its value, CM ties X to VOUT, and RSN-CSN damps the resonance of Cout with the inductive output impedance of the local loop (L = Cx / (gm_p gm_casc)). The 10-ns edge (a fast digital load) is a datasheet line: dip_fast_mv and overshoot_fast_mv above.

## Loop-gain probe self-check

Tian double injection (tests/cases/ldo_probe.ctl) on the ideal two-pole loop of tests/cases/ldo_probe_check.spice: probe PM 65.593 deg at 910.2 kHz, DC 60.00 dB; closed form PM 65.593 deg at 910.2 kHz, DC 60.00 dB.

## Monte Carlo

40 fixed seeds (mc_mm: process and mismatch, bandgap included), 27 C, VIN 3.3 V, 0 mA: VOUT mean 1.8062 V, sigma 9.08 mV (0.503 %); the LDO's own gain VOUT/VREF varies by 0.130 % (1 sigma).

## Plots

![loop gain at both breaks, 0 and 5 mA](img/ldo_loopgain.png)

![load steps, 100-ns edges, every corner and supply](img/ldo_loadstep.png)

![load steps, 10-ns edges](img/ldo_loadstep_10ns.png)

![dropout](img/ldo_dropout.png)

![PSRR](img/ldo_psrr.png)

![start-up](img/ldo_startup.png)

