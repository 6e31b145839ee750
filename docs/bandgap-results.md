# Bandgap results (sch)

Written by `make` (`python -m impar char --plots`) from the benches in tests/cases/;
every figure below is measured. CI short form: tt 27 C, ss 125 C, ff -40 C;
`make full` adds sf, fs, hl, lh at -40/27/125 C.

| parameter | unit | brief | active | measured (condition: value) | worst margin | status |
|---|---|---|---|---|---|---|
| Output voltage | V | = 1.2 | 1.17 .. 1.25 | tt 27C 2.5V: 1.237<br>tt 27C 3.3V: 1.238<br>tt 27C 5.5V: 1.238<br>ss 125C 2.5V: 1.238<br>ss 125C 3.3V: 1.238<br>ss 125C 5.5V: 1.239<br>ff -40C 2.5V: 1.237<br>ff -40C 3.3V: 1.237<br>ff -40C 5.5V: 1.237 | 0.01135 | **PASS** |
| Nominal output voltage (centre of the yield window) | V | (added) | 1.228 .. 1.248 | tt 27C 3.3V: 1.238 | 0.009523 | **PASS** |
| Lowest supply with VREF within 1 % of its 3.3-V value | V | <= 2.5 | <= 2.5 | tt 27C: 1.8<br>ss 125C: 1.8<br>ff -40C: 1.972 | 0.528 | **PASS** |
| Output voltage at the top of the supply range | V | 1.17 .. 1.25 | 1.17 .. 1.25 | tt 27C 5.5V: 1.238<br>ss 125C 5.5V: 1.239<br>ff -40C 5.5V: 1.237 | 0.01135 | **PASS** |
| Quiescent current | uA | <= 20 | <= 20 | tt 27C 5.5V: 9.348<br>ss 125C 5.5V: 9.552<br>ff -40C 5.5V: 9.519 | 10.45 | **PASS** |
| Temperature coefficient, box method | ppm/C | <= 50 | <= 50 | tt 2.5V: 4.506<br>tt 3.3V: 4.849<br>tt 5.5V: 5.044<br>ss 2.5V: 4.895<br>ss 3.3V: 4.992<br>ss 5.5V: 5.236<br>ff 2.5V: 4.852<br>ff 3.3V: 4.705<br>ff 5.5V: 4.802 | 44.76 | **PASS** |
| Line regulation | mV/V | <= 2 | <= 2 | tt 27C: 0.09548<br>ss 125C: 0.1383<br>ff -40C: 0.0749 | 1.862 | **PASS** |
| Power-supply rejection at 1 kHz | dB | >= 40 | >= 40 | tt 27C 2.5V: 72.36<br>tt 27C 5.5V: 67.03<br>ss 125C 2.5V: 69.66<br>ss 125C 5.5V: 62.4<br>ff -40C 2.5V: 74.82<br>ff -40C 5.5V: 71.18 | 22.4 | **PASS** |
| Phase margin of the block's own loop (loop-gain probe at the mirror gate pg) | deg | (added) | >= 60 | tt 27C 2.5V (UGF 43.2 kHz, DC 48.0 dB): 70.98<br>tt 27C 5.5V (UGF 45.6 kHz, DC 48.1 dB): 70.82<br>ss 125C 2.5V (UGF 27.6 kHz, DC 44.9 dB): 75.03<br>ss 125C 5.5V (UGF 29 kHz, DC 45.0 dB): 74.87<br>ff -40C 2.5V (UGF 67.7 kHz, DC 50.9 dB): 64.86<br>ff -40C 5.5V (UGF 72 kHz, DC 51.0 dB): 64.61 | 4.615 | **PASS** |
| Gain margin of the block's own loop (loop-gain probe at the mirror gate pg) | dB | (added) | >= 10 | tt 27C 2.5V: 17.2<br>tt 27C 5.5V: 16.89<br>ss 125C 2.5V: 19.07<br>ss 125C 5.5V: 18.83<br>ff -40C 2.5V: 14.64<br>ff -40C 5.5V: 14.24 | 4.242 | **PASS** |
| VREF peak-to-peak at the end of every start-up transient | mV | (added) | <= 1 | tt 27C 2.5V 10us-ramp: 0.01408<br>tt 27C 5.5V 10us-ramp: 5.000e-05<br>tt 27C 2.5V 1ms-ramp: 0.00576<br>tt 27C 5.5V 1ms-ramp: 1.300e-04<br>ss 125C 2.5V 10us-ramp: 0.00424<br>ss 125C 5.5V 10us-ramp: 9.000e-05<br>ss 125C 2.5V 1ms-ramp: 8.100e-04<br>ss 125C 5.5V 1ms-ramp: 7.000e-04<br>ff -40C 2.5V 10us-ramp: 0.00856<br>ff -40C 5.5V 10us-ramp: 2.300e-04<br>ff -40C 2.5V 1ms-ramp: 0.03306<br>ff -40C 5.5V 1ms-ramp: 2.400e-04 | 0.9669 | **PASS** |
| Start-up time to within 1 % of the settled VREF | us | <= 100 | <= 100 | tt 27C 2.5V: 23.85<br>tt 27C 2.5V 1ms-ramp started: 0<br>tt 27C 5.5V: 14.54<br>tt 27C 5.5V 1ms-ramp started: 0<br>ss 125C 2.5V: 28.93<br>ss 125C 2.5V 1ms-ramp started: 0<br>ss 125C 5.5V: 20.75<br>ss 125C 5.5V 1ms-ramp started: 0<br>ff -40C 2.5V: 23.08<br>ff -40C 2.5V 1ms-ramp started: 0<br>ff -40C 5.5V: 13.15<br>ff -40C 5.5V 1ms-ramp started: 0 | 71.07 | **PASS** |
| Monte Carlo 1-sigma of VREF before trim | % | <= 1 | <= 1 | mc_mm 27C 3.3V n=40: 0.5428 | 0.4572 | **PASS** |
| Low-voltage yield (start-up and VREF within +-3 % of nominal) | % | >= 95 | >= 95 | mc_mm -40C 2.5V n=40: 100 | 5 | **PASS** |
| Trim step (LSB) between neighbouring codes | % | (added) | 0.44 .. 0.52 | tt 27C 3.3V code -4 -> -3: 0.5042<br>tt 27C 3.3V code -3 -> -2: 0.4962<br>tt 27C 3.3V code -2 -> -1: 0.4857<br>tt 27C 3.3V code -1 -> +0: 0.4784<br>tt 27C 3.3V code +0 -> +1: 0.4679<br>tt 27C 3.3V code +1 -> +2: 0.4606<br>tt 27C 3.3V code +2 -> +3: 0.4509 | 0.01091 | **PASS** |
| Trim range down (code 100 against 000) | % | (added) | <= -1.45 | tt 27C 3.3V code -4 against 000: -1.964 | 0.5144 | **PASS** |
| Trim range up (code 011 against 000) | % | (added) | >= 1.11 | tt 27C 3.3V code +3 against 000: 1.379 | 0.2694 | **PASS** |
| Trim steps that do not raise VREF (codes -4..+3 in order) | count | (added) | <= 0 | tt 27C 3.3V all 8 codes: steps not rising (smallest 5.58 mV): 0<br>ss 125C 3.3V all 8 codes: steps not rising (smallest 5.58 mV): 0<br>ff -40C 3.3V all 8 codes: steps not rising (smallest 5.58 mV): 0 | 0 | **PASS** |
| Monte Carlo 1-sigma of VREF after trim | % | (added) | <= 0.15 | mc_mm 27C 3.3V n=40 after trim: 0.1248 | 0.02522 | **PASS** |
| Samples within +-0.5 % of the nominal after trim | % | (added) | >= 99 | mc_mm 27C 3.3V n=40: within +-0.5 % of 1.238 V after trim: 100 | 1 | **PASS** |

Monte Carlo (mc_mm: process and mismatch, seeds 1-40, 27 C, 3.3 V): mean 1239.81 mV, sigma 6.73 mV (0.54 %), min 1229.4, max 1254.5 mV.

Low-voltage yield: 40 samples at 2.5 V, -40 C; VREF spread 1229.3 to 1252.0 mV.

![VREF against temperature](img/bandgap_vref_temp.png)

![VREF against supply](img/bandgap_vref_supply.png)

![PSRR](img/bandgap_psrr.png)

![Start-up](img/bandgap_startup.png)

![Monte Carlo](img/bandgap_mc_hist.png)

Yield against supply (`make yield`, 500 samples):

![yield](img/bandgap_yield_vs_vdd.png)

Run time of this characterisation: 387 s.
