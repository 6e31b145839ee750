# Bandgap results (sch)

Written by `make` (`python -m impar char --plots`) from the benches in tests/cases/;
every figure below is measured. CI short form: tt 27 C, ss 125 C, ff -40 C;
`make full` adds sf, fs, hl, lh at -40/27/125 C.

| parameter | unit | brief | active | measured (condition: value) | worst margin | status |
|---|---|---|---|---|---|---|
| Output voltage | V | = 1.2 | 1.17 .. 1.25 | tt 27C 2.5V: 1.22<br>tt 27C 3.3V: 1.22<br>tt 27C 5.5V: 1.22<br>ss 125C 2.5V: 1.213<br>ss 125C 3.3V: 1.214<br>ss 125C 5.5V: 1.212<br>ff -40C 2.5V: 1.218<br>ff -40C 3.3V: 1.218<br>ff -40C 5.5V: 1.218 | 0.02976 | **PASS** |
| Nominal output voltage (centre of the yield window) | V | (added) | 1.21 .. 1.23 | tt 27C 3.3V: 1.22 | 0.009757 | **PASS** |
| Lowest supply with VREF within 1 % of its 3.3-V value | V | <= 2.5 | <= 2.5 | tt 27C: 1.8<br>ss 125C: 1.8<br>ff -40C: 1.82 | 0.68 | **PASS** |
| Output voltage at the top of the supply range | V | 1.17 .. 1.25 | 1.17 .. 1.25 | tt 27C 5.5V: 1.22<br>ss 125C 5.5V: 1.212<br>ff -40C 5.5V: 1.218 | 0.03029 | **PASS** |
| Quiescent current | uA | <= 20 | <= 20 | tt 27C 5.5V: 7.632<br>ss 125C 5.5V: 9.064<br>ff -40C 5.5V: 7.047 | 10.94 | **PASS** |
| Temperature coefficient, box method | ppm/C | <= 50 | <= 50 | tt 2.5V: 35.55<br>tt 3.3V: 35.29<br>tt 5.5V: 42.07<br>ss 2.5V: 35.54<br>ss 3.3V: 35.58<br>ss 5.5V: 42.4<br>ff 2.5V: 35.27<br>ff 3.3V: 35.01<br>ff 5.5V: 41.84 | 7.597 | **PASS** |
| Line regulation | mV/V | <= 2 | <= 2 | tt 27C: 0.06384<br>ss 125C: 0.4615<br>ff -40C: 0.1274 | 1.538 | **PASS** |
| Power-supply rejection at 1 kHz | dB | >= 40 | >= 40 | tt 27C 2.5V: 46.28<br>tt 27C 5.5V: 49.31<br>ss 125C 2.5V: 46.98<br>ss 125C 5.5V: 46.52<br>ff -40C 2.5V: 45.81<br>ff -40C 5.5V: 50.21 | 5.81 | **PASS** |
| Phase margin of the block's own loop (loop-gain probe at the mirror gate pg) | deg | (added) | >= 60 | tt 27C 2.5V (UGF 36.8 kHz, DC 43.9 dB): 70.68<br>tt 27C 5.5V (UGF 36.9 kHz, DC 44.0 dB): 71.11<br>ss 125C 2.5V (UGF 35.5 kHz, DC 43.4 dB): 70.92<br>ss 125C 5.5V (UGF 36.1 kHz, DC 43.7 dB): 71.14<br>ff -40C 2.5V (UGF 37.5 kHz, DC 43.9 dB): 70.71<br>ff -40C 5.5V (UGF 37 kHz, DC 44.0 dB): 71.34 | 10.68 | **PASS** |
| Gain margin of the block's own loop (loop-gain probe at the mirror gate pg) | dB | (added) | >= 10 | tt 27C 2.5V: 14.15<br>tt 27C 5.5V: 14.57<br>ss 125C 2.5V: 14.41<br>ss 125C 5.5V: 14.74<br>ff -40C 2.5V: 13.98<br>ff -40C 5.5V: 14.51 | 3.98 | **PASS** |
| VREF peak-to-peak at the end of every start-up transient | mV | (added) | <= 1 | tt 27C 2.5V 10us-ramp: 0.0054<br>tt 27C 5.5V 10us-ramp: 5.000e-05<br>tt 27C 2.5V 1ms-ramp: 9.000e-05<br>tt 27C 5.5V 1ms-ramp: 1.700e-04<br>ss 125C 2.5V 10us-ramp: 9.800e-04<br>ss 125C 5.5V 10us-ramp: 4.000e-05<br>ss 125C 2.5V 1ms-ramp: 9.000e-05<br>ss 125C 5.5V 1ms-ramp: 2.600e-04<br>ff -40C 2.5V 10us-ramp: 0.02998<br>ff -40C 5.5V 10us-ramp: 3.000e-05<br>ff -40C 2.5V 1ms-ramp: 8.000e-05<br>ff -40C 5.5V 1ms-ramp: 1.500e-04 | 0.97 | **PASS** |
| Start-up time to within 1 % of the settled VREF | us | <= 100 | <= 100 | tt 27C 2.5V: 20.55<br>tt 27C 2.5V 1ms-ramp started: 0<br>tt 27C 5.5V: 23.1<br>tt 27C 5.5V 1ms-ramp started: 0<br>ss 125C 2.5V: 19.6<br>ss 125C 2.5V 1ms-ramp started: 0<br>ss 125C 5.5V: 21.93<br>ss 125C 5.5V 1ms-ramp started: 0<br>ff -40C 2.5V: 20.74<br>ff -40C 2.5V 1ms-ramp started: 0<br>ff -40C 5.5V: 24.82<br>ff -40C 5.5V 1ms-ramp started: 0 | 75.18 | **PASS** |
| Monte Carlo 1-sigma of VREF before trim | % | <= 1 | <= 1 | mc_mm 27C 3.3V n=40: 0.5097 | 0.4903 | **PASS** |
| Low-voltage yield (start-up and VREF within +-3 % of nominal) | % | >= 95 | >= 95 | mc_mm -40C 2.5V n=40: 100 | 5 | **PASS** |

Monte Carlo (mc_mm: process and mismatch, seeds 1-40, 27 C, 3.3 V): mean 1222.09 mV, sigma 6.23 mV (0.51 %), min 1209.6, max 1237.0 mV.

Low-voltage yield: 40 samples at 2.5 V, -40 C; VREF spread 1208.7 to 1234.6 mV.

![VREF against temperature](img/bandgap_vref_temp.png)

![VREF against supply](img/bandgap_vref_supply.png)

![PSRR](img/bandgap_psrr.png)

![Start-up](img/bandgap_startup.png)

![Monte Carlo](img/bandgap_mc_hist.png)

Yield against supply (`make yield`, 500 samples):

![yield](img/bandgap_yield_vs_vdd.png)

Run time of this characterisation: 145 s.
