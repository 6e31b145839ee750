"""Hand-over views built by `make handover`: LEF from Magic, the Verilog-A model
(OSDI, fitted card), symbols checked against the layout's ports, datasheets."""
from __future__ import annotations

import re
from pathlib import Path

from .ngspice import BUILD

OUT = BUILD / "handover"


def lef() -> Path:
    """LEF abstract of the bandgap written by Magic from the layout."""
    from . import layout

    out = OUT / "bandgap.lef"
    OUT.mkdir(parents=True, exist_ok=True)
    p, _ = layout._magic("lef.tcl", OUT / "lefrun", {"BG_MAG": str(layout.MAG), "BG_LEF": str(out.resolve())})
    if not out.is_file():
        raise layout.LayoutError(f"LEF not written: {layout._tail_error(p)}")
    return out


def read_lef(path: Path) -> dict:
    """Macro name, size and pins (with their layers) of a LEF file."""
    text = path.read_text()
    m = re.search(r"MACRO (\S+)", text)
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text)
    pins = {}
    for name, body in re.findall(r"PIN (\S+)\n(.*?)END \1", text, re.S):
        pins[name] = sorted(set(re.findall(r"LAYER (\S+) ;", body)))
    return {"macro": m.group(1) if m else None,
            "size": (float(size.group(1)), float(size.group(2))) if size else None,
            "pins": pins, "obs": "OBS" in text}


def symbol_pins(sym: Path) -> dict:
    """Pin names and directions of an xschem symbol; a bus pin TRIM[2:0] is its bits
    TRIM[2], TRIM[1], TRIM[0] (as xschem netlists it)."""
    out = {}
    for name, d in re.findall(r"^B 5 .*\{name=([^\s}]+) dir=([^\s}]+)", sym.read_text(), re.M):
        bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
        if bus:
            a, b = int(bus.group(2)), int(bus.group(3))
            for i in range(a, b - 1 if a >= b else b + 1, -1 if a >= b else 1):
                out[f"{bus.group(1)}[{i}]"] = d
        else:
            out[name] = d
    return out


# ------------------------------------------------------------------ top-level bench
TOP_SCH = Path(__file__).resolve().parents[2] / "tests" / "cases" / "top_bg_ldo.sch"


def _step_us(netlist: str) -> float:
    """Start of the load step: the second time point of ILOAD's pwl in the bench."""
    m = re.search(r"^ILOAD\s+\S+\s+\S+\s+pwl\(\s*\S+\s+\S+\s+(\S+?)u\s", netlist, re.M | re.I)
    if not m:
        raise ValueError("top_bg_ldo.sch: no 'ILOAD ... pwl(0 0 <t>u ...)' load step found")
    return float(m.group(1))


def top_bench(sch: Path = TOP_SCH) -> dict:
    """Netlist the top-level xschem bench (bandgap symbol feeding the LDO symbol) and run
    it; figures from its waveform: VREF and VOUT before the step, the dip, VOUT at 5 mA,
    the supply current at no load."""
    from .netlist import xschem_bench
    from .ngspice import run

    deck = xschem_bench(sch)
    text = deck.read_text()
    res = run(text, sch.stem, OUT / "top")
    return top_figures(res.wrdata("top_bg_ldo_wave"), _step_us(text), deck)


def top_figures(w, step: float, deck) -> dict:
    """The top-level bench's figures from its waveform `w` (wrdata columns t vref t vout
    t i(VIN)) with the load step starting at `step` us (also used on the extracted
    macro, impar.top_layout)."""
    import numpy as np

    from .ngspice import NgspiceError

    t, vref, vout, ivin = w[:, 0] * 1e6, w[:, 1], w[:, 3], w[:, 5]
    if t[-1] < step + 25:
        raise NgspiceError(f"{deck}: transient ended at {t[-1]:.1f} us, before the load step had settled")
    pre = (t > step - 5) & (t < step)
    after = (t >= step) & (t < step + 10)
    late = t > t[-1] - 3
    v0 = float(np.mean(vout[pre]))
    return {"vref_v": float(np.mean(vref[pre])), "vout_0ma_v": v0,
            "dip_mv": float((v0 - vout[after].min()) * 1e3), "vout_5ma_v": float(np.mean(vout[late])),
            "iq_total_ua": float(-np.mean(ivin[pre]) * 1e6)}


def build_all() -> bool:
    """`make handover`: LEF, Verilog-A model (fitted, compiled, checked), top-level bench,
    datasheets.  Characterises first if there are no results to build from."""
    from . import datasheet, flow, results, vamodel

    p = lef()
    d = read_lef(p)
    print(f"LEF  {p}: macro {d['macro']}, {d['size'][0]:.2f} x {d['size'][1]:.2f} um, pins {sorted(d['pins'])}")
    pts, conds = vamodel.transistor_points()
    fit = vamodel.fit(pts, conds)
    card = BUILD / "va" / "bandgap_fit.spice"
    card.parent.mkdir(parents=True, exist_ok=True)
    card.write_text(vamodel.model_card(fit) + "\n")
    err = vamodel.max_error_pct(pts, vamodel.check(fit))
    print(f"VA   {vamodel.compile_osdi()} with {card}: max |VA - transistor| {err:.3f} % over {len(pts)} points")
    top = top_bench()
    results.save("top_bench", {k: [("tt 27C 3.3V", v)] for k, v in top.items()})
    print("TOP  tests/cases/top_bg_ldo.sch: " + ", ".join(f"{k} {v:.4g}" for k, v in top.items()))
    for block in ("bandgap", "ldo"):
        if not (results.RESULTS / f"{block}_sch.json").is_file():
            flow.characterise(block, plots=True, post=block == "bandgap")
        print(f"DS   {datasheet.build(block)}")
    return err < 0.2
