# LDO (issue 15, v2): results

Written by `impar.ldo.write_report` from the last characterisation (`make char`); every number below is measured by a bench or by the kit-data decks of `impar.ldo_hand`.

## Block

Capless 1.8-V LDO for a 2.5-5.5 V rail, fed by the bandgap's VREF (after the thesis's VREF_9 regulator, `../shared/references/000_c9c02ce4a5fe4b3d.txt` lines 1709-1724). Hierarchical schematic `blocks/ldo/ldo.sch` with sub-blocks ldo_bias, ldo_holdoff, ldo_ea, ldo_pass, ldo_div; symbol `blocks/ldo/ldo.sym` (VIN VREF VOUT VSS).

- pass device pfet_g5v0d10v5 W = 600 um, L = 0.5 um; output capacitor 101.8 pF of cap_mim_m3_1, damped by RSN (res_generic_po) and CSN (153 pF of cap_mim_m3_2 stacked over it);
- error amplifier: NMOS pair W = 80 / L = 4 um on a 6-unit tail, symmetric folded cascode (14 units in each output branch), output on the pass gate X;
- compensation by current buffers: CCN (9.7 pF) from VOUT into the NMOS cascode's source (the dip path: a fall of VOUT pulls X down through the cascode), CCP (6.5 pF) into the PMOS cascode's source (the release path), and a Miller capacitor CM (0.81 pF) from X to VOUT;
- start-up: until the bias current exists the hold-off keeps the pass gate at VIN and the soft-start node at 0; after the release the reference ramps with RS x CS and VOUT follows;
- divider 10+22 units of res_xhigh_po_5p73 L = 10.65 um (beta = 0.6875), with end dummies.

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
| Output voltage | V | = 1.8 | 1.764 .. 1.836 | tt 27C 0mA 2.5V: 1.799<br>tt 27C 1mA 2.5V: 1.8<br>tt 27C 5mA 2.5V: 1.8<br>tt 27C 0mA 3.3V: 1.8<br>tt 27C 1mA 3.3V: 1.8<br>tt 27C 5mA 3.3V: 1.8<br>tt 27C 0mA 5.5V: 1.813<br>tt 27C 1mA 5.5V: 1.808<br>tt 27C 5mA 5.5V: 1.806<br>tt 27C 0mA 2.5V ramp: 1.8<br>tt 27C 0mA 5.5V ramp: 1.813<br>tt 27C 5mA 2.5V ramp: 1.8<br>tt 27C 5mA 5.5V ramp: 1.806<br>ss 125C 0mA 2.5V: 1.801<br>ss 125C 1mA 2.5V: 1.801<br>ss 125C 5mA 2.5V: 1.801<br>ss 125C 0mA 3.3V: 1.801<br>ss 125C 1mA 3.3V: 1.801<br>ss 125C 5mA 3.3V: 1.801<br>ss 125C 0mA 5.5V: 1.822<br>ss 125C 1mA 5.5V: 1.813<br>ss 125C 5mA 5.5V: 1.809<br>ss 125C 0mA 2.5V ramp: 1.801<br>ss 125C 0mA 5.5V ramp: 1.822<br>ss 125C 5mA 2.5V ramp: 1.801<br>ss 125C 5mA 5.5V ramp: 1.809<br>ff -40C 0mA 2.5V: 1.798<br>ff -40C 1mA 2.5V: 1.799<br>ff -40C 5mA 2.5V: 1.799<br>ff -40C 0mA 3.3V: 1.799<br>ff -40C 1mA 3.3V: 1.799<br>ff -40C 5mA 3.3V: 1.799<br>ff -40C 0mA 5.5V: 1.807<br>ff -40C 1mA 5.5V: 1.805<br>ff -40C 5mA 5.5V: 1.803<br>ff -40C 0mA 2.5V ramp: 1.799<br>ff -40C 0mA 5.5V ramp: 1.807<br>ff -40C 5mA 2.5V ramp: 1.799<br>ff -40C 5mA 5.5V ramp: 1.803 | 0.0137 | **PASS** |
| Load current range (maximum tested with VOUT in window) | mA | >= 5 | >= 5 | tt 27C: 5<br>ss 125C: 5<br>ff -40C: 5 | 0 | **PASS** |
| On-chip output capacitance (cap_mim_m3_1) | pF | >= 100 | >= 100 | netlist: 101.8 | 1.811 | **PASS** |
| Dropout at 5 mA (VIN - VOUT where VOUT is 1 % below its 3.3-V value) | mV | <= 300 | <= 300 | tt 27C 5mA: 149.9<br>ss 125C 5mA: 192.1<br>ff -40C 5mA: 114.5 | 107.9 | **PASS** |
| Quiescent current at no load (divider included; bandgap reported apart) | uA | <= 50 | <= 50 | tt 27C 5.5V 0mA: 42.52<br>ss 125C 5.5V 0mA: 49.04<br>ff -40C 5.5V 0mA: 38.14 | 0.9583 | **PASS** |
| Phase margin by loop-gain probe | deg | >= 45 | >= 45 | tt 27C 2.5V 0mA drain: 51.83<br>tt 27C 2.5V 0mA fb: 74.3<br>tt 27C 2.5V 5mA drain: 55.39<br>tt 27C 2.5V 5mA fb: 83.01<br>tt 27C 3.3V 0mA drain: 51.49<br>tt 27C 3.3V 0mA fb: 74.13<br>tt 27C 3.3V 5mA drain: 55.24<br>tt 27C 3.3V 5mA fb: 82.97<br>tt 27C 5.5V 0mA drain: 51.82<br>tt 27C 5.5V 0mA fb: 73.7<br>tt 27C 5.5V 5mA drain: 55.97<br>tt 27C 5.5V 5mA fb: 82.43<br>ss 125C 2.5V 0mA drain: 53.29<br>ss 125C 2.5V 0mA fb: 72.58<br>ss 125C 2.5V 5mA drain: 55.17<br>ss 125C 2.5V 5mA fb: 82.96<br>ss 125C 3.3V 0mA drain: 52.97<br>ss 125C 3.3V 0mA fb: 72.37<br>ss 125C 3.3V 5mA drain: 54.78<br>ss 125C 3.3V 5mA fb: 82.95<br>ss 125C 5.5V 0mA drain: 55.29<br>ss 125C 5.5V 0mA fb: 73.07<br>ss 125C 5.5V 5mA drain: 55.49<br>ss 125C 5.5V 5mA fb: 82.6<br>ff -40C 2.5V 0mA drain: 50.21<br>ff -40C 2.5V 0mA fb: 74.79<br>ff -40C 2.5V 5mA drain: 56.25<br>ff -40C 2.5V 5mA fb: 82.78<br>ff -40C 3.3V 0mA drain: 49.84<br>ff -40C 3.3V 0mA fb: 74.59<br>ff -40C 3.3V 5mA drain: 56.33<br>ff -40C 3.3V 5mA fb: 82.71<br>ff -40C 5.5V 0mA drain: 49.05<br>ff -40C 5.5V 0mA fb: 73.45<br>ff -40C 5.5V 5mA drain: 57.1<br>ff -40C 5.5V 5mA fb: 81.95 | 4.047 | **PASS** |
| Output dip on a 0 to 5 mA step with a 100 ns edge | mV | <= 150 | <= 150 | tt 27C 2.5V: 105.8<br>tt 27C 3.3V: 104.1<br>tt 27C 5.5V: 101.9<br>ss 125C 2.5V: 133.5<br>ss 125C 3.3V: 131.8<br>ss 125C 5.5V: 129.3<br>ff -40C 2.5V: 87.6<br>ff -40C 3.3V: 86.06<br>ff -40C 5.5V: 84.31 | 16.53 | **PASS** |
| VOUT at every instant of either load step (0 -> 5 mA and 5 -> 0 mA, 100-ns edges) | V | (added) | 1.65 .. 1.95 | tt 27C 2.5V min: 1.694<br>tt 27C 2.5V max: 1.883<br>tt 27C 3.3V min: 1.696<br>tt 27C 3.3V max: 1.878<br>tt 27C 5.5V min: 1.711<br>tt 27C 5.5V max: 1.879<br>ss 125C 2.5V min: 1.668<br>ss 125C 2.5V max: 1.899<br>ss 125C 3.3V min: 1.67<br>ss 125C 3.3V max: 1.895<br>ss 125C 5.5V min: 1.693<br>ss 125C 5.5V max: 1.897<br>ff -40C 2.5V min: 1.711<br>ff -40C 2.5V max: 1.87<br>ff -40C 3.3V min: 1.713<br>ff -40C 3.3V max: 1.866<br>ff -40C 5.5V min: 1.723<br>ff -40C 5.5V max: 1.866 | 0.01751 | **PASS** |
| Output overshoot on a 5 to 0 mA step with a 100 ns edge | mV | (added) | <= 150 | tt 27C 2.5V 5->0mA: 82.8<br>tt 27C 3.3V 5->0mA: 78.11<br>tt 27C 5.5V 5->0mA: 73.69<br>ss 125C 2.5V 5->0mA: 98.77<br>ss 125C 3.3V 5->0mA: 93.28<br>ss 125C 5.5V 5->0mA: 88.6<br>ff -40C 2.5V 5->0mA: 70.86<br>ff -40C 3.3V 5->0mA: 66.94<br>ff -40C 5.5V 5->0mA: 63.06 | 51.23 | **PASS** |
| Settling of VOUT to +-1 % of its DC value after either load step | us | (added) | <= 5 | tt 27C 2.5V 0->5mA: 0.5629<br>tt 27C 2.5V 5->0mA: 2.708<br>tt 27C 3.3V 0->5mA: 0.524<br>tt 27C 3.3V 5->0mA: 2.558<br>tt 27C 5.5V 0->5mA: 0.3673<br>tt 27C 5.5V 5->0mA: 1.758<br>ss 125C 2.5V 0->5mA: 0.7481<br>ss 125C 2.5V 5->0mA: 3.208<br>ss 125C 3.3V 0->5mA: 0.7029<br>ss 125C 3.3V 5->0mA: 3.033<br>ss 125C 5.5V 0->5mA: 0.484<br>ss 125C 5.5V 5->0mA: 2.033<br>ff -40C 2.5V 0->5mA: 0.4189<br>ff -40C 2.5V 5->0mA: 2.308<br>ff -40C 3.3V 0->5mA: 0.3865<br>ff -40C 3.3V 5->0mA: 2.183<br>ff -40C 5.5V 0->5mA: 0.276<br>ff -40C 5.5V 5->0mA: 1.683 | 1.792 | **PASS** |
| Load regulation (DC, VOUT at 0 mA minus VOUT at 5 mA, per mA) | mV/mA | (added) | <= 3 | tt 27C 2.5V: -0.076<br>tt 27C 3.3V: 0.012<br>tt 27C 5.5V: 1.366<br>ss 125C 2.5V: 0.036<br>ss 125C 3.3V: 0.06<br>ss 125C 5.5V: 2.606<br>ff -40C 2.5V: -0.096<br>ff -40C 3.3V: -0.012<br>ff -40C 5.5V: 0.776 | 0.394 | **PASS** |
| Power-supply rejection at 1 kHz (bandgap and LDO on one supply) | dB | (added) | >= 30 | tt 27C 2.5V 0mA: 52.23<br>tt 27C 2.5V 5mA: 52<br>tt 27C 3.3V 0mA: 52.88<br>tt 27C 3.3V 5mA: 52.86<br>tt 27C 5.5V 0mA: 34.39<br>tt 27C 5.5V 5mA: 39.28<br>ss 125C 2.5V 0mA: 50.96<br>ss 125C 2.5V 5mA: 50.58<br>ss 125C 3.3V 0mA: 51.69<br>ss 125C 3.3V 5mA: 51.69<br>ss 125C 5.5V 0mA: 30.15<br>ss 125C 5.5V 5mA: 36.23<br>ff -40C 2.5V 0mA: 53.36<br>ff -40C 2.5V 5mA: 53.19<br>ff -40C 3.3V 0mA: 54.01<br>ff -40C 3.3V 5mA: 53.99<br>ff -40C 5.5V 0mA: 38.08<br>ff -40C 5.5V 5mA: 42.06 | 0.1514 | **PASS** |
| Peak VOUT during start-up | V | (added) | <= 1.95 | tt 27C 2.5V 5mA: 1.8<br>tt 27C 3.3V 0mA: 1.8<br>tt 27C 5.5V 0mA: 1.813<br>ss 125C 2.5V 5mA: 1.801<br>ss 125C 3.3V 0mA: 1.801<br>ss 125C 5.5V 0mA: 1.924<br>ff -40C 2.5V 5mA: 1.798<br>ff -40C 3.3V 0mA: 1.799<br>ff -40C 5.5V 0mA: 1.807 | 0.02569 | **PASS** |
| Start-up: time after the supply ramp until VOUT stays within 1 % of its final value | us | (added) | <= 100 | tt 27C 2.5V 5mA: 39.71<br>tt 27C 3.3V 0mA: 30.47<br>tt 27C 5.5V 0mA: 20<br>ss 125C 2.5V 5mA: 35.09<br>ss 125C 3.3V 0mA: 21.84<br>ss 125C 5.5V 0mA: 23.93<br>ff -40C 2.5V 5mA: 40.01<br>ff -40C 3.3V 0mA: 33.03<br>ff -40C 5.5V 0mA: 25.67 | 59.99 | **PASS** |
| Monte Carlo 1-sigma of the LDO's own gain error VOUT/VREF (offset and divider mismatch) | % | (added) | <= 0.333 | mc_mm 27C 3.3V 0mA n=40: 0.1118 | 0.2212 | **PASS** |

## How the benches measure

- Supplies: every bench runs at VIN 2.5, 3.3, 5.5 V and at each corner (tt 27 C, ss 125 C, ff -40 C in CI). The bandgap feeds the LDO in every bench.
- Load steps (tests/cases/ldo_step.spice): from the DC operating point; the load's PWL carries a breakpoint every 2 ns through each 100-ns edge and for 1000 ns after it, the maximum step elsewhere is 25 ns, trtol 1. Start-up: maximum step 50 ns.
- Temperature: every bench sets it after each `reset` and carries a thermometer (a kit PNP at 1 uA); the table below is its VBE per bench.
- Loop gain: Tian double injection at two breaks: the error amplifier's feedback gate (fb: the regulation loop with the local current-buffer loops closed) and the pass device's drain (drain: every loop opened). The limit holds on the worse.

## Time step converged

Each figure at the bench's step and at half of it (impar.ldo.converge):

| condition | figure | step | half step | moved | allowed |
|---|---|---|---|---|---|
| tt 27C 2.5V | dip_mv | 105.75 | 105.8 | 0.045 | 2.1 |
| tt 27C 2.5V | overshoot_mv | 82.802 | 82.798 | 0.0038 | 2 |
| tt 27C 2.5V | vmin | 1.6943 | 1.6942 | 4.5e-05 | 0.034 |
| tt 27C 2.5V | vmax | 1.8827 | 1.8827 | 4.2e-06 | 0.038 |
| tt 27C 2.5V | settle_up_us | 0.5629 | 0.563 | 0.0001 | 0.011 |
| tt 27C 2.5V | settle_down_us | 2.7076 | 2.7038 | 0.0038 | 0.054 |
| tt 27C 3.3V | dip_mv | 104.13 | 104.14 | 0.0076 | 2.1 |
| tt 27C 3.3V | overshoot_mv | 78.112 | 78.108 | 0.0037 | 2 |
| tt 27C 3.3V | vmin | 1.6962 | 1.6962 | 7.6e-06 | 0.034 |
| tt 27C 3.3V | vmax | 1.8784 | 1.8784 | 4.1e-06 | 0.038 |
| tt 27C 3.3V | settle_up_us | 0.524 | 0.52356 | 0.00044 | 0.01 |
| tt 27C 3.3V | settle_down_us | 2.5576 | 2.5413 | 0.016 | 0.051 |
| tt 27C 5.5V | dip_mv | 101.89 | 101.9 | 0.01 | 2 |
| tt 27C 5.5V | overshoot_mv | 73.686 | 73.681 | 0.0042 | 2 |
| tt 27C 5.5V | vmin | 1.7107 | 1.7107 | 1e-05 | 0.034 |
| tt 27C 5.5V | vmax | 1.8793 | 1.8793 | 3.9e-06 | 0.038 |
| tt 27C 5.5V | settle_up_us | 0.36727 | 0.367 | 0.00027 | 0.0073 |
| tt 27C 5.5V | settle_down_us | 1.7576 | 1.7538 | 0.0038 | 0.035 |
| tt 27C 2.5V 5mA start | settle_us | 49.707 | 49.697 | 0.01 | 0.99 |
| tt 27C 2.5V 5mA start | vout_peak | 1.7996 | 1.7996 | 4e-08 | 0.036 |
| tt 27C 2.5V 5mA start | vout_final | 1.7997 | 1.7997 | 0 | 0.036 |
| tt 27C 3.3V 0mA start | settle_us | 40.469 | 40.494 | 0.026 | 0.81 |
| tt 27C 3.3V 0mA start | vout_peak | 1.8003 | 1.8003 | 6.6e-07 | 0.036 |
| tt 27C 3.3V 0mA start | vout_final | 1.8002 | 1.8002 | 0 | 0.036 |
| tt 27C 5.5V 0mA start | settle_us | 30.003 | 29.837 | 0.17 | 0.6 |
| tt 27C 5.5V 0mA start | vout_peak | 1.8126 | 1.8126 | 9e-08 | 0.036 |
| tt 27C 5.5V 0mA start | vout_final | 1.8126 | 1.8126 | 0 | 0.036 |
| ss 125C 2.5V | dip_mv | 133.47 | 133.46 | 0.0013 | 2.7 |
| ss 125C 2.5V | overshoot_mv | 98.77 | 98.766 | 0.0037 | 2 |
| ss 125C 2.5V | vmin | 1.6675 | 1.6675 | 1.3e-06 | 0.033 |
| ss 125C 2.5V | vmax | 1.8995 | 1.8995 | 4e-06 | 0.038 |
| ss 125C 2.5V | settle_up_us | 0.74813 | 0.74819 | 6.4e-05 | 0.015 |
| ss 125C 2.5V | settle_down_us | 3.2076 | 3.2038 | 0.0038 | 0.064 |
| ss 125C 3.3V | dip_mv | 131.81 | 131.82 | 0.011 | 2.6 |
| ss 125C 3.3V | overshoot_mv | 93.277 | 93.275 | 0.0025 | 2 |
| ss 125C 3.3V | vmin | 1.6696 | 1.6696 | 1.1e-05 | 0.033 |
| ss 125C 3.3V | vmax | 1.8945 | 1.8945 | 2.9e-06 | 0.038 |
| ss 125C 3.3V | settle_up_us | 0.7029 | 0.703 | 0.0001 | 0.014 |
| ss 125C 3.3V | settle_down_us | 3.0326 | 3.0288 | 0.0038 | 0.061 |
| ss 125C 5.5V | dip_mv | 129.31 | 129.33 | 0.016 | 2.6 |
| ss 125C 5.5V | overshoot_mv | 88.597 | 88.594 | 0.0032 | 2 |
| ss 125C 5.5V | vmin | 1.6925 | 1.6925 | 1.6e-05 | 0.034 |
| ss 125C 5.5V | vmax | 1.8972 | 1.8972 | 2.3e-06 | 0.038 |
| ss 125C 5.5V | settle_up_us | 0.484 | 0.48356 | 0.00044 | 0.0097 |
| ss 125C 5.5V | settle_down_us | 2.0326 | 2.0288 | 0.0038 | 0.041 |
| ss 125C 2.5V 5mA start | settle_us | 45.093 | 45.088 | 0.0045 | 0.9 |
| ss 125C 2.5V 5mA start | vout_peak | 1.8005 | 1.8005 | 1e-07 | 0.036 |
| ss 125C 2.5V 5mA start | vout_final | 1.8006 | 1.8006 | 0 | 0.036 |
| ss 125C 3.3V 0mA start | settle_us | 31.837 | 31.835 | 0.0021 | 0.64 |
| ss 125C 3.3V 0mA start | vout_peak | 1.8015 | 1.8015 | 2.2e-06 | 0.036 |
| ss 125C 3.3V 0mA start | vout_final | 1.8014 | 1.8014 | 0 | 0.036 |
| ss 125C 5.5V 0mA start | settle_us | 33.928 | 33.905 | 0.023 | 0.68 |
| ss 125C 5.5V 0mA start | vout_peak | 1.9243 | 1.9239 | 0.00045 | 0.038 |
| ss 125C 5.5V 0mA start | vout_final | 1.8219 | 1.8219 | 0 | 0.036 |
| ff -40C 2.5V | dip_mv | 87.596 | 87.603 | 0.007 | 2 |
| ff -40C 2.5V | overshoot_mv | 70.858 | 70.854 | 0.0044 | 2 |
| ff -40C 2.5V | vmin | 1.7112 | 1.7112 | 7e-06 | 0.034 |
| ff -40C 2.5V | vmax | 1.8696 | 1.8696 | 4.7e-06 | 0.037 |
| ff -40C 2.5V | settle_up_us | 0.41888 | 0.419 | 0.00012 | 0.0084 |
| ff -40C 2.5V | settle_down_us | 2.3076 | 2.3163 | 0.0087 | 0.046 |
| ff -40C 3.3V | dip_mv | 86.057 | 86.118 | 0.061 | 2 |
| ff -40C 3.3V | overshoot_mv | 66.937 | 66.933 | 0.0042 | 2 |
| ff -40C 3.3V | vmin | 1.713 | 1.7129 | 6.1e-05 | 0.034 |
| ff -40C 3.3V | vmax | 1.866 | 1.8659 | 4.6e-06 | 0.037 |
| ff -40C 3.3V | settle_up_us | 0.38647 | 0.38666 | 0.00019 | 0.0077 |
| ff -40C 3.3V | settle_down_us | 2.1826 | 2.1788 | 0.0038 | 0.044 |
| ff -40C 5.5V | dip_mv | 84.306 | 84.313 | 0.0076 | 2 |
| ff -40C 5.5V | overshoot_mv | 63.064 | 63.06 | 0.0038 | 2 |
| ff -40C 5.5V | vmin | 1.7227 | 1.7227 | 7.6e-06 | 0.034 |
| ff -40C 5.5V | vmax | 1.8661 | 1.8661 | 3.7e-06 | 0.037 |
| ff -40C 5.5V | settle_up_us | 0.276 | 0.276 | 0 | 0.0055 |
| ff -40C 5.5V | settle_down_us | 1.6826 | 1.6788 | 0.0038 | 0.034 |
| ff -40C 2.5V 5mA start | settle_us | 50.006 | 50.012 | 0.0053 | 1 |
| ff -40C 2.5V 5mA start | vout_peak | 1.7985 | 1.7985 | 4.5e-07 | 0.036 |
| ff -40C 2.5V 5mA start | vout_final | 1.7986 | 1.7986 | 0 | 0.036 |
| ff -40C 3.3V 0mA start | settle_us | 43.035 | 42.957 | 0.077 | 0.86 |
| ff -40C 3.3V 0mA start | vout_peak | 1.799 | 1.799 | 1.6e-05 | 0.036 |
| ff -40C 3.3V 0mA start | vout_final | 1.7989 | 1.7989 | 0 | 0.036 |
| ff -40C 5.5V 0mA start | settle_us | 35.67 | 35.612 | 0.058 | 0.71 |
| ff -40C 5.5V 0mA start | vout_peak | 1.807 | 1.807 | 4e-08 | 0.036 |
| ff -40C 5.5V 0mA start | vout_final | 1.807 | 1.807 | 0 | 0.036 |

## Temperature read back

| condition | dc 0mA | dc 5mA | power 2.5V | power 3.3V | power 5.5V | start 2.5V | start 3.3V | start 5.5V | step 2.5V 100ns | step 2.5V 10ns | step 3.3V 100ns | step 3.3V 10ns | step 5.5V 100ns | step 5.5V 10ns |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27C | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 |
| ss 125C | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 |
| ff -40C | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 |

## Reported figures (no limit)

| figure | condition: value |
|---|---|
| line_mv_per_v | tt 27C 0mA: 4.31<br>tt 27C 5mA: 2.12<br>ss 125C 0mA: 7.11<br>ss 125C 5mA: 2.94<br>ff -40C 0mA: 2.85<br>ff -40C 5mA: 1.6 |
| gm_db | tt 27C 2.5V 0mA drain: inf<br>tt 27C 2.5V 0mA fb: 15.4<br>tt 27C 2.5V 5mA drain: inf<br>tt 27C 2.5V 5mA fb: 32.2<br>tt 27C 3.3V 0mA drain: inf<br>tt 27C 3.3V 0mA fb: 15.3<br>tt 27C 3.3V 5mA drain: inf<br>tt 27C 3.3V 5mA fb: 32.1<br>tt 27C 5.5V 0mA drain: inf<br>tt 27C 5.5V 0mA fb: 14.7<br>tt 27C 5.5V 5mA drain: inf<br>tt 27C 5.5V 5mA fb: 31.7<br>ss 125C 2.5V 0mA drain: inf<br>ss 125C 2.5V 0mA fb: 15.3<br>ss 125C 2.5V 5mA drain: inf<br>ss 125C 2.5V 5mA fb: 32.6<br>ss 125C 3.3V 0mA drain: inf<br>ss 125C 3.3V 0mA fb: 15.1<br>ss 125C 3.3V 5mA drain: inf<br>ss 125C 3.3V 5mA fb: 32.5<br>ss 125C 5.5V 0mA drain: inf<br>ss 125C 5.5V 0mA fb: 15<br>ss 125C 5.5V 5mA drain: inf<br>ss 125C 5.5V 5mA fb: 32.2<br>ff -40C 2.5V 0mA drain: inf<br>ff -40C 2.5V 0mA fb: 15.2<br>ff -40C 2.5V 5mA drain: inf<br>ff -40C 2.5V 5mA fb: 31.8<br>ff -40C 3.3V 0mA drain: inf<br>ff -40C 3.3V 0mA fb: 15<br>ff -40C 3.3V 5mA drain: inf<br>ff -40C 3.3V 5mA fb: 31.8<br>ff -40C 5.5V 0mA drain: inf<br>ff -40C 5.5V 0mA fb: 14.1<br>ff -40C 5.5V 5mA drain: inf<br>ff -40C 5.5V 5mA fb: 31.2 |
| ugf_mhz | tt 27C 2.5V 0mA drain: 1.31<br>tt 27C 2.5V 0mA fb: 0.273<br>tt 27C 2.5V 5mA drain: 19.1<br>tt 27C 2.5V 5mA fb: 0.269<br>tt 27C 3.3V 0mA drain: 1.32<br>tt 27C 3.3V 0mA fb: 0.278<br>tt 27C 3.3V 5mA drain: 20.8<br>tt 27C 3.3V 5mA fb: 0.275<br>tt 27C 5.5V 0mA drain: 1.37<br>tt 27C 5.5V 0mA fb: 0.303<br>tt 27C 5.5V 5mA drain: 22.3<br>tt 27C 5.5V 5mA fb: 0.313<br>ss 125C 2.5V 0mA drain: 1.03<br>ss 125C 2.5V 0mA fb: 0.242<br>ss 125C 2.5V 5mA drain: 16.8<br>ss 125C 2.5V 5mA fb: 0.239<br>ss 125C 3.3V 0mA drain: 1.03<br>ss 125C 3.3V 0mA fb: 0.246<br>ss 125C 3.3V 5mA drain: 18.5<br>ss 125C 3.3V 5mA fb: 0.245<br>ss 125C 5.5V 0mA drain: 1.07<br>ss 125C 5.5V 0mA fb: 0.254<br>ss 125C 5.5V 5mA drain: 20.1<br>ss 125C 5.5V 5mA fb: 0.273<br>ff -40C 2.5V 0mA drain: 1.56<br>ff -40C 2.5V 0mA fb: 0.313<br>ff -40C 2.5V 5mA drain: 21.5<br>ff -40C 2.5V 5mA fb: 0.308<br>ff -40C 3.3V 0mA drain: 1.58<br>ff -40C 3.3V 0mA fb: 0.32<br>ff -40C 3.3V 5mA drain: 23.2<br>ff -40C 3.3V 5mA fb: 0.316<br>ff -40C 5.5V 0mA drain: 1.64<br>ff -40C 5.5V 0mA fb: 0.361<br>ff -40C 5.5V 5mA drain: 24.7<br>ff -40C 5.5V 5mA fb: 0.366 |
| ring_mv | tt 27C 2.5V 0->5mA: 0.116<br>tt 27C 3.3V 0->5mA: 0.0635<br>tt 27C 5.5V 0->5mA: 6.96<br>ss 125C 2.5V 0->5mA: 0.251<br>ss 125C 3.3V 0->5mA: 0.162<br>ss 125C 5.5V 0->5mA: 13.2<br>ff -40C 2.5V 0->5mA: 0.072<br>ff -40C 3.3V 0->5mA: 0.0404<br>ff -40C 5.5V 0->5mA: 3.98 |
| undershoot_mv | tt 27C 2.5V 5->0mA: 41.9<br>tt 27C 3.3V 5->0mA: 38.8<br>tt 27C 5.5V 5->0mA: 18.5<br>ss 125C 2.5V 5->0mA: 46.3<br>ss 125C 3.3V 5->0mA: 43.2<br>ss 125C 5.5V 5->0mA: 19.4<br>ff -40C 2.5V 5->0mA: 37.5<br>ff -40C 3.3V 5->0mA: 34.8<br>ff -40C 5.5V 5->0mA: 21.3 |
| dip_fast_mv | tt 27C 2.5V 10ns: 211<br>tt 27C 3.3V 10ns: 208<br>tt 27C 5.5V 10ns: 204<br>ss 125C 2.5V 10ns: 250<br>ss 125C 3.3V 10ns: 248<br>ss 125C 5.5V 10ns: 243<br>ff -40C 2.5V 10ns: 182<br>ff -40C 3.3V 10ns: 180<br>ff -40C 5.5V 10ns: 176 |
| overshoot_fast_mv | tt 27C 2.5V 10ns: 142<br>tt 27C 3.3V 10ns: 134<br>tt 27C 5.5V 10ns: 126<br>ss 125C 2.5V 10ns: 161<br>ss 125C 3.3V 10ns: 152<br>ss 125C 5.5V 10ns: 142<br>ff -40C 2.5V 10ns: 125<br>ff -40C 3.3V 10ns: 119<br>ff -40C 5.5V 10ns: 112 |
| iq_3v3_ua | tt 27C 3.3V 0mA: 41.1<br>ss 125C 3.3V 0mA: 47.8<br>ff -40C 3.3V 0mA: 36.3 |
| iq_bandgap_ua | tt 27C 5.5V: 9.36<br>ss 125C 5.5V: 9.58<br>ff -40C 5.5V: 9.53 |
| vref_v | tt 27C 2.5V 0mA: 1.24<br>tt 27C 3.3V 0mA: 1.24<br>tt 27C 5.5V 0mA: 1.24<br>ss 125C 2.5V 0mA: 1.24<br>ss 125C 3.3V 0mA: 1.24<br>ss 125C 5.5V 0mA: 1.24<br>ff -40C 2.5V 0mA: 1.24<br>ff -40C 3.3V 0mA: 1.24<br>ff -40C 5.5V 0mA: 1.24 |
| gain_vv | tt 27C 2.5V 0mA: 1.45<br>tt 27C 3.3V 0mA: 1.45<br>tt 27C 5.5V 0mA: 1.46<br>ss 125C 2.5V 0mA: 1.45<br>ss 125C 3.3V 0mA: 1.45<br>ss 125C 5.5V 0mA: 1.47<br>ff -40C 2.5V 0mA: 1.45<br>ff -40C 3.3V 0mA: 1.45<br>ff -40C 5.5V 0mA: 1.46 |
| start_pass_peak_v | tt 27C 2.5V 5mA: 2.5<br>tt 27C 3.3V 0mA: 3.29<br>tt 27C 5.5V 0mA: 5.46<br>ss 125C 2.5V 5mA: 2.5<br>ss 125C 3.3V 0mA: 3.27<br>ss 125C 5.5V 0mA: 5.44<br>ff -40C 2.5V 5mA: 2.5<br>ff -40C 3.3V 0mA: 3.29<br>ff -40C 5.5V 0mA: 5.47 |
| mc_vout_mean_v | mc_mm 27C 3.3V 0mA n=40: 1.8 |
| mc_vout_sigma_pct | mc_mm 27C 3.3V 0mA n=40: 0.445 |
| ramp_agree_mv | tt 27C 0mA: 0.743<br>tt 27C 5mA: 0.749<br>ss 125C 0mA: 0.927<br>ss 125C 5mA: 0.934<br>ff -40C 0mA: 0.65<br>ff -40C 5mA: 0.654 |

## Hand analysis beside simulation

Kit data from `impar.ldo_hand` (pass device in dropout and at 3.3/5.5 V, input device, output-branch cascode, divider). Outer loop (fb break): the current buffers make the pass gate the dominant pole, UGF = beta gm1 / (2 pi (CCN + CCP + CM)). Local loop (drain break): T = (CC/Cx) gm_p / (s Cout) up to the current buffer's pole gm_casc / CC, a double integrator above it: its crossover at 5 mA lies above that pole, which is why the drain break has the lower margin and why CM and the RSN-CSN damping are there.

| corner | W for 5 mA in dropout (have) | dX 0->5 mA | gm_p 0 / 5 mA | gm1 | gm cascode | UGF fb hand / sim | PM fb / drain sim, 0 mA | CC pole hand | local UGF 5 mA hand | PSRR LDO alone hand / combined sim (5.5 V, 0 mA) | dip: charge-sharing hand / sim (3.3 V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27C | 508 um (600) | 493 mV | 0.29 / 22.8 mS | 40 uS | 190 uS | 0.26 / 0.278 MHz | 74.1 / 51.5 deg | 1.86 MHz | 441 MHz | 52 / 34.4 dB | 92 / 104 mV |
| ss 125C | 558 um (600) | 600 mV | 0.22 / 19.0 mS | 35 uS | 164 uS | 0.22 / 0.246 MHz | 72.4 / 53 deg | 1.61 MHz | 369 MHz | 53 / 30.2 dB | 112 / 132 mV |
| ff -40C | 450 um (600) | 417 mV | 0.36 / 27.1 mS | 47 uS | 223 uS | 0.30 / 0.32 MHz | 74.6 / 49.8 deg | 2.19 MHz | 524 MHz | 51 / 38.1 dB | 78 / 86.1 mV |

### Divider: VOUT = VREF (1 + R1/R2)

The bandgap's nominal VREF is 1.2380 V (the centre of spec/bandgap.csv vref_nom_v, tt 27 C 3.3 V). VOUT = 1.8 V needs R1/R2 = 1.8 / VREF - 1 = 0.4540. The divider (blocks/ldo/ldo_div.sch) is 10 upper and 22 lower identical units of res_xhigh_po_5p73 L = 10.65 um: R1/R2 = 0.4545, ideal VOUT 1.8007 V (+0.040 %). Ratios of like units hold over process and temperature; the amplifier's offset and finite loop gain add to the ideal figure (simulated below).

Strings of identical units within 0.1 % of 1.8 V (at most 48 units), with the divider current at 1.8 V scaled from the 32-unit string's 14.86 uA (tt, kit deck):

| upper / lower units | R1/R2 | ideal VOUT | divider current |
|---|---|---|---|
| 5 / 11 | 0.4545 | 1.8007 V | 29.7 uA |
| 10 / 22 (the schematic) | 0.4545 | 1.8007 V | 14.9 uA |
| 15 / 33 | 0.4545 | 1.8007 V | 9.9 uA |

The fewest units give the most current (the divider is part of the quiescent current, iq_ua) and the most units the most area and the least current through the pass device at no load.

Simulated (the bandgap feeding the LDO, power-up bench, 0 mA):

| condition | VREF (V) | VOUT (V) | VOUT / VREF | against 1 + n1/n2 |
|---|---|---|---|---|
| tt 27C 2.5V 0mA | 1.2374 | 1.7994 | 1.4542 | -0.026 % |
| tt 27C 3.3V 0mA | 1.2375 | 1.8002 | 1.4547 | +0.012 % |
| tt 27C 5.5V 0mA | 1.2377 | 1.8126 | 1.4645 | +0.681 % |
| ss 125C 2.5V 0mA | 1.2380 | 1.8008 | 1.4545 | +0.000 % |
| ss 125C 3.3V 0mA | 1.2381 | 1.8014 | 1.4549 | +0.026 % |
| ss 125C 5.5V 0mA | 1.2385 | 1.8219 | 1.4711 | +1.138 % |
| ff -40C 2.5V 0mA | 1.2366 | 1.7981 | 1.4541 | -0.033 % |
| ff -40C 3.3V 0mA | 1.2367 | 1.7989 | 1.4546 | +0.005 % |
| ff -40C 5.5V 0mA | 1.2368 | 1.8070 | 1.4609 | +0.440 % |

### Bias current from VREF

MB0 (W 2 / L 4) follows VREF over RB (res_xhigh_po_0p35 L = 34 um): I = (VREF - VGS) / RB is the unit current that MB1 mirrors into the amplifier (tail, folded branches), the hold-off and the cascode biases, so the quiescent current scales with it. Kit deck at the nominal VREF:

| corner | I unit | VGS | V(RB) | (dI/I) / (dVREF/VREF) sim | hand, VGS fixed: VREF / V(RB) |
|---|---|---|---|---|---|
| tt 27C | 0.786 uA | 1.041 V | 197 mV | 3.35 | 6.29 |
| ss 125C | 0.904 uA | 1.012 V | 226 mV | 2.78 | 5.47 |
| ff -40C | 0.716 uA | 1.059 V | 179 mV | 3.84 | 6.90 |

Only 14-18 % of VREF stands across RB, so a relative change of VREF reaches the bias current 2.8-3.8 times enlarged: RB is sized for the bandgap's nominal VREF, and a new nominal needs RB scaled by (VREF_new - VGS) / (VREF_old - VGS) to keep the quiescent current (iq_ua).

Large-signal account of the load step (0 -> 5 mA in 100 ns, slope 5e+04 A/s): with nothing responding VOUT falls S t^2 / (2 Cout), 100 mV after 20.2 ns and 150 mV after 24.7 ns. What limits the dip is how fast the pass gate X falls by dX (table): a fall of VOUT drives CCN's displacement current through the NMOS cascode out of X (the cascode's VGS rises, so the path is class AB: far more than its 11-uA bias (tt, hand) flows), i.e. charge sharing CCN dV = Cx dX; the hand column is dX Cx / CCN with Cx = CM + 1 pF. What stops the ring: the release path (CCP through the PMOS cascode) pulls X back up as soon as VOUT rises above its value, CM ties X to VOUT, and RSN-CSN damps the resonance of Cout with the inductive output impedance of the local loop (L = Cx / (gm_p gm_casc)). The 10-ns edge (a fast digital load) is a datasheet line: dip_fast_mv and overshoot_fast_mv above.

## Loop-gain probe self-check

Tian double injection (tests/cases/ldo_probe.ctl) on the ideal two-pole loop of tests/cases/ldo_probe_check.spice: probe PM 65.593 deg at 910.2 kHz, DC 60.00 dB; closed form PM 65.593 deg at 910.2 kHz, DC 60.00 dB.

## Monte Carlo

40 fixed seeds (mc_mm: process and mismatch, bandgap included), 27 C, VIN 3.3 V, 0 mA: VOUT mean 1.8021 V, sigma 8.01 mV (0.445 %); the LDO's own gain VOUT/VREF varies by 0.112 % (1 sigma).

## Plots

![loop gain at both breaks, 0 and 5 mA](img/ldo_loopgain.png)

![load steps, 100-ns edges, every corner and supply](img/ldo_loadstep.png)

![load steps, 10-ns edges](img/ldo_loadstep_10ns.png)

![dropout](img/ldo_dropout.png)

![PSRR](img/ldo_psrr.png)

![start-up](img/ldo_startup.png)

