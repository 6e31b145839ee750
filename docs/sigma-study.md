# Bandgap pre-trim sigma study (branch `sigma`, December 2026)

Goal: mc_sigma_pct at or below 0.47 % on the 40 CI seeds and at or below 0.50 % on 200 seeds, with no
spec row or design target lost. Before: v3 at 0.543 % (40) and 0.577 % (200, by operating point).

## Result

| | v3 (HEAD 16c4e61) | proposed |
|---|---|---|
| mc_sigma_pct, seeds 1-40 (CI flow) | 0.5428 % | **0.4227 %** |
| mc_sigma_pct, seeds 1-200 (operating point) | 0.5766 % | **0.4134 %** |
| seeds 1-200 by power-up transient (`python -m impar trim --seeds 200`) | | 0.413 % (after trim 0.141 %) |

The proposed change touches only bandgap_mirror.sch and the CC value in bandgap.sch:

- **Mirror legs M1, M2, M3:** each is now two devices in series, Mx over MxS. Each device is W 6, L 20, mult/m 3, so a
  leg has W/L 0.45 on 720 um² of gate. Before, a leg was one device 6 x W8/L20: W/L 2.4 on 960 um².
- **M0 (diode):** W 21.6 -> 3.78 at L 5. **M4 (tail):** W 8 -> 1.25 at L 5. Both keep the v3 currents at tt 27 C,
  3.3 V: 2.57 uA and 0.98 uA.
- **MB (cascode bias):** now two W0.7/L20 devices in series, MB over MBS. The legs' Vsd goes from 0.30 to 0.52 V at
  tt 27 C, which is enough for their larger Vdsat of about 0.37 V.
- **CC:** 28 -> 36 units of 20x20 MIM, 22.7 -> 29.2 pF.

At tt 27 C the legs' Vsg goes from 1.19 to 1.44 V (pg falls from 2.11 to 1.86 V). gm/Id of the mirror (read on M0)
falls from 10.4 to 4.2 /V.

## 1. Where the budget goes (Monte Carlo, 200 seeds)

Method: the kit scales every mismatch term by 1/sqrt(... mult). An instance given `mult=1e9` with `m` unchanged keeps
its size and its operating point and loses only its mismatch. The other devices keep the same draws. "Own" is the
standard deviation of VREF(all) - VREF(device's mismatch removed) over the same seeds.

| contribution (mV of VREF, 1 sigma) | v3 | proposed |
|---|---|---|
| amplifier input pair MP1/MP2 | 2.71 | 2.71 |
| amplifier load MN1A/B, MN2A/B | 2.35 | 2.34 |
| mirror M1 | 0.82 | 0.51 |
| mirror M2 | 4.59 | 2.29 |
| mirror M3 | 3.28 | 1.95 |
| M0/M4, cascodes and bias | 0.10 / 0.15 | 0.08 / 0.04 |
| PNPs | 0.57 | 0.52 |
| resistors | 1.65 | 1.57 |
| all FET/PNP/R mismatch together | 6.80 | 4.81 |
| left with every mismatch removed (process `mc` variation) | 0.185 % (2.3 mV) | 0.170 % |
| total | 7.14 mV = 0.577 % | 5.12 mV = 0.413 % |

The 40-seed figures of v3 agree within the statistics: pair 2.44, load 1.96, M1 0.89, M2 4.36, M3 2.98, PNP 0.58 and
resistors 1.73 mV. The hand budget in docs/port-notes.md (7.25 mV) leaves out the process (global) term. That term is
about 2.3 mV, no device sizing removes it, and so about 0.18 % is a floor. The mirror is no longer the largest
contribution. The amplifier is now 3.6 mV of the 5.1 mV.

## 2. Every row, CI characterisation (impar.flow.bandgap_figures("sch", mc=40)), worst value

The CI conditions are tt 27 / ss 125 / ff -40 C at 2.5, 3.3 and 5.5 V. All 20 rows of spec/bandgap.csv pass for both.

| row (target) | v3 | proposed |
|---|---|---|
| loop_pm_deg (>= 60) | 64.61 (ff -40C 5.5V) | 64.50 (ff -40C 5.5V) |
| loop_gm_db (>= 10) | 14.24 | 13.93 |
| ring_mv (<= 1) | 0.033 | 0.034 |
| tstart_us (<= 100) | 28.9 (ss 125C 2.5V) | 36.0 (ss 125C 2.5V) |
| tc_ppm (target <= 20) | 5.24 | 4.85 |
| psrr_1k_db (target >= 60) | 62.40 (ss 125C 5.5V) | 60.99 (ss 125C 5.5V) |
| line_slope_mv_per_v (target <= 2) | 0.220 | 0.412 |
| line_mv_per_v (target <= 1) | 0.138 | 0.150 |
| iq_max_ua (target <= 10) | 9.605 | 9.697 |
| vdd_min_v (<= 2.5) | 1.972 | 2.008 |
| vref_v, vref_nom_v | 1.237-1.239, 1.238 | 1.237-1.239, 1.238 |
| yield_pct | 100 | 100 |
| trim step / down / up / monotonic | 0.451-0.504 / -1.964 / 1.379 / 0 | 0.452-0.504 / -1.964 / 1.380 / 0 |
| trim_sigma_pct (<= 0.15), 40 seeds | 0.1248 | 0.1457 |
| trim_sigma_pct, 200 seeds | | 0.1409 |
| trim_yield_pct | 100 | 100 |
| trim_tc_ppm | 34.8 | 23.7 |
| dose_pnp_x3_pct / dose_leak_regulates | 6.69 / 0 | 6.69 / 0 (both unchanged, still unmet) |

trim_sigma_pct is set by quantisation: a step of about 0.48 % left uniformly gives step/sqrt(12) = 0.139 %. Its
40-seed value depends on where the samples fall inside a step, not on the pre-trim spread, and v3's 0.125 % was the
lucky one. The 200-seed value is 0.141 %. This row is tight in any design with this trim step.

Full corners (bandgap.FULL_CONDITIONS, all 30 conditions, no Monte Carlo), worst of each:

| row | v3 | proposed |
|---|---|---|
| PM | 61.39 (hl -40C 5.5V) | 61.35 (hl -40C 5.5V) |
| GM | 13.16 | 12.86 |
| PSRR@1k | 61.47 (fs 125C 5.5V) | 60.09 (fs 125C 5.5V) |
| Iq | 10.99 (lh 125C) | 10.99 (lh 125C) |
| TC | 7.21 | 6.87 |
| line slope | 0.26 | 0.47 |
| tstart | 30.0 | 41.7 (ss -40C 2.5V) |
| vdd_min | 2.10 (sf -40C) | 2.14 (sf -40C) |

v3 already misses the 10-uA target at lh. The proposal does not change Iq there.

Risks:
- PSRR at fs 125C 5.5V has 0.09 dB of margin to the 60-dB target (v3: 1.5 dB).
- Start-up takes about 7-12 us longer.

## 3. Area (the layout must be redrawn)

- Mirror gate area goes down, 3370 -> 2541 um² (-829 um²):
  - legs: 3 x 960 -> 3 x 720 um², now 18 fingers of W6/L20 (v3: 18 of W8/L20) in 3 series pairs;
  - M0: 108 -> 18.9 um²;
  - M4: 40 -> 6.25 um²;
  - MB: 14 -> 28 um²;
  - cascodes, MNB and CB unchanged.
  The mirror's footprint should stay the same or shrink a little (fingers 2 um narrower). Each leg gets one more
  internal node.
- The amplifier is unchanged.
- CC gains 8 MIM units: +3200 um² of drawn MIM (+6.5 pF), from 11,200 to 14,400 um². MIM sits between met3 and met4 and
  can go over devices.

Also needs updating if this is adopted (not changed here):
- tests/test_bandgap_schematic.py COUNTS: pfet 16 -> 20 instances, sum of m 47 -> 48; MIM 29 -> 37.
- faults.py: `m3half` matches W=8 on XM3 and would now do nothing; `m0_wide` W=240 is now 63x, not 10x.
- hand.py: it models XM1 as one device; gm and Vds should be taken on the stack.
- dose.py PAIRS: one half of each stack only.
- The layout generator and LVS.

## 4. What was tried and failed

All variants were run on a netlist edited in build/. σ is given as 40 / 200 seeds by operating point. PM is the worst
CI value.

| variant | σ 40 / 200 | PM | why not |
|---|---|---|---|
| legs single device L 40 | | | no model bin: pfet_g5v0d10v5 has L <= 20 |
| 2 x (W8 L20 m3) series; M0/M4 rescaled; MB single | 0.439 / 0.429 | 48.1 | Vsd 0.34 V ≈ Vdsat: legs at triode edge, PM lost |
| same + MB 2 in series | 0.466 / 0.438 | 58.3 | PM |
| 2 x (W8 L20 m6) series (gate x2, W/L /2) | 0.444 / 0.432 | 54.7 | PM |
| 2 x (W6 L20 m3) + MB 2 series, CC 28 | 0.423 / 0.414 | 59.2 | PM |
| same, MB 3 in series | 0.363 / 0.421 | 59.5 | PM |
| same, CC 32 | 0.423 / 0.414 | 62.1 | PM 58.8 at hl -40C 5.5V (full corners) |
| 2 x (W4 L20 m3), W/L 0.3 | 0.417 / 0.417 | 59.6 | PSRR 57.7 dB, Iq 9.87 uA |
| 2 x (W8 L20 m2), W/L 0.4 | 0.466 / 0.438 | 58.8 | PSRR 58.8 dB |
| 2 x (W8 L14 m3), W/L 0.86 | 0.535 / 0.509 | 64.2 | σ |
| 2 x (W6 L20 m4), W/L 0.6, MB 3 series | 0.363 / 0.421 | 59.3 | PM |

Lessons:
- The legs' mismatch falls with W/L (the overdrive) much more than with area.
- The phase margin follows M0's gm/Id, the pg pole, and not the gate area. A lower W/L therefore needs more CC: CC 36
  brings back v3's PM at every full corner.
- The legs must be held well out of triode (MB stacked). Otherwise PM and PSRR drop.
- Caveat: the 40-seed figure moves with the order of instances in the netlist, because a new instance shifts which
  AGAUSS draw each device gets. The same sizes gave 0.363 % or 0.423 % on 40 seeds and 0.421 % or 0.414 % on 200. Read
  the 200-seed figure.

## Reproduce

- Branch `sigma`; scripts in build/study (not committed).
- `PYTHONPATH=src IMPAR_JOBS=4 taskset -c 4-7 python -c "from impar.flow import bandgap_figures; bandgap_figures('sch', mc=40)"`
- `impar.flow.mc_figures('sch', 200, which=('sigma',))`
