"""Layout of the LDO (issue 12): generation, DRC, LVS, RC extraction, ring check,
planted faults, post-layout characterisation and its report.

Every step is a Magic (or netgen, KLayout) batch run of a script in
blocks/ldo/layout/; this module runs them, parses what they print and times
them.  The general helpers of the bandgap's flow (impar.layout) are imported,
not copied; what differs for the LDO (cell and pin names, the pass device,
the MIM stack) lives here.

  build()            regenerate blocks/ldo/layout/mag/*.mag (and build/ldo_layout/ldo.gds)
  drc()              full-deck DRC (drc(full)) -> number of errors
  lvs()              netgen LVS against the xschem LVS netlist -> (ok, report path)
  extract()          R+C extraction -> build/layout/ldo_rc.spice (the benches' DUT "ext")
  ringcheck()        guard rings closed, dummies in place -> problems
  check_fault(name)  a copy with one planted fault (FAULTS), run through its check
  post_layout()      the LDO's benches on the extracted netlist -> figures
  report()           all of the above into docs/ldo-layout-report.md

Dummies: every dummy drawn (MP_DUM1/2 at the ends of the pass array, MA_DUM1/2
beside the error-amplifier pair, R_DUM1/2 at the ends of the divider) is a
device of the schematic, so netgen compares the extraction with the xschem
LVS netlist exactly as netlisted, nothing appended.
"""
from __future__ import annotations

import json
import re
import shutil
import sys
import time
from pathlib import Path

from . import layout_common as common
from .layout import drop_negative_caps, full_drc, pdk_modified, rc_stats
from .layout_common import LayoutError, tail_error as _tail_error
from .ngspice import BUILD, ROOT

LAYOUT = ROOT / "blocks" / "ldo" / "layout"
MAG = LAYOUT / "mag"
OUT = BUILD / "ldo_layout"
RC_SPICE = BUILD / "layout" / "ldo_rc.spice"     # where impar.netlist.dut_file('ldo', 'ext') looks
PNG = ROOT / "docs" / "img" / "ldo_layout.png"
REPORT = ROOT / "docs" / "ldo-layout-report.md"
PINS = ("VIN", "VREF", "VOUT", "VSS")
CELL = "ldo"
PREFIX = "ld_"

TIMES: dict[str, float] = {}


_magic = common.magic_runner(LAYOUT, TIMES)     # Magic in batch on blocks/ldo/layout/<script>


# ------------------------------------------------------------------ netlists
def lvs_netlist() -> Path:
    """The LDO as xschem netlists it for LVS (hierarchical, top subckt ldo)."""
    from .netlist import xschem_netlist

    return xschem_netlist("ldo", lvs=True)


def _leaf(name: str) -> str:
    return re.sub(r"\[(\d+)\]", r"_\1", name.rsplit(".", 1)[-1])


def generator_netlist(out: Path | None = None) -> Path:
    """The LVS netlist flattened for the generator (ldo.tcl): one line per kit device,
    named by its leaf instance without the X (xdiv.xr1[3] -> R1_3), nets by their
    top-level name (pins upper case) or their leaf name inside the sub-block
    (xhold.rw[2] -> rw_2).  Every device is kept: the schematic's dummies are drawn."""
    from .flat import flatten

    text = lvs_netlist().read_text()
    pins = {p.lower(): p for p in PINS}
    models = {m.lower(): m for m in re.findall(r"sky130_fd_pr__\w+", text)}
    leaf_of: dict[str, str] = {}

    def net(n: str) -> str:
        if n in pins:
            return pins[n]
        leaf = _leaf(n)
        if leaf_of.setdefault(leaf, n) != n:
            raise LayoutError(f"nets {leaf_of[leaf]} and {n} both map to {leaf}")
        return leaf

    lines, seen = [], set()
    for i in flatten(text, CELL):
        name = _leaf(i.name).upper()
        name = name[1:] if name.startswith("X") else name
        if name in seen:
            raise LayoutError(f"two devices named {name} in the flattened netlist")
        seen.add(name)
        params = " ".join(f"{k}={v}" for k, v in i.params.items() if k.lower() in ("w", "l", "m"))
        lines.append(f"{name} {' '.join(net(n) for n in i.nodes)} {models.get(i.model, i.model)} {params}")
    out = out or OUT / "ldo_generator.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("* ldo, flattened for blocks/ldo/layout/ldo.tcl (impar.ldo_layout)\n" + "\n".join(lines) + "\n")
    return out


# ------------------------------------------------------------------ build
def _stable_timestamps(mag: Path = MAG) -> None:
    """One timestamp for every generated cell and every use of one, so that an
    unchanged layout regenerates byte-identical files."""
    common.stable_timestamps(mag, PREFIX)


def build() -> Path:
    """Regenerate blocks/ldo/layout/mag/*.mag from the Tcl sources and the
    schematic; write build/ldo_layout/ldo.gds."""
    net = generator_netlist()
    MAG.mkdir(parents=True, exist_ok=True)
    for f in MAG.glob("*.mag"):
        f.unlink()
    OUT.mkdir(parents=True, exist_ok=True)
    p, _ = _magic("ldo.tcl", MAG, {"LD_NETLIST": str(net), "LD_GEOM": str(OUT / "ldo_geom.tcl")},
                  what="generate")
    log = MAG / "ldo.log"
    if "LD_SAVED" not in p.stdout or not (MAG / "ldo.mag").is_file():
        shutil.move(str(log), OUT / "generate.log")
        raise LayoutError(f"layout generation failed: {_tail_error(p)} (see {OUT}/generate.log)")
    shutil.move(str(log), OUT / "generate.log")
    _stable_timestamps()
    gds()
    return MAG / "ldo.mag"


def gds(mag_dir: Path = MAG, out: Path = OUT / "ldo.gds") -> Path:
    p, _ = _magic("gds.tcl", OUT / "gds", {"LD_GDS": str(out), "LD_MAG": str(mag_dir)}, what="gds")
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
    return drc_details(mag_dir, tag)["count"]


# ------------------------------------------------------------------ LVS
def lvs_extract(mag_dir: Path = MAG, tag: str = "clean", caps: bool = False) -> Path:
    """The flat layout netlist (devices only; with `caps` also its capacitance, no resistance)."""
    work = OUT / ("caps" if caps else "lvs") / tag
    out = work / "ldo_lay.spice"
    if out.exists():
        out.unlink()
    p, _ = _magic("extract_lvs.tcl", work, {"LD_MAG": str(mag_dir), "LD_OUT": str(out), "LD_CAPS": "1" if caps else "0"},
                  what=f"{'caps' if caps else 'lvs'}_extract_{tag}")
    if not out.is_file():
        raise LayoutError(f"LVS extraction failed: {_tail_error(p)} (see {work})")
    return out


def parse_lvs(text: str, lay: str, cell: str = CELL, pins: tuple = PINS) -> list[str]:
    """Problems in a netgen report (empty = pass) of the layout netlist `lay` of `cell`
    (pins `pins`).  netgen exits 0 on a mismatch: only 'Circuits match uniquely.'
    without property errors passes."""
    return common.parse_lvs(text, lay, cell, pins, pin_order=False)


def lvs(mag_dir: Path = MAG, tag: str = "clean") -> tuple[bool, Path]:
    """netgen LVS of the layout against the xschem LVS netlist; (ok, report path)."""
    if shutil.which("netgen") is None:
        raise LayoutError("netgen is not on PATH")
    lay = lvs_extract(mag_dir, tag)
    # the schematic as xschem netlists it, nothing appended
    return common.netgen_lvs(lay, lvs_netlist(), CELL, parse_lvs, TIMES, tag)


# ------------------------------------------------------------------ RC extraction
# Nets extresist leaves lumped (their capacitance is extracted, their resistance not):
#  VSS   the substrate and tap mesh (thousands of resistors, as in the bandgap);
#  VIN, VOUT, x  the pass device's own nets: the benches need its 12 fingers as one
#        device on one drain, source and gate (the loop probe breaks its drain,
#        impar.ldo.pass_device) and the output capacitor on VOUT itself (cout_pf).
#        Their wiring resistance is measured apart, from a second extraction that
#        splits them (path_ir(): the IR drop of the 5-mA path), and reported;
#  fb    the loop probe breaks the loop at the error amplifier's gates on net fb
#        (impar.ldo.probe_netlist); fb carries no DC current but the divider's
#        (10 uA through tens of ohms: below a microvolt).
LUMPED = ("VSS", "VIN", "VOUT", "x", "fb")


def merge_pass_fingers(text: str, vin: str = "VIN", vout: str = "VOUT", gate: str = "x") -> tuple[str, int]:
    """The pass device's fingers (pfet from VIN to VOUT, gate x, body VIN; the nets'
    names in the netlist given) written as one instance with m = their count, drain
    VOUT and source VIN (the kit MOSFET is symmetric; Magic names drain and source of
    each finger at random)."""
    out, fingers, first = [], [], None
    pat = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__pfet_g5v0d10v5) (.*)$")
    for line in text.splitlines():
        m = pat.match(line)
        if m and {m.group(2), m.group(4)} == {vin, vout} and m.group(3) == gate and m.group(5) == vin:
            fingers.append(m)
            if first is None:
                first = len(out)
                out.append("")
            continue
        out.append(line)
    if not fingers:
        raise LayoutError("no pass-device finger (pfet VIN-VOUT, gate x) in the extracted netlist")
    params = {m.group(7) for m in fingers}
    if len(params) != 1:
        raise LayoutError(f"pass-device fingers differ: {sorted(params)}")
    out[first] = f"XMP_rc {vout} {gate} {vin} {vin} sky130_fd_pr__pfet_g5v0d10v5 {params.pop()} m={len(fingers)}"
    return "\n".join(out) + "\n", len(fingers)


_UNIT = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


def fix_extresist_caps(text: str, res_ext: str, ext: str, ground: str = "VSS",
                       clip_negative: bool = False) -> tuple[str, dict]:
    """Undo extresist's double count of capacitance.

    Measured here (Magic 8.3): for every net it splits, extresist gives each sub-node
    ('rnode' of the .res.ext file) a share of the net's *whole* capacitance, coupling
    included, and ext2spice writes those shares as capacitors to ground while it also
    writes the net's coupling capacitors (and, on a labelled net, its ground
    capacitor): the net carries its capacitance twice (a net of 662 fF in the plain
    extraction read 1279 fF).  Here every sub-node's capacitor to ground is rescaled
    so that together they hold the net's ground capacitance of the plain extraction
    (the `node` line of the .ext file), distributed as extresist distributed it; the
    coupling capacitors stay as written.  Returns the text and {net: (before, after)}
    of the capacitance to ground in fF.

    extresist can give a sub-node a negative share (seen on the bandgap: e1.n20, e3.n21,
    which sub-node varies from run to run); rescaled it stays negative, and dropping it
    afterwards (impar.layout.drop_negative_caps) leaves its net that much too high.  With
    `clip_negative` such a share counts as zero and the net's other sub-nodes take its
    ground capacitance (the bandgap's flow; the LDO's keeps the default)."""
    gnd: dict[str, float] = {}
    for m in re.finditer(r'^node "([^"]+)" \S+ ([\d.eE+-]+)', ext, re.M):
        gnd[m.group(1).rstrip("#")] = float(m.group(2)) * 1e-18
    # Names the .ext file declares equal (`equiv A B`) are written by ext2spice under
    # the one that has the node line: an rnode named by another of them (in the top
    # macro: the emitters Q2_0 .. Q2_6 of the bandgap's PNP array, equal to Q2_7) is
    # that node, and its share of capacitance is that node's.
    canon: dict[str, str] = {}
    for a, b in re.findall(r'^equiv "([^"]+)" "([^"]+)"', ext, re.M):
        ra, rb = canon.get(a, a), canon.get(b, b)
        root = ra if ra in gnd else rb
        for k, v in list(canon.items()) + [(a, ra), (b, rb)]:
            if v in (ra, rb):
                canon[k] = root
    rn: dict[str, float] = {}
    nets: dict[str, list[str]] = {}
    for m in re.finditer(r'^rnode "([^"]+)" \S+ ([\d.eE+-]+)', res_ext, re.M):
        # a sub-node is its net's name with extresist's suffix .nK / .tK (a flat net name
        # may hold dots of its own: xbg.bg_pnp_0/Q1_0.Emitter in the top macro)
        # (xbg.n1 of the top macro -- the bandgap amplifier's net n1 -- is a net, not a
        # sub-node of a net xbg: a name the .ext file declares is kept whole)
        full = m.group(1)
        base = full if full in gnd or full in canon else re.sub(r"\.[nt]\d+$", "", full)
        net = canon.get(base, base)
        name = net + m.group(1)[len(base):]
        if name not in rn:
            nets.setdefault(net, []).append(name)
        rn[name] = rn.get(name, 0.0) + float(m.group(2)) * 1e-18
    pat = re.compile(r"^(C\S+) (\S+) (\S+) ([\d.eE+-]+)([afpnu]?)\s*$")
    lines = text.splitlines()
    at: dict[str, list[tuple[int, float]]] = {}
    for k, line in enumerate(lines):
        m = pat.match(line)
        if not m:
            continue
        a, b = m.group(2), m.group(3)
        node = a if b == ground else b if a == ground else None
        if node in rn:
            at.setdefault(node, []).append((k, float(m.group(4)) * _UNIT[m.group(5)]))
    report = {}
    for net, subs in nets.items():
        share = {s: max(rn[s], 0.0) if clip_negative else rn[s] for s in subs}
        total = sum(share.values())
        if total <= 0:
            continue
        if net not in gnd:
            raise LayoutError(f"extresist caps: net {net} has no node line in the .ext file")
        g = gnd[net]
        before = sum(v for s in subs for _, v in at.get(s, []))
        for s in subs:
            rows = at.get(s, [])
            if len(rows) > 1:
                raise LayoutError(f"extresist caps: {s} has {len(rows)} capacitors to {ground}")
            for k, v in rows:
                m = pat.match(lines[k])
                lines[k] = f"{m.group(1)} {m.group(2)} {m.group(3)} {share[s] * g / total * 1e15:.6g}f"
        report[net] = (before * 1e15, g * 1e15)
    return "\n".join(lines) + "\n", report


def extract(mag_dir: Path = MAG, out: Path = RC_SPICE, lumped=LUMPED, tag: str = "rc") -> Path:
    """R+C extraction (own Magic process) -> spice file defining
    `.subckt ldo VIN VREF VOUT VSS`, includable by the benches."""
    work = OUT / tag
    if work.exists():
        shutil.rmtree(work)
    raw = work / "ldo_rc_raw.spice"
    p, _ = _magic("extract_rc.tcl", work, {"LD_MAG": str(mag_dir), "LD_OUT": str(raw),
                                           "LD_LUMPED": " ".join(lumped)}, what=f"{tag}_extract")
    if not raw.is_file():
        raise LayoutError(f"RC extraction failed: {_tail_error(p)} (see {work})")
    text = re.sub(r"^\.end\s*$", "", raw.read_text(), flags=re.M)
    text, fixed = fix_extresist_caps(text, (work / "ldo.res.ext").read_text(), (work / "ldo.ext").read_text())
    (work / "extresist_caps.json").write_text(json.dumps(fixed, indent=1))
    text, dropped = drop_negative_caps(text)
    TIMES[f"{tag}_negative_caps"] = len(dropped)
    if {"x", "VIN", "VOUT"} <= set(lumped):
        text, n = merge_pass_fingers(text)
        TIMES[f"{tag}_pass_fingers"] = n
    head = re.search(rf"^\.subckt {CELL} (.*)$", text, re.M)
    if not head or tuple(head.group(1).split()) != PINS:
        raise LayoutError(f"{raw}: no '.subckt ldo {' '.join(PINS)}' line")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# ------------------------------------------------------------------ ring check
def ringcheck(mag_dir: Path = MAG, tag: str = "clean") -> list[str]:
    """Closed guard rings, devices inside them, end dummies in place -> problems."""
    work = OUT / "ring" / tag
    p, _ = _magic("ringcheck.tcl", work, {"LD_MAG": str(mag_dir)}, what=f"ring_{tag}")
    return common.ring_problems(p, "LD")


# ------------------------------------------------------------------ faults
# planted fault -> the checks that must each catch it
FAULTS = {
    "pass_finger_open": "lvs",        # one pass finger's drain vias removed (its drain floats)
    "div_unit_short": "lvs vout",     # metal1 across one upper divider unit: VOUT = VREF (1 + (n1 - 1)/n2)
    "mim_quarter": "lvs cout",        # 14 of the 56 CO units deleted
    "well_spacing": "drc",            # hold-off n-well 1 um from the amplifier's
    "no_guard_ring": "ring",          # guard ring of the bias n block removed
}


def make_fault(name: str) -> Path:
    """A copy of the generated cells under build/ldo_layout/faults/<name>/ with the fault planted."""
    return common.plant_fault(_magic, "LD", name, FAULTS, MAG, OUT, CELL, "ldo-layout")


def check_fault(name: str) -> dict:
    """Plant `name` and run every check that must catch it:
    {'caught': all caught, 'by': {check: caught}, 'detail': [...]}."""
    d = make_fault(name)
    by, detail, out = {}, [], {}
    for kind in FAULTS[name].split():
        if kind == "drc":
            r = drc_details(d, tag=name)
            by[kind] = r["count"] > 0
            detail.append("drc: " + (", ".join(f"{k} ({v})" for k, v in r["rules"].items()) or "0 errors"))
        elif kind == "ring":
            probs = ringcheck(d, tag=name)
            by[kind] = bool(probs)
            detail += [f"ring: {p}" for p in probs] or ["ring: no problem"]
        elif kind == "lvs":
            ok, rep = lvs(d, tag=name)
            probs = [p for p in (rep.parent / "lvs_problems.txt").read_text().split("\n") if p]
            by[kind] = not ok
            detail += [f"lvs: {p}" for p in probs] or ["lvs: match"]
        elif kind == "cout":
            from . import spec
            from .ldo import cout_pf

            lay = OUT / "lvs" / name / "ldo_lay.spice"
            if not lay.is_file():
                lvs_extract(d, name)
            c = cout_pf(lay)
            row = {r.key: r for r in spec.load("ldo")}["cout_pf"]
            by[kind] = not (row.active_min is None or c >= row.active_min)
            detail.append(f"cout_pf: {c:.1f} pF from the layout netlist (row: >= {row.active_min:g} pF)")
        elif kind == "vout":
            # the faulted layout's devices (LVS netlist) powered up with the bandgap at
            # tt 27 C, 3.3 V: VOUT at 0 mA against the vout_v row
            from . import ldo, spec

            lay = OUT / "lvs" / name / "ldo_lay.spice"
            if not lay.is_file():
                lvs_extract(d, name)
            c = ldo.characterise([("tt", 27)], dut=lay, tag=f"ldo_fault_{name}", benches=("power",),
                                 vins=(ldo.VIN_NOM,), progress=False)[0]
            v = c.vout(ldo.VIN_NOM, 0.0)
            row = {r.key: r for r in spec.load("ldo")}["vout_v"]
            by[kind] = not (row.active_min <= v <= row.active_max)
            detail.append(f"vout_v: {v:.4f} V at tt 27 C 3.3 V 0 mA (row: {row.active_min:g} .. {row.active_max:g} V)")
            out["vout"] = v
            if name == "div_unit_short":
                # hand: one of the schematic's n1 upper units shorted, VOUT = VREF (1 + (n1 - 1) / n2)
                # with the VREF the bandgap gave in the same run
                from .ldo_hand import sizes

                sz = sizes()
                vref = c.nodes[(ldo.VIN_NOM, 0.0)]["vref"]
                out["vout_hand"] = vref * (1 + (sz["n_r1"] - 1) / sz["n_r2"])
                detail.append(f"hand: VREF {vref:.4f} V x (1 + {sz['n_r1'] - 1}/{sz['n_r2']}) = {out['vout_hand']:.4f} V "
                              f"(the intact string: x (1 + {sz['n_r1']}/{sz['n_r2']}) = "
                              f"{vref * (1 + sz['n_r1'] / sz['n_r2']):.4f} V)")
        else:
            raise LayoutError(f"unknown check {kind}")
    return {"caught": all(by.values()), "by": by, "detail": detail, **out}


# ------------------------------------------------------------------ post-layout characterisation
MC_SEEDS = range(1, 13)      # as tests/test_ldo.py


def characterise(dut, tag: str, conditions=None, mc=MC_SEEDS, progress: bool = False):
    """The LDO's benches (impar.ldo.characterise: power-up, load steps, loop gain at
    both breaks, PSRR, supply ramps, start-up) at the CI conditions and every supply,
    plus the capacitance row from the netlist and the fixed-seed Monte Carlo.
    Returns (figures, conditions)."""
    from . import ldo

    conds = ldo.characterise(conditions or ldo.CI_CONDITIONS, dut=dut, tag=tag, progress=progress)
    figs = ldo.condition_figures(conds)
    figs["cout_pf"] = [("netlist", ldo.cout_pf(ldo.ldo_path(dut)))]
    if mc:
        tt = next(c for c in conds if (c.corner, c.temp) == ("tt", 27))
        data = ldo.monte_carlo(mc, tt.nodes[(ldo.VIN_NOM, 0.0)], dut=dut, tag=tag + "_mc", progress=progress)
        figs.update(ldo.mc_figures(data))
    return figs, conds


def post_layout(rc: Path = RC_SPICE, mc=MC_SEEDS, progress: bool = False):
    """Every row of spec/ldo.csv on the RC-extracted netlist: (verdicts, figures, conditions)."""
    from . import spec

    t0 = time.time()
    figs, conds = characterise(rc, "ldo_post", mc=mc, progress=progress)
    TIMES["post_layout"] = time.time() - t0
    return spec.check(spec.load("ldo"), figs), figs, conds


# ------------------------------------------------------------------ the 5-mA path
# Current limits of the kit (libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef,
# DCCURRENTDENSITY AVERAGE, "Iavg_max at Tj = 90oC"): mA per um of width for a
# metal, mA per cut for a via.  No figure is given there for li1 or licon.
EM_LIMITS = {"metal1": 2.8, "metal2": 2.8, "metal3": 6.8, "metal4": 6.8, "metal5": 10.17,
             "mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}
EM_SOURCE = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef (DCCURRENTDENSITY AVERAGE, Tj = 90 C)"


def em_table(geom: Path = OUT / "ldo_geom.tcl") -> list[dict]:
    """Current density of each element of the 5-mA path (recorded by the generator)
    against the kit's limit: [{what, layer, size, current_ma, density, limit, ratio}]."""
    text = geom.read_text()
    m = re.search(r"^set em \{(.*)\}$", text, re.M)
    if not m:
        raise LayoutError(f"{geom}: no current-density record")
    items = re.findall(r"\{\{([^}]*)\} (\S+) (\S+) (\S+)\}", m.group(1))
    out = []
    for what, layer, size, cur in items:
        size, cur = float(size), float(cur)
        lim = EM_LIMITS.get(layer)
        if layer.startswith("via") or layer == "mcon":
            dens = cur / size                     # mA per cut
            unit = "mA/cut"
        else:
            dens = cur / size                     # mA per um of width
            unit = "mA/um"
        out.append({"what": what, "layer": layer, "size": size, "current_ma": cur, "density": dens,
                    "unit": unit, "limit": lim, "ratio": dens / lim if lim else None})
    return out


def path_ir(mag_dir: Path = MAG, current: float = 5e-3) -> dict:
    """IR drop of the 5-mA path from an extraction that splits VIN and VOUT into their
    wiring resistors: VIN pin to every finger's source and every finger's drain to the
    VOUT pin, each finger carrying 1/12 of `current` (ngspice operating point).
    Returns {'vin_mv', 'vout_mv', 'r_vin', 'r_vout', 'fingers'} (worst finger)."""
    from .ngspice import run

    split = OUT / "path" / "ldo_split.spice"
    extract(mag_dir, split, lumped=("VSS", "x", "fb"), tag="path")
    text = split.read_text()
    res, fingers = [], []
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].startswith("R") and len(w) >= 4 and all(n.split(".")[0] in ("VIN", "VOUT") for n in w[1:3]):
            res.append(f"{w[0]} {w[1]} {w[2]} {w[3]}")
        if w[0].startswith("X") and "pfet_g5v0d10v5" in line and "w=50" in line and w[2].split(".")[0] == "x":
            d, s = w[1], w[3]
            if d.split(".")[0] == "VIN":
                d, s = s, d
            if {d.split(".")[0], s.split(".")[0]} == {"VOUT", "VIN"}:
                fingers.append((d, s))
    if not fingers:
        raise LayoutError("path_ir: no pass fingers in the split extraction")
    i = current / len(fingers)
    lines = ["* 5-mA path: wiring resistors of VIN and VOUT (impar.ldo_layout.path_ir)", *res,
             "Vvin VIN 0 0", "Vvout VOUT 0 0"]
    for k, (d, s) in enumerate(fingers):
        lines.append(f"Is{k} {s} 0 {i:g}")       # current leaves the VIN net at each source
        lines.append(f"Id{k} 0 {d} {i:g}")       # and enters the VOUT net at each drain
    lines += [".control", "op"]
    for k, (d, s) in enumerate(fingers):
        lines += [f"let s{k} = v({s})", f"let d{k} = v({d})", f'echo "@r k={k} vs=$&s{k} vd=$&d{k}"']
    lines += [".endc", ".end"]
    r = run("\n".join(lines) + "\n", "ldo_path_ir", workdir=OUT / "path")
    recs = [x for x in r.records if "vs" in x]
    vin = max(-x["vs"] for x in recs)
    vout = max(x["vd"] for x in recs)
    return {"vin_mv": vin * 1e3, "vout_mv": vout * 1e3, "r_vin": vin / current, "r_vout": vout / current,
            "fingers": len(fingers)}


# ------------------------------------------------------------------ picture, sizes, report
def png(gds_path: Path = OUT / "ldo.gds", out: Path = PNG) -> Path:
    return common.render_png(LAYOUT / "render.py", gds_path, out, 1400, TIMES, box=False)


def size_um(mag: Path = MAG / "ldo.mag") -> tuple[float, float]:
    """Width and height of the top cell (its paint and its uses' boxes), um."""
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


def net_caps(path: Path = RC_SPICE, nets=("x", "s4", "s6", "fb", "VOUT")) -> dict[str, float]:
    """Total extracted capacitance (fF) on each net, its sub-nodes included (nets=None: all)."""
    unit = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "": 1e15}
    tot: dict[str, float] = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^C\S+ (\S+) (\S+) ([\d.eE+-]+)([afpn]?)\s*$", line)
        if m:
            v = float(m.group(3)) * unit[m.group(4)]
            for n in (m.group(1), m.group(2)):
                b = n.split(".")[0].rstrip("#")
                tot[b] = tot.get(b, 0.0) + v
    return dict(tot) if nets is None else {n: tot.get(n, 0.0) for n in nets}



def cap_mismatch(rc: Path, plain: Path, rel: float = 0.03, floor_ff: float = 2.0) -> dict:
    """Nets whose total capacitance (fF) in the RC netlist `rc` differs from the plain
    extraction `plain` (same Magic options, no extresist) by more than `rel` or
    `floor_ff`: {net: (plain, rc)}.  VSS is left out (it collects every net's share)."""
    a, b = net_caps(plain, None), net_caps(rc, None)
    return {n: (round(a.get(n, 0.0), 1), round(b.get(n, 0.0), 1)) for n in set(a) | set(b)
            if n != "VSS" and abs(a.get(n, 0.0) - b.get(n, 0.0)) > max(rel * a.get(n, 0.0), floor_ff)}


CELL_TEXT = {
    "ld_hold_p": "hold-off PMOS: MSW (4 fingers), MXU, MHP, MHF; n-tap ring",
    "ld_ea_p": "amplifier PMOS: MP3/MP4 current sources in two rows ABAB.. / BABA.. (common centroid); cascodes MPC3, MPC4 side by side (MPC4, drain x, at the port end); n-tap ring, rungs, tap columns",
    "ld_ea_n": "amplifier NMOS: cascodes MNC5, MNC6 (MNC6 at the port end); MN5/MN6 two rows ABAB.. / BABA..; input pair MA_DUM1 MA1 MA2 MA2 MA1 MA_DUM2 (common centroid with its dummies); tail MT; p-tap ring",
    "ld_div": "divider: the {n1} R1 units spread evenly among the {n2} R2 units in one row (interdigitated, chain order kept), R_DUM1 / R_DUM2 at the row ends; p-tap ring",
    "ld_bias_p": "bias PMOS MB1, MB2, MB4, MB7; n-tap ring",
    "ld_bias_n": "bias NMOS MB0, MB3, MB6, MB5, start-up MSR, MSS; p-tap ring",
    "ld_hold_n": "hold-off inverter NMOS MHN; p-tap ring",
    "ld_bias_r": "soft-start RS2, RS1 and bias resistor RB (res_xhigh_po_0p35); p-tap ring",
    "ld_hold_r": "hold-off resistor RSW[7:0] (res_xhigh_po_0p35), one chain; p-tap ring",
    "ld_ccomp": "compensation MIMs: CM (x), CCP (s4, 2 columns), CCN (s6, 3 columns) on one VOUT bottom sheet; top plates contacted along a 10 % strip",
    "ld_pass": "pass device MP (12 fingers) between MP_DUM1 / MP_DUM2 in an n-tap ring with tap columns; metal1+metal2 stripe straps, four metal3 bands, VIN and VOUT spines (metal3+metal4); output capacitor CO (7 x 8 units) with CSN (7 x 12 units) stacked over it; RSN",
    "ld_cs": "soft-start capacitor CS (3 MIM units)",
}


def _worst_label(v) -> str:
    if v.margin is None:
        return "-"
    lab = min(((v.row.margin(val), l) for l, val in v.values), key=lambda x: x[0])[1]
    return lab


def report(faults: bool = True, sim: bool = True) -> Path:
    """Run the whole LDO layout sign-off and write docs/ldo-layout-report.md."""
    from . import spec

    TIMES.clear()
    t0 = time.time()
    build()
    d = drc_details()
    ok, rep = lvs()
    lvs_probs = (rep.parent / "lvs_problems.txt").read_text().strip()
    ring = ringcheck()
    rc = extract()
    st = rc_stats(rc)
    caps = net_caps(rc)
    ir = path_ir()
    em = em_table()
    fres = {n: check_fault(n) for n in FAULTS} if faults else {}
    pre = post = None
    fault_drop = None
    if sim:
        t1 = time.time()
        sfigs, _ = characterise("sch", "ldo_layout_sch")
        TIMES["sch_benches"] = time.time() - t1
        pre = spec.check(spec.load("ldo"), sfigs)
        post, pfigs, _ = post_layout(rc)
        # the disconnected finger's dropout (11 of 12 fingers), on its own extraction
        if faults:
            from . import ldo
            fx = OUT / "faults_rc" / "pass_finger_open.spice"
            extract(OUT / "faults" / "pass_finger_open", fx, tag="rc_fault")
            t1 = time.time()
            fc = ldo.characterise([("ss", 125)], dut=fx, tag="ldo_layout_fault", benches=("power", "dc"),
                                  vins=(2.5, 3.3, 5.5), dc_loads=(5e-3,), progress=False)
            TIMES["fault_dropout"] = time.time() - t1
            fault_drop = fc[0].dropout_mv(5.0)
    try:
        png()
        pic = True
    except LayoutError:
        pic = False
    total = time.time() - t0
    lay = (OUT / "lvs" / "clean" / "ldo_lay.spice").read_text()
    ndev = sum(1 for l in lay.splitlines() if l.startswith("X"))
    merged = re.findall(r"^Number of devices: *(\d+).*\|Number of devices: *(\d+)", rep.read_text(), re.M)
    L = ["# LDO layout report", "",
         "Generated by `make ldo-layout-report` (src/impar/ldo_layout.py) from measured numbers; do not edit by hand.", "",
         "## What is drawn", "",
         "Cell `ldo` (blocks/ldo/layout/mag/), drawn by blocks/ldo/layout/ldo.tcl (with ldolib.tcl, ldoblocks.tcl) "
         "from the kit's device generators only (`magic::gencell sky130::...`) and the generator's own rings, "
         "stubs, tracks, buses and spines.  Sizes come from the xschem LVS netlist (impar.ldo_layout.generator_netlist); "
         "every device drawn, dummies included, is a device of the schematic.", "",
         "| cell | content | instances |", "|---|---|---|"]
    from .ldo_hand import sizes

    sz = sizes()
    for cell, text in CELL_TEXT.items():
        text = text.format(n1=sz["n_r1"], n2=sz["n_r2"])
        n = len(re.findall(r"^use ", (MAG / f"{cell}.mag").read_text(), re.M))
        L.append(f"| `{cell}` | {text} | {n} |")
    w, h = size_um()
    L += ["", f"Size {w:.0f} x {h:.0f} um.  Pins: VIN and VOUT are labels on the pass block's metal4 spines (the "
          f"5-mA path never uses the bus), VREF and VSS on their metal3 trunks; every other trunk carries its net's "
          f"name.  Extracted for LVS: {ndev} devices.", "",
          "Output capacitor stack: CO (cap_mim_m3_1 30x30) has its top plate (VOUT) contacted along a 3-um strip on "
          "one edge only (the generator's `ccov`), so that the metal4 above the rest of it can be CSN's bottom plate "
          "(VSS); CSN (cap_mim_m3_2 30x30) sits 4.5 um west of CO in each cell (capm2 1.34 um from the VOUT strip, "
          "cap2m.11) and its plates join the previous column's CO bottom contact.  CSN's 28 units beyond CO's 56 "
          "are the four lowest rows.", "",
          "## Sign-off", "", "| check | result | time |", "|---|---|---|",
          f"| DRC, drc(full), flattened, `drc listall why` | {d['count']} errors | {d['seconds']:.1f} s |"]
    lvs_t = TIMES.get("lvs_extract_clean", 0) + TIMES.get("lvs_netgen_clean", 0)
    L.append(f"| LVS, netgen + sky130A_setup.tcl vs the xschem LVS netlist as netlisted | "
             f"{'Circuits match uniquely, no property errors, pins VIN VREF VOUT VSS match' if ok else 'FAIL: ' + lvs_probs} | {lvs_t:.1f} s |")
    L.append(f"| Ring and dummy check | {'every guard ring closed, devices inside, end dummies in place' if not ring else '; '.join(ring)} | {TIMES.get('ring_clean', 0):.1f} s |")
    L.append(f"| RC extraction -> build/layout/ldo_rc.spice | {st['X']} devices, {st['R']} R, {st['C']} C | {TIMES.get('rc_extract', 0):.1f} s |")
    L.append(f"| Layout generation | {len(list(MAG.glob('*.mag')))} cells | {TIMES.get('generate', 0):.1f} s |")
    if merged:
        L.append("")
        L.append(f"netgen, after merging parallel and series devices: {merged[-1][0]} vs {merged[-1][1]} devices.")
    L += ["", "## The 5-mA path (VIN -> pass device -> VOUT)", "",
          f"Limits: {EM_SOURCE}.  These are the kit's figures at 90 C; the LDO is specified to 125 C, where "
          "electromigration lifetime is shorter, so every element is held well below them.  Density = the element's "
          "whole current over its width (a metal) or over its number of cuts (a via), i.e. as if all of it left at one end.", "",
          "| element | layer | width (um) or cuts | current (mA) | density | kit limit | used |", "|---|---|---|---|---|---|---|"]
    for e in em:
        lim = f"{e['limit']:g} {e['unit']}" if e["limit"] else "-"
        used = f"{e['ratio'] * 100:.1f} %" if e["ratio"] is not None else "-"
        size = f"{e['size']:g}"
        L.append(f"| {e['what']} | {e['layer']} | {size} | {e['current_ma']:.3g} | {e['density']:.3g} {e['unit']} | {lim} | {used} |")
    L += ["", f"IR drop of the wiring at 5 mA (extraction that splits VIN and VOUT into their resistors, "
          f"{ir['fingers']} fingers at 1/{ir['fingers']} each, worst finger): VIN pin to source {ir['vin_mv']:.2f} mV "
          f"({ir['r_vin'] * 1e3:.0f} mOhm), drain to VOUT pin {ir['vout_mv']:.2f} mV ({ir['r_vout'] * 1e3:.0f} mOhm).  "
          "The benches' netlist keeps VIN and VOUT lumped (see notes), so this drop adds to the dropout measured there."]
    if pre and post:
        L += ["", "## Post-layout characterisation", "",
              "impar.ldo.characterise (power-up, load steps with the converged time step, loop gain at both breaks, "
              "PSRR, supply ramps, start-up; the real bandgap schematic feeds VREF) at tt 27 C, ss 125 C, ff -40 C and "
              "VIN 2.5 / 3.3 / 5.5 V, on the schematic and on the RC-extracted netlist; the capacitance row from each "
              f"netlist; Monte Carlo with {len(MC_SEEDS)} fixed seeds (mc_mm) on each.", "",
              "| row | unit | active limit | schematic worst (condition) | post-layout worst (condition) | post-layout |",
              "|---|---|---|---|---|---|"]
        for a, b in zip(pre, post):
            fa = f"{a.worst:.4g} ({_worst_label(a)})" if a.worst is not None else "-"
            fb = f"{b.worst:.4g} ({_worst_label(b)})" if b.worst is not None else "-"
            L.append(f"| {a.row.key} | {a.row.unit} | {a.row.active} | {fa} | {fb} | **{b.status}** |")
        dro = next(v for v in post if v.row.key == "dropout_mv")
        L += ["", f"Dropout with the lumped path's IR drop added: {dro.worst + ir['vin_mv'] + ir['vout_mv']:.1f} mV "
              f"(limit {dro.row.active_max:g} mV)."]
        L += ["", "Parasitic capacitance of the extraction on the nodes the load step is most sensitive to "
              "(total per net, sub-nodes included): " + ", ".join(f"{n} {v:.0f} fF" for n, v in caps.items()) + "."]
        L.append("")
        L.append(f"Times: schematic benches {TIMES.get('sch_benches', 0):.0f} s, post-layout benches "
                 f"{TIMES.get('post_layout', 0):.0f} s.")
    if fres:
        L += ["", "## Planted faults (each on a copy under build/ldo_layout/faults/)", "",
              "| fault | must fail | caught | what the checks said |", "|---|---|---|---|"]
        for n, r in fres.items():
            L.append(f"| {n} | {FAULTS[n]} | {'yes' if r['caught'] else 'NO'} | {'; '.join(r['detail'][:4])} |")
        if fault_drop is not None:
            L += ["", f"pass_finger_open, post-layout: dropout at ss 125 C, 5 mA with 11 of 12 fingers = "
                  f"{fault_drop:.1f} mV: the dropout row (<= 300 mV) does not see one finger; LVS does."]
    L += ["", "## Notes", "",
          "- RC netlist: nets left lumped by extresist (their capacitance is extracted, their resistance not): VSS "
          "(substrate and tap mesh), VIN, VOUT, x and fb.  The benches need the pass device as one device on single "
          "VIN / VOUT / x nodes (impar.ldo.pass_device and the loop probe's drain break), the output capacitor on VOUT "
          "itself (cout_pf) and the amplifier's gates on fb (the probe's other break).  The 12 extracted fingers are "
          "written as one instance with m = 12 (merge_pass_fingers).  The resistance of VIN and VOUT is measured "
          "apart (IR drop above).",
          "- Magic's extresist counts capacitance twice: for every net it splits it writes the net's whole "
          "capacitance (coupling included) again as capacitors to ground on its sub-nodes, beside the coupling "
          "capacitors (measured: s4 662 fF in the plain extraction, 1279 fF after extresist; `ext2sim cthresh "
          "infinite` does not change it).  impar.ldo_layout.fix_extresist_caps scales the sub-node capacitors to "
          "the net's ground capacitance of the plain extraction; every net's total then agrees with the plain "
          "extraction within 3 %.  (The bandgap's flow, impar.layout.extract, does not correct it.)",
          "- Magic does not model the MiM top plate (capm) as a conductor between metal3 and metal4: a metal4 "
          "plate over a MiM contact is extracted as metal4-to-metal3 capacitance in parallel with the MiM device. "
          "The compensation MIMs therefore have their top plate contacted along a 10 % strip (ccov), which keeps that "
          "spurious capacitance small (s4 and s6 to VOUT: about 300 and 450 fF with full contacts).",
          "- The pass gate x: the load-step dip at ss 125 C moves about 0.06 mV per fF on x.  Its floor is the kit "
          "fingers themselves (the W50 finger's gate couples 1.8 fF to each contact stripe: 43 fF for 12 fingers; "
          "MPC4 and MNC6 about 20 and 18 fF); the floorplan puts every block on x at the top of its column, x on its "
          "own beside VIN in the bus, the cascodes MPC4 / MNC6 at the port ends of their rows, the pass dummies' "
          "gates tied locally.",
          "- Dummies: MP_DUM1/2, MA_DUM1/2, R_DUM1/2 are schematic devices; nothing is appended to the LVS reference.",
          "", f"Total time of this report: {total:.0f} s."]
    if pic:
        L += ["", "![LDO layout](img/ldo_layout.png)"]
    L.append("")
    REPORT.write_text("\n".join(L) + "\n")
    (OUT / "times.json").write_text(json.dumps(TIMES, indent=1))
    return REPORT


def main(argv: list[str] | None = None) -> int:
    """`python3 -c 'from impar.ldo_layout import main; main()' <step>` for the make targets."""

    def step_faults() -> int:
        bad = 0
        for n in FAULTS:
            r = check_fault(n)
            print(f"fault {n:17s} -> {FAULTS[n]:8s}: {'caught' if r['caught'] else 'NOT CAUGHT'} ({'; '.join(r['detail'][:2])})")
            bad += not r["caught"]
        return 1 if bad else 0

    def step_post() -> int:
        from . import spec
        if not RC_SPICE.is_file():
            extract()
        verdicts, _, _ = post_layout(progress=True)
        print(spec.table(verdicts, "ldo (RC-extracted layout), CI conditions"))
        return 0 if spec.passed(verdicts) else 1

    return common.main(sys.modules[__name__], argv, {"faults": step_faults, "post": step_post})
