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
import re
import shutil
import sys
import time
from pathlib import Path

from . import layout_common as common
from .layout import drop_negative_caps, full_drc, pdk_modified, rc_stats
from .layout_common import LayoutError, tail_error as _tail_error
from .ngspice import BUILD, ROOT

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
    "missized": "lvs",          # one finger of MP2 (mirror output) 1 um wider, W 5 for 4: property error
    "open_net": "lvs",          # the VREF trunk cut between the core and the resistor
    "short_net": "lvs",         # metal3 bridge between the n1 and pg trunks
    "well_spacing": "drc",      # start-up p block's n-well 1 um from the mirror's (rule: 2 um)
    "no_guard_ring": "ring",    # guard ring of the core block removed
    "dummy_removed": "lvs ring",   # the nvt dummy at the right end of the core row deleted: both must fail
}
# a fault whose spec row is cheap to simulate: the faulted copy is RC-extracted and the
# row's own bench run at the row's condition (the schematic-side twin in impar.vthref.FAULTS)
FAULT_ROWS = {"missized": ("vref_nom_v", "mp2_ratio")}

TIMES: dict[str, float] = {}


_magic = common.magic_runner(LAYOUT, TIMES)     # Magic in batch on blocks/vthref/layout/<script>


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
def _stable_timestamps(mag: Path = MAG) -> None:
    """One timestamp for every generated cell and every use of one, so that an
    unchanged layout regenerates byte-identical files."""
    common.stable_timestamps(mag, PREFIX)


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
    res = full_drc([mag_dir], cell, OUT / "drc" / tag)
    TIMES[f"drc_{tag}"] = res["seconds"]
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
    return common.parse_lvs(text, lay, CELL, PINS)


def lvs(mag_dir: Path = MAG, tag: str = "clean") -> tuple[bool, Path]:
    """netgen LVS of the layout against the xschem LVS netlist; (ok, report path)."""
    if shutil.which("netgen") is None:
        raise LayoutError("netgen is not on PATH")
    lay = lvs_extract(mag_dir, tag)
    # the schematic as xschem netlists it, nothing appended
    return common.netgen_lvs(lay, lvs_netlist(), CELL, parse_lvs, TIMES, tag)


# ------------------------------------------------------------------ RC extraction
def extract(mag_dir: Path = MAG, out: Path = RC_SPICE, work: Path = OUT / "rc") -> Path:
    """R+C extraction (own Magic process) -> spice file defining
    `.subckt vthref VDD VSS VREF`, includable by the benches (DUT variant "ext")."""
    if work.exists():
        shutil.rmtree(work)
    out.parent.mkdir(parents=True, exist_ok=True)
    p, _ = _magic("extract_rc.tcl", work, {"VT_MAG": str(mag_dir), "VT_OUT": str(out)}, what="rc_extract")
    if not out.is_file():
        raise LayoutError(f"RC extraction failed: {_tail_error(p)} (see {work})")
    text = out.read_text()
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M)      # includable
    text, dropped = drop_negative_caps(text)
    out.write_text(text)
    TIMES["rc_negative_caps"] = len(dropped)
    head = re.search(rf"^\.subckt {CELL} (.*)$", text, re.M)
    if not head or tuple(head.group(1).split()) != PINS:
        raise LayoutError(f"{out}: no '.subckt {CELL} {' '.join(PINS)}' line")
    return out


# ------------------------------------------------------------------ ring check
def ringcheck(mag_dir: Path = MAG, tag: str = "clean") -> list[str]:
    """Closed guard rings, devices inside them, dummies at the row ends and beside M1 -> problems."""
    work = OUT / "ring" / tag
    p, _ = _magic("ringcheck.tcl", work, {"VT_MAG": str(mag_dir)}, what=f"ring_{tag}")
    return common.ring_problems(p, "VT")


# ------------------------------------------------------------------ faults
def make_fault(name: str) -> Path:
    """A copy of the generated cells under build/vthref_layout/faults/<name>/ with the
    fault planted by fault.tcl; returns that folder."""
    return common.plant_fault(_magic, "VT", name, FAULTS, MAG, OUT, CELL, "vthref-layout")


def check_fault(name: str, row: bool = False) -> dict:
    """Plant `name` and run the check(s) that must catch it: {'caught', 'detail', 'by'}.
    With row=True a fault of FAULT_ROWS also runs its spec row on the faulted RC netlist."""
    d = make_fault(name)
    parts = {k: _check(d, name, k) for k in FAULTS[name].split()}
    if row and name in FAULT_ROWS:
        parts["row"] = fault_row(name, d)
    det = []
    for k, r in parts.items():
        x = r["detail"]
        if isinstance(x, dict):
            x = [", ".join(f"{why} ({n})" for why, n in x["rules"].items())]
        det += [f"{k}: {p}" for p in (x if isinstance(x, list) else [str(x)])]
    return {"caught": all(r["caught"] for r in parts.values()), "detail": det,
            "by": {k: r["caught"] for k, r in parts.items()}, "parts": parts}


def _check(d: Path, name: str, kind: str) -> dict:
    return common.check_one(sys.modules[__name__], d, name, kind)


def fault_row(name: str, d: Path | None = None) -> dict:
    """The spec row of a FAULT_ROWS fault on the faulted layout: RC-extract the copy,
    run the row's bench at the row's condition (tt 27 C), check the row alone."""
    from . import spec, vthref

    key, _twin = FAULT_ROWS[name]
    d = d or make_fault(name)
    rc = extract(d, OUT / "faults" / name / "vthref_rc.spice", work=OUT / "rc_fault" / name)
    t0 = time.time()
    conds = vthref.characterise([("tt", 27)], dut=rc, tag=f"vtl_fault_{name}", benches=("supply",))
    figs = vthref.figures(conds, vthref.nominal())
    TIMES[f"fault_row_{name}"] = time.time() - t0
    row = [r for r in spec.load("vthref") if r.key == key]
    v = spec.check(row, {key: figs.get(key, [])})[0]
    return {"caught": v.status == "FAIL", "detail": [f"{key} {v.status}: " + "; ".join(
        f"{lab} {val:.4g}" for lab, val in figs.get(key, []))], "figures": figs.get(key, [])}


# ------------------------------------------------------------------ LEF, picture
def lef(out: Path = LEF, mag_dir: Path = MAG) -> Path:
    """LEF abstract (size, pins on metal3, obstructions) written by Magic's `lef write
    -hide`, as the bandgap's (impar.handover.lef, blocks/bandgap/layout/lef.tcl)."""
    tmp = OUT / "lef" / out.name
    tmp.parent.mkdir(parents=True, exist_ok=True)
    if tmp.exists():
        tmp.unlink()
    p, _ = _magic("lef.tcl", OUT / "lef", {"VT_MAG": str(mag_dir), "VT_LEF": str(tmp.resolve())}, what="lef")
    if not tmp.is_file():
        raise LayoutError(f"LEF not written: {_tail_error(p)}")
    shutil.copyfile(tmp, out)
    return out


def png(gds_path: Path = OUT / "vthref.gds", out: Path = PNG) -> Path:
    return common.render_png(RENDER, gds_path, out, 1000, TIMES)


# ------------------------------------------------------------------ post-layout
def post_layout(mc: int = 40, save: bool = False, sch: bool = True) -> dict:
    """Every row of spec/vthref.csv on the RC-extracted netlist (and, with sch, on the
    schematic) at the CI conditions (tt 27 C, ss 125 C, ff -40 C), 3.0 / 3.3 / 3.6 V,
    `mc` Monte Carlo and yield samples: {'ext': (figs, extra), 'sch': ..., 'seconds': {}}."""
    from . import results, vthref

    rc = RC_SPICE if RC_SPICE.is_file() else extract()
    out: dict = {"seconds": {}}
    for dut, path in (("ext", rc), ("sch", "sch")) if sch else (("ext", rc),):
        t0 = time.time()
        figs, extra, _ = vthref.block_figures(path, mc=mc, tag=f"vtl_{dut}")
        out[dut] = (figs, extra)
        out["seconds"][dut] = time.time() - t0
        if save:
            results.save(f"vthref_{dut}" if dut == "ext" else "vthref_layout_sch", figs, extra)
    return out


def _f(v) -> str:
    if v is None or (isinstance(v, float) and not math.isfinite(v)):
        return str(v)
    return f"{v:.4g}"


def compare_table(sch: dict, ext: dict) -> list[str]:
    """Markdown: every row and condition, schematic beside extracted layout."""
    from . import spec

    rows = spec.load("vthref")
    pre = {v.row.key: v for v in spec.check(rows, sch)}
    post = {v.row.key: v for v in spec.check(rows, ext)}
    L = ["| row | limit | condition | schematic | post-layout | difference |", "|---|---|---|---|---|---|"]
    for r in rows:
        a = dict(sch.get(r.key, []))
        # a label may end in a device name (nvt_rating_v), which the two netlists name differently
        by_cond = {" ".join(k.split()[:3]): x for k, x in a.items()}
        for lab, v in ext.get(r.key, []):
            s = a.get(lab, by_cond.get(" ".join(lab.split()[:3])) if r.key == "nvt_rating_v" else None)
            d = "" if s is None or not (math.isfinite(s) and math.isfinite(v)) else f"{v - s:+.3g}"
            L.append(f"| {r.key} | {r.active} {r.unit} | {lab} | {_f(s)} | {_f(v)} | {d} |")
    L += ["", "| row | limit | schematic worst | status | post-layout worst | status |", "|---|---|---|---|---|---|"]
    for r in rows:
        a, b = pre[r.key], post[r.key]
        L.append(f"| {r.parameter} | {r.active} {r.unit} | {_f(a.worst)} | {a.status} | {_f(b.worst)} | **{b.status}** |")
    return L


def startup_without_caps(rc: Path = RC_SPICE) -> list[tuple[str, float]]:
    """Start-up times (tt 27 C) of the RC netlist with its capacitors removed: how much
    of the post-layout start-up time is the wiring's capacitance."""
    from . import vthref

    p = OUT / "rc_nocaps.spice"
    p.write_text("\n".join(l for l in rc.read_text().splitlines() if not l.startswith("C")) + "\n")
    c = vthref.characterise([("tt", 27)], dut=p, tag="vtl_nocaps", benches=("start",))
    return [(lab, v) for lab, v in vthref.figures(c, vthref.nominal()).get("tstart_us", []) if "1ms" not in lab]


# ------------------------------------------------------------------ report
def _size(mag: Path = MAG / f"{CELL}.mag") -> tuple[float, float]:
    """Width and height (um) of the top cell: its paint and its uses' boxes."""
    text = mag.read_text()
    paint = re.sub(r"<< checkpaint >>\n(rect .*\n)*", "", text)
    xs, ys = [], []
    for a, b, c, d in re.findall(r"^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)", paint, re.M):
        xs += [int(a), int(c)]; ys += [int(b), int(d)]
    for t, bx in re.findall(r"^transform ([-\d ]+)\nbox ([-\d ]+)$", text, re.M):
        a, b, c, d, e, f = map(int, t.split())
        x0, y0, x1, y1 = map(int, bx.split())
        for x, y in ((x0, y0), (x1, y1)):
            xs.append(a * x + b * y + c); ys.append(d * x + e * y + f)
    m = re.search(r"^magscale (\d+) (\d+)", text, re.M)
    scale = 0.01 * (int(m.group(1)) / int(m.group(2)) if m else 1)
    return ((max(xs) - min(xs)) * scale, (max(ys) - min(ys)) * scale) if xs else (0.0, 0.0)


def block_rows() -> dict[str, list[str]]:
    """Instance names per row (bottom row first) of every sub-block, from the cells."""
    out = {}
    for cell in BLOCKS:
        text = (MAG / f"{cell}.mag").read_text()
        m = re.search(r"^string rows (.*)$", text, re.M)
        out[cell] = re.findall(r"\{([^}]*)\}", m.group(1)) if m else []
    return out


DESC = {
    "vt_core": "one row, nvt height: MND0 MT M2_0..3 M1D0 **M1** M1D1 M2_4..7 MT MND1 -- the thick-oxide diode M1 in "
               "the middle of the nvt stack (common centroid in x; every finger centred on one line, so in y too), "
               "its own dummies on both sides, the cascode MT as two W/2 fingers placed symmetrically, nvt dummies at "
               "the row ends; p-tap ring with tap columns between fingers",
    "vt_mirror": "MP1/MP2 as two W/2 fingers each, cross-coupled in two rows (D A B D / D B A D: common centroid in x "
                 "and y), dummies MPD0/MPD1 (two W/2 fingers each) at the row ends; n-tap ring in its n-well",
    "vt_start_p": "start-up chain MC0..MC3 (W 0.42 L 20) in one row; n-tap ring in its n-well",
    "vt_start_n": "start-up MS1, MS2; p-tap ring",
    "vt_res": "R0..R7 (res_xhigh_po_0p35, L 27.41) in one row in chain order, neighbours sharing a head track, "
              "end dummies RD0/RD1; p-tap ring",
}


def report(faults: bool = True, sim: bool = True, mc: int = 40) -> Path:
    """Run the whole layout sign-off and write docs/vthref-layout-report.md (and the
    PNG, the LEF, build/results/vthref_ext.json)."""
    from .netlist import xschem_netlist

    TIMES.clear()
    t0 = time.time()
    build()
    d = drc_details()
    ok, rep = lvs()
    lvs_probs = (rep.parent / "lvs_problems.txt").read_text().strip()
    rep_text = rep.read_text()
    merged = re.findall(r"^Number of devices: *(\d+).*\|Number of devices: *(\d+)", rep_text, re.M)
    ring = ringcheck()
    rc = extract()
    st = rc_stats(rc)
    lef_path = lef()
    from .handover import read_lef
    lefd = read_lef(lef_path)
    pl = post_layout(mc=mc, save=True) if sim else None
    nocap = startup_without_caps(rc) if sim else None
    fres = {n: check_fault(n, row=sim) for n in FAULTS} if faults else {}
    try:
        png()
        pic = True
    except LayoutError:
        pic = False
    total = time.time() - t0
    lay = (OUT / "lvs" / "clean" / "vthref_lay.spice").read_text()
    ndev = sum(1 for l in lay.splitlines() if l.startswith("X"))
    sch_text = xschem_netlist(CELL, lvs=True).read_text()
    nsch = sum(1 for l in sch_text.splitlines() if l[:1] in "Xx" and "sky130_fd_pr__" in l)
    ndum = len(re.findall(r"^X(?:MPD|M1D|MND|RD)\d", sch_text, re.M))
    w, h = _size()
    L = ["# vthref layout report", "",
         "Generated by `make vthref-layout-report` (src/impar/vthref_layout.py) from measured numbers; "
         "do not edit by hand.", "",
         "## What is drawn", "",
         "Cell `vthref` (blocks/vthref/layout/mag/), drawn by blocks/vthref/layout/vthref.tcl (helpers vtlib.tcl, "
         "vtblocks.tcl, carried over from the bandgap's generator) from the kit's device generators "
         "(`magic::gencell sky130::...`) and the generator's own rings, stubs, tracks and bus.  Sizes come from "
         "the xschem LVS netlist; every device of the schematic, dummies included, is drawn, and the generator "
         "stops if one is missing from its arrangement table.", "",
         "| cell | content | fingers |", "|---|---|---|"]
    rows = block_rows()
    for cell in BLOCKS:
        L.append(f"| `{cell}` | {DESC[cell]} | {sum(len(r.split()) for r in rows[cell])} |")
    L += ["", f"Size {w:.1f} x {h:.1f} um (LEF: {lefd['size'][0]:.2f} x {lefd['size'][1]:.2f} um).  Pins VDD, VSS, "
          f"VREF are labels on their metal3 trunks (blocks/vthref/vthref.lef, pins {', '.join(sorted(lefd['pins']))} "
          f"on {', '.join(sorted({l for v in lefd['pins'].values() for l in v}))}).  Extracted: {ndev} devices "
          f"(the schematic's {nsch}, of which {ndum} dummies, with MP1, MP2, MPD0, MPD1 and MT drawn as two fingers "
          "each).", "",
          "## Sign-off", "", "| check | result | time |", "|---|---|---|",
          f"| DRC, drc(full), flattened, `drc listall why` | {d['count']} errors | {d['seconds']:.1f} s |"]
    lvs_t = TIMES.get("lvs_extract_clean", 0) + TIMES.get("lvs_netgen_clean", 0)
    L.append(f"| LVS, netgen + sky130A_setup.tcl vs the xschem LVS netlist as netlisted | "
             f"{'Circuits match uniquely, no property errors, pins match' if ok else 'FAIL: ' + lvs_probs}"
             + (f" ({merged[-1][0]} vs {merged[-1][1]} devices after netgen merges parallel and series devices)" if merged else "")
             + f" | {lvs_t:.1f} s |")
    L.append(f"| Ring and dummy check | {'every ring closed, every device inside its ring, dummies at every row end and beside M1' if not ring else '; '.join(ring)} | {TIMES.get('ring_clean', 0):.1f} s |")
    L.append(f"| RC extraction -> build/layout/vthref_rc.spice | {st['X']} devices, {st['R']} R, {st['C']} C"
             f" ({TIMES.get('rc_negative_caps', 0):.0f} negative C dropped) | {TIMES.get('rc_extract', 0):.1f} s |")
    L.append(f"| LEF (Magic `lef write -hide`) -> blocks/vthref/vthref.lef | macro {lefd['macro']}, "
             f"{lefd['size'][0]:.2f} x {lefd['size'][1]:.2f} um, OBS {'yes' if lefd['obs'] else 'no'} | {TIMES.get('lef', 0):.1f} s |")
    L.append(f"| Layout generation (Tcl, gencells) | {len(list(MAG.glob('*.mag')))} cells | {TIMES.get('generate', 0):.1f} s |")
    if pl:
        from . import spec

        ver = spec.check(spec.load("vthref"), pl["ext"][0])
        L += ["", "## Post-layout characterisation", "",
              f"The block's own benches (impar.vthref.block_figures) on the RC-extracted netlist through the DUT "
              f"switch, and on the schematic, at tt 27 C, ss 125 C and ff -40 C, VDD 3.0 / 3.3 / 3.6 V, "
              f"{mc} Monte Carlo and {mc} yield samples: post-layout {sum(v.status == 'PASS' for v in ver)} of "
              f"{len(ver)} rows PASS ({pl['seconds']['ext']:.0f} s; schematic {pl['seconds']['sch']:.0f} s).", ""]
        L += compare_table(pl["sch"][0], pl["ext"][0])
        if nocap:
            L += ["", "Start-up is the one figure the layout moves by more than a few tenths of a percent: the "
                  "extracted wiring capacitance, charged by the start-up chain's sub-microampere current, delays it. "
                  "Measured: the RC netlist with its capacitors removed starts at tt 27 C in "
                  + ", ".join(f"{v:.2f} us ({lab.split()[-1]})" for lab, v in nocap)
                  + ", the schematic's times (table above)."]
    if fres:
        L += ["", "## Planted faults (each on a copy under build/vthref_layout/faults/)", "",
              "| fault | must fail | caught | what the checks said |", "|---|---|---|---|"]
        for n, r in fres.items():
            must = FAULTS[n] + (f" + row {FAULT_ROWS[n][0]}" if n in FAULT_ROWS and "row" in r["by"] else "")
            L.append(f"| {n} | {must} | {'yes' if r['caught'] else 'NO'} | {'; '.join(r['detail'])} |")
    L += ["", "## Notes", "",
          "- Dummies are the schematic's own (vthref_core: M1D0/M1D1, MND0/MND1; vthref_mirror: MPD0/MPD1; vthref_res: "
          "RD0/RD1, every terminal on its rail), so the LVS reference is the xschem LVS netlist as netlisted, nothing "
          "appended: a dummy missing from the layout, or wired to anything but its rail, fails LVS (fault "
          "`dummy_removed`) and the ring check.",
          "- Fingers: MP1, MP2, the mirror dummies and the cascode MT are drawn as two fingers of W/2 (each a kit "
          "gencell with nf 1); netgen's sky130 setup adds the widths of parallel devices before it compares W, so "
          "one finger 1 um wider is a property error (fault `missized`: W 5 against 4).  The post-layout "
          "figures are those of the drawn fingers.",
          "- netgen also merges the eight series nvt stack devices (equal W, L added) and the eight series resistor "
          "units, on both sides alike, before it compares (the device counts in the LVS row are after merging).",
          "- The resistor is one resistor (VREF to VSS through eight units): there is no second resistor to "
          "interdigitate it with, so its units sit in chain order between the two end dummies, the layout the "
          "ratio-free bias current needs (uniform surroundings for every unit).",
          "- The nvt devices (nfet_03v3_nvt, thick oxide) share the p-tap ring of the thick-oxide diode M1; "
          "drc(full) found no rule between them at a 2.4-um finger gap with a tap column in it.",
          "- RC netlist: the VSS net (substrate and tap mesh) is left lumped (`extresist ignore VSS`), as the bandgap's.",
          f"- Post-layout results are saved to build/results/vthref_ext.json (read by the datasheet).",
          "", f"Total time of this report: {total:.0f} s."]
    if pic:
        L += ["", "![vthref layout](img/vthref_layout.png)"]
    REPORT.write_text("\n".join(L) + "\n")
    (OUT / "times.json").write_text(json.dumps(TIMES, indent=1))
    return REPORT


def main(argv: list[str] | None = None) -> int:
    """`python3 -c 'from impar.vthref_layout import main; main()' <step>` for mk/vthref_layout.mk."""

    def step_faults() -> int:
        bad = 0
        for n in FAULTS:
            r = check_fault(n, row=True)
            print(f"fault {n:14s} -> {FAULTS[n]:9s}: {'caught' if r['caught'] else 'NOT CAUGHT'}  {'; '.join(r['detail'])[:150]}")
            bad += not r["caught"]
        return 1 if bad else 0

    def step_lef() -> int:
        print(f"LEF: {lef()}")
        return 0

    def step_post() -> int:
        from . import spec

        pl = post_layout(save=True, sch=False)
        v = spec.check(spec.load("vthref"), pl["ext"][0])
        print(spec.table(v, "vthref (ext: RC-extracted layout), CI form"))
        return 0 if spec.passed(v) else 1

    return common.main(sys.modules[__name__], argv, {"faults": step_faults, "lef": step_lef, "post": step_post})
