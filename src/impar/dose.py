"""Dose-sensitivity bench (issue 6): how VREF (and the LDO's VOUT) move under a stated
total-ionizing-dose model.  It predicts sensitivity; it does not claim a dose.

The model, applied by a netlist TRANSFORM on a copy of the block netlist (schematic
or RC-extracted); the block's own netlist is never edited:

  threshold shift   every MOS gate gets a voltage source in series,
                        V(g_internal) = V(g) - (dvthn + dv_<dev>)   nfets
                        V(g_internal) = V(g) - (dvthp + dv_<dev>)   pfets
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

import json
import math
import re
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .netlist import NetlistError, dut_file, join_continuations, xschem_netlist
from .ngspice import BUILD, ROOT, NgspiceError, fill, run, run_many

OUT = BUILD / "dose"
DOCS = ROOT / "docs"
IMG = DOCS / "img"
REPORT = DOCS / "dose-report.md"
EXT = BUILD / "layout" / "bandgap_rc.spice"
LDO_SCH = ROOT / "blocks" / "ldo" / "ldo.sch"
THESIS = "000_c9c02ce4a5fe4b3d.txt"

CONDITIONS = [("tt", 27), ("ss", 125), ("ff", -40)]
VDD = 3.3
T_STOP, T_READ, T_EARLY = 80e-6, 80e-6, 69e-6     # bandgap start-up transient (read at t_stop)
LDO_T_STOP, LDO_T_READ, LDO_T_EARLY = 120e-6, 120e-6, 100e-6
LDO_LOAD = 1e-3
SETTLE_V = 0.5e-3          # |V(TREAD) - V(TEARLY)| above this: point flagged unsettled
RSHUNT = 1e12              # .option rshunt of the dose decks (see transform)
VLK = 0.05                 # leakage saturation voltage (V)
VBE1_27, VBE1_TC = 0.680, -1.92e-3   # one W3p40 unit at 1 uA (docs kit-notes)
DEV_STEP = 0.02            # per-device sensitivity: central difference +-20 mV
DEV_LEAK = 1e-9            # per-device leakage level for the per-device leakage table (A/um)
POINTS_PER_DECK = 24       # one library load (~4.5 s) per deck, ~1 s per point

# Devices of the bandgap that only act during start-up (not in the signal path once running).
STARTUP = ("XMS1", "XMS2A", "XMS2B", "XMS2C", "XMS3")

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
            dv, lk = typ_dv, typ_lk
            if per_device:
                dev.dv, dev.lk = _pname("dv_" + prefix, name), _pname("lk_" + prefix, name)
                dv, lk = f"{typ_dv}+{dev.dv}", f"{typ_lk}+{dev.lk}"
            gi = f"tidg_{name}"
            out.append(" ".join([name, d, gi, s, b, model] + w[6:]))
            out.append(f"VTID_{name} {gi} {g} dc {{-({dv})}}")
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
    dst = OUT / f"{block}_{variant}_dose.spice"
    dst.write_text(f"* {block} ({variant}) with the dose model of impar.dose, made from {src}\n" + text)
    return Dut(block, variant, dst, devs, src)


TYPE_PARAMS = ("dvthn", "dvthp", "ilkn", "ilkp", "pnpx")


def param_block(duts: list[Dut]) -> str:
    names = list(TYPE_PARAMS) + [p for d in duts for p in d.params()]
    lines = [f".param vlk={VLK}"]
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
            t_early: float) -> str:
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
        lines.append(f"option temp={temp:g}")
        lines.append(f"tran 0.2u {t_stop:g} uic")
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
               ldo: bool = False) -> list[Point]:
    """VREF (bandgap deck) or VOUT and VREF (LDO deck) for every parameter set of `points`.

    Points are split into decks of `chunk` (one library load each) run in parallel."""
    if duts is None:
        duts = [make_dut("bandgap", "sch")]
    if ldo:
        nodes, t = ("vout", "vref"), (LDO_T_STOP, LDO_T_READ, LDO_T_EARLY)
    else:
        nodes, t = ("vref",), (T_STOP, T_READ, T_EARLY)
    params = param_block(duts)
    jobs = []
    chunks = [points[i:i + chunk] for i in range(0, len(points), chunk)]
    for ci, pts in enumerate(chunks):
        body = control(pts, temp, nodes, *t)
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


def plain_vref(corner: str = "tt", temp: float = 27, tag: str = "dose_plain") -> float:
    """VREF of the UNtransformed schematic netlist, same deck and reading."""
    src = xschem_netlist("bandgap")
    body = control([{}], temp, ("vref",), T_STOP, T_READ, T_EARLY)
    deck = fill("dose_bg.spice", corner=corner, params="", rshunt=f"{RSHUNT:g}", dut=src, vdd=VDD, temp=temp, points=body,
                tstop=f"{T_STOP:g}", tread=f"{T_READ:g}", tearly=f"{T_EARLY:g}")
    r = run(deck, f"{tag}_{corner}{temp:g}", OUT / "sim")
    return _volts(r.records[0], "a0")


def pnp_beta(corner: str = "tt", temp: float = 27, ie: float = 1e-6) -> dict:
    r = run(fill("dose_beta.spice", corner=corner, temp=temp, ie=ie), f"dose_beta_{corner}{temp:g}", OUT / "sim")
    ib, ic = abs(r.one("ib")), abs(r.one("ic"))
    return {"ib": ib, "ic": ic, "beta": ic / ib, "vbe": r.one("vbe")}
