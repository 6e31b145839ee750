# Bandgap bench audit (issue 15, deliverable 0, last bullet)

Two ngspice traps change a figure without an error (see the kit notes, "ngspice traps"):
`reset` returns the temperature to 27 °C, and a transient figure depends on the time step
until it has converged. This is the audit of every deck that simulates the bandgap
(`tests/cases/bandgap_*.spice`, `dose_*.spice`, `hand_*.spice`, `runner_bench.spice`) and of
the Python that writes control lines (`impar.bandgap`, `impar.dose`, `impar.hand`,
`impar.layout`, `impar.vamodel`). The checks are tests, run by `make test`:
`tests/test_bench_audit.py` (and the Verilog-A bench in `tests/test_vamodel.py`).

Measured 2026-12-16, ngspice 45, schematic netlist unless stated.

## `reset` and the temperature

No bandgap bench lost its temperature. All of them already set `option temp` after each
`reset`, unlike `ldo_dc.spice`. Three benches at 27 °C by design leaned on the default that
`reset` restores; they now write `option temp=27` after the reset.

| deck (or generator) | pattern found | changed | read back at −40 / 27 / 125 °C (test) |
|---|---|---|---|
| bandgap_temp | `reset` per supply, `option temp=$t` per point | comment; supply current recorded | IDD at 5.5 V (after a reset): 6.798 / 7.635 / 9.215 µA |
| bandgap_settle | `reset`, `option temp` per supply | supply current and VREF recorded | IDD at 2.5 V: 5.214 / 6.529 / 8.263 µA; 5.5 V: 6.796 / 7.633 / 9.213 µA |
| bandgap_start (10-µs and 1-ms ramps) | `option temp`, then `reset` + `option temp` per supply | supply current recorded | IDD at 2.5 V: 5.106 / 6.433 / 8.299 µA; 5.5 V: 6.797 / 7.633 / 9.214 µA |
| bandgap_mc | `setseed`, `reset`, `option temp` per sample | supply current recorded | IDD of seed 2 (after a reset): 5.457 / 6.638 / 8.475 µA |
| bandgap_va (Verilog-A model) | `reset` per supply, `option temp` per point | comment | model VREF and IDD differ from 27 °C at all 4 supplies |
| dose.control() → dose_bg, dose_ldo | `reset`, `option temp` per point | comment | VREF of point 2: 1.219278 / 1.220904 / 1.213932 V |
| hand_pairs, hand_res, runner_bench | `reset`, no temperature (27 °C by design) | `option temp=27` after the reset | not applicable: they run at 27 °C only |
| bandgap_supply, bandgap_ac, hand_block, hand_devices, dose_beta, layout.rc_vref | no `reset` (one `option temp` / `.option temp`) | none | |
| hand_pnp | `dc temp` sweep (no `reset`) | none | |

A static test also reads every deck's `.control` block and the generated dose lines. It fails
on any analysis that follows a `reset` with no `option temp` in between. It catches the
`ldo_dc.spice` pattern (planted in the test).

(Supply currents are single time points. They carry about ±1.5 % of numerical noise, which is
why settle and start differ slightly at 2.5 V, 27 °C. The temperature effect is 20 % or more.
The test asks for more than 0.5 %.)

## Time step of every transient

Every `tran` now states its TMAX (`tran TSTEP TSTOP TSTART TMAX`), and a static test fails on
any transient without one. The steps are those ngspice used before by default (the smaller of
TSTEP and span/50), so no figure changed. This was checked figure by figure on tt 27 / ss 125
/ ff −40 °C, and everything was identical to the last digit. The exception is the settle
bench: its implicit step was 20 ns, because ngspice took span/50 of its 1-µs saved window. It
is now 0.2 µs, which makes it 1.7× faster. Its only output is the settled state for the PSRR
operating point, and that did not move.

Halving test: the bench is run at TMAX/2 at the condition worst for its figure, and every
figure must stay within 2 % (2 mV for voltages; start-up times 2 % or 0.2 µs, the output-point
spacing). The full-step figures come from the CI characterisation, so only the halved runs
cost extra. Worst conditions, taken from the full-step CI run:

- start-up is slowest at ff −40 °C (24.8 µs at 5.5 V, against 19.6–23.1 µs elsewhere);
- the box TC is largest on ss at 5.5 V (42.4 ppm/°C);
- line regulation and Iq are worst at ss 125 °C (the supply sweep runs with both);
- the MC start-up is most marginal at the yield condition (2.5 V, −40 °C).

| deck | transient | TMAX | halved at | figure: TMAX → TMAX/2 |
|---|---|---|---|---|
| bandgap_start | 10-µs ramp, 150 µs | 0.1 µs | ff −40 °C | start-up 2.5 V: 20.7435 → 20.6861 µs (−0.28 %); 5.5 V: 24.8219 → 24.7750 µs (−0.19 %) |
| bandgap_start (slow) | 1-ms ramp, 1.1 ms | 1 µs | ff −40 °C | started at 2.5 and 5.5 V at both steps |
| bandgap_supply | start-up to 3.3 V, 100 µs (reference) | 0.1 µs | ff −40, ss 125 °C | agrees with the sweep at both steps (no row dropped) |
| bandgap_supply | 1 V/ms sweep, 5.3 ms | 2 µs | ff −40 °C | VREF 2.5/3.3/5.5 V moved ≤ 0.15 µV; VDD min 1.82 → 1.82 V; Iq 7.04676 → 7.04676 µA; line 0.12744 → 0.12740 mV/V |
| | | | ss 125 °C | VREF moved ≤ 0.09 µV; VDD min 1.80 → 1.80 V; Iq 9.0643 → 9.0643 µA; line 0.46151 → 0.46154 mV/V |
| bandgap_temp | 10-µs ramp, read at 59 µs, each temperature | 0.2 µs | ss, 5.5 V, 18 temperatures | VREF moved ≤ 10 µV (the print resolution) at every temperature; TC 42.4034 → 42.4034 ppm/°C |
| bandgap_settle → bandgap_ac | 10-µs ramp, state at 60 µs | 0.2 µs | ff −40 °C | PSRR 2.5 V 45.8103 → 45.8103 dB, 5.5 V 50.2089 → 50.2089 dB |
| bandgap_mc | 10-µs ramp, VREF at 100 µs and 96 µs | 0.2 µs | mc_mm, 2.5 V, −40 °C, seeds 1–4 | VREF moved ≤ 10 µV (print resolution); same pass/fail |
| dose_bg (dose.control) | 10-µs ramp, 80 µs | 0.2 µs | tt 27 °C | VREF shift of XMN1A +20 mV: 72808.96 → 72808.83 µV; VREF 1.220904 → 1.220902 V |
| hand_block | 10-µs ramp, 60 µs | 0.2 µs | tt 27 °C | VREF 1.220910 → 1.220900 V; IDD 6.6379 → 6.6374 µA |
| bandgap_va | model, 60 µs | 0.5 µs | tt, 4 supplies × −40/27/125 °C | VREF moved 0.00 µV |
| layout.rc_vref (extracted) | 10-µs ramp, read at 59 µs | 0.2 µs | tt 27 °C, one-off | VREF 1.21935 → 1.21935 V |
| bandgap_start on the extracted netlist | as above | 0.1 µs | ff −40 °C, one-off | start-up 2.5 V: 21.636 → 21.611 µs; 5.5 V: 26.795 → 26.675 µs (−0.45 %) |

Added with issue 11: the loop-gain bench (`bandgap_loop`) is an AC analysis from the settled
state of `bandgap_settle` (no transient of its own). The ringing row (`ring_mv`, VREF
peak-to-peak over the end of each start-up) is read from the start-up benches; on a settled
start-up it is step noise of microvolts (ff −40 °C, 2.5 V: 0.030 mV at TMAX, 0.003 mV at TMAX/2),
so its halving tolerance is 2 % or 0.1 mV (10 % of its 1-mV limit), whichever is larger.

## Other findings, fixed

- **Read "earlier" by time, not by point count.** `bandgap_mc` and `hand_block` read their
  "4 µs earlier" VREF as the point 20 samples before the end, which follows the step. They
  now read it with `meas ... at=` (MC: 4 µs before the end; hand_block: at 56 µs).
- **hand_block's IDD as an average (sigma study).** With the mirror legs stacked, the last point
  of i(VDD) alternated from step to step by +-0.4 µA at 0.2 µs (+-0.03 µA at 0.1 µs) about a mean
  that stays at 8.152 µA from 40 to 200 µs (tt 27 °C, 3.3 V; node voltages constant to 0.1 mV):
  trapezoidal ringing of a capacitive current, which the halving check read as a 5.6 % change
  (7.747 → 8.179 µA). The deck now reads IDD as its average over 50–60 µs.
- **Supply-sweep reference at the start-up step.** The supply bench took its 3.3-V start-up
  reference (`vtran`, which the sweep must match within 2 mV) from the sweep's own transient
  at a 2-µs step. That is converged for this design. On the foreign test bandgap
  (`tests/cases/foreign_kvref.spice`), however, VREF wandered by 5 mV over the first 100 µs
  at that step, against 0.05 mV at 0.5 µs, and every sweep row was dropped. The reference is
  now its own 100-µs transient at the start-up bench's 0.1 µs (about +2 s per deck). The sweep
  keeps 2 µs; its figures are proven above.

## Cost in CI

Measured on 2 cores (`taskset -c 6,7`, `IMPAR_JOBS=2`) on a machine that other ngspice runs
kept busy. The full-step figures come from the session's `bg_sch` fixture, which the suite
runs anyway.

| tests | wall time |
|---|---|
| temperature read-back (10 decks in one pool) | 42 s |
| dose read-back | 7 s |
| halving: start-up, supply, PSRR | 52 s |
| halving: TC | 43 s |
| halving: MC | 22 s |
| halving: dose | 20 s |
| halving: hand_block | 16 s |
| static checks | < 1 s |

That is about 3.5 min in all.

The settle bench's larger step saves about 6 s of CPU per deck, on every characterisation
that runs it.

## Bandgap v3 (issue 11, 2026-12-17)

v3 (curvature correction, cascoded mirror, CC 28 units) settles its start-up more slowly, and
at the old TMAX of 0.2 µs the temperature bench read a state that had not settled: at tt, 3.3 V
the TC read 7.39 ppm/°C with VREF still moving 0.82 mV between 50 and 59 µs; at 0.1 µs 4.80
ppm/°C (0.02 mV), at 0.05 µs 4.75 ppm/°C (0.01 mV). The tail went with the step, not with the
time, so it was the integration's, not the circuit's. The start-up-based benches that read a
settled state (`bandgap_temp`, `bandgap_settle`, `bandgap_mc`, and the trim benches of
`impar.trim_hand`) now run at TMAX 0.1 µs; the halving tests above hold them at 0.05 µs. The
trim benches also read later (70 µs, settled from 60 µs; was 44/35 µs): a sample of the
extracted netlist at ss 125 °C had moved 1.05 mV between 35 and 44 µs (v3 starts in up to
31 µs). Whether each figure holds at half the step is what `tests/test_bench_audit.py`
measures on every `make test`.

## CI short form and the library line (2026-12-17)

- The tests' fixtures run the temperature sweep on a 9-point grid (`bandgap.TEMPS_CI`: every 20 °C
  and 125 °C) to halve CI's transients; `make` keeps the 18-point grid. On `make`'s runs of the
  stacked-leg v3 (every CI corner and supply, schematic and extracted) the 9-point box TC read 0.967
  to 1.000 of the 18-point one (worst: schematic ss 125 °C, 2.5 V, 4.31 against 4.45 ppm/°C).
  The halved-step check of the sweep runs on the same grid as the fixture it compares with.
- Every deck includes its corner's section of the combined library as a file of its own
  (`impar.ngspice.section_file`, build/lib/) instead of the kit's `.lib` line: ngspice reads the
  files of every section of a `.lib` file to use one (about 5 s of CPU per deck); the section alone
  loads in 0.2 s. `tests/test_runner.py` runs a corner transient and three Monte Carlo seeds both
  ways: the same records to the last printed digit.
- Tried for the temperature sweep and not used: `dc temp` (at tt, 2.5 V the schematic's VREF
  alternated by ±40 mV between successive points: no converged DC path), and an `op` per
  temperature from a `.nodeset` of the settled transient (up to 0.8 mV from the transient, and no
  faster on the extracted netlist).
