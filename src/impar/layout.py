"""Layout of the bandgap: generation, DRC, LVS, RC extraction, ring check, faults.

Every step is a Magic (or netgen, KLayout) batch run of a script in
blocks/bandgap/layout/; this module runs them, parses what they print and
times them.  Entry points (call them from Python or `python3 -c`):

  build()            regenerate the .mag cells from the Tcl sources (and the GDS in build/)
  drc()              full-deck DRC (drc(full)) -> number of errors
  lvs()              netgen LVS against the xschem LVS netlist -> (ok, report path)
  extract()          R+C extraction -> build/layout/bandgap_rc.spice
  ringcheck()        guard rings closed and on their own nets, PNP dummy ring, resistor end dummies -> problems
  make_fault(name)   copy of the layout with one planted fault (FAULTS) -> its folder
  png()              docs/img/bandgap_layout.png
  report()           all of the above, timed, into docs/layout-report.md

Dummies.  The layout's dummy devices (a ring of PNPs, a resistor at each row
end, every terminal on VSS) are drawn in the schematic too (bandgap_core: QD[19:0],
RD[7:0]), so netgen compares the extraction with the xschem LVS netlist exactly as
xschem writes it, nothing appended: a missing dummy, or one wired to anything but
VSS, fails LVS.  Nothing is waived.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import layout_common as common
from .layout_common import LayoutError, tail_error as _tail_error
from .ngspice import BUILD, ROOT, pdk_root

CELL = "bandgap"
LAYOUT = ROOT / "blocks" / "bandgap" / "layout"
MAG = LAYOUT / "mag"
OUT = BUILD / "layout"
PNG = ROOT / "docs" / "img" / "bandgap_layout.png"
REPORT = ROOT / "docs" / "layout-report.md"
RC_SPICE = OUT / "bandgap_rc.spice"
PINS = ("VDD", "VSS", "VREF", "TRIM[2]", "TRIM[1]", "TRIM[0]")   # TRIM: issue 14
T_MAX_VREF = 0.2e-6     # largest time step of rc_vref's start-up transient (as the temperature bench)

# planted fault -> the check that must catch it
FAULTS = {
    "r1_short": "lvs",         # metal1 across every unit of R1 (PTAT resistor)
    "well_spacing": "drc",     # start-up n-well 1 um from the op-amp's (rule: 2 um)
    "no_guard_ring": "ring",   # guard ring of the start-up n block removed
    "missized": "lvs",         # one finger of M2 drawn 1 um wider (property error)
    "open_net": "lvs",         # trunk of e1 cut below the core mirror
    "dummy_pnp_removed": "lvs ring",   # one dummy of the PNP ring deleted: both must fail
    "pair_well_merged": "lvs ring",    # the pair's n-well (tail) merged with the VDD n-well above it
    "casc_well_merged": "lvs ring",    # M1C's n-well (on its source x1) merged with the core mirror's VDD n-well
}

TIMES: dict[str, float] = {}


_magic = common.magic_runner(LAYOUT, TIMES)     # Magic in batch on blocks/bandgap/layout/<script>


# ------------------------------------------------------------------ netlists
def lvs_netlist() -> Path:
    from .netlist import xschem_netlist

    return xschem_netlist("bandgap", lvs=True)


DUMMY = re.compile(r"^X(QD|RD|RTD)\[\d+\]$")     # the schematic's dummy arrays (bandgap_core, bandgap_trim)


def generator_netlist(out: Path | None = None) -> Path:
    """The hierarchical LVS netlist flattened for the layout generator (bandgap.tcl):
    one line per kit device, named by its leaf instance (XR1[3] -> XR1_3), nets by their
    top-level name or their leaf name inside the sub-block (xea.n1 -> n1, r1[2] -> r1_2).
    The dummies are left out: the generator draws its own (PNP ring, resistor row ends),
    and LVS compares them with the schematic's QD / RD arrays.

    The generator names every net of the layout by a label with this name (bandgap.tcl),
    so a name must stand for one net of the flat schematic: a leaf name that two nets
    share (xea.n1 and xstart.n1), or that a top-level net has, takes its instance path
    (xstart_n1), and the names are checked unique (case-insensitively, as netgen reads them)."""
    from .flat import flatten

    text = lvs_netlist().read_text()
    pins = {p.lower(): p for p in PINS}
    models = {m.lower(): m for m in re.findall(r"sky130_fd_pr__\w+", text)}    # flatten lower-cases
    insts = list(flatten(text, "bandgap"))
    flat = sorted({n for i in insts for n in i.nodes})

    def tcl(n: str) -> str:
        # brackets become _n (TRIM[2] -> TRIM_2, r1[2] -> r1_2): the generator is Tcl, where [ ] substitute
        return re.sub(r"\[(\d+)\]", r"_\1", n)

    leaves: dict[str, list[str]] = {}
    for n in flat:
        leaves.setdefault(tcl(n.rsplit(".", 1)[-1]).lower(), []).append(n)
    names: dict[str, str] = {}
    for n in flat:
        if "." not in n:                       # a top-level net (pins upper case)
            names[n] = tcl(pins.get(n, n))
        elif len(leaves[tcl(n.rsplit(".", 1)[-1]).lower()]) == 1:
            names[n] = tcl(n.rsplit(".", 1)[-1])
        else:
            names[n] = tcl(n.replace(".", "_"))
    owner: dict[str, str] = {}
    for n, name in names.items():
        if not re.fullmatch(r"[A-Za-z]\w*", name):
            raise LayoutError(f"net {n}: layout name {name!r} is not a plain word")
        if owner.setdefault(name.lower(), n) != n:
            raise LayoutError(f"nets {owner[name.lower()]} and {n} would both be named {name} in the layout")

    def net(n: str) -> str:
        return names[n]

    lines, seen = [], set()
    for i in insts:
        leaf = i.name.rsplit(".", 1)[-1].upper()
        if DUMMY.match(leaf):
            continue
        name = re.sub(r"\[(\d+)\]", r"_\1", leaf)
        if name in seen:
            raise LayoutError(f"two devices named {name} in the flattened netlist")
        seen.add(name)
        params = " ".join(f"{k}={v}" for k, v in i.params.items())
        lines.append(f"{name} {' '.join(net(n) for n in i.nodes)} {models.get(i.model, i.model)} {params}")
    out = out or OUT / "bandgap_generator.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("* bandgap, flattened for blocks/bandgap/layout/bandgap.tcl (impar.layout)\n"
                   + "\n".join(lines) + "\n")
    return out


# ------------------------------------------------------------------ build
def build() -> Path:
    """Regenerate blocks/bandgap/layout/mag/*.mag from the Tcl sources and
    the schematic's LVS netlist (flattened); write build/layout/bandgap.gds."""
    net = generator_netlist()
    MAG.mkdir(parents=True, exist_ok=True)
    for f in MAG.glob("*.mag"):          # `load X` would read a stale X.mag
        f.unlink()
    OUT.mkdir(parents=True, exist_ok=True)
    p, _ = _magic("bandgap.tcl", MAG, {"BG_NETLIST": str(net), "BG_GEOM": str(OUT / "bandgap_geom.tcl")},
                  what="generate")
    if "BG_SAVED" not in p.stdout or not (MAG / "bandgap.mag").is_file():
        raise LayoutError(f"layout generation failed: {_tail_error(p)} (see {MAG}/bandgap.log)")
    (MAG / "bandgap.log").rename(OUT / "generate.log")
    m = re.search(r"^BG_NAMED (\d+) nets", p.stdout, re.M)
    TIMES["named_nets"] = int(m.group(1)) if m else 0
    _stable_timestamps()
    gds()
    return MAG / "bandgap.mag"


def _stable_timestamps() -> None:
    """One timestamp for every generated cell and every use of one (the kit's PNP keeps
    its own), so that an unchanged layout regenerates byte-identical files."""
    common.stable_timestamps(MAG, "bg_")


def gds(mag_dir: Path = MAG, out: Path = OUT / "bandgap.gds") -> Path:
    work = OUT / "gds"
    p, _ = _magic("gds.tcl", work, {"BG_GDS": str(out), "BG_MAG": str(mag_dir)}, what="gds")
    if not out.is_file():
        raise LayoutError(f"GDS not written: {_tail_error(p)}")
    return out


# ------------------------------------------------------------------ DRC
DRC_TCL = ROOT / "blocks" / "common" / "drc.tcl"     # one DRC script for every block


def full_drc(paths, cell: str, work: Path, what: str = "") -> dict:
    """Full-deck DRC (drc(full)) of `cell` found in the folders `paths`, flattened, in its
    own Magic process: {'count', 'rules': {why: n}, 'at': [...], 'seconds'}."""
    p, dt = _magic(str(DRC_TCL), work, {"DRC_PATH": " ".join(str(d) for d in paths), "DRC_CELL": cell},
                   what=what)
    m = re.search(r"^DRC_COUNT (\d+)", p.stdout, re.M)
    if not m:
        raise LayoutError(f"DRC did not run: {_tail_error(p)} (see {work}/drc.log)")
    rules = {why: int(n) for n, why in re.findall(r"^DRC_RULE (\d+) (.*)$", p.stdout, re.M)}
    at = re.findall(r"^DRC_AT (.*)$", p.stdout, re.M)
    res = {"count": int(m.group(1)), "rules": rules, "at": at, "seconds": dt}
    (work / "drc.json").write_text(json.dumps(res, indent=1))
    return res


def drc_details(mag_dir: Path = MAG, tag: str = "clean") -> dict:
    """Full-deck DRC of the flattened layout: {'count', 'rules': {why: n}, 'at': [...], 'seconds'}."""
    return full_drc([mag_dir], "bandgap", OUT / "drc" / tag, what=f"drc_{tag}")


def drc(mag_dir: Path = MAG, tag: str = "clean") -> int:
    """Number of DRC errors (drc(full), counted from `drc listall why`)."""
    return drc_details(mag_dir, tag)["count"]


# ------------------------------------------------------------------ LVS
def schematic_dummies() -> int:
    """Dummy devices (QD[..], RD[..]) in the schematic's LVS netlist."""
    from .flat import flatten

    return sum(1 for i in flatten(lvs_netlist().read_text(), "bandgap")
               if DUMMY.match(i.name.rsplit(".", 1)[-1].upper()))


def lvs_extract(mag_dir: Path = MAG, tag: str = "clean", caps: bool = False) -> Path:
    """The flat layout netlist (devices only; with `caps` also its capacitance, no resistance:
    the plain extraction the RC netlist's capacitance is checked against)."""
    work = OUT / ("caps" if caps else "lvs") / tag
    out = work / "bandgap_lay.spice"
    if out.exists():
        out.unlink()
    p, _ = _magic("extract_lvs.tcl", work, {"BG_MAG": str(mag_dir), "BG_OUT": str(out), "BG_CAPS": "1" if caps else "0"},
                  what=f"{'caps' if caps else 'lvs'}_extract_{tag}")
    if not out.is_file():
        raise LayoutError(f"LVS extraction failed: {_tail_error(p)} (see {work})")
    return out


def parse_lvs(text: str, lay: str) -> list[str]:
    """Problems in a netgen report (empty = pass)."""
    return common.parse_lvs(text, lay, CELL, PINS)


def lvs(mag_dir: Path = MAG, tag: str = "clean") -> tuple[bool, Path]:
    """netgen LVS of the layout against the xschem LVS netlist; (ok, report path)."""
    if shutil.which("netgen") is None:
        raise LayoutError("netgen is not on PATH")
    lay = lvs_extract(mag_dir, tag)
    # the schematic as xschem netlists it, nothing appended
    return common.netgen_lvs(lay, lvs_netlist(), CELL, parse_lvs, TIMES, tag)


def extract(mag_dir: Path = MAG, out: Path = RC_SPICE) -> Path:
    """R+C extraction (own Magic process) -> spice file defining
    `.subckt bandgap VDD VSS VREF`, includable by the benches."""
    work = OUT / "rc"
    if work.exists():
        shutil.rmtree(work)
    raw = work / "bandgap_rc_raw.spice"
    p, _ = _magic("extract_rc.tcl", work, {"BG_MAG": str(mag_dir), "BG_OUT": str(raw)}, what="rc_extract")
    if not raw.is_file():
        raise LayoutError(f"RC extraction failed: {_tail_error(p)} (see {work})")
    text = re.sub(r"^\.end\s*$", "", raw.read_text(), flags=re.M)      # includable
    # extresist writes a split net's capacitance twice: scaled back to the plain extraction's
    # (the LDO's fix, impar.ldo_layout.fix_extresist_caps; tests/test_layout.py checks every net)
    from .ldo_layout import fix_extresist_caps

    # (a negative share of extresist's counts as zero: dropped afterwards, it would leave its net high)
    text, fixed = fix_extresist_caps(text, (work / "bandgap.res.ext").read_text(), (work / "bandgap.ext").read_text(),
                                     clip_negative=True)
    (work / "extresist_caps.json").write_text(json.dumps(fixed, indent=1))
    TIMES["rc_caps_rescaled_nets"] = len(fixed)
    text, dropped = drop_negative_caps(text)
    out.write_text(text)
    TIMES["rc_negative_caps"] = len(dropped)
    head = re.search(r"^\.subckt bandgap (.*)$", text, re.M)
    if not head or tuple(head.group(1).split()) != PINS:
        raise LayoutError(f"{out}: no '.subckt bandgap VDD VSS VREF' line")
    return out


def cap_check(rc: Path = RC_SPICE) -> dict:
    """Every net's total capacitance in the RC netlist against the plain extraction of the
    same layout (lvs_extract(caps=True)): {'nets', 'bad': {net: (plain, rc)}, 'worst': (net,
    plain, rc) by absolute difference, 'raw_bad': nets extresist's own output gets wrong}."""
    from .ldo_layout import cap_mismatch, net_caps

    plain = lvs_extract(tag="plain", caps=True)
    a, b = net_caps(plain, None), net_caps(rc, None)
    worst = max((n for n in a if n != "VSS"), key=lambda n: abs(a[n] - b.get(n, 0.0)))
    raw = OUT / "rc" / "bandgap_rc_raw.spice"
    return {"nets": len(a), "bad": cap_mismatch(rc, plain), "worst": (worst, a[worst], b.get(worst, 0.0)),
            "raw_bad": cap_mismatch(raw, plain) if raw.is_file() else {}}


def drop_negative_caps(text: str) -> tuple[str, list[str]]:
    """Remove capacitors of negative value from an extracted netlist.

    Magic's extresist, splitting a net into sub-nodes, can hand a sub-node more
    coupling than area capacitance: seen once here, -20 fF from a node of Q1's
    emitter to VSS.  Such an element is not physical, and with it ngspice
    stalls (time step collapses at 138 us of the 2.5 V start-up bench).  The
    dropped elements are listed in a comment at the top of the netlist."""
    keep, dropped = [], []
    for line in text.splitlines():
        m = re.match(r"^C\S+\s+\S+\s+\S+\s+(-[\d.eE+-]+)([afpnu]?)\s*$", line)
        if m:
            dropped.append(line)
            continue
        keep.append(line)
    if dropped:
        note = ["* impar.layout: dropped negative (non-physical) capacitances of extresist:"]
        note += ["*   " + d for d in dropped]
        keep = keep[:1] + note + keep[1:]
    return "\n".join(keep) + "\n", dropped


def rc_stats(path: Path = RC_SPICE) -> dict:
    lines = path.read_text().splitlines()
    return {k: sum(1 for l in lines if l[:1] == k) for k in "RCX"}


def rc_vref(path: Path = RC_SPICE, corner: str = "tt", vdd: float = 3.3, temp: float = 27) -> float:
    """VREF of a netlist after a 10-us supply ramp (transient, uic, read at 59 us)."""
    from .ngspice import run

    deck = f"""* bandgap post-layout start-up check
{{LIB:{corner}}}
.include {path}
.option rshunt=1e12
.option temp={temp}
VDD vdd 0 pwl(0 0 10u {vdd})
XDUT vdd 0 vref 0 0 0 bandgap
.control
tran 0.2u 60u 0 {T_MAX_VREF:g} uic
meas tran vr find v(vref) at=59u
echo "@r vref=$&vr"
.endc
.end
"""
    t0 = time.time()
    r = run(deck, f"layout_vref_{Path(path).stem}", workdir=OUT / "sim")
    TIMES[f"sim_{Path(path).stem}"] = time.time() - t0
    return r.one("vref")


def rc_startup(path: Path = RC_SPICE, corner: str = "tt", temp: float = 27, vdds: str = "2.5 5.5",
               timeout: float = 600) -> dict[float, float]:
    """The project's start-up bench (tests/cases/bandgap_start.spice, 10-us ramp,
    150 us) on a netlist: {vdd: VREF at the end}.  Raises if ngspice fails or
    runs past `timeout` (a stalled time step)."""
    from .bandgap import TMAX
    from .ngspice import fill, run

    work = OUT / "sim"
    tag = f"layout_start_{Path(path).stem}"
    deck = fill("bandgap_start.spice", corner=corner, dut=path, temp=temp, vdds=vdds, tag=tag,
                trise="10u", tstop="150u", tstep="0.1u", tmax=f"{TMAX['start']:g}")
    t0 = time.time()
    r = run(deck, tag, workdir=work, timeout=timeout)
    TIMES[f"start_{Path(path).stem}"] = time.time() - t0
    out = {}
    for v in vdds.split():
        d = r.wrdata(f"{tag}_start_{float(v):g}")
        out[float(v)] = float(d[-1, 1])
    return out


def generate_variant(netlist_text: str, folder: Path) -> Path:
    """Run the generator (bandgap.tcl) on a variant of the flattened generator netlist
    into `folder` (emptied first; never the committed cells); returns the folder.
    Raises LayoutError with the generator's first error line if it refuses."""
    if folder.resolve() == MAG.resolve():
        raise LayoutError("generate_variant: not into the committed cells' folder")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    net = folder / "generator.spice"
    net.write_text(netlist_text)
    p, _ = _magic("bandgap.tcl", folder, {"BG_NETLIST": str(net)})
    if "BG_SAVED" not in p.stdout:
        raise LayoutError(f"layout variant in {folder} failed: {_tail_error(p)}")
    return folder


def shorted_parasitics(path: Path = RC_SPICE, out: Path | None = None) -> Path:
    """A copy of an RC netlist with every parasitic resistor set to 1 mOhm (the
    devices are X lines, so every R line is wiring): what the wiring resistance does."""
    out = out or path.with_name(path.stem + "_rshort.spice")
    lines = []
    for line in path.read_text().splitlines():
        if re.match(r"^R\S+\s+\S+\s+\S+\s+\S+", line):
            w = line.split()
            line = " ".join(w[:3] + ["1m"] + w[4:])
        lines.append(line)
    out.write_text("\n".join(lines) + "\n")
    return out


def resistor_lvs_sensitivity(cases=(("R1", 1.0), ("R1", 1.5), ("R2", 1.0))) -> list[dict]:
    """How much LVS sees of one resistor unit drawn too long: for each (string, dL), the
    layout is generated (into build/layout/sens/, never the committed cells) with the
    string's first unit dL um longer and compared with the schematic.  netgen merges a
    string's series units before it compares L (1 % tolerance), so a unit's error counts
    against the whole string.  [{'string', 'dl', 'unit_l', 'string_l', 'pct', 'caught'}]"""
    text = generator_netlist().read_text()
    out = []
    for string, dl in cases:
        units = re.findall(rf"^X{string}_\d+ .* L=(\S+)", text, re.M)
        if not units:
            raise LayoutError(f"no {string} units in the generator netlist")
        first = re.search(rf"^X{string}_0 .* L=(\S+)", text, re.M)
        l0 = float(first.group(1))
        tag = f"{string.lower()}_plus_{dl:g}".replace(".", "p")
        d = generate_variant(re.sub(rf"^(X{string}_0 .* L=)\S+", rf"\g<1>{l0 + dl:g}", text, flags=re.M),
                             OUT / "sens" / tag)
        ok, _ = lvs(d, tag=f"sens_{tag}")
        total = sum(float(u) for u in units)
        out.append({"string": string, "dl": dl, "unit_l": l0, "string_l": total,
                    "pct": 100 * dl / total, "caught": not ok})
    return out


# ------------------------------------------------------------------ ring check
def ringcheck(mag_dir: Path = MAG, tag: str = "clean") -> list[str]:
    """Closed guard rings, each tied to its own net (traced to its bus trunk), full PNP dummy ring, resistor end dummies -> problems."""
    work = OUT / "ring" / tag
    p, _ = _magic("ringcheck.tcl", work, {"BG_MAG": str(mag_dir)}, what=f"ring_{tag}")
    return common.ring_problems(p, "BG")


# ------------------------------------------------------------------ faults
def make_fault(name: str) -> Path:
    """A copy of the generated cells under build/layout/faults/<name>/ with the
    fault planted by fault.tcl; returns that folder."""
    return common.plant_fault(_magic, "BG", name, FAULTS, MAG, OUT, CELL, "layout")


def check_fault(name: str) -> dict:
    """Plant `name` and run the check that must catch it: {'caught', 'detail'}."""
    d = make_fault(name)
    kind = FAULTS[name]
    if " " in kind:                      # several checks, each must catch it
        parts = {}
        for k in kind.split():
            parts[k] = _check(d, name, k)
        return {"caught": all(r["caught"] for r in parts.values()),
                "detail": [f"{k}: {p}" for k, r in parts.items()
                           for p in (r["detail"] if isinstance(r["detail"], list) else [str(r["detail"])])],
                "by": {k: r["caught"] for k, r in parts.items()}}
    return _check(d, name, kind)


def _check(d: Path, name: str, kind: str) -> dict:
    return common.check_one(sys.modules[__name__], d, name, kind)


# ------------------------------------------------------------------ picture
def png(gds_path: Path = OUT / "bandgap.gds", out: Path = PNG) -> Path:
    return common.render_png(LAYOUT / "render.py", gds_path, out, 1200, TIMES)


def pdk_modified() -> list[str]:
    """Files under $PDK_ROOT/sky130A newer than 1971 (the kit ships with 1970 stamps)."""
    p = subprocess.run(["find", str(pdk_root() / "sky130A"), "-newermt", "1971-01-01", "-type", "f"],
                       capture_output=True, text=True)
    return [l for l in p.stdout.splitlines() if l]


# ------------------------------------------------------------------ report
def _size() -> tuple[float, float]:
    """Width and height (um) of the top cell: its paint and its uses' boxes."""
    text = (MAG / "bandgap.mag").read_text()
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


def device_summary() -> list[tuple[str, str]]:
    """Devices per sub-block from the generated cells."""
    out = []
    for cell in ("bg_core", "bg_casc", "bg_mirror_p", "bg_opamp_p", "bg_start_p", "bg_start_n", "bg_opamp_n",
                 "bg_trim_p", "bg_trim_n", "bg_res", "bg_tres", "bg_pnp", "bg_cap", "bg_capb"):
        text = (MAG / f"{cell}.mag").read_text()
        uses = re.findall(r"^use (\S+) +(\S+)", text, re.M)
        out.append((cell, str(len(uses))))
    return out


def bench_compare(conds=(("tt", 27),)) -> dict:
    """The project's bandgap benches on the schematic and on the RC netlist:
    {dut: (VREF at 3.3 V, min and max of VREF over temperature at 3.3 V, seconds)}."""
    from . import bandgap

    out = {}
    for dut in ("sch", "ext"):
        t0 = time.time()
        c = bandgap.characterise(list(conds), dut=dut, tag=f"layout_{dut}")[0]
        _, vr = c.temp_curves[3.3]
        out[dut] = (c.vref_at(3.3), float(min(vr)), float(max(vr)), time.time() - t0)
    return out


TRIM_ENDS = (-4, 0, 3)     # the trim at its default (000) and at both ends of its range (issue 14)


def trim_compare(conds=(("tt", 27), ("ss", 125), ("ff", -40))) -> dict:
    """VREF at the trim's default code and both ends, schematic against the RC netlist
    (3.3 V, the CI corners): {dut: {(corner, temp): [VREF per code of TRIM_ENDS]}}."""
    from . import trim

    out = {}
    for dut in ("sch", "ext"):
        sw = trim.code_sweep(dut, list(conds), tag=f"layout_trim_{dut}")
        out[dut] = {k: [float(v[trim.CODES.index(c)]) for c in TRIM_ENDS] for k, v in sw.items()}
    return out


def report(faults: bool = True, sim: bool = True, benches: bool = True) -> Path:
    """Run the whole layout sign-off and write docs/layout-report.md."""
    TIMES.clear()
    t0 = time.time()
    build()
    d = drc_details()
    ok, rep = lvs()
    lvs_probs = (rep.parent / "lvs_problems.txt").read_text().strip()
    rep_text = rep.read_text()
    merged = re.findall(r"^Number of devices: *(\d+).*\|Number of devices: *(\d+)", rep_text, re.M)
    rc = extract()
    st = rc_stats(rc)
    caps = cap_check(rc)
    ring = ringcheck()
    vref = rc_vref(rc) if sim else None
    start = rc_startup(rc) if sim else None
    bc = bench_compare() if sim and benches else None
    if sim:
        from .netlist import dut_file
        vref_sch = rc_vref(dut_file("bandgap", "sch"))
        vref_short = rc_vref(shorted_parasitics(rc))
    else:
        vref_sch = vref_short = None
    sens = resistor_lvs_sensitivity()
    tcmp = trim_compare() if sim and benches else None
    fres = {n: check_fault(n) for n in FAULTS} if faults else {}
    try:
        png()
        pic = True
    except LayoutError:
        pic = False
    total = time.time() - t0
    lay = (OUT / "lvs" / "clean" / "bandgap_lay.spice").read_text()
    ndev = sum(1 for l in lay.splitlines() if l.startswith("X"))
    ndum = schematic_dummies()
    L = []
    L.append("# Bandgap layout report")
    L.append("")
    L.append("Generated by `make layout-report` (src/impar/layout.py); do not edit by hand.")
    L.append("")
    L.append("## What is drawn")
    L.append("")
    L.append("Cell `bandgap` (blocks/bandgap/layout/mag/), drawn by blocks/bandgap/layout/bandgap.tcl "
             "from the kit's device generators (`magic::gencell sky130::...`) and the generator's own "
             "rings, stubs, tracks and bus.  Sizes come from the xschem LVS netlist.")
    L.append("")
    L.append("| cell | content | instances |")
    L.append("|---|---|---|")
    desc = {
        "bg_core": "core mirror legs M1/M2/M3, each two devices in series (Mx over MxS, the series node a bus trunk of its own): "
                   "each finger of Mx beside one of MxS, the legs' finger pairs in three rows ABC / BCA / CAB (a Latin "
                   "square: common centroid in x and y, for the legs and for all Mx and all MxS); n-tap ring with rungs and tap columns",
        "bg_casc": "the mirror legs' cascodes M1C, M2C, M3C side by side (same orientation), each in an n-well of its "
                   "own with its n-tap ring on its source (x1, x2, x3), the wells 2 um apart (nwell.8)",
        "bg_mirror_p": "mirror diode M0, tail source M4 and the cascode bias diode MB with MBS, its series partner (body VDD), side by side; n-tap ring on VDD",
        "bg_opamp_p": "input pair MP1/MP2: rows ABBAAB / BAABBA (common centroid), bodies on the tail: "
                      "an n-well of its own, its n-tap ring on `tail` (at least 2 um from every other n-well, nwell.8)",
        "bg_start_p": "start-up MS2A-C; n-tap ring",
        "bg_start_n": "start-up MS3, MS1 and the cascode bias sink MNB; p-tap ring",
        "bg_opamp_n": "loads MN1A/MN2A and MN1B/MN2B interdigitated ABBA; MCSA row; MCSB row; p-tap ring",
        "bg_res": "one R1 (PTAT) unit per row between the R2 units (interdigitated); Rc and Rx spread over the same "
                  "rows (each string split evenly, Rc | R2 R1 R2 | Rx, every other row mirrored: common centroid in x and y); "
                  "a dummy at each row end; units drawn by the kit's generator of the netlist's model (now "
                  "res_high_po_0p69); p-tap ring",
        "bg_pnp": "(left column, under bg_opamp_n) Q1 in the middle of the 8 Q2 (common centroid), Q3 beside; complete ring of dummies (emitter, base, collector tied to VSS); metal1 collector straps; p-tap ring",
        "bg_cap": "CC: MiM units; bottom plates one metal3 sheet (VSS), top plates strapped on metal4 (o1)",
        "bg_capb": "CB (cascode bias filter): one MiM unit, bottom plate VDD, top plate pgc; left column, bottom",
        "bg_trim_p": "trim inverters' PMOS (MPI0, MPI1); n-tap ring on VDD",
        "bg_trim_n": "trim switches MSW4/MSW2/MSW1 (one row), inverters' NMOS (MNI0, MNI1); p-tap ring",
        "bg_tres": "the 7 trim units in string order (RT6 at rcb ... RT0 at VSS), a dummy at each end; p-tap ring",
    }
    for cell, n in device_summary():
        L.append(f"| `{cell}` | {desc[cell]} | {n} |")
    w, h = _size()
    L.append("")
    L.append(f"Size about {w:.0f} x {h:.0f} um.  Pins {', '.join(PINS)} are labels on their metal3 trunks.  "
             f"Extracted: {ndev} devices, of which {ndum} dummies.")
    L.append("")
    L.append("## Sign-off")
    L.append("")
    L.append("| check | result | time |")
    L.append("|---|---|---|")
    L.append(f"| DRC, drc(full), flattened, `drc listall why` | {d['count']} errors | {d['seconds']:.1f} s |")
    lvs_t = TIMES.get('lvs_extract_clean', 0) + TIMES.get('lvs_netgen_clean', 0)
    L.append(f"| LVS, netgen + sky130A_setup.tcl vs xschem LVS netlist | "
             f"{'Circuits match uniquely, no property errors, pins match' if ok else 'FAIL: ' + lvs_probs} | {lvs_t:.1f} s |")
    L.append(f"| Ring and dummy check | {'all rings closed, each ring reaches the trunk of its own net alone (the pair ring: tail), dummy ring and end dummies present' if not ring else '; '.join(ring)} | {TIMES.get('ring_clean', 0):.1f} s |")
    L.append(f"| RC extraction -> build/layout/bandgap_rc.spice | {st['X']} devices, {st['R']} R, {st['C']} C | {TIMES.get('rc_extract', 0):.1f} s |")
    wn, wp, wr = caps["worst"]
    L.append(f"| Capacitance of every net, RC netlist against the plain extraction (3 % or 2 fF) | "
             f"{caps['nets'] - 1 - len(caps['bad'])} of {caps['nets'] - 1} nets within (VSS aside); worst {wn}: "
             f"{wr:.1f} against {wp:.1f} fF; extresist's own output: {len(caps['raw_bad'])} nets outside | "
             f"{TIMES.get('caps_extract_plain', 0):.1f} s |")
    if vref is not None:
        L.append(f"| Extracted netlist, tt 27 C 3.3 V, start-up transient | VREF = {vref:.4f} V"
                 + (f" (schematic {vref_sch:.4f} V)" if vref_sch else "") + f" | {TIMES.get('sim_bandgap_rc', 0):.1f} s |")
    if start:
        L.append(f"| Extracted netlist, project start-up bench (tt 27 C, 10-us ramp, 150 us) | "
                 + ", ".join(f"VREF {v:.4f} V at {k:g} V" for k, v in start.items())
                 + f" | {TIMES.get('start_bandgap_rc', 0):.1f} s |")
    L.append(f"| Layout generation (Tcl, gencells) | {len(list(MAG.glob('*.mag')))} cells | {TIMES.get('generate', 0):.1f} s |")
    if bc:
        L.append("")
        L.append("The project's bandgap benches (impar.bandgap.characterise, tt 27 C) through the DUT switch:")
        L.append("")
        L.append("| DUT | VREF at 3.3 V | VREF over -40..125 C at 3.3 V | time |")
        L.append("|---|---|---|---|")
        for dut, (v, lo, hi, t) in bc.items():
            L.append(f"| {dut} | {v:.4f} V | {lo:.4f} .. {hi:.4f} V ({(hi - lo) * 1e3:.1f} mV) | {t:.0f} s |")
    if merged:
        L.append("")
        L.append(f"netgen, after merging parallel/series devices: {merged[-1][0]} vs {merged[-1][1]} devices.")
    if fres:
        L.append("")
        L.append("## Planted faults (each on a copy under build/layout/faults/)")
        L.append("")
        L.append("| fault | must fail | caught | what the check said |")
        L.append("|---|---|---|---|")
        for n, r in fres.items():
            det = r["detail"]
            if isinstance(det, dict):
                det = ", ".join(f"{k} ({v})" for k, v in det["rules"].items())
            elif isinstance(det, list):
                det = "; ".join(det)
            L.append(f"| {n} | {FAULTS[n]} | {'yes' if r['caught'] else 'NO'} | {det} |")
    L.append("")
    if tcmp:
        L.append("## Trim at its default and at both ends (issue 14)")
        L.append("")
        L.append("VREF (mV) at 3.3 V with TRIM[2:0] at 100 (-4), 000 (default) and 011 (+3), schematic "
                 "against the RC-extracted layout (`trim_compare`).")
        L.append("")
        L.append("| corner | " + " | ".join(f"sch {c:+d} | ext {c:+d}" for c in TRIM_ENDS) + " |")
        L.append("|---|" + "---|---|" * len(TRIM_ENDS))
        for k in tcmp["sch"]:
            L.append(f"| {k[0]} {k[1]:g} C | " + " | ".join(
                f"{a * 1e3:.2f} | {b * 1e3:.2f}" for a, b in zip(tcmp["sch"][k], tcmp["ext"][k])) + " |")
        L.append("")
    L.append("## Notes")
    L.append("")
    from .netlist import device_params
    sw, rt = device_params("bandgap", "XMSW4"), device_params("bandgap", "XRT0")
    L.append(f"- Trim (issue 14): bandgap_trim's three switches (nfet_g5v0d10v5, {sw['m']:.0f} fingers of W {sw['w']:g} / "
             f"L {sw['l']:g}) and two inverters are MOS blocks bg_trim_n / bg_trim_p of the left column; its 7 units of "
             f"{rt['model'].replace('sky130_fd_pr__', '')} (L {rt['l']:g}) with a dummy at each end are the row bg_tres of the right column; the "
             "TRIM[2:0] trunks reach the top edge of the bus like the other pins.")
    L.append("- Dummies: drawn in the schematic (bandgap_core: QD[19:0], RD[7:0], every pin on VSS), so the "
             "LVS reference is the xschem LVS netlist as netlisted, nothing appended; a dummy missing from the "
             "layout or wired to anything but VSS fails LVS (planted fault `dummy_pnp_removed`).")
    L.append("- Schematic v2 (issue 11): the hierarchical schematic (bandgap_ea, bandgap_core, bandgap_mirror, "
             "bandgap_start, dummies drawn) was proven equal to the v1 flat schematic plus the 28 layout dummies "
             "that impar.layout used to append: netgen, 'Circuits match uniquely', no property errors (26 devices, "
             "17 nets after merging parallel and series devices).")
    sens_txt = "; ".join(f"one {c['string']} unit {c['dl']:g} um too long ({c['unit_l']:g} um drawn as "
                         f"{c['unit_l'] + c['dl']:g}, {c['pct']:.2f} % of the {c['string_l']:g}-um string): "
                         f"{'caught' if c['caught'] else 'NOT caught'}" for c in sens)
    L.append("- netgen merges the series resistor units before comparing L, with a 1 % tolerance, so a unit's "
             f"error counts against its whole string (measured this run, layouts under build/layout/sens/): {sens_txt}.")
    L.append("- RC netlist: the VSS net (substrate and tap mesh, about 12000 resistors) is left lumped "
             "(`extresist ignore VSS`); measured on this layout (v2, high_po resistors): with it VREF moved by "
             "less than 1 uV and the start-up deck ran 2.4x slower. "
             "A negative share of extresist's capacitance to ground counts as zero in the rescale; negative "
             f"capacitances still left are dropped ({TIMES.get('rc_negative_caps', 0):.0f} this run; "
             "listed at the top of the netlist): with one of -20 fF ngspice stalled at 138 us of the "
             "2.5 V start-up bench.")
    ptat = ("- PTAT path: e1 (M1 drain, Q1, MP2 gate) and m (M2 drain, R1, MP1 gate) run on neighbouring "
            "trunks of the bus with the same layers and vias; R1's units sit one per row in the "
            "middle of the R2 units.")
    if vref is not None and vref_sch is not None and vref_short is not None:
        ptat += (f"  The extracted VREF sits {1e3 * (vref_sch - vref):.1f} mV below the schematic's "
                 f"({vref:.4f} against {vref_sch:.4f} V); with every parasitic resistor of the RC netlist set "
                 f"to 1 mOhm it gives {vref_short:.4f} V, so the wiring resistance accounts for "
                 f"{1e3 * (vref_short - vref):.1f} mV of it.")
    L.append(ptat)
    L.append(f"- Net names: every net of the layout ({TIMES.get('named_nets', 0):.0f}) carries its schematic name, one "
             "label per net in the top cell (on its bus trunk, or on its track for a net local to one channel); "
             "extresist drops the coupling capacitors of an unnamed net it splits.  The RC netlist's capacitors to "
             "ground are rescaled to the plain extraction's (extresist writes a split net's capacitance twice; "
             "impar.ldo_layout.fix_extresist_caps, a negative share counted as zero).")
    L.append("- The MiM array sits beside the other blocks, not over them.")
    L.append("")
    L.append(f"Total time of this report: {total:.0f} s.")
    if pic:
        L.append("")
        L.append("![bandgap layout](img/bandgap_layout.png)")
    L.append("")
    REPORT.write_text("\n".join(L) + "\n")
    (OUT / "times.json").write_text(json.dumps(TIMES, indent=1))
    return REPORT


def main(argv: list[str] | None = None) -> int:
    """`python3 -c 'from impar.layout import main; main()' <step>` for the make targets."""

    def step_layout_faults() -> int:
        bad = 0
        for n in FAULTS:
            r = check_fault(n)
            print(f"fault {n:14s} -> {FAULTS[n]:5s}: {'caught' if r['caught'] else 'NOT CAUGHT'}")
            bad += not r["caught"]
        return 1 if bad else 0

    return common.main(sys.modules[__name__], argv, {"layout-faults": step_layout_faults})
