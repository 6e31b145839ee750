"""LDO characterisation: runs the benches of tests/cases/ldo_*.spice with the real
bandgap feeding the LDO and turns their waveforms into the figures of spec/ldo.csv.

Per condition (process corner, temperature), one ngspice process per bench:
  ldo_tran   power-up, VOUT at 0 / 1 / 5 mA, the 0 -> 5 -> 0 mA step, node values
  ldo_dc     slow supply ramps: line regulation, quiescent current, dropout
  ldo_start  start-up on a 10-us supply ramp
  ldo_ac     (second round, one deck per load) loop gain by a Tian probe and PSRR,
             from an operating point seeded with the transient's node values
Loops over supply and load stay inside ngspice.

The one entry point flow.py uses is figures(dut, full, mc, plots) -> (figs, extra).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .netlist import NetlistError, dut_file, join_continuations
from .ngspice import BUILD, CASES, NgspiceError, fill, nproc, run_many

CI_CONDITIONS = [("tt", 27), ("ss", 125), ("ff", -40)]
FULL_CONDITIONS = CI_CONDITIONS + [(p, t) for p in ("tt", "ss", "ff", "sf", "fs", "hl", "lh")
                                   for t in (-40, 27, 125) if (p, t) not in CI_CONDITIONS]

VIN_NOM = 3.3            # supply of the transient and AC benches
T_EDGE = 100e-9          # load-step edge (spec/ldo.csv dip_mv)
T0, T1, T2, T3 = 50e-6, 65e-6, 80e-6, 90e-6   # ldo_tran: step up at T0, down at T1, 1 mA at T2
TRAN_STEP = "20n"
OP_CHECK_V = 2e-3        # AC operating point must agree with the transient's VOUT
SETTLE_BAND = 0.01       # settling: within 1 % of the final value
START_TRISE = 10e-6
START_TSTOP = 80e-6
START_RUNS = [(5.5, 1e9), (2.5, 1.8 / 5e-3), (3.3, 1e9)]   # (VIN, load resistor)
DC_LOADS = (0.0, 5e-3)
PROBE_PTS = 40

# Pass-device safe operating limit used for the start-up check: g5v0d10v5 devices are
# specified for 5.5 V across gate oxide and junction in normal operation (kit docs:
# "5V devices ... 10.5V drain" for the drain; 5.5 V is the operating maximum we use).
PASS_SAFE_V = 5.5


def label(corner: str, temp: float, extra: str = "") -> str:
    return f"{corner} {temp:g}C" + (f" {extra}" if extra else "")


# ------------------------------------------------------------------ netlists
def _subckt_lines(text: str, name: str) -> tuple[str, list[str]]:
    lines = join_continuations(text)
    start = [i for i, l in enumerate(lines) if l.lower().startswith(f".subckt {name.lower()} ")]
    if len(start) != 1:
        raise NetlistError(f"subckt {name} found {len(start)} times")
    body = []
    for l in lines[start[0] + 1:]:
        if l.lower().startswith(".ends"):
            break
        body.append(l)
    return lines[start[0]], body


def internal_nodes(text: str, name: str) -> list[str]:
    """Every node of subckt `name` that is not a port (for .nodeset)."""
    head, body = _subckt_lines(text, name)
    ports = {p.lower() for p in head.split()[2:]}
    nodes = set()
    for l in body:
        toks = l.split()
        if not toks or toks[0][0] not in "XxMmRrCcQqDd":
            continue
        for t in toks[1:]:
            if "=" in t or t.lower().startswith("sky130_fd_pr__"):
                break
            nodes.add(t.lower())
    return sorted(nodes - ports - {"0", "gnd"})


def probe_netlist(path: Path) -> Path:
    """The DUT netlist with a 5th port PD on the pass device's drain (subckt ldo_probe).

    Made from the same netlist the other benches use (schematic, rtc or fault), so the
    loop measured is the loop signed off."""
    text = Path(path).read_text()
    lines = join_continuations(text)
    out, n_head, n_pass = [], 0, 0
    for l in lines:
        toks = l.split()
        if toks[:2] == [".subckt", "ldo"]:
            l = l.replace(".subckt ldo ", ".subckt ldo_probe ", 1) + " PD"
            n_head += 1
        elif toks[:1] == ["XMP"]:
            if toks[1] != "VOUT":
                raise NetlistError(f"{path}: pass device XMP drain is '{toks[1]}', expected VOUT")
            toks[1] = "PD"
            l = " ".join(toks)
            n_pass += 1
        out.append(l)
    if n_head != 1 or n_pass != 1:
        raise NetlistError(f"{path}: cannot make the probe netlist (subckt {n_head}, XMP {n_pass})")
    dst = BUILD / "dut" / f"{Path(path).stem}_probe.spice"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(out) + "\n")
    return dst


def cout_pf(path: Path) -> float:
    """On-chip output capacitance from the netlist: cap_mim_m3_1 between VOUT and VSS,
    2.0 fF/um^2 on (W+0.15)(L+0.15) (kit rule, see docs/kit-notes)."""
    _, body = _subckt_lines(Path(path).read_text(), "ldo")
    total = 0.0
    for l in body:
        toks = l.split()
        if len(toks) > 3 and toks[3] == "sky130_fd_pr__cap_mim_m3_1" and {toks[1], toks[2]} == {"VOUT", "VSS"}:
            p = dict(t.split("=", 1) for t in toks[4:] if "=" in t)
            total += 2.0e-3 * (float(p["W"]) + 0.15) * (float(p["L"]) + 0.15) * float(p.get("m", 1))
    return total


def probe_control(tag: str, fstart: float = 1, fstop: float = 1e9, pts: int = PROBE_PTS) -> str:
    text = (CASES / "ldo_probe.ctl").read_text()
    return (text.replace("{PTS}", str(pts)).replace("{FSTART}", f"{fstart:g}")
            .replace("{FSTOP}", f"{fstop:g}").replace("{TAG}", tag))


def margins(f: np.ndarray, db: np.ndarray, ph: np.ndarray) -> dict:
    """Unity-gain frequency, phase margin and gain margin of a loop gain (dB, degrees).

    The phase is continuous from 0 (negative feedback, positive DC gain).  PM is taken
    at the last 0-dB crossing (conservative when the gain rises again); GM at the first
    -180-degree crossing above the UGF, +inf when there is none."""
    if db[0] <= 0:
        return {"ugf": 0.0, "pm": -math.inf, "gm": -math.inf, "dc_db": float(db[0])}
    down = np.where((db[:-1] > 0) & (db[1:] <= 0))[0]
    if not len(down):
        return {"ugf": math.inf, "pm": -math.inf, "gm": -math.inf, "dc_db": float(db[0])}
    i = down[-1]
    x = (0 - db[i]) / (db[i + 1] - db[i])
    ugf = float(f[i] * (f[i + 1] / f[i]) ** x)
    pm = float(180 + ph[i] + x * (ph[i + 1] - ph[i]))
    cross = np.where((ph[:-1] > -180) & (ph[1:] <= -180))[0]
    gm = math.inf
    if len(cross):
        j = cross[0]
        y = (-180 - ph[j]) / (ph[j + 1] - ph[j])
        gm = float(-(db[j] + y * (db[j + 1] - db[j])))
    return {"ugf": ugf, "pm": pm, "gm": gm, "dc_db": float(db[0])}


# ------------------------------------------------------------------ benches
@dataclass
class Condition:
    corner: str
    temp: float
    vout: dict = field(default_factory=dict)        # load mA -> V (transient, VIN 3.3)
    nodes: dict = field(default_factory=dict)       # load mA -> {node: V}
    iq_tran_ua: float = math.nan                    # LDO supply current at 0 mA, 3.3 V
    ibg_ua: float = math.nan                        # bandgap supply current
    step: tuple | None = None                       # (t, vout) of the load step
    dc: dict = field(default_factory=dict)          # load mA -> (t, vin, vout, ivin, ibg)
    start: dict = field(default_factory=dict)       # (vin, load mA) -> (t, vout, vin, x)
    lg: dict = field(default_factory=dict)          # load mA -> (f, db, ph)
    lgm: dict = field(default_factory=dict)         # load mA -> margins()
    vop: dict = field(default_factory=dict)         # load mA -> VOUT of the AC op
    psrr: dict = field(default_factory=dict)        # load mA -> (f, dB)
    psrr_1k: dict = field(default_factory=dict)     # load mA -> dB (positive = rejection)

    @property
    def label(self) -> str:
        return label(self.corner, self.temp)

    # -- load step
    def step_figures(self) -> dict:
        t, v = self.step
        before = v[(t > T0 - 1e-6) & (t <= T0)]
        v0 = float(before[-1])
        up = (t >= T0) & (t < T1)
        dn = (t >= T1) & (t < T2)
        v5 = float(v[up][-1])
        vend = float(v[dn][-1])
        dip = v0 - float(v[up].min())
        over_up = max(0.0, float(v[up].max()) - v5)
        over = float(v[dn].max()) - v5
        return {"dip_mv": dip * 1e3, "ring_mv": over_up * 1e3, "overshoot_mv": over * 1e3,
                "settle_up_us": _settle(t[up], v[up], v5, T0) * 1e6,
                "settle_down_us": _settle(t[dn], v[dn], vend, T1) * 1e6,
                "load_reg_mv_per_ma": (v0 - v5) * 1e3 / 5.0}

    # -- supply ramps
    def _ramp(self, load_ma: float, up: bool):
        t, vin, vout, ivin, ibg = self.dc[load_ma]
        sel = (t >= 40e-6) & (t <= 3.04e-3) if up else (t >= 3.1e-3)
        return vin[sel], vout[sel], ivin[sel], ibg[sel]

    def vout_at(self, vin_v: float, load_ma: float, up: bool = True) -> float:
        vin, vout, _, _ = self._ramp(load_ma, up)
        order = np.argsort(vin)
        return float(np.interp(vin_v, vin[order], vout[order]))

    def line_mv_per_v(self, load_ma: float) -> float:
        return (self.vout_at(5.5, load_ma) - self.vout_at(2.5, load_ma)) / 3.0 * 1e3

    def iq_ua(self, vin_v: float = 5.5) -> tuple[float, float]:
        """(LDO quiescent current incl. divider, bandgap current) at 0 mA, uA."""
        vin, _, ivin, ibg = self._ramp(0.0, True)
        order = np.argsort(vin)
        i_all = -float(np.interp(vin_v, vin[order], ivin[order]))
        i_bg = float(np.interp(vin_v, vin[order], ibg[order]))
        return (i_all - i_bg) * 1e6, i_bg * 1e6

    def dropout_mv(self, load_ma: float = 5.0) -> float:
        """VIN - VOUT where VOUT has fallen 1 % below its value at 3.3 V (falling ramp)."""
        vin, vout, _, _ = self._ramp(load_ma, False)
        ref = self.vout_at(3.3, load_ma, up=False)
        low = vout < 0.99 * ref
        if not low.any():
            return math.nan     # never dropped out within the ramp: not measured
        k = np.where(low)[0][0]
        if k == 0:
            return math.inf
        x = (0.99 * ref - vout[k - 1]) / (vout[k] - vout[k - 1])
        vi = vin[k - 1] + x * (vin[k] - vin[k - 1])
        return float((vi - 0.99 * ref) * 1e3)

    def ramp_agreement_mv(self, load_ma: float) -> float:
        """Largest up/down disagreement of VOUT between 2.6 and 5.4 V (a slow ramp is DC)."""
        grid = np.linspace(2.6, 5.4, 15)
        return float(max(abs(self.vout_at(v, load_ma, True) - self.vout_at(v, load_ma, False))
                         for v in grid) * 1e3)

    # -- start-up
    def start_figures(self, vin_v: float, load_ma: float) -> dict:
        t, vout, vin, x = self.start[(vin_v, load_ma)]
        final = float(vout[-1])
        return {"settle_us": _settle(t, vout, final, 0.0) * 1e6, "vout_final": final,
                "vout_peak": float(vout.max()),
                "vgs_peak": float(np.max(vin - x)), "vds_peak": float(np.max(vin - vout))}


def _settle(t: np.ndarray, v: np.ndarray, final: float, t_start: float) -> float:
    out = np.abs(v - final) > SETTLE_BAND * abs(final)
    if not out.any():
        return 0.0
    last = np.where(out)[0][-1]
    if last + 1 >= len(t):
        return math.inf
    return float(t[last + 1] - t_start)


def _name(tag: str, corner: str, temp: float) -> str:
    return f"{tag}_{corner}_{temp:g}".replace("-", "m")


def _node_meas(nodes: list[str], at: float, key: str) -> str:
    out = []
    for i, n in enumerate(nodes):
        out.append(f"meas tran nv{i} find v({n}) at={at:g}")
        out.append(f'echo "@r {key}=1 node={n} v=$&nv{i}"')
    return "\n".join(out)


def characterise(conditions=CI_CONDITIONS, dut: str = "sch", tag: str = "ldo",
                 ac: bool = True, dc: bool = True, start: bool = True, tran: bool = True,
                 edge: float = T_EDGE, dc_loads=DC_LOADS, progress: bool = True) -> list[Condition]:
    """Run the benches at each (corner, temperature).

    tran=False skips the power-up/load-step transient (then ac is impossible: its
    operating point is seeded from that transient); edge > 100 ns turns the load step
    into a slow ramp when only the DC node values are wanted (cheaper)."""
    if ac and not tran:
        raise ValueError("the AC benches need the transient's node values (tran=True)")
    bg = dut_file("bandgap", "sch")
    ldo = dut_file("ldo", dut)
    nodes = ([f"xldo.{n}" for n in internal_nodes(ldo.read_text(), "ldo")] +
             [f"xbg.{n}" for n in internal_nodes(bg.read_text(), "bandgap")] + ["vref", "vout"])
    work = BUILD / "sim" / tag
    jobs = []
    for corner, temp in conditions:
        name = _name(tag, corner, temp)
        common = dict(corner=corner, temp=temp, bg=bg, dut=ldo, tag=name)
        meas = _node_meas(nodes, T0, "n0") + "\n" + _node_meas(nodes, T1, "n5")
        if tran:
            jobs.append((fill("ldo_tran.spice", **common, vin=VIN_NOM, t0=f"{T0:g}", t1=f"{T1:g}",
                              t2=f"{T2:g}", t3=f"{T3:g}", tedge=f"{edge:g}",
                              tstep=TRAN_STEP if edge <= T_EDGE else "100n", nodemeas=meas), name + "_tran"))
        if dc:
            jobs.append((fill("ldo_dc.spice", **common, loads=" ".join(f"{l:g}" for l in dc_loads)),
                         name + "_dc"))
        if start:
            runs = []
            for v, rl in START_RUNS:
                runs += [f"alterparam vfin={v:g}", f"alterparam rl={rl:g}", "reset",
                         f"tran 20n {START_TSTOP:g} uic",
                         f"wrdata {{WORK}}/{name}_start_{v:g}_{rl:g} v(vout) v(vin) v(xldo.x)"]
            jobs.append((fill("ldo_start.spice", **common, trise=f"{START_TRISE:g}",
                              runs="\n".join(runs)), name + "_start"))
    res = {r.deck.stem: r for r in run_many(jobs, work, label=f"ldo {dut}", progress=progress)}
    conds = []
    for corner, temp in conditions:
        name = _name(tag, corner, temp)
        c = Condition(corner, temp)
        c.edge = edge
        if tran:
            tr = res[name + "_tran"]
            rec = [r for r in tr.records if "vout0" in r][0]
            c.vout = {0.0: rec["vout0"], 5.0: rec["vout5"], 1.0: rec["vout1"]}
            c.ibg_ua = rec["ibg0"] * 1e6
            c.iq_tran_ua = -(rec["ivin0"] + rec["ibg0"]) * 1e6
            for key, load in (("n0", 0.0), ("n5", 5.0)):
                c.nodes[load] = {r["node"]: r["v"] for r in tr.records if key in r}
            d = tr.wrdata(f"{name}_tran")
            c.step = (d[:, 0], d[:, 1])
        if dc:
            for l in dc_loads:
                d = res[name + "_dc"].wrdata(f"{name}_dc_{l:g}")
                c.dc[l * 1e3] = (d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7])
        if start:
            for v, rl in START_RUNS:
                d = res[name + "_start"].wrdata(f"{name}_start_{v:g}_{rl:g}")
                load = 0.0 if rl > 1e6 else round(1.8 / rl * 1e3, 3)
                c.start[(v, load)] = (d[:, 0], d[:, 1], d[:, 3], d[:, 5])
        conds.append(c)
    if ac:
        ac_round(conds, ldo, bg, tag, progress)
    return conds


def ac_round(conds: list[Condition], ldo: Path, bg: Path, tag: str, progress: bool = True):
    probe = probe_netlist(ldo)
    work = BUILD / "sim" / tag
    jobs = []
    for c in conds:
        for load in (0.0, 5.0):
            name = _name(tag, c.corner, c.temp) + f"_ac{load:g}"
            ns = c.nodes[load]
            if not ns:
                raise NgspiceError(f"{c.label}: no node values from the transient for {load:g} mA")
            nodeset = [".nodeset " + " ".join(f"v({n})={v:.6g}" for n, v in list(ns.items())[i:i + 6])
                       for i in range(0, len(ns), 6)]
            nodeset.append(f".nodeset v(a)={ns['vout']:.6g} v(b)={ns['vout']:.6g}")
            nodeset = [l.replace("v(vout)=", "v(b)=") if "v(vout)" in l else l for l in nodeset]
            jobs.append((fill("ldo_ac.spice", corner=c.corner, temp=c.temp, bg=bg, dut=probe,
                              vin=VIN_NOM, il=f"{load * 1e-3:g}", nodeset="\n".join(nodeset),
                              pts=PROBE_PTS, tag=name, probe=probe_control(name)), name))
    res = {r.deck.stem: r for r in run_many(jobs, work, label="ldo ac", progress=progress)}
    for c in conds:
        for load in (0.0, 5.0):
            name = _name(tag, c.corner, c.temp) + f"_ac{load:g}"
            r = res[name]
            c.vop[load] = r.one("vop")
            if abs(c.vop[load] - c.vout[load]) > OP_CHECK_V:
                raise NgspiceError(f"{r.deck.name}: AC operating point VOUT {c.vop[load]:.4f} V differs from "
                                   f"the transient's {c.vout[load]:.4f} V: false DC solution")
            w = r.wrdata(f"{name}_lg")
            c.lg[load] = (w[:, 0], w[:, 1], w[:, 3])
            c.lgm[load] = margins(*c.lg[load])
            p = r.wrdata(f"{name}_psrr")
            c.psrr[load] = (p[:, 0], p[:, 1])
            c.psrr_1k[load] = -r.one("psrr_1k_db")


# ------------------------------------------------------------------ probe self-check
def probe_check(tag: str = "ldo_probe_check") -> dict:
    """The Tian probe on the ideal two-pole loop of ldo_hand.PROBE_LOOP: its phase margin
    against the closed-form one (the test holds them within 1 degree)."""
    from .ldo_hand import PROBE_LOOP, probe_loop_hand

    deck = fill("ldo_probe_check.spice", **{k: f"{v:.9g}" for k, v in PROBE_LOOP.items()},
                probe=probe_control(tag, 1, 1e9, 100))
    r = run_many([(deck, tag)], BUILD / "sim" / tag, label="probe check", progress=False)[0]
    w = r.wrdata(f"{tag}_lg")
    m = margins(w[:, 0], w[:, 1], w[:, 3])
    hand = probe_loop_hand()
    return {"pm_probe": m["pm"], "ugf_probe": m["ugf"], "dc_db_probe": m["dc_db"],
            "pm_hand": hand["pm"], "ugf_hand": hand["ugf"], "dc_db_hand": 20 * math.log10(hand["a0"])}


# ------------------------------------------------------------------ Monte Carlo
MC_SANE = (1.6, 2.0)        # VOUT of a sample outside this is not trusted from an op


def monte_carlo(seeds, seed_nodes: dict, dut: str = "sch", temp: float = 27, vin: float = VIN_NOM,
                corner: str = "mc_mm", tag: str = "ldomc", progress: bool = True) -> np.ndarray:
    """VOUT of each seed (process + mismatch), unloaded, VIN 3.3 V: rows (seed, vout, fb, vref).

    One ngspice process per block of seeds, `setseed N` + `reset` per sample; the operating
    point starts from the tt transient's node values (.nodeset).  A sample whose VOUT or
    FB - VREF is implausible is re-run as a power-up transient (no false DC point is kept)."""
    bg, ldo = dut_file("bandgap", "sch"), dut_file("ldo", dut)
    seeds = list(seeds)
    nodeset = "\n".join(".nodeset " + " ".join(f"v({n})={v:.6g}" for n, v in list(seed_nodes.items())[i:i + 6])
                        for i in range(0, len(seed_nodes), 6))
    n = max(1, min(len(seeds), nproc()))
    size = math.ceil(len(seeds) / n)
    blocks = [seeds[i:i + size] for i in range(0, len(seeds), size)]
    jobs = []
    for b in blocks:
        body = []
        for s in b:
            body += [f"setseed {s}", "reset", "op", "let vo = v(vout)", "let vf = v(xldo.fb)", "let vr = v(vref)",
                     f'echo "@r seed={s} vout=$&vo fb=$&vf vref=$&vr"']
        name = f"{tag}_{b[0]}_{b[-1]}"
        jobs.append((fill("ldo_mc.spice", corner=corner, temp=temp, bg=bg, dut=ldo, vin=vin,
                          nodeset=nodeset, body="\n".join(body), tstop="60u", tran=""), name))
    res = run_many(jobs, BUILD / "sim" / tag, label=f"LDO MC {corner}", progress=progress)
    rows = {}
    for r in res:
        for rec in r.records:
            if "seed" in rec:
                rows[int(rec["seed"])] = (rec["vout"], rec["fb"], rec["vref"])
    bad = [s for s in seeds if s not in rows or not (MC_SANE[0] < rows[s][0] < MC_SANE[1])
           or abs(rows[s][1] - rows[s][2]) > 0.03]
    if bad:
        body = []
        for s in bad:
            body += [f"setseed {s}", "reset", "tran 50n 60u uic",
                     "meas tran vo find v(vout) at=59u", "meas tran vf find v(xldo.fb) at=59u",
                     "meas tran vr find v(vref) at=59u", f'echo "@r seed={s} vout=$&vo fb=$&vf vref=$&vr"']
        deck = fill("ldo_mc.spice", corner=corner, temp=temp, bg=bg, dut=ldo, vin=vin, nodeset="",
                    body="\n".join(body), tstop="60u", tran="")
        r = run_many([(deck, f"{tag}_rerun")], BUILD / "sim" / tag, label="LDO MC re-run", progress=False)[0]
        for rec in r.records:
            if "seed" in rec:
                rows[int(rec["seed"])] = (rec["vout"], rec["fb"], rec["vref"])
    missing = [s for s in seeds if s not in rows]
    if missing:
        raise NgspiceError(f"LDO Monte Carlo: seeds {missing[:5]} reported nothing")
    return np.array([(s, *rows[s]) for s in seeds])


# ------------------------------------------------------------------ figures
def _window():
    from . import spec
    row = {r.key: r for r in spec.load("ldo")}["vout_v"]
    return row.active_min, row.active_max


def condition_figures(conds: list[Condition]) -> dict:
    """Spec figures (key -> [(label, value)]) plus reported-only figures."""
    f: dict[str, list] = {}

    def add(key, lab, value):
        f.setdefault(key, []).append((lab, float(value)))

    lo, hi = _window()
    for c in conds:
        if c.vout:
            for load in (0.0, 1.0, 5.0):
                add("vout_v", f"{c.label} {load:g}mA {VIN_NOM:g}V", c.vout[load])
        if c.dc:
            for load in sorted(c.dc):
                for v in (2.5, 5.5):
                    add("vout_v", f"{c.label} {load:g}mA {v:g}V", c.vout_at(v, load))
                add("line_mv_per_v", f"{c.label} {load:g}mA", c.line_mv_per_v(load))
                add("ramp_agree_mv", f"{c.label} {load:g}mA", c.ramp_agreement_mv(load))
            if 5.0 in c.dc:
                add("dropout_mv", f"{c.label} 5mA", c.dropout_mv(5.0))
            if 0.0 in c.dc:
                iq, ibg = c.iq_ua(5.5)
                add("iq_ua", f"{c.label} 5.5V 0mA", iq)
                add("iq_bandgap_ua", f"{c.label} 5.5V", ibg)
            if c.vout and 5.0 in c.dc:
                at5 = [c.vout[5.0], c.vout_at(2.5, 5.0), c.vout_at(5.5, 5.0)]
                add("iload_max_ma", c.label, 5.0 if all(lo <= v <= hi for v in at5) else 0.0)
        if c.vout:
            add("iq_3v3_ua", f"{c.label} 3.3V 0mA", c.iq_tran_ua)
        if c.lgm:
            for load in (0.0, 5.0):
                m = c.lgm[load]
                add("pm_deg", f"{c.label} {load:g}mA", m["pm"])
                add("gm_db", f"{c.label} {load:g}mA", m["gm"])
                add("ugf_mhz", f"{c.label} {load:g}mA", m["ugf"] / 1e6)
                add("psrr_1k_db", f"{c.label} {load:g}mA", c.psrr_1k[load])
        if c.step is not None and getattr(c, "edge", T_EDGE) <= T_EDGE:
            s = c.step_figures()
            add("dip_mv", c.label, s["dip_mv"])
            add("overshoot_mv", f"{c.label} 5->0mA", s["overshoot_mv"])
            add("ring_mv", f"{c.label} 0->5mA", s["ring_mv"])
            add("settle_up_us", c.label, s["settle_up_us"])
            add("settle_down_us", c.label, s["settle_down_us"])
            add("load_reg_mv_per_ma", c.label, s["load_reg_mv_per_ma"])
        for (v, load) in sorted(c.start):
            s = c.start_figures(v, load)
            lab = f"{c.label} {v:g}V {load:g}mA"
            add("start_settle_us", lab, s["settle_us"] - START_TRISE * 1e6)
            add("start_pass_peak_v", lab, max(s["vgs_peak"], s["vds_peak"]))
            add("start_vout_peak_v", lab, s["vout_peak"])
    return f


def figures(dut: str = "sch", full: bool = False, mc: int = 40, plots: bool = False):
    """Entry point of flow.py: (figs, extra) for spec/ldo.csv and the report."""
    tag = f"ldo_{dut.replace(':', '_')}"
    conds = characterise(FULL_CONDITIONS if full else CI_CONDITIONS, dut=dut, tag=tag)
    figs = condition_figures(conds)
    figs["cout_pf"] = [("netlist", cout_pf(dut_file("ldo", dut)) )]
    extra: dict = {}
    if mc:
        tt = next(c for c in conds if (c.corner, c.temp) == ("tt", 27))
        data = monte_carlo(range(1, 1 + mc), tt.nodes[0.0], dut=dut, tag=tag + "_mc")
        v = data[:, 1]
        lab = f"mc_mm 27C 3.3V 0mA n={len(v)}"
        ratio = data[:, 1] / data[:, 3]
        figs["mc_ratio_sigma_pct"] = [(lab, float(np.std(ratio, ddof=1) / np.mean(ratio) * 100))]
        figs["mc_vout_sigma_pct"] = [(lab, float(np.std(v, ddof=1) / np.mean(v) * 100))]
        figs["mc_vout_mean_v"] = [(lab, float(np.mean(v)))]
        extra["mc"] = data.tolist()
    extra["conditions"] = [c.label for c in conds]
    if plots:
        from .ldo_hand import ldo_hand
        hand = ldo_hand()
        probe = probe_check()
        extra["probe_check"] = probe
        write_plots(conds, dut)
        write_report(conds, figs, hand, probe, extra.get("mc"), dut)
    return figs, extra


# ------------------------------------------------------------------ plots and report
def write_plots(conds: list[Condition], dut: str = "sch"):
    from .plots import _save, plt

    sfx = "" if dut == "sch" else f"_{dut.replace(':', '_')}"
    # loop gain, 0 and 5 mA, margins marked
    fig, axes = plt.subplots(2, 2, figsize=(10, 6), sharex=True)
    for j, load in enumerate((0.0, 5.0)):
        for c in conds:
            if load not in c.lg:
                continue
            f, db, ph = c.lg[load]
            m = c.lgm[load]
            l, = axes[0, j].semilogx(f, db, lw=1, label=f"{c.label}: PM {m['pm']:.0f} deg @ {m['ugf'] / 1e6:.2g} MHz")
            axes[1, j].semilogx(f, ph, lw=1, color=l.get_color())
            if math.isfinite(m["ugf"]) and m["ugf"] > 0:
                axes[0, j].plot(m["ugf"], 0, "o", color=l.get_color(), ms=4)
                axes[1, j].vlines(m["ugf"], -180, -180 + m["pm"], color=l.get_color(), lw=2)
        axes[0, j].axhline(0, color="k", lw=0.6)
        axes[1, j].axhline(-180, color="k", lw=0.6)
        axes[1, j].axhline(-180 + 45, color="r", ls="--", lw=0.8, label="PM 45 deg (spec)")
        axes[0, j].set(title=f"LDO loop gain (Tian probe), {load:g} mA, VIN 3.3 V", ylabel="|T| (dB)", ylim=(-60, 120))
        axes[1, j].set(xlabel="frequency (Hz)", ylabel="phase of T (deg)", ylim=(-270, 10))
        axes[0, j].legend(fontsize=7)
        axes[1, j].legend(fontsize=7)
        for a in axes[:, j]:
            a.grid(True, which="both", alpha=0.3)
    _save(fig, f"ldo_loopgain{sfx}.png")
    # load step
    fig, axes = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    for c in conds:
        if c.step is None:
            continue
        t, v = c.step
        for a, t0, name in ((axes[0], T0, "0 -> 5 mA"), (axes[1], T1, "5 -> 0 mA")):
            sel = (t >= t0 - 0.2e-6) & (t <= t0 + 1.5e-6)
            a.plot((t[sel] - t0) * 1e9, v[sel], lw=1, label=c.label)
            a.set(title=f"load step {name}, 100-ns edge, VIN 3.3 V", xlabel="time from the edge (ns)")
    axes[0].set_ylabel("VOUT (V)")
    for a in axes:
        a.axhline(1.8 - 0.15, color="r", ls="--", lw=0.8)
        a.grid(True, alpha=0.3)
        a.legend(fontsize=7)
    _save(fig, f"ldo_loadstep{sfx}.png")
    # dropout
    fig, ax = plt.subplots(figsize=(6, 4))
    for c in conds:
        if 5.0 not in c.dc:
            continue
        vin, vout, _, _ = c._ramp(5.0, False)
        sel = vin <= 2.6
        l, = ax.plot(vin[sel], vout[sel], lw=1, label=f"{c.label}: {c.dropout_mv():.0f} mV")
        ref = c.vout_at(3.3, 5.0, up=False)
        ax.axhline(0.99 * ref, color=l.get_color(), ls=":", lw=0.6)
    ax.axvline(1.8 + 0.3, color="r", ls="--", lw=0.8, label="1.8 V + 300 mV")
    ax.set(xlabel="VIN (V)", ylabel="VOUT (V)", title="Dropout at 5 mA (falling supply, 1 V/ms)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    _save(fig, f"ldo_dropout{sfx}.png")
    # PSRR
    fig, ax = plt.subplots(figsize=(6, 4))
    for c in conds:
        for load, (f, db) in sorted(c.psrr.items()):
            ax.semilogx(f, -db, lw=1, label=f"{c.label} {load:g} mA")
    ax.axvline(1e3, color="k", ls=":", lw=0.8)
    ax.set(xlabel="frequency (Hz)", ylabel="PSRR (dB)", title="LDO PSRR (bandgap and LDO on one supply), VIN 3.3 V")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    _save(fig, f"ldo_psrr{sfx}.png")


def _f(v, nd=3):
    if v is None or (isinstance(v, float) and not math.isfinite(v)):
        return str(v)
    return f"{v:.{nd}g}"


def write_report(conds, figs, hand, probe, mc, dut="sch"):
    """docs/ldo-results.md from measured numbers only (nothing typed)."""
    from . import spec
    from .ngspice import ROOT

    if dut != "sch":
        return None
    verdicts = spec.check(spec.load("ldo"), figs)
    sz = hand["sizes"]
    L = []
    L.append("# LDO (issue 4): results\n")
    L.append("Written by `impar.ldo.write_report` from the last characterisation "
             "(`make char` / `python -m impar char --block ldo --plots`); every number below is "
             "measured by a bench or by the hand-analysis decks of `impar.ldo_hand`.\n")
    L.append("## Block\n")
    L.append(f"Capless 1.8-V LDO for a 2.5-5.5 V rail, fed by the bandgap's VREF "
             f"(after the thesis's VREF_9 regulator, /work/shared/references/000_c9c02ce4a5fe4b3d.txt "
             f"lines 1709-1724; silicon near lines 3131 and 3263). Schematic `blocks/ldo/ldo.sch` "
             f"(drawn by `blocks/ldo/gen_ldo_sch.py`), symbol `blocks/ldo/ldo.sym`, ports VIN VREF VOUT VSS.\n")
    L.append(f"- pass device pfet_g5v0d10v5 W = {sz['W_pass']:g} um, L = {sz['L_pass']:g} um; "
             f"output capacitor {sz['Cout'] * 1e12:.1f} pF of cap_mim_m3_1 (kit rule); "
             f"Miller capacitor CC {sz['Cc'] * 1e12:.2f} pF; divider {sz['n_r1']}+{sz['n_r2']} units of "
             f"{sz['r_model'].replace('sky130_fd_pr__', '')} L = {sz['L_r']:g} um (beta = {hand['beta']:.4f}).")
    L.append(f"- error amplifier: one NMOS-input stage (W = {sz['W_in']:g} / L = {sz['L_in']:g} um) with a PMOS "
             f"mirror, output on the pass gate; tail adaptive: a 1/{1 / sz['adaptive_ratio']:.0f} copy of the "
             f"pass current is added, so gm1 rises with load (PM at light load, speed at full load).")
    L.append("- transient enhancement (class B, idle in small signal): a capacitor from VOUT into the source of a "
             "common-gate NMOS; its drain is clamped by a translinear pair a few kT/q above the threshold of "
             "MPX, so a fast fall of VOUT turns MPX and the mirror MQ1/MQ2 on and pulls the pass gate down; "
             "the mirror image (capacitor into a common-gate PMOS, MUX, MW1/MW2) lifts the gate on an overshoot.")
    L.append("- start-up: RC soft start on VREF; until the bias current exists MXU/MTU hold the pass gate "
             "and the dip detector at VIN (without it VOUT followed VIN at power-up).\n")
    L.append("## Spec table (spec/ldo.csv)\n")
    L.append(spec.markdown(verdicts) + "\n")
    L.append("## Reported figures (no limit)\n")
    rep = ["line_mv_per_v", "load_reg_mv_per_ma", "psrr_1k_db", "gm_db", "ugf_mhz", "overshoot_mv", "ring_mv",
           "settle_up_us", "settle_down_us", "iq_3v3_ua", "iq_bandgap_ua", "start_pass_peak_v",
           "mc_vout_mean_v", "mc_vout_sigma_pct", "ramp_agree_mv"]
    L.append("| figure | condition: value |\n|---|---|")
    for k in rep:
        if k in figs:
            L.append(f"| {k} | " + "<br>".join(f"{lab}: {_f(v)}" for lab, v in figs[k]) + " |")
    L.append("")
    L.append("## Hand analysis beside simulation (`impar.ldo_hand.ldo_hand()`)\n")
    L.append("Kit data from runner decks: pass-device I-V and gate capacitance, input-device gm, divider "
             "current, bias unit. Miller pole splitting with the on-chip output capacitor: "
             "p2 = gm_p CC / (2 pi (Cx Cout + CC (Cx + Cout))), RHP zero gm_p / (2 pi CC), "
             "UGF = beta gm1 / (2 pi CC), PM = 90 - atan(UGF/p2) - atan(UGF/z).\n")
    L.append("| corner | W for 300 mV at 5 mA (gate 0.5 V) | min load (divider) | dX 0->5 mA | gm_p 0 / 5 mA | "
             "Cx 0 / 5 mA | p2 0 / 5 mA | UGF 0 / 5 mA hand | PM 0 / 5 mA hand | PM 0 / 5 mA sim | UGF 0 / 5 mA sim |")
    L.append("|---|---|---|---|---|---|---|---|---|---|---|")
    simpm = {lab: v for lab, v in figs.get("pm_deg", [])}
    simugf = {lab: v for lab, v in figs.get("ugf_mhz", [])}
    for key, c in hand["corners"].items():
        s0, s5 = simpm.get(f"{key} 0mA"), simpm.get(f"{key} 5mA")
        u0, u5 = simugf.get(f"{key} 0mA"), simugf.get(f"{key} 5mA")
        L.append(f"| {key} | {c['w_needed']:.0f} um (have {sz['W_pass']:g}) | {c['i_min'] * 1e6:.1f} uA | "
                 f"{c['dX'] * 1e3:.0f} mV | {c['gm_p0'] * 1e3:.2f} / {c['gm_p5'] * 1e3:.1f} mS | "
                 f"{c['cx0'] * 1e12:.2f} / {c['cx5'] * 1e12:.2f} pF | {c['p2_0mA'] / 1e3:.0f} kHz / {c['p2_5mA'] / 1e6:.1f} MHz | "
                 f"{c['ugf_0mA'] / 1e3:.0f} kHz / {c['ugf_5mA'] / 1e6:.2f} MHz | {c['pm_0mA']:.0f} / {c['pm_5mA']:.0f} deg | "
                 f"{_f(s0)} / {_f(s5)} deg | {_f(u0)} / {_f(u5)} MHz |")
    L.append("")
    wc = max(hand["corners"].values(), key=lambda c: c["dip_two_stage"])
    simdip = {lab: v for lab, v in figs.get("dip_mv", [])}
    L.append("Why a plain two-stage loop cannot meet the dip at this current:\n")
    L.append(f"- closed-loop output impedance of the Miller loop peaks near 1/(2 pi UGF Cout): with the 0-mA UGF "
             f"above, a 5-mA step gives dV = I / (2 pi UGF C) = {wc['dip_two_stage']:.0f} V at the worst corner "
             f"(i.e. the output collapses until the pass device is slewed);")
    L.append(f"- dV = I t / C: 150 mV on 100 pF allows {hand['t_step_150'] * 1e9:.1f} ns of unanswered 5 mA; "
             f"with the 100-ns edge (S = {hand['slope']:.3g} A/s) VOUT falls S t^2 / 2C, 150 mV after "
             f"{hand['t_free_150'] * 1e9:.1f} ns and 100 mV after {hand['t_free_100'] * 1e9:.1f} ns, and a loop lagging "
             f"the ramp by tau leaves S tau T / C: tau <= {hand['tau_150'] * 1e9:.1f} ns for 150 mV "
             f"({hand['tau_100'] * 1e9:.1f} ns for 100 mV), a closed-loop bandwidth near "
             f"{1 / (2 * math.pi * hand['tau_150']) / 1e6:.0f} MHz;")
    L.append(f"- the pass gate must move dX (table) carrying (Cx + CC) dX = {wc['q_gate'] * 1e12:.2f} pC; doing it in half the "
             f"150-mV free-fall time needs {hand['i_gate_needed'] * 1e6:.0f} uA of gate drive against a "
             f"{hand['iq_spec'] * 1e6:.0f}-uA quiescent budget for everything: hence a class-B path that idles at "
             f"zero and only conducts on a fast edge, plus adaptive bias for the error amplifier.\n")
    L.append("Simulated dip: " + ", ".join(f"{lab} {v:.0f} mV" for lab, v in simdip.items()) + ".\n")
    L.append("## Loop-gain probe self-check\n")
    L.append(f"Tian double injection (tests/cases/ldo_probe.ctl) on the ideal two-pole loop of "
             f"tests/cases/ldo_probe_check.spice: probe PM {probe['pm_probe']:.3f} deg at {probe['ugf_probe'] / 1e3:.1f} kHz, "
             f"DC {probe['dc_db_probe']:.2f} dB; closed form PM {probe['pm_hand']:.3f} deg at "
             f"{probe['ugf_hand'] / 1e3:.1f} kHz, DC {probe['dc_db_hand']:.2f} dB.\n")
    if mc:
        v = np.array(mc)[:, 1]
        L.append("## Monte Carlo\n")
        L.append(f"{len(v)} fixed seeds (mc_mm: process and mismatch, bandgap included), 27 C, VIN 3.3 V, 0 mA: "
                 f"VOUT mean {v.mean():.4f} V, sigma {v.std(ddof=1) * 1e3:.2f} mV ({v.std(ddof=1) / v.mean() * 100:.3f} %), "
                 f"min {v.min():.4f} V, max {v.max():.4f} V; the LDO's own gain VOUT/VREF varies by "
                 f"{np.std(np.array(mc)[:, 1] / np.array(mc)[:, 3], ddof=1) / np.mean(np.array(mc)[:, 1] / np.array(mc)[:, 3]) * 100:.3f} % (1 sigma).\n")
    L.append("## Plots\n")
    for name, what in (("ldo_loopgain.png", "loop gain at 0 and 5 mA, margins marked"),
                       ("ldo_loadstep.png", "load step"), ("ldo_dropout.png", "dropout"), ("ldo_psrr.png", "PSRR")):
        L.append(f"![{what}](img/{name})\n")
    path = ROOT / "docs" / "ldo-results.md"
    path.write_text("\n".join(L) + "\n")
    return path
