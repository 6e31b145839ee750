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
    """Pin names and directions of an xschem symbol."""
    return dict(re.findall(r"^B 5 .*\{name=([^\s}]+) dir=([^\s}]+)", sym.read_text(), re.M))
