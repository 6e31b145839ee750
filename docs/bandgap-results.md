# Bandgap results (sch)

Written by `make` (`python -m impar char --plots`) from the benches in tests/cases/;
every figure below is measured. CI short form: tt 27 C, ss 125 C, ff -40 C;
`make full` adds sf, fs, hl, lh at -40/27/125 C.

| parameter | unit | brief | active | measured (condition: value) | worst margin | status |
|---|---|---|---|---|---|---|
| Output voltage | V | = 1.2 | 1.17 .. 1.25 | tt 27C 2.5V: 1.238<br>tt 27C 3.3V: 1.238<br>tt 27C 5.5V: 1.238<br>ss 125C 2.5V: 1.238<br>ss 125C 3.3V: 1.238<br>ss 125C 5.5V: 1.239<br>ff -40C 2.5V: 1.237<br>ff -40C 3.3V: 1.237<br>ff -40C 5.5V: 1.237 | 0.0114 | **PASS** |
| Nominal output voltage (centre of the yield window) | V | (added) | 1.228 .. 1.248 | tt 27C 3.3V: 1.238 | 0.009591 | **PASS** |
| Lowest supply with VREF within 1 % of its 3.3-V value | V | <= 2.5 | <= 2.5 | tt 27C: 1.806<br>ss 125C: 1.8<br>ff -40C: 2.008 | 0.492 | **PASS** |
| Output voltage at the top of the supply range | V | 1.17 .. 1.25 | 1.17 .. 1.25 | tt 27C 5.5V: 1.238<br>ss 125C 5.5V: 1.239<br>ff -40C 5.5V: 1.237 | 0.0114 | **PASS** |
| Quiescent current | uA | <= 20 | <= 20 | tt 27C 5.5V: 9.357<br>ss 125C 5.5V: 9.583<br>ff -40C 5.5V: 9.532 | 10.42 | **PASS** |
| Temperature coefficient, box method | ppm/C | <= 50 | <= 50 | tt 2.5V: 4.163<br>tt 3.3V: 4.31<br>tt 5.5V: 4.799<br>ss 2.5V: 4.454<br>ss 3.3V: 4.356<br>ss 5.5V: 4.845<br>ff 2.5V: 4.068<br>ff 3.3V: 4.312<br>ff 5.5V: 4.655 | 45.16 | **PASS** |
| Line regulation | mV/V | <= 2 | <= 2 | tt 27C: 0.07894<br>ss 125C: 0.1498<br>ff -40C: 0.05287 | 1.85 | **PASS** |
| Power-supply rejection at 1 kHz | dB | >= 40 | >= 40 | tt 27C 2.5V: 72.13<br>tt 27C 5.5V: 66.58<br>ss 125C 2.5V: 68.76<br>ss 125C 5.5V: 60.99<br>ff -40C 2.5V: 75.01<br>ff -40C 5.5V: 71.21 | 20.99 | **PASS** |
| Phase margin of the block's own loop (loop-gain probe at the mirror gate pg) | deg | (added) | >= 60 | tt 27C 2.5V (UGF 37.5 kHz, DC 48.6 dB): 71.31<br>tt 27C 5.5V (UGF 39.4 kHz, DC 48.7 dB): 70.98<br>ss 125C 2.5V (UGF 23.6 kHz, DC 45.5 dB): 75.6<br>ss 125C 5.5V (UGF 25 kHz, DC 45.6 dB): 75.33<br>ff -40C 2.5V (UGF 59.8 kHz, DC 51.4 dB): 65.02<br>ff -40C 5.5V (UGF 62.7 kHz, DC 51.5 dB): 64.5 | 4.498 | **PASS** |
| Gain margin of the block's own loop (loop-gain probe at the mirror gate pg) | dB | (added) | >= 10 | tt 27C 2.5V: 16.94<br>tt 27C 5.5V: 16.66<br>ss 125C 2.5V: 19.17<br>ss 125C 5.5V: 18.87<br>ff -40C 2.5V: 14.23<br>ff -40C 5.5V: 13.93 | 3.934 | **PASS** |
| VREF peak-to-peak at the end of every start-up transient | mV | (added) | <= 1 | tt 27C 2.5V 10us-ramp: 0.01399<br>tt 27C 5.5V 10us-ramp: 0.00208<br>tt 27C 2.5V 1ms-ramp: 0.00151<br>tt 27C 5.5V 1ms-ramp: 2.600e-04<br>ss 125C 2.5V 10us-ramp: 0.03207<br>ss 125C 5.5V 10us-ramp: 5.400e-04<br>ss 125C 2.5V 1ms-ramp: 2.500e-04<br>ss 125C 5.5V 1ms-ramp: 1.600e-04<br>ff -40C 2.5V 10us-ramp: 0.03424<br>ff -40C 5.5V 10us-ramp: 8.000e-05<br>ff -40C 2.5V 1ms-ramp: 0.00375<br>ff -40C 5.5V 1ms-ramp: 8.100e-04 | 0.9658 | **PASS** |
| Start-up time to within 1 % of the settled VREF | us | <= 100 | <= 100 | tt 27C 2.5V: 30.42<br>tt 27C 2.5V 1ms-ramp started: 0<br>tt 27C 5.5V: 16.49<br>tt 27C 5.5V 1ms-ramp started: 0<br>ss 125C 2.5V: 36<br>ss 125C 2.5V 1ms-ramp started: 0<br>ss 125C 5.5V: 24.45<br>ss 125C 5.5V 1ms-ramp started: 0<br>ff -40C 2.5V: 31.13<br>ff -40C 2.5V 1ms-ramp started: 0<br>ff -40C 5.5V: 15.93<br>ff -40C 5.5V 1ms-ramp started: 0 | 64 | **PASS** |
| Monte Carlo 1-sigma of VREF before trim | % | <= 1 | <= 1 | mc_mm 27C 3.3V n=40: 0.4227 | 0.5773 | **PASS** |
| Low-voltage yield (start-up and VREF within +-3 % of nominal) | % | >= 95 | >= 95 | mc_mm -40C 2.5V n=40: 100 | 5 | **PASS** |
| Trim step (LSB) between neighbouring codes | % | (added) | 0.44 .. 0.52 | tt 27C 3.3V code -4 -> -3: 0.5042<br>tt 27C 3.3V code -3 -> -2: 0.4961<br>tt 27C 3.3V code -2 -> -1: 0.4856<br>tt 27C 3.3V code -1 -> +0: 0.4784<br>tt 27C 3.3V code +0 -> +1: 0.4679<br>tt 27C 3.3V code +1 -> +2: 0.4606<br>tt 27C 3.3V code +2 -> +3: 0.4517 | 0.01169 | **PASS** |
| Trim range down (code 100 against 000) | % | (added) | <= -1.45 | tt 27C 3.3V code -4 against 000: -1.964 | 0.5143 | **PASS** |
| Trim range up (code 011 against 000) | % | (added) | >= 1.11 | tt 27C 3.3V code +3 against 000: 1.38 | 0.2701 | **PASS** |
| Trim steps that do not raise VREF (codes -4..+3 in order) | count | (added) | <= 0 | tt 27C 3.3V all 8 codes: steps not rising (smallest 5.59 mV): 0<br>ss 125C 3.3V all 8 codes: steps not rising (smallest 5.59 mV): 0<br>ff -40C 3.3V all 8 codes: steps not rising (smallest 5.58 mV): 0 | 0 | **PASS** |
| Monte Carlo 1-sigma of VREF after trim | % | (added) | <= 0.15 | mc_mm 27C 3.3V n=40 after trim: 0.1457 | 0.004286 | **PASS** |
| Samples within +-0.5 % of the nominal after trim | % | (added) | >= 99 | mc_mm 27C 3.3V n=40: within +-0.5 % of 1.238 V after trim: 100 | 1 | **PASS** |

Monte Carlo (mc_mm: process and mismatch, seeds 1-40, 27 C, 3.3 V): mean 1238.73 mV, sigma 5.24 mV (0.42 %), min 1228.2, max 1250.6 mV.

Low-voltage yield: 40 samples at 2.5 V, -40 C; VREF spread 1230.1 to 1248.8 mV.

![VREF against temperature](img/bandgap_vref_temp.png)

![VREF against supply](img/bandgap_vref_supply.png)

![PSRR](img/bandgap_psrr.png)

![Start-up](img/bandgap_startup.png)

![Monte Carlo](img/bandgap_mc_hist.png)

Yield against supply (`make yield`, 500 samples):

![yield](img/bandgap_yield_vs_vdd.png)

Run time of this characterisation: 97 s.
