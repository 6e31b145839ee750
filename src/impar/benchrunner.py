"""Runner micro-benchmark: Monte Carlo samples per second for the in-process
loop (one library load, setseed + reset per sample) against one ngspice process
per sample, measured in the same run on the same deck; where a sample's time goes;
and the proof that a faster deck for the bandgap's sigma row gives the same figure.

Three decks:
  op    tests/cases/runner_bench.spice   (the bandgap's .op, tt_mm; the original bench)
  tran  tests/cases/bandgap_mc.spice     (the bandgap's Monte Carlo: 10-us supply ramp with
                                          uic to T_MC, as impar.bandgap.monte_carlo fills it)
  mcop  tests/cases/bandgap_mc_op.spice  (the same samples by operating point)

Where the time goes is measured, not estimated: a copy of a deck gets a wall-clock
stamp (a `shell` call that appends `date` to a file) after every control line of its
seed loop, so each part is the time between two stamps, less the measured cost of a
stamp.  Library load is the time from the call of the runner to the first stamp; the
Python side (deck written, log parsed) is the runner's wall time less ngspice's.
"""
from __future__ import annotations

import math
import resource
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bandgap
from .ngspice import BUILD, ROOT, NgspiceError, fill, nproc, run, run_many
from .netlist import dut_file

DECK = "runner_bench.spice"
MC_DECK = "bandgap_mc.spice"
MC_OP_DECK = "bandgap_mc_op.spice"
WORK = BUILD / "sim" / "benchrunner"
DOC = ROOT / "docs" / "bench-runner.md"

SIGMA_VDD, SIGMA_TEMP = 3.3, 27     # the sigma row's condition (impar.flow.mc_figures)
PROOF_SEEDS = range(1, 41)          # the 40 fixed seeds of the sigma row
VREF_TOL = 0.05e-3                  # |VREF(op) - VREF(transient)| per seed (V)
SIGMA_TOL = 0.01                    # relative difference of the two sigmas
# the named parts must make the whole within this: wall time on a shared machine moved 10-40 %
# from run to run (a planted hidden analysis is +300 % of an op sample)
ADD_UP_TOL = 0.35
SPLIT_AT = (bandgap.T_RISE, bandgap.T_RISE + 20e-6)   # ramp | start-up | settled tail

N_COST = 5                          # stamps in a row at the start of a run: the cost of one
STAMP_SH = '#!/bin/sh\n# one wall-clock stamp: label and seconds since the epoch, appended to file $1\n' \
           'date "+$2 %s.%N" >> "$1"\n'


# ---------------------------------------------------------------- decks as the flow fills them
def deck(kind: str, seeds: list[int], dut: Path, vdd: float = SIGMA_VDD, temp: float = SIGMA_TEMP,
         t_stop: float = bandgap.T_MC) -> str:
    """Text of deck `kind` (op, tran, mcop) for a block of seeds."""
    if kind == "op":
        return fill(DECK, dut=dut, seed0=seeds[0], seed1=seeds[-1])
    if kind == "tran":
        # the fields exactly as impar.bandgap.monte_carlo fills them
        return fill(MC_DECK, corner="mc_mm", dut=dut, temp=temp, vdd=vdd, seed0=seeds[0], seed1=seeds[-1],
                    tstop=f"{t_stop:g}", tearly=f"{t_stop - bandgap.T_MC_EARLY:g}",
                    tmax=f"{bandgap.TMAX['mc']:g}")
    if kind == "mcop":
        return fill(MC_OP_DECK, corner="mc_mm", dut=dut, temp=temp, vdd=vdd, seed0=seeds[0], seed1=seeds[-1])
    raise ValueError(f"unknown deck kind '{kind}' (op, tran, mcop)")


def analysis_of(kind: str) -> str:
    return "tran" if kind == "tran" else "op"


# ---------------------------------------------------------------- samples per second
def samples_per_second(seeds: list[int], in_process: bool, kind: str = "op") -> float:
    dut = dut_file("bandgap")
    t0 = time.time()
    if in_process:
        r = run(deck(kind, seeds, dut), f"bench_loop_{kind}", WORK)
        n = len(r.all("vref"))
    else:
        n = 0
        for s in seeds:
            r = run(deck(kind, [s], dut), f"bench_single_{kind}_{s}", WORK)
            n += len(r.all("vref"))
    return n / (time.time() - t0)


# ---------------------------------------------------------------- where the time goes
def _stamp(file: str, label: str) -> str:
    return f"shell sh stamp.sh {file} {label}"


def instrument(text: str, stamps: str, split: tuple[float, ...] = (), wave: str = "") -> str:
    """Copy of a deck with a wall-clock stamp after every control line of its seed loop.

    N_COST stamps open the .control block and a second stamp ends each pass of the loop:
    the median step between two stamps in a row is the cost of one stamp.
    With `split` (a transient deck), the same process then draws the first seed again and
    runs its transient stopped at each time of `split` and in full, each stamped: a
    stretch of the power-up costs the difference of two runs.  `wave`: the file that
    gets VREF of the full run (wrdata)."""
    out, in_loop, seed0, loop_lines = [], False, None, {}
    for line in text.splitlines():
        f = line.split()
        word = (f or [""])[0].lower()
        if word == ".endc" and split:
            if seed0 is None or not {"option", "tran"} <= set(loop_lines):
                raise NgspiceError(f"{stamps}: no seed loop with option and tran to split")
            tran = loop_lines["tran"].split()
            out += [f"setseed {seed0}", "reset", loop_lines["option"], _stamp(stamps, "post")]
            for k, t in enumerate(split):
                out += [" ".join(tran[:2] + [f"{t:g}"] + tran[3:]), _stamp(stamps, f"split{k}")]
            out += [" ".join(tran), _stamp(stamps, f"split{len(split)}")]
            if wave:
                out.append(f"wrdata {{WORK}}/{wave} v(vref)")
            out.append(_stamp(stamps, "end"))
        out.append(line)
        if word == ".control":
            out += [_stamp(stamps, "begin")] * N_COST
        elif word == "let" and not in_loop and f[1:3] == ["s", "="]:
            seed0 = f[3]
        elif word == "while":
            in_loop = True
        elif word == "end" and in_loop:
            in_loop = False
            out.append(_stamp(stamps, "done"))
        elif in_loop and word and not word.startswith("*"):
            loop_lines.setdefault(word, line.strip())
            out.append(_stamp(stamps, word))
            if word == "let" and f[1:2] == ["s"]:
                # a second stamp at the loop's end: the cost of a stamp inside the loop
                out.append(_stamp(stamps, "cost"))
    return "\n".join(out) + "\n"


def _read_stamps(path: Path) -> list[tuple[str, float]]:
    if not path.is_file():
        raise NgspiceError(f"{path}: no stamps written (does ngspice's `shell` work here?)")
    rows = []
    for line in path.read_text().splitlines():
        label, t = line.split()
        rows.append((label, float(t)))
    return rows


@dataclass
class Breakdown:
    """Where the time of Monte Carlo samples of one deck goes (seconds)."""
    kind: str
    samples: int
    load: float                 # start ngspice and load the library (to the first control line)
    reset: float                # setseed + reset, per sample
    analysis: float             # the op or the transient, per sample
    other: float                # the other control lines of the loop (option, let, meas, echo), per sample
    python: float               # write the deck, parse the log, per run
    sample: float               # one in-process sample, stamp to stamp
    run_wall: float             # the whole run as the runner's caller sees it
    stamp_cost: float
    split: dict = field(default_factory=dict)     # transient only: ramp / start-up / tail, per sample
    settle_us: float = math.nan                   # transient only: VREF within 0.1 mV of its end value
    dut: str = "sch"
    analysis_each: list = field(default_factory=list)   # the analysis of each sample, in seed order

    @property
    def per_process(self) -> float:
        """One process per sample: load, one sample and the Python side."""
        return self.load + self.sample + self.python

    def add_up(self) -> list[str]:
        """Problems: a part not measured (<= 0), or named parts that do not make the whole."""
        bad = [f"{n} = {v * 1e3:.2f} ms is not > 0" for n, v in
               (("load", self.load), ("reset+setseed", self.reset), ("analysis", self.analysis),
                ("python", self.python)) if not v > 0]
        named = self.reset + self.analysis
        if abs(named - self.sample) > ADD_UP_TOL * self.sample:
            bad.append(f"reset+setseed + {analysis_of(self.kind)} = {named * 1e3:.1f} ms against a sample of "
                       f"{self.sample * 1e3:.1f} ms (more than {ADD_UP_TOL:.0%} apart)")
        whole = self.load + self.samples * named + self.python
        if abs(whole - self.run_wall) > ADD_UP_TOL * self.run_wall:
            bad.append(f"load + {self.samples} x (reset+setseed + {analysis_of(self.kind)}) + python = {whole:.2f} s "
                       f"against the run's {self.run_wall:.2f} s (more than {ADD_UP_TOL:.0%} apart)")
        return bad


def _timed_run(text: str, name: str) -> tuple[object, float, float]:
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "stamp.sh").write_text(STAMP_SH)
    (WORK / f"{name}.stamps").unlink(missing_ok=True)
    t0 = time.time()
    r = run(text, name, WORK)
    return r, t0, time.time()


def measure(kind: str, seeds: list[int], dut: str = "sch", edit=None, tag: str = "bd") -> Breakdown:
    """Measure the breakdown of deck `kind` over `seeds` in one process (for the transient,
    the same process then splits the first seed's power-up).
    `edit` changes the deck text before it is stamped (a planted fault)."""
    dut_name, dut = dut, dut_file("bandgap", dut)
    text = deck(kind, seeds, dut)
    if edit:
        text = edit(text)
    name = f"{tag}_{kind}_{dut_name}".replace(":", "_")
    split = SPLIT_AT if kind == "tran" else ()
    r, t0, t1 = _timed_run(instrument(text, f"{name}.stamps", split, f"{name}.wave" if split else ""), name)
    st = _read_stamps(WORK / f"{name}.stamps")
    labels = [label for label, _ in st]
    if "done" not in labels:
        raise NgspiceError(f"{WORK / name}.stamps: the seed loop did not finish")
    i_done = labels.index("done")
    pairs = list(np.diff([t for _, t in st[:N_COST]]))
    pairs += [tb - ta for (_, ta), (label, tb) in zip(st, st[1:]) if label == "cost"]
    cost = float(np.median(pairs))
    ana = analysis_of(kind)
    parts = {"reset": 0.0, "analysis": 0.0, "other": 0.0}
    each = []
    loop = st[N_COST - 1:i_done + 1]
    for (_, ta), (label, tb) in zip(loop, loop[1:]):
        dt = tb - ta - cost
        part = "reset" if label in ("setseed", "reset") else "analysis" if label == ana else "other"
        if label not in ("done", "cost"):
            parts[part] += dt
        if label == ana:
            each.append(dt)
    n = len(seeds)
    n_stamps = len(loop) - 2                        # the loop's stamps, 'done' not counted
    after = st[-1][1] - st[i_done][1] if split else 0.0   # the split, after the loop
    b = Breakdown(kind=kind, samples=n, load=st[0][1] - t0, reset=parts["reset"] / n, analysis=parts["analysis"] / n,
                  other=parts["other"] / n, python=(t1 - t0) - r.seconds,
                  sample=(st[i_done][1] - loop[0][1] - n_stamps * cost) / n,
                  run_wall=t1 - t0 - after - (n_stamps + N_COST + 1) * cost,
                  stamp_cost=cost, dut=dut_name, analysis_each=each)
    if split:
        s2 = dict(st[i_done + 1:])
        # runs of the same sample from t = 0, stopped at each split time and at T_MC
        marks = [s2["post"]] + [s2[f"split{k}"] for k in range(len(split) + 1)]
        full = [tb - ta - cost for ta, tb in zip(marks, marks[1:])]
        b.split = {f"ramp 0-{SPLIT_AT[0] * 1e6:g} us": full[0],
                   f"start-up {SPLIT_AT[0] * 1e6:g}-{SPLIT_AT[1] * 1e6:g} us": full[1] - full[0],
                   f"settled tail {SPLIT_AT[1] * 1e6:g}-{bandgap.T_MC * 1e6:g} us": full[2] - full[1]}
        b.settle_us = settle_time(r.wrdata(f"{name}.wave"), 0.1e-3) * 1e6
    return b


def settle_time(wave: np.ndarray, tol: float) -> float:
    """Time after which VREF stays within `tol` of its value at the end of the run."""
    t, v = wave[:, 0], wave[:, 1]
    out = np.nonzero(np.abs(v - v[-1]) > tol)[0]
    return float(t[out[-1] + 1]) if len(out) else 0.0


# ---------------------------------------------------------------- Monte Carlo by operating point
def monte_carlo_op(seeds, vdd: float = SIGMA_VDD, temp: float = SIGMA_TEMP, corner: str = "mc_mm", dut="sch",
                   tag: str = "bgmcop", progress: bool = True) -> np.ndarray:
    """VREF of each seed as the DC solution (tests/cases/bandgap_mc_op.spice), in the rows of
    impar.bandgap.monte_carlo: (seed, vref, vref 'earlier'), the last equal to vref since an
    operating point has no time.  For the sigma row only: it cannot see start-up."""
    dut_path = bandgap._dut_path(dut)
    seeds = list(seeds)
    n = max(1, min(len(seeds), nproc()))
    size = math.ceil(len(seeds) / n)
    blocks = [seeds[i:i + size] for i in range(0, len(seeds), size)]
    decks = []
    for b in blocks:
        name = f"{tag}_{corner}_{temp:g}_{vdd:g}_{b[0]}_{b[-1]}".replace("-", "m").replace(".", "p")
        decks.append((fill(MC_OP_DECK, corner=corner, dut=dut_path, temp=temp, vdd=vdd, seed0=b[0], seed1=b[-1]),
                      name))
    results = run_many(decks, BUILD / "sim" / tag, label=f"MC op {vdd:g}V {temp:g}C", progress=progress)
    rows = [(rec["seed"], rec["vref"], rec["vref"]) for r in results for rec in r.records if "seed" in rec]
    data = np.array(sorted(rows))
    if len(data) != len(seeds):
        raise NgspiceError(f"Monte Carlo by op: {len(data)} of {len(seeds)} samples reported")
    return data


def _nominal() -> float:
    from .flow import vref_nominal

    return vref_nominal()


def sigma_pct(data: np.ndarray, nominal: float) -> tuple[float, np.ndarray]:
    """The sigma row as impar.flow.mc_figures computes it: samples that started at all
    (within 50 % of nominal, settled), 1-sigma over mean in %; and the started mask."""
    ok = bandgap.sample_passes(data, nominal, window=0.5)
    v = data[ok, 1]
    return (float(np.std(v, ddof=1) / np.mean(v) * 100) if len(v) > 2 else math.inf), ok


# ---------------------------------------------------------------- equivalence on the same seeds
@dataclass
class Proof:
    """A fast way to the sigma row against the transient, on the same seeds."""
    name: str
    seeds: list
    ref: np.ndarray             # rows of the transient (impar.bandgap.monte_carlo)
    fast: np.ndarray            # rows of the candidate
    sigma_ref: float
    sigma_fast: float
    t_ref: float                # wall time of each (s), same cores
    t_fast: float
    cpu_ref: float = math.nan   # CPU time of each (s, ngspice processes): steadier on a shared machine
    cpu_fast: float = math.nan
    problems: list = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.problems

    @property
    def max_dv(self) -> float:
        return float(np.max(np.abs(self.fast[:, 1] - self.ref[:, 1])))


def _child_cpu() -> float:
    """CPU seconds (user + system) of the finished child processes (ngspice) so far."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def prove_equal(candidate, name: str, seeds=PROOF_SEEDS, dut="sch", nominal: float | None = None,
                ref: tuple[np.ndarray, float] | None = None, tag: str = "proof") -> Proof:
    """Run the sigma row's transient (or take `ref` = (rows, seconds) from an earlier call)
    and `candidate(seeds, dut, tag)` on the same seeds; the candidate is equivalent when
    every seed started in both or in neither, every VREF agrees within VREF_TOL and the
    sigmas within SIGMA_TOL (relative)."""
    from .flow import vref_nominal

    nominal = vref_nominal() if nominal is None else nominal
    seeds = list(seeds)
    if ref is None:
        t0, c0 = time.time(), _child_cpu()
        rows = bandgap.monte_carlo(seeds, vdd=SIGMA_VDD, temp=SIGMA_TEMP, dut=dut, tag=f"{tag}_ref", progress=False)
        ref = (rows, time.time() - t0, _child_cpu() - c0)
    t0, c0 = time.time(), _child_cpu()
    fast = candidate(seeds, dut, f"{tag}_{name}")
    t_fast, cpu_fast = time.time() - t0, _child_cpu() - c0
    s_ref, ok_ref = sigma_pct(ref[0], nominal)
    s_fast, ok_fast = sigma_pct(fast, nominal)
    p = Proof(name, seeds, ref[0], fast, s_ref, s_fast, ref[1], t_fast, ref[2] if len(ref) > 2 else math.nan,
              cpu_fast)
    if list(fast[:, 0]) != list(ref[0][:, 0]):
        p.problems.append(f"{name}: not the same seeds as the transient")
        return p
    if (ok_ref != ok_fast).any():
        p.problems.append(f"{name}: started/settled differs on seeds {[int(x) for x in fast[ok_ref != ok_fast, 0]]}")
    if p.max_dv > VREF_TOL:
        worst = int(fast[np.argmax(np.abs(fast[:, 1] - ref[0][:, 1])), 0])
        p.problems.append(f"{name}: max |dVREF| {p.max_dv * 1e3:.3f} mV (seed {worst}) > {VREF_TOL * 1e3:g} mV")
    if not abs(s_fast - s_ref) <= SIGMA_TOL * abs(s_ref):
        p.problems.append(f"{name}: sigma {s_fast:.4f} % against {s_ref:.4f} % (more than {SIGMA_TOL:.0%} apart)")
    return p


def op_candidate(seeds, dut, tag, temp: float = SIGMA_TEMP):
    return monte_carlo_op(seeds, vdd=SIGMA_VDD, temp=temp, dut=dut, tag=tag, progress=False)


def short_candidate(t_stop: float):
    """The sigma row's transient stopped at t_stop instead of T_MC."""
    def run_short(seeds, dut, tag):
        return bandgap.monte_carlo(seeds, vdd=SIGMA_VDD, temp=SIGMA_TEMP, dut=dut, tag=tag, t_stop=t_stop,
                                   progress=False)
    return run_short


# ---------------------------------------------------------------- the yield row keeps its transient
YIELD_STEPS = (0.5, 1.0, 2.5)       # TMAX factors tried at the yield condition (1 = today's TMAX)


def yield_steps(seeds=PROOF_SEEDS, steps=YIELD_STEPS, dut="sch") -> list[dict]:
    """The yield row's transient (VDD 2.5 V, -40 C) at each TMAX factor on the same seeds:
    yield, VREF and pass/fail against the smallest step, wall time."""
    from .flow import YIELD_TEMP, YIELD_VDD, vref_nominal

    out = []
    for st in steps:
        t0 = time.time()
        d = bandgap.monte_carlo(seeds, vdd=YIELD_VDD, temp=YIELD_TEMP, dut=dut, tag=f"ysteps_{st:g}".replace(".", "p"),
                                progress=False, step=st)
        out.append({"tmax": bandgap.TMAX["mc"] * st, "data": d, "seconds": time.time() - t0,
                    "passes": bandgap.sample_passes(d, vref_nominal())})
    fine = out[0]
    for o in out:
        o["yield"] = float(o["passes"].mean() * 100)
        o["max_dv"] = float(np.max(np.abs(o["data"][:, 1] - fine["data"][:, 1])))
        o["flips"] = int((o["passes"] != fine["passes"]).sum())
    return out


def yield_note(rows: list[dict], seeds=PROOF_SEEDS) -> list[str]:
    from .flow import YIELD_TEMP, YIELD_VDD

    lines = ["## The yield row keeps the power-up transient as it is", "",
             f"The yield row (VDD {YIELD_VDD} V, {YIELD_TEMP} C) is about start-up, so it keeps "
             f"`tests/cases/bandgap_mc.spice`. Its TMAX, tried on seeds {seeds[0]}-{seeds[-1]}, "
             "each against the smallest step:", "",
             "| TMAX | yield | max abs dVREF | samples whose pass/fail changed | wall time |", "|---|---|---|---|---|"]
    for o in rows:
        lines.append(f"| {o['tmax'] * 1e6:g} us | {o['yield']:.1f} % | {o['max_dv'] * 1e3:.3f} mV | {o['flips']} | "
                     f"{o['seconds']:.1f} s |")
    now = next(o for o in rows if o["tmax"] == bandgap.TMAX["mc"])
    wider = [o for o in rows if o["tmax"] > bandgap.TMAX["mc"]]
    converged = now["max_dv"] < 0.1e-3 and now["flips"] == 0
    lines += ["", f"Today's TMAX ({bandgap.TMAX['mc'] * 1e6:g} us) "
              + (f"is converged: against its half it moves VREF by {now['max_dv'] * 1e3:.3f} mV (bound 0.1 mV) and "
                 "changes no verdict. " if converged else
                 f"is NOT converged here: {now['max_dv'] * 1e3:.3f} mV and {now['flips']} verdicts against its half. ")
              + "".join(f"At {o['tmax'] * 1e6:g} us the yield moves to {o['yield']:.1f} % ({o['flips']} verdicts change, "
                        f"VREF by up to {o['max_dv'] * 1e3:.2f} mV): the settling check (VREF moved < 0.1 % over the "
                        f"last {bandgap.T_MC_EARLY * 1e6:g} us) sees the larger step's error. " for o in wider
                        if o["flips"] or o["max_dv"] >= 0.1e-3)
              + f"TSTOP stays at {bandgap.T_MC * 1e6:g} us: it is the start-up limit (spec/bandgap.csv, tstart_us); "
              "a shorter run would fail a sample that starts late but within the limit, a different figure even "
              "where these seeds happen to give the same yield."]
    return lines


# ---------------------------------------------------------------- report
KINDS = {"op": f"`{DECK}` (.op, tt_mm)",
         "mcop": f"`{MC_OP_DECK}` (.op, mc_mm)",
         "tran": f"`{MC_DECK}` (power-up transient, mc_mm)"}


def breakdown_table(bds: list[Breakdown]) -> list[str]:
    head = "| part | " + " | ".join(KINDS[b.kind] + ("" if b.dut == "sch" else f", {b.dut} DUT") for b in bds) + " |"
    rows = [head, "|---" * (len(bds) + 1) + "|"]

    def row(name, vals):
        rows.append(f"| {name} | " + " | ".join(vals) + " |")

    ms = lambda x: f"{x * 1e3:.1f} ms"    # noqa: E731
    row("start ngspice, load the library (per process)", [f"{b.load:.2f} s" for b in bds])
    row("`setseed` + `reset` (per sample)", [ms(b.reset) for b in bds])
    row("the analysis (per sample)", [f"{ms(b.analysis)} ({analysis_of(b.kind)})" for b in bds])
    for k in range(3):
        row(f"&nbsp;&nbsp;{['', '', ''][k]}" + ["of which the ramp", "start-up", "settled tail"][k],
            [(ms(list(b.split.values())[k]) + f" ({list(b.split)[k]})") if b.split else "" for b in bds])
    row("other loop lines: option, let, meas, echo (per sample)", [ms(b.other) for b in bds])
    row("Python: write the deck, parse the log (per run)", [ms(b.python) for b in bds])
    row("**one sample in the loop** (stamp to stamp)", [f"**{ms(b.sample)}**" for b in bds])
    row("**one sample, one process per sample** (load + sample + Python)", [f"**{b.per_process:.2f} s**" for b in bds])
    row("one process per sample against the loop, many samples", [f"{b.per_process / b.sample:.1f} x" for b in bds])
    row("named parts against the whole", [("add up" if not b.add_up() else "; ".join(b.add_up())) for b in bds])
    return rows


def write_doc(bds, rates, proofs, yield_note, path: Path = DOC, cores: str = "") -> Path:
    lines = [
        "# Runner benchmark: where a Monte Carlo sample's time goes (issue 10, part 4)",
        "",
        f"Written by `python -m impar bench-runner` (`make bench-runner`, module `src/impar/benchrunner.py`), "
        f"{time.strftime('%Y-%m-%d %H:%M', time.gmtime())} UTC, {nproc()} cores{cores}, ngspice in batch, one "
        "OpenMP thread per process. Other people's jobs share the machine: times move by 10-30 % from run to run.",
        "",
        "## Where the time goes",
        "",
        "Measured by wall-clock stamps: a copy of each deck calls `shell sh stamp.sh` (appends `date`) after "
        "every control line of its seed loop; a part is the time between two stamps less the cost of one stamp "
        f"(about {np.mean([b.stamp_cost for b in bds]) * 1e3:.1f} ms, the median of stamps in a row at the start "
        "of each run and at the end of each pass of the loop; a part within a few ms of zero, even negative, is "
        "zero within that resolution). "
        "Library load runs from the call of the runner to the first control line. The transient's stretches are "
        "measured after the loop in the same process: seed 1 drawn again and run three times from t = 0, stopped "
        "at the end of the ramp, 20 us later and at T_MC; a stretch costs the difference of two runs. "
        f"Conditions: bandgap schematic (sch; rtc: its resistors as plain R with "
        f"the intended tempco, the `rtc` DUT of the flow), 27 C, 3.3 V, seeds 1-{bds[0].samples}.",
        "",
        *breakdown_table(bds),
        "",
    ]
    tr = next((b for b in bds if b.kind == "tran"), None)
    if tr:
        lines += [f"The transient's sample (seed 1) settled to within 0.1 mV of its end value at {tr.settle_us:.1f} us; "
                  f"the run goes on to {bandgap.T_MC * 1e6:g} us (the start-up limit) at TMAX = "
                  f"{bandgap.TMAX['mc'] * 1e6:g} us, so the settled tail is "
                  f"{list(tr.split.values())[2] / max(tr.analysis, 1e-9):.0%} of the transient.", ""]
    rtc = next((b for b in bds if b.kind == "tran" and b.dut == "rtc"), None)
    if tr and rtc:
        lines += [f"The same transient costs {rtc.analysis * 1e3:.0f} ms on rtc against {tr.analysis * 1e3:.0f} ms on "
                  "sch: the two netlists differ only in the resistors (rtc writes each res_xhigh_po instance as a "
                  "plain R), so evaluating the res_xhigh_po model (a subcircuit whose body depends on node voltages) "
                  f"takes about {1 - rtc.analysis / tr.analysis:.0%} of the sch transient. It is the signed-off "
                  "device and stays; the figure is noted for whoever sizes the CI budget.", ""]
    lines += ["## Samples per second", "",
              "Whole runs of the untouched decks, one ngspice process at a time: the loop's rate includes its one library "
              "load, so with few samples its ratio stays below the many-sample ratio of the table above.", "",
              "| deck | in-process loop | one process per sample | ratio |", "|---|---|---|---|"]
    for kind, (n, loop, single) in rates.items():
        lines.append(f"| {KINDS[kind]}, {n} samples | {loop:.2f} /s | {single:.3f} /s | {loop / single:.1f} x |")
    lines += ["", "## The sigma row by operating point: proof on the same seeds", "",
              f"The sigma row (mc_sigma_pct, mc_mm, {SIGMA_TEMP} C, {SIGMA_VDD} V) reads VREF at the end of the "
              "power-up transient of `tests/cases/bandgap_mc.spice`. `tests/cases/bandgap_mc_op.spice` samples the "
              "same circuit, supply and seeds by `.op`. Equivalent when every seed started in both or in neither, "
              f"max |dVREF| <= {VREF_TOL * 1e3:g} mV (absolute: 2 % of 1.2 V would be 24 mV) and the sigmas agree "
              f"within {SIGMA_TOL:.0%}. VREF is compared at the decks' print resolution (6 digits, 10 uV). "
              "Times: wall on the same cores, and the CPU time of the ngspice processes (steadier while others "
              "load the machine); each a fresh run, library loads included.", "",
              "| DUT | candidate | seeds | max abs dVREF | sigma, transient | sigma, candidate | wall, transient -> "
              "candidate | CPU, transient -> candidate | speed-up (CPU) | verdict |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for dut, p in proofs:
        lines.append(f"| {dut} | {p.name} | {p.seeds[0]}-{p.seeds[-1]} | {p.max_dv * 1e3:.3f} mV | {p.sigma_ref:.4f} % | "
                     f"{p.sigma_fast:.4f} % | {p.t_ref:.1f} -> {p.t_fast:.1f} s | {p.cpu_ref:.1f} -> {p.cpu_fast:.1f} s "
                     f"| {p.cpu_ref / p.cpu_fast:.1f} x | " + ("equal" if p.ok else "; ".join(p.problems)) + " |")
    ops = [(dut, p) for dut, p in proofs if p.name == "op"]
    saved = sum(p.t_ref - p.t_fast for _, p in ops)
    saved_cpu = sum(p.cpu_ref - p.cpu_fast for _, p in ops)
    lines += ["", "## What to switch", "",
              "In `impar.flow.mc_figures`, the sigma branch only:", "",
              "    data = bandgap.monte_carlo(seeds, vdd=3.3, temp=27, dut=dut, tag=tag, progress=progress)",
              "    ->  data = benchrunner.monte_carlo_op(seeds, vdd=3.3, temp=27, dut=dut, tag=tag, progress=progress)",
              "",
              "(deck `tests/cases/bandgap_mc_op.spice`; the rows keep their shape, so `sample_passes` and the sigma "
              "lines stay). The yield branch keeps `bandgap.monte_carlo` and `tests/cases/bandgap_mc.spice`. "
              "Measured saving of the sigma rows above (transient minus op, wall time on these cores, CPU time in "
              "brackets): " + ", ".join(f"{dut} {p.t_ref - p.t_fast:.1f} s ({p.cpu_ref - p.cpu_fast:.1f} s)"
                                        for dut, p in ops)
              + f"; {saved:.0f} s wall ({saved_cpu:.0f} s CPU) in all. "
              "`make test` runs the sigma row for sch and rtc (40 seeds, session fixtures), ext (20 seeds, not "
              "measured here: it needs the extraction) and the fault above, once each.",
              "",
              "Limit: an operating point cannot see start-up. A sample that never starts at 3.3 V, 27 C drops out of "
              "the transient's sigma but could give a started DC solution; on the seeds above "
              + (f"every sample started in both" if all(sigma_pct(p.ref, _nominal())[1].all() and
                                                        sigma_pct(p.fast, _nominal())[1].all() for _, p in ops)
                 else "some sample did not start (see the table)")
              + ", and `tests/test_benchrunner.py` keeps the two equal on 8 seeds. The op rows are the transient's "
              "rows in shape: (seed, VREF, VREF) with the 'earlier' VREF equal to VREF, since a DC solution has no "
              "time; a port of `monte_carlo_op` into `impar.bandgap` beside `monte_carlo` would keep the MC in one "
              "place."]
    lines += ["", *yield_note, ""]
    path.write_text("\n".join(lines))
    return path


def main(samples: int = 16, doc: bool = True) -> bool:
    seeds = list(range(1, samples + 1))
    loop = samples_per_second(seeds, True)
    single = samples_per_second(seeds, False)
    print(f"in-process loop : {loop:6.2f} samples/s ({samples} samples, one library load)")
    print(f"process/sample  : {single:6.2f} samples/s ({samples} processes)")
    print(f"ratio           : {loop / single:6.1f} x")
    rates = {"op": (samples, loop, single)}
    n_tran = max(2, samples // 4)        # the transient decks: a process costs 8-10 s a sample
    for kind in ("mcop", "tran"):
        s = list(range(1, n_tran + 1))
        lp, sg = samples_per_second(s, True, kind), samples_per_second(s, False, kind)
        rates[kind] = (n_tran, lp, sg)
        print(f"{kind:4s} loop/process: {lp:6.2f} / {sg:6.3f} samples/s ({n_tran} samples): {lp / sg:6.1f} x")
    # (until bandgap v2 a fourth column ran the rtc DUT: the res_xhigh_po model took about 93 % of
    # the transient; v2's res_high_po is a plain R model, and the bandgap has no rtc variant)
    bds = [measure(k, [1, 2, 3], dut=d) for k, d in (("op", "sch"), ("mcop", "sch"), ("tran", "sch"))]
    print()
    print("\n".join(breakdown_table(bds)))
    proofs = []
    # the DUTs whose sigma row `make test` runs through impar.flow.mc_figures (ext needs Magic's
    # extraction and is left out here), with the sigma row's planted fault at its test's 10 seeds
    short = bandgap.T_MC * 0.5
    for dut, seeds in (("sch", PROOF_SEEDS), ("fault:pair_small", range(1, 11))):
        ref = None
        cands = [("op", op_candidate)] + ([(f"tran to {short * 1e6:g} us", short_candidate(short))]
                                          if dut == "sch" else [])
        for name, cand in cands:
            p = prove_equal(cand, name, seeds=seeds, dut=dut, ref=ref, tag=f"proof_{dut.replace(':', '_')}")
            ref = (p.ref, p.t_ref, p.cpu_ref)
            proofs.append((dut, p))
            print(f"{dut} {name}: max|dVREF| {p.max_dv * 1e3:.3f} mV, sigma {p.sigma_ref:.4f} -> {p.sigma_fast:.4f} %, "
                  f"wall {p.t_ref:.1f} -> {p.t_fast:.1f} s, CPU {p.cpu_ref:.1f} -> {p.cpu_fast:.1f} s: " + ("equal" if p.ok else "; ".join(p.problems)))
    ysteps = yield_steps()
    for o in ysteps:
        print(f"yield row TMAX {o['tmax'] * 1e6:g} us: yield {o['yield']:.1f} %, max|dVREF| {o['max_dv'] * 1e3:.3f} mV, "
              f"{o['flips']} verdicts changed, {o['seconds']:.1f} s")
    ok = loop > single and all(not b.add_up() for b in bds) and all(p.ok for _, p in proofs if p.name == "op")
    if doc:
        print(f"wrote {write_doc(bds, rates, proofs, yield_note(ysteps)).relative_to(ROOT)}")
    return ok
