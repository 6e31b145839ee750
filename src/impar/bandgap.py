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
# 10-C steps and the 125-C end point: the box TC needs the extremes, the curve is smooth
TEMPS = " ".join(str(t) for t in list(range(-40, 121, 10)) + [125])


def label(corner: str, temp: float) -> str:
    return f"{corner} {temp:g}C"


@dataclass
class Condition:
    corner: str
    temp: float
    temp_curves: dict = field(default_factory=dict)   # vdd -> (T, vref)
    supply: tuple | None = None                       # (vdd, vref, idd)
    psrr: dict = field(default_factory=dict)          # vdd -> (f, dB)
    psrr_1k: dict = field(default_factory=dict)       # vdd -> dB (positive)
    start: dict = field(default_factory=dict)         # vdd -> (t, vref)
    slow_start: dict = field(default_factory=dict)    # vdd -> (t, vref)
    dc_ok: bool = True
    settled: bool = True
    vtran: float = math.nan       # VREF after the 10-us start-up at 3.3 V

    @property
    def label(self) -> str:
        return label(self.corner, self.temp)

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
        """Lowest supply from which VREF stays within 1 % of its 3.3-V value up to 5.5 V."""
        v, vref, _ = self.supply
        ok = np.abs(vref - self.vref_at(3.3)) <= 0.01 * self.vref_at(3.3)
        bad = np.where(~ok & (v <= 5.5 + 1e-9))[0]
        return float(v[bad[-1] + 1]) if len(bad) else float(v[0])

    def tstart_us(self, vdd: float, curves=None, nominal: float | None = None) -> float:
        """Time from the ramp's start after which VREF stays within 1 % of its DC value.

        A run whose settled value is more than 5 % off the nominal never started
        properly: its start-up time is infinite, not the time it took to settle
        somewhere else (a circuit stuck at 0 V would otherwise 'settle' at once)."""
        t, v = (curves or self.start)[vdd]
        final = self.vref_at(vdd)
        if nominal is not None and (abs(final - nominal) > 0.05 * nominal or
                                    abs(v[-1] - nominal) > 0.05 * nominal):
            return math.inf
        out = np.abs(v - final) > 0.01 * final
        if not out.any():
            return 0.0
        last = np.where(out)[0][-1]
        return float(t[min(last + 1, len(t) - 1)] * 1e6)


BENCHES = ("temp", "supply", "ac", "start", "slow")


def characterise(conditions=CI_CONDITIONS, dut: str = "sch", tag: str = "bg",
                 benches=BENCHES) -> list[Condition]:
    """Run the benches (temperature, supply, PSRR, start-up, slow start-up) at each condition.

    A subset of benches gives the rows they measure; the others stay NOT MEASURED."""
    slow_ramp = "slow" in benches
    dut_path = dut_file("bandgap", dut)
    work = BUILD / "sim" / tag
    jobs, keys = [], []
    vdds = " ".join(f"{v:g}" for v in VDDS)
    for corner, temp in conditions:
        name = f"{tag}_{corner}_{temp:g}".replace("-", "m")
        common = dict(corner=corner, dut=dut_path, temp=temp, vdds=vdds, tag=name)
        if "temp" in benches:
            jobs.append((fill("bandgap_temp.spice", **common, temps=TEMPS), name + "_temp"))
        jobs.append((fill("bandgap_supply.spice", **common), name + "_supply"))   # always: the DC reference
        if "ac" in benches:
            jobs.append((fill("bandgap_settle.spice", **{**common, "vdds": "2.5 5.5"}), name + "_settle"))
        if "start" in benches:
            jobs.append((fill("bandgap_start.spice", **{**common, "vdds": "2.5 5.5"},
                              trise=f"{T_RISE:g}", tstop=f"{T_STOP:g}", tstep="0.1u"), name + "_start"))
        if slow_ramp:
            jobs.append((fill("bandgap_start.spice", **{**common, "vdds": "2.5 5.5", "tag": name + "_slow"},
                              trise="1m", tstop="1.1m", tstep="1u"), name + "_slow"))
        keys.append((corner, temp, name))
    results = run_many(jobs, work, label=f"bandgap {dut}")
    if "ac" in benches:
        # second phase: PSRR from the settled states of the first
        ac_jobs = []
        for corner, temp, name in keys:
            for v in (2.5, 5.5):
                ns = nodeset_from_raw(work / f"{name}_settle_{v:g}", work / f"{name}_nodeset_{v:g}.inc")
                ac_jobs.append((fill("bandgap_ac.spice", corner=corner, dut=dut_path, temp=temp, vdd=f"{v:g}",
                                     tag=name, nodeset=ns), f"{name}_ac_{v:g}"))
        results += run_many(ac_jobs, work, label=f"bandgap {dut} PSRR")
    by_name = {r.deck.stem: r for r in results}
    out = []
    for corner, temp, name in keys:
        c = Condition(corner, temp)
        sup = by_name[name + "_supply"]
        d = sup.wrdata(f"{name}_supply")
        rising = d[:, 0] >= T_SWEEP_START
        c.supply = (d[rising, 1], d[rising, 3], d[rising, 5])
        c.vtran = sup.one("vtran")
        c.dc_ok = abs(c.vtran - c.vref_at(3.3)) <= DC_CHECK_V
        if "temp" in benches:
            tr = by_name[name + "_temp"]
            for v in VDDS:
                rows = [(r["temp"], r["vref"], r["vref_early"]) for r in tr.records if r.get("vdd") == v]
                if not rows:
                    raise NgspiceError(f"{tr.deck.name}: no temperature points at VDD {v} V")
                t, vr, early = np.array(rows).T
                c.temp_curves[v] = (t, vr)
                c.settled &= bool(np.all(np.abs(vr - early) < 1e-3))
        for ac in [by_name[f"{name}_ac_{v:g}"] for v in (2.5, 5.5)] if "ac" in benches else []:
            vop = {r["vdd"]: r["vref_op"] for r in ac.records if "vref_op" in r}
            for rec in (r for r in ac.records if "psrr_1k_db" in r):
                # the AC analysis linearises about its own DC solution: it must be the real one
                if c.dc_ok and abs(vop[rec["vdd"]] - c.vref_at(rec["vdd"])) > DC_CHECK_V:
                    raise NgspiceError(f"{ac.deck.name}: operating point VREF {vop[rec['vdd']]:.4f} V at "
                                       f"{rec['vdd']} V is not the settled {c.vref_at(rec['vdd']):.4f} V "
                                       "(false DC solution)")
                c.psrr_1k[rec["vdd"]] = -rec["psrr_1k_db"]
                d = ac.wrdata(f"{name}_psrr_{rec['vdd']:g}")
                c.psrr[rec["vdd"]] = (d[:, 0], d[:, 1])
        for v in (2.5, 5.5):
            if "start" in benches:
                d = by_name[name + "_start"].wrdata(f"{name}_start_{v:g}")
                c.start[v] = (d[:, 0], d[:, 1])
            if slow_ramp:
                d = by_name[name + "_slow"].wrdata(f"{name}_slow_start_{v:g}")
                c.slow_start[v] = (d[:, 0], d[:, 1])
        out.append(c)
    return out


def figures(conds: list[Condition], nominal: float) -> dict[str, list[tuple[str, float]]]:
    """Spec figures per condition: key -> [(label, value), ...].

    Rows that depend on a DC solution that disagreed with the start-up
    transient are left out (NOT MEASURED), never guessed."""
    f: dict[str, list] = {}

    def add(key, lab, value):
        f.setdefault(key, []).append((lab, value))

    for c in conds:
        if c.dc_ok:
            for v in VDDS:
                add("vref_v", f"{c.label} {v:g}V", c.vref_at(v))
            if (c.corner, c.temp) == ("tt", 27):
                add("vref_nom_v", f"{c.label} 3.3V", c.vref_at(3.3))
            add("vref_5v5_v", f"{c.label} 5.5V", c.vref_at(5.5))
            add("vdd_min_v", c.label, c.vdd_min())
            add("iq_ua", f"{c.label} 5.5V", c.iq_ua(5.5))
            add("line_mv_per_v", c.label, c.line_mv_per_v())
        else:
            # the slow supply sweep and the start-up disagree: no single settled state.
            # Report what the start-up reached, which is a measurement, not a guess.
            add("vref_v", f"{c.label} 3.3V start-up (sweep disagrees)", c.vtran)
        for v in sorted(c.temp_curves):
            add("tc_ppm", f"{c.corner} {v:g}V", c.tc_ppm(v) if c.settled else math.inf)
        for v in (2.5, 5.5):
            if v in c.start:
                add("tstart_us", f"{c.label} {v:g}V", c.tstart_us(v, nominal=nominal) if c.dc_ok else math.inf)
            if v in c.slow_start:
                # slow (1 ms) ramp: only whether it leaves the zero-current state
                add("tstart_us", f"{c.label} {v:g}V 1ms-ramp started",
                    0.0 if c.dc_ok and c.tstart_us(v, c.slow_start, nominal) < 1100 else math.inf)
        for v, db in sorted(c.psrr_1k.items()):
            add("psrr_1k_db", f"{c.label} {v:g}V", db)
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
                dut: str = "sch", tag: str = "bgmc", t_stop: float = T_MC,
                chunks: int | None = None, progress: bool = True) -> np.ndarray:
    """VREF of each seed after a 10-us start-up ramp; rows of (seed, vref, vref 4 us earlier)."""
    dut_path = dut_file("bandgap", dut)
    seeds = list(seeds)
    # contiguous blocks of seeds, one per core (each block loads the library once)
    n = chunks or max(1, min(len(seeds), nproc()))
    size = math.ceil(len(seeds) / n)
    blocks = [seeds[i:i + size] for i in range(0, len(seeds), size)]
    decks = []
    for b in blocks:
        name = f"{tag}_{corner}_{temp:g}_{vdd:g}_{b[0]}_{b[-1]}".replace("-", "m").replace(".", "p")
        decks.append((fill("bandgap_mc.spice", corner=corner, dut=dut_path, temp=temp, vdd=vdd,
                           seed0=b[0], seed1=b[-1], tstop=f"{t_stop:g}"), name))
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
