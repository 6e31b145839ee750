"""The top macro impar_pm (issue 12, part 3): the bandgap feeding the LDO, in one
cell.  Layout, DRC, LVS, RC extraction, the top-level bench on the extracted
netlist, LEF, picture, planted faults and the report docs/top-layout-report.md.

The blocks' committed cells (blocks/bandgap/layout/mag/bandgap.mag,
blocks/ldo/layout/mag/ldo.mag) are placed as they are: Magic finds them on its
search path (addpath), the top cell's `use` lines carry no folder, and only
impar_pm.mag is ever written.  Every step is a Magic (or netgen, KLayout) batch
run of a script in blocks/top/layout/; the helpers of the blocks' flows
(impar.layout, impar.ldo_layout) are imported, not copied.

  build()            draw blocks/top/layout/mag/impar_pm.mag (and build/top_layout/impar_pm.gds)
  drc()              full-deck DRC (drc(full)) of the flattened macro -> number of errors
  lvs()              netgen LVS against the xschem LVS netlist of blocks/top/impar_pm.sch
  extract()          R+C extraction -> build/layout/impar_pm_rc.spice
  bench()            the top-level bench (tests/cases/top_bg_ldo.sch's stimulus) on a netlist
  lef()              blocks/top/impar_pm.lef (Magic `lef write -hide`)
  check_fault(name)  a copy with one planted fault (FAULTS), run through its checks
  report()           all of the above into docs/top-layout-report.md
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import time
from pathlib import Path

from . import ldo_layout
from .layout import LayoutError, drop_negative_caps, pdk_modified, rc_stats
from .ngspice import BUILD, ROOT, pdk_root

CELL = "impar_pm"
PINS = ("VDD", "VSS", "VOUT", "VREF")          # the symbol's order (blocks/top/impar_pm.sym)
TOP = ROOT / "blocks" / "top"
SCH = TOP / f"{CELL}.sch"
SYM = TOP / f"{CELL}.sym"
LEF = TOP / f"{CELL}.lef"
LAYOUT = TOP / "layout"
MAG = LAYOUT / "mag"
BG_MAG = ROOT / "blocks" / "bandgap" / "layout" / "mag"
LDO_MAG = ldo_layout.MAG
OUT = BUILD / "top_layout"
RC_SPICE = BUILD / "layout" / f"{CELL}_rc.spice"
PNG = ROOT / "docs" / "img" / f"{CELL}_layout.png"
REPORT = ROOT / "docs" / "top-layout-report.md"
STAMP = 1700000000

TIMES: dict[str, float] = {}


def _env(mag_dir: Path = MAG) -> dict:
    return {"TOP_MAG": str(mag_dir), "TOP_BG_MAG": str(BG_MAG), "TOP_LDO_MAG": str(LDO_MAG),
            "TOP_LDO_LIB": str(ldo_layout.LAYOUT / "ldolib.tcl")}


def _magic(script: str, cwd: Path, env: dict | None = None, what: str = "", timeout: float = 900):
    """A Magic batch run of blocks/top/layout/<script> (impar.ldo_layout's runner)."""
    p, dt = ldo_layout._magic(str(LAYOUT / script), cwd, env, timeout=timeout)
    if what:
        TIMES[what] = dt
    return p, dt


_tail_error = ldo_layout._tail_error


# ------------------------------------------------------------------ schematic
def lvs_netlist() -> Path:
    """blocks/top/impar_pm.sch as xschem netlists it for LVS (a subcircuit, the
    bandgap and LDO hierarchies below it), re-netlisted when any of them changes."""
    from .netlist import BLOCKS, xschem_netlist

    return xschem_netlist(CELL, lvs=True, sch=SCH, deps=(BLOCKS / "bandgap", BLOCKS / "ldo"))


# ------------------------------------------------------------------ build
def _normalise(mag: Path) -> None:
    """Folder-free `use` lines (Magic writes the absolute folder of a cell found on
    its search path; every script here adds the blocks' folders itself) and one
    timestamp, so that an unchanged layout regenerates byte-identical."""
    out, seen_use = [], False
    for line in mag.read_text().splitlines():
        if line.startswith("use "):
            w = line.split()
            line, seen_use = f"use {w[1]}  {w[2]}", True
        elif line.startswith("timestamp ") and not seen_use:       # the cell's own, not a use's
            line = f"timestamp {STAMP}"
        out.append(line)
    mag.write_text("\n".join(out) + "\n")


def build() -> Path:
    """Draw blocks/top/layout/mag/impar_pm.mag (blocks/top/layout/impar_pm.tcl) and
    write build/top_layout/impar_pm.gds."""
    for f in (BG_MAG / "bandgap.mag", LDO_MAG / "ldo.mag"):
        if not f.is_file():
            raise LayoutError(f"{f}: block layout missing (make layout / make ldo-layout)")
    MAG.mkdir(parents=True, exist_ok=True)
    for f in MAG.glob("*.mag"):          # `load` would read a stale cell
        f.unlink()
    OUT.mkdir(parents=True, exist_ok=True)
    p, _ = _magic(f"{CELL}.tcl", MAG, _env(), what="generate")
    log = MAG / f"{CELL}.log"
    shutil.move(str(log), OUT / "generate.log")
    if "TOP_SAVED" not in p.stdout or not (MAG / f"{CELL}.mag").is_file():
        raise LayoutError(f"top layout generation failed: {_tail_error(p)} (see {OUT}/generate.log)")
    stray = sorted(f.name for f in MAG.iterdir() if f.name != f"{CELL}.mag")
    if stray:
        raise LayoutError(f"top generator left files other than {CELL}.mag in {MAG}: {stray}")
    _normalise(MAG / f"{CELL}.mag")
    gds()
    return MAG / f"{CELL}.mag"


def via4_counts() -> dict[str, int]:
    """via4 cuts under each metal5 pin pad (printed by the generator)."""
    m = re.search(r"^TOP_VIA4 VDD (\d+) VSS (\d+) VOUT (\d+)", (OUT / "generate.log").read_text(), re.M)
    if not m:
        raise LayoutError(f"{OUT}/generate.log: no via4 count")
    return dict(zip(("VDD", "VSS", "VOUT"), map(int, m.groups())))


def gds(mag_dir: Path = MAG, out: Path = OUT / f"{CELL}.gds") -> Path:
    env = _env(mag_dir) | {"TOP_GDS": str(out)}
    p, _ = _magic("gds.tcl", OUT / "gds", env, what="gds")
    if not out.is_file():
        raise LayoutError(f"GDS not written: {_tail_error(p)}")
    return out


# ------------------------------------------------------------------ DRC
def drc_details(mag_dir: Path = MAG, tag: str = "clean") -> dict:
    """Full-deck DRC of the flattened macro: {'count', 'rules': {why: n}, 'at': [...], 'seconds'}."""
    work = OUT / "drc" / tag
    p, dt = _magic("drc.tcl", work, _env(mag_dir), what=f"drc_{tag}")
    m = re.search(r"^TOP_DRC_COUNT (\d+)", p.stdout, re.M)
    if not m:
        raise LayoutError(f"DRC did not run: {_tail_error(p)} (see {work}/drc.log)")
    rules = {why: int(n) for n, why in re.findall(r"^TOP_DRC_RULE (\d+) (.*)$", p.stdout, re.M)}
    at = re.findall(r"^TOP_DRC_AT (.*)$", p.stdout, re.M)
    res = {"count": int(m.group(1)), "rules": rules, "at": at, "seconds": dt}
    (work / "drc.json").write_text(json.dumps(res, indent=1))
    return res


def drc(mag_dir: Path = MAG, tag: str = "clean") -> int:
    return drc_details(mag_dir, tag)["count"]


# ------------------------------------------------------------------ LVS
def lvs_extract(mag_dir: Path = MAG, tag: str = "clean") -> Path:
    work = OUT / "lvs" / tag
    out = work / f"{CELL}_lay.spice"
    if out.exists():
        out.unlink()
    p, _ = _magic("extract_lvs.tcl", work, _env(mag_dir) | {"TOP_OUT": str(out)}, what=f"lvs_extract_{tag}")
    if not out.is_file():
        raise LayoutError(f"LVS extraction failed: {_tail_error(p)} (see {work})")
    return out


def lvs(mag_dir: Path = MAG, tag: str = "clean") -> tuple[bool, Path]:
    """netgen LVS of the flattened macro against the xschem LVS netlist of
    blocks/top/impar_pm.sch, nothing appended; (ok, report path)."""
    if shutil.which("netgen") is None:
        raise LayoutError("netgen is not on PATH")
    lay = lvs_extract(mag_dir, tag)
    work = lay.parent
    ref = lvs_netlist()
    rep = work / "lvs_report.txt"
    if rep.exists():
        rep.unlink()
    setup = pdk_root() / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    t0 = time.time()
    p = subprocess.run(["netgen", "-batch", "lvs", f"{lay} {CELL}", f"{ref} {CELL}", str(setup), str(rep)],
                       cwd=work, capture_output=True, text=True, timeout=900, stdin=subprocess.DEVNULL)
    TIMES[f"lvs_netgen_{tag}"] = time.time() - t0
    (work / "netgen.log").write_text(p.stdout + p.stderr)
    if not rep.is_file():
        raise LayoutError(f"netgen wrote no report (see {work}/netgen.log)")
    problems = ldo_layout.parse_lvs(rep.read_text() + p.stdout, lay.read_text(), CELL, PINS)
    (work / "lvs_problems.txt").write_text("\n".join(problems) + "\n")
    return (not problems, rep)
