"""Layout of the threshold-difference reference `vthref` (issue 13, parts 5 and 6):
generation, DRC, LVS, RC extraction, ring check, planted faults, post-layout
characterisation, LEF and the report docs/vthref-layout-report.md.

Every step is a Magic (or netgen, KLayout) batch run of a script in
blocks/vthref/layout/; this module runs them, parses what they print and times
them.  The general helpers of the bandgap's flow (impar.layout) are imported, not
copied; what differs (cell and pin names, the nvt devices, the fault list) lives here.

  build()            regenerate blocks/vthref/layout/mag/*.mag (and build/vthref_layout/vthref.gds)
  drc()              full-deck DRC (drc(full)) -> number of errors
  lvs()              netgen LVS against the xschem LVS netlist -> (ok, report path)
  extract()          R+C extraction -> build/layout/vthref_rc.spice (the benches' DUT "ext")
  ringcheck()        guard rings closed, dummies in place -> problems
  check_fault(name)  a copy with one planted fault (FAULTS), run through its check
  lef()              blocks/vthref/vthref.lef (Magic's `lef write`, as the bandgap's)
  post_layout()      spec/vthref.csv on the extracted netlist beside the schematic
  report()           all of the above into docs/vthref-layout-report.md

Dummies: every dummy drawn (M1D0/M1D1 beside the diode M1, MND0/MND1 at the ends of
the nvt row, MPD0/MPD1 at the ends of the mirror row, RD0/RD1 at the ends of the
resistor row) is a device of the schematic, so netgen compares the extraction with
the xschem LVS netlist exactly as netlisted, nothing appended.  Nothing is waived.
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from .layout import LayoutError, drop_negative_caps, pdk_modified, rc_stats
from .ngspice import BUILD, ROOT, pdk_root

CELL = "vthref"
PREFIX = "vt_"
PINS = ("VDD", "VSS", "VREF")
LAYOUT = ROOT / "blocks" / "vthref" / "layout"
MAG = LAYOUT / "mag"
OUT = BUILD / "vthref_layout"
RC_SPICE = BUILD / "layout" / "vthref_rc.spice"   # where impar.netlist.dut_file('vthref', 'ext') looks
PNG = ROOT / "docs" / "img" / "vthref_layout.png"
REPORT = ROOT / "docs" / "vthref-layout-report.md"
LEF = ROOT / "blocks" / "vthref" / "vthref.lef"
RENDER = ROOT / "blocks" / "bandgap" / "layout" / "render.py"   # generic KLayout picture script
BLOCKS = ("vt_mirror", "vt_core", "vt_start_p", "vt_start_n", "vt_res")

# planted fault -> the check(s) that must catch it (each on a copy of the cells)
FAULTS = {
    "missized": "lvs",          # one finger of M1 (the thick-oxide diode) drawn 1 um wider: property error
    "open_net": "lvs",          # the VREF trunk cut between the core and the resistor
    "short_net": "lvs",         # metal2 bridge between the n1 and pg trunks
    "well_spacing": "drc",      # start-up p block's n-well 1 um from the mirror's (rule: 2 um)
    "no_guard_ring": "ring",    # guard ring of the core block removed
}
# the spec row a fault must fail where the simulation is cheap (same device, schematic side)
MISSIZED_DEVICE = "M1"

TIMES: dict[str, float] = {}


def _magicrc() -> Path:
    return pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"


def _magic(script: str, cwd: Path, env: dict | None = None, timeout: float = 900,
           what: str = "") -> tuple[subprocess.CompletedProcess, float]:
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    cwd.mkdir(parents=True, exist_ok=True)
    e = dict(os.environ)
    e.update(env or {})
    t0 = time.time()
    try:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(_magicrc()),
                            str(LAYOUT / script)], cwd=cwd, env=e, capture_output=True,
                           text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic {script} timed out after {timeout:.0f} s") from None
    dt = time.time() - t0
    (cwd / f"{Path(script).stem}.log").write_text(p.stdout + p.stderr)
    if what:
        TIMES[what] = dt
    return p, dt


def _tail_error(p: subprocess.CompletedProcess) -> str:
    lines = [l for l in (p.stdout + p.stderr).splitlines()
             if re.search(r"error|invalid|can't|while executing", l, re.I)]
    return lines[0].strip() if lines else "(no message)"


# ------------------------------------------------------------------ netlists
def lvs_netlist() -> Path:
    """vthref as xschem netlists it for LVS (hierarchical, top subckt vthref)."""
    from .netlist import xschem_netlist

    return xschem_netlist(CELL, lvs=True)


def _leaf(name: str) -> str:
    return re.sub(r"\[(\d+)\]", r"_\1", name.rsplit(".", 1)[-1])


def generator_netlist(out: Path | None = None) -> Path:
    """The LVS netlist flattened for the generator (vthref.tcl): one line per kit
    device, named by its leaf instance without the X (xcore.xm2_3 -> M2_3), nets by
    their top-level name (pins upper case) or, inside a sub-block, the sub-block's
    instance name and the leaf (xcore.net1 -> core_net1, xres.net1 -> res_net1: the
    sub-blocks reuse net names).  Every device is kept: the schematic's dummies are drawn."""
    from .flat import flatten

    text = lvs_netlist().read_text()
    pins = {p.lower(): p for p in PINS}
    models = {m.lower(): m for m in re.findall(r"sky130_fd_pr__\w+", text)}

    def net(n: str) -> str:
        if n in pins:
            return pins[n]
        parts = n.split(".")
        if len(parts) == 1:
            return _leaf(n)
        return "_".join(p[1:] if p.startswith("x") else p for p in parts[:-1]) + "_" + _leaf(parts[-1])

    lines, seen = [], set()
    for i in flatten(text, CELL):
        name = _leaf(i.name).upper()
        name = name[1:] if name.startswith("X") else name
        if name in seen:
            raise LayoutError(f"two devices named {name} in the flattened netlist")
        seen.add(name)
        params = " ".join(f"{k}={v}" for k, v in i.params.items() if k.lower() in ("w", "l", "m"))
        lines.append(f"{name} {' '.join(net(n) for n in i.nodes)} {models.get(i.model, i.model)} {params}")
    out = out or OUT / "vthref_generator.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("* vthref, flattened for blocks/vthref/layout/vthref.tcl (impar.vthref_layout)\n"
                   + "\n".join(lines) + "\n")
    return out


# ------------------------------------------------------------------ build
STAMP = 1700000000


def _stable_timestamps(mag: Path = MAG) -> None:
    """One timestamp for every generated cell and every use of one, so that an
    unchanged layout regenerates byte-identical files."""
    for f in mag.glob("*.mag"):
        out, use_kit = [], False
        for line in f.read_text().splitlines():
            if line.startswith("use "):
                use_kit = not line.split()[1].startswith(PREFIX)
            if line.startswith("timestamp ") and not use_kit:
                line = f"timestamp {STAMP}"
            out.append(line)
        f.write_text("\n".join(out) + "\n")


def build() -> Path:
    """Regenerate blocks/vthref/layout/mag/*.mag from the Tcl sources and the
    schematic; write build/vthref_layout/vthref.gds."""
    net = generator_netlist()
    MAG.mkdir(parents=True, exist_ok=True)
    for f in MAG.glob("*.mag"):          # `load X` would read a stale X.mag
        f.unlink()
    OUT.mkdir(parents=True, exist_ok=True)
    p, _ = _magic("vthref.tcl", MAG, {"VT_NETLIST": str(net), "VT_GEOM": str(OUT / "vthref_geom.tcl")},
                  what="generate")
    log = MAG / "vthref.log"
    shutil.move(str(log), OUT / "generate.log")
    if "VT_SAVED" not in p.stdout or not (MAG / f"{CELL}.mag").is_file():
        raise LayoutError(f"layout generation failed: {_tail_error(p)} (see {OUT}/generate.log)")
    stray = [f.name for f in MAG.iterdir() if f.suffix != ".mag" or not f.name.startswith((PREFIX, CELL))]
    if stray:
        raise LayoutError(f"generator left files that are not its cells in {MAG}: {stray}")
    _stable_timestamps()
    gds()
    return MAG / f"{CELL}.mag"


def gds(mag_dir: Path = MAG, out: Path = OUT / "vthref.gds") -> Path:
    p, _ = _magic("gds.tcl", OUT / "gds", {"VT_GDS": str(out), "VT_MAG": str(mag_dir)}, what="gds")
    if not out.is_file():
        raise LayoutError(f"GDS not written: {_tail_error(p)}")
    return out


# ------------------------------------------------------------------ DRC
def drc_details(mag_dir: Path = MAG, tag: str = "clean", cell: str = CELL) -> dict:
    """Full-deck DRC of the flattened layout: {'count', 'rules': {why: n}, 'at': [...], 'seconds'}."""
    work = OUT / "drc" / tag
    p, dt = _magic("drc.tcl", work, {"VT_MAG": str(mag_dir), "VT_CELL": cell}, what=f"drc_{tag}")
    m = re.search(r"^VT_DRC_COUNT (\d+)", p.stdout, re.M)
    if not m:
        raise LayoutError(f"DRC did not run: {_tail_error(p)} (see {work}/drc.log)")
    rules = {why: int(n) for n, why in re.findall(r"^VT_DRC_RULE (\d+) (.*)$", p.stdout, re.M)}
    at = re.findall(r"^VT_DRC_AT (.*)$", p.stdout, re.M)
    res = {"count": int(m.group(1)), "rules": rules, "at": at, "seconds": dt}
    (work / "drc.json").write_text(json.dumps(res, indent=1))
    return res


def drc(mag_dir: Path = MAG, tag: str = "clean") -> int:
    """Number of DRC errors (drc(full), counted from `drc listall why`)."""
    return drc_details(mag_dir, tag)["count"]


# ------------------------------------------------------------------ LVS
def lvs_extract(mag_dir: Path = MAG, tag: str = "clean") -> Path:
    work = OUT / "lvs" / tag
    out = work / "vthref_lay.spice"
    if out.exists():
        out.unlink()
    p, _ = _magic("extract_lvs.tcl", work, {"VT_MAG": str(mag_dir), "VT_OUT": str(out)}, what=f"lvs_extract_{tag}")
    if not out.is_file():
        raise LayoutError(f"LVS extraction failed: {_tail_error(p)} (see {work})")
    return out


def parse_lvs(text: str, lay: str) -> list[str]:
    """Problems in a netgen report (empty = pass).  netgen exits 0 on a mismatch:
    only 'Circuits match uniquely.' without property errors passes."""
    bad = []
    if "Final result: Circuits match uniquely." not in text:
        bad.append("circuits do not match uniquely")
    if "Property errors were found" in text:
        bad.append("property errors")
    if re.search(r"do not match", text, re.I):
        bad.append("netlists do not match")
    if re.search(r"Pin mismatch|pins? .* (?:do not|don't) match|\(no matching pin\)", text, re.I):
        bad.append("pins do not match")
    boxes = set(re.findall(r"cell (\S+) is a placeholder, treated as a black box", text))
    own = sorted(b for b in boxes if not b.startswith("sky130_fd_pr__"))
    if own:
        bad.append("black-boxed cells: " + ", ".join(own))
    head = re.search(rf"^\.subckt {CELL} (.*)$", lay, re.M)
    if not head or tuple(head.group(1).split()) != PINS:
        bad.append(f"layout subckt pins {head.group(1).split() if head else None}, expected {list(PINS)}")
    hier = sorted({m for m in re.findall(r"^X\S*\s.*?\s(\S+)(?:\s+\S+=\S+)*\s*$", lay, re.M)
                   if not m.startswith("sky130_fd_pr__")})
    if hier:
        bad.append("layout netlist instantiates cells: " + ", ".join(hier))
    return bad


def lvs(mag_dir: Path = MAG, tag: str = "clean") -> tuple[bool, Path]:
    """netgen LVS of the layout against the xschem LVS netlist; (ok, report path)."""
    if shutil.which("netgen") is None:
        raise LayoutError("netgen is not on PATH")
    lay = lvs_extract(mag_dir, tag)
    work = lay.parent
    ref = lvs_netlist()             # the schematic as xschem netlists it, nothing appended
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
    problems = parse_lvs(rep.read_text() + p.stdout, lay.read_text())
    (work / "lvs_problems.txt").write_text("\n".join(problems) + "\n")
    return (not problems, rep)
