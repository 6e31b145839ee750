"""Characterisation of the threshold-difference reference `vthref` (issue 13): runs the
benches tests/cases/vthref_*.spice and turns their waveforms into the figures of
spec/vthref.csv.  The bench structure is the bandgap's (impar.bandgap): start-up
transients from 0 V instead of DC analyses, a slow supply ramp for the supply sweep,
PSRR about the settled state, fixed-seed Monte Carlo in one process per block of seeds.
Its own decks, because this block lives on 3.0-3.6 V (the bandgap's sweep goes to 5.5 V,
past the nvt device's rating).

Conditions are (process corner, temperature); each bench runs once per condition, one
ngspice process each, in parallel; temperatures, supplies and seeds loop inside ngspice
(temperature set again after every reset).  A bench that fails is recorded with its
reason and never blanks an unrelated figure.
"""
from __future__ import annotations

import itertools
import re
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .netlist import dut_file, xschem_netlist
from .ngspice import BUILD, NgspiceError, fill, nodeset_from_raw, nproc, run_many

BLOCK = "vthref"
CI_CONDITIONS = [("tt", 27), ("ss", 125), ("ff", -40)]
FULL_CONDITIONS = CI_CONDITIONS + [(p, t) for p in ("tt", "ss", "ff", "sf", "fs", "hl", "lh")
                                   for t in (-40, 27, 125) if (p, t) not in CI_CONDITIONS]
VDDS = (3.0, 3.3, 3.6)
VDD_LO, VDD_NOM, VDD_HI = VDDS
T_RISE = 10e-6
T_STOP = 150e-6
T_MC = 50e-6               # MC samples are read 40 us after the ramp (start-up measured: < 10 us)
T_MC_EARLY = 4e-6
T_SWEEP_START = 1.0e-3     # the supply bench's rising ramp (2.4 -> 3.6 V) starts here
DC_CHECK_V = 2e-3          # slow-ramp sweep must agree with the start-up transient at 3.3 V
SETTLE_V = 0.5e-3          # a TC point has settled when VREF moved < 0.5 mV from 30 to 39 us
START_WINDOW = 0.2         # VREF within +-20 % of nominal: a started reference
# Largest time step (TMAX) of each transient; tests/test_vthref.py halves them and holds
# every figure (the brief's halving check).
TMAX = {"temp": 0.2e-6, "supply": 2e-6, "settle": 0.2e-6, "start": 0.1e-6, "slow": 1e-6, "mc": 0.2e-6}
TEMPS = " ".join(str(t) for t in list(range(-40, 121, 20)) + [125])
NVT_MODEL = "sky130_fd_pr__nfet_03v3_nvt"
BENCHES = ("temp", "supply", "ac", "start", "slow")     # sections of vthref_char.spice (+ the AC bench)


def label(corner: str, temp: float) -> str:
    return f"{corner} {temp:g}C"


def started(v: float, nominal: float | None) -> bool:
    if nominal is None:
        return True
    return bool(math.isfinite(v) and abs(v - nominal) <= START_WINDOW * abs(nominal))


def dut_path(dut) -> Path:
    """A Path is a netlist given as is (a wrapped foreign netlist); a string a variant."""
    return dut if isinstance(dut, Path) else dut_file(BLOCK, dut)


def _short(msg: str) -> str:
    return msg.replace(str(BUILD) + "/", "").strip()


@dataclass
class Condition:
    corner: str
    temp: float
    temp_curves: dict = field(default_factory=dict)   # vdd -> (T, vref at 39 us)
    temp_early: dict = field(default_factory=dict)    # vdd -> vref at 30 us
    temp_idd: dict = field(default_factory=dict)      # vdd -> supply current at 39 us
    supply: tuple | None = None                       # (vdd, vref, idd) rising sweep
    psrr_1k: dict = field(default_factory=dict)       # vdd -> dB (positive)
    psrr: dict = field(default_factory=dict)          # vdd -> (f, dB)
    start: dict = field(default_factory=dict)         # vdd -> (t, vref)
    slow_start: dict = field(default_factory=dict)
    nvt_max: dict = field(default_factory=dict)       # vdd -> (volts, device, pair)
    dc_ok: bool = True
    vtran: float = math.nan
    errors: dict = field(default_factory=dict)

    @property
    def label(self) -> str:
        return label(self.corner, self.temp)

    def settled_at(self, vdd: float) -> bool:
        return bool(np.all(np.abs(self.temp_curves[vdd][1] - self.temp_early[vdd]) < SETTLE_V))

    def vref_at(self, vdd: float) -> float:
        v, vref, _ = self.supply
        if not v.min() - 1e-9 <= vdd <= v.max() + 1e-9:
            raise NgspiceError(f"VREF asked at {vdd} V outside the supply sweep")
        return float(np.interp(vdd, v, vref))

    def iq_ua(self, vdd: float = VDD_HI) -> float:
        v, _, idd = self.supply
        return float(-np.interp(vdd, v, idd) * 1e6)

    def tc_ppm(self, vdd: float) -> float:
        t, v = self.temp_curves[vdd]
        return float((v.max() - v.min()) / np.interp(27, t, v) / (t.max() - t.min()) * 1e6)

    def line_mv_per_v(self) -> float:
        return abs(self.vref_at(VDD_HI) - self.vref_at(VDD_LO)) / (VDD_HI - VDD_LO) * 1e3

    def vdd_min(self) -> float:
        """Lowest supply from which VREF stays within 1 % of its 3.3-V value up to 3.6 V."""
        v, vref, _ = self.supply
        ref = self.vref_at(VDD_NOM)
        inside = v <= VDD_HI + 1e-9
        bad = np.where((np.abs(vref - ref) > 0.01 * abs(ref)) & inside)[0]
        if not len(bad):
            return float(v[0])
        if bad[-1] + 1 >= len(v) or not inside[bad[-1] + 1]:
            return math.inf
        return float(v[bad[-1] + 1])

    def start_time(self, vdd: float, curves=None, nominal: float | None = None) -> tuple[float, str | None]:
        """(time after which VREF stays within 1 % of its settled value, why not)."""
        t, v = (curves or self.start)[vdd]
        end = float(v[-1])
        if not started(end, nominal):
            return math.inf, f"no start-up: VREF {end:.4g} V at {t[-1] * 1e6:.0f} us"
        final = self.vref_at(vdd) if self.supply is not None and self.dc_ok else end
        out = np.abs(v - final) > 0.01 * abs(final)
        if out[-1]:
            return math.inf, f"VREF {end:.4g} V at {t[-1] * 1e6:.0f} us, not within 1 % of {final:.4g} V"
        if not out.any():
            return 0.0, None
        return float(t[np.where(out)[0][-1] + 1] * 1e6), None


def _fresh(res, file: str) -> bool:
    p = res.deck.with_name(file)
    return p.is_file() and res.deck.is_file() and p.stat().st_mtime >= res.deck.stat().st_mtime


def nvt_devices(netlist: Path) -> list[tuple[str, list[str]]]:
    """(instance, [d, g, s, b] as bench node names) of every nvt device of the DUT."""
    from .flat import flatten

    text = Path(netlist).read_text()
    top = BLOCK
    if f".subckt {BLOCK} " not in text.lower():
        raise NgspiceError(f"{netlist}: no .subckt {BLOCK}")
    ports = {"vdd": "vdd", "vss": "0", "vref": "vref"}
    out = []
    for inst in flatten(text, top):
        if inst.model == NVT_MODEL:
            nodes = [ports.get(n, "0" if n in ("0", "gnd") else f"xdut.{n}") for n in inst.nodes[:4]]
            out.append((inst.name, nodes))
    return out


def _node_volts(raw_path: Path) -> dict[str, float]:
    from .flat import read_raw

    raw = read_raw(raw_path)
    out = {"0": 0.0}
    for name, vals in raw.items():
        n = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if n != "time" and not n.startswith("i("):
            out[n] = float(vals[-1])
    return out


def characterise(conditions=CI_CONDITIONS, dut="sch", tag: str = "vt", benches=BENCHES,
                 step: float = 1.0, temps: str = TEMPS, temp_vdds=VDDS) -> list[Condition]:
    """The analyses of `benches` at each condition (one vthref_char deck per condition; the
    supply sweep always runs: it is the DC reference); `step` scales every TMAX (0.5: the
    halving check).  "ac" adds the settled states, the PSRR and the nvt rating."""
    path = dut_path(dut)
    work = BUILD / "sim" / tag
    tm = {f"tmax_{k}": f"{v * step:g}" for k, v in TMAX.items()}
    on = {"do_temp": "temp" in benches, "do_supply": True, "do_settle": "ac" in benches,
          "do_start": "start" in benches, "do_slow": "slow" in benches}
    jobs, keys = [], []
    for corner, temp in conditions:
        name = f"{tag}_{corner}_{temp:g}".replace("-", "m")
        jobs.append((fill("vthref_char.spice", corner=corner, dut=path, temp=temp, tag=name,
                          vdds=" ".join(f"{v:g}" for v in temp_vdds), temps=temps, vdd_lo=f"{VDD_LO:g}",
                          vdd_hi=f"{VDD_HI:g}", trise=f"{T_RISE:g}", tstop=f"{T_STOP:g}",
                          **{k: int(v) for k, v in on.items()}, **tm), name))
        keys.append((corner, temp, name))
    results = run_many(jobs, work, label=BLOCK, keep_going=True)
    out = []
    for (corner, temp, name), res in zip(keys, results):
        c = Condition(corner, temp)
        _read_supply(c, res, name)
        if on["do_temp"]:
            _read_temp(c, res, temp_vdds, len(temps.split()))
        for v in (VDD_LO, VDD_HI):
            if on["do_start"]:
                _read_start(c, c.start, f"start {v:g}", res, f"{name}_start_{v:g}", v, T_STOP)
            if on["do_slow"]:
                _read_start(c, c.slow_start, f"slow {v:g}", res, f"{name}_slow_start_{v:g}", v, 1.1e-3)
        out.append(c)
    if on["do_settle"]:
        _second_phase(out, keys, {name: r for (_, _, name), r in zip(keys, results)}, path, work)
    return out


def _read_supply(c, sup, name):
    if not _fresh(sup, f"{name}_supply"):
        c.errors["supply"] = f"supply sweep failed ({_short(sup.error or 'not written')})"
        c.dc_ok = False
        return
    try:
        d = sup.wrdata(f"{name}_supply")
        rising = d[:, 0] >= T_SWEEP_START
        c.supply = (d[rising, 1], d[rising, 3], d[rising, 5])
        c.vtran = sup.one("vtran")
    except NgspiceError as e:
        c.errors["supply"] = f"supply sweep unreadable ({_short(str(e))})"
        c.supply, c.dc_ok = None, False
        return
    c.dc_ok = abs(c.vtran - c.vref_at(VDD_NOM)) <= DC_CHECK_V
    if not c.dc_ok:
        c.errors["supply"] = (f"supply sweep disagrees with the start-up transient at 3.3 V "
                              f"({c.vref_at(VDD_NOM):.4g} against {c.vtran:.4g} V)")


def _read_temp(c, tr, vdds, want):
    for v in vdds:
        rows = [(r["temp"], r["vref"], r["vref_early"], r["idd"]) for r in tr.records
                if r.get("sec") == "temp" and r.get("vdd") == v and all(isinstance(r.get(k), float) for k in ("vref", "vref_early", "idd"))]
        if len(rows) < want:
            why = _short(tr.error) if tr.error else "no record"
            c.errors[f"temp {v:g}"] = f"temperature sweep: {len(rows)} of {want} points ({why})"
            continue
        t, vr, early, idd = np.array(rows).T
        c.temp_curves[v], c.temp_early[v], c.temp_idd[v] = (t, vr), early, idd


def _read_start(c, into, key, res, file, v, t_stop):
    if not _fresh(res, file):
        c.errors[key] = _short(res.error or f"{res.deck.name}: {file} not written")
        return
    try:
        d = res.wrdata(file)
    except NgspiceError as e:
        c.errors[key] = _short(res.error or str(e))
        return
    if d[-1, 0] < 0.999 * t_stop:
        c.errors[key] = f"transient stopped at {d[-1, 0] * 1e6:.3g} us ({_short(res.error or 'no error text')})"
        return
    into[v] = (d[:, 0], d[:, 1])


def _second_phase(conds, keys, by, path, work):
    """From the settled states: the nvt devices' largest terminal voltage at 3.6 V and the
    PSRR (the AC analysis linearises about the settled state, checked against it)."""
    try:
        devs, dev_err = nvt_devices(path), None
    except Exception as e:       # a foreign netlist may not parse: its row says why
        devs, dev_err = None, f"nvt devices not read ({e})"
    ac_jobs, where = [], []
    for c, (corner, temp, name) in zip(conds, keys):
        res = by[name]
        if not all(_fresh(res, f"{name}_settle_{v:g}") for v in (VDD_LO, VDD_HI)):
            why = f"no settled state ({_short(res.error or 'not written')})"
            for v in (VDD_LO, VDD_HI):
                c.errors[f"ac {v:g}"] = why
            continue
        if devs is None:
            c.errors["nvt"] = dev_err
        else:
            volts = _node_volts(work / f"{name}_settle_{VDD_HI:g}")
            best = (0.0, "no nvt device", "")
            for inst, nodes in devs:
                for (pa, a), (pb, b) in itertools.combinations(zip("dgsb", nodes), 2):
                    if a not in volts or b not in volts:
                        c.errors["nvt"] = f"{inst}: node {a if a not in volts else b} not in the settled state"
                        break
                    if abs(volts[a] - volts[b]) > best[0]:
                        best = (abs(volts[a] - volts[b]), inst, pa + pb)
            if "nvt" not in c.errors:
                c.nvt_max[VDD_HI] = best
        ns = nodeset_from_raw(work / f"{name}_settle_{VDD_LO:g}", work / f"{name}_nodeset.inc")
        ac_jobs.append((fill("vthref_ac.spice", corner=corner, dut=path, temp=temp, vdd_lo=f"{VDD_LO:g}",
                             vdd_hi=f"{VDD_HI:g}", tag=name, nodeset=ns), f"{name}_ac"))
        where.append((c, name))
    for (c, name), ac in zip(where, run_many(ac_jobs, work, label=f"{BLOCK} PSRR", keep_going=True)):
        for v in (VDD_LO, VDD_HI):
            vop = [r["vref_op"] for r in ac.records if r.get("vdd") == v and "vref_op" in r]
            db = [r["psrr_1k_db"] for r in ac.records if r.get("vdd") == v and "psrr_1k_db" in r]
            if not vop or not db or not _fresh(ac, f"{name}_psrr_{v:g}"):
                c.errors[f"ac {v:g}"] = _short(ac.error or f"{ac.deck.name}: no PSRR record at {v:g} V")
                continue
            settled = c.vref_at(v) if c.supply is not None and c.dc_ok else None
            if settled is not None and abs(vop[0] - settled) > DC_CHECK_V:
                c.errors[f"ac {v:g}"] = (f"operating point VREF {vop[0]:.4f} V is not the settled {settled:.4f} V "
                                         "(false DC solution)")
                continue
            c.psrr_1k[v] = -db[0]
            d = ac.wrdata(f"{name}_psrr_{v:g}")
            c.psrr[v] = (d[:, 0], d[:, 1])


def figures(conds: list[Condition], nominal: float | None) -> dict[str, list[tuple[str, float]]]:
    """Spec figures per condition: key -> [(label, value)]; an unmeasurable figure is
    NaN (or inf for a start-up that never happens) with its reason in the label."""
    f: dict[str, list] = {}

    def add(key, lab, value):
        f.setdefault(key, []).append((lab, value))

    for c in conds:
        if c.supply is None or not c.dc_ok:
            why = c.errors.get("supply", "no supply sweep")
            for key in ("vref_v", "vdd_min_v", "iq_ua", "line_mv_per_v"):
                add(key, f"{c.label}: {why}", math.nan)
        else:
            for v in VDDS:
                add("vref_v", f"{c.label} {v:g}V", c.vref_at(v))
            if (c.corner, c.temp) == ("tt", 27):
                add("vref_nom_v", f"{c.label} 3.3V", c.vref_at(VDD_NOM))
            ref = c.vref_at(VDD_NOM)
            if not started(ref, nominal):
                add("vdd_min_v", f"{c.label}: VREF at 3.3 V is {ref:.4g} V, not a started state", math.nan)
            else:
                vmin = c.vdd_min()
                add("vdd_min_v", c.label if math.isfinite(vmin) else
                    f"{c.label}: VREF at 3.6 V is {(c.vref_at(VDD_HI) - ref) / ref * 100:+.2f} % from 3.3 V", vmin)
            add("iq_ua", f"{c.label} 3.6V", c.iq_ua(VDD_HI))
            low = [f"{v:g} V: {c.vref_at(v):.4g} V" for v in (VDD_LO, VDD_HI) if not started(c.vref_at(v), nominal)]
            add("line_mv_per_v", c.label + (f" (not started at {', '.join(low)})" if low else ""), c.line_mv_per_v())
        if VDD_HI in c.nvt_max:
            volts, inst, pair = c.nvt_max[VDD_HI]
            add("nvt_rating_v", f"{c.label} 3.6V {inst} {pair}", volts)
        elif "nvt" in c.errors or f"ac {VDD_HI:g}" in c.errors:
            add("nvt_rating_v", f"{c.label}: {c.errors.get('nvt') or c.errors[f'ac {VDD_HI:g}']}", math.nan)
        for v in sorted(set(c.temp_curves) | {float(k.split()[1]) for k in c.errors if k.startswith("temp ")}):
            if v not in c.temp_curves:
                add("tc_ppm", f"{c.corner} {v:g}V: {c.errors[f'temp {v:g}']}", math.nan)
                continue
            t, vr = c.temp_curves[v]
            cold = [ti for ti, vi in zip(t, vr) if not started(vi, nominal)]
            for ti in cold:
                add("tstart_us", f"{c.corner} {ti:g}C {v:g}V (TC sweep): no start-up at 39 us", math.inf)
            if cold:
                add("tc_ppm", f"{c.corner} {v:g}V: no start-up at " + ", ".join(f"{ti:g}C" for ti in cold), math.inf)
            elif not c.settled_at(v):
                drift = np.abs(vr - c.temp_early[v])
                i = int(np.argmax(drift))
                add("tc_ppm", f"{c.corner} {v:g}V: VREF not settled at {t[i]:g}C ({drift[i] * 1e3:.2f} mV from 30 "
                    "to 39 us)", math.nan)
            else:
                add("tc_ppm", f"{c.corner} {v:g}V", c.tc_ppm(v))
        for v in (VDD_LO, VDD_HI):
            if v in c.start:
                val, why = c.start_time(v, nominal=nominal)
                add("tstart_us", f"{c.label} {v:g}V" + (f": {why}" if why else ""), val)
            elif f"start {v:g}" in c.errors:
                add("tstart_us", f"{c.label} {v:g}V: {c.errors[f'start {v:g}']}", math.nan)
            if v in c.slow_start:
                val, why = c.start_time(v, c.slow_start, nominal)
                ok = val < 1100
                add("tstart_us", f"{c.label} {v:g}V 1ms-ramp started" + ("" if ok else f": {why}"),
                    0.0 if ok else math.inf)
            elif f"slow {v:g}" in c.errors:
                add("tstart_us", f"{c.label} {v:g}V 1ms-ramp: {c.errors[f'slow {v:g}']}", math.nan)
            if v in c.psrr_1k:
                add("psrr_1k_db", f"{c.label} {v:g}V", c.psrr_1k[v])
            elif f"ac {v:g}" in c.errors:
                add("psrr_1k_db", f"{c.label} {v:g}V: {c.errors[f'ac {v:g}']}", math.nan)
    if "tc_ppm" in f:        # TC belongs to a process corner: one per corner and supply
        seen, uniq = set(), []
        for lab, val in f["tc_ppm"]:
            if lab not in seen:
                seen.add(lab)
                uniq.append((lab, val))
        f["tc_ppm"] = uniq
    return f


# ---------------------------------------------------------------- Monte Carlo
def monte_carlo(seeds, vdd: float = VDD_NOM, temp: float = 27, corner: str = "mc_mm", dut="sch",
                tag: str = "vtmc", t_stop: float = T_MC, progress: bool = True, step: float = 1.0,
                second: tuple | None = None):
    """Rows of (seed, VREF at t_stop, VREF 4 us earlier, supply current) at (vdd, temp);
    with `second` = (vdd, temp) the same seeds there too, in the same processes: then
    (rows, rows at the second point)."""
    path = dut_path(dut)
    seeds = list(seeds)
    n = max(1, min(len(seeds), nproc()))
    size = math.ceil(len(seeds) / n)
    blocks = [seeds[i:i + size] for i in range(0, len(seeds), size)]
    b_vdd, b_temp = second or (vdd, temp)
    decks = []
    for b in blocks:
        name = f"{tag}_{corner}_{temp:g}_{vdd:g}_{b[0]}_{b[-1]}".replace("-", "m").replace(".", "p")
        decks.append((fill("vthref_mc.spice", corner=corner, dut=path, do_a=1, vdd_a=f"{vdd:g}", temp_a=temp,
                           do_b=int(second is not None), vdd_b=f"{b_vdd:g}", temp_b=b_temp, seed0=b[0], seed1=b[-1],
                           tstop=f"{t_stop:g}", tearly=f"{t_stop - T_MC_EARLY:g}", tmax=f"{TMAX['mc'] * step:g}"),
                      name))
    results = run_many(decks, BUILD / "sim" / tag, label=f"{BLOCK} MC", progress=progress)
    out = []
    for point in ("a", "b") if second else ("a",):
        rows = [(r["seed"], r["vref"], r["vref_prev"], r["idd"]) for res in results for r in res.records
                if r.get("point") == point]
        data = np.array(sorted(rows))
        if len(data) != len(seeds):
            raise NgspiceError(f"{BLOCK} Monte Carlo: {len(data)} of {len(seeds)} samples reported")
        out.append(data)
    return tuple(out) if second else out[0]


def sample_passes(data: np.ndarray, nominal: float, window: float = 0.03) -> np.ndarray:
    vref, prev = data[:, 1], data[:, 2]
    return (np.abs(vref - nominal) <= window * nominal) & (np.abs(vref - prev) <= 0.001 * nominal)


def nominal() -> float:
    """Centre of the yield window: the nominal stated in spec/vthref.csv."""
    from . import spec

    row = {r.key: r for r in spec.load(BLOCK)}["vref_nom_v"]
    return (row.active_min + row.active_max) / 2


MC_SEEDS_START = 1
YIELD_VDD, YIELD_TEMP = VDD_LO, -40


def block_figures(dut="sch", full: bool = False, mc: int = 40, tag: str | None = None,
                  nominal_v: float | None = None, conditions=None, step: float = 1.0):
    """Every figure of spec/vthref.csv: (figures, extra, conditions)."""
    tag = tag or f"vt_{str(dut).replace(':', '_').replace('/', '_')}"[:40]
    nom = nominal() if nominal_v is None else nominal_v
    conds = characterise(conditions or (FULL_CONDITIONS if full else CI_CONDITIONS), dut=dut, tag=tag, step=step)
    figs = figures(conds, nom)
    extra: dict = {}
    if mc:
        seeds = range(MC_SEEDS_START, MC_SEEDS_START + mc)
        try:
            data, yd = monte_carlo(seeds, dut=dut, tag=tag + "_mc", step=step, second=(YIELD_VDD, YIELD_TEMP))
        except NgspiceError as e:
            figs["mc_sigma_pct"] = [(f"mc_mm 27C 3.3V: {_short(str(e))}", math.nan)]
            figs["yield_pct"] = [(f"mc_mm {YIELD_TEMP}C {YIELD_VDD:g}V: {_short(str(e))}", math.nan)]
        else:
            ok = sample_passes(data, nom, window=START_WINDOW)
            v = data[ok, 1]
            sigma = float(np.std(v, ddof=1) / np.mean(v) * 100) if len(v) > 2 else math.nan
            figs["mc_sigma_pct"] = [(f"mc_mm 27C 3.3V n={len(v)}" + ("" if len(v) == mc else
                                                                    f" ({mc - len(v)} of {mc} not started)"), sigma)]
            figs["yield_pct"] = [(f"mc_mm {YIELD_TEMP}C {YIELD_VDD:g}V n={len(yd)}",
                                  float(sample_passes(yd, nom).mean() * 100))]
            extra["mc"], extra["yield"] = data.tolist(), yd.tolist()
    return figs, extra, conds


# ---------------------------------------------------------------- planted faults
# Made from the schematic netlist (never hand-kept copies): each edit names the instance
# it changes (found exactly once, or the fault is refused), or adds a line to a subckt.
# name -> (edits, the spec row it must fail, what it plants)
def _set(param: str, value: str):
    return lambda l: re.sub(rf"\b{param}=\S+", f"{param}={value}", l)


def _shorted(inst_line: str) -> str:
    # a device removed and its drain-source path shorted (1 ohm): the named instance's d and s
    w = inst_line.split()
    return f"R{w[0][1:]}_short {w[1]} {w[3]} 1"


FAULTS = {
    "m1_short": ([("XM1", _set("L", "0.5"))], "vref_v",
                 "M1 drawn at L 0.5 instead of 8 (W kept): its VGS drops, VREF leaves its window"),
    "mp2_ratio": ([("XMP2", _set("W", "5"))], "vref_nom_v",
                  "MP2 at W 5 instead of 4: the mirror returns 1.25x the stack's current into M1, VREF moves "
                  "off its nominal"),
    "mirror_starved": ([("XMP1", lambda l: _set("L", "20")(_set("W", "0.42")(l))),
                        ("XMP2", lambda l: _set("L", "20")(_set("W", "0.42")(l)))], "vdd_min_v",
                       "MP1/MP2 at W 0.42 L 20 instead of W 4 L 16: their VSG grows and the nvt branch runs out "
                       "of headroom above 3.0 V"),
    "ms1_nvt": ([("XMS1", lambda l: _set("L", "0.9")(l.replace("sky130_fd_pr__nfet_g5v0d10v5",
                                                                "sky130_fd_pr__nfet_03v3_nvt")))],
                "nvt_rating_v", "start-up injector MS1 drawn as an nfet_03v3_nvt: a 3.3-V device with its drain "
                "on the 3.6-V supply"),
    "no_release": ([("XMS2", lambda l: "* MS2 removed by fault 'no_release'")], "iq_ua",
                   "release device MS2 deleted: the start-up node stays high and MS1 keeps driving VDD into n1"),
    "m1_wide": ([("XM1", _set("W", "12"))], "tc_ppm",
                "M1 at W 12 instead of 4.6: the overdrive difference no longer balances the threshold "
                "difference's slope"),
    "no_cascode": ([("XMT", _shorted)] + [(f"XM2_{i}", _shorted) for i in range(1, 8)], "line_mv_per_v",
                   "the nvt cascode and seven of the eight stack devices shorted: one nvt at L 0.9 whose DIBL "
                   "follows the supply"),
    "vref_to_vdd": ([(None, ("vthref", "CFAULT VDD VREF 60p"))], "psrr_1k_db",
                    "a 60 pF capacitor from VREF to VDD (a filter capacitor returned to the wrong rail): "
                    "the supply reaches VREF at 1 kHz"),
    "nostart": ([("XMS1", lambda l: "* MS1 removed by fault 'nostart'"), (None, ("vthref", "CFAULT n1 VSS 50p"))],
                "tstart_us", "start-up injector MS1 deleted, with 50 pF on n1 (a filter capacitor on the bias "
                "node): the loop must then start from the nvt stack's leakage alone"),
    "cap_only": ([(None, ("vthref", "CFAULT n1 VSS 50p"))], "",
                 "50 pF on n1 with the start-up in place (the control of 'nostart')"),
    "m1_small": ([("XM1", lambda l: _set("L", "0.8")(_set("W", "0.46")(l)))], "mc_sigma_pct",
                 "M1 at W 0.46 L 0.8 (same W/L, a hundredth of the area): its threshold mismatch grows tenfold"),
    "ms2_weak": ([("XMS2", lambda l: _set("L", "20")(_set("W", "0.42")(l)))], "yield_pct",
                 "release device MS2 at W 0.42 L 20 instead of W 4 L 1: cold, where the chain is strongest and "
                 "MS2's threshold highest, it cannot hold the start-up node low and MS1 keeps injecting"),
}


def make_fault(name: str) -> Path:
    """build/dut/vthref_fault_<name>.spice from the fresh schematic netlist."""
    from .netlist import NetlistError, join_continuations

    edits, _row, _why = FAULTS[name]
    lines = join_continuations(xschem_netlist(BLOCK).read_text())
    for inst, edit in edits:
        if inst is None:
            sub, text = edit
            at = [i for i, l in enumerate(lines) if l.lower().startswith(f".subckt {sub} ")]
            if len(at) != 1:
                raise NetlistError(f"fault '{name}': subckt {sub} found {len(at)} times")
            lines.insert(at[0] + 1, text)
            continue
        hits = [i for i, l in enumerate(lines) if l.split()[:1] == [inst]]
        if len(hits) != 1:
            raise NetlistError(f"fault '{name}': instance {inst} found {len(hits)} times in the {BLOCK} netlist")
        new = edit(lines[hits[0]])
        if new == lines[hits[0]]:
            raise NetlistError(f"fault '{name}': the edit did not change {inst}")
        lines[hits[0]] = new
    out = BUILD / "dut" / f"{BLOCK}_fault_{name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


# ---------------------------------------------------------------- plots
def plots(conds: list[Condition], extra: dict, dut="sch") -> list[Path]:
    """docs/img/vthref_{vref_temp,vref_supply,psrr,start,mc}.png (sch only; other variants get a suffix)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from .ngspice import ROOT

    img = ROOT / "docs" / "img"
    img.mkdir(parents=True, exist_ok=True)
    sfx = "" if dut == "sch" else "_" + str(dut).replace(":", "_").replace("/", "_")[-30:]
    out = []

    def save(fig, name):
        fig.tight_layout()
        fig.savefig(img / f"vthref_{name}{sfx}.png", dpi=110)
        plt.close(fig)
        out.append(img / f"vthref_{name}{sfx}.png")

    fig, ax = plt.subplots(figsize=(6, 4))
    for c in conds:
        if VDD_NOM in c.temp_curves:
            t, v = c.temp_curves[VDD_NOM]
            ax.plot(t, v * 1e3, label=f"{c.corner} (TC {c.tc_ppm(VDD_NOM):.0f} ppm/C)")
    ax.set(xlabel="temperature (C)", ylabel="VREF (mV)", title="vthref VREF against temperature, VDD 3.3 V")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, "vref_temp")
    fig, ax = plt.subplots(figsize=(6, 4))
    for c in conds:
        if c.supply is not None:
            ax.plot(c.supply[0], c.supply[1] * 1e3, label=c.label)
    ax.axvspan(VDD_LO, VDD_HI, color="g", alpha=0.06, label="supply range")
    ax.set(xlabel="VDD (V)", ylabel="VREF (mV)", title="vthref VREF against supply (1 V/ms ramp)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, "vref_supply")
    fig, ax = plt.subplots(figsize=(6, 4))
    for c in conds:
        for v, (f, db) in c.psrr.items():
            ax.semilogx(f, db, label=f"{c.label} {v:g} V")
    ax.set(xlabel="frequency (Hz)", ylabel="VREF / VDD (dB)", title="vthref supply rejection")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, "psrr")
    fig, ax = plt.subplots(figsize=(6, 4))
    for c in conds:
        for v, (t, vr) in c.start.items():
            ax.plot(t * 1e6, vr * 1e3, label=f"{c.label} {v:g} V")
    ax.set(xlabel="time (us)", ylabel="VREF (mV)", title="vthref start-up, supply ramp 0 -> VDD in 10 us")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, "start")
    if extra.get("mc"):
        fig, ax = plt.subplots(figsize=(6, 4))
        ax.hist([r[1] * 1e3 for r in extra["mc"]], bins=12, alpha=0.7, label="27 C, 3.3 V")
        if extra.get("yield"):
            ax.hist([r[1] * 1e3 for r in extra["yield"]], bins=12, alpha=0.5, label="-40 C, 3.0 V")
        ax.set(xlabel="VREF (mV)", ylabel="samples", title="vthref Monte Carlo (mc_mm, fixed seeds)")
        ax.legend(fontsize=8)
        save(fig, "mc")
    return out
