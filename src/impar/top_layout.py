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

import functools
import json
import re
import shutil
import sys
import time
from pathlib import Path

from . import layout_common as common
from . import ldo_layout
from .layout import drop_negative_caps, full_drc, pdk_modified, rc_stats
from .layout_common import LayoutError, tail_error as _tail_error
from .ngspice import BUILD, ROOT

CELL = "impar_pm"
PINS = ("VDD", "VSS", "VOUT", "VREF", "TRIM[2]", "TRIM[1]", "TRIM[0]")   # the symbol's order (blocks/top/impar_pm.sym)
TRIM = PINS[4:]                                 # the bandgap's trim code (issue 14), from outside the macro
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
STAMP = common.STAMP            # the one timestamp of every generated cell (impar.layout_common)

TIMES: dict[str, float] = {}


def _env(mag_dir: Path = MAG) -> dict:
    return {"TOP_MAG": str(mag_dir), "TOP_BG_MAG": str(BG_MAG), "TOP_LDO_MAG": str(LDO_MAG),
            "TOP_LDO_LIB": str(ldo_layout.LAYOUT / "ldolib.tcl")}


_magic = common.magic_runner(LAYOUT, TIMES)     # Magic in batch on blocks/top/layout/<script>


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
    res = full_drc([mag_dir, BG_MAG, LDO_MAG], CELL, OUT / "drc" / tag)
    TIMES[f"drc_{tag}"] = res["seconds"]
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

    def parse(text: str, lay_text: str) -> list[str]:
        return common.parse_lvs(text, lay_text, CELL, PINS, pin_order=False)

    return common.netgen_lvs(lay, lvs_netlist(), CELL, parse, TIMES, tag)


# ------------------------------------------------------------------ RC extraction
# Nets extresist leaves lumped (capacitance extracted, resistance not), as the LDO's
# flow does (impar.ldo_layout.LUMPED, with the LDO's nets under their flat names):
#  VSS        the substrate and tap mesh of both blocks;
#  VDD, VOUT  the LDO's VIN and VOUT: its pass device stays one instance on single
#             nodes (merge_pass_fingers); their wiring's IR drop is the LDO flow's
#             path_ir() (the top adds no wiring to the 5-mA path: its pads sit on
#             the spines);
#  xldo.x, xldo.fb  the pass gate and the feedback node, lumped in the LDO's own
#             extraction too, so the LDO inside the macro is extracted as on its own.
# Everything else -- the VREF route, the bandgap's and the LDO's internal nets -- is
# split into its resistors.
LDO_PREFIX = "xldo."
LUMPED = ("VSS", "VDD", "VOUT", *(LDO_PREFIX + n for n in ("x", "fb")))


def extract(mag_dir: Path = MAG, out: Path = RC_SPICE, lumped=LUMPED, tag: str = "rc") -> Path:
    """R+C extraction of the flattened macro (own Magic process), corrected as the
    LDO's (impar.ldo_layout: extresist's capacitance double count, negative
    capacitances, the pass fingers as one instance) -> spice file defining
    `.subckt impar_pm VDD VSS VOUT VREF TRIM[2] TRIM[1] TRIM[0]`, includable by the benches."""
    work = OUT / tag
    if work.exists():
        shutil.rmtree(work)
    raw = work / f"{CELL}_rc_raw.spice"
    p, _ = _magic("extract_rc.tcl", work, _env(mag_dir) | {"TOP_OUT": str(raw), "TOP_LUMPED": " ".join(lumped)},
                  what=f"{tag}_extract")
    if not raw.is_file():
        raise LayoutError(f"RC extraction failed: {_tail_error(p)} (see {work})")
    text = re.sub(r"^\.end\s*$", "", raw.read_text(), flags=re.M)
    text, fixed = ldo_layout.fix_extresist_caps(text, (work / f"{CELL}.res.ext").read_text(),
                                                (work / f"{CELL}.ext").read_text())
    (work / "extresist_caps.json").write_text(json.dumps(fixed, indent=1))
    text, dropped = drop_negative_caps(text)
    TIMES[f"{tag}_negative_caps"] = len(dropped)
    text, n = ldo_layout.merge_pass_fingers(text, vin="VDD", vout="VOUT", gate=LDO_PREFIX + "x")
    TIMES[f"{tag}_pass_fingers"] = n
    head = re.search(rf"^\.subckt {CELL} (.*)$", text, re.M)
    if not head or tuple(head.group(1).split()) != PINS:
        raise LayoutError(f"{raw}: no '.subckt {CELL} {' '.join(PINS)}' line")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# ------------------------------------------------------------------ the top-level bench
# The stimulus is tests/cases/top_bg_ldo.sch's (impar.handover.top_bench): VDD ramps
# 0 -> VDD in 10 us, the load steps 0 -> 5 mA in 100 ns at 90 us on a 2-ns breakpoint
# grid, maximum step 50 ns elsewhere.  Its xschem netlist is taken as it is and only
# the device under test, corner, temperature and supply are changed; `halve` halves
# the maximum step and the breakpoint grid (convergence proof).
COND_CI = (("tt", 27, 3.3),)
CONDS_CORNERS = (("tt", 27, 3.3), ("ss", 125, 2.5), ("ss", 125, 5.5), ("ff", -40, 2.5), ("ff", -40, 5.5))


def _halve_pwl(line: str) -> str:
    """A pwl source (times in us) with a midpoint between every two points closer than
    1 us: the same waveform on a breakpoint grid of half the spacing."""
    m = re.match(r"^(.*pwl\()([^)]*)(\).*)$", line, re.I)
    vals = m.group(2).split()
    if not all(t.endswith("u") for t in vals[0::2]):
        raise LayoutError(f"top bench: pwl times not in us: {line[:80]}")
    pts = [(float(t[:-1]), float(v)) for t, v in zip(vals[0::2], vals[1::2])]
    out = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        out.append(f"{t0:.12g}u {v0:.12g}")
        if t1 - t0 < 1.0:
            out.append(f"{(t0 + t1) / 2:.12g}u {(v0 + v1) / 2:.12g}")
    out.append(f"{pts[-1][0]:.12g}u {pts[-1][1]:.12g}")
    return m.group(1) + " ".join(out) + m.group(3)


@functools.lru_cache(maxsize=1)
def _bench_source() -> str:
    """The xschem netlist of tests/cases/top_bg_ldo.sch (netlisted once per process:
    the benches run in threads, and xschem writes one file)."""
    from .handover import TOP_SCH
    from .netlist import xschem_bench

    return xschem_bench(TOP_SCH).read_text()


# The schematic bench's 50-ns maximum step is not converged for the extracted macro's
# start-up: at ss 125 C 5.5 V the trapezoidal step put the hold-off node xldo.m at
# -88 V at the end of the supply ramp (non-physical: the res_xhigh_po chain of the
# hold-off, kit-notes "false operating points"), the hold-off latched and VOUT stayed
# at 0; with 25 ns (or Gear integration at 50 ns) it starts as the schematic does.
# Every run here (schematic macro and extracted) therefore takes the maximum step
# divided by STEP_DIV; `halve` halves it again with the breakpoint grid (the proof).
STEP_DIV = 2


def bench_deck(dut: Path, corner: str = "tt", temp: float = 27, vdd: float = 3.3, halve: bool = False,
               step_div: int = STEP_DIV) -> str:
    """The top-level bench's deck with the macro `dut` (a netlist defining
    `.subckt impar_pm VDD VSS VOUT VREF TRIM[2] TRIM[1] TRIM[0]`) in place of the two
    block symbols; the macro's TRIM pins on the nets the bench gives the bandgap's."""
    from .handover import TOP_SCH
    from .netlist import join_continuations

    text = _bench_source()
    bench = text.split("**.ends", 1)[0]          # the bench's own lines; the blocks' subckts are not used
    lines, seen = [], set()
    for line in join_continuations(bench):
        w = line.split()
        if w[:1] == ["xbg"] and w[-1] == "bandgap":
            if len(w) != 8:
                raise LayoutError(f"{TOP_SCH}: xbg has {len(w) - 2} nets, not the bandgap's 6 "
                                  "(VDD VSS VREF TRIM[2] TRIM[1] TRIM[0])")
            vdd_n, vss_n, vref_n = w[1:4]
            trim_n = w[4:7]
            seen.add("xbg")
            continue
        if w[:1] == ["xldo"] and w[-1] == "ldo":
            vin_n, _, vout_n, _ = w[1:5]
            seen.add("xldo")
            continue
        if w[:1] == ["VIN"]:
            line = re.sub(r"pwl\(0 0 (\S+) \S+\)", rf"pwl(0 0 \1 {vdd:g})", line)
        if w[:1] == [".lib"]:
            line = f"{{LIB:{corner}}}\n.include {dut}"
        if w[:1] == ["option"] and w[1].startswith("temp="):
            line = f"option temp={temp:g}"
        if w[:1] == ["tran"]:       # tran TSTEP TSTOP TSTART TMAX uic: TSTEP and TMAX in ns
            div = step_div * (2 if halve else 1)
            line = "tran " + " ".join(f"{float(v[:-1]) / div:g}{v[-1]}" if v[-1] == "n" else v for v in w[1:])
        if halve and w[:1] == ["ILOAD"]:
            line = _halve_pwl(line)
        lines.append(line)
    if seen != {"xbg", "xldo"} or vdd_n != vin_n:
        raise LayoutError(f"{TOP_SCH}: expected the bandgap (xbg) and the LDO (xldo) on one supply")
    lines.insert(2, f"XDUT {vdd_n} {vss_n} {vout_n} {vref_n} {' '.join(trim_n)} {CELL}")
    return "\n".join(lines) + "\n.end\n"


def bench(dut: Path = RC_SPICE, corner: str = "tt", temp: float = 27, vdd: float = 3.3,
          halve: bool = False, tag: str = "") -> dict:
    """Figures of the top-level bench (impar.handover.top_figures) on `dut`."""
    from .handover import _step_us, top_figures
    from .ngspice import run

    deck = bench_deck(dut, corner, temp, vdd, halve)
    name = f"top_{tag or Path(dut).stem}_{corner}_{temp:g}_{vdd:g}" + ("_half" if halve else "")
    t0 = time.time()
    res = run(deck, name, OUT / "sim" / name)      # a folder each: the deck's wrdata file has one name
    TIMES[f"bench_{name}"] = time.time() - t0
    return top_figures(res.wrdata("top_bg_ldo_wave"), _step_us(deck), res.deck)


def sch_netlist() -> Path:
    """The schematic macro (blocks/top/impar_pm.sch) as a netlist for the bench."""
    from .netlist import BLOCKS, xschem_netlist

    return xschem_netlist(CELL, sch=SCH, deps=(BLOCKS / "bandgap", BLOCKS / "ldo"))


def blocks_netlist() -> Path:
    """The macro with the LDO extracted on its own (impar.ldo_layout.extract, its own
    flow, into build/top_layout/blocks/) and the bandgap as drawn in its schematic: a
    row the extracted macro fails that this netlist fails too comes from the LDO's own
    layout, not from the macro's wiring."""
    from .netlist import xschem_netlist

    d = OUT / "blocks"
    ldo_rc = ldo_layout.extract(out=d / "ldo_rc.spice", tag="top_blocks_rc")
    out = d / f"{CELL}_blocks.spice"
    out.write_text(f"* impar_pm: bandgap schematic + the LDO's own RC extraction (impar.top_layout.blocks_netlist)\n"
                   f".include {xschem_netlist('bandgap')}\n.include {ldo_rc}\n"
                   f".subckt {CELL} {' '.join(PINS)}\nxbg VDD VSS VREF {' '.join(TRIM)} bandgap\n"
                   "xldo VDD VREF VOUT VSS ldo\n.ends\n")
    return out


def verdicts(figs: dict[str, list]) -> list:
    """The bench's figures against spec/bandgap.csv and spec/ldo.csv (impar.spec.check):
    vref_v (bandgap), vout_v at 0 and 5 mA and dip_mv (ldo), and the supply current of
    both blocks against the sum of their Iq limits.  `figs`: {key: [(label, value)]}."""
    from . import spec

    bg = spec.check([r for r in spec.load("bandgap") if r.key == "vref_v"], {"vref_v": figs["vref_v"]})
    ld = spec.check([r for r in spec.load("ldo") if r.key in ("vout_v", "dip_mv")],
                    {"vout_v": figs["vout_0ma_v"] + figs["vout_5ma_v"], "dip_mv": figs["dip_mv"]})
    return bg + ld


def iq_limit_ua() -> float:
    """Sum of the blocks' quiescent-current limits (spec/bandgap.csv + spec/ldo.csv, iq_ua)."""
    from . import spec

    return sum(next(r for r in spec.load(b) if r.key == "iq_ua").active_max for b in ("bandgap", "ldo"))


# ------------------------------------------------------------------ the trim code through the macro's pins
# TRIM[2:0] comes from outside the macro (issue 14).  The bench drives a code on the
# macro's TRIM pins (CMOS levels b * VDD from ideal sources: bench only) and reads VREF on
# its VREF pin after a start-up (VDD ramps in 10 us), the LDO unloaded.  VREF is read at
# TRIM_READ, where the top-level bench reads it (before its load step), and at TRIM_EARLY to
# show it settled: in the macro the LDO's soft start pulls VREF down by about 0.1 V near
# 30 us and it recovers by about 70 us (the block alone is settled at the block's 44 us).
# Checked against the block's own rows: the range down and up (spec/bandgap.csv
# trim_down_pct, trim_up_pct) and monotonic over the codes run.
TRIM_CODES = (-4, 0, 3)      # the default and both ends of the range (impar.layout.TRIM_ENDS)
TRIM_READ, TRIM_EARLY = 89e-6, 80e-6
TRIM_CONDS = (("tt", 27), ("ss", 125), ("ff", -40))   # the report's corners (3.3 V)


def trim_deck(dut: Path, code: int, corner: str = "tt", temp: float = 27, vdd: float = 3.3) -> str:
    """A deck of the macro `dut` with TRIM[2:0] at `code` (two's complement, -4..+3)."""
    from .trim_hand import TMAX, bits

    b = bits(code)
    src = "\n".join(f"Et{2 - i} t{2 - i} 0 vdd 0 {bit}" for i, bit in enumerate(b))
    return f"""* impar_pm with TRIM[2:0] = {''.join(map(str, b))} (code {code:+d}) on its pins (impar.top_layout.trim_deck)
{{LIB:{corner}}}
.include {dut}
.option rshunt=1e12
VDD vdd 0 pwl(0 0 10u {vdd:g})
{src}
XDUT vdd 0 vout vref t2 t1 t0 {CELL}
.control
option temp={temp:g}
tran 0.2u {TRIM_READ + 1e-6:g} 0 {TMAX:g} uic
meas tran vr1 find v(vref) at={TRIM_READ:g}
meas tran vr0 find v(vref) at={TRIM_EARLY:g}
meas tran vo find v(vout) at={TRIM_READ:g}
echo "@r code={code} vref=$&vr1 vref_early=$&vr0 vout=$&vo"
.endc
.end
"""


def trim_vref(dut: Path, codes=TRIM_CODES, corner: str = "tt", temp: float = 27, vdd: float = 3.3,
              tag: str = "") -> dict[int, float]:
    """{code: VREF on the macro's pin} with each code on the macro's TRIM pins, one run per
    code in parallel (impar.ngspice.run_many)."""
    from .ngspice import NgspiceError, run_many
    from .trim_hand import SETTLE_V

    name = f"top_trim_{tag or Path(dut).stem}_{corner}_{temp:g}_{vdd:g}".replace("-", "m")
    jobs = [(trim_deck(dut, c, corner, temp, vdd), f"{name}_{c & 7}") for c in codes]
    t0 = time.time()
    res = run_many(jobs, OUT / "sim" / name, label="macro trim", progress=False)
    TIMES[f"trim_{tag or Path(dut).stem}"] = time.time() - t0
    out = {}
    for c, r in zip(codes, res):
        x = r.records[0] if r.records else {}
        if "vref" not in x:
            raise NgspiceError(f"{r.deck}: no VREF reported for code {c:+d}")
        if abs(x["vref"] - x["vref_early"]) > SETTLE_V:
            raise NgspiceError(f"{r.deck}: code {c:+d} not settled ({abs(x['vref'] - x['vref_early']) * 1e3:.2f} mV)")
        out[c] = float(x["vref"])
    return out


def trim_verdicts(v: dict[int, float], cond: tuple = ("tt", 27)) -> tuple[list, int]:
    """From VREF at the codes run through the macro's pins at `cond` (corner, temp): the
    range rows of spec/bandgap.csv (trim_down_pct, trim_up_pct; their condition is tt 27 C,
    3.3 V, so elsewhere none; the step is a fraction of VREF since v3), and the number of
    steps between the codes (in code order) that do not raise VREF (trim_monotonic: every
    corner)."""
    from . import spec

    if not {-4, 0, 3} <= set(v):
        raise LayoutError(f"trim through the macro: codes -4, 0 and +3 needed, got {sorted(v)}")
    vals = [v[c] for c in sorted(v)]
    backwards = sum(1 for a, b in zip(vals, vals[1:]) if b <= a)
    if tuple(cond) != ("tt", 27):
        return [], backwards
    lab = "through the macro's TRIM pins"
    figs = {"trim_down_pct": [(lab, (v[-4] - v[0]) / v[0] * 100)],
            "trim_up_pct": [(lab, (v[3] - v[0]) / v[0] * 100)]}
    rows = [r for r in spec.load("bandgap") if r.key in figs]
    return spec.check(rows, figs), backwards


# ------------------------------------------------------------------ planted faults
# fault -> the checks that must each catch it
FAULTS = {
    "vref_cut": "lvs bench",      # 1 um of the VREF route removed: the LDO's VREF floats
    "vref_vss_short": "lvs",      # VREF route bridged to its VSS shield
    "vdd_vss_short": "lvs",       # VDD link bridged to a VSS shield
    "well_spacing": "drc",        # bandgap core n-well 1.5 um from the LDO's (nwell.8: 2.0 um)
    "trim_bridge": "lvs",         # the TRIM[1] line bridged to the TRIM[2] line (issue 14)
}


def make_fault(name: str) -> Path:
    """A copy of impar_pm.mag (the only cell of blocks/top/layout/mag) under
    build/top_layout/faults/<name>/ with the fault planted (impar.layout_common.plant_fault; the
    macro's fault.tcl also needs the blocks' cell folders: _env)."""
    def magic(script, cwd, env, what=""):
        return _magic(script, cwd, _env(cwd) | env, what=what)

    d = common.plant_fault(magic, "TOP", name, FAULTS, MAG, OUT, CELL, "top-layout")
    written = sorted(f.name for f in d.glob("*.mag"))
    if written != [f"{CELL}.mag"]:
        raise LayoutError(f"fault {name} wrote cells other than {CELL}: {written}")
    return d


def fault_rc(name: str) -> Path:
    """The RC netlist of a planted fault (planted, then extracted)."""
    return extract(make_fault(name), OUT / "faults_rc" / f"{name}.spice", tag=f"rc_{name}")


def check_fault(name: str, figs: dict | None = None) -> dict:
    """Plant `name` and run every check that must catch it:
    {'caught': all caught, 'by': {check: caught}, 'detail': [...], 'figures': bench figures}.
    `figs`: the bench's figures on the fault's RC netlist when already run (fault_rc)."""
    d = make_fault(name)
    by, detail = {}, []
    for kind in FAULTS[name].split():
        if kind == "drc":
            r = drc_details(d, tag=name)
            by[kind] = r["count"] > 0
            detail.append("drc: " + (", ".join(f"{k} ({v})" for k, v in r["rules"].items()) or "0 errors"))
        elif kind == "lvs":
            ok, rep = lvs(d, tag=name)
            probs = [p for p in (rep.parent / "lvs_problems.txt").read_text().split("\n") if p]
            by[kind] = not ok
            detail += [f"lvs: {p}" for p in probs] or ["lvs: match"]
        elif kind == "bench":
            if figs is None:
                figs = bench(extract(d, OUT / "faults_rc" / f"{name}.spice", tag=f"rc_{name}"), tag=name)
            v = {x.row.key: x for x in verdicts({k: [("tt 27C 3.3V", val)] for k, val in figs.items()})}
            by[kind] = v["vout_v"].status == "FAIL"
            detail.append(f"bench: vout_v {v['vout_v'].status} (VOUT {figs['vout_0ma_v']:.3f} V at 0 mA, "
                          f"{figs['vout_5ma_v']:.3f} V at 5 mA; VREF pin {figs['vref_v']:.3f} V)")
        else:
            raise LayoutError(f"unknown check {kind}")
    return {"caught": all(by.values()), "by": by, "detail": detail, "figures": figs}


# ------------------------------------------------------------------ LEF, picture, size
def lef(out: Path = LEF, mag_dir: Path = MAG) -> Path:
    """LEF abstract of the macro written by Magic's `lef write -hide` (as the blocks'),
    copied to `out` (blocks/top/impar_pm.lef)."""
    tmp = OUT / "lef" / f"{CELL}.lef"
    tmp.parent.mkdir(parents=True, exist_ok=True)
    if tmp.exists():
        tmp.unlink()
    p, _ = _magic("lef.tcl", tmp.parent, _env(mag_dir) | {"TOP_LEF": str(tmp.resolve())}, what="lef")
    if not tmp.is_file():
        raise LayoutError(f"LEF not written: {_tail_error(p)}")
    if out != tmp:
        shutil.copyfile(tmp, out)
    return out


def lef_pins(path: Path = LEF) -> tuple[tuple[float, float], dict[str, list]]:
    """The LEF's ORIGIN (the macro's lower-left corner is its negative) and each pin's
    port shapes: {pin: [(layer, x1, y1, x2, y2)]}."""
    text = path.read_text()
    m = re.search(r"ORIGIN (\S+) (\S+) ;", text)
    if not m:
        raise LayoutError(f"{path}: no ORIGIN")
    pins = {}
    for name, body in re.findall(r"PIN (\S+)\n(.*?)END \1", text, re.S):
        shapes, layer = [], None
        for line in body.splitlines():
            w = line.split()
            if w[:1] == ["LAYER"]:
                layer = w[1]
            elif w[:1] == ["RECT"]:
                shapes.append((layer, *map(float, w[1:5])))
        pins[name] = shapes
    return (float(m.group(1)), float(m.group(2))), pins


def png(gds_path: Path = OUT / f"{CELL}.gds", out: Path = PNG) -> Path:
    """PNG of the macro (KLayout, the LDO flow's renderer)."""
    t0 = time.time()
    p = ldo_layout.png(gds_path, out)
    TIMES["png"] = time.time() - t0
    return p


def size_um(mag: Path = MAG / f"{CELL}.mag") -> tuple[float, float]:
    """Width and height of the macro (its paint and its uses' boxes), um."""
    return ldo_layout.size_um(mag)


def gap_um() -> float:
    """The n-well gap between the blocks, as the floorplan (toplib.tcl) sets it."""
    m = re.search(r"^\s*variable GAP ([\d.]+)", (LAYOUT / "toplib.tcl").read_text(), re.M)
    if not m:
        raise LayoutError(f"{LAYOUT}/toplib.tcl: no 'variable GAP <um>'")
    return float(m.group(1))


def symbol_pins() -> dict:
    from .handover import symbol_pins as pins

    return pins(SYM)


# ------------------------------------------------------------------ benches at several conditions
def benches(duts: dict[str, Path], conds=COND_CI, halve_on: tuple = ()) -> dict:
    """The top-level bench on every (dut, condition), and halved on the duts in
    `halve_on` at the first condition, in parallel on the cores this process has.
    Returns {(dut, corner, temp, vdd, halved): figures}."""
    from concurrent.futures import ThreadPoolExecutor

    from .ngspice import nproc

    jobs = [(d, c, t, v, False) for d in duts for c, t, v in conds]
    jobs += [(d, *conds[0], True) for d in halve_on]
    # the longest first (the halved runs take twice as long)
    jobs.sort(key=lambda j: not j[4])
    _bench_source()                              # netlisted here, before the threads

    def one(j):
        d, c, t, v, h = j
        return j, bench(duts[d], c, t, v, halve=h, tag=d)

    with ThreadPoolExecutor(max_workers=min(nproc(), len(jobs))) as pool:
        return dict(pool.map(one, jobs))


def figures(res: dict, dut: str) -> dict[str, list]:
    """{key: [(condition label, value)]} of one dut's unhalved runs (for verdicts())."""
    out: dict[str, list] = {}
    for (d, c, t, v, h), f in res.items():
        if d != dut or h:
            continue
        for k, val in f.items():
            out.setdefault(k, []).append((f"{c} {t:g}C {v:g}V", val))
    return out


def convergence(res: dict, dut: str = "ext") -> tuple[float, float, float]:
    """(dip, dip with the maximum step and breakpoint grid halved, relative change)."""
    full = next(f for (d, *_, h), f in res.items() if d == dut and not h)
    half = next(f for (d, *_, h), f in res.items() if d == dut and h)
    return full["dip_mv"], half["dip_mv"], abs(half["dip_mv"] - full["dip_mv"]) / full["dip_mv"]


# ------------------------------------------------------------------ report
def report(conds=CONDS_CORNERS, faults: bool = True) -> Path:
    """Build, check, extract and simulate the macro; write docs/top-layout-report.md
    (every number in it measured by this run) and the PNG."""
    from .handover import read_lef

    TIMES.clear()
    t0 = time.time()
    build()
    d = drc_details()
    ok, rep = lvs()
    lvs_probs = (rep.parent / "lvs_problems.txt").read_text().strip()
    merged = re.findall(r"^Number of devices: *(\d+).*\|Number of devices: *(\d+)", rep.read_text(), re.M)
    rc = extract()
    st = rc_stats(rc)
    lefd = read_lef(lef())
    vias = via4_counts()
    t1 = time.time()
    duts = {"sch": sch_netlist(), "ext": rc}
    res = benches(duts, conds, halve_on=("ext",))
    TIMES["benches"] = time.time() - t1
    # where the extracted macro fails a row: the same bench with the LDO extracted on its own
    failing = sorted({(c, t, v) for c, t, v in conds for vd in verdicts(figures(
        {k: f for k, f in res.items() if k[:4] == ("ext", c, t, v)}, "ext")) if vd.status == "FAIL"})
    alone = benches({"blocks": blocks_netlist()}, tuple(failing)) if failing else {}
    t2 = time.time()
    trim = {(dn, c, tp): trim_vref(dp, corner=c, temp=tp, tag=dn) for dn, dp in duts.items() for c, tp in TRIM_CONDS}
    TIMES["trim"] = time.time() - t2
    fres = {n: check_fault(n) for n in FAULTS} if faults else {}
    png()
    total = time.time() - t0
    sfig, efig = figures(res, "sch"), figures(res, "ext")
    sv, ev = verdicts(sfig), verdicts(efig)
    dip, dip_half, moved = convergence(res)
    iq_lim = iq_limit_ua()
    from . import spec
    bgrows = {r.key: r for r in spec.load("bandgap")}
    w, h = size_um()
    L = ["# Top macro impar_pm: layout report", "",
         "Generated by `make top-layout-report` (src/impar/top_layout.py) from measured numbers; do not edit by hand.", "",
         "## What is drawn", "",
         "Cell `impar_pm` (blocks/top/layout/mag/impar_pm.mag), drawn by blocks/top/layout/impar_pm.tcl (floorplan and "
         "routes in toplib.tcl, with the LDO generator's drawing helpers).  It places the committed cells `bandgap` "
         "(blocks/bandgap/layout/mag) and `ldo` (blocks/ldo/layout/mag) as they are -- found on Magic's search path, "
         "never regenerated or rewritten -- and draws only wires, vias and pins; no device of its own.  Schematic: "
         "blocks/top/impar_pm.sch (symbol impar_pm.sym), the bandgap feeding the LDO on one VDD rail.", "",
         f"- Size {w:.1f} x {h:.1f} um (LEF {lefd['size'][0]:.3f} x {lefd['size'][1]:.3f} um): the LDO at the origin, "
         "the bandgap above it mirrored top to bottom, so that the two buses of metal3 trunks line up: the bandgap's "
         "VDD trunk ends right above the LDO's VIN trunk (one metal3 link), and the bandgap's core n-well (now at its "
         f"bottom edge) faces the LDO's hold-off and amplifier n-wells {gap_um():g} um away (HV n-well spacing 2.0 um, nwell.8).",
         "- VREF: from the bandgap's VREF trunk a metal4 jog over its VDD trunk into a channel that both blocks leave "
         "free of metal3 and metal4 (x 0..3.2 um), down that channel on metal3 (0.6 um) to the bottom of the LDO's VREF "
         "trunk: about 300 um, between two VSS shields (metal3, 0.5 um away on both sides, also between VREF and the "
         "VDD/VIN trunks), tied to the LDO's VSS trunk by a metal4 strap that also covers the route's last 11 um.",
         "- VSS: the bandgap's VSS trunk (over the LDO's compensation capacitor) jogs west in the gap between the "
         "blocks and continues down an empty slot of the LDO's bus to the top of the LDO's VSS trunk (metal3, 1 um).",
         "- TRIM[2:0] (issue 14): the bandgap's three trim trunks end on its top edge, which the mirror turns to face "
         "the LDO's trunks across the gap.  Each is continued into the gap on metal3, bridged on metal4 over the VDD "
         "link, the VREF route and its shields, and runs on metal3 in the gap between the two blocks' n-wells -- over "
         "neither block -- to the macro's west edge: 0.4 um lines on a 1-um pitch, none crossing another, no DRC waiver.",
         f"- Pins (labels, ports 1-7 in the symbol's order {' '.join(PINS)}): VDD and VOUT are metal5 pads on the "
         f"LDO's pass-device spines (via4 arrays of {vias['VDD']} and {vias['VOUT']} cuts: the 5-mA path never uses "
         f"a trunk and the macro adds no wiring to it); VSS a metal5 pad on the VSS link ({vias['VSS']} via4 cuts); "
         "VREF, the test / monitor pin, is the VREF route itself (metal3, high impedance: do not load it); TRIM[2:0], "
         "the trim code from outside (fuses or a register, CMOS levels of VDD, 000 = untrimmed), metal3 lines "
         "reaching the west edge.",
         "", "## Sign-off", "", "| check | result | time |", "|---|---|---|",
         f"| DRC, drc(full), whole macro flattened, `drc listall why` | {d['count']} errors | {d['seconds']:.1f} s |"]
    lvs_t = TIMES.get("lvs_extract_clean", 0) + TIMES.get("lvs_netgen_clean", 0)
    L.append(f"| LVS, netgen + sky130A_setup.tcl vs the xschem LVS netlist of impar_pm.sch as netlisted | "
             + (f"Circuits match uniquely, no property errors, pins {' '.join(PINS)} match"
                + (f" ({merged[-1][0]} vs {merged[-1][1]} devices after netgen merges parallel and series devices)" if merged else "")
                if ok else "FAIL: " + lvs_probs) + f" | {lvs_t:.1f} s |")
    L.append(f"| RC extraction -> build/layout/impar_pm_rc.spice | {st['X']} devices, {st['R']} R, {st['C']} C "
             f"({TIMES.get('rc_negative_caps', 0):.0f} negative C dropped) | {TIMES.get('rc_extract', 0):.1f} s |")
    L.append(f"| LEF (Magic `lef write -hide`) -> blocks/top/impar_pm.lef | macro {lefd['macro']}, pins "
             + ", ".join(f"{p} {'/'.join(l)}" for p, l in lefd['pins'].items()) + f" | {TIMES.get('lef', 0):.1f} s |")
    L.append(f"| Layout generation (Tcl) + GDS | 1 cell written (impar_pm) | {TIMES.get('generate', 0) + TIMES.get('gds', 0):.1f} s |")
    L += ["", "## The top-level bench on the extracted macro", "",
          "Stimulus of tests/cases/top_bg_ldo.sch (impar.handover.top_bench): VDD ramps 0 -> VDD in 10 us, the load "
          "steps 0 -> 5 mA in 100 ns at 90 us (2-ns breakpoint grid through the edge, maximum step 50 ns elsewhere, "
          f"run here at {50 / STEP_DIV:g} ns: see below); its "
          "xschem netlist with the two block symbols replaced by the macro, as the schematic (xschem netlist of "
          "impar_pm.sch) and as the RC-extracted layout.  Figures by impar.handover.top_figures; rows of spec/bandgap.csv "
          f"(vref_v) and spec/ldo.csv (vout_v at 0 and 5 mA, dip_mv); supply current against the sum of the blocks' Iq "
          f"limits ({iq_lim:g} uA).", "",
          "| condition | VREF sch / ext (V) | VOUT 0 mA sch / ext (V) | VOUT 5 mA sch / ext (V) | dip sch / ext (mV) | supply current sch / ext (uA) |",
          "|---|---|---|---|---|---|"]
    for c, t, v in conds:
        s, e = res[("sch", c, t, v, False)], res[("ext", c, t, v, False)]
        L.append(f"| {c} {t:g} C {v:g} V | {s['vref_v']:.4f} / {e['vref_v']:.4f} | {s['vout_0ma_v']:.4f} / {e['vout_0ma_v']:.4f} | "
                 f"{s['vout_5ma_v']:.4f} / {e['vout_5ma_v']:.4f} | {s['dip_mv']:.1f} / {e['dip_mv']:.1f} | "
                 f"{s['iq_total_ua']:.1f} / {e['iq_total_ua']:.1f} |")
    for (_, c, t, v, _), f in alone.items():
        e, s = res[("ext", c, t, v, False)], res[("sch", c, t, v, False)]
        bad = [vd for vd in verdicts({k: [("", x)] for k, x in e.items()}) if vd.status == "FAIL"]
        sbad = {vd.row.key for vd in verdicts({k: [("", x)] for k, x in s.items()}) if vd.status == "FAIL"}
        keys = [vd.row.key for vd in bad]
        head = (f"At {c} {t:g} C {v:g} V the extracted macro fails {', '.join(keys)}: with the LDO extracted on its "
                f"own (its own flow, impar.ldo_layout.extract) and the bandgap's schematic the same bench gives VOUT "
                f"{f['vout_0ma_v']:.4f} / {f['vout_5ma_v']:.4f} V, dip {f['dip_mv']:.1f} mV (the macro "
                f"{e['dip_mv']:.1f} mV)")
        if set(keys) <= sbad:
            # the schematic macro fails the same rows: no layout is the cause
            L += ["", head + f"; the schematic macro fails {', '.join(keys)} too (VOUT {s['vout_0ma_v']:.4f} / "
                  f"{s['vout_5ma_v']:.4f} V, VREF {s['vref_v']:.4f} V): the figure is the circuit's, not a layout's.  "
                  "Open for the circuit (the bandgap's VREF and the LDO's divider set VOUT)."]
        else:
            L += ["", head + ": the figure comes from the LDO's own layout, not from the macro's wiring.  "
                  "Open for the LDO block (its own post-layout step bench, impar.ldo_layout.post_layout, is where to look)."]
    L += ["", "| row | limit | schematic worst | extracted worst | extracted |", "|---|---|---|---|---|"]
    for a, b in zip(sv, ev):
        L.append(f"| {a.row.key} | {a.row.active} {a.row.unit} | {a.worst:.4g} | {b.worst:.4g} | **{b.status}** |")
    iq_worst = max(val for _, val in efig["iq_total_ua"])
    L.append(f"| iq_total_ua (bandgap + LDO) | <= {iq_lim:g} uA | {max(v for _, v in sfig['iq_total_ua']):.4g} | "
             f"{iq_worst:.4g} | **{'PASS' if iq_worst <= iq_lim else 'FAIL'}** |")
    tmax = 50 / STEP_DIV
    L += ["", f"Convergence (extracted, {conds[0][0]} {conds[0][1]:g} C {conds[0][2]:g} V): dip {dip:.2f} mV with the "
          f"{tmax:g}-ns maximum step and 2-ns grid, {dip_half:.2f} mV with both halved ({tmax / 2:g} ns, 1 ns): "
          f"moved {moved * 100:.2f} % ({'< 2 %' if moved < 0.02 else 'NOT converged'}).", "",
          f"Time step: every run here takes the bench's maximum step divided by {STEP_DIV} ({tmax:g} ns instead of "
          "tests/cases/top_bg_ldo.sch's 50 ns).  Measured while this flow was built: with 50 ns the extracted macro did not start at ss 125 C 5.5 V: at the "
          "end of the supply ramp ngspice's trapezoidal step put the LDO's hold-off node xldo.m at -88 V (non-physical; "
          "the hold-off's res_xhigh_po chain, cf. kit-notes on false operating points), the hold-off latched and VOUT "
          "stayed near 0 V (supply current 1.18 mA).  With 25 ns, or with Gear integration at 50 ns, it starts as the "
          "schematic does.  The schematic bench (impar.handover.top_bench) keeps its 50 ns.",
          "", f"Bench time: {TIMES.get('benches', 0):.0f} s for {len(res)} runs on {len(__import__('os').sched_getaffinity(0))} cores "
          f"(one run of the extracted macro at {conds[0][0]} {conds[0][1]:g} C {conds[0][2]:g} V: "
          f"{TIMES.get(f'bench_top_ext_{conds[0][0]}_{conds[0][1]:g}_{conds[0][2]:g}', 0):.0f} s)."]
    L += ["", "## The trim code through the macro's pins (issue 14)", "",
          "VREF on the macro's VREF pin with TRIM[2:0] driven on its pins (CMOS levels of VDD, bench sources), "
          f"VDD 3.3 V ramped in 10 us, read at {TRIM_READ * 1e6:g} us (settled: within 1 mV of {TRIM_EARLY * 1e6:g} us), "
          "the LDO unloaded (impar.top_layout.trim_vref).  Held to the range rows of spec/bandgap.csv (trim_down_pct "
          f"<= {bgrows['trim_down_pct'].active_max:g} %, trim_up_pct >= {bgrows['trim_up_pct'].active_min:g} %) at their "
          "condition, tt 27 C, and to monotonic (trim_monotonic) at every corner; the step is a fraction of VREF (v3: the trim scales the divider Rc), so the range is "
          "the same at every temperature.", "",
          "| corner | " + " | ".join(f"code {c:+d} sch / ext (V)" for c in TRIM_CODES)
          + " | down sch / ext (%) | up sch / ext (%) | rows, ext |",
          "|---|" + "---|" * (len(TRIM_CODES) + 3)]
    for c, tp in TRIM_CONDS:
        s, e = trim[("sch", c, tp)], trim[("ext", c, tp)]
        rows, back = trim_verdicts(e, (c, tp))
        pct = {k: [(x[3] - x[0]) / x[0] * 100, (x[-4] - x[0]) / x[0] * 100] for k, x in (("s", s), ("e", e))}
        st = ("PASS" if back == 0 and all(r.status == "PASS" for r in rows) else "FAIL") \
            + (" (range rows and monotonic)" if rows else " (monotonic; the range rows are tt 27 C)")
        L.append(f"| {c} {tp:g} C | " + " | ".join(f"{s[k]:.4f} / {e[k]:.4f}" for k in TRIM_CODES)
                 + f" | {pct['s'][1]:.2f} / {pct['e'][1]:.2f} | {pct['s'][0]:.2f} / {pct['e'][0]:.2f} | **{st}** |")
    L += ["", f"Time: {TIMES.get('trim', 0):.0f} s for {len(trim) * len(TRIM_CODES)} runs."]
    if fres:
        L += ["", "## Planted faults (each on a copy under build/top_layout/faults/)", "",
              "| fault | must fail | caught | what the checks said |", "|---|---|---|---|"]
        for n, r in fres.items():
            L.append(f"| {n} | {FAULTS[n]} | {'yes' if r['caught'] else 'NO'} | {'; '.join(r['detail'][:4])} |")
    L += ["", "## Notes", "",
          "- RC extraction as the LDO's (impar.ldo_layout): nets left lumped by extresist are VSS, VDD, VOUT and the LDO's "
          "pass gate and feedback node (xldo.x, xldo.fb), so the LDO inside the macro is extracted as on its own; the pass "
          "device's 12 fingers are one instance (merge_pass_fingers, with the macro's net names); extresist's double count "
          "of capacitance is undone (fix_extresist_caps).  The VREF route and every other net are split into resistors.",
          "- Found here: on a net whose devices name it by several terminals (the bandgap's PNP array: the emitters "
          "Q2_0 .. Q2_7, declared `equiv` in the .ext file), extresist names a sub-node after each terminal and ext2spice "
          "writes them all as one node (the canonical name): the wiring between the eight emitters is shorted in the RC "
          "netlist (the bandgap's own extraction does the same).  fix_extresist_caps now maps such sub-nodes to that "
          "node (it stopped on them before).  The emitters carry about 1 uA each through ohms: microvolts.",
          "- The bandgap is mirrored top to bottom; its matched groups (common-centroid core mirror, input pair, PNP "
          "array with its dummy ring, interdigitated resistors) are symmetric under the mirror.",
          "", f"Total time of this report: {total:.0f} s.", "", f"![impar_pm layout](img/{PNG.name})", ""]
    REPORT.write_text("\n".join(L))
    (OUT / "times.json").write_text(json.dumps(TIMES, indent=1))
    (OUT / "bench.json").write_text(json.dumps({" ".join(map(str, k)): v for k, v in res.items()}, indent=1))
    return REPORT


def main(argv: list[str] | None = None) -> int:
    """`python3 -c 'from impar.top_layout import main; ...' <step>` for the make targets."""

    def step_bench() -> int:
        from . import spec
        if not RC_SPICE.is_file():
            extract()
        res = benches({"ext": RC_SPICE}, CONDS_CORNERS, halve_on=("ext",))
        figs = figures(res, "ext")
        for (d, c, t, v, h), f in res.items():
            print(f"{c} {t:g}C {v:g}V{' (step halved)' if h else ''}: " + ", ".join(f"{k} {x:.4g}" for k, x in f.items()))
        vs = verdicts(figs)
        print(spec.table(vs, "impar_pm (RC-extracted layout), top-level bench"))
        dip, half, moved = convergence(res)
        iq = max(x for _, x in figs["iq_total_ua"])
        print(f"dip {dip:.2f} mV, halved step {half:.2f} mV: moved {moved * 100:.2f} %; "
              f"supply current <= {iq:.1f} uA (limit {iq_limit_ua():g} uA)")
        return 0 if spec.passed(vs) and moved < 0.02 and iq <= iq_limit_ua() else 1

    def step_lef() -> int:
        print(f"LEF: {lef()}")
        return 0

    def step_faults() -> int:
        bad = 0
        for n in FAULTS:
            r = check_fault(n)
            print(f"fault {n:15s} -> {FAULTS[n]:9s}: {'caught' if r['caught'] else 'NOT CAUGHT'} ({'; '.join(r['detail'][:3])})")
            bad += not r["caught"]
        return 1 if bad else 0

    return common.main(sys.modules[__name__], argv, {"bench": step_bench, "lef": step_lef, "faults": step_faults})
