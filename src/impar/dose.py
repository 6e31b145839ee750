"""Dose-sensitivity bench (issue 6): how VREF (and the LDO's VOUT) move under a stated
total-ionizing-dose model.  It predicts sensitivity; it does not claim a dose.

The model, applied by a netlist TRANSFORM on a copy of the block netlist (schematic
or RC-extracted); the block's own netlist is never edited:

  threshold shift   every MOS gate gets a voltage source in series,
                        V(g_internal) = V(g) - (dvthn + dv_<dev>)   nfets
                        V(g_internal) = V(g) - (dvthp + dv_<dev>)   pfets
                    V(g_internal) = V(g) - (dvthnv + dv_<dev>)  nfet_03v3_nvt
                    (ramped in with the 10-us supply ramp of the start-up transient)
                    which is a shift of the device's threshold voltage by the signed
                    amount dVth (nfet Vth > 0, pfet Vth < 0; dVth < 0 lowers the
                    nfet's threshold and raises the pfet's |Vth|).
  drain leakage     a current across every channel (drain to source),
                        I = (ilkn + ilk_<dev>) * W*m * tanh(V(d,s)/vlk)   nfets
                        I = (ilkp + ilk_<dev>) * W*m * tanh(V(d,s)/vlk)   pfets
                    W in um: the level is a current per um of width (edge-leakage
                    model scaled with width), saturating above |Vds| ~ vlk = 50 mV and
                    zero at Vds = 0 (so it cannot drive a dead circuit).
  PNP excess base   an emitter-to-base current per PNP unit (n = 2 recombination):
                        I = pnpx * m * 1 uA * exp((V(e,b) - vbe1(T)) / (2 kT/q))
                    with vbe1(T) = 0.680 V - 1.92 mV/K (T - 27 C), the VBE of one
                    W3p40 unit at 1 uA (kit-notes); pnpx is the excess current as a
                    fraction of the collector current of one unit at 1 uA; the
                    fraction grows as 1/sqrt(I) at lower currents.

Every parameter defaults to 0, which is the untransformed circuit: the tests check that
VREF then equals the untransformed netlist's within 1 uV.

Sweeps loop inside one ngspice process (alterparam + reset); corners run in parallel.
Entry points: transform(), run_points(), short_run() (CI), full_run() (make dose),
write_report().
"""
from __future__ import annotations

import hashlib
import json
import math
import re
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .netlist import NetlistError, join_continuations, schematic, xschem_netlist
from .ngspice import BUILD, ROOT, NgspiceError, fill, run, run_many

OUT = BUILD / "dose"
DOCS = ROOT / "docs"
IMG = DOCS / "img"
REPORT = DOCS / "dose-report.md"
EXT = BUILD / "layout" / "bandgap_rc.spice"
LDO_SCH = ROOT / "blocks" / "ldo" / "ldo.sch"
THESIS = "000_c9c02ce4a5fe4b3d.txt"
THESIS_PATH = "../shared/references/" + THESIS     # repository-relative: reports never print a machine path

CONDITIONS = [("tt", 27), ("ss", 125), ("ff", -40)]
VDD = 3.3
# bandgap start-up transient (read at t_stop).  200 us since bandgap v2: at 80 us VREF still
# moved by 10-40 uV (the released start-up chain settles slowly), more than the 10-uV claims the
# per-device tests make (XMS2A +-100 mV read +38 uV at 80 us, +-0.2 uV at 200 us; tt 27 C)
T_STOP, T_READ, T_EARLY = 200e-6, 200e-6, 150e-6
LDO_T_STOP, LDO_T_READ, LDO_T_EARLY = 120e-6, 120e-6, 100e-6
LDO_LOAD = 1e-3
T_MAX = 0.1e-6             # (0.1 us since bandgap v3: docs/bench-audit-bandgap.md) largest time step of every dose transient (explicit TMAX, halving-checked
                           # by tests/test_bench_audit.py)
SETTLE_V = 0.5e-3          # |V(TREAD) - V(TEARLY)| above this: point flagged unsettled
T_RAMP = 10e-6             # supply ramp of the decks; the Vth shifts ramp in with it
RSHUNT = 1e12              # .option rshunt of the dose decks (see transform)
VLK = 0.05                 # leakage saturation voltage (V)
VBE1_27, VBE1_TC = 0.680, -1.92e-3   # one W3p40 unit at 1 uA (docs kit-notes)
DEV_STEP = 0.02            # per-device sensitivity: central difference +-20 mV
DEV_LEAK = 1e-9            # per-device leakage level for the per-device leakage table (A/um)
POINTS_PER_DECK = 8        # one library load per deck (0.2 s since the section include; was ~4.5 s, decks of 24), ~1-8 s per point: small decks share the cores
LDO_POINTS_PER_DECK = 8    # the LDO deck is several times slower per point
LEAK_FAIL = 1e-8           # from this level (A/um) on, nfet+pfet leakage may cost the bandgap its
                           # regulation (tt 27 C: VREF drifts up towards 2.4 V over 400 us): such a
                           # point is reported as a failure, not as a sensitivity, and need not settle
LDO_LEAK_MAX = LEAK_FAIL   # the LDO's leakage sweep stops where its bandgap fails

# Devices of the bandgap that only act during start-up (not in the signal path once running).
STARTUP = ("XMS1", "XMS2A", "XMS2B", "XMS2C", "XMS3")
SHORT_DEVICES = {"XMS2A": 0.1, "XMN1A": DEV_STEP}    # per-device points of the CI short form

_MOS = re.compile(r"^sky130_fd_pr__([np])fet_\w+$", re.I)
_PNP = re.compile(r"^sky130_fd_pr__pnp_\w+$", re.I)


def _pname(prefix: str, name: str) -> str:
    return re.sub(r"[^a-z0-9_]", "_", f"{prefix}{name}".lower())


@dataclass
class Device:
    name: str          # instance name in the netlist
    kind: str          # n, p (MOS) or q (PNP)
    w: float = 0.0     # um (total of one instance; 0 for PNP)
    l: float = 0.0
    m: float = 1.0
    dv: str = ""       # name of its own threshold-shift parameter ("" if none)
    lk: str = ""       # name of its own leakage parameter
    nvt: bool = False  # nfet_03v3_nvt: shifted by dvthnv instead of dvthn

    @property
    def width(self) -> float:
        return self.w * self.m


def _num(params: str, key: str, default: float | None = None) -> float:
    m = re.search(rf"(?:^|\s){key}=(\S+)", params, re.I)
    if not m:
        if default is None:
            raise NetlistError(f"instance parameter {key} missing in: {params[:80]}")
        return default
    try:
        return float(m.group(1).strip("'{}"))
    except ValueError:
        raise NetlistError(f"instance parameter {key}={m.group(1)} is not a number") from None


def transform(text: str, prefix: str = "", per_device: bool = True) -> tuple[str, list[Device]]:
    """Copy of netlist `text` with the dose model inserted (see module doc).

    Returns the new text and the devices touched.  With per_device, each MOS also gets
    its own shift and leakage parameters (dv_<prefix><name>, lk_<prefix><name>) on top of
    the per-type ones; the extracted netlist (one instance per finger, machine names)
    uses the per-type parameters only."""
    out: list[str] = []
    devs: list[Device] = []
    for line in join_continuations(text):
        w = line.split()
        if len(w) > 5 and w[0][:1] in "Xx" and _MOS.match(w[5]):
            name, d, g, s, b, model = w[:6]
            params = " ".join(w[6:])
            kind = _MOS.match(model).group(1).lower()
            dev = Device(name, kind, _num(params, "w"), _num(params, "l"), _num(params, "m", 1.0))
            typ_dv, typ_lk = ("dvthn", "ilkn") if kind == "n" else ("dvthp", "ilkp")
            if "nvt" in model.lower():
                # the native-like nfet_03v3_nvt has its own shift (vthref: VREF is the
                # difference between its threshold and the regular nfet's); same leakage
                typ_dv = "dvthnv"
                dev.nvt = True
            dv, lk = typ_dv, typ_lk
            if per_device:
                dev.dv, dev.lk = _pname("dv_" + prefix, name), _pname("lk_" + prefix, name)
                dv, lk = f"{typ_dv}+{dev.dv}", f"{typ_lk}+{dev.lk}"
            gi = f"tidg_{name}"
            out.append(" ".join([name, d, gi, s, b, model] + w[6:]))
            # The shift ramps in with the supply (0 at t = 0, full after tidramp): a step at
            # t = 0 against the uic start from 0 V made the RC-extracted netlist stall.
            out.append(f"VTID_{name} {gi} {g} pwl(0 0 {{tidramp}} {{-({dv})}})")
            # The benches' `.option rshunt` puts 1/RSHUNT from every node to ground,
            # the new gate node included; that pA-level load moved VREF by 3.5 uV.  A
            # resistor of -RSHUNT cancels it, so an all-zero model is the original circuit.
            out.append(f"RTIDC_{name} {gi} 0 {-RSHUNT:g}")
            out.append(f"BTIDL_{name} {d} {s} I={{({lk})*{dev.width:g}}}*tanh(v({d},{s})/{{vlk}})")
            devs.append(dev)
        elif len(w) > 4 and w[0][:1] in "Xx" and _PNP.match(w[4]):
            name, c, b, e = w[:4]
            m = _num(" ".join(w[5:]), "m", 1.0)
            devs.append(Device(name, "q", m=m))
            out.append(line)
            out.append(f"BTIDQ_{name} {e} {b} I={{pnpx*{m:g}*1e-6}}*exp(min(40,(v({e},{b})"
                       f"-({VBE1_27}+({VBE1_TC})*(temper-27)))/(2*8.617333e-5*(temper+273.15))))")
        else:
            out.append(line)
    return "\n".join(out) + "\n", devs


def mos(devs: list[Device]) -> list[Device]:
    return [d for d in devs if d.kind in "np"]


# ------------------------------------------------------------------ DUT copies
@dataclass
class Dut:
    block: str
    variant: str       # sch or ext
    path: Path         # transformed copy
    devices: list[Device]
    source: Path       # the untransformed netlist

    def params(self) -> list[str]:
        return [p for d in self.devices for p in (d.dv, d.lk) if p]


def make_dut(block: str = "bandgap", variant: str = "sch") -> Dut:
    """Transformed copy of `block` (variant sch: the xschem netlist; ext: the RC
    extraction build/layout/<block>_rc.spice) under build/dose/."""
    if variant == "sch":
        src = xschem_netlist(block)
    elif variant == "ext":
        src = BUILD / "layout" / f"{block}_rc.spice"
        if not src.is_file():
            raise NetlistError(f"{src}: extracted netlist not found")
    else:
        raise NetlistError(f"dose: unknown variant {variant} (sch, ext)")
    text, devs = transform(src.read_text(), prefix="" if block == "bandgap" else block + "_",
                           per_device=variant == "sch")
    OUT.mkdir(parents=True, exist_ok=True)
    text = f"* {block} ({variant}) with the dose model of impar.dose, made from {src}\n" + text
    # Named by content: a deck keeps pointing at the netlist it was written for even if
    # the block changes while a run is in flight (seen: the LDO schematic changed
    # mid-run and half the decks met a copy with new devices), and an unchanged deck
    # text means unchanged netlists (deck reuse).
    dst = OUT / f"{block}_{variant}_dose_{hashlib.sha256(text.encode()).hexdigest()[:10]}.spice"
    if not dst.is_file():
        dst.write_text(text)
    return Dut(block, variant, dst, devs, src)


TYPE_PARAMS = ("dvthn", "dvthnv", "dvthp", "ilkn", "ilkp", "pnpx")


def param_block(duts: list[Dut]) -> str:
    names = list(TYPE_PARAMS) + [p for d in duts for p in d.params()]
    lines = [f".param vlk={VLK} tidramp={T_RAMP:g}"]
    for i in range(0, len(names), 8):
        lines.append(".param " + " ".join(f"{n}=0" for n in names[i:i + 8]))
    return "\n".join(lines)


# ------------------------------------------------------------------ points
def _split(var: str, key: str) -> str:
    """ngspice commands putting vector `var` (volts) into two echo-safe numbers: echo
    prints 6 significant digits, so print integer mV and the remainder in nV."""
    return (f"let {key}i = floor({var}*1e3)\n"
            f"let {key}f = ({var}*1e3 - {key}i)*1e6\n")


def control(points: list[dict], temp: float, nodes: tuple[str, ...], t_stop: float, t_read: float,
            t_early: float, t_max: float = T_MAX) -> str:
    """Body of the .control block: one transient per point, parameters set by
    alterparam (every parameter changed since the previous point, so each point
    stands alone), `reset` to rebuild the circuit, records '@r i=<n> ...'."""
    cur: dict = {}
    lines = []
    for i, pt in enumerate(points):
        for k in sorted(set(cur) | set(pt)):
            v = pt.get(k, 0.0)
            if cur.get(k, 0.0) != v or i == 0 and k in pt:
                lines.append(f"alterparam {k}={v:.9g}")
        cur = {k: v for k, v in pt.items() if v != 0}
        lines.append("reset")
        lines.append(f"option temp={temp:g}")       # reset returns ngspice to 27 C: set it again
        lines.append(f"tran 0.2u {t_stop:g} 0 {t_max:g} uic")
        rec = [f"i={i}"]
        for j, node in enumerate(nodes):
            # the last time point (t_stop): `meas` rounds to 6 digits, a vector element does not
            lines.append(f"let a{j} = v({node})[length(time)-1]")
            lines.append(f"meas tran b{j} find v({node}) at={t_early:g}")
            lines.append(_split(f"a{j}", f"a{j}").rstrip())
            lines.append(_split(f"b{j}", f"b{j}").rstrip())
            rec += [f"a{j}i=$&a{j}i a{j}f=$&a{j}f b{j}i=$&b{j}i b{j}f=$&b{j}f"]
        lines.append('echo "@r ' + " ".join(rec) + '"')
    return "\n".join(lines)


def _volts(rec: dict, key: str) -> float:
    return (rec[key + "i"] + rec[key + "f"] * 1e-6) * 1e-3


@dataclass
class Point:
    params: dict
    values: dict                    # node -> V at TREAD
    early: dict                     # node -> V at TEARLY

    @property
    def settled(self) -> bool:
        return all(abs(self.values[k] - self.early[k]) <= SETTLE_V for k in self.values)


def run_points(points: list[dict], corner: str = "tt", temp: float = 27, duts: list[Dut] | None = None,
               tag: str = "dose", progress: bool = False, chunk: int = POINTS_PER_DECK,
               ldo: bool = False, t_max: float = T_MAX) -> list[Point]:
    """VREF (bandgap deck) or VOUT and VREF (LDO deck) for every parameter set of `points`.

    Points are split into decks of `chunk` (one library load each) run in parallel."""
    if duts is None:
        duts = [make_dut("bandgap", "sch")]
    if ldo:
        nodes, t = ("vout", "vref"), (LDO_T_STOP, LDO_T_READ, LDO_T_EARLY)
    else:
        # nth: the bench's diode thermometer (dose_bg.spice), for the bench audit
        nodes, t = ("vref", "nth"), (T_STOP, T_READ, T_EARLY)
    params = param_block(duts)
    jobs = []
    chunks = [points[i:i + chunk] for i in range(0, len(points), chunk)]
    for ci, pts in enumerate(chunks):
        body = control(pts, temp, nodes, *t, t_max=t_max)
        common = dict(corner=corner, params=params, rshunt=f"{RSHUNT:g}", vdd=VDD, temp=temp, points=body,
                      tstop=f"{t[0]:g}", tread=f"{t[1]:g}", tearly=f"{t[2]:g}")
        if ldo:
            bg = next(d for d in duts if d.block == "bandgap")
            ld = next(d for d in duts if d.block == "ldo")
            deck = fill("dose_ldo.spice", bg=bg.path, dut=ld.path, iload=LDO_LOAD, **common)
        else:
            deck = fill("dose_bg.spice", dut=duts[0].path, **common)
        jobs.append((deck, f"{tag}_{corner}{temp:g}_{ci}"))
    res = run_many(jobs, OUT / "sim", label=tag, progress=progress)
    out: list[Point] = []
    for pts, r in zip(chunks, res):
        recs = {int(x["i"]): x for x in r.records if "i" in x}
        for i, pt in enumerate(pts):
            if i not in recs:
                raise NgspiceError(f"{r.deck}: point {i} gave no record")
            out.append(Point(pt, {n: _volts(recs[i], f"a{j}") for j, n in enumerate(nodes)},
                             {n: _volts(recs[i], f"b{j}") for j, n in enumerate(nodes)}))
    return out


def plain_vref(corner: str = "tt", temp: float = 27, variant: str = "sch", tag: str = "dose_plain") -> float:
    """VREF of the UNtransformed bandgap netlist (schematic or extracted), same deck and reading."""
    src = xschem_netlist("bandgap") if variant == "sch" else EXT
    tag = f"{tag}_{variant}"
    body = control([{}], temp, ("vref",), T_STOP, T_READ, T_EARLY)
    deck = fill("dose_bg.spice", corner=corner, params="", rshunt=f"{RSHUNT:g}", dut=src, vdd=VDD, temp=temp, points=body,
                tstop=f"{T_STOP:g}", tread=f"{T_READ:g}", tearly=f"{T_EARLY:g}")
    r = run(deck, f"{tag}_{corner}{temp:g}", OUT / "sim")
    return _volts(r.records[0], "a0")


def pnp_beta(corner: str = "tt", temp: float = 27, ie: float = 1e-6) -> dict:
    r = run(fill("dose_beta.spice", corner=corner, temp=temp, ie=ie), f"dose_beta_{corner}{temp:g}", OUT / "sim")
    ib, ic = abs(r.one("ib")), abs(r.one("ic"))
    return {"ib": ib, "ic": ic, "beta": ic / ib, "vbe": r.one("vbe")}


# ------------------------------------------------------------------ sweeps
MV = 1e-3
N_FULL = [-x * MV for x in range(0, 201, 25)]                 # dVth,n 0 .. -200 mV
P_FULL = [x * MV for x in range(-100, 101, 25)]               # dVth,p -100 .. +100 mV
NP_N = [-x * MV for x in (0, 50, 100, 150, 200)]
NP_P = [x * MV for x in (-100, -50, 0, 50, 100)]
LEAK_FULL = [10.0 ** e for e in range(-12, -5)]               # A per um of width
PNP_FULL = [0.01, 0.03, 0.1, 0.3, 1.0]

N_SHORT = [-100 * MV, -200 * MV]
P_SHORT = [-100 * MV, 100 * MV]
NP_SHORT = [(-200 * MV, -100 * MV), (-200 * MV, 100 * MV)]
LEAK_SHORT = [1e-10, 1e-8]
PNP_SHORT = [0.1]


def sweep_points(full: bool, devices: list[Device] | None = None, ldo: list[Device] | None = None) -> list[tuple]:
    """(group, x, params) of every point.  Groups: nom, n, p, np, leak_n, leak_np, pnp,
    and with `devices` (per-device parameters) dev:<name>:+/- and devleak:<name>."""
    N, P = (N_FULL, P_FULL) if full else (N_SHORT, P_SHORT)
    NP = [(n, p) for n in NP_N for p in NP_P if n or p] if full else NP_SHORT
    LEAK, PNPX = (LEAK_FULL, PNP_FULL) if full else (LEAK_SHORT, PNP_SHORT)
    if ldo is not None and full:
        # The LDO deck is several times slower per point: a coarser grid, and no leakage
        # beyond the level where the bandgap feeding it has already lost regulation.
        NP = NP_SHORT + [(-100 * MV, -100 * MV), (-100 * MV, 100 * MV)]
        LEAK = [lv for lv in LEAK_FULL if lv <= LDO_LEAK_MAX]
    pts = [("nom", 0.0, {})]
    pts += [("n", n, {"dvthn": n}) for n in N if n]
    pts += [("p", p, {"dvthp": p}) for p in P if p]
    pts += [("np", (n, p), {"dvthn": n, "dvthp": p}) for n, p in NP]
    pts += [("leak_n", lv, {"ilkn": lv}) for lv in LEAK]
    pts += [("leak_np", lv, {"ilkn": lv, "ilkp": lv}) for lv in LEAK]
    if ldo is None:   # the PNPs are the bandgap's; with the LDO the same points would repeat
        pts += [("pnp", x, {"pnpx": x}) for x in PNPX]
    for d in devices or []:
        if not d.dv:
            continue
        if full:
            pts += [(f"dev:{d.name}", s * DEV_STEP, {d.dv: s * DEV_STEP}) for s in (1, -1)]
            pts += [(f"devleak:{d.name}", DEV_LEAK, {d.lk: DEV_LEAK})]
        elif d.name in SHORT_DEVICES:
            # CI: a start-up device (must not move VREF) and a signal-path one (must)
            step = SHORT_DEVICES[d.name]
            pts += [(f"dev:{d.name}", s * step, {d.dv: s * step}) for s in (1, -1)]
    return pts


@dataclass
class Set:
    """All points of one (variant, corner, temperature)."""
    variant: str            # sch, ext, ldo
    corner: str
    temp: float
    rows: list = field(default_factory=list)     # [group, x, params, values, early]
    seconds: float = 0.0

    @property
    def label(self) -> str:
        return f"{self.variant} {self.corner} {self.temp:g}C"

    def nominal(self, node: str = "vref") -> float:
        return next(r[3][node] for r in self.rows if r[0] == "nom")

    def group(self, g: str, node: str = "vref"):
        """[(x, dV in V, settled)] of group g against the nominal."""
        v0 = self.nominal(node)
        return [(r[1], r[3][node] - v0, all(abs(r[3][k] - r[4][k]) <= SETTLE_V for k in r[3]))
                for r in self.rows if r[0] == g]

    def device_sens(self, node: str = "vref") -> dict:
        """name -> dV/dVth (V/V) by central difference of +-DEV_STEP."""
        out = {}
        by = {}
        for r in self.rows:
            if r[0].startswith("dev:"):
                by.setdefault(r[0][4:], {})[r[1] > 0] = r[3][node]
        for name, v in by.items():
            if True in v and False in v:
                out[name] = (v[True] - v[False]) / (2 * DEV_STEP)
        return out

    def device_asym(self, node: str = "vref") -> dict:
        """name -> (nonlinearity, settled): |dV(+s) + dV(-s)| / |dV(+s) - dV(-s)| of the
        central difference (0 = linear), and whether both points settled."""
        v0 = self.nominal(node)
        by = {}
        for r in self.rows:
            if r[0].startswith("dev:"):
                ok = all(abs(r[3][k] - r[4][k]) <= SETTLE_V for k in r[3])
                by.setdefault(r[0][4:], {})[r[1] > 0] = (r[3][node] - v0, ok)
        out = {}
        for name, v in by.items():
            if True in v and False in v:
                (a, oka), (b, okb) = v[True], v[False]
                out[name] = (abs(a + b) / abs(a - b) if a != b else 0.0, oka and okb)
        return out

    def device_leak(self, node: str = "vref") -> dict:
        v0 = self.nominal(node)
        return {r[0][8:]: r[3][node] - v0 for r in self.rows if r[0].startswith("devleak:")}


def characterise(full: bool = False, conditions=CONDITIONS, variants=("sch", "ext", "ldo"),
                 progress: bool = True, tag: str = "dose", only: dict | None = None,
                 reuse: bool = False) -> list[Set]:
    """Run every sweep for every variant available (ext only if the extracted netlist
    exists, ldo only if blocks/ldo/ldo.sch exists) at every condition (or at only[variant]
    for the variants named there); all decks in one parallel pool.  With `reuse`, a deck
    whose text (and included netlists) is unchanged since a complete earlier run is read
    back from its log instead of run again."""
    duts = {}
    if "sch" in variants:
        duts["sch"] = [make_dut("bandgap", "sch")]
    if "ext" in variants and EXT.is_file():
        duts["ext"] = [make_dut("bandgap", "ext")]
    if "ldo" in variants and LDO_SCH.is_file():
        duts["ldo"] = [duts["sch"][0] if "sch" in duts else make_dut("bandgap", "sch"), make_dut("ldo", "sch")]
    plan = []   # (Set, points, duts, ldo)
    for var, dl in duts.items():
        is_ldo = var == "ldo"
        devs = None
        if var == "sch":
            devs = mos(dl[0].devices)
        elif is_ldo and full:
            devs = mos(dl[1].devices)
        for corner, temp in (only or {}).get(var, conditions):
            # LDO per-device points at tt 27 C only (cost)
            d = devs if not is_ldo or (corner, temp) == ("tt", 27) else None
            pts = sweep_points(full, d, ldo=dl[1].devices if is_ldo else None)
            plan.append((Set(var, corner, temp), pts, dl, is_ldo))
    # Build every deck, run them in one pool, then split the records back.
    jobs, index = [], []
    for si, (s, pts, dl, is_ldo) in enumerate(plan):
        nodes, t = (("vout", "vref"), (LDO_T_STOP, LDO_T_READ, LDO_T_EARLY)) if is_ldo else \
            (("vref",), (T_STOP, T_READ, T_EARLY))
        params = param_block(dl)
        per = LDO_POINTS_PER_DECK if is_ldo else POINTS_PER_DECK
        for ci in range(0, len(pts), per):
            chunk = pts[ci:ci + per]
            body = control([p[2] for p in chunk], s.temp, nodes, *t)
            common = dict(corner=s.corner, params=params, rshunt=f"{RSHUNT:g}", vdd=VDD, temp=s.temp,
                          points=body, tstop=f"{t[0]:g}", tread=f"{t[1]:g}", tearly=f"{t[2]:g}")
            if is_ldo:
                deck = fill("dose_ldo.spice", bg=dl[0].path, dut=dl[1].path, iload=LDO_LOAD, **common)
            else:
                deck = fill("dose_bg.spice", dut=dl[0].path, **common)
            jobs.append((deck, f"{tag}_{s.variant}_{s.corner}{s.temp:g}_{ci // per}"))
            index.append((si, chunk, nodes))
    t0 = time.time()
    results: list = [_cached(deck, name) if reuse else None for deck, name in jobs]
    todo = [i for i, r in enumerate(results) if r is None]
    if progress and len(todo) < len(jobs):
        print(f"[dose] {len(jobs) - len(todo)} of {len(jobs)} decks unchanged since their last run: reused",
              file=sys.stderr)
    for i, r in zip(todo, run_many([jobs[i] for i in todo], OUT / "sim", label=tag, progress=progress)):
        results[i] = r
    for (si, chunk, nodes), r in zip(index, results):
        s = plan[si][0]
        s.seconds += r.seconds
        recs = {int(x["i"]): x for x in r.records if "i" in x}
        for i, (g, x, pt) in enumerate(chunk):
            if i not in recs:
                raise NgspiceError(f"{r.deck}: point {i} ({g} {x}) gave no record")
            s.rows.append([g, x, pt, {n: _volts(recs[i], f"a{j}") for j, n in enumerate(nodes)},
                           {n: _volts(recs[i], f"b{j}") for j, n in enumerate(nodes)}])
    sets = [p[0] for p in plan]
    if progress:
        print(f"[dose] {len(jobs)} decks, {sum(len(p[1]) for p in plan)} points in {time.time() - t0:.0f} s",
              file=sys.stderr)
    return sets


@dataclass
class _Logged:
    deck: Path
    records: list
    seconds: float = 0.0


def _cached(deck: str, name: str) -> _Logged | None:
    """Records of an earlier complete run of exactly this deck, or None."""
    from .ngspice import _RECORD, _value, lib_line

    path, log = OUT / "sim" / f"{name}.spice", OUT / "sim" / f"{name}.log"
    if not (path.is_file() and log.is_file()) or log.stat().st_mtime < path.stat().st_mtime:
        return None
    text = re.sub(r"\{LIB:([a-z_]+)\}", lambda m: lib_line(m.group(1)), deck).replace("{WORK}", str(OUT / "sim"))
    if text != path.read_text():
        return None
    for inc in re.findall(r"^\.include\s+(\S+)", text, re.M):   # content-named copies: present = same
        if not Path(inc).is_file():
            return None
    want = len(re.findall(r'^echo "@r i=', text, re.M))
    recs = []
    for m in _RECORD.finditer(log.read_text()):
        recs.append({k: _value(v) for k, v in (it.split("=", 1) for it in m.group(1).split() if "=" in it)})
    if len([r for r in recs if "i" in r]) != want:
        return None
    return _Logged(path, recs)


# ------------------------------------------------------------------ figures
def slope_per_100mv(s: Set, g: str, node: str = "vref") -> float:
    """Least-squares slope of dV against the shift through the origin, mV per 100 mV."""
    pts = [(x, dv) for x, dv, ok in s.group(g, node) if ok]
    if not pts:
        return math.nan
    x = np.array([p[0] for p in pts])
    y = np.array([p[1] for p in pts])
    return float((x @ y) / (x @ x) * 0.1 * 1e3)


def leak_threshold(s: Set, g: str, limit_v: float = 1e-3, node: str = "vref") -> float:
    """Lowest leakage level (A/um) of group g at which |dV| exceeds limit_v (nan if none)."""
    for x, dv, _ in sorted(s.group(g, node)):
        if abs(dv) > limit_v:
            return x
    return math.nan


def save(sets: list[Set], path: Path, meta: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"meta": meta, "sets": [asdict(s) for s in sets]}, indent=1))


def load(path: Path) -> tuple[list[Set], dict]:
    data = json.loads(path.read_text())
    sets = []
    for d in data["sets"]:
        rows = [[r[0], tuple(r[1]) if isinstance(r[1], list) else r[1], *r[2:]] for r in d["rows"]]
        sets.append(Set(d["variant"], d["corner"], d["temp"], rows, d.get("seconds", 0.0)))
    return sets, data["meta"]


# ------------------------------------------------------------------ report
def _cite(line: int | str) -> str:
    return f"[{THESIS}:{line}]"


def _fmt_mv(dv: float, ok: bool = True) -> str:
    return f"{dv * 1e3:+.3f}" + ("" if ok else "*")


def _pct(dv: float, v0: float) -> str:
    return f"{dv / v0 * 100:+.4f}"


def _find(sets, variant, corner=None, temp=None):
    return [s for s in sets if s.variant == variant and (corner is None or (s.corner, s.temp) == (corner, temp))]


def _sweep_table(sets: list[Set], g: str, xlabel: str, xfmt, node: str = "vref") -> list[str]:
    """One row per x, one column pair (mV, %) per set."""
    xs = sorted({x for s in sets for x, _, _ in s.group(g, node)}, key=lambda v: (abs(v) if not isinstance(v, tuple) else v, v))
    if not xs:
        return []
    head = f"| {xlabel} | " + " | ".join(f"{s.label}: mV | % " for s in sets) + "|"
    lines = [head, "|" + "---|" * (1 + 2 * len(sets))]
    for x in sorted(xs):
        cells = []
        for s in sets:
            d = {xx: (dv, ok) for xx, dv, ok in s.group(g, node)}
            if x in d:
                cells += [_fmt_mv(*d[x]), _pct(d[x][0], s.nominal(node))]
            else:
                cells += ["", ""]
        lines.append(f"| {xfmt(x)} | " + " | ".join(cells) + " |")
    return lines


def plots(sets: list[Set], meta: dict, IMG: Path = IMG) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    IMG.mkdir(parents=True, exist_ok=True)
    out = []
    colors = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    style = {"sch": "-", "ext": "--", "ldo": ":"}
    bg = [s for s in sets if s.variant in ("sch", "ext")]

    fig, axes = plt.subplots(1, 2, figsize=(11, 4.2))
    for ax, g, lab in ((axes[0], "n", "dVth,n (mV)"), (axes[1], "p", "dVth,p (mV)")):
        for s in bg:
            pts = sorted([(0.0, 0.0, True)] + s.group(g))
            ax.plot([p[0] * 1e3 for p in pts], [p[1] * 1e3 for p in pts], style[s.variant], marker="o", ms=3,
                    color=colors.get(s.corner, "k"), label=s.label)
        ax.set_xlabel(lab)
        ax.set_ylabel("dVREF (mV)")
        ax.grid(alpha=0.3)
    axes[0].set_title("uniform nfet threshold shift")
    axes[1].set_title("uniform pfet threshold shift")
    axes[1].legend(fontsize=7)
    fig.suptitle("Bandgap VREF against per-type threshold shift (3.3 V); solid: schematic, dashed: RC-extracted")
    fig.tight_layout()
    p = IMG / "dose_vth.png"
    fig.savefig(p, dpi=110)
    plt.close(fig)
    out.append(p)

    fig, ax = plt.subplots(figsize=(7, 4.2))
    for s in bg:
        for g, mk in (("leak_n", "o"), ("leak_np", "s")):
            pts = sorted(s.group(g))
            if pts:
                ax.semilogx([p[0] for p in pts], [p[1] * 1e3 for p in pts], style[s.variant], marker=mk, ms=3,
                            color=colors.get(s.corner, "k"),
                            label=f"{s.label} {'nfet' if g == 'leak_n' else 'nfet+pfet'}")
                bad = [p for p in pts if not p[2]]
                ax.plot([p[0] for p in bad], [p[1] * 1e3 for p in bad], "x", ms=9, color="k")
    ax.set_xlabel("drain leakage level (A per um of width)")
    ax.set_ylabel("dVREF (mV)")
    ax.set_yscale("symlog", linthresh=0.1)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=6, ncol=2)
    ax.set_title("VREF against drain leakage (o nfet, s nfet+pfet, x not settled)", fontsize=10)
    fig.tight_layout()
    p = IMG / "dose_leak.png"
    fig.savefig(p, dpi=110)
    plt.close(fig)
    out.append(p)

    sch = _find(sets, "sch")
    if sch and sch[0].device_sens():
        fig, ax = plt.subplots(figsize=(9, 4.2))
        names = [d for d in sch[0].device_sens()]
        order = sorted(names, key=lambda n: -abs(sch[0].device_sens()[n]))
        w = 0.8 / len(sch)
        for k, s in enumerate(sch):
            sens = s.device_sens()
            ax.bar(np.arange(len(order)) + k * w, [sens[n] * 100 for n in order], w, color=colors.get(s.corner, "k"),
                   label=s.label)
        ax.set_xticks(np.arange(len(order)) + w * (len(sch) - 1) / 2)
        ax.set_xticklabels(order, rotation=60, fontsize=8)
        ax.set_ylabel("dVREF per 100 mV of the device's own dVth (mV)")
        ax.set_yscale("symlog", linthresh=0.01)
        ax.grid(alpha=0.3, axis="y")
        ax.legend(fontsize=7)
        ax.set_title("Per-device threshold sensitivity (one device shifted alone, +-20 mV)")
        fig.tight_layout()
        p = IMG / "dose_devices.png"
        fig.savefig(p, dpi=110)
        plt.close(fig)
        out.append(p)

    tt = _find(sets, "sch", "tt", 27)
    if tt and tt[0].group("np"):
        s = tt[0]
        grid = {x: dv for x, dv, _ in s.group("np")}
        grid[(0.0, 0.0)] = 0.0
        for x, dv, _ in s.group("n"):
            grid.setdefault((x, 0.0), dv)
        for x, dv, _ in s.group("p"):
            grid.setdefault((0.0, x), dv)
        ns = sorted({k[0] for k in grid})
        ps = sorted({k[1] for k in grid})
        fig, ax = plt.subplots(figsize=(6.5, 4.2))
        for pv in ps:
            pts = [(n, grid[(n, pv)]) for n in ns if (n, pv) in grid]
            ax.plot([a * 1e3 for a, _ in pts], [b * 1e3 for _, b in pts], marker="o", ms=3, label=f"dVth,p = {pv * 1e3:+.0f} mV")
        ax.set_xlabel("dVth,n (mV)")
        ax.set_ylabel("dVREF (mV)")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
        ax.set_title("Both types shifted together (schematic, tt 27 C, 3.3 V)")
        fig.tight_layout()
        p = IMG / "dose_np.png"
        fig.savefig(p, dpi=110)
        plt.close(fig)
        out.append(p)

    ldo = _find(sets, "ldo")
    if ldo:
        fig, axes = plt.subplots(1, 3, figsize=(13, 4))
        for s in ldo:
            for ax, g, lab, log in ((axes[0], "n", "dVth,n (mV)", False), (axes[1], "p", "dVth,p (mV)", False),
                                    (axes[2], "leak_n", "nfet leakage (A/um)", True)):
                pts = sorted(([(0.0, 0.0, True)] if not log else []) + s.group(g, "vout"))
                xs = [p[0] if log else p[0] * 1e3 for p in pts]
                ax.plot(xs, [p[1] * 1e3 for p in pts], marker="o", ms=3, color=colors.get(s.corner, "k"), label=s.label)
                if log:
                    ax.set_xscale("log")
                    ax.set_yscale("symlog", linthresh=0.1)
                ax.set_xlabel(lab)
                ax.set_ylabel("dVOUT (mV)")
                ax.grid(alpha=0.3)
        axes[0].legend(fontsize=7)
        fig.suptitle(f"LDO output (fed by the transformed bandgap, {LDO_LOAD * 1e3:g} mA, 3.3 V) against the same dose model")
        fig.tight_layout()
        p = IMG / "dose_ldo.png"
        fig.savefig(p, dpi=110)
        plt.close(fig)
        out.append(p)
    return out


# Thesis figures printed beside ours for comparison only (never a limit): (what, value, line).
THESIS_FIGURES = [
    ("VREF_7 (2.5-V thick-oxide bandgap, PMOS diode) shift up to 490 krad", "+184 mV (about +12 %)", 3403),
    ("VREF_8 (2.5-V thick-oxide bandgap, PNP) shift up to 490 krad", "+172 mV (about +12 %)", 3415),
    ("VREF_7 / VREF_8 rows of Table 6.20 (dVREF_TID mV, %)", "184, 12 / 172, 12", "3477-3478"),
    ("device blamed for VREF_7/8: minimum-L self-cascode", "(text)", 3411),
    ("VREF_1 (thin-oxide bandgap) shift, abstract and Table 6.20", "5.5 % (39 mV)", "87, 3471"),
    ("VCTAT of VREF_8's PNP", "about -6 mV", 3373),
    ("thick-oxide nfet dVth at 500 krad, W/L 0.8/0.24 and 10/1 (Table 2.1)", "-87.5 mV, -7 mV", 976),
    ("thick-oxide pfet dVth at 500 krad, W/L 10/1 (Table 2.1)", "-3 mV", 976),
    ("thick-oxide nfet leakage at 500 krad, 0.8/0.24 and 10/1 (Table 2.1)", "10 nA, 0.9 nA", 985),
    ("PNP base current increase (rad-hard process)", "factor 3", 1001),
]

# Matched pairs as groups of devices that take the same shift: since the sigma study each mirror leg
# is two devices in series (Mx from VDD, MxS above it), and a leg is matched as a whole, so a leg's
# shift is applied to both (the sum of their per-device sensitivities, linear in the shift).
PAIRS = [(("XM1", "XM1S"), ("XM2", "XM2S")), (("XM3", "XM3S"), ("XM2", "XM2S")), (("XMP1",), ("XMP2",)),
         (("XMN1A",), ("XMN2A",)), (("XMN1B",), ("XMN2B",))]


def pair_difference(d: dict, a: tuple, b: tuple, diff: float = 10e-3) -> float:
    """dVREF (V) for +diff/2 on every device of group a and -diff/2 on every device of group b, from
    the per-device sensitivities d (V of VREF per V of shift); nan if a device was not swept."""
    if not all(n in d for n in (*a, *b)):
        return math.nan
    return (sum(d[n] for n in a) - sum(d[n] for n in b)) * diff / 2


def pnpx_x3(beta: dict) -> float:
    """pnpx that adds twice the base current of one unit at 1 uA (base current x3)."""
    return 2 * beta["ib"] / 1e-6


def pnp_interp(s: Set, x: float) -> float:
    """dVREF at pnpx = x, interpolated on log(pnpx) between swept points (nan outside)."""
    pts = sorted((px, dv) for px, dv, _ in s.group("pnp"))
    if not pts or not pts[0][0] <= x <= pts[-1][0]:
        return math.nan
    return float(np.interp(math.log(x), [math.log(p) for p, _ in pts], [d for _, d in pts]))


def write_report(sets: list[Set], meta: dict, path: Path = REPORT) -> Path:
    L: list[str] = []
    w = L.append
    bg_sch = _find(sets, "sch")
    bg_ext = _find(sets, "ext")
    ldo = _find(sets, "ldo")
    w("# Bandgap dose sensitivity (issue 6)")
    w("")
    w(f"Generated by `make dose` (impar.dose.main --full) from src/impar/dose.py; "
      f"{meta.get('points', '?')} transient points in {meta.get('seconds', 0):.0f} s. "
      "Do not edit by hand. **This bench predicts sensitivity to a stated model; it does not claim a dose, "
      "and the thesis figures below are for comparison only, never a limit or a pass criterion.**")
    w("")
    src = [meta[k] for k in ("sch_source", "ext_source", "ldo_source") if k in meta]
    if src:
        w("Made from: " + "; ".join(f"{d['path']} (sha256 {d['sha256']}, {d['mtime']}, {d['git']})" for d in src) + ".")
        w("")
    w("Thesis: `" + THESIS_PATH + "` (path from the repository root), cited as [file:line].")
    w("")
    w("## Model")
    w("")
    w("Applied by a netlist transform (`impar.dose.transform`) on a copy of the block netlist under "
      "build/dose/ (schematic: the xschem netlist; post-layout: build/layout/bandgap_rc.spice); the block's "
      "own netlist is never edited. Every parameter defaults to 0, which is the untransformed circuit "
      "(tests/test_dose.py checks VREF agrees within 1 uV).")
    w("")
    w("| effect | how it is applied | level swept | why (thesis) |")
    w("|---|---|---|---|")
    w(f"| threshold shift, nfets | a voltage source in series with every nfet gate, V(g_int) = V(g) - dVth,n "
      f"(ramped in with the 10-us supply ramp) | dVth,n 0 to -200 mV | negative nfet shift from trapped oxide "
      f"charge {_cite(757)}, interface states positive {_cite(831)}, larger for thick oxide {_cite(963)}, "
      f"Table 2.1 {_cite('969-976')} |")
    w(f"| threshold shift, pfets | the same source on every pfet gate, V(g_int) = V(g) - dVth,p (dVth,p < 0 "
      f"raises \\|Vth,p\\|) | dVth,p -100 to +100 mV | pfet shifts of either sign {_cite(991)}, {_cite(995)} |")
    w(f"| drain leakage | B source drain to source, I = level x W x m x tanh(Vds / {VLK * 1e3:g} mV), W in um "
      f"(edge leakage scaled with width) | nfets alone, then nfets and pfets, 1 pA/um to 1 uA/um | STI edge "
      f"leakage path {_cite(905)}, {_cite(913)}; thick-oxide leakage {_cite(961)}, Table 2.1 {_cite(985)} |")
    beta = meta.get("beta", {})
    b27 = beta.get("tt27", {}).get("beta")
    w(f"| PNP excess base current | emitter-to-base current per unit, n = 2: I = pnpx x m x 1 uA x "
      f"exp((VEB - VBE1(T)) / 2Vt), VBE1 = 0.680 V - 1.92 mV/K (T - 27 C) | pnpx 0.01 to 1 (fraction of one unit's "
      f"collector current at 1 uA) | base current x3 {_cite(1001)}, worse at low current {_cite(1003)}; "
      f"with the kit PNP's beta = {b27:.1f} at 1 uA (tt 27 C) a x3 base current is pnpx = "
      f"{pnpx_x3(beta['tt27']):.3f} |"
      if b27 else "| PNP excess base current | (beta not measured) | | |")
    w("")
    w("Not modelled: mobility degradation, subthreshold-slope change, inter-device (field) leakage, resistor "
      "changes, and any bias or geometry dependence of the shift (every device of a type gets the same "
      f"dVth; the thesis reports a strong width, length and bias dependence {_cite(927)}, {_cite(953)}). The "
      "per-device table below is what turns a non-uniform shift into dVREF.")
    w("")
    w("Conditions: VDD = 3.3 V, start-up transient from 0 V (10-us ramp, `uic`), VREF read at "
      f"{T_READ * 1e6:g} us; a point is marked `*` if VREF moved more than {SETTLE_V * 1e3:g} mV since "
      f"{T_EARLY * 1e6:g} us (not settled). Resolution of the reading: a few uV (run-to-run transient "
      "noise of the start-up solution; changes of that size are zero). Corners: "
      + ", ".join(f"{c} {t:g} C" for c, t in CONDITIONS) + ".")
    w("")
    # ---- key figures
    w("## Key sensitivities")
    w("")
    w("| | " + " | ".join(s.label for s in bg_sch + bg_ext) + " |")
    w("|---|" + "---|" * len(bg_sch + bg_ext))
    w("| nominal VREF (V) | " + " | ".join(f"{s.nominal():.6f}" for s in bg_sch + bg_ext) + " |")
    w("| dVREF per -100 mV of dVth,n, all nfets (mV) | " + " | ".join(
        f"{-slope_per_100mv(s, 'n'):+.4f}" for s in bg_sch + bg_ext) + " |")
    w("| dVREF per +100 mV of dVth,p, all pfets (mV) | " + " | ".join(
        f"{slope_per_100mv(s, 'p'):+.4f}" for s in bg_sch + bg_ext) + " |")
    for g, lab in (("leak_n", "nfet"), ("leak_np", "nfet+pfet")):
        cells = []
        for s in bg_sch + bg_ext:
            d = {x: dv for x, dv, _ in s.group(g)}
            cells.append(f"{d[1e-9] * 1e3:+.3f}" if 1e-9 in d else "")
        w(f"| dVREF at 1 nA/um {lab} leakage (mV; x10 per decade, linear) | " + " | ".join(cells) + " |")
        w(f"| {lab} leakage level where \\|dVREF\\| first exceeds 1 mV (A/um) | " + " | ".join(
            f"{leak_threshold(s, g):.0e}" for s in bg_sch + bg_ext) + " |")
    cells = []
    for s in bg_sch + bg_ext:
        d = {x: dv for x, dv, _ in s.group("pnp")}
        cells.append(f"{d[0.1] * 1e3:+.2f}" if 0.1 in d else "")
    w("| dVREF at pnpx = 0.1 (mV) | " + " | ".join(cells) + " |")
    cells = []
    for s in bg_sch + bg_ext:
        b = beta.get(f"{s.corner}{s.temp:g}")
        cells.append(f"{pnp_interp(s, pnpx_x3(b)) * 1e3:+.1f} (pnpx {pnpx_x3(b):.3f})" if b else "")
    w("| dVREF with the PNP base current x3 (mV) | " + " | ".join(cells) + " |")
    w("")
    lo = {g: min([x for s in bg_sch + bg_ext for x, dv, ok in s.group(g) if not ok or abs(dv) > 0.1 * s.nominal()],
                 default=math.nan) for g in ("leak_n", "leak_np")}
    if any(math.isfinite(v) for v in lo.values()):
        w(f"Leakage is linear in its level (x10 per decade) up to 1 nA/um; from {lo['leak_np']:.0e} A/um (nfets "
          f"and pfets) or {lo['leak_n']:.0e} A/um (nfets alone) on, VREF no longer settles or moves by more than "
          "10 %: the loop has lost regulation, a failure "
          "rather than a sensitivity. The per-device leakage column below shows why: the op-amp input pair "
          "(XMP1/XMP2, 150 um each) leaks in proportion to its width into high-impedance nodes.")
        w("")
    allbg = bg_sch + bg_ext
    if allbg:
        vmax = max((abs(dv) for s in allbg for g in ("n", "p", "np") for _, dv, _ in s.group(g)), default=math.nan)
        w("In short:")
        w("")
        w(f"- Uniform per-type threshold shifts (dVth,n to -200 mV, dVth,p +-100 mV, alone or together) move VREF by "
          f"at most {vmax * 1e3:.3f} mV at any corner, schematic or extracted.")
        s = allbg[0]
        d = {x: dv for x, dv, _ in s.group("leak_n")}
        if 1e-9 in d:
            w(f"- Drain leakage moves VREF linearly with its level: {d[1e-9] * 1e3:+.2f} mV at 1 nA/um on every nfet "
              f"({s.label}), x10 per decade, until regulation is lost (above).")
        b = beta.get(f"{s.corner}{s.temp:g}")
        if b:
            x3 = pnpx_x3(b)
            w(f"- The PNP excess base current is the largest uniform effect: {pnp_interp(s, x3) * 1e3:+.1f} mV "
              f"({pnp_interp(s, x3) / s.nominal() * 100:+.1f} %) for a base current x3 ({s.label}).")
        if s.device_sens():
            dd = s.device_sens()
            w(f"- A shift on ONE device is what moves VREF: up to {max(abs(v) for v in dd.values()) * 100:.0f} mV per "
              f"100 mV (the op-amp input pair XMP1/XMP2, then the mirror XM1-XM3 and the nfet load), i.e. about "
              f"{abs(dd.get('XMP1', 0) - dd.get('XMP2', 0)) / 2:.1f} mV of VREF per mV of shift difference "
              "inside the input pair.")
        w("")
    if bg_sch and bg_sch[0].device_sens():
        s0 = bg_sch[0]
        sens = s0.device_sens()
        top = sorted(sens, key=lambda n: -abs(sens[n]))[:4]
        w("Dominant devices (one device shifted alone, " + s0.label + "): " + ", ".join(
            f"{n} {sens[n] * 100:+.1f} mV per 100 mV" for n in top) + ".")
        w("")
        geo = meta.get("geometry", {})
        sn = sum(v for n, v in sens.items() if geo.get(n, {}).get("kind") == "n")
        sp = sum(v for n, v in sens.items() if geo.get(n, {}).get("kind") == "p")
        w(f"Uniform shifts nearly cancel: the per-device sensitivities of the nfets sum to {sn * 100:+.3f} mV "
          f"per 100 mV (pfets {sp * 100:+.3f}; the residue is the curvature of the +-{DEV_STEP * 1e3:g}-mV "
          f"differences), against single-device values up to "
          f"{max(abs(v) for v in sens.values()) * 100:.0f} mV per 100 mV: the matched pairs take equal shifts "
          "and the loop rejects them. What matters for this topology is a DIFFERENCE of shift between matched "
          "devices (different bias during irradiation, different geometry or layout), see the pair table.")
        w("")
    # ---- sweeps
    w("## dVREF against the threshold shifts")
    w("")
    w("![threshold sweeps](img/dose_vth.png)")
    w("")
    w("### nfets (all), dVREF in mV and %")
    w("")
    L += _sweep_table(bg_sch + bg_ext, "n", "dVth,n (mV)", lambda x: f"{x * 1e3:+.0f}")
    w("")
    w("### pfets (all)")
    w("")
    L += _sweep_table(bg_sch + bg_ext, "p", "dVth,p (mV)", lambda x: f"{x * 1e3:+.0f}")
    w("")
    w("### both together")
    w("")
    w("![both types](img/dose_np.png)")
    w("")
    L += _sweep_table(bg_sch + bg_ext, "np", "(dVth,n, dVth,p) (mV)",
                      lambda x: f"({x[0] * 1e3:+.0f}, {x[1] * 1e3:+.0f})")
    w("")
    w("## dVREF against drain leakage")
    w("")
    w("![leakage](img/dose_leak.png)")
    w("")
    w("### nfets leak")
    w("")
    L += _sweep_table(bg_sch + bg_ext, "leak_n", "level (A/um)", lambda x: f"{x:.0e}")
    w("")
    w("### nfets and pfets leak (same level)")
    w("")
    L += _sweep_table(bg_sch + bg_ext, "leak_np", "level (A/um)", lambda x: f"{x:.0e}")
    w("")
    w("## dVREF against the PNP excess base current")
    w("")
    if beta:
        w("Kit PNP (W3p40, one unit, base and collector at 0 V) at 1 uA emitter current: " + ", ".join(
            f"{k}: beta {v['beta']:.1f}, VEB {v['vbe']:.3f} V" for k, v in beta.items()) + ".")
        w("")
    L += _sweep_table(bg_sch + bg_ext, "pnp", "pnpx", lambda x: f"{x:g}")
    w("")
    # ---- per device
    if bg_sch and bg_sch[0].device_sens():
        w("## Sensitivity per device (schematic)")
        w("")
        w(f"Each MOS shifted alone by +-{DEV_STEP * 1e3:g} mV (central difference), in mV of VREF per 100 mV of "
          f"that device's dVth; and VREF moved by leakage of {DEV_LEAK:.0e} A/um on that device alone. The same "
          f"idea as the thesis's sensitivity table (Table A.2, {_cite(4387)}), there against W and L. Sorted by "
          f"the {bg_sch[0].label} value. Start-up devices ({', '.join(STARTUP)}) are outside the signal path once "
          "running.")
        w("")
        w(f"Nonlinearity: \\|dV(+{DEV_STEP * 1e3:g} mV) + dV(-{DEV_STEP * 1e3:g} mV)\\| / \\|dV(+) - dV(-)\\| at "
          f"{bg_sch[0].label} (0 = linear over the step); `*` marks a value from an unsettled point.")
        w("")
        cols = (["device", "type", "W/L x m (um)"] + [f"{s.label} mV/100 mV" for s in bg_sch]
                + [f"{s.label} leak mV" for s in bg_sch if s.device_leak()] + ["nonlinearity"])
        w("| " + " | ".join(cols) + " |")
        w("|" + "---|" * len(cols))
        sens0 = bg_sch[0].device_sens()
        geo = meta.get("geometry", {})
        for n in sorted(sens0, key=lambda k: -abs(sens0[k])):
            cells = [f"{s.device_sens().get(n, math.nan) * 100:+.3f}"
                     + ("" if s.device_asym().get(n, (0, True))[1] else "*") for s in bg_sch]
            cells += [f"{s.device_leak().get(n, math.nan) * 1e3:+.4f}" for s in bg_sch if s.device_leak()]
            cells.append(f"{bg_sch[0].device_asym().get(n, (math.nan, True))[0]:.3f}")
            g = geo.get(n, {})
            w(f"| {n} | {g.get('kind', '?')} | {g.get('w', 0):g}/{g.get('l', 0):g} x {g.get('m', 1):g} | "
              + " | ".join(cells) + " |")
        w("")
        w("![per device](img/dose_devices.png)")
        w("")
        w("### Matched pairs: dVREF per 10 mV of shift DIFFERENCE")
        w("")
        w("A shift of +5 mV on the first device and -5 mV on the second (a 10-mV difference at equal mean); a "
          "mirror leg (two devices in series) takes its shift on both of its devices:")
        w("")
        w("| pair | " + " | ".join(f"{s.label} (mV)" for s in bg_sch) + " |")
        w("|---|" + "---|" * len(bg_sch))
        for a, b in PAIRS:
            cells = []
            for s in bg_sch:
                x = pair_difference(s.device_sens(), a, b)
                cells.append(f"{x * 1e3:+.3f}" if math.isfinite(x) else "")
            w(f"| {'+'.join(a)} - {'+'.join(b)} | " + " | ".join(cells) + " |")
        w("")
    # ---- post layout
    w("## Post-layout")
    w("")
    if bg_ext:
        w(f"The RC-extracted netlist build/layout/bandgap_rc.spice (one instance per finger, "
          f"{meta.get('ext_mos', '?')} MOS, each with its own gate source) is transformed the same way; its columns "
          "(`ext`) appear in every table above. Per-device sensitivities are given for the schematic only (the "
          "extracted instances carry machine names).")
    else:
        w("**Pending**: build/layout/bandgap_rc.spice was not present when this report was generated "
          "(`make extract`, then `make dose`).")
    w("")
    # ---- LDO
    w("## LDO output")
    w("")
    if ldo:
        w(f"blocks/ldo/ldo.sch fed by the bandgap, both transformed copies (the same per-type parameters shift "
          f"every MOS of both blocks), {LDO_LOAD * 1e3:g} mA load, 3.3 V, VOUT read at {LDO_T_READ * 1e6:g} us. "
          f"Schematic of the LDO as found in the working tree when this report was generated.")
        w("")
        w("![LDO](img/dose_ldo.png)")
        w("")
        w("| | " + " | ".join(s.label for s in ldo) + " |")
        w("|---|" + "---|" * len(ldo))
        w("| nominal VOUT (V) | " + " | ".join(f"{s.nominal('vout'):.6f}" for s in ldo) + " |")
        w("| dVOUT per -100 mV of dVth,n (mV) | " + " | ".join(f"{-slope_per_100mv(s, 'n', 'vout'):+.3f}" for s in ldo) + " |")
        w("| dVOUT per +100 mV of dVth,p (mV) | " + " | ".join(f"{slope_per_100mv(s, 'p', 'vout'):+.3f}" for s in ldo) + " |")
        for g, lab in (("leak_n", "nfet"), ("leak_np", "nfet+pfet")):
            cells = []
            for s in ldo:
                d = {x: dv for x, dv, _ in s.group(g, "vout")}
                cells.append(f"{d[1e-9] * 1e3:+.3f}" if 1e-9 in d else "")
            w(f"| dVOUT at 1 nA/um {lab} leakage (mV) | " + " | ".join(cells) + " |")
        w("")
        w("### dVOUT against dVth,n / dVth,p / leakage")
        w("")
        L += _sweep_table(ldo, "n", "dVth,n (mV)", lambda x: f"{x * 1e3:+.0f}", node="vout")
        w("")
        L += _sweep_table(ldo, "p", "dVth,p (mV)", lambda x: f"{x * 1e3:+.0f}", node="vout")
        w("")
        L += _sweep_table(ldo, "np", "(dVth,n, dVth,p) (mV)", lambda x: f"({x[0] * 1e3:+.0f}, {x[1] * 1e3:+.0f})",
                          node="vout")
        w("")
        L += _sweep_table(ldo, "leak_n", "nfet leakage (A/um)", lambda x: f"{x:.0e}", node="vout")
        w("")
        L += _sweep_table(ldo, "leak_np", "nfet+pfet leakage (A/um)", lambda x: f"{x:.0e}", node="vout")
        w("")
        s0 = ldo[0]
        sens = s0.device_sens("vout")
        if sens:
            w(f"LDO devices shifted alone ({s0.label}, VOUT mV per 100 mV of that device's dVth; "
              "bandgap devices unshifted):")
            w("")
            w("| device | mV/100 mV | leak 1e-09 A/um (mV) |")
            w("|---|---|---|")
            lk = s0.device_leak("vout")
            for n in sorted(sens, key=lambda k: -abs(sens[k])):
                w(f"| {n} | {sens[n] * 100:+.3f} | {lk.get(n, math.nan) * 1e3:+.3f} |")
            w("")
    else:
        w("**Left open**: blocks/ldo/ldo.sch did not exist when this report was generated.")
        w("")
    # ---- thesis
    w("## Thesis figures, for comparison only")
    w("")
    w("Measured on the thesis's own circuits (another process, other topologies); printed beside ours so the "
      "payload group can place them, never used as a limit.")
    w("")
    w("| thesis figure | value | where |")
    w("|---|---|---|")
    for what, val, line in THESIS_FIGURES:
        w(f"| {what} | {val} | {_cite(line)} |")
    w("")
    if bg_sch:
        s = bg_sch[0]
        d = {x: dv for x, dv, _ in s.group("n")}
        dp = {x: dv for x, dv, _ in s.group("p")}
        w(f"Ours for the same columns ({s.label}): uniform dVth,n = -200 mV gives "
          f"{d.get(-0.2, math.nan) * 1e3:+.3f} mV; dVth,p = +-100 mV gives {dp.get(0.1, math.nan) * 1e3:+.3f} / "
          f"{dp.get(-0.1, math.nan) * 1e3:+.3f} mV (VREF {s.nominal():.4f} V).")
        w("")
    if bg_sch and beta.get("tt27"):
        s = bg_sch[0]
        x3 = pnpx_x3(beta["tt27"])
        w(f"With the PNP base current x3 {_cite(1001)} (pnpx {x3:.3f} at {s.label}): "
          f"{pnp_interp(s, x3) * 1e3:+.1f} mV ({pnp_interp(s, x3) / s.nominal() * 100:+.2f} %). Table 2.1's "
          f"thick-oxide leakage at 500 krad {_cite(985)} per um of width: 10 nA / 0.8 um = 12.5 nA/um (0.8/0.24) "
          f"and 0.9 nA / 10 um = 0.09 nA/um (10/1), which brackets the 1e-10 to 1e-8 A/um rows above.")
    w("")
    w("## Open")
    w("")
    w("- A dose-to-shift mapping for sky130's g5v0d10v5 devices (no irradiated data of this kit here): the bench "
      "is parameterised in dVth and leakage, not in krad.")
    w("- Bias- and geometry-dependent shifts: use the per-device and pair tables; no per-device dose law is applied.")
    if not bg_ext:
        w("- Post-layout: pending the extracted netlist.")
    else:
        w("- Per-device sensitivity on the extracted netlist (finger instances are not mapped back to schematic names).")
    if not ldo:
        w("- LDO: schematic missing.")
    w("- Mobility degradation, subthreshold slope, field-oxide leakage between devices and the resistors are "
      "not in the model.")
    w("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path



# ------------------------------------------------------------------ entry points
def run_all(full: bool = True, progress: bool = True, conditions=CONDITIONS, reuse: bool = True,
            variants=("sch", "ext", "ldo")) -> tuple[list[Set], dict]:
    t0 = time.time()
    sets = characterise(full=full, conditions=conditions, progress=progress, tag="dose" if full else "dose_short",
                        reuse=reuse, variants=variants)
    meta = {"full": full, "points": sum(len(s.rows) for s in sets), "seconds": time.time() - t0,
            "beta": {f"{c}{t:g}": pnp_beta(c, t) for c, t in conditions},
            "geometry": {d.name: {"kind": d.kind, "w": d.w, "l": d.l, "m": d.m}
                         for d in make_dut("bandgap", "sch").devices}}
    if EXT.is_file():
        meta["ext_mos"] = len(mos(make_dut("bandgap", "ext").devices))
        meta["ext_source"] = _source_info(EXT)
    meta["sch_source"] = _source_info(schematic("bandgap"))
    if LDO_SCH.is_file():
        meta["ldo_source"] = _source_info(LDO_SCH)
    save(sets, OUT / ("full.json" if full else "short.json"), meta)
    return sets, meta


def _source_info(path: Path) -> dict:
    """What a report was made from: file, content hash, time, and whether git tracks it."""
    import subprocess

    tracked = subprocess.run(["git", "ls-files", "--error-unmatch", str(path)], cwd=ROOT,
                             capture_output=True).returncode == 0
    dirty = tracked and subprocess.run(["git", "diff", "--quiet", "HEAD", "--", str(path)], cwd=ROOT).returncode != 0
    return {"path": str(path.relative_to(ROOT)), "sha256": hashlib.sha256(path.read_bytes()).hexdigest()[:12],
            "mtime": time.strftime("%Y-%m-%d %H:%M", time.localtime(path.stat().st_mtime)),
            "git": "untracked" if not tracked else ("modified" if dirty else "committed")}


def main(argv=None) -> int:
    """python -c 'from impar.dose import main; main()' [--full] [--report-only]"""
    import argparse

    ap = argparse.ArgumentParser(prog="impar.dose")
    ap.add_argument("--full", action="store_true", help="full sweeps and per-device tables (make dose)")
    ap.add_argument("--report-only", action="store_true", help="re-write the report from the last results")
    args = ap.parse_args(argv)
    path = OUT / ("full.json" if args.full else "short.json")
    try:
        if args.report_only:
            sets, meta = load(path)
        else:
            sets, meta = run_all(full=args.full)
    except (NgspiceError, NetlistError) as e:
        print(f"dose: {e}", file=sys.stderr)
        return 1
    if args.full:
        plots(sets, meta)
        print(f"dose: report {write_report(sets, meta)}")
    else:   # the short form never overwrites the committed report
        plots(sets, meta, OUT / "img")
        print(f"dose: short-form report {write_report(sets, meta, OUT / 'dose-report-short.md')}")
    return 0


# ------------------------------------------------------------------ figures for the list of targets
def target_figures(conditions=CONDITIONS, variant: str = "sch", tag: str = "dose_targets") -> dict:
    """The two dose targets of issue 11 as figures of the characterisation, at each condition
    (VDD 3.3 V): dose_pnp_x3_pct, |dVREF| / VREF in % with the PNP base current x3 (the kit
    PNP's own beta at that corner); dose_leak_regulates, 1 when VREF settles within 10 % of its
    undosed value with LEAK_FAIL A/um of drain leakage on every nfet and pfet, else 0."""
    dut = make_dut("bandgap", variant)
    figs: dict = {"dose_pnp_x3_pct": [], "dose_leak_regulates": []}
    for corner, temp in conditions:
        x3 = pnpx_x3(pnp_beta(corner, temp))
        pts = [{}, {"pnpx": x3}, {"ilkn": LEAK_FAIL, "ilkp": LEAK_FAIL}]
        p0, px, pl = run_points(pts, corner, temp, [dut], tag=f"{tag}_{variant}")
        v0 = p0.values["vref"]
        lab = f"{corner} {temp:g}C {VDD:g}V"
        figs["dose_pnp_x3_pct"].append((f"{lab} pnpx {x3:.3f}", abs(px.values["vref"] / v0 - 1) * 100))
        ok = pl.settled and abs(pl.values["vref"] / v0 - 1) < 0.10
        figs["dose_leak_regulates"].append((f"{lab} {LEAK_FAIL:g} A/um (VREF {pl.values['vref']:.3f} V)", 1.0 if ok else 0.0))
    return figs
