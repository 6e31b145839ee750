# Runner benchmark: where a Monte Carlo sample's time goes (issue 10, part 4)

Written by `python -m impar bench-runner` (`make bench-runner`, module `src/impar/benchrunner.py`), 2026-12-17 09:29 UTC, 6 cores, ngspice in batch, one OpenMP thread per process. Other people's jobs share the machine: times move by 10-30 % from run to run.

## Where the time goes

Measured by wall-clock stamps: a copy of each deck calls `shell sh stamp.sh` (appends `date`) after every control line of its seed loop; a part is the time between two stamps less the cost of one stamp (about 4.4 ms, the median of stamps in a row at the start of each run and at the end of each pass of the loop; a part within a few ms of zero, even negative, is zero within that resolution). Library load runs from the call of the runner to the first control line. The transient's stretches are measured after the loop in the same process: seed 1 drawn again and run three times from t = 0, stopped at the end of the ramp, 20 us later and at T_MC; a stretch costs the difference of two runs. Conditions: bandgap schematic (sch; rtc: its resistors as plain R with the intended tempco, the `rtc` DUT of the flow), 27 C, 3.3 V, seeds 1-3.

| part | `runner_bench.spice` (.op, tt_mm) | `bandgap_mc_op.spice` (.op, mc_mm) | `bandgap_mc.spice` (power-up transient, mc_mm) |
|---|---|---|---|
| start ngspice, load the library (per process) | 0.46 s | 0.64 s | 0.76 s |
| `setseed` + `reset` (per sample) | 262.1 ms | 310.7 ms | 305.9 ms |
| the analysis (per sample) | 159.4 ms (op) | 228.6 ms (op) | 550.5 ms (tran) |
| &nbsp;&nbsp;of which the ramp |  |  | 87.1 ms (ramp 0-10 us) |
| &nbsp;&nbsp;start-up |  |  | 88.9 ms (start-up 10-30 us) |
| &nbsp;&nbsp;settled tail |  |  | 260.7 ms (settled tail 30-100 us) |
| other loop lines: option, let, meas, echo (per sample) | 1.8 ms | 0.7 ms | 8.9 ms |
| Python: write the deck, parse the log (per run) | 1.2 ms | 1.2 ms | 1.8 ms |
| **one sample in the loop** (stamp to stamp) | **425.1 ms** | **541.3 ms** | **867.2 ms** |
| **one sample, one process per sample** (load + sample + Python) | **0.89 s** | **1.18 s** | **1.63 s** |
| one process per sample against the loop, many samples | 2.1 x | 2.2 x | 1.9 x |
| named parts against the whole | add up | add up | add up |

The transient's sample (seed 1) settled to within 0.1 mV of its end value at 33.8 us; the run goes on to 100 us (the start-up limit) at TMAX = 0.1 us, so the settled tail is 47% of the transient.

## Samples per second

Whole runs of the untouched decks, one ngspice process at a time: the loop's rate includes its one library load, so with few samples its ratio stays below the many-sample ratio of the table above.

| deck | in-process loop | one process per sample | ratio |
|---|---|---|---|
| `runner_bench.spice` (.op, tt_mm), 16 samples | 2.36 /s | 0.946 /s | 2.5 x |
| `bandgap_mc_op.spice` (.op, mc_mm), 4 samples | 2.09 /s | 1.020 /s | 2.0 x |
| `bandgap_mc.spice` (power-up transient, mc_mm), 4 samples | 1.42 /s | 0.656 /s | 2.2 x |

## The sigma row by operating point: proof on the same seeds

The sigma row (mc_sigma_pct, mc_mm, 27 C, 3.3 V) reads VREF at the end of the power-up transient of `tests/cases/bandgap_mc.spice`. `tests/cases/bandgap_mc_op.spice` samples the same circuit, supply and seeds by `.op`. Equivalent when every seed started in both or in neither, max |dVREF| <= 0.05 mV (absolute: 2 % of 1.2 V would be 24 mV) and the sigmas agree within 1%. VREF is compared at the decks' print resolution (6 digits, 10 uV). Times: wall on the same cores, and the CPU time of the ngspice processes (steadier while others load the machine); each a fresh run, library loads included.

| DUT | candidate | seeds | max abs dVREF | sigma, transient | sigma, candidate | wall, transient -> candidate | CPU, transient -> candidate | speed-up (CPU) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sch | op | 1-40 | 0.020 mV | 0.4229 % | 0.4227 % | 6.7 -> 4.7 s | 34.5 -> 24.0 s | 1.4 x | equal |
| sch | tran to 50 us | 1-40 | 0.050 mV | 0.4229 % | 0.4229 % | 6.7 -> 6.4 s | 34.5 -> 27.1 s | 1.3 x | tran to 50 us: max |dVREF| 0.050 mV (seed 36) > 0.05 mV |
| fault:pair_small | op | 1-10 | 0.020 mV | 1.6920 % | 1.6920 % | 3.3 -> 2.0 s | 12.4 -> 7.9 s | 1.6 x | equal |

## What to switch

In `impar.flow.mc_figures`, the sigma branch only:

    data = bandgap.monte_carlo(seeds, vdd=3.3, temp=27, dut=dut, tag=tag, progress=progress)
    ->  data = benchrunner.monte_carlo_op(seeds, vdd=3.3, temp=27, dut=dut, tag=tag, progress=progress)

(deck `tests/cases/bandgap_mc_op.spice`; the rows keep their shape, so `sample_passes` and the sigma lines stay). The yield branch keeps `bandgap.monte_carlo` and `tests/cases/bandgap_mc.spice`. Measured saving of the sigma rows above (transient minus op, wall time on these cores, CPU time in brackets): sch 2.0 s (10.5 s), fault:pair_small 1.3 s (4.5 s); 3 s wall (15 s CPU) in all. `make test` runs the sigma row for sch and rtc (40 seeds, session fixtures), ext (20 seeds, not measured here: it needs the extraction) and the fault above, once each.

Limit: an operating point cannot see start-up. A sample that never starts at 3.3 V, 27 C drops out of the transient's sigma but could give a started DC solution; on the seeds above every sample started in both, and `tests/test_benchrunner.py` keeps the two equal on 8 seeds. The op rows are the transient's rows in shape: (seed, VREF, VREF) with the 'earlier' VREF equal to VREF, since a DC solution has no time; a port of `monte_carlo_op` into `impar.bandgap` beside `monte_carlo` would keep the MC in one place.

## The yield row keeps the power-up transient as it is

The yield row (VDD 2.5 V, -40 C) is about start-up, so it keeps `tests/cases/bandgap_mc.spice`. Its TMAX, tried on seeds 1-40, each against the smallest step:

| TMAX | yield | max abs dVREF | samples whose pass/fail changed | wall time |
|---|---|---|---|---|
| 0.05 us | 100.0 % | 0.000 mV | 0 | 12.0 s |
| 0.1 us | 100.0 % | 0.020 mV | 0 | 7.9 s |
| 0.25 us | 100.0 % | 0.050 mV | 0 | 5.4 s |

Today's TMAX (0.1 us) is converged: against its half it moves VREF by 0.020 mV (bound 0.1 mV) and changes no verdict. TSTOP stays at 100 us: it is the start-up limit (spec/bandgap.csv, tstart_us); a shorter run would fail a sample that starts late but within the limit, a different figure even where these seeds happen to give the same yield.
