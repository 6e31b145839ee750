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
        i_bg = -float(np.interp(vin_v, vin[order], ibg[order]))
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
                 ac: bool = True, dc: bool = True, start: bool = True,
                 progress: bool = True) -> list[Condition]:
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
        jobs.append((fill("ldo_tran.spice", **common, vin=VIN_NOM, t0=f"{T0:g}", t1=f"{T1:g}",
                          t2=f"{T2:g}", t3=f"{T3:g}", tedge=f"{T_EDGE:g}", tstep=TRAN_STEP,
                          nodemeas=meas), name + "_tran"))
        if dc:
            jobs.append((fill("ldo_dc.spice", **common, loads=" ".join(f"{l:g}" for l in DC_LOADS)),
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
            for l in DC_LOADS:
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
