"""Bandgap characterisation: runs the benches of tests/cases/bandgap_*.spice and
turns their waveforms into the figures of spec/bandgap.csv.

Conditions are (process corner, temperature).  Each bench runs once per
condition, one ngspice process each, in parallel; temperatures, supplies and
Monte Carlo seeds loop inside ngspice.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .ngspice import BUILD, NgspiceError, fill, nodeset_from_raw, nproc, run_many
from .netlist import dut_file

CI_CONDITIONS = [("tt", 27), ("ss", 125), ("ff", -40)]
FULL_CONDITIONS = CI_CONDITIONS + [(p, t) for p in ("tt", "ss", "ff", "sf", "fs", "hl", "lh")
                                   for t in (-40, 27, 125) if (p, t) not in CI_CONDITIONS]
VDDS = (2.5, 3.3, 5.5)
T_RISE = 10e-6          # supply ramp of the start-up bench and of every MC sample
T_STOP = 150e-6         # start-up window simulated
T_MC = 100e-6           # MC samples are read at the start-up limit
DC_CHECK_V = 2e-3       # slow-ramp supply sweep must agree with the start-up transient
T_SWEEP_START = 1.6e-3  # the supply bench's rising ramp (1.8 -> 5.5 V) starts here
# Largest time step (ngspice TMAX) of each transient bench.  A transient figure depends
# on the step until it has converged: tests/test_bench_audit.py runs the benches at half
# these steps and holds every figure within 2 % (2 mV); docs/bench-audit-bandgap.md.
TMAX = {"temp": 0.2e-6, "supply": 2e-6, "settle": 0.2e-6, "start": 0.1e-6, "slow": 1e-6, "mc": 0.2e-6}
T_MC_EARLY = 4e-6       # an MC sample has settled when VREF moved < 0.1 % over the last 4 us
# 10-C steps and the 125-C end point: the box TC needs the extremes, the curve is smooth
TEMPS = " ".join(str(t) for t in list(range(-40, 121, 10)) + [125])


START_WINDOW = 0.2      # VREF within +-20 % of the nominal is a started reference, even a poorly
                        # regulated one; 0 V, VDD or a half-started state is not
SETTLE_V = 1e-3         # a TC-sweep point has settled when VREF moved < 1 mV from 50 to 59 us
DUT_PINS = ("VDD", "VSS", "VREF")   # pin order every bandgap bench instantiates (XDUT vdd 0 vref bandgap)


def label(corner: str, temp: float) -> str:
    return f"{corner} {temp:g}C"


def started(v: float, nominal: float | None) -> bool:
    """A started (running) reference: VREF near the nominal.  No nominal: no check."""
    if nominal is None:
        return True
    return bool(math.isfinite(v) and abs(v - nominal) <= START_WINDOW * abs(nominal))


def _dut_path(dut) -> Path:
    # a Path is a netlist given as is (e.g. a wrapped foreign netlist); a string is a variant
    return dut if isinstance(dut, Path) else dut_file("bandgap", dut)


@dataclass
class Condition:
    corner: str
    temp: float
    temp_curves: dict = field(default_factory=dict)   # vdd -> (T, vref at 59 us)
    temp_early: dict = field(default_factory=dict)    # vdd -> vref at 50 us (same T)
    temp_idd: dict = field(default_factory=dict)      # vdd -> supply current at 59 us
    supply: tuple | None = None                       # (vdd, vref, idd)
    psrr: dict = field(default_factory=dict)          # vdd -> (f, dB)
    psrr_1k: dict = field(default_factory=dict)       # vdd -> dB (positive)
    start: dict = field(default_factory=dict)         # vdd -> (t, vref)
    slow_start: dict = field(default_factory=dict)    # vdd -> (t, vref)
    dc_ok: bool = True
    vtran: float = math.nan       # VREF after the 10-us start-up at 3.3 V
    errors: dict = field(default_factory=dict)        # what could not be measured -> why

    @property
    def label(self) -> str:
        return label(self.corner, self.temp)

    @property
    def settled(self) -> bool:
        return all(self.settled_at(v) for v in self.temp_curves)

    def settled_at(self, vdd: float) -> bool:
        return bool(np.all(np.abs(self.temp_curves[vdd][1] - self.temp_early[vdd]) < SETTLE_V))

    def vref_at(self, vdd: float) -> float:
        v, vref, _ = self.supply
        if not v.min() - 1e-9 <= vdd <= v.max() + 1e-9:
            raise NgspiceError(f"VREF asked at {vdd} V outside the supply sweep")
        return float(np.interp(vdd, v, vref))

    def iq_ua(self, vdd: float = 5.5) -> float:
        v, _, idd = self.supply
        return float(-np.interp(vdd, v, idd) * 1e6)

    def tc_ppm(self, vdd: float) -> float:
        t, v = self.temp_curves[vdd]
        return float((v.max() - v.min()) / np.interp(27, t, v) / (t.max() - t.min()) * 1e6)

    def line_mv_per_v(self) -> float:
        return abs(self.vref_at(5.5) - self.vref_at(2.5)) / 3.0 * 1e3

    def vdd_min(self) -> float:
        """Lowest supply from which VREF stays within 1 % of its 3.3-V value up to 5.5 V;
        infinite when even 5.5 V is outside that band (no such supply)."""
        v, vref, _ = self.supply
        ref = self.vref_at(3.3)
        ok = np.abs(vref - ref) <= 0.01 * abs(ref)
        inside = v <= 5.5 + 1e-9
        bad = np.where(~ok & inside)[0]
        if not len(bad):
            return float(v[0])
        if bad[-1] + 1 >= len(v) or not inside[bad[-1] + 1]:
            return math.inf
        return float(v[bad[-1] + 1])

    def start_time(self, vdd: float, curves=None, nominal: float | None = None) -> tuple[float, str | None]:
        """(time from the ramp's start after which VREF stays within 1 % of its settled
        value, why not).  Settled value: the slow supply sweep's at this supply (the DC
        state), or the run's own end when there is no trusted sweep.  A run that ends
        outside the started window never started: infinite, not the time it took to
        settle somewhere else (a circuit stuck at 0 V would otherwise 'settle' at once)."""
        t, v = (curves or self.start)[vdd]
        end = float(v[-1])
        if not started(end, nominal):
            return math.inf, f"no start-up: VREF {end:.4g} V at {t[-1] * 1e6:.0f} us"
        final = self.vref_at(vdd) if self.supply is not None and self.dc_ok else end
        if not started(final, nominal):
            return math.inf, f"settled VREF at this supply {final:.4g} V is not a started state"
        out = np.abs(v - final) > 0.01 * abs(final)
        if out[-1]:
            return math.inf, (f"VREF {end:.4g} V at {t[-1] * 1e6:.0f} us, not within 1 % of its settled "
                              f"{final:.4g} V")
        if not out.any():
            return 0.0, None
        last = np.where(out)[0][-1]
        return float(t[last + 1] * 1e6), None

    def tstart_us(self, vdd: float, curves=None, nominal: float | None = None) -> float:
        return self.start_time(vdd, curves, nominal)[0]


BENCHES = ("temp", "supply", "ac", "start", "slow")


def _first_line(msg: str) -> str:
    # an ngspice error names the deck by its full path: keep the file name and the cause
    return msg.replace(str(BUILD) + "/", "").strip()


def characterise(conditions=CI_CONDITIONS, dut="sch", tag: str = "bg",
                 benches=BENCHES, step: float = 1.0, temp_vdds=VDDS, temps: str = TEMPS) -> list[Condition]:
    """Run the benches (temperature, supply, PSRR, start-up, slow start-up) at each condition.

    `dut` is a variant of this project's netlist (netlist.dut_file) or a Path to a
    netlist defining `bandgap VDD VSS VREF`.  A subset of benches gives the rows they
    measure; the others stay NOT MEASURED.  `step` scales every TMAX (0.5: the halving
    check).  A bench that fails is recorded in Condition.errors with its reason and the
    others are still read: one bad deck never blanks an unrelated figure."""
    slow_ramp = "slow" in benches
    dut_path = _dut_path(dut)
    work = BUILD / "sim" / tag
    tm = {k: f"{v * step:g}" for k, v in TMAX.items()}
    jobs, keys = [], []
    tvdds = " ".join(f"{v:g}" for v in temp_vdds)
    for corner, temp in conditions:
        name = f"{tag}_{corner}_{temp:g}".replace("-", "m")
        common = dict(corner=corner, dut=dut_path, temp=temp, tag=name)
        if "temp" in benches:
            jobs.append((fill("bandgap_temp.spice", **common, vdds=tvdds, temps=temps, tmax=tm["temp"]),
                         name + "_temp"))
        # always: the DC reference
        jobs.append((fill("bandgap_supply.spice", **common, tmax=tm["supply"], tmax_start=tm["start"]),
                     name + "_supply"))
        if "ac" in benches:
            jobs.append((fill("bandgap_settle.spice", **common, vdds="2.5 5.5", tmax=tm["settle"]),
                         name + "_settle"))
        if "start" in benches:
            jobs.append((fill("bandgap_start.spice", **common, vdds="2.5 5.5", tmax=tm["start"],
                              trise=f"{T_RISE:g}", tstop=f"{T_STOP:g}", tstep="0.1u"), name + "_start"))
        if slow_ramp:
            jobs.append((fill("bandgap_start.spice", **{**common, "tag": name + "_slow"}, vdds="2.5 5.5",
                              tmax=tm["slow"], trise="1m", tstop="1.1m", tstep="1u"), name + "_slow"))
        keys.append((corner, temp, name))
    results = run_many(jobs, work, label="bandgap", keep_going=True)
    by_name = {r.deck.stem: r for r in results}
    out = []
    for corner, temp, name in keys:
        c = Condition(corner, temp)
        _read_supply(c, by_name[name + "_supply"], name)
        if "temp" in benches:
            _read_temp(c, by_name[name + "_temp"], temp_vdds, len(temps.split()))
        for v in (2.5, 5.5):
            if "start" in benches:
                _read_start(c, c.start, f"start {v:g}", by_name[name + "_start"], f"{name}_start_{v:g}", v,
                            T_STOP)
            if slow_ramp:
                _read_start(c, c.slow_start, f"slow {v:g}", by_name[name + "_slow"], f"{name}_slow_start_{v:g}",
                            v, 1.1e-3)
        out.append(c)
    if "ac" in benches:
        _psrr(out, keys, by_name, dut_path, work)
    return out


def _fresh(res, file: str) -> bool:
    """The file was written by this run of the deck, not left by an earlier one (a failed
    deck leaves the old file in place)."""
    p = res.deck.with_name(file)
    return p.is_file() and res.deck.is_file() and p.stat().st_mtime >= res.deck.stat().st_mtime


def _read_supply(c: Condition, sup, name: str) -> None:
    if sup.error:
        c.errors["supply"] = f"supply sweep failed ({_first_line(sup.error)})"
        c.dc_ok = False
        return
    try:
        d = sup.wrdata(f"{name}_supply")
        rising = d[:, 0] >= T_SWEEP_START
        c.supply = (d[rising, 1], d[rising, 3], d[rising, 5])
        c.vtran = sup.one("vtran")
    except NgspiceError as e:
        c.errors["supply"] = f"supply sweep unreadable ({_first_line(str(e))})"
        c.supply, c.dc_ok = None, False
        return
    c.dc_ok = abs(c.vtran - c.vref_at(3.3)) <= DC_CHECK_V
    if not c.dc_ok:
        c.errors["supply"] = (f"supply sweep disagrees with the start-up transient at 3.3 V "
                              f"({c.vref_at(3.3):.4g} against {c.vtran:.4g} V)")


def _read_temp(c: Condition, tr, vdds, want: int) -> None:
    for v in vdds:
        rows = [(r["temp"], r["vref"], r["vref_early"], r["idd"]) for r in tr.records
                if r.get("vdd") == v and all(isinstance(r.get(k), float) for k in ("vref", "vref_early", "idd"))]
        if not rows or len(rows) < want:
            why = _first_line(tr.error) if tr.error else "no record"
            c.errors[f"temp {v:g}"] = f"temperature sweep: {len(rows)} of {want} points ({why})"
            continue
        t, vr, early, idd = np.array(rows).T
        c.temp_curves[v], c.temp_early[v], c.temp_idd[v] = (t, vr), early, idd


def _read_start(c: Condition, into: dict, key: str, res, file: str, v: float, t_stop: float) -> None:
    if not _fresh(res, file):
        c.errors[key] = _first_line(res.error or f"{res.deck.name}: {file} not written")
        return
    try:
        d = res.wrdata(file)
    except NgspiceError as e:
        c.errors[key] = _first_line(res.error or str(e))
        return
    if d[-1, 0] < 0.999 * t_stop:
        # the transient stopped early (e.g. time step too small): no start-up figure
        c.errors[key] = f"transient stopped at {d[-1, 0] * 1e6:.3g} us ({_first_line(res.error or 'no error text')})"
        return
    into[v] = (d[:, 0], d[:, 1])


def _psrr(conds, keys, by_name, dut_path, work) -> None:
    """Second phase: PSRR from the settled states of the first.  The AC analysis
    linearises about its own DC solution, which must be the settled one."""
    ac_jobs, where = [], []
    for c, (corner, temp, name) in zip(conds, keys):
        settle = by_name[name + "_settle"]
        for v in (2.5, 5.5):
            try:
                if not _fresh(settle, f"{name}_settle_{v:g}"):
                    raise NgspiceError(f"{settle.deck.name}: settled state at {v:g} V not written")
                ns = nodeset_from_raw(work / f"{name}_settle_{v:g}", work / f"{name}_nodeset_{v:g}.inc")
            except NgspiceError as e:
                c.errors[f"ac {v:g}"] = f"no settled state for PSRR ({_first_line(settle.error or str(e))})"
                continue
            ac_jobs.append((fill("bandgap_ac.spice", corner=corner, dut=dut_path, temp=temp, vdd=f"{v:g}",
                                 tag=name, nodeset=ns), f"{name}_ac_{v:g}"))
            where.append((c, name, v))
    for (c, name, v), ac in zip(where, run_many(ac_jobs, work, label="bandgap PSRR", keep_going=True)):
        key = f"ac {v:g}"
        vop = [r["vref_op"] for r in ac.records if "vref_op" in r]
        db = [r["psrr_1k_db"] for r in ac.records if "psrr_1k_db" in r]
        if ac.error or not vop or not db:
            c.errors[key] = _first_line(ac.error or f"{ac.deck.name}: no PSRR record")
            continue
        settled = c.vref_at(v) if c.supply is not None and c.dc_ok else None
        if settled is not None and abs(vop[0] - settled) > DC_CHECK_V:
            c.errors[key] = (f"operating point VREF {vop[0]:.4f} V is not the settled {settled:.4f} V "
                             "(false DC solution)")
            continue
        c.psrr_1k[v] = -db[0]
        d = ac.wrdata(f"{name}_psrr_{v:g}")
        c.psrr[v] = (d[:, 0], d[:, 1])


def own_nominal(conds: list[Condition]) -> tuple[float, str | None]:
    """A netlist's own nominal: its settled VREF at tt 27 C, 3.3 V (else the first
    condition's), from the slow supply sweep.  NaN with the reason when there is none."""
    c = next((c for c in conds if (c.corner, c.temp) == ("tt", 27)), conds[0])
    if c.supply is None:
        return math.nan, f"no nominal: {c.errors.get('supply', 'no supply sweep')} at {c.label}"
    v = c.vref_at(3.3)
    if not 0.1 * 3.3 <= v <= 0.9 * 3.3:
        return math.nan, f"no nominal: VREF at {c.label} 3.3 V is {v:.4g} V (not a running reference)"
    return v, None


def figures(conds: list[Condition], nominal: float) -> dict[str, list[tuple[str, float]]]:
    """Spec figures per condition: key -> [(label, value), ...].

    A figure that cannot be measured is reported (NaN, or inf for a start-up that never
    happens) with its reason in the label, so its row fails and says why; it never takes
    an unrelated figure with it."""
    f: dict[str, list] = {}

    def add(key, lab, value):
        f.setdefault(key, []).append((lab, value))

    for c in conds:
        sweep_keys = ("vref_v", "vref_5v5_v", "vdd_min_v", "iq_ua", "line_mv_per_v")
        if c.supply is None or not c.dc_ok:
            why = c.errors.get("supply", "no supply sweep")
            for key in sweep_keys:
                add(key, f"{c.label}: {why}", math.nan)
            if math.isfinite(c.vtran):
                # the slow supply sweep and the start-up disagree: no single settled state.
                # Report what the start-up reached, which is a measurement, not a guess.
                add("vref_v", f"{c.label} 3.3V start-up (sweep disagrees)", c.vtran)
        else:
            for v in VDDS:
                add("vref_v", f"{c.label} {v:g}V", c.vref_at(v))
            if (c.corner, c.temp) == ("tt", 27):
                add("vref_nom_v", f"{c.label} 3.3V", c.vref_at(3.3))
            add("vref_5v5_v", f"{c.label} 5.5V", c.vref_at(5.5))
            ref = c.vref_at(3.3)
            if not started(ref, nominal):
                add("vdd_min_v", f"{c.label}: VREF at 3.3 V is {ref:.4g} V, not a started state", math.nan)
            else:
                vmin = c.vdd_min()
                top = (c.vref_at(5.5) - ref) / ref * 100
                add("vdd_min_v", c.label if math.isfinite(vmin) else
                    f"{c.label}: VREF at 5.5 V is {top:+.2f} % from its 3.3-V value", vmin)
            add("iq_ua", f"{c.label} 5.5V", c.iq_ua(5.5))
            low = [f"{v:g} V: {c.vref_at(v):.4g} V" for v in (2.5, 5.5) if not started(c.vref_at(v), nominal)]
            add("line_mv_per_v", c.label + (f" (not started at {', '.join(low)})" if low else ""),
                c.line_mv_per_v())
        for v in sorted(set(c.temp_curves) | {float(k.split()[1]) for k in c.errors if k.startswith("temp ")}):
            if v not in c.temp_curves:
                add("tc_ppm", f"{c.corner} {v:g}V: {c.errors[f'temp {v:g}']}", math.nan)
                continue
            t, vr = c.temp_curves[v]
            cold = [(ti, vi) for ti, vi in zip(t, vr) if not started(vi, nominal)]
            for ti, vi in cold:
                # each point of the TC sweep is a 10-us start-up transient read at 59 us
                add("tstart_us", f"{c.corner} {ti:g}C {v:g}V (TC sweep): no start-up, VREF {vi:.4g} V at 59 us",
                    math.inf)
            drift = np.abs(vr - c.temp_early[v])
            if cold:
                add("tc_ppm", f"{c.corner} {v:g}V: no start-up at " + ", ".join(f"{ti:g}C" for ti, _ in cold),
                    math.inf)
            elif not c.settled_at(v):
                i = int(np.argmax(drift))
                add("tc_ppm", f"{c.corner} {v:g}V: VREF not settled at {t[i]:g}C "
                    f"({drift[i] * 1e3:.2f} mV from 50 to 59 us)", math.nan)
            else:
                add("tc_ppm", f"{c.corner} {v:g}V", c.tc_ppm(v))
        for v in (2.5, 5.5):
            if v in c.start:
                val, why = c.start_time(v, nominal=nominal)
                add("tstart_us", f"{c.label} {v:g}V" + (f": {why}" if why else ""), val)
            elif f"start {v:g}" in c.errors:
                add("tstart_us", f"{c.label} {v:g}V: {c.errors[f'start {v:g}']}", math.nan)
            if v in c.slow_start:
                # slow (1 ms) ramp: only whether it leaves the zero-current state
                val, why = c.start_time(v, c.slow_start, nominal)
                ok = val < 1100
                add("tstart_us", f"{c.label} {v:g}V 1ms-ramp started" + ("" if ok else f": {why}"),
                    0.0 if ok else math.inf)
            elif f"slow {v:g}" in c.errors:
                add("tstart_us", f"{c.label} {v:g}V 1ms-ramp: {c.errors[f'slow {v:g}']}", math.nan)
        for v in (2.5, 5.5):
            if v in c.psrr_1k:
                add("psrr_1k_db", f"{c.label} {v:g}V", c.psrr_1k[v])
            elif f"ac {v:g}" in c.errors:
                add("psrr_1k_db", f"{c.label} {v:g}V: {c.errors[f'ac {v:g}']}", math.nan)
    # TC is a property of the process corner over the whole range: keep one per corner/supply
    if "tc_ppm" in f:
        seen, uniq = set(), []
        for lab, val in f["tc_ppm"]:
            if lab not in seen:
                seen.add(lab)
                uniq.append((lab, val))
        f["tc_ppm"] = uniq
    return f


# ---------------------------------------------------------------- Monte Carlo
def monte_carlo(seeds: range, vdd: float = 3.3, temp: float = 27, corner: str = "mc_mm",
                dut="sch", tag: str = "bgmc", t_stop: float = T_MC,
                chunks: int | None = None, progress: bool = True, step: float = 1.0) -> np.ndarray:
    """VREF of each seed after a 10-us start-up ramp; rows of (seed, vref, vref 4 us earlier)."""
    dut_path = _dut_path(dut)
    seeds = list(seeds)
    # contiguous blocks of seeds, one per core (each block loads the library once)
    n = chunks or max(1, min(len(seeds), nproc()))
    size = math.ceil(len(seeds) / n)
    blocks = [seeds[i:i + size] for i in range(0, len(seeds), size)]
    decks = []
    for b in blocks:
        name = f"{tag}_{corner}_{temp:g}_{vdd:g}_{b[0]}_{b[-1]}".replace("-", "m").replace(".", "p")
        decks.append((fill("bandgap_mc.spice", corner=corner, dut=dut_path, temp=temp, vdd=vdd,
                           seed0=b[0], seed1=b[-1], tstop=f"{t_stop:g}",
                           tearly=f"{t_stop - T_MC_EARLY:g}", tmax=f"{TMAX['mc'] * step:g}"), name))
    results = run_many(decks, BUILD / "sim" / tag, label=f"MC {vdd:g}V {temp:g}C", progress=progress)
    rows = []
    for r in results:
        for rec in r.records:
            if "seed" in rec:
                rows.append((rec["seed"], rec["vref"], rec["vref_prev"]))
    data = np.array(sorted(rows))
    if len(data) != len(seeds):
        raise NgspiceError(f"Monte Carlo: {len(data)} of {len(seeds)} samples reported")
    return data


def sample_passes(data: np.ndarray, nominal: float, window: float = 0.03) -> np.ndarray:
    """Started and settled within +-window of nominal at the end of the run."""
    vref, prev = data[:, 1], data[:, 2]
    return (np.abs(vref - nominal) <= window * nominal) & (np.abs(vref - prev) <= 0.001 * nominal)
