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
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from .layout import LayoutError, drop_negative_caps, pdk_modified, rc_stats
from .ngspice import BUILD, ROOT, pdk_root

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
    work = OUT / "drc" / tag
    p, dt = _magic("drc.tcl", work, {"LD_MAG": str(mag_dir), "LD_CELL": cell}, what=f"drc_{tag}")
    m = re.search(r"^LD_DRC_COUNT (\d+)", p.stdout, re.M)
    if not m:
        raise LayoutError(f"DRC did not run: {_tail_error(p)} (see {work}/drc.log)")
    rules = {why: int(n) for n, why in re.findall(r"^LD_DRC_RULE (\d+) (.*)$", p.stdout, re.M)}
    at = re.findall(r"^LD_DRC_AT (.*)$", p.stdout, re.M)
    res = {"count": int(m.group(1)), "rules": rules, "at": at, "seconds": dt}
    (work / "drc.json").write_text(json.dumps(res, indent=1))
    return res


def drc(mag_dir: Path = MAG, tag: str = "clean") -> int:
    return drc_details(mag_dir, tag)["count"]


# ------------------------------------------------------------------ LVS
def lvs_extract(mag_dir: Path = MAG, tag: str = "clean") -> Path:
    work = OUT / "lvs" / tag
    out = work / "ldo_lay.spice"
    if out.exists():
        out.unlink()
    p, _ = _magic("extract_lvs.tcl", work, {"LD_MAG": str(mag_dir), "LD_OUT": str(out)}, what=f"lvs_extract_{tag}")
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
    if not head or sorted(head.group(1).split()) != sorted(PINS):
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


def merge_pass_fingers(text: str) -> tuple[str, int]:
    """The pass device's fingers (pfet from VIN to VOUT, gate x, body VIN) written as
    one instance with m = their count, drain VOUT and source VIN (the kit MOSFET is
    symmetric; Magic names drain and source of each finger at random)."""
    out, fingers, first = [], [], None
    pat = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__pfet_g5v0d10v5) (.*)$")
    for line in text.splitlines():
        m = pat.match(line)
        if m and {m.group(2), m.group(4)} == {"VIN", "VOUT"} and m.group(3) == "x" and m.group(5) == "VIN":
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
    out[first] = f"XMP_rc VOUT x VIN VIN sky130_fd_pr__pfet_g5v0d10v5 {params.pop()} m={len(fingers)}"
    return "\n".join(out) + "\n", len(fingers)


_UNIT = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


def fix_extresist_caps(text: str, res_ext: str, ext: str, ground: str = "VSS") -> tuple[str, dict]:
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
    of the capacitance to ground in fF."""
    rn: dict[str, float] = {}
    for m in re.finditer(r'^rnode "([^"]+)" \S+ ([\d.eE+-]+)', res_ext, re.M):
        rn[m.group(1)] = float(m.group(2)) * 1e-18
    gnd: dict[str, float] = {}
    for m in re.finditer(r'^node "([^"]+)" \S+ ([\d.eE+-]+)', ext, re.M):
        gnd[m.group(1).rstrip("#")] = float(m.group(2)) * 1e-18
    nets: dict[str, list[str]] = {}
    for n in rn:
        nets.setdefault(n.split(".")[0], []).append(n)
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
        total = sum(rn[s] for s in subs)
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
                lines[k] = f"{m.group(1)} {m.group(2)} {m.group(3)} {rn[s] * g / total * 1e15:.6g}f"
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
    if "x" in lumped:
        text, n = merge_pass_fingers(text)
        TIMES[f"{tag}_pass_fingers"] = n
    head = re.search(rf"^\.subckt {CELL} (.*)$", text, re.M)
    if not head or tuple(head.group(1).split()) != PINS:
        raise LayoutError(f"{raw}: no '.subckt ldo {' '.join(PINS)}' line")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
