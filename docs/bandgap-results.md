# Bandgap results (sch)

Written by `make` (`python -m impar char --plots`) from the benches in tests/cases/;
every figure below is measured. CI short form: tt 27 C, ss 125 C, ff -40 C;
`make full` adds sf, fs, hl, lh at -40/27/125 C.

| parameter | unit | brief | active | measured (condition: value) | worst margin | status |
|---|---|---|---|---|---|---|
| Output voltage | V | = 1.2 | 1.17 .. 1.25 | tt 27C 2.5V: 1.22<br>tt 27C 3.3V: 1.22<br>tt 27C 5.5V: 1.22<br>ss 125C 2.5V: 1.213<br>ss 125C 3.3V: 1.214<br>ss 125C 5.5V: 1.212<br>ff -40C 2.5V: 1.218<br>ff -40C 3.3V: 1.218<br>ff -40C 5.5V: 1.218 | 0.02975 | **PASS** |
| Nominal output voltage (centre of the yield window) | V | (added) | 1.21 .. 1.23 | tt 27C 3.3V: 1.22 | 0.00975 | **PASS** |
| Lowest supply with VREF within 1 % of its 3.3-V value | V | <= 2.5 | <= 2.5 | tt 27C: 1.8<br>ss 125C: 1.8<br>ff -40C: 1.818 | 0.682 | **PASS** |
| Output voltage at the top of the supply range | V | 1.17 .. 1.25 | 1.17 .. 1.25 | tt 27C 5.5V: 1.22<br>ss 125C 5.5V: 1.212<br>ff -40C 5.5V: 1.218 | 0.03032 | **PASS** |
| Quiescent current | uA | <= 20 | <= 20 | tt 27C 5.5V: 7.632<br>ss 125C 5.5V: 9.065<br>ff -40C 5.5V: 7.047 | 10.94 | **PASS** |
| Temperature coefficient, box method | ppm/C | <= 50 | <= 50 | tt 2.5V: 35.8<br>tt 3.3V: 35.79<br>tt 5.5V: 42.72<br>ss 2.5V: 36.23<br>ss 3.3V: 36.07<br>ss 5.5V: 43<br>ff 2.5V: 35.42<br>ff 3.3V: 35.56<br>ff 5.5V: 42.39 | 7 | **PASS** |
| Line regulation | mV/V | <= 2 | <= 2 | tt 27C: 0.09328<br>ss 125C: 0.5066<br>ff -40C: 0.1083 | 1.493 | **PASS** |
| Power-supply rejection at 1 kHz | dB | >= 40 | >= 40 | tt 27C 2.5V: 46.34<br>tt 27C 5.5V: 49.36<br>ss 125C 2.5V: 47.05<br>ss 125C 5.5V: 46.53<br>ff -40C 2.5V: 45.87<br>ff -40C 5.5V: 50.29 | 5.867 | **PASS** |
| Phase margin of the block's own loop (loop-gain probe at the mirror gate pg) | deg | (added) | >= 60 | tt 27C 2.5V (UGF 36.8 kHz, DC 43.9 dB): 70.68<br>tt 27C 5.5V (UGF 36.9 kHz, DC 44.0 dB): 71.11<br>ss 125C 2.5V (UGF 35.5 kHz, DC 43.4 dB): 70.92<br>ss 125C 5.5V (UGF 36.1 kHz, DC 43.7 dB): 71.14<br>ff -40C 2.5V (UGF 37.5 kHz, DC 43.9 dB): 70.71<br>ff -40C 5.5V (UGF 37 kHz, DC 44.0 dB): 71.34 | 10.68 | **PASS** |
| Gain margin of the block's own loop (loop-gain probe at the mirror gate pg) | dB | (added) | >= 10 | tt 27C 2.5V: 14.15<br>tt 27C 5.5V: 14.57<br>ss 125C 2.5V: 14.41<br>ss 125C 5.5V: 14.74<br>ff -40C 2.5V: 13.98<br>ff -40C 5.5V: 14.51 | 3.98 | **PASS** |
| VREF peak-to-peak at the end of every start-up transient | mV | (added) | <= 1 | tt 27C 2.5V 10us-ramp: 0.00738<br>tt 27C 5.5V 10us-ramp: 2.000e-05<br>tt 27C 2.5V 1ms-ramp: 8.000e-05<br>tt 27C 5.5V 1ms-ramp: 1.600e-04<br>ss 125C 2.5V 10us-ramp: 0.00125<br>ss 125C 5.5V 10us-ramp: 3.000e-05<br>ss 125C 2.5V 1ms-ramp: 9.000e-05<br>ss 125C 5.5V 1ms-ramp: 3.300e-04<br>ff -40C 2.5V 10us-ramp: 0.02125<br>ff -40C 5.5V 10us-ramp: 5.000e-05<br>ff -40C 2.5V 1ms-ramp: 8.000e-05<br>ff -40C 5.5V 1ms-ramp: 1.500e-04 | 0.9787 | **PASS** |
| Start-up time to within 1 % of the settled VREF | us | <= 100 | <= 100 | tt 27C 2.5V: 20.55<br>tt 27C 2.5V 1ms-ramp started: 0<br>tt 27C 5.5V: 23.13<br>tt 27C 5.5V 1ms-ramp started: 0<br>ss 125C 2.5V: 19.67<br>ss 125C 2.5V 1ms-ramp started: 0<br>ss 125C 5.5V: 21.94<br>ss 125C 5.5V 1ms-ramp started: 0<br>ff -40C 2.5V: 20.78<br>ff -40C 2.5V 1ms-ramp started: 0<br>ff -40C 5.5V: 24.82<br>ff -40C 5.5V 1ms-ramp started: 0 | 75.18 | **PASS** |
| Monte Carlo 1-sigma of VREF before trim | % | <= 1 | <= 1 | mc_mm 27C 3.3V n=40: 0.5155 | 0.4845 | **PASS** |
| Low-voltage yield (start-up and VREF within +-3 % of nominal) | % | >= 95 | >= 95 | mc_mm -40C 2.5V n=40: 100 | 5 | **PASS** |
| Trim step (LSB) between neighbouring codes | % | (added) | 0.44 .. 0.52 | tt 27C 3.3V code -4 -> -3: 0.462<br>tt 27C 3.3V code -3 -> -2: 0.466<br>tt 27C 3.3V code -2 -> -1: 0.4628<br>tt 27C 3.3V code -1 -> +0: 0.4693<br>tt 27C 3.3V code +0 -> +1: 0.462<br>tt 27C 3.3V code +1 -> +2: 0.4652<br>tt 27C 3.3V code +2 -> +3: 0.462 | 0.02195 | **PASS** |
| Trim range down (code 100 against 000) | % | (added) | <= -1.45 | tt 27C 3.3V code -4 against 000: -1.86 | 0.4101 | **PASS** |
| Trim range up (code 011 against 000) | % | (added) | >= 1.11 | tt 27C 3.3V code +3 against 000: 1.389 | 0.2791 | **PASS** |
| Trim steps that do not raise VREF (codes -4..+3 in order) | count | (added) | <= 0 | tt 27C 3.3V all 8 codes: steps not rising (smallest 5.64 mV): 0<br>ss 125C 3.3V all 8 codes: steps not rising (smallest 7.44 mV): 0<br>ff -40C 3.3V all 8 codes: steps not rising (smallest 4.37 mV): 0 | 0 | **PASS** |
| Monte Carlo 1-sigma of VREF after trim | % | (added) | <= 0.15 | mc_mm 27C 3.3V n=40 after trim: 0.1421 | 0.007862 | **PASS** |
| Samples within +-0.5 % of the nominal after trim | % | (added) | >= 99 | mc_mm 27C 3.3V n=40: within +-0.5 % of 1.22 V after trim: 100 | 1 | **PASS** |

Monte Carlo (mc_mm: process and mismatch, seeds 1-40, 27 C, 3.3 V): mean 1221.90 mV, sigma 6.30 mV (0.52 %), min 1210.0, max 1236.9 mV.

Low-voltage yield: 40 samples at 2.5 V, -40 C; VREF spread 1208.5 to 1234.5 mV.

![VREF against temperature](img/bandgap_vref_temp.png)

![VREF against supply](img/bandgap_vref_supply.png)

![PSRR](img/bandgap_psrr.png)

![Start-up](img/bandgap_startup.png)

![Monte Carlo](img/bandgap_mc_hist.png)

Yield against supply (`make yield`, 500 samples):

![yield](img/bandgap_yield_vs_vdd.png)

Run time of this characterisation: 156 s.
