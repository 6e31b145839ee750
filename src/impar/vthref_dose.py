"""Dose sensitivity of the threshold-difference reference vthref (issue 13, part 4).

The same stated model as the bandgap's (impar.dose: a source in series with every MOS
gate, width-scaled drain leakage), with one addition that matters here: the native-like
nfet_03v3_nvt devices are shifted by their own parameter dvthnv, the regular thick-oxide
nfets by dvthn.  VREF is VGS of the nfet_g5v0d10v5 diode M1 minus VGS of the nvt stack
at one current, so to first order

    dVREF = dVth(M1) - dVth(stack)          (hand: +1 and -1 V/V, equal shifts cancel)

and what moves this reference is a DIFFERENT shift of the two device types, not the
shift itself.  The bias current VREF/R follows VREF, which adds a small second-order
term (VGS at a changed current).  It predicts sensitivity; it does not claim a dose.

Entry points: sweep() (CI short or full form), write_report() -> docs/vthref-dose-report.md
and docs/img/vthref_dose.png; `python -m impar.vthref_dose [--full]` (make dose-vthref).
"""
from __future__ import annotations

import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import dose
from .ngspice import BUILD, ROOT, NgspiceError, fill, run_many

OUT = BUILD / "dose_vthref"
REPORT = ROOT / "docs" / "vthref-dose-report.md"
PLOT = ROOT / "docs" / "img" / "vthref_dose.png"
DATA = ROOT / "docs" / "data" / "vthref_dose.json"   # committed summary of the last full run
VDD = 3.3
T_STOP, T_EARLY = 150e-6, 130e-6     # vthref starts within 100 us at every CI corner (spec tstart_us)
MV = 1e-3
CONDITIONS = [("tt", 27), ("ss", 125), ("ff", -40)]

# (name, parameter set builder, x values): a sweep of one knob at a time
SHIFTS_FULL = [-x * MV for x in range(0, 201, 25)]
SHIFTS_SHORT = [0.0, -50 * MV, -100 * MV]
P_FULL = [x * MV for x in range(-100, 101, 50)]
P_SHORT = [-100 * MV, 100 * MV]
LEAK_FULL = [10.0 ** e for e in range(-12, -7)]
LEAK_SHORT = [1e-10, 1e-9]
DEV_STEP = 20 * MV                   # per-device table: central difference +-20 mV

# the thesis's VTH0-based references under dose, for comparison only (never a limit)
THESIS = [("VREF_3, simple VTH0 reference", "310 mV, +3 / -2 mV over the irradiation (about +-1 %)", 3341),
          ("VREF_4, alternative VTH0 reference: its PTAT voltage", "51.2 mV, +4.5 mV (about 9 %) at 490 krad", 3289),
          ("VREF_4 output", "+44 mV (about 15 %) at 490 krad", 3334)]

SWEEPS = {   # sweep -> (parameter names moved together, label)
    "n_regular": (("dvthn",), "dVth of the regular nfet_g5v0d10v5 only"),
    "n_nvt": (("dvthnv",), "dVth of the nfet_03v3_nvt only"),
    "n_both": (("dvthn", "dvthnv"), "the same dVth on both nfet types"),
    "p": (("dvthp",), "dVth of the pfets (mirror, start-up)"),
    "leak": (("ilkn", "ilkp"), "drain leakage on every nfet and pfet (A/um)"),
}


@dataclass
class Sweep:
    corner: str
    temp: float
    name: str
    x: list
    vref: list
    settled: list


def points(full: bool, devices) -> list[tuple[str, float, dict]]:
    """(sweep name, x, parameter set) for every point; x = 0 is the plain circuit."""
    pts = [("plain", 0.0, {})]
    sh = SHIFTS_FULL if full else SHIFTS_SHORT
    for name, xs in (("n_regular", sh), ("n_nvt", sh), ("n_both", sh), ("p", P_FULL if full else P_SHORT),
                     ("leak", LEAK_FULL if full else LEAK_SHORT)):
        for x in xs:
            if x:
                pts.append((name, x, {k: x for k in SWEEPS[name][0]}))
    for d in devices:
        if d.dv and not d.name.upper().startswith(("XMPD", "XM1D", "XMND")):   # dummies: all terminals tied
            for s in (+1, -1):
                pts.append((f"dev:{d.name}", s * DEV_STEP, {d.dv: s * DEV_STEP}))
    return pts


def run(full: bool = False, conditions=CONDITIONS, progress: bool = False, chunk: int = 24) -> tuple[list, dict]:
    """Every point at every condition; returns (rows, meta).  A row: dict(corner, temp,
    sweep, x, vref, early).  Per-device points only at tt 27 C."""
    dut = dose.make_dut("vthref", "sch")
    params = dose.param_block([dut])
    jobs, index = [], []
    for corner, temp in conditions:
        pts = points(full, dut.devices if (corner, temp) == ("tt", 27) else [])
        for ci in range(0, len(pts), chunk):
            part = pts[ci:ci + chunk]
            body = dose.control([p for _n, _x, p in part], temp, ("vref",), T_STOP, T_STOP, T_EARLY)
            deck = fill("dose_vthref.spice", corner=corner, params=params, rshunt=f"{dose.RSHUNT:g}",
                        dut=dut.path, vdd=VDD, points=body)
            jobs.append((deck, f"vtdose_{corner}{temp:g}_{ci // chunk}"))
            index.append((corner, temp, part))
    res = run_many(jobs, OUT / "sim", label="vthref dose", progress=progress)
    rows = []
    for (corner, temp, part), r in zip(index, res):
        recs = {int(x["i"]): x for x in r.records if "i" in x}
        for i, (name, x, _p) in enumerate(part):
            if i not in recs:
                raise NgspiceError(f"{r.deck}: point {i} gave no record")
            rows.append(dict(corner=corner, temp=temp, sweep=name, x=x,
                             vref=dose._volts(recs[i], "a0"), early=dose._volts(recs[i], "b0")))
    meta = {"full": full, "devices": [(d.name, "nvt" if d.nvt else d.kind, d.w, d.l, d.m) for d in dut.devices],
            "netlist": str(dut.source.relative_to(ROOT)) if dut.source.is_relative_to(ROOT) else dut.source.name}
    return rows, meta


def settled(row: dict) -> bool:
    return abs(row["vref"] - row["early"]) <= dose.SETTLE_V


def plain(rows, corner="tt", temp=27) -> float:
    return next(r["vref"] for r in rows if (r["corner"], r["temp"], r["sweep"]) == (corner, temp, "plain"))


def slope(rows, sweep: str, corner="tt", temp=27, at: float = -100 * MV) -> float:
    """dVREF / dx between the plain circuit and the point x = at (V/V for shifts)."""
    r = next(r for r in rows if (r["corner"], r["temp"], r["sweep"]) == (corner, temp, sweep)
             and abs(r["x"] - at) < 1e-12)
    return (r["vref"] - plain(rows, corner, temp)) / at


def device_table(rows) -> list[tuple[str, float]]:
    """(device, dVREF/dVth in V/V) by central difference at tt 27 C, largest first."""
    out = {}
    for r in rows:
        if r["sweep"].startswith("dev:") and (r["corner"], r["temp"]) == ("tt", 27):
            out.setdefault(r["sweep"][4:], {})[r["x"] > 0] = r["vref"]
    return sorted(((n, (v[True] - v[False]) / (2 * DEV_STEP)) for n, v in out.items()),
                  key=lambda t: -abs(t[1]))


def plot(rows, path: Path = PLOT) -> Path:
    from .plots import _save, plt

    fig, axes = plt.subplots(1, 2, figsize=(11, 4))
    for (corner, temp) in CONDITIONS:
        v0 = plain(rows, corner, temp)
        for name, ls in (("n_regular", "-"), ("n_nvt", "--"), ("n_both", ":")):
            xs = [(0.0, v0)] + sorted((r["x"], r["vref"]) for r in rows
                                      if (r["corner"], r["temp"], r["sweep"]) == (corner, temp, name))
            a = np.array(xs)
            axes[0].plot(a[:, 0] * 1e3, (a[:, 1] - v0) * 1e3, ls, lw=1, label=f"{corner} {temp:g}C {name}")
        xs = sorted((r["x"], r["vref"]) for r in rows if (r["corner"], r["temp"], r["sweep"]) == (corner, temp, "leak"))
        if xs:
            a = np.array(xs)
            axes[1].semilogx(a[:, 0], (a[:, 1] - v0) * 1e3, "o-", lw=1, label=f"{corner} {temp:g}C")
    axes[0].set(xlabel="threshold shift dVth (mV)", ylabel="dVREF (mV)",
                title="vthref: VREF against dVth (solid regular nfet, dashed nvt, dotted both)")
    axes[1].set(xlabel="drain leakage (A/um, nfet and pfet)", ylabel="dVREF (mV)", title="vthref: VREF against leakage")
    for a in axes:
        a.grid(True, alpha=0.3)
        a.legend(fontsize=6)
    return _save(fig, path.name)


def write_report(rows, meta, path: Path = REPORT) -> Path:
    from .report import write_keeping

    L = ["# vthref under the dose model (issue 13)\n",
         "_Generated by `python -m impar.vthref_dose --full` (`make dose-vthref`) from its own simulations; "
         "the model is impar.dose's (gate-series threshold sources ramped in with the supply, width-scaled drain "
         "leakage), with the nfet_03v3_nvt devices shifted by their own parameter `dvthnv`. It predicts sensitivity; "
         "it claims no dose._\n",
         f"Bench: tests/cases/dose_vthref.spice, VDD 0 -> {VDD:g} V in 10 us, VREF read at {T_STOP * 1e6:g} us "
         f"(settled: within {dose.SETTLE_V * 1e3:g} mV of its value at {T_EARLY * 1e6:g} us).\n",
         "## Hand analysis\n",
         "VREF = VGS(M1, nfet_g5v0d10v5 diode) - VGS(stack of nfet_03v3_nvt) at one current, so a threshold shift of "
         "the regular device moves VREF by +1 V/V, one of the nvt stack by -1 V/V, and an equal shift of both cancels "
         "to first order; the bias current VREF/R follows and adds a second-order term. The pfets (mirror, start-up) "
         "enter only through the mirror ratio. A 10-mV *difference* between the two nfet types is "
         f"{10e-3 / plain(rows) * 100:.1f} % of VREF.\n",
         "## Slopes (dVREF / dVth from 0 to -100 mV, V/V)\n",
         "| condition | VREF plain (V) | regular nfet only | nvt only | both nfet types | pfets (+100 mV) |",
         "|---|---|---|---|---|---|"]
    for corner, temp in CONDITIONS:
        try:
            s = [slope(rows, n, corner, temp) for n in ("n_regular", "n_nvt", "n_both")]
            sp = slope(rows, "p", corner, temp, at=100 * MV)
        except StopIteration:
            continue
        L.append(f"| {corner} {temp:g} C | {plain(rows, corner, temp):.4f} | {s[0]:+.3f} | {s[1]:+.3f} | "
                 f"{s[2]:+.3f} | {sp:+.3f} |")
    L += ["", "## Sweeps\n", "| condition | sweep | x | VREF (V) | dVREF (mV) | settled |", "|---|---|---|---|---|---|"]
    for r in rows:
        if r["sweep"] in SWEEPS:
            v0 = plain(rows, r["corner"], r["temp"])
            x = f"{r['x'] * 1e3:+.0f} mV" if r["sweep"] != "leak" else f"{r['x']:.0e} A/um"
            L.append(f"| {r['corner']} {r['temp']:g} C | {SWEEPS[r['sweep']][1]} | {x} | {r['vref']:.4f} | "
                     f"{(r['vref'] - v0) * 1e3:+.2f} | {'yes' if settled(r) else '**no**'} |")
    L += ["", "## Per device (tt 27 C, central difference +-20 mV, V/V)\n", "| device | type | dVREF/dVth |", "|---|---|---|"]
    kinds = {n: k for n, k, *_ in meta["devices"]}
    for n, s in device_table(rows):
        L.append(f"| {n} | {kinds.get(n, '?')} | {s:+.3f} |")
    L += ["", "## The thesis's VTH0-based references under dose (comparison only, never a limit)\n",
          "| reference | measured in the thesis | source |", "|---|---|---|"]
    for what, fig, line in THESIS:
        L.append(f"| {what} | {fig} | {dose.THESIS_PATH}, line {line} |")
    L += ["", "What carries over: the thesis's VREF_3 moved about 1 % because all its devices were wide and long and "
          "of one type, so their shifts tracked; its VREF_4's PTAT voltage moved 9 %, explained there by unequal "
          "parasitic paths and shifts of devices of different multiplicity. vthref is built on exactly such a "
          "difference (two device types): the table above says how much VREF moves per millivolt of unequal shift. "
          "What does not carry over: the thesis's devices are 130-nm core devices; the shift of the sky130 nvt and "
          "g5v0d10v5 devices under dose is not in the kit and is not claimed here.", "",
          f"![VREF against dVth and leakage](img/{PLOT.name})", ""]
    return write_keeping(path, "\n".join(L) + "\n")


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    full = "--full" in argv
    rows, meta = run(full=full, progress=True)
    bad = [r for r in rows if not settled(r) and r["sweep"] != "leak"]
    if full:
        DATA.parent.mkdir(parents=True, exist_ok=True)
        DATA.write_text(json.dumps({"rows": rows, "meta": meta}, indent=0))
        plot(rows)
        print(f"wrote {write_report(rows, meta)}")
    for corner, temp in CONDITIONS:
        print(f"{corner} {temp:g} C: VREF {plain(rows, corner, temp):.4f} V; dVREF/dVth regular "
              f"{slope(rows, 'n_regular', corner, temp):+.3f}, nvt {slope(rows, 'n_nvt', corner, temp):+.3f}, "
              f"both {slope(rows, 'n_both', corner, temp):+.3f} V/V")
    if bad:
        print(f"{len(bad)} points did not settle: " + ", ".join(f"{r['corner']} {r['temp']:g}C {r['sweep']} {r['x']:g}" for r in bad))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
