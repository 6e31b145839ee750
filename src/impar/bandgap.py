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

from . import flat
from .ngspice import BUILD, CASES, NgspiceError, fill, nodeset_from_raw, nproc, run_many
from .netlist import NetlistError, dut_file, join_continuations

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
# v3 (issue 11): at 0.2 us the temperature bench's start-up was not settled at its read time
# (0.8 mV between 50 and 59 us at tt 3.3 V) and its TC read 7.39 ppm/C against 4.80 at 0.1 us and
# 4.75 at 0.05 us: a numerical tail of the trapezoidal step, not the circuit's (it went with the
# step, not with the time).  The start-up-based benches run at 0.1 us since.
TMAX = {"temp": 0.1e-6, "supply": 2e-6, "settle": 0.1e-6, "start": 0.1e-6, "slow": 1e-6, "mc": 0.1e-6}
T_MC_EARLY = 4e-6       # an MC sample has settled when VREF moved < 0.1 % over the last 4 us
# 10-C steps and the 125-C end point: the box TC needs the extremes, the curve is smooth
TEMPS = " ".join(str(t) for t in list(range(-40, 121, 10)) + [125])
# CI's temperature grid (tests' fixtures): every 20 C and 125 C, half the sweep's transients.  On the
# stacked-leg v3 (make's 18-point runs, every CI corner and supply) its box TC read 0.967-1.000 of the
# 10-C grid's: schematic 4.31 against 4.45 ppm/C at worst, extracted the same to the digit.
TEMPS_CI = "-40 -20 0 20 40 60 80 100 125"


START_WINDOW = 0.2      # VREF within +-20 % of the nominal is a started reference, even a poorly
                        # regulated one; 0 V, VDD or a half-started state is not
SETTLE_V = 1e-3         # a TC-sweep point has settled when VREF moved < 1 mV from 50 to 59 us
DUT_PINS = ("VDD", "VSS", "VREF", "TRIM[2]", "TRIM[1]", "TRIM[0]")   # pin order every bandgap bench
                        # instantiates (XDUT vdd 0 vref 0 0 0 bandgap: TRIM on VSS, code 000)
LOOP_VDDS = (2.5, 5.5)  # loop gain at both supply ends
PROBE_F = (1.0, 1e9, 20)            # loop-gain sweep: from, to (Hz), points per decade
RING_WINDOW = {"start": 30e-6, "slow": 50e-6}    # end of each start-up transient where VREF must be still
                        # (the 1-ms ramp: VREF lags the 5.5-V/ms ramp by about 2.4 mV and settles within 20 us)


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
    loop: dict = field(default_factory=dict)          # vdd -> {"pm", "gm", "ugf", "dc_db"}
    loop_curve: dict = field(default_factory=dict)    # vdd -> (f, dB, degrees)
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

    def line_slope_mv_per_v(self, span: float = 0.5, lo: float = 2.5, hi: float = 5.5) -> float:
        """Steepest |dVREF/dVDD| over any `span`-wide window of lo..hi (mV/V): the end-point
        line regulation can hide a kink in between."""
        v0 = np.arange(lo, hi - span + 1e-9, 0.01)
        return float(np.max(np.abs([self.vref_at(x + span) - self.vref_at(x) for x in v0])) / span * 1e3)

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


BENCHES = ("temp", "supply", "ac", "loop", "start", "slow")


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
    # the temperature sweeps are the long decks: one per supply, queued first, so that the
    # pool's cores end together (one deck for all supplies left one core idle for minutes)
    long_jobs, jobs, keys = [], [], []
    for corner, temp in conditions:
        name = f"{tag}_{corner}_{temp:g}".replace("-", "m")
        common = dict(corner=corner, dut=dut_path, temp=temp, tag=name)
        if "temp" in benches:
            long_jobs += [(fill("bandgap_temp.spice", **common, vdds=f"{v:g}", temps=temps, tmax=tm["temp"]),
                           f"{name}_temp_{v:g}") for v in temp_vdds]
        # always: the DC reference
        jobs.append((fill("bandgap_supply.spice", **common, tmax=tm["supply"], tmax_start=tm["start"]),
                     name + "_supply"))
        if "ac" in benches or "loop" in benches:
            jobs.append((fill("bandgap_settle.spice", **common, vdds="2.5 5.5", tmax=tm["settle"]),
                         name + "_settle"))
        if "start" in benches:
            jobs.append((fill("bandgap_start.spice", **common, vdds="2.5 5.5", tmax=tm["start"],
                              trise=f"{T_RISE:g}", tstop=f"{T_STOP:g}", tstep="0.1u"), name + "_start"))
        if slow_ramp:
            jobs.append((fill("bandgap_start.spice", **{**common, "tag": name + "_slow"}, vdds="2.5 5.5",
                              tmax=tm["slow"], trise="1m", tstop="1.1m", tstep="1u"), name + "_slow"))
        keys.append((corner, temp, name))
    results = run_many(long_jobs + jobs, work, label="bandgap", keep_going=True)
    by_name = {r.deck.stem: r for r in results}
    out = []
    for corner, temp, name in keys:
        c = Condition(corner, temp)
        _read_supply(c, by_name[name + "_supply"], name)
        if "temp" in benches:
            for v in temp_vdds:
                _read_temp(c, by_name[f"{name}_temp_{v:g}"], (v,), len(temps.split()))
        for v in (2.5, 5.5):
            if "start" in benches:
                _read_start(c, c.start, f"start {v:g}", by_name[name + "_start"], f"{name}_start_{v:g}", v,
                            T_STOP)
            if slow_ramp:
                _read_start(c, c.slow_start, f"slow {v:g}", by_name[name + "_slow"], f"{name}_slow_start_{v:g}",
                            v, 1.1e-3)
        out.append(c)
    if "ac" in benches or "loop" in benches:
        _small_signal(out, keys, by_name, dut_path, work, benches)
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


def _small_signal(conds, keys, by_name, dut_path, work, benches) -> None:
    """Second phase: PSRR and loop gain from the settled states of the first.  An AC
    analysis linearises about its own DC solution, which must be the settled one."""
    probe, probe_why = None, None
    if "loop" in benches:
        try:
            probe = probe_netlist(dut_path)
        except NetlistError as e:
            probe_why = f"no loop-gain probe: {e}"
    ac_jobs, where = [], []
    for c, (corner, temp, name) in zip(conds, keys):
        settle = by_name[name + "_settle"]
        for v in (2.5, 5.5):
            try:
                if not _fresh(settle, f"{name}_settle_{v:g}"):
                    raise NgspiceError(f"{settle.deck.name}: settled state at {v:g} V not written")
                ns = nodeset_from_raw(work / f"{name}_settle_{v:g}", work / f"{name}_nodeset_{v:g}.inc")
            except NgspiceError as e:
                for kind in ("ac", "loop"):
                    if kind in benches:
                        c.errors[f"{kind} {v:g}"] = f"no settled state ({_first_line(settle.error or str(e))})"
                continue
            if "ac" in benches:
                ac_jobs.append((fill("bandgap_ac.spice", corner=corner, dut=dut_path, temp=temp, vdd=f"{v:g}",
                                     tag=name, nodeset=ns), f"{name}_ac_{v:g}"))
                where.append(("ac", c, name, v))
            if "loop" in benches and v in LOOP_VDDS:
                if probe is None:
                    c.errors[f"loop {v:g}"] = probe_why
                    continue
                path, b = probe
                tag = f"{name}_loop_{v:g}"
                ac_jobs.append((fill("bandgap_loop.spice", corner=corner, dut=path, temp=temp, vdd=f"{v:g}",
                                     nodeset=ns, probe=probe_control(tag, b)), tag))
                where.append(("loop", c, name, v))
    for (kind, c, name, v), ac in zip(where, run_many(ac_jobs, work, label="bandgap AC", keep_going=True)):
        key = f"{kind} {v:g}"
        vop = [r["vref_op"] for r in ac.records if "vref_op" in r]
        want = "psrr_1k_db" if kind == "ac" else "dc_db"
        got = [r[want] for r in ac.records if want in r]
        if ac.error or not vop or not got:
            c.errors[key] = _first_line(ac.error or f"{ac.deck.name}: no {kind} record")
            continue
        settled = c.vref_at(v) if c.supply is not None and c.dc_ok else None
        if settled is not None and abs(vop[0] - settled) > DC_CHECK_V:
            c.errors[key] = (f"operating point VREF {vop[0]:.4f} V is not the settled {settled:.4f} V "
                             "(false DC solution)")
            continue
        if kind == "ac":
            c.psrr_1k[v] = -got[0]
            d = ac.wrdata(f"{name}_psrr_{v:g}")
            c.psrr[v] = (d[:, 0], d[:, 1])
        else:
            d = ac.wrdata(f"{name}_loop_{v:g}_lg")
            f, db, ph = d[:, 0], d[:, 1], np.unwrap(np.radians(d[:, 3])) * 180 / np.pi
            ph = ph - 360 * round(ph[0] / 360)          # continuous from about 0 at low frequency
            c.loop_curve[v] = (f, db, ph)
            c.loop[v] = loop_margins(f, db, ph)


# ---------------------------------------------------------------- loop-gain probe
def probe_netlist(path: Path) -> tuple[Path, str]:
    """Copy of a bandgap netlist with its own loop opened for AC at the mirror gate pg:
    the output stage's drain moves to a new node lga, and inside `bandgap` a 0-V source
    Vlg from the pg net to lga and a 0-A source Ilg into the pg net carry the Tian probe.
    Returns (path, the pg-side node).  Same subckt name and pins, so it is a DUT like any.

    Hierarchical netlist (schematic, rtc, faults): the top-level instance of bandgap_ea
    gets lga on its pg port.  Flat netlist (RC-extracted): nets are the clusters of nodes
    joined by parasitic resistors; pg is the gate net of the diode-connected PMOS on VDD
    (M0), and every NMOS with its drain on it (the output stage's fingers) moves to lga,
    the source sitting at the first finger's former drain node."""
    path = Path(path)
    text = path.read_text()
    subs = flat.subckts(text)
    if "bandgap" not in subs:
        raise NetlistError(f"{path.name}: no subckt bandgap")
    lines = join_continuations(text)
    out, cur, b, moved = [], None, None, 0
    if "bandgap_ea" in subs:
        k = subs["bandgap_ea"].ports.index("pg") if "pg" in subs["bandgap_ea"].ports else -1
        if k < 0:
            raise NetlistError(f"{path.name}: bandgap_ea has no port pg")
        for line in lines:
            w = line.split()
            if w and w[0].lower() == ".subckt":
                cur = w[1].lower()
            elif w and w[0].lower() == ".ends" and cur == "bandgap":
                out += ["* loop-gain probe at pg (impar.bandgap.probe_netlist)",
                        f"Vlg {b} lga dc 0 ac 0", f"Ilg 0 {b} dc 0 ac 0"]
                cur = None
            elif cur == "bandgap" and w and w[-1].lower() == "bandgap_ea":
                b = w[1 + k]
                w[1 + k] = "lga"
                line = " ".join(w)
                moved += 1
            out.append(line)
    else:
        b, out, moved = _probe_flat(lines, subs["bandgap"])
    if moved == 0 or b is None:
        raise NetlistError(f"{path.name}: no output stage driving the mirror gate pg found")
    dst = BUILD / "dut" / f"{path.stem}_loop.spice"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(out) + "\n")
    return dst, b


def _probe_flat(lines: list[str], top) -> tuple[str | None, list[str], int]:
    parent: dict[str, str] = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    devs, cur = [], None
    for i, line in enumerate(lines):
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            cur = w[1].lower()
        elif w[0].lower() == ".ends":
            cur = None
        elif cur == "bandgap" and w[0][0] in "Rr" and len(w) >= 4:
            parent[find(w[1])] = find(w[2])
        elif cur == "bandgap" and w[0][0] in "Xx":
            k = next((j for j, x in enumerate(w) if x.lower().startswith("sky130_fd_pr__")), 0)
            if k == 5:
                devs.append((i, w[5].lower(), w[1:5]))
    vdd = find("VDD")
    diode = [n for _i, m, n in devs if "pfet" in m and find(n[0]) == find(n[1]) and find(n[2]) == vdd]
    gates = {find(n[1]) for n in diode}
    # v3: the cascode bias diode MB (pgc) is one too; pg is the one that also gates the
    # mirror's legs (PMOS, source on VDD, not diode-connected: M1-M4), pgc gates only the
    # cascodes (sources x1-x3)
    legs = {find(n[1]) for _i, m, n in devs
            if "pfet" in m and find(n[2]) == vdd and find(n[0]) != find(n[1])}
    gates = gates & legs if len(gates) > 1 else gates
    if len(gates) != 1:
        raise NetlistError(f"flat netlist: {len(gates)} diode-connected PMOS gate nets on VDD (expected the mirror's one)")
    pg = gates.pop()
    drivers = [(i, n) for i, m, n in devs if "nfet" in m and find(n[0]) == pg]
    out = list(lines)
    b = drivers[0][1][0] if drivers else None
    for i, _n in drivers:
        w = out[i].split()
        w[1] = "lga"
        out[i] = " ".join(w)
    ends = max(j for j, l in enumerate(out) if l.split()[:1] and l.split()[0].lower() == ".ends")
    out[ends:ends] = ["* loop-gain probe at pg (impar.bandgap.probe_netlist)",
                      f"Vlg {b} lga dc 0 ac 0", f"Ilg 0 {b} dc 0 ac 0"]
    return b, out, len(drivers)


def probe_control(tag: str, b: str) -> str:
    """Control lines of the Tian probe at the break lga (driver side) -> b (mirror side)."""
    text = (CASES / "ldo_probe.ctl").read_text()
    lo, hi, pts = PROBE_F
    for k, val in (("{PTS}", str(pts)), ("{FSTART}", f"{lo:g}"), ("{FSTOP}", f"{hi:g}"), ("{TAG}", tag),
                   ("{V}", "v.xdut.vlg"), ("{I}", "i.xdut.ilg"), ("{A}", "xdut.lga"), ("{B}", f"xdut.{b}")):
        text = text.replace(k, val)
    return text


def loop_margins(f: np.ndarray, db: np.ndarray, ph: np.ndarray) -> dict:
    """Unity-gain frequency, phase margin and gain margin of a loop gain (dB; degrees,
    continuous from about 0 at low frequency for negative feedback).  PM at the last
    0-dB crossing; GM at the first -180-degree crossing above the unity-gain frequency
    (+inf when there is none)."""
    if db[0] <= 0:
        return {"ugf": 0.0, "pm": -math.inf, "gm": -math.inf, "dc_db": float(db[0])}
    down = np.where((db[:-1] > 0) & (db[1:] <= 0))[0]
    if not len(down):
        return {"ugf": math.inf, "pm": -math.inf, "gm": -math.inf, "dc_db": float(db[0])}
    i = down[-1]
    x = (0 - db[i]) / (db[i + 1] - db[i])
    ugf = float(f[i] * (f[i + 1] / f[i]) ** x)
    pm = float(180 + ph[i] + x * (ph[i + 1] - ph[i]))
    cross = np.where((ph[:-1] > -180) & (ph[1:] <= -180) & (np.arange(len(ph) - 1) >= i))[0]
    gm = math.inf
    if len(cross):
        j = cross[0]
        y = (-180 - ph[j]) / (ph[j + 1] - ph[j])
        gm = float(-(db[j] + y * (db[j + 1] - db[j])))
    return {"ugf": ugf, "pm": pm, "gm": gm, "dc_db": float(db[0])}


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
            add("line_slope_mv_per_v", c.label, c.line_slope_mv_per_v())
            low = [f"{v:g} V: {c.vref_at(v):.4g} V" for v in (2.5, 5.5) if not started(c.vref_at(v), nominal)]
            add("line_mv_per_v", c.label + (f" (not started at {', '.join(low)})" if low else ""),
                c.line_mv_per_v())
        if 5.5 in c.temp_idd:
            # reported: the supply current at 5.5 V, worst over the whole temperature sweep
            add("iq_max_ua", f"{c.corner} 5.5V {c.temp_curves[5.5][0].min():g}..{c.temp_curves[5.5][0].max():g}C",
                float(np.max(np.abs(c.temp_idd[5.5])) * 1e6))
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
        for v in LOOP_VDDS:
            if v in c.loop:
                m = c.loop[v]
                lab = f"{c.label} {v:g}V"
                add("loop_pm_deg", f"{lab} (UGF {m['ugf'] / 1e3:.3g} kHz, DC {m['dc_db']:.1f} dB)", m["pm"])
                add("loop_gm_db", lab, m["gm"])
            elif f"loop {v:g}" in c.errors:
                for key in ("loop_pm_deg", "loop_gm_db"):
                    add(key, f"{c.label} {v:g}V: {c.errors[f'loop {v:g}']}", math.nan)
        for kind, curves, t_stop in (("start", c.start, T_STOP), ("slow", c.slow_start, 1.1e-3)):
            for v in (2.5, 5.5):
                lab = f"{c.label} {v:g}V " + ("10us-ramp" if kind == "start" else "1ms-ramp")
                if v in curves:
                    add("ring_mv", lab, ring_mv(*curves[v], t_stop, RING_WINDOW[kind]))
                elif f"{kind} {v:g}" in c.errors:
                    add("ring_mv", f"{lab}: {c.errors[f'{kind} {v:g}']}", math.nan)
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


def ring_mv(t: np.ndarray, v: np.ndarray, t_stop: float, window: float) -> float:
    """Peak-to-peak of VREF (mV) over the last `window` of a start-up transient: a
    settled reference is still to microvolts; a loop that oscillates (a relaxation
    oscillation after start-up, or ringing that has not died out) is not."""
    keep = t >= t_stop - window
    return float((v[keep].max() - v[keep].min()) * 1e3)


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
