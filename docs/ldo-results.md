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
| Output voltage | V | = 1.8 | 1.764 .. 1.836 | tt 27C 0mA 2.5V: 1.8<br>tt 27C 1mA 2.5V: 1.801<br>tt 27C 5mA 2.5V: 1.8<br>tt 27C 0mA 3.3V: 1.801<br>tt 27C 1mA 3.3V: 1.801<br>tt 27C 5mA 3.3V: 1.801<br>tt 27C 0mA 5.5V: 1.812<br>tt 27C 1mA 5.5V: 1.808<br>tt 27C 5mA 5.5V: 1.805<br>tt 27C 0mA 2.5V ramp: 1.801<br>tt 27C 0mA 5.5V ramp: 1.813<br>tt 27C 5mA 2.5V ramp: 1.8<br>tt 27C 5mA 5.5V ramp: 1.806<br>ss 125C 0mA 2.5V: 1.796<br>ss 125C 1mA 2.5V: 1.797<br>ss 125C 5mA 2.5V: 1.796<br>ss 125C 0mA 3.3V: 1.797<br>ss 125C 1mA 3.3V: 1.797<br>ss 125C 5mA 3.3V: 1.797<br>ss 125C 0mA 5.5V: 1.814<br>ss 125C 1mA 5.5V: 1.806<br>ss 125C 5mA 5.5V: 1.802<br>ss 125C 0mA 2.5V ramp: 1.797<br>ss 125C 0mA 5.5V ramp: 1.815<br>ss 125C 5mA 2.5V ramp: 1.796<br>ss 125C 5mA 5.5V ramp: 1.802<br>ff -40C 0mA 2.5V: 1.791<br>ff -40C 1mA 2.5V: 1.792<br>ff -40C 5mA 2.5V: 1.792<br>ff -40C 0mA 3.3V: 1.792<br>ff -40C 1mA 3.3V: 1.793<br>ff -40C 5mA 3.3V: 1.793<br>ff -40C 0mA 5.5V: 1.8<br>ff -40C 1mA 5.5V: 1.798<br>ff -40C 5mA 5.5V: 1.796<br>ff -40C 0mA 2.5V ramp: 1.792<br>ff -40C 0mA 5.5V ramp: 1.801<br>ff -40C 5mA 2.5V ramp: 1.792<br>ff -40C 5mA 5.5V ramp: 1.797 | 0.02079 | **PASS** |
| Load current range (maximum tested with VOUT in window) | mA | >= 5 | >= 5 | tt 27C: 5<br>ss 125C: 5<br>ff -40C: 5 | 0 | **PASS** |
| On-chip output capacitance (cap_mim_m3_1) | pF | >= 100 | >= 100 | netlist: 101.8 | 1.811 | **PASS** |
| Dropout at 5 mA (VIN - VOUT where VOUT is 1 % below its 3.3-V value) | mV | <= 300 | <= 300 | tt 27C 5mA: 149.9<br>ss 125C 5mA: 192.9<br>ff -40C 5mA: 117.9 | 107.1 | **PASS** |
| Quiescent current at no load (divider included; bandgap reported apart) | uA | <= 50 | <= 50 | tt 27C 5.5V 0mA: 42.5<br>ss 125C 5.5V 0mA: 48.62<br>ff -40C 5.5V 0mA: 37.76 | 1.38 | **PASS** |
| Phase margin by loop-gain probe | deg | >= 45 | >= 45 | tt 27C 2.5V 0mA drain: 51.83<br>tt 27C 2.5V 0mA fb: 74.29<br>tt 27C 2.5V 5mA drain: 55.39<br>tt 27C 2.5V 5mA fb: 83<br>tt 27C 3.3V 0mA drain: 51.49<br>tt 27C 3.3V 0mA fb: 74.11<br>tt 27C 3.3V 5mA drain: 55.25<br>tt 27C 3.3V 5mA fb: 82.96<br>tt 27C 5.5V 0mA drain: 51.81<br>tt 27C 5.5V 0mA fb: 73.71<br>tt 27C 5.5V 5mA drain: 55.96<br>tt 27C 5.5V 5mA fb: 82.43<br>ss 125C 2.5V 0mA drain: 53.3<br>ss 125C 2.5V 0mA fb: 72.64<br>ss 125C 2.5V 5mA drain: 55.14<br>ss 125C 2.5V 5mA fb: 82.98<br>ss 125C 3.3V 0mA drain: 52.97<br>ss 125C 3.3V 0mA fb: 72.43<br>ss 125C 3.3V 5mA drain: 54.76<br>ss 125C 3.3V 5mA fb: 82.97<br>ss 125C 5.5V 0mA drain: 55.28<br>ss 125C 5.5V 0mA fb: 73.17<br>ss 125C 5.5V 5mA drain: 55.47<br>ss 125C 5.5V 5mA fb: 82.63<br>ff -40C 2.5V 0mA drain: 50.18<br>ff -40C 2.5V 0mA fb: 74.92<br>ff -40C 2.5V 5mA drain: 56.22<br>ff -40C 2.5V 5mA fb: 82.83<br>ff -40C 3.3V 0mA drain: 49.8<br>ff -40C 3.3V 0mA fb: 74.73<br>ff -40C 3.3V 5mA drain: 56.32<br>ff -40C 3.3V 5mA fb: 82.76<br>ff -40C 5.5V 0mA drain: 48.99<br>ff -40C 5.5V 0mA fb: 73.59<br>ff -40C 5.5V 5mA drain: 57.1<br>ff -40C 5.5V 5mA fb: 82 | 3.991 | **PASS** |
| Output dip on a 0 to 5 mA step with a 100 ns edge | mV | <= 150 | <= 150 | tt 27C 2.5V: 105.7<br>tt 27C 3.3V: 104.1<br>tt 27C 5.5V: 101.9<br>ss 125C 2.5V: 133.8<br>ss 125C 3.3V: 132.2<br>ss 125C 5.5V: 129.9<br>ff -40C 2.5V: 88.16<br>ff -40C 3.3V: 86.63<br>ff -40C 5.5V: 84.89 | 16.16 | **PASS** |
| VOUT at every instant of either load step (0 -> 5 mA and 5 -> 0 mA, 100-ns edges) | V | (added) | 1.65 .. 1.95 | tt 27C 2.5V min: 1.695<br>tt 27C 2.5V max: 1.883<br>tt 27C 3.3V min: 1.697<br>tt 27C 3.3V max: 1.879<br>tt 27C 5.5V min: 1.71<br>tt 27C 5.5V max: 1.879<br>ss 125C 2.5V min: 1.663<br>ss 125C 2.5V max: 1.896<br>ss 125C 3.3V min: 1.665<br>ss 125C 3.3V max: 1.891<br>ss 125C 5.5V min: 1.685<br>ss 125C 5.5V max: 1.89<br>ff -40C 2.5V min: 1.704<br>ff -40C 2.5V max: 1.863<br>ff -40C 3.3V min: 1.706<br>ff -40C 3.3V max: 1.86<br>ff -40C 5.5V min: 1.715<br>ff -40C 5.5V max: 1.86 | 0.01304 | **PASS** |
| Output overshoot on a 5 to 0 mA step with a 100 ns edge | mV | (added) | <= 150 | tt 27C 2.5V 5->0mA: 82.77<br>tt 27C 3.3V 5->0mA: 78.07<br>tt 27C 5.5V 5->0mA: 73.71<br>ss 125C 2.5V 5->0mA: 98.93<br>ss 125C 3.3V 5->0mA: 93.45<br>ss 125C 5.5V 5->0mA: 88.91<br>ff -40C 2.5V 5->0mA: 71.21<br>ff -40C 3.3V 5->0mA: 67.28<br>ff -40C 5.5V 5->0mA: 63.42 | 51.07 | **PASS** |
| Settling of VOUT to +-1 % of its DC value after either load step | us | (added) | <= 5 | tt 27C 2.5V 0->5mA: 0.562<br>tt 27C 2.5V 5->0mA: 2.708<br>tt 27C 3.3V 0->5mA: 0.5219<br>tt 27C 3.3V 5->0mA: 2.533<br>tt 27C 5.5V 0->5mA: 0.3673<br>tt 27C 5.5V 5->0mA: 1.758<br>ss 125C 2.5V 0->5mA: 0.7539<br>ss 125C 2.5V 5->0mA: 3.208<br>ss 125C 3.3V 0->5mA: 0.7079<br>ss 125C 3.3V 5->0mA: 3.058<br>ss 125C 5.5V 0->5mA: 0.49<br>ss 125C 5.5V 5->0mA: 2.033<br>ff -40C 2.5V 0->5mA: 0.4249<br>ff -40C 2.5V 5->0mA: 2.333<br>ff -40C 3.3V 0->5mA: 0.392<br>ff -40C 3.3V 5->0mA: 2.183<br>ff -40C 5.5V 0->5mA: 0.28<br>ff -40C 5.5V 5->0mA: 1.708 | 1.792 | **PASS** |
| Load regulation (DC, VOUT at 0 mA minus VOUT at 5 mA, per mA) | mV/mA | (added) | <= 3 | tt 27C 2.5V: -0.11<br>tt 27C 3.3V: -0.03<br>tt 27C 5.5V: 1.338<br>ss 125C 2.5V: -0.01<br>ss 125C 3.3V: 0.02<br>ss 125C 5.5V: 2.58<br>ff -40C 2.5V: -0.232<br>ff -40C 3.3V: -0.096<br>ff -40C 5.5V: 0.728 | 0.42 | **PASS** |
| Power-supply rejection at 1 kHz (bandgap and LDO on one supply) | dB | (added) | >= 30 | tt 27C 2.5V 0mA: 49.91<br>tt 27C 2.5V 5mA: 49.72<br>tt 27C 3.3V 0mA: 50.28<br>tt 27C 3.3V 5mA: 50.27<br>tt 27C 5.5V 0mA: 35.91<br>tt 27C 5.5V 5mA: 41.85<br>ss 125C 2.5V 0mA: 49.09<br>ss 125C 2.5V 5mA: 48.77<br>ss 125C 3.3V 0mA: 49.47<br>ss 125C 3.3V 5mA: 49.48<br>ss 125C 5.5V 0mA: 32.15<br>ss 125C 5.5V 5mA: 40.5<br>ff -40C 2.5V 0mA: 50.43<br>ff -40C 2.5V 5mA: 50.31<br>ff -40C 3.3V 0mA: 50.84<br>ff -40C 3.3V 5mA: 50.82<br>ff -40C 5.5V 0mA: 39.15<br>ff -40C 5.5V 5mA: 43.55 | 2.15 | **PASS** |
| Peak VOUT during start-up | V | (added) | <= 1.95 | tt 27C 2.5V 5mA: 1.8<br>tt 27C 3.3V 0mA: 1.801<br>tt 27C 5.5V 0mA: 1.812<br>ss 125C 2.5V 5mA: 1.796<br>ss 125C 3.3V 0mA: 1.798<br>ss 125C 5.5V 0mA: 1.815<br>ff -40C 2.5V 5mA: 1.792<br>ff -40C 3.3V 0mA: 1.793<br>ff -40C 5.5V 0mA: 1.8 | 0.1354 | **PASS** |
| Start-up: time after the supply ramp until VOUT stays within 1 % of its final value | us | (added) | <= 100 | tt 27C 2.5V 5mA: 41.53<br>tt 27C 3.3V 0mA: 37.25<br>tt 27C 5.5V 0mA: 33.14<br>ss 125C 2.5V 5mA: 38.08<br>ss 125C 3.3V 0mA: 34.11<br>ss 125C 5.5V 0mA: 30.2<br>ff -40C 2.5V 5mA: 44.82<br>ff -40C 3.3V 0mA: 40.89<br>ff -40C 5.5V 0mA: 36.75 | 55.18 | **PASS** |
| Monte Carlo 1-sigma of the LDO's own gain error VOUT/VREF (offset and divider mismatch) | % | (added) | <= 0.333 | mc_mm 27C 3.3V 0mA n=40: 0.1043 | 0.2287 | **PASS** |

## How the benches measure

- Supplies: every bench runs at VIN 2.5, 3.3, 5.5 V and at each corner (tt 27 C, ss 125 C, ff -40 C in CI). The bandgap feeds the LDO in every bench.
- Load steps (tests/cases/ldo_step.spice): from the DC operating point; the load's PWL carries a breakpoint every 2 ns through each 100-ns edge and for 1000 ns after it, the maximum step elsewhere is 25 ns, trtol 1. Start-up: maximum step 50 ns.
- Temperature: every bench sets it after each `reset` and carries a thermometer (a kit PNP at 1 uA); the table below is its VBE per bench.
- Loop gain: Tian double injection at two breaks: the error amplifier's feedback gate (fb: the regulation loop with the local current-buffer loops closed) and the pass device's drain (drain: every loop opened). The limit holds on the worse.

## Time step converged

Each figure at the bench's step and at half of it (impar.ldo.converge):

| condition | figure | step | half step | moved | allowed |
|---|---|---|---|---|---|
| tt 27C 2.5V | dip_mv | 105.69 | 105.74 | 0.047 | 2.1 |
| tt 27C 2.5V | overshoot_mv | 82.769 | 82.765 | 0.0038 | 2 |
| tt 27C 2.5V | vmin | 1.695 | 1.695 | 4.7e-05 | 0.034 |
| tt 27C 2.5V | vmax | 1.8834 | 1.8834 | 4.2e-06 | 0.038 |
| tt 27C 2.5V | settle_up_us | 0.562 | 0.56166 | 0.00034 | 0.011 |
| tt 27C 2.5V | settle_down_us | 2.7076 | 2.7038 | 0.0038 | 0.054 |
| tt 27C 3.3V | dip_mv | 104.05 | 104.06 | 0.01 | 2.1 |
| tt 27C 3.3V | overshoot_mv | 78.065 | 78.062 | 0.0037 | 2 |
| tt 27C 3.3V | vmin | 1.6972 | 1.6972 | 1e-05 | 0.034 |
| tt 27C 3.3V | vmax | 1.8793 | 1.8793 | 4.1e-06 | 0.038 |
| tt 27C 3.3V | settle_up_us | 0.52192 | 0.522 | 8e-05 | 0.01 |
| tt 27C 3.3V | settle_down_us | 2.5326 | 2.5413 | 0.0087 | 0.051 |
| tt 27C 5.5V | dip_mv | 101.93 | 101.94 | 0.01 | 2 |
| tt 27C 5.5V | overshoot_mv | 73.706 | 73.702 | 0.0043 | 2 |
| tt 27C 5.5V | vmin | 1.7102 | 1.7102 | 1e-05 | 0.034 |
| tt 27C 5.5V | vmax | 1.8789 | 1.8789 | 3.9e-06 | 0.038 |
| tt 27C 5.5V | settle_up_us | 0.36727 | 0.367 | 0.00027 | 0.0073 |
| tt 27C 5.5V | settle_down_us | 1.7576 | 1.7413 | 0.016 | 0.035 |
| tt 27C 2.5V 5mA start | settle_us | 51.526 | 51.539 | 0.013 | 1 |
| tt 27C 2.5V 5mA start | vout_peak | 1.8003 | 1.8003 | 5.8e-07 | 0.036 |
| tt 27C 2.5V 5mA start | vout_final | 1.8004 | 1.8004 | 0 | 0.036 |
| tt 27C 3.3V 0mA start | settle_us | 47.251 | 47.242 | 0.0091 | 0.95 |
| tt 27C 3.3V 0mA start | vout_peak | 1.8012 | 1.8012 | 8e-07 | 0.036 |
| tt 27C 3.3V 0mA start | vout_final | 1.8009 | 1.8009 | 0 | 0.036 |
| tt 27C 5.5V 0mA start | settle_us | 43.141 | 43.053 | 0.088 | 0.86 |
| tt 27C 5.5V 0mA start | vout_peak | 1.8121 | 1.8121 | 3e-06 | 0.036 |
| tt 27C 5.5V 0mA start | vout_final | 1.812 | 1.812 | 0 | 0.036 |
| ss 125C 2.5V | dip_mv | 133.84 | 133.83 | 0.0047 | 2.7 |
| ss 125C 2.5V | overshoot_mv | 98.929 | 98.925 | 0.0036 | 2 |
| ss 125C 2.5V | vmin | 1.663 | 1.663 | 4.7e-06 | 0.033 |
| ss 125C 2.5V | vmax | 1.8956 | 1.8956 | 3.9e-06 | 0.038 |
| ss 125C 2.5V | settle_up_us | 0.75392 | 0.75356 | 0.00036 | 0.015 |
| ss 125C 2.5V | settle_down_us | 3.2076 | 3.2163 | 0.0087 | 0.064 |
| ss 125C 3.3V | dip_mv | 132.15 | 132.17 | 0.014 | 2.6 |
| ss 125C 3.3V | overshoot_mv | 93.448 | 93.446 | 0.0025 | 2 |
| ss 125C 3.3V | vmin | 1.6654 | 1.6654 | 1.4e-05 | 0.033 |
| ss 125C 3.3V | vmax | 1.8908 | 1.8908 | 2.8e-06 | 0.038 |
| ss 125C 3.3V | settle_up_us | 0.70793 | 0.70794 | 1.8e-05 | 0.014 |
| ss 125C 3.3V | settle_down_us | 3.0576 | 3.0413 | 0.016 | 0.061 |
| ss 125C 5.5V | dip_mv | 129.93 | 129.96 | 0.022 | 2.6 |
| ss 125C 5.5V | overshoot_mv | 88.908 | 88.905 | 0.0031 | 2 |
| ss 125C 5.5V | vmin | 1.6846 | 1.6846 | 2.2e-05 | 0.034 |
| ss 125C 5.5V | vmax | 1.8902 | 1.8902 | 2.2e-06 | 0.038 |
| ss 125C 5.5V | settle_up_us | 0.49 | 0.48956 | 0.00044 | 0.0098 |
| ss 125C 5.5V | settle_down_us | 2.0326 | 2.0413 | 0.0087 | 0.041 |
| ss 125C 2.5V 5mA start | settle_us | 48.077 | 48.064 | 0.014 | 0.96 |
| ss 125C 2.5V 5mA start | vout_peak | 1.7964 | 1.7964 | 1.5e-07 | 0.036 |
| ss 125C 2.5V 5mA start | vout_final | 1.7965 | 1.7965 | 0 | 0.036 |
| ss 125C 3.3V 0mA start | settle_us | 44.113 | 44.09 | 0.024 | 0.88 |
| ss 125C 3.3V 0mA start | vout_peak | 1.7975 | 1.7975 | 1.2e-07 | 0.036 |
| ss 125C 3.3V 0mA start | vout_final | 1.7973 | 1.7973 | 0 | 0.036 |
| ss 125C 5.5V 0mA start | settle_us | 40.198 | 40.221 | 0.023 | 0.8 |
| ss 125C 5.5V 0mA start | vout_peak | 1.8146 | 1.8146 | 3.8e-06 | 0.036 |
| ss 125C 5.5V 0mA start | vout_final | 1.8145 | 1.8145 | 0 | 0.036 |
| ff -40C 2.5V | dip_mv | 88.158 | 88.169 | 0.01 | 2 |
| ff -40C 2.5V | overshoot_mv | 71.206 | 71.202 | 0.0045 | 2 |
| ff -40C 2.5V | vmin | 1.704 | 1.704 | 1e-05 | 0.034 |
| ff -40C 2.5V | vmax | 1.8633 | 1.8633 | 4.8e-06 | 0.037 |
| ff -40C 2.5V | settle_up_us | 0.4249 | 0.425 | 0.0001 | 0.0085 |
| ff -40C 2.5V | settle_down_us | 2.3326 | 2.3163 | 0.016 | 0.047 |
| ff -40C 3.3V | dip_mv | 86.626 | 86.663 | 0.037 | 2 |
| ff -40C 3.3V | overshoot_mv | 67.284 | 67.28 | 0.0043 | 2 |
| ff -40C 3.3V | vmin | 1.7061 | 1.7061 | 3.7e-05 | 0.034 |
| ff -40C 3.3V | vmax | 1.86 | 1.86 | 4.7e-06 | 0.037 |
| ff -40C 3.3V | settle_up_us | 0.392 | 0.392 | 0 | 0.0078 |
| ff -40C 3.3V | settle_down_us | 2.1826 | 2.1913 | 0.0087 | 0.044 |
| ff -40C 5.5V | dip_mv | 84.888 | 84.895 | 0.0071 | 2 |
| ff -40C 5.5V | overshoot_mv | 63.417 | 63.414 | 0.0037 | 2 |
| ff -40C 5.5V | vmin | 1.7154 | 1.7154 | 7.1e-06 | 0.034 |
| ff -40C 5.5V | vmax | 1.8597 | 1.8597 | 3.6e-06 | 0.037 |
| ff -40C 5.5V | settle_up_us | 0.28 | 0.28 | 0 | 0.0056 |
| ff -40C 5.5V | settle_down_us | 1.7076 | 1.6913 | 0.016 | 0.034 |
| ff -40C 2.5V 5mA start | settle_us | 54.818 | 54.789 | 0.029 | 1.1 |
| ff -40C 2.5V 5mA start | vout_peak | 1.7918 | 1.7918 | 1.3e-06 | 0.036 |
| ff -40C 2.5V 5mA start | vout_final | 1.7919 | 1.7919 | 0 | 0.036 |
| ff -40C 3.3V 0mA start | settle_us | 50.891 | 50.782 | 0.11 | 1 |
| ff -40C 3.3V 0mA start | vout_peak | 1.7926 | 1.7926 | 8.3e-07 | 0.036 |
| ff -40C 3.3V 0mA start | vout_final | 1.7921 | 1.7921 | 0 | 0.036 |
| ff -40C 5.5V 0mA start | settle_us | 46.746 | 46.736 | 0.0098 | 0.93 |
| ff -40C 5.5V 0mA start | vout_peak | 1.8002 | 1.8002 | 5.8e-07 | 0.036 |
| ff -40C 5.5V 0mA start | vout_final | 1.8 | 1.8 | 0 | 0.036 |

## Temperature read back

| condition | dc 0mA | dc 5mA | power 2.5V | power 3.3V | power 5.5V | start 2.5V | start 3.3V | start 5.5V | step 2.5V 100ns | step 2.5V 10ns | step 3.3V 100ns | step 3.3V 10ns | step 5.5V 100ns | step 5.5V 10ns |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27C | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 |
| ss 125C | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 |
| ff -40C | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 |

## Reported figures (no limit)

| figure | condition: value |
|---|---|
| line_mv_per_v | tt 27C 0mA: 3.99<br>tt 27C 5mA: 1.8<br>ss 125C 0mA: 6.11<br>ss 125C 5mA: 1.94<br>ff -40C 0mA: 2.85<br>ff -40C 5mA: 1.6 |
| gm_db | tt 27C 2.5V 0mA drain: inf<br>tt 27C 2.5V 0mA fb: 15.4<br>tt 27C 2.5V 5mA drain: inf<br>tt 27C 2.5V 5mA fb: 32.2<br>tt 27C 3.3V 0mA drain: inf<br>tt 27C 3.3V 0mA fb: 15.3<br>tt 27C 3.3V 5mA drain: inf<br>tt 27C 3.3V 5mA fb: 32.1<br>tt 27C 5.5V 0mA drain: inf<br>tt 27C 5.5V 0mA fb: 14.7<br>tt 27C 5.5V 5mA drain: inf<br>tt 27C 5.5V 5mA fb: 31.7<br>ss 125C 2.5V 0mA drain: inf<br>ss 125C 2.5V 0mA fb: 15.3<br>ss 125C 2.5V 5mA drain: inf<br>ss 125C 2.5V 5mA fb: 32.6<br>ss 125C 3.3V 0mA drain: inf<br>ss 125C 3.3V 0mA fb: 15.1<br>ss 125C 3.3V 5mA drain: inf<br>ss 125C 3.3V 5mA fb: 32.5<br>ss 125C 5.5V 0mA drain: inf<br>ss 125C 5.5V 0mA fb: 15.1<br>ss 125C 5.5V 5mA drain: inf<br>ss 125C 5.5V 5mA fb: 32.1<br>ff -40C 2.5V 0mA drain: inf<br>ff -40C 2.5V 0mA fb: 15.3<br>ff -40C 2.5V 5mA drain: inf<br>ff -40C 2.5V 5mA fb: 31.8<br>ff -40C 3.3V 0mA drain: inf<br>ff -40C 3.3V 0mA fb: 15.1<br>ff -40C 3.3V 5mA drain: inf<br>ff -40C 3.3V 5mA fb: 31.8<br>ff -40C 5.5V 0mA drain: inf<br>ff -40C 5.5V 0mA fb: 14.2<br>ff -40C 5.5V 5mA drain: inf<br>ff -40C 5.5V 5mA fb: 31.1 |
| ugf_mhz | tt 27C 2.5V 0mA drain: 1.31<br>tt 27C 2.5V 0mA fb: 0.273<br>tt 27C 2.5V 5mA drain: 19.1<br>tt 27C 2.5V 5mA fb: 0.269<br>tt 27C 3.3V 0mA drain: 1.32<br>tt 27C 3.3V 0mA fb: 0.279<br>tt 27C 3.3V 5mA drain: 20.8<br>tt 27C 3.3V 5mA fb: 0.276<br>tt 27C 5.5V 0mA drain: 1.37<br>tt 27C 5.5V 0mA fb: 0.302<br>tt 27C 5.5V 5mA drain: 22.3<br>tt 27C 5.5V 5mA fb: 0.313<br>ss 125C 2.5V 0mA drain: 1.02<br>ss 125C 2.5V 0mA fb: 0.241<br>ss 125C 2.5V 5mA drain: 16.8<br>ss 125C 2.5V 5mA fb: 0.238<br>ss 125C 3.3V 0mA drain: 1.03<br>ss 125C 3.3V 0mA fb: 0.245<br>ss 125C 3.3V 5mA drain: 18.5<br>ss 125C 3.3V 5mA fb: 0.243<br>ss 125C 5.5V 0mA drain: 1.07<br>ss 125C 5.5V 0mA fb: 0.251<br>ss 125C 5.5V 5mA drain: 20<br>ss 125C 5.5V 5mA fb: 0.27<br>ff -40C 2.5V 0mA drain: 1.55<br>ff -40C 2.5V 0mA fb: 0.308<br>ff -40C 2.5V 5mA drain: 21.3<br>ff -40C 2.5V 5mA fb: 0.304<br>ff -40C 3.3V 0mA drain: 1.57<br>ff -40C 3.3V 0mA fb: 0.315<br>ff -40C 3.3V 5mA drain: 23<br>ff -40C 3.3V 5mA fb: 0.312<br>ff -40C 5.5V 0mA drain: 1.63<br>ff -40C 5.5V 0mA fb: 0.356<br>ff -40C 5.5V 5mA drain: 24.5<br>ff -40C 5.5V 5mA fb: 0.361 |
| ring_mv | tt 27C 2.5V 0->5mA: 0.114<br>tt 27C 3.3V 0->5mA: 0.062<br>tt 27C 5.5V 0->5mA: 6.96<br>ss 125C 2.5V 0->5mA: 0.248<br>ss 125C 3.3V 0->5mA: 0.159<br>ss 125C 5.5V 0->5mA: 13.3<br>ff -40C 2.5V 0->5mA: 0.0703<br>ff -40C 3.3V 0->5mA: 0.0389<br>ff -40C 5.5V 0->5mA: 3.98 |
| undershoot_mv | tt 27C 2.5V 5->0mA: 41.9<br>tt 27C 3.3V 5->0mA: 38.8<br>tt 27C 5.5V 5->0mA: 18.5<br>ss 125C 2.5V 5->0mA: 46.3<br>ss 125C 3.3V 5->0mA: 43.2<br>ss 125C 5.5V 5->0mA: 19.4<br>ff -40C 2.5V 5->0mA: 37.5<br>ff -40C 3.3V 5->0mA: 34.7<br>ff -40C 5.5V 5->0mA: 21.4 |
| dip_fast_mv | tt 27C 2.5V 10ns: 211<br>tt 27C 3.3V 10ns: 208<br>tt 27C 5.5V 10ns: 204<br>ss 125C 2.5V 10ns: 251<br>ss 125C 3.3V 10ns: 248<br>ss 125C 5.5V 10ns: 244<br>ff -40C 2.5V 10ns: 183<br>ff -40C 3.3V 10ns: 180<br>ff -40C 5.5V 10ns: 176 |
| overshoot_fast_mv | tt 27C 2.5V 10ns: 141<br>tt 27C 3.3V 10ns: 134<br>tt 27C 5.5V 10ns: 126<br>ss 125C 2.5V 10ns: 161<br>ss 125C 3.3V 10ns: 152<br>ss 125C 5.5V 10ns: 143<br>ff -40C 2.5V 10ns: 126<br>ff -40C 3.3V 10ns: 119<br>ff -40C 5.5V 10ns: 112 |
| iq_3v3_ua | tt 27C 3.3V 0mA: 41.1<br>ss 125C 3.3V 0mA: 47.2<br>ff -40C 3.3V 0mA: 36.1 |
| iq_bandgap_ua | tt 27C 5.5V: 7.5<br>ss 125C 5.5V: 8.55<br>ff -40C 5.5V: 7 |
| vref_v | tt 27C 2.5V 0mA: 1.24<br>tt 27C 3.3V 0mA: 1.24<br>tt 27C 5.5V 0mA: 1.24<br>ss 125C 2.5V 0mA: 1.24<br>ss 125C 3.3V 0mA: 1.24<br>ss 125C 5.5V 0mA: 1.23<br>ff -40C 2.5V 0mA: 1.23<br>ff -40C 3.3V 0mA: 1.23<br>ff -40C 5.5V 0mA: 1.23 |
| gain_vv | tt 27C 2.5V 0mA: 1.45<br>tt 27C 3.3V 0mA: 1.45<br>tt 27C 5.5V 0mA: 1.46<br>ss 125C 2.5V 0mA: 1.45<br>ss 125C 3.3V 0mA: 1.45<br>ss 125C 5.5V 0mA: 1.47<br>ff -40C 2.5V 0mA: 1.45<br>ff -40C 3.3V 0mA: 1.45<br>ff -40C 5.5V 0mA: 1.46 |
| start_pass_peak_v | tt 27C 2.5V 5mA: 2.5<br>tt 27C 3.3V 0mA: 3.29<br>tt 27C 5.5V 0mA: 5.46<br>ss 125C 2.5V 5mA: 2.5<br>ss 125C 3.3V 0mA: 3.27<br>ss 125C 5.5V 0mA: 5.44<br>ff -40C 2.5V 5mA: 2.5<br>ff -40C 3.3V 0mA: 3.29<br>ff -40C 5.5V 0mA: 5.47 |
| mc_vout_mean_v | mc_mm 27C 3.3V 0mA n=40: 1.8 |
| mc_vout_sigma_pct | mc_mm 27C 3.3V 0mA n=40: 0.568 |
| ramp_agree_mv | tt 27C 0mA: 1.04<br>tt 27C 5mA: 1.05<br>ss 125C 0mA: 1.24<br>ss 125C 5mA: 1.24<br>ff -40C 0mA: 0.932<br>ff -40C 5mA: 0.934 |

## Hand analysis beside simulation

Kit data from `impar.ldo_hand` (pass device in dropout and at 3.3/5.5 V, input device, output-branch cascode, divider). Outer loop (fb break): the current buffers make the pass gate the dominant pole, UGF = beta gm1 / (2 pi (CCN + CCP + CM)). Local loop (drain break): T = (CC/Cx) gm_p / (s Cout) up to the current buffer's pole gm_casc / CC, a double integrator above it: its crossover at 5 mA lies above that pole, which is why the drain break has the lower margin and why CM and the RSN-CSN damping are there.

| corner | W for 5 mA in dropout (have) | dX 0->5 mA | gm_p 0 / 5 mA | gm1 | gm cascode | UGF fb hand / sim | PM fb / drain sim, 0 mA | CC pole hand | local UGF 5 mA hand | PSRR LDO alone hand / combined sim (5.5 V, 0 mA) | dip: charge-sharing hand / sim (3.3 V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27C | 508 um (600) | 493 mV | 0.29 / 22.8 mS | 40 uS | 190 uS | 0.26 / 0.279 MHz | 74.1 / 51.5 deg | 1.86 MHz | 441 MHz | 52 / 35.9 dB | 92 / 104 mV |
| ss 125C | 558 um (600) | 600 mV | 0.22 / 19.0 mS | 35 uS | 164 uS | 0.22 / 0.245 MHz | 72.4 / 53 deg | 1.61 MHz | 369 MHz | 53 / 32.2 dB | 112 / 132 mV |
| ff -40C | 450 um (600) | 417 mV | 0.36 / 27.1 mS | 47 uS | 223 uS | 0.30 / 0.315 MHz | 74.7 / 49.8 deg | 2.19 MHz | 524 MHz | 51 / 39.2 dB | 78 / 86.6 mV |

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
| tt 27C 2.5V 0mA | 1.2378 | 1.7999 | 1.4540 | -0.035 % |
| tt 27C 3.3V 0mA | 1.2381 | 1.8009 | 1.4546 | +0.001 % |
| tt 27C 5.5V 0mA | 1.2374 | 1.8120 | 1.4643 | +0.673 % |
| ss 125C 2.5V 0mA | 1.2351 | 1.7964 | 1.4544 | -0.010 % |
| ss 125C 3.3V 0mA | 1.2354 | 1.7973 | 1.4548 | +0.020 % |
| ss 125C 5.5V 0mA | 1.2335 | 1.8145 | 1.4711 | +1.135 % |
| ff -40C 2.5V 0mA | 1.2319 | 1.7908 | 1.4536 | -0.064 % |
| ff -40C 3.3V 0mA | 1.2323 | 1.7921 | 1.4543 | -0.017 % |
| ff -40C 5.5V 0mA | 1.2322 | 1.8000 | 1.4608 | +0.431 % |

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

40 fixed seeds (mc_mm: process and mismatch, bandgap included), 27 C, VIN 3.3 V, 0 mA: VOUT mean 1.8032 V, sigma 10.24 mV (0.568 %); the LDO's own gain VOUT/VREF varies by 0.104 % (1 sigma).

## Plots

![loop gain at both breaks, 0 and 5 mA](img/ldo_loopgain.png)

![load steps, 100-ns edges, every corner and supply](img/ldo_loadstep.png)

![load steps, 10-ns edges](img/ldo_loadstep_10ns.png)

![dropout](img/ldo_dropout.png)

![PSRR](img/ldo_psrr.png)

![start-up](img/ldo_startup.png)

