"""Hand-over views of the LDO (issue 12, part 4): the LEF abstract written by Magic from
the committed layout (blocks/ldo/ldo.lef) and the Verilog-A model (impar.ldo_vamodel).

  lef()            Magic's `lef write -hide` of the top cell `ldo` (blocks/ldo/layout/lef.tcl,
                   as the bandgap's) from blocks/ldo/layout/mag -> blocks/ldo/ldo.lef
  lef_problems()   what is wrong with a LEF: macro name, pins against the symbol, size
                   against the layout, obstructions
  main()           the make targets of mk/ldo_handover.mk
"""
from __future__ import annotations

import shutil
from pathlib import Path

from .handover import read_lef, symbol_pins
from .layout import LayoutError
from .ldo_layout import CELL, MAG, PINS, _magic, _tail_error, size_um
from .netlist import BLOCKS
from .ngspice import BUILD

LEF = BLOCKS / "ldo" / "ldo.lef"
SYMBOL = BLOCKS / "ldo" / "ldo.sym"
OUT = BUILD / "ldo_handover"
SIZE_TOL_UM = 0.02


def lef(out: Path = LEF, mag_dir: Path = MAG) -> Path:
    """Write the LEF of the layout in `mag_dir` to `out` (Magic writes into the build
    folder first; only a finished file is copied)."""
    tmp = OUT / "lef" / "ldo.lef"
    tmp.parent.mkdir(parents=True, exist_ok=True)
    if tmp.exists():
        tmp.unlink()
    p, _ = _magic("lef.tcl", tmp.parent, {"LDO_MAG": str(Path(mag_dir).resolve()), "LDO_LEF": str(tmp.resolve())},
                  what="lef")
    if not tmp.is_file():
        raise LayoutError(f"LEF not written: {_tail_error(p)}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(tmp, out)
    return out


def lef_problems(path: Path, mag_dir: Path = MAG) -> list[str]:
    """Every disagreement of a LEF with the symbol and the layout (empty: none)."""
    path = Path(path)
    if not path.is_file():
        return [f"{path}: LEF not found"]
    d = read_lef(path)
    probs = []
    if d["macro"] != CELL:
        probs.append(f"{path.name}: macro {d['macro']}, not {CELL}")
    sym = set(symbol_pins(SYMBOL))
    if set(d["pins"]) != sym or sym != set(PINS):
        probs.append(f"{path.name}: pins {sorted(d['pins'])}, symbol {sorted(sym)}, layout ports {sorted(PINS)}")
    for name, layers in d["pins"].items():
        if not layers or any(l not in ("met3", "met4") for l in layers):
            probs.append(f"{path.name}: pin {name} on {layers or 'no layer'} (the ports are on met3/met4)")
    w, h = size_um(Path(mag_dir) / f"{CELL}.mag")
    if d["size"] is None or abs(d["size"][0] - w) > SIZE_TOL_UM or abs(d["size"][1] - h) > SIZE_TOL_UM:
        probs.append(f"{path.name}: size {d['size']}, layout {w:.3f} x {h:.3f} um")
    if not d["obs"]:
        probs.append(f"{path.name}: no OBS (obstructions) section")
    return probs


def main(argv: list[str] | None = None) -> int:
    import sys

    argv = sys.argv[1:] if argv is None else argv
    step = argv[0] if argv else "lef"
    if step == "lef":
        p = lef()
        d = read_lef(p)
        probs = lef_problems(p)
        print(f"LEF  {p}: macro {d['macro']}, {d['size'][0]:.3f} x {d['size'][1]:.3f} um, pins "
              + ", ".join(f"{k} ({'/'.join(v)})" for k, v in d["pins"].items()))
        for q in probs:
            print("  " + q)
        return 1 if probs else 0
    if step == "lef-check":
        fresh = lef(OUT / "lef_fresh" / "ldo.lef")
        probs = lef_problems(LEF)
        if not LEF.is_file() or fresh.read_bytes() != LEF.read_bytes():
            probs.append(f"{LEF} is not what the layout gives now: run make ldo-lef")
        for q in probs:
            print("  " + q)
        print(f"LEF  {LEF}: {'current, pins and size match' if not probs else 'FAIL'}")
        return 1 if probs else 0
    raise SystemExit(f"unknown step {step} (lef, lef-check)")


if __name__ == "__main__":
    raise SystemExit(main())
