# LDO (issue 15, v2): results

Written by `impar.ldo.write_report` from the last characterisation (`make char`); every number below is measured by a bench or by the kit-data decks of `impar.ldo_hand`.

## Block

Capless 1.8-V LDO for a 2.5-5.5 V rail, fed by the bandgap's VREF (after the thesis's VREF_9 regulator, `../shared/references/000_c9c02ce4a5fe4b3d.txt` lines 1709-1724). Hierarchical schematic `blocks/ldo/ldo.sch` with sub-blocks ldo_bias, ldo_holdoff, ldo_ea, ldo_pass, ldo_div; symbol `blocks/ldo/ldo.sym` (VIN VREF VOUT VSS).

- pass device pfet_g5v0d10v5 W = 600 um, L = 0.5 um; output capacitor 101.8 pF of cap_mim_m3_1, damped by RSN (res_generic_po) and CSN (153 pF of cap_mim_m3_2 stacked over it);
- error amplifier: NMOS pair W = 80 / L = 4 um on a 6-unit tail, symmetric folded cascode (12 units in each output branch), output on the pass gate X;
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
| Output voltage | V | = 1.8 | 1.764 .. 1.836 | tt 27C 0mA 2.5V: 1.804<br>tt 27C 1mA 2.5V: 1.804<br>tt 27C 5mA 2.5V: 1.804<br>tt 27C 0mA 3.3V: 1.805<br>tt 27C 1mA 3.3V: 1.805<br>tt 27C 5mA 3.3V: 1.805<br>tt 27C 0mA 5.5V: 1.814<br>tt 27C 1mA 5.5V: 1.81<br>tt 27C 5mA 5.5V: 1.808<br>tt 27C 0mA 2.5V ramp: 1.804<br>tt 27C 0mA 5.5V ramp: 1.814<br>tt 27C 5mA 2.5V ramp: 1.804<br>tt 27C 5mA 5.5V ramp: 1.808<br>ss 125C 0mA 2.5V: 1.794<br>ss 125C 1mA 2.5V: 1.795<br>ss 125C 5mA 2.5V: 1.794<br>ss 125C 0mA 3.3V: 1.795<br>ss 125C 1mA 3.3V: 1.795<br>ss 125C 5mA 3.3V: 1.795<br>ss 125C 0mA 5.5V: 1.81<br>ss 125C 1mA 5.5V: 1.802<br>ss 125C 5mA 5.5V: 1.799<br>ss 125C 0mA 2.5V ramp: 1.795<br>ss 125C 0mA 5.5V ramp: 1.81<br>ss 125C 5mA 2.5V ramp: 1.794<br>ss 125C 5mA 5.5V ramp: 1.798<br>ff -40C 0mA 2.5V: 1.8<br>ff -40C 1mA 2.5V: 1.801<br>ff -40C 5mA 2.5V: 1.801<br>ff -40C 0mA 3.3V: 1.801<br>ff -40C 1mA 3.3V: 1.802<br>ff -40C 5mA 3.3V: 1.801<br>ff -40C 0mA 5.5V: 1.807<br>ff -40C 1mA 5.5V: 1.806<br>ff -40C 5mA 5.5V: 1.805<br>ff -40C 0mA 2.5V ramp: 1.801<br>ff -40C 0mA 5.5V ramp: 1.808<br>ff -40C 5mA 2.5V ramp: 1.801<br>ff -40C 5mA 5.5V ramp: 1.804 | 0.02218 | **PASS** |
| Load current range (maximum tested with VOUT in window) | mA | >= 5 | >= 5 | tt 27C: 5<br>ss 125C: 5<br>ff -40C: 5 | 0 | **PASS** |
| On-chip output capacitance (cap_mim_m3_1) | pF | >= 100 | >= 100 | netlist: 101.8 | 1.811 | **PASS** |
| Dropout at 5 mA (VIN - VOUT where VOUT is 1 % below its 3.3-V value) | mV | <= 300 | <= 300 | tt 27C 5mA: 147.1<br>ss 125C 5mA: 190.4<br>ff -40C 5mA: 114.9 | 109.6 | **PASS** |
| Quiescent current at no load (divider included; bandgap reported apart) | uA | <= 50 | <= 50 | tt 27C 5.5V 0mA: 39.35<br>ss 125C 5.5V 0mA: 44.73<br>ff -40C 5.5V 0mA: 35.23 | 5.266 | **PASS** |
| Phase margin by loop-gain probe | deg | >= 45 | >= 45 | tt 27C 2.5V 0mA drain: 50.11<br>tt 27C 2.5V 0mA fb: 73.9<br>tt 27C 2.5V 5mA drain: 54.81<br>tt 27C 2.5V 5mA fb: 82.95<br>tt 27C 3.3V 0mA drain: 49.77<br>tt 27C 3.3V 0mA fb: 73.71<br>tt 27C 3.3V 5mA drain: 54.74<br>tt 27C 3.3V 5mA fb: 82.9<br>tt 27C 5.5V 0mA drain: 49.75<br>tt 27C 5.5V 0mA fb: 73.07<br>tt 27C 5.5V 5mA drain: 55.55<br>tt 27C 5.5V 5mA fb: 82.3<br>ss 125C 2.5V 0mA drain: 51.73<br>ss 125C 2.5V 0mA fb: 72.4<br>ss 125C 2.5V 5mA drain: 54.42<br>ss 125C 2.5V 5mA fb: 83.08<br>ss 125C 3.3V 0mA drain: 51.41<br>ss 125C 3.3V 0mA fb: 72.16<br>ss 125C 3.3V 5mA drain: 54.13<br>ss 125C 3.3V 5mA fb: 83.06<br>ss 125C 5.5V 0mA drain: 53.21<br>ss 125C 5.5V 0mA fb: 72.57<br>ss 125C 5.5V 5mA drain: 54.93<br>ss 125C 5.5V 5mA fb: 82.68<br>ff -40C 2.5V 0mA drain: 48.39<br>ff -40C 2.5V 0mA fb: 74.36<br>ff -40C 2.5V 5mA drain: 55.8<br>ff -40C 2.5V 5mA fb: 82.63<br>ff -40C 3.3V 0mA drain: 48.01<br>ff -40C 3.3V 0mA fb: 74.15<br>ff -40C 3.3V 5mA drain: 55.97<br>ff -40C 3.3V 5mA fb: 82.55<br>ff -40C 5.5V 0mA drain: 46.9<br>ff -40C 5.5V 0mA fb: 72.77<br>ff -40C 5.5V 5mA drain: 56.85<br>ff -40C 5.5V 5mA fb: 81.7 | 1.903 | **PASS** |
| Output dip on a 0 to 5 mA step with a 100 ns edge | mV | <= 150 | <= 150 | tt 27C 2.5V: 112.3<br>tt 27C 3.3V: 110.6<br>tt 27C 5.5V: 108.6<br>ss 125C 2.5V: 142.1<br>ss 125C 3.3V: 140.4<br>ss 125C 5.5V: 138.1<br>ff -40C 2.5V: 93.45<br>ff -40C 3.3V: 91.91<br>ff -40C 5.5V: 90.36 | 7.923 | **PASS** |
| VOUT at every instant of either load step (0 -> 5 mA and 5 -> 0 mA, 100-ns edges) | V | (added) | 1.65 .. 1.95 | tt 27C 2.5V min: 1.692<br>tt 27C 2.5V max: 1.89<br>tt 27C 3.3V min: 1.694<br>tt 27C 3.3V max: 1.885<br>tt 27C 5.5V min: 1.706<br>tt 27C 5.5V max: 1.884<br>ss 125C 2.5V min: 1.653<br>ss 125C 2.5V max: 1.896<br>ss 125C 3.3V min: 1.655<br>ss 125C 3.3V max: 1.891<br>ss 125C 5.5V min: 1.672<br>ss 125C 5.5V max: 1.89<br>ff -40C 2.5V min: 1.708<br>ff -40C 2.5V max: 1.875<br>ff -40C 3.3V min: 1.71<br>ff -40C 3.3V max: 1.871<br>ff -40C 5.5V min: 1.718<br>ff -40C 5.5V max: 1.87 | 0.002693 | **PASS** |
| Output overshoot on a 5 to 0 mA step with a 100 ns edge | mV | (added) | <= 150 | tt 27C 2.5V 5->0mA: 85.3<br>tt 27C 3.3V 5->0mA: 80.52<br>tt 27C 5.5V 5->0mA: 76.19<br>ss 125C 2.5V 5->0mA: 101.7<br>ss 125C 3.3V 5->0mA: 96.17<br>ss 125C 5.5V 5->0mA: 91.62<br>ff -40C 2.5V 5->0mA: 73.5<br>ff -40C 3.3V 5->0mA: 69.49<br>ff -40C 5.5V 5->0mA: 65.7 | 48.31 | **PASS** |
| Settling of VOUT to +-1 % of its DC value after either load step | us | (added) | <= 5 | tt 27C 2.5V 0->5mA: 0.5808<br>tt 27C 2.5V 5->0mA: 3.013<br>tt 27C 3.3V 0->5mA: 0.5403<br>tt 27C 3.3V 5->0mA: 2.863<br>tt 27C 5.5V 0->5mA: 0.374<br>tt 27C 5.5V 5->0mA: 2.113<br>ss 125C 2.5V 0->5mA: 0.7808<br>ss 125C 2.5V 5->0mA: 3.569<br>ss 125C 3.3V 0->5mA: 0.7308<br>ss 125C 3.3V 5->0mA: 3.413<br>ss 125C 5.5V 0->5mA: 0.5201<br>ss 125C 5.5V 5->0mA: 2.463<br>ff -40C 2.5V 0->5mA: 0.4214<br>ff -40C 2.5V 5->0mA: 2.613<br>ff -40C 3.3V 0->5mA: 0.388<br>ff -40C 3.3V 5->0mA: 2.463<br>ff -40C 5.5V 0->5mA: 0.28<br>ff -40C 5.5V 5->0mA: 1.963 | 1.431 | **PASS** |
| Load regulation (DC, VOUT at 0 mA minus VOUT at 5 mA, per mA) | mV/mA | (added) | <= 3 | tt 27C 2.5V: -0.092<br>tt 27C 3.3V: -0.042<br>tt 27C 5.5V: 1.124<br>ss 125C 2.5V: 0<br>ss 125C 3.3V: 0.014<br>ss 125C 5.5V: 2.228<br>ff -40C 2.5V: -0.21<br>ff -40C 3.3V: -0.122<br>ff -40C 5.5V: 0.5 | 0.772 | **PASS** |
| Power-supply rejection at 1 kHz (bandgap and LDO on one supply) | dB | (added) | >= 30 | tt 27C 2.5V 0mA: 45.78<br>tt 27C 2.5V 5mA: 45.81<br>tt 27C 3.3V 0mA: 47.68<br>tt 27C 3.3V 5mA: 47.69<br>tt 27C 5.5V 0mA: 37.71<br>tt 27C 5.5V 5mA: 44.35<br>ss 125C 2.5V 0mA: 47.13<br>ss 125C 2.5V 5mA: 47.13<br>ss 125C 3.3V 0mA: 48.95<br>ss 125C 3.3V 5mA: 48.99<br>ss 125C 5.5V 0mA: 33.91<br>ss 125C 5.5V 5mA: 43.62<br>ff -40C 2.5V 0mA: 44.87<br>ff -40C 2.5V 5mA: 44.89<br>ff -40C 3.3V 0mA: 46.84<br>ff -40C 3.3V 5mA: 46.85<br>ff -40C 5.5V 0mA: 40.96<br>ff -40C 5.5V 5mA: 45.59 | 3.906 | **PASS** |
| Peak VOUT during start-up | V | (added) | <= 1.95 | tt 27C 2.5V 5mA: 1.804<br>tt 27C 3.3V 0mA: 1.805<br>tt 27C 5.5V 0mA: 1.814<br>ss 125C 2.5V 5mA: 1.794<br>ss 125C 3.3V 0mA: 1.795<br>ss 125C 5.5V 0mA: 1.81<br>ff -40C 2.5V 5mA: 1.801<br>ff -40C 3.3V 0mA: 1.801<br>ff -40C 5.5V 0mA: 1.808 | 0.1359 | **PASS** |
| Start-up: time after the supply ramp until VOUT stays within 1 % of its final value | us | (added) | <= 100 | tt 27C 2.5V 5mA: 40.82<br>tt 27C 3.3V 0mA: 37.75<br>tt 27C 5.5V 0mA: 37.33<br>ss 125C 2.5V 5mA: 36.29<br>ss 125C 3.3V 0mA: 33.15<br>ss 125C 5.5V 0mA: 33.38<br>ff -40C 2.5V 5mA: 44.44<br>ff -40C 3.3V 0mA: 42.03<br>ff -40C 5.5V 0mA: 43.21 | 55.56 | **PASS** |
| Monte Carlo 1-sigma of the LDO's own gain error VOUT/VREF (offset and divider mismatch) | % | (added) | <= 0.333 | mc_mm 27C 3.3V 0mA n=40: 0.1066 | 0.2264 | **PASS** |

## How the benches measure

- Supplies: every bench runs at VIN 2.5, 3.3, 5.5 V and at each corner (tt 27 C, ss 125 C, ff -40 C in CI). The bandgap feeds the LDO in every bench.
- Load steps (tests/cases/ldo_step.spice): from the DC operating point; the load's PWL carries a breakpoint every 2 ns through each 100-ns edge and for 400 ns after it, the maximum step elsewhere is 50 ns, trtol 1. Start-up: maximum step 50 ns.
- Temperature: every bench sets it after each `reset` and carries a thermometer (a kit PNP at 1 uA); the table below is its VBE per bench.
- Loop gain: Tian double injection at two breaks: the error amplifier's feedback gate (fb: the regulation loop with the local current-buffer loops closed) and the pass device's drain (drain: every loop opened). The limit holds on the worse.

## Time step converged

Each figure at the bench's step and at half of it (impar.ldo.converge):

| condition | figure | step | half step | moved | allowed |
|---|---|---|---|---|---|
| tt 27C 2.5V | dip_mv | 112.28 | 112.28 | 0.0015 | 2.2 |
| tt 27C 2.5V | overshoot_mv | 85.299 | 85.294 | 0.0046 | 2 |
| tt 27C 2.5V | vmin | 1.6921 | 1.6921 | 1.5e-06 | 0.034 |
| tt 27C 2.5V | vmax | 1.8896 | 1.8896 | 4.9e-06 | 0.038 |
| tt 27C 2.5V | settle_up_us | 0.5808 | 0.58827 | 0.0075 | 0.012 |
| tt 27C 2.5V | settle_down_us | 3.0129 | 3.0159 | 0.003 | 0.06 |
| tt 27C 3.3V | dip_mv | 110.56 | 110.56 | 0.0048 | 2.2 |
| tt 27C 3.3V | overshoot_mv | 80.521 | 80.517 | 0.004 | 2 |
| tt 27C 3.3V | vmin | 1.6944 | 1.6944 | 4.8e-06 | 0.034 |
| tt 27C 3.3V | vmax | 1.8854 | 1.8854 | 4.2e-06 | 0.038 |
| tt 27C 3.3V | settle_up_us | 0.54032 | 0.53827 | 0.002 | 0.011 |
| tt 27C 3.3V | settle_down_us | 2.8629 | 2.8409 | 0.022 | 0.057 |
| tt 27C 5.5V | dip_mv | 108.57 | 108.59 | 0.015 | 2.2 |
| tt 27C 5.5V | overshoot_mv | 76.193 | 76.189 | 0.0043 | 2 |
| tt 27C 5.5V | vmin | 1.7056 | 1.7056 | 1.5e-05 | 0.034 |
| tt 27C 5.5V | vmax | 1.8843 | 1.8843 | 4.2e-06 | 0.038 |
| tt 27C 5.5V | settle_up_us | 0.374 | 0.374 | 0 | 0.0075 |
| tt 27C 5.5V | settle_down_us | 2.1129 | 2.0909 | 0.022 | 0.042 |
| tt 27C 2.5V 5mA start | settle_us | 50.82 | 50.801 | 0.019 | 1 |
| tt 27C 2.5V 5mA start | vout_peak | 1.8041 | 1.8041 | 9e-08 | 0.036 |
| tt 27C 2.5V 5mA start | vout_final | 1.8042 | 1.8042 | 0 | 0.036 |
| tt 27C 3.3V 0mA start | settle_us | 47.752 | 47.751 | 0.00068 | 0.96 |
| tt 27C 3.3V 0mA start | vout_peak | 1.8049 | 1.8049 | 4.3e-06 | 0.036 |
| tt 27C 3.3V 0mA start | vout_final | 1.8046 | 1.8046 | 0 | 0.036 |
| tt 27C 5.5V 0mA start | settle_us | 47.331 | 47.341 | 0.0097 | 0.95 |
| tt 27C 5.5V 0mA start | vout_peak | 1.8141 | 1.8141 | 9.4e-07 | 0.036 |
| tt 27C 5.5V 0mA start | vout_final | 1.8138 | 1.8138 | 0 | 0.036 |
| ss 125C 2.5V | dip_mv | 142.08 | 142.09 | 0.015 | 2.8 |
| ss 125C 2.5V | overshoot_mv | 101.69 | 101.69 | 0.0042 | 2 |
| ss 125C 2.5V | vmin | 1.6527 | 1.6527 | 1.5e-05 | 0.033 |
| ss 125C 2.5V | vmax | 1.8963 | 1.8963 | 4.5e-06 | 0.038 |
| ss 125C 2.5V | settle_up_us | 0.7808 | 0.78827 | 0.0075 | 0.016 |
| ss 125C 2.5V | settle_down_us | 3.5695 | 3.5659 | 0.0036 | 0.071 |
| ss 125C 3.3V | dip_mv | 140.37 | 140.37 | 0.0072 | 2.8 |
| ss 125C 3.3V | overshoot_mv | 96.172 | 96.169 | 0.0029 | 2 |
| ss 125C 3.3V | vmin | 1.655 | 1.655 | 7.2e-06 | 0.033 |
| ss 125C 3.3V | vmax | 1.8915 | 1.8915 | 3.2e-06 | 0.038 |
| ss 125C 3.3V | settle_up_us | 0.7308 | 0.73827 | 0.0075 | 0.015 |
| ss 125C 3.3V | settle_down_us | 3.4129 | 3.3909 | 0.022 | 0.068 |
| ss 125C 5.5V | dip_mv | 138.13 | 138.22 | 0.094 | 2.8 |
| ss 125C 5.5V | overshoot_mv | 91.623 | 91.62 | 0.0031 | 2 |
| ss 125C 5.5V | vmin | 1.6717 | 1.6716 | 9.4e-05 | 0.033 |
| ss 125C 5.5V | vmax | 1.8899 | 1.8899 | 2.8e-06 | 0.038 |
| ss 125C 5.5V | settle_up_us | 0.52008 | 0.5191 | 0.00098 | 0.01 |
| ss 125C 5.5V | settle_down_us | 2.4629 | 2.4409 | 0.022 | 0.049 |
| ss 125C 2.5V 5mA start | settle_us | 46.291 | 46.258 | 0.032 | 0.93 |
| ss 125C 2.5V 5mA start | vout_peak | 1.7944 | 1.7944 | 2e-08 | 0.036 |
| ss 125C 2.5V 5mA start | vout_final | 1.7945 | 1.7945 | 0 | 0.036 |
| ss 125C 3.3V 0mA start | settle_us | 43.149 | 43.154 | 0.0048 | 0.86 |
| ss 125C 3.3V 0mA start | vout_peak | 1.7954 | 1.7954 | 4.6e-07 | 0.036 |
| ss 125C 3.3V 0mA start | vout_final | 1.7952 | 1.7952 | 0 | 0.036 |
| ss 125C 5.5V 0mA start | settle_us | 43.376 | 43.353 | 0.024 | 0.87 |
| ss 125C 5.5V 0mA start | vout_peak | 1.8098 | 1.8098 | 2.8e-06 | 0.036 |
| ss 125C 5.5V 0mA start | vout_final | 1.8096 | 1.8096 | 0 | 0.036 |
| ff -40C 2.5V | dip_mv | 93.445 | 93.453 | 0.008 | 2 |
| ff -40C 2.5V | overshoot_mv | 73.498 | 73.493 | 0.005 | 2 |
| ff -40C 2.5V | vmin | 1.7077 | 1.7077 | 8e-06 | 0.034 |
| ff -40C 2.5V | vmax | 1.8746 | 1.8746 | 5.2e-06 | 0.037 |
| ff -40C 2.5V | settle_up_us | 0.4214 | 0.421 | 0.0004 | 0.0084 |
| ff -40C 2.5V | settle_down_us | 2.6129 | 2.5909 | 0.022 | 0.052 |
| ff -40C 3.3V | dip_mv | 91.906 | 91.916 | 0.0098 | 2 |
| ff -40C 3.3V | overshoot_mv | 69.489 | 69.484 | 0.0046 | 2 |
| ff -40C 3.3V | vmin | 1.7097 | 1.7097 | 9.8e-06 | 0.034 |
| ff -40C 3.3V | vmax | 1.8711 | 1.8711 | 4.8e-06 | 0.037 |
| ff -40C 3.3V | settle_up_us | 0.388 | 0.388 | 0 | 0.0078 |
| ff -40C 3.3V | settle_down_us | 2.4629 | 2.4409 | 0.022 | 0.049 |
| ff -40C 5.5V | dip_mv | 90.359 | 90.366 | 0.0064 | 2 |
| ff -40C 5.5V | overshoot_mv | 65.698 | 65.694 | 0.0038 | 2 |
| ff -40C 5.5V | vmin | 1.7177 | 1.7176 | 6.4e-06 | 0.034 |
| ff -40C 5.5V | vmax | 1.8703 | 1.8703 | 3.8e-06 | 0.037 |
| ff -40C 5.5V | settle_up_us | 0.28 | 0.28006 | 6.4e-05 | 0.0056 |
| ff -40C 5.5V | settle_down_us | 1.9629 | 1.9409 | 0.022 | 0.039 |
| ff -40C 2.5V 5mA start | settle_us | 54.438 | 54.471 | 0.033 | 1.1 |
| ff -40C 2.5V 5mA start | vout_peak | 1.8007 | 1.8007 | 4.9e-07 | 0.036 |
| ff -40C 2.5V 5mA start | vout_final | 1.8009 | 1.8009 | 0 | 0.036 |
| ff -40C 3.3V 0mA start | settle_us | 52.031 | 52 | 0.031 | 1 |
| ff -40C 3.3V 0mA start | vout_peak | 1.8015 | 1.8015 | 6.8e-06 | 0.036 |
| ff -40C 3.3V 0mA start | vout_final | 1.8009 | 1.8009 | 0 | 0.036 |
| ff -40C 5.5V 0mA start | settle_us | 53.214 | 53.227 | 0.013 | 1.1 |
| ff -40C 5.5V 0mA start | vout_peak | 1.8079 | 1.8079 | 1.4e-06 | 0.036 |
| ff -40C 5.5V 0mA start | vout_final | 1.8071 | 1.8071 | 0 | 0.036 |

## Temperature read back

| condition | dc 0mA | dc 5mA | power 2.5V | power 3.3V | power 5.5V | start 2.5V | start 3.3V | start 5.5V | step 2.5V 100ns | step 2.5V 10ns | step 3.3V 100ns | step 3.3V 10ns | step 5.5V 100ns | step 5.5V 10ns |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27C | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 | 0.6796 |
| ss 125C | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 | 0.4849 |
| ff -40C | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 | 0.8037 |

## Reported figures (no limit)

| figure | condition: value |
|---|---|
| line_mv_per_v | tt 27C 0mA: 3.13<br>tt 27C 5mA: 1.23<br>ss 125C 0mA: 4.93<br>ss 125C 5mA: 1.29<br>ff -40C 0mA: 2.16<br>ff -40C 5mA: 1.08 |
| gm_db | tt 27C 2.5V 0mA drain: inf<br>tt 27C 2.5V 0mA fb: 14.8<br>tt 27C 2.5V 5mA drain: inf<br>tt 27C 2.5V 5mA fb: 31.6<br>tt 27C 3.3V 0mA drain: inf<br>tt 27C 3.3V 0mA fb: 14.6<br>tt 27C 3.3V 5mA drain: inf<br>tt 27C 3.3V 5mA fb: 31.5<br>tt 27C 5.5V 0mA drain: inf<br>tt 27C 5.5V 0mA fb: 14<br>tt 27C 5.5V 5mA drain: inf<br>tt 27C 5.5V 5mA fb: 31<br>ss 125C 2.5V 0mA drain: inf<br>ss 125C 2.5V 0mA fb: 14.7<br>ss 125C 2.5V 5mA drain: inf<br>ss 125C 2.5V 5mA fb: 32<br>ss 125C 3.3V 0mA drain: inf<br>ss 125C 3.3V 0mA fb: 14.6<br>ss 125C 3.3V 5mA drain: inf<br>ss 125C 3.3V 5mA fb: 31.9<br>ss 125C 5.5V 0mA drain: inf<br>ss 125C 5.5V 0mA fb: 14.4<br>ss 125C 5.5V 5mA drain: inf<br>ss 125C 5.5V 5mA fb: 31.5<br>ff -40C 2.5V 0mA drain: inf<br>ff -40C 2.5V 0mA fb: 14.6<br>ff -40C 2.5V 5mA drain: inf<br>ff -40C 2.5V 5mA fb: 31.2<br>ff -40C 3.3V 0mA drain: inf<br>ff -40C 3.3V 0mA fb: 14.4<br>ff -40C 3.3V 5mA drain: inf<br>ff -40C 3.3V 5mA fb: 31.2<br>ff -40C 5.5V 0mA drain: inf<br>ff -40C 5.5V 0mA fb: 13.4<br>ff -40C 5.5V 5mA drain: inf<br>ff -40C 5.5V 5mA fb: 30.5 |
| ugf_mhz | tt 27C 2.5V 0mA drain: 1.25<br>tt 27C 2.5V 0mA fb: 0.271<br>tt 27C 2.5V 5mA drain: 17.9<br>tt 27C 2.5V 5mA fb: 0.266<br>tt 27C 3.3V 0mA drain: 1.26<br>tt 27C 3.3V 0mA fb: 0.276<br>tt 27C 3.3V 5mA drain: 19.5<br>tt 27C 3.3V 5mA fb: 0.273<br>tt 27C 5.5V 0mA drain: 1.31<br>tt 27C 5.5V 0mA fb: 0.302<br>tt 27C 5.5V 5mA drain: 20.8<br>tt 27C 5.5V 5mA fb: 0.31<br>ss 125C 2.5V 0mA drain: 0.985<br>ss 125C 2.5V 0mA fb: 0.237<br>ss 125C 2.5V 5mA drain: 15.8<br>ss 125C 2.5V 5mA fb: 0.234<br>ss 125C 3.3V 0mA drain: 0.989<br>ss 125C 3.3V 0mA fb: 0.241<br>ss 125C 3.3V 5mA drain: 17.3<br>ss 125C 3.3V 5mA fb: 0.24<br>ss 125C 5.5V 0mA drain: 1.02<br>ss 125C 5.5V 0mA fb: 0.25<br>ss 125C 5.5V 5mA drain: 18.7<br>ss 125C 5.5V 5mA fb: 0.266<br>ff -40C 2.5V 0mA drain: 1.49<br>ff -40C 2.5V 0mA fb: 0.308<br>ff -40C 2.5V 5mA drain: 20<br>ff -40C 2.5V 5mA fb: 0.303<br>ff -40C 3.3V 0mA drain: 1.51<br>ff -40C 3.3V 0mA fb: 0.315<br>ff -40C 3.3V 5mA drain: 21.6<br>ff -40C 3.3V 5mA fb: 0.311<br>ff -40C 5.5V 0mA drain: 1.55<br>ff -40C 5.5V 0mA fb: 0.357<br>ff -40C 5.5V 5mA drain: 22.9<br>ff -40C 5.5V 5mA fb: 0.361 |
| ring_mv | tt 27C 2.5V 0->5mA: 0.048<br>tt 27C 3.3V 0->5mA: 0.015<br>tt 27C 5.5V 0->5mA: 6<br>ss 125C 2.5V 0->5mA: 0.135<br>ss 125C 3.3V 0->5mA: 0.0795<br>ss 125C 5.5V 0->5mA: 11.5<br>ff -40C 2.5V 0->5mA: 0.0272<br>ff -40C 3.3V 0->5mA: 0.0191<br>ff -40C 5.5V 0->5mA: 3.41 |
| undershoot_mv | tt 27C 2.5V 5->0mA: 46.3<br>tt 27C 3.3V 5->0mA: 43.2<br>tt 27C 5.5V 5->0mA: 23.9<br>ss 125C 2.5V 5->0mA: 50.5<br>ss 125C 3.3V 5->0mA: 47.6<br>ss 125C 5.5V 5->0mA: 25.8<br>ff -40C 2.5V 5->0mA: 42.1<br>ff -40C 3.3V 5->0mA: 39.2<br>ff -40C 5.5V 5->0mA: 25.6 |
| dip_fast_mv | tt 27C 2.5V 10ns: 218<br>tt 27C 3.3V 10ns: 215<br>tt 27C 5.5V 10ns: 211<br>ss 125C 2.5V 10ns: 259<br>ss 125C 3.3V 10ns: 257<br>ss 125C 5.5V 10ns: 252<br>ff -40C 2.5V 10ns: 188<br>ff -40C 3.3V 10ns: 186<br>ff -40C 5.5V 10ns: 183 |
| overshoot_fast_mv | tt 27C 2.5V 10ns: 146<br>tt 27C 3.3V 10ns: 138<br>tt 27C 5.5V 10ns: 130<br>ss 125C 2.5V 10ns: 167<br>ss 125C 3.3V 10ns: 158<br>ss 125C 5.5V 10ns: 149<br>ff -40C 2.5V 10ns: 130<br>ff -40C 3.3V 10ns: 123<br>ff -40C 5.5V 10ns: 116 |
| iq_3v3_ua | tt 27C 3.3V 0mA: 38.4<br>ss 125C 3.3V 0mA: 43.4<br>ff -40C 3.3V 0mA: 35.2 |
| iq_bandgap_ua | tt 27C 5.5V: 7.63<br>ss 125C 5.5V: 9.06<br>ff -40C 5.5V: 7.05 |
| start_pass_peak_v | tt 27C 2.5V 5mA: 2.5<br>tt 27C 3.3V 0mA: 3.29<br>tt 27C 5.5V 0mA: 5.47<br>ss 125C 2.5V 5mA: 2.5<br>ss 125C 3.3V 0mA: 3.27<br>ss 125C 5.5V 0mA: 5.44<br>ff -40C 2.5V 5mA: 2.5<br>ff -40C 3.3V 0mA: 3.29<br>ff -40C 5.5V 0mA: 5.47 |
| mc_vout_mean_v | mc_mm 27C 3.3V 0mA n=40: 1.81 |
| mc_vout_sigma_pct | mc_mm 27C 3.3V 0mA n=40: 0.548 |
| ramp_agree_mv | tt 27C 0mA: 1.59<br>tt 27C 5mA: 1.59<br>ss 125C 0mA: 1.36<br>ss 125C 5mA: 1.35<br>ff -40C 0mA: 1.77<br>ff -40C 5mA: 1.77 |

## Hand analysis beside simulation

Kit data from `impar.ldo_hand` (pass device in dropout and at 3.3/5.5 V, input device, output-branch cascode, divider). Outer loop (fb break): the current buffers make the pass gate the dominant pole, UGF = beta gm1 / (2 pi (CCN + CCP + CM)). Local loop (drain break): T = (CC/Cx) gm_p / (s Cout) up to the current buffer's pole gm_casc / CC, a double integrator above it: its crossover at 5 mA lies above that pole, which is why the drain break has the lower margin and why CM and the RSN-CSN damping are there.

| corner | W for 5 mA in dropout (have) | dX 0->5 mA | gm_p 0 / 5 mA | gm1 | gm cascode | UGF fb hand / sim | PM fb / drain sim, 0 mA | CC pole hand | local UGF 5 mA hand | PSRR LDO alone hand / combined sim (5.5 V, 0 mA) | dip: charge-sharing hand / sim (3.3 V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27C | 508 um (600) | 496 mV | 0.27 / 22.8 mS | 50 uS | 205 uS | 0.31 / 0.276 MHz | 73.7 / 49.8 deg | 2.01 MHz | 441 MHz | 53 / 37.7 dB | 92 / 111 mV |
| ss 125C | 558 um (600) | 604 mV | 0.21 / 19.0 mS | 38 uS | 156 uS | 0.24 / 0.241 MHz | 72.2 / 51.4 deg | 1.53 MHz | 369 MHz | 53 / 33.9 dB | 112 / 140 mV |
| ff -40C | 450 um (600) | 420 mV | 0.34 / 27.1 mS | 63 uS | 260 uS | 0.40 / 0.315 MHz | 74.1 / 48 deg | 2.55 MHz | 524 MHz | 53 / 41 dB | 78 / 91.9 mV |

Large-signal account of the load step (0 -> 5 mA in 100 ns, slope 5e+04 A/s): with nothing responding VOUT falls S t^2 / (2 Cout), 100 mV after 20.2 ns and 150 mV after 24.7 ns. What limits the dip is how fast the pass gate X falls by dX (table): a fall of VOUT drives CCN's displacement current through the NMOS cascode out of X (the cascode's VGS rises, so the path is class AB: far more than its 12-uA bias flows), i.e. charge sharing CCN dV = Cx dX; the hand column is dX Cx / CCN with Cx = CM + 1 pF. What stops the ring: the release path (CCP through the PMOS cascode) pulls X back up as soon as VOUT rises above its value, CM ties X to VOUT, and RSN-CSN damps the resonance of Cout with the inductive output impedance of the local loop (L = Cx / (gm_p gm_casc)). The 10-ns edge (a fast digital load) is a datasheet line: dip_fast_mv and overshoot_fast_mv above.

## Loop-gain probe self-check

Tian double injection (tests/cases/ldo_probe.ctl) on the ideal two-pole loop of tests/cases/ldo_probe_check.spice: probe PM 65.593 deg at 910.2 kHz, DC 60.00 dB; closed form PM 65.593 deg at 910.2 kHz, DC 60.00 dB.

## Monte Carlo

40 fixed seeds (mc_mm: process and mismatch, bandgap included), 27 C, VIN 3.3 V, 0 mA: VOUT mean 1.8064 V, sigma 9.90 mV (0.548 %); the LDO's own gain VOUT/VREF varies by 0.107 % (1 sigma).

## Plots

![loop gain at both breaks, 0 and 5 mA](img/ldo_loopgain.png)

![load steps, 100-ns edges, every corner and supply](img/ldo_loadstep.png)

![load steps, 10-ns edges](img/ldo_loadstep_10ns.png)

![dropout](img/ldo_dropout.png)

![PSRR](img/ldo_psrr.png)

![start-up](img/ldo_startup.png)

