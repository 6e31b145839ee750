"""Pictures of the xschem schematics, headless: docs/img/<name>_sch.png.

xschem writes an SVG of a given drawing area (`xschem print svg`); its own zoom-to-fit
cannot measure text without a display and cuts long notes, so the area is taken from
the .sch file here (instances, wires and an estimate of every text's extent).
cairosvg (PyPI, on the system libcairo) turns the SVG into a PNG on white.

    python -m impar.schematics [file.sch ...]   # default: every sheet of blocks/ldo, bandgap, vthref, top
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

from .ngspice import BUILD, ROOT, pdk_root

BLOCKS = ROOT / "blocks"
IMG = ROOT / "docs" / "img"
WIDTH_PX = 2000          # picture width; the height follows the sheet's aspect


def sheets() -> list[Path]:
    """Every sheet that make renders: the LDO, bandgap and vthref hierarchies and the macro."""
    return [s for b in ("ldo", "bandgap", "vthref", "top") for s in sorted((BLOCKS / b).glob("*.sch"))]


def png_for(sch: Path) -> Path:
    return IMG / f"{sch.stem}_sch.png"


_TEXT = re.compile(r"^T \{((?:[^{}\\]|\\.)*)\} (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)", re.M | re.S)
_INST = re.compile(r"^C \{(\S+)\} (\S+) (\S+) ", re.M)
_WIRE = re.compile(r"^N (\S+) (\S+) (\S+) (\S+) ", re.M)


def drawing_area(text: str, margin: float = 60) -> tuple[float, float, float, float]:
    """Bounding box of a sheet: instances (with the room their labels take), wires, texts."""
    xs: list[float] = []
    ys: list[float] = []
    for sym, x, y in _INST.findall(text):
        x, y = float(x), float(y)
        if sym.startswith("devices/"):          # pins and labels: name text beside the point
            xs += [x - 90, x + 90]
            ys += [y - 20, y + 20]
        else:                                   # devices and sub-block symbols with their texts
            xs += [x - 150, x + 150]
            ys += [y - 100, y + 100]
    for m in _WIRE.findall(text):
        x1, y1, x2, y2 = map(float, m)
        xs += [x1, x2]
        ys += [y1, y2]
    for body, x, y, _rot, _flip, sx, sy in _TEXT.findall(text):
        lines = body.split("\n")
        x, y, sx, sy = float(x), float(y), float(sx), float(sy)
        xs += [x, x + max(len(l) for l in lines) * 32 * sx]   # ~32 units per character at size 1
        ys += [y, y + len(lines) * 52 * sy]
    return min(xs) - margin, min(ys) - margin, max(xs) + margin, max(ys) + margin


def render(sch: Path, png: Path | None = None) -> Path:
    """Write the PNG of one sheet (default docs/img/<name>_sch.png)."""
    import cairosvg

    png = png or png_for(sch)
    work = BUILD / "schematics"
    work.mkdir(parents=True, exist_ok=True)
    x1, y1, x2, y2 = drawing_area(sch.read_text())
    w = WIDTH_PX
    h = int(round(w * (y2 - y1) / (x2 - x1)))
    svg = work / f"{sch.stem}.svg"
    svg.unlink(missing_ok=True)
    script = work / f"{sch.stem}.tcl"
    script.write_text(f"xschem load {{{sch.resolve()}}}\n"
                      f"xschem print svg {{{svg}}} {w} {h} {x1:g} {y1:g} {x2:g} {y2:g}\n"
                      "exit\n")
    rc = pdk_root() / "sky130A/libs.tech/xschem/xschemrc"
    proc = subprocess.run(["xschem", "-x", "-q", "--rcfile", str(rc), "--tcl",
                           f"set dark_colorscheme 0; append XSCHEM_LIBRARY_PATH :{BLOCKS}",
                           "--script", str(script)],
                          capture_output=True, text=True, cwd=work, stdin=subprocess.DEVNULL, timeout=120)
    if not svg.is_file():
        msg = (proc.stderr or proc.stdout).strip().splitlines()[-1:] or ["no SVG written"]
        raise RuntimeError(f"{sch}: xschem wrote no picture: {msg[0]}")
    png.parent.mkdir(parents=True, exist_ok=True)
    cairosvg.svg2png(url=str(svg), write_to=str(png), output_width=w, output_height=h,
                     background_color="white")
    return png


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    for sch in ([Path(a) for a in args] or sheets()):
        print(f"schematic picture: {render(sch).relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
