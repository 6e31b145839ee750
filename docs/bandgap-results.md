# Bandgap results (sch)

Written by `make` (`python -m impar char --plots`) from the benches in tests/cases/;
every figure below is measured. CI short form: tt 27 C, ss 125 C, ff -40 C;
`make full` adds sf, fs, hl, lh at -40/27/125 C.

| parameter | unit | brief | active | measured (condition: value) | worst margin | status |
|---|---|---|---|---|---|---|
| Output voltage | V | = 1.2 | 1.17 .. 1.25 | tt 27C 2.5V: 1.238<br>tt 27C 3.3V: 1.238<br>tt 27C 5.5V: 1.238<br>ss 125C 2.5V: 1.235<br>ss 125C 3.3V: 1.236<br>ss 125C 5.5V: 1.234<br>ff -40C 2.5V: 1.232<br>ff -40C 3.3V: 1.233<br>ff -40C 5.5V: 1.232 | 0.01169 | **PASS** |
| Nominal output voltage (centre of the yield window) | V | (added) | 1.228 .. 1.248 | tt 27C 3.3V: 1.238 | 0.009688 | **PASS** |
| Lowest supply with VREF within 1 % of its 3.3-V value | V | <= 2.5 | <= 2.5 | tt 27C: 1.8<br>ss 125C: 1.8<br>ff -40C: 1.818 | 0.682 | **PASS** |
| Output voltage at the top of the supply range | V | 1.17 .. 1.25 | 1.17 .. 1.25 | tt 27C 5.5V: 1.238<br>ss 125C 5.5V: 1.234<br>ff -40C 5.5V: 1.232 | 0.01242 | **PASS** |
| Quiescent current | uA | <= 20 | <= 20 | tt 27C 5.5V: 7.495<br>ss 125C 5.5V: 8.547<br>ff -40C 5.5V: 6.999 | 11.45 | **PASS** |
| Temperature coefficient, box method | ppm/C | <= 50 | <= 50 | tt 2.5V: 24.67<br>tt 3.3V: 24.62<br>tt 5.5V: 25.08<br>ss 2.5V: 25<br>ss 3.3V: 25.14<br>ss 5.5V: 24.47<br>ff 2.5V: 24.5<br>ff 3.3V: 24.35<br>ff 5.5V: 25.69 | 24.31 | **PASS** |
| Line regulation | mV/V | <= 2 | <= 2 | tt 27C: 0.1737<br>ss 125C: 0.5778<br>ff -40C: 0.02018 | 1.422 | **PASS** |
| Power-supply rejection at 1 kHz | dB | >= 40 | >= 40 | tt 27C 2.5V: 62.24<br>tt 27C 5.5V: 52.72<br>ss 125C 2.5V: 61.54<br>ss 125C 5.5V: 47.31<br>ff -40C 2.5V: 62.34<br>ff -40C 5.5V: 56.91 | 7.313 | **PASS** |
| Phase margin of the block's own loop (loop-gain probe at the mirror gate pg) | deg | (added) | >= 60 | tt 27C 2.5V (UGF 34.8 kHz, DC 43.6 dB): 73.4<br>tt 27C 5.5V (UGF 34.1 kHz, DC 43.5 dB): 73.29<br>ss 125C 2.5V (UGF 32.1 kHz, DC 42.8 dB): 73.47<br>ss 125C 5.5V (UGF 31.8 kHz, DC 42.8 dB): 73.38<br>ff -40C 2.5V (UGF 36.3 kHz, DC 43.8 dB): 73.54<br>ff -40C 5.5V (UGF 35.3 kHz, DC 43.7 dB): 73.43 | 13.29 | **PASS** |
| Gain margin of the block's own loop (loop-gain probe at the mirror gate pg) | dB | (added) | >= 10 | tt 27C 2.5V: 16.78<br>tt 27C 5.5V: 16.71<br>ss 125C 2.5V: 16.85<br>ss 125C 5.5V: 16.79<br>ff -40C 2.5V: 16.8<br>ff -40C 5.5V: 16.72 | 6.709 | **PASS** |
| VREF peak-to-peak at the end of every start-up transient | mV | (added) | <= 1 | tt 27C 2.5V 10us-ramp: 0.00571<br>tt 27C 5.5V 10us-ramp: 2.000e-05<br>tt 27C 2.5V 1ms-ramp: 5.000e-05<br>tt 27C 5.5V 1ms-ramp: 1.700e-04<br>ss 125C 2.5V 10us-ramp: 9.900e-04<br>ss 125C 5.5V 10us-ramp: 2.000e-05<br>ss 125C 2.5V 1ms-ramp: 5.000e-05<br>ss 125C 5.5V 1ms-ramp: 1.000e-04<br>ff -40C 2.5V 10us-ramp: 0.02632<br>ff -40C 5.5V 10us-ramp: 2.000e-05<br>ff -40C 2.5V 1ms-ramp: 5.000e-05<br>ff -40C 5.5V 1ms-ramp: 1.800e-04 | 0.9737 | **PASS** |
| Start-up time to within 1 % of the settled VREF | us | <= 100 | <= 100 | tt 27C 2.5V: 20.08<br>tt 27C 2.5V 1ms-ramp started: 0<br>tt 27C 5.5V: 10.23<br>tt 27C 5.5V 1ms-ramp started: 0<br>ss 125C 2.5V: 15.73<br>ss 125C 2.5V 1ms-ramp started: 0<br>ss 125C 5.5V: 19.22<br>ss 125C 5.5V 1ms-ramp started: 0<br>ff -40C 2.5V: 20.16<br>ff -40C 2.5V 1ms-ramp started: 0<br>ff -40C 5.5V: 10.83<br>ff -40C 5.5V 1ms-ramp started: 0 | 79.84 | **PASS** |
| Monte Carlo 1-sigma of VREF before trim | % | <= 1 | <= 1 | mc_mm 27C 3.3V n=40: 0.5243 | 0.4757 | **PASS** |
| Low-voltage yield (start-up and VREF within +-3 % of nominal) | % | >= 95 | >= 95 | mc_mm -40C 2.5V n=40: 100 | 5 | **PASS** |
| Trim step (LSB) between neighbouring codes | % | (added) | 0.44 .. 0.52 | tt 27C 3.3V code -4 -> -3: 0.47<br>tt 27C 3.3V code -3 -> -2: 0.4757<br>tt 27C 3.3V code -2 -> -1: 0.4636<br>tt 27C 3.3V code -1 -> +0: 0.4829<br>tt 27C 3.3V code +0 -> +1: 0.4708<br>tt 27C 3.3V code +1 -> +2: 0.4724<br>tt 27C 3.3V code +2 -> +3: 0.4668 | 0.02356 | **PASS** |
| Trim range down (code 100 against 000) | % | (added) | <= -1.45 | tt 27C 3.3V code -4 against 000: -1.892 | 0.4422 | **PASS** |
| Trim range up (code 011 against 000) | % | (added) | >= 1.11 | tt 27C 3.3V code +3 against 000: 1.41 | 0.3001 | **PASS** |
| Trim steps that do not raise VREF (codes -4..+3 in order) | count | (added) | <= 0 | tt 27C 3.3V all 8 codes: steps not rising (smallest 5.74 mV): 0<br>ss 125C 3.3V all 8 codes: steps not rising (smallest 7.69 mV): 0<br>ff -40C 3.3V all 8 codes: steps not rising (smallest 4.53 mV): 0 | 0 | **PASS** |
| Monte Carlo 1-sigma of VREF after trim | % | (added) | <= 0.15 | mc_mm 27C 3.3V n=40 after trim: 0.1388 | 0.01121 | **PASS** |
| Samples within +-0.5 % of the nominal after trim | % | (added) | >= 99 | mc_mm 27C 3.3V n=40: within +-0.5 % of 1.238 V after trim: 100 | 1 | **PASS** |

Monte Carlo (mc_mm: process and mismatch, seeds 1-40, 27 C, 3.3 V): mean 1239.14 mV, sigma 6.50 mV (0.52 %), min 1227.1, max 1254.4 mV.

Low-voltage yield: 40 samples at 2.5 V, -40 C; VREF spread 1223.0 to 1248.8 mV.

![VREF against temperature](img/bandgap_vref_temp.png)

![VREF against supply](img/bandgap_vref_supply.png)

![PSRR](img/bandgap_psrr.png)

![Start-up](img/bandgap_startup.png)

![Monte Carlo](img/bandgap_mc_hist.png)

Yield against supply (`make yield`, 500 samples):

![yield](img/bandgap_yield_vs_vdd.png)

Run time of this characterisation: 85 s.
