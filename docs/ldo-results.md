# LDO (issue 4): results

Written by `impar.ldo.write_report` from the last characterisation (`make char` / `python -m impar char --block ldo --plots`); every number below is measured by a bench or by the hand-analysis decks of `impar.ldo_hand`.

## Block

Capless 1.8-V LDO for a 2.5-5.5 V rail, fed by the bandgap's VREF (after the thesis's VREF_9 regulator, ../shared/references/000_c9c02ce4a5fe4b3d.txt lines 1709-1724; silicon near lines 3131 and 3263). Schematic `blocks/ldo/ldo.sch` (drawn by `blocks/ldo/gen_ldo_sch.py`), symbol `blocks/ldo/ldo.sym`, ports VIN VREF VOUT VSS.

- pass device pfet_g5v0d10v5 W = 600 um, L = 0.5 um; output capacitor 101.8 pF of cap_mim_m3_1 (kit rule); Miller capacitor CC 3.25 pF; divider 11+23 units of res_xhigh_po_5p73 L = 7.1 um (beta = 0.6765).
- error amplifier: one NMOS-input stage (W = 20 / L = 2 um) with a PMOS mirror, output on the pass gate; tail adaptive: a 1/300 copy of the pass current is added, so gm1 rises with load (PM at light load, speed at full load).
- transient enhancement (class B, idle in small signal): a capacitor from VOUT into the source of a common-gate NMOS; its drain is clamped by a translinear pair a few kT/q above the threshold of MPX, so a fast fall of VOUT turns MPX and the mirror MQ1/MQ2 on and pulls the pass gate down; the mirror image (capacitor into a common-gate PMOS, MUX, MW1/MW2) lifts the gate on an overshoot.
- start-up: RC soft start on VREF; until the bias current exists MXU/MTU hold the pass gate and the dip detector at VIN (without it VOUT followed VIN at power-up).

## Spec table (spec/ldo.csv)

| parameter | unit | brief | active | measured (condition: value) | worst margin | status |
|---|---|---|---|---|---|---|
| Output voltage | V | = 1.8 | 1.764 .. 1.836 | tt 27C 0mA 3.3V: 1.805<br>tt 27C 1mA 3.3V: 1.805<br>tt 27C 5mA 3.3V: 1.805<br>tt 27C 0mA 2.5V: 1.802<br>tt 27C 0mA 5.5V: 1.806<br>tt 27C 5mA 2.5V: 1.802<br>tt 27C 5mA 5.5V: 1.805<br>ss 125C 0mA 3.3V: 1.796<br>ss 125C 1mA 3.3V: 1.795<br>ss 125C 5mA 3.3V: 1.795<br>ss 125C 0mA 2.5V: 1.804<br>ss 125C 0mA 5.5V: 1.806<br>ss 125C 5mA 2.5V: 1.803<br>ss 125C 5mA 5.5V: 1.805<br>ff -40C 0mA 3.3V: 1.802<br>ff -40C 1mA 3.3V: 1.802<br>ff -40C 5mA 3.3V: 1.802<br>ff -40C 0mA 2.5V: 1.801<br>ff -40C 0mA 5.5V: 1.805<br>ff -40C 5mA 2.5V: 1.802<br>ff -40C 5mA 5.5V: 1.804 | 0.02974 | **PASS** |
| Load current range (maximum tested with VOUT in window) | mA | >= 5 | >= 5 | tt 27C: 5<br>ss 125C: 5<br>ff -40C: 5 | 0 | **PASS** |
| On-chip output capacitance (cap_mim_m3_1) | pF | >= 100 | >= 100 | netlist: 101.8 | 1.811 | **PASS** |
| Dropout at 5 mA (VIN - VOUT where VOUT is 1 % below its 3.3-V value) | mV | <= 300 | <= 300 | tt 27C 5mA: 152.6<br>ss 125C 5mA: 168.7<br>ff -40C 5mA: 138.5 | 131.3 | **PASS** |
| Quiescent current at no load (divider included; bandgap reported apart) | uA | <= 50 | <= 50 | tt 27C 5.5V 0mA: 34.19<br>ss 125C 5.5V 0mA: 31.61<br>ff -40C 5.5V 0mA: 38.09 | 11.91 | **PASS** |
| Phase margin by loop-gain probe | deg | >= 45 | >= 45 | tt 27C 0mA: 64.81<br>tt 27C 5mA: 92.38<br>ss 125C 0mA: 70.78<br>ss 125C 5mA: 92.67<br>ff -40C 0mA: 54.9<br>ff -40C 5mA: 92.23 | 9.904 | **PASS** |
| Output dip on a 0 to 5 mA step with a 100 ns edge | mV | <= 150 | <= 150 | tt 27C: 96.11<br>ss 125C: 121<br>ff -40C: 79.85 | 28.97 | **PASS** |
| Peak VOUT during start-up | V | (added) | <= 1.98 | tt 27C 2.5V 5mA: 1.805<br>tt 27C 3.3V 0mA: 1.806<br>tt 27C 5.5V 0mA: 1.806<br>ss 125C 2.5V 5mA: 1.806<br>ss 125C 3.3V 0mA: 1.807<br>ss 125C 5.5V 0mA: 1.806<br>ff -40C 2.5V 5mA: 1.805<br>ff -40C 3.3V 0mA: 1.805<br>ff -40C 5.5V 0mA: 1.805 | 0.1728 | **PASS** |
| Start-up: time after the supply ramp until VOUT stays within 1 % of its final value | us | (added) | <= 100 | tt 27C 2.5V 5mA: 21.36<br>tt 27C 3.3V 0mA: 19.91<br>tt 27C 5.5V 0mA: 23.37<br>ss 125C 2.5V 5mA: 21.4<br>ss 125C 3.3V 0mA: 21.33<br>ss 125C 5.5V 0mA: 23.49<br>ff -40C 2.5V 5mA: 21.34<br>ff -40C 3.3V 0mA: 20.31<br>ff -40C 5.5V 0mA: 23.27 | 76.51 | **PASS** |
| Monte Carlo 1-sigma of the LDO's own gain error VOUT/VREF (offset and divider mismatch) | % | (added) | <= 0.333 | mc_mm 27C 3.3V 0mA n=40: 0.1891 | 0.1439 | **PASS** |

## Reported figures (no limit)

| figure | condition: value |
|---|---|
| line_mv_per_v | tt 27C 0mA: 1.08<br>tt 27C 5mA: 0.834<br>ss 125C 0mA: 0.682<br>ss 125C 5mA: 0.71<br>ff -40C 0mA: 1.27<br>ff -40C 5mA: 0.908 |
| load_reg_mv_per_ma | tt 27C: 0.0608<br>ss 125C: 0.185<br>ff -40C: 0.00102 |
| psrr_1k_db | tt 27C 0mA: 51.1<br>tt 27C 5mA: 45<br>ss 125C 0mA: 72.8<br>ss 125C 5mA: 45.7<br>ff -40C 0mA: 46.9<br>ff -40C 5mA: 44.5 |
| gm_db | tt 27C 0mA: inf<br>tt 27C 5mA: inf<br>ss 125C 0mA: inf<br>ss 125C 5mA: inf<br>ff -40C 0mA: inf<br>ff -40C 5mA: inf |
| ugf_mhz | tt 27C 0mA: 0.586<br>tt 27C 5mA: 26.9<br>ss 125C 0mA: 0.425<br>ss 125C 5mA: 22.8<br>ff -40C 0mA: 0.804<br>ff -40C 5mA: 31.6 |
| overshoot_mv | tt 27C 5->0mA: 306<br>ss 125C 5->0mA: 407<br>ff -40C 5->0mA: 229 |
| ring_mv | tt 27C 0->5mA: 131<br>ss 125C 0->5mA: 208<br>ff -40C 0->5mA: 112 |
| settle_up_us | tt 27C: 0.186<br>ss 125C: 0.102<br>ff -40C: 0.128 |
| settle_down_us | tt 27C: 2.45<br>ss 125C: 3.67<br>ff -40C: 1.59 |
| iq_3v3_ua | tt 27C 3.3V 0mA: 29.7<br>ss 125C 3.3V 0mA: 29.9<br>ff -40C 3.3V 0mA: 30.4 |
| iq_bandgap_ua | tt 27C 5.5V: 7.63<br>ss 125C 5.5V: 7.44<br>ff -40C 5.5V: 7.83 |
| start_pass_peak_v | tt 27C 2.5V 5mA: 2.5<br>tt 27C 3.3V 0mA: 3.23<br>tt 27C 5.5V 0mA: 5.32<br>ss 125C 2.5V 5mA: 2.5<br>ss 125C 3.3V 0mA: 3.24<br>ss 125C 5.5V 0mA: 5.36<br>ff -40C 2.5V 5mA: 2.5<br>ff -40C 3.3V 0mA: 3.22<br>ff -40C 5.5V 0mA: 5.3 |
| mc_vout_mean_v | mc_mm 27C 3.3V 0mA n=40: 1.81 |
| mc_vout_sigma_pct | mc_mm 27C 3.3V 0mA n=40: 0.66 |
| ramp_agree_mv | tt 27C 0mA: 1.15<br>tt 27C 5mA: 2.09<br>ss 125C 0mA: 0.911<br>ss 125C 5mA: 2.1<br>ff -40C 0mA: 1.34<br>ff -40C 5mA: 2.07 |

## Hand analysis beside simulation (`impar.ldo_hand.ldo_hand()`)

Kit data from runner decks: pass-device I-V and gate capacitance, input-device gm, divider current, bias unit. Miller pole splitting with the on-chip output capacitor: p2 = gm_p CC / (2 pi (Cx Cout + CC (Cx + Cout))), RHP zero gm_p / (2 pi CC), UGF = beta gm1 / (2 pi CC), PM = 90 - atan(UGF/p2) - atan(UGF/z).

| corner | W for 300 mV at 5 mA (gate 0.5 V) | min load (divider) | dX 0->5 mA | gm_p 0 / 5 mA | Cx 0 / 5 mA | p2 0 / 5 mA | UGF 0 / 5 mA hand | PM 0 / 5 mA hand | PM 0 / 5 mA sim | UGF 0 / 5 mA sim |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 27C | 410 um (have 600) | 20.9 uA | 475 mV | 0.40 / 22.8 mS | 0.55 / 0.75 pF | 533 kHz / 28.8 MHz | 151 kHz / 3.76 MHz | 74 / 82 deg | 64.8 / 92.4 deg | 0.586 / 26.9 MHz |
| ss 125C | 454 um (have 600) | 21.0 uA | 577 mV | 0.31 / 19.0 mS | 0.55 / 0.73 pF | 413 kHz / 24.2 MHz | 135 kHz / 2.91 MHz | 71 / 83 deg | 70.8 / 92.7 deg | 0.425 / 22.8 MHz |
| ss -40C | 505 um (have 600) | 20.9 uA | 414 mV | 0.49 / 25.5 mS | 0.53 / 0.75 pF | 660 kHz / 32.3 MHz | 144 kHz / 4.65 MHz | 77 / 82 deg | None / None deg | None / None MHz |
| ff -40C | 360 um (have 600) | 20.9 uA | 403 mV | 0.49 / 27.1 mS | 0.55 / 0.76 pF | 655 kHz / 34.1 MHz | 172 kHz / 4.70 MHz | 75 / 82 deg | 54.9 / 92.2 deg | 0.804 / 31.6 MHz |

Why a plain two-stage loop cannot meet the dip at this current:

- closed-loop output impedance of the Miller loop peaks near 1/(2 pi UGF Cout): with the 0-mA UGF above, a 5-mA step gives dV = I / (2 pi UGF C) = 58 V at the worst corner (i.e. the output collapses until the pass device is slewed);
- dV = I t / C: 150 mV on 100 pF allows 3.1 ns of unanswered 5 mA; with the 100-ns edge (S = 5e+04 A/s) VOUT falls S t^2 / 2C, 150 mV after 24.7 ns and 100 mV after 20.2 ns, and a loop lagging the ramp by tau leaves S tau T / C: tau <= 3.1 ns for 150 mV (2.0 ns for 100 mV), a closed-loop bandwidth near 52 MHz;
- the pass gate must move dX (table) carrying (Cx + CC) dX = 2.19 pC; doing it in half the 150-mV free-fall time needs 177 uA of gate drive against a 50-uA quiescent budget for everything: hence a class-B path that idles at zero and only conducts on a fast edge, plus adaptive bias for the error amplifier.

Simulated dip: tt 27C 96 mV, ss 125C 121 mV, ff -40C 80 mV.

## Loop-gain probe self-check

Tian double injection (tests/cases/ldo_probe.ctl) on the ideal two-pole loop of tests/cases/ldo_probe_check.spice: probe PM 65.593 deg at 910.2 kHz, DC 60.00 dB; closed form PM 65.593 deg at 910.2 kHz, DC 60.00 dB.

## Monte Carlo

40 fixed seeds (mc_mm: process and mismatch, bandgap included), 27 C, VIN 3.3 V, 0 mA: VOUT mean 1.8063 V, sigma 11.92 mV (0.660 %), min 1.7814 V, max 1.8255 V; the LDO's own gain VOUT/VREF varies by 0.189 % (1 sigma).

## Plots

![loop gain at 0 and 5 mA, margins marked](img/ldo_loopgain.png)

![load step](img/ldo_loadstep.png)

![dropout](img/ldo_dropout.png)

![PSRR](img/ldo_psrr.png)

