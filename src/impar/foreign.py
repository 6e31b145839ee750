"""Characterise a netlist nobody here wrote (issue 10, part 2).

The benches instantiate a block by this project's subckt name and pin order
(`XDUT vdd 0 vref 0 0 0 bandgap`: TRIM[2:0] on VSS, code 000; the LDO benches
`ldo VIN VREF VOUT VSS`).  A foreign netlist is wrapped, never edited: a copy goes
to build/dut/ with a wrapper subckt of our name and pin order that places the
foreign cell and maps its pins (our TRIM pins stay unused when it has none).

Pin map (--pins), comma-separated A=B items, names case-insensitive:
  OURPIN=theirpin   our pin (VDD, VSS, VREF for the bandgap) is their pin
  theirpin=OURPIN   a pin of theirs our benches do not drive (an enable) is tied
                    to one of our pins, e.g. EN=vdd
Our pins not named map to their pin of the same name.  Every pin of their cell must
end up connected; anything else is a one-line error naming the file and the pin.
"""
from __future__ import annotations

import hashlib
import math
import re
import sys
from pathlib import Path

from .ngspice import BUILD
from .netlist import NetlistError, join_continuations, xschem_netlist

DUT_DIR = BUILD / "dut"
# Our pins a foreign cell need not have: the bandgap's trim inputs (issue 14), which the
# benches tie to VSS (code 000); the wrapper keeps them as pins and leaves them unused.
OPTIONAL = ("TRIM[2]", "TRIM[1]", "TRIM[0]")
RESULTS_DIR = BUILD / "results" / "foreign"


def block_pins(block: str) -> tuple[str, ...]:
    """Our pin order of `block`, read from its own schematic netlist (the benches follow it)."""
    for line in xschem_netlist(block).read_text().splitlines():
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == block:
            return tuple(x.upper() for x in w[2:] if "=" not in x)
    raise NetlistError(f"{block}: no '.subckt {block}' line in its schematic netlist")


def subckts(text: str) -> dict[str, list[str]]:
    """name -> pins of every .subckt in a netlist (parameters after the pins dropped)."""
    out = {}
    for line in join_continuations(text):
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt":
            pins = []
            for x in w[2:]:
                if "=" in x or x.lower() in ("params:", "param:"):
                    break
                pins.append(x)
            out[w[1]] = pins
    return out


def _instantiated(text: str) -> set[str]:
    """Subckt names placed by some X line (the last non-parameter word of the line)."""
    used = set()
    for line in join_continuations(text):
        w = line.split()
        if w and w[0][:1] in "Xx":
            words = [x for x in w[1:] if "=" not in x]
            if words:
                used.add(words[-1].lower())
    return used


def parse_pins(spec: str | None, where: str) -> dict[str, str]:
    """'VDD=avdd,VSS=gnd,EN=vdd' -> {'VDD': 'avdd', ...} (left side upper case)."""
    out: dict[str, str] = {}
    if not spec:
        return out
    for item in spec.split(","):
        item = item.strip()
        if not item:
            continue
        if item.count("=") != 1 or not all(p.strip() for p in item.split("=")):
            raise NetlistError(f"{where}: --pins item '{item}' is not NAME=NAME")
        a, b = (p.strip() for p in item.split("="))
        if a.upper() in out:
            raise NetlistError(f"{where}: --pins names {a} twice")
        out[a.upper()] = b
    return out


def pin_map(ours: tuple[str, ...], theirs: list[str], pins: dict[str, str], where: str) -> list[str]:
    """The net (one of our pins, lower case) on each of their pins, in their order."""
    their_upper = {p.upper(): p for p in theirs}
    if len(their_upper) != len(theirs):
        raise NetlistError(f"{where}: pins {' '.join(theirs)} repeat a name")
    conn: dict[str, str] = {}       # their pin (upper) -> our net
    for a, b in pins.items():
        if a in ours:
            if b.upper() not in their_upper:
                raise NetlistError(f"{where}: --pins {a}={b}: the cell has no pin {b} (pins: {' '.join(theirs)})")
            if b.upper() in conn:
                raise NetlistError(f"{where}: their pin {b} is given twice in --pins")
            conn[b.upper()] = a.lower()
        elif a in their_upper:
            if b.upper() not in ours:
                raise NetlistError(f"{where}: --pins {a}={b}: {b} is not one of our pins ({', '.join(ours)})")
            if a in conn:
                raise NetlistError(f"{where}: their pin {a} is given twice in --pins")
            conn[a] = b.lower()
        else:
            raise NetlistError(f"{where}: --pins {a}={b}: {a} is neither our pin ({', '.join(ours)}) "
                               f"nor a pin of the cell ({' '.join(theirs)})")
    for our in ours:
        if our.lower() in conn.values():
            continue
        if our in OPTIONAL and our not in their_upper:
            continue                # our trim inputs: a cell without them leaves them open
        if our in their_upper and our not in conn:
            conn[our] = our.lower()
        else:
            raise NetlistError(f"{where}: our pin {our} is not connected: give --pins {our}=<pin> "
                               f"(cell pins: {' '.join(theirs)})")
    open_ = [p for p in theirs if p.upper() not in conn]
    if open_:
        raise NetlistError(f"{where}: pin(s) {' '.join(open_)} of the cell not connected: tie each to one of "
                           f"our pins, e.g. --pins {open_[0]}={ours[0].lower()}")
    return [conn[p.upper()] for p in theirs]


def wrap(block: str, netlist: Path, subckt: str | None = None, pins: str | None = None) -> Path:
    """A copy of `netlist` plus a wrapper `.subckt <block> <our pins>` placing its cell;
    written once per content to build/dut/foreign_<block>_<hash>.spice."""
    netlist = Path(netlist)
    where = str(netlist)
    if not netlist.is_file():
        raise NetlistError(f"{where}: netlist not found")
    text = netlist.read_text(errors="replace")
    if re.search(r"^\s*\.control\b", text, re.M | re.I):
        raise NetlistError(f"{where}: has a .control block: give the cell's netlist (subcircuits) only")
    cells = subckts(text)
    if not cells:
        raise NetlistError(f"{where}: no .subckt in the file")
    by_lower = {n.lower(): n for n in cells}
    if subckt:
        if subckt.lower() not in by_lower:
            raise NetlistError(f"{where}: no subckt '{subckt}' (found: {' '.join(cells)})")
        name = by_lower[subckt.lower()]
    else:
        top = [n for n in cells if n.lower() not in _instantiated(text)]
        if len(top) != 1:
            raise NetlistError(f"{where}: {len(top)} top-level subckts ({' '.join(top) or 'none'}): "
                               "name one with --subckt")
        name = top[0]
    ours = block_pins(block)
    nets = pin_map(ours, cells[name], parse_pins(pins, where), where)
    body = []
    for line in text.splitlines():
        s = line.strip().lower()
        if s == ".end" or s.startswith(".end "):
            continue                                    # the bench ends the deck, not the cell
        # relative .include/.lib paths stay relative to the original file
        m = re.match(r"^(\s*\.(?:include|lib)\s+)(['\"]?)([^'\"\s]+)(['\"]?)(.*)$", line, re.I)
        if m and not Path(m.group(3)).is_absolute():
            line = f"{m.group(1)}{(netlist.parent / m.group(3)).resolve()}{m.group(5)}"
        body.append(line)
    text = "\n".join(body) + "\n"
    inner = name
    if name.lower() == block.lower():
        # their cell has our block's name: rename it in the copy, the wrapper takes the name
        inner = f"{name}_foreign"
        text = re.sub(rf"^(\s*\.subckt\s+){re.escape(name)}\b", rf"\g<1>{inner}", text, flags=re.M | re.I)
        text = re.sub(rf"^(\s*\.ends\s+){re.escape(name)}\b", rf"\g<1>{inner}", text, flags=re.M | re.I)
    head = [f"* impar.foreign: {netlist.name}, cell {name}, wrapped as '{block}' with this project's pin order",
            "* " + ", ".join(f"{p}={n}" for p, n in zip(cells[name], nets))]
    wrapper = [f".subckt {block} {' '.join(ours)}",
               f"Xforeign {' '.join(nets)} {inner}",
               f".ends {block}"]
    out_text = "\n".join(head) + "\n" + text + "\n".join(wrapper) + "\n"
    digest = hashlib.sha256(out_text.encode()).hexdigest()[:10]
    DUT_DIR.mkdir(parents=True, exist_ok=True)
    out = DUT_DIR / f"foreign_{block}_{digest}.spice"
    if not out.is_file():
        out.write_text(out_text)
    return out


# ------------------------------------------------------------------ LDO
_NODES = {"m": 4, "r": 2, "c": 2, "l": 2, "d": 2, "q": 3}     # element letter -> node count


def _node_slice(words: list[str]) -> slice:
    """Where the nodes of one element line are (X: up to the subckt name)."""
    k = words[0][:1].lower()
    if k == "x":
        plain = [i for i, w in enumerate(words) if "=" not in w]
        return slice(1, plain[-1])
    if k in _NODES:
        return slice(1, 1 + _NODES[k])
    raise NetlistError(f"element {words[0]}: type '{k}' is not renamed by the LDO wrapper "
                       "(X, M, R, C, L, D and Q are)")


def wrap_ldo(netlist: Path, subckt: str | None = None, pins: str | None = None, fb: str | None = None) -> Path:
    """A copy of `netlist` whose LDO cell BECOMES `.subckt ldo VIN VREF VOUT VSS` (our order):
    its pins and its feedback net (`fb`, renamed FB) are renamed inside the cell, so the
    loop-gain probe (impar.ldo.probe_netlist) finds the error amplifier's input gates and
    the pass device at the top of the cell, as in our own netlist.  Their other subckts
    are copied unchanged."""
    netlist = Path(netlist)
    where = str(netlist)
    plain = wrap("ldo", netlist, subckt, pins)          # validates the file, the cell and the pin map
    text = netlist.read_text(errors="replace")
    cells = subckts(text)
    name = re.search(r"^\* impar.foreign: .*, cell (\S+), wrapped", plain.read_text(), re.M).group(1)
    ours = block_pins("ldo")
    nets = pin_map(ours, cells[name], parse_pins(pins, where), where)
    ren = {t.lower(): n.upper() for t, n in zip(cells[name], nets)}
    if fb:
        if fb.lower() in ren:
            raise NetlistError(f"{where}: --fb {fb} is a pin of the cell, not its feedback net")
        ren[fb.lower()] = "FB"
    taken = {n.lower() for n in ren.values()}
    lines, out, cur = join_continuations(text), [], None
    found_fb = False
    for line in lines:
        w = line.split()
        head = w[0].lower() if w else ""
        if head == ".end":
            continue
        if head == ".subckt":
            cur = w[1].lower()
            if cur == name.lower():
                line = f".subckt ldo {' '.join(ours)}"
        elif head == ".ends":
            if cur == name.lower():
                line = ".ends ldo"
            cur = None
        elif cur == name.lower() and head and head[0] not in "*.+":
            sl = _node_slice(w)
            new = []
            for n in w[sl]:
                r = ren.get(n.lower())
                if r is None and n.lower() in taken | {"vin", "vref", "vout", "vss", "fb"}:
                    r = f"{n}_f"                       # their internal net named like one of ours
                found_fb |= r == "FB"
                new.append(r or n)
            w[sl] = new
            line = " ".join(w)
        else:
            m = re.match(r"^(\s*\.(?:include|lib)\s+)(['\"]?)([^'\"\s]+)(['\"]?)(.*)$", line, re.I)
            if m and not Path(m.group(3)).is_absolute():
                line = f"{m.group(1)}{(netlist.parent / m.group(3)).resolve()}{m.group(5)}"
        out.append(line)
    if fb and not found_fb:
        raise NetlistError(f"{where}: --fb {fb}: no element of cell {name} is on that net")
    head = [f"* impar.foreign: {netlist.name}, cell {name} renamed 'ldo' in this project's pin order "
            f"({', '.join(f'{t}={n}' for t, n in zip(cells[name], nets))}" + (f", {fb}=FB" if fb else "") + ")"]
    out_text = "\n".join(head + out) + "\n"
    digest = hashlib.sha256(out_text.encode()).hexdigest()[:10]
    DUT_DIR.mkdir(parents=True, exist_ok=True)
    dst = DUT_DIR / f"foreign_ldo_{digest}.spice"
    if not dst.is_file():
        dst.write_text(out_text)
    return dst


def ldo_figures(dut: Path, mc: int = 40, full: bool = False, tag: str = "foreign_ldo", progress: bool = True,
                conditions=None):
    """Every LDO bench on a renamed foreign LDO: (figures, note).  A bench that cannot run
    (no feedback net for the probe, a false operating point) is reported in its rows, with
    its reason, and never blanks the others."""
    from . import ldo
    from .ngspice import NgspiceError

    conds_sel = conditions or (ldo.FULL_CONDITIONS if full else ldo.CI_CONDITIONS)
    notes = []
    benches = ["power", "step", "ac", "dc", "start"]
    try:
        ldo.probe_netlist(dut)
    except NetlistError as e:
        benches.remove("ac")
        notes.append(("pm_deg", f"no loop-gain probe: {str(e).split(': ', 1)[-1]}"))
    try:
        conds = ldo.characterise(conds_sel, dut=dut, tag=tag, benches=benches, progress=progress)
    except NgspiceError as e:
        if "ac" not in benches:
            raise
        benches.remove("ac")
        notes.append(("pm_deg", f"loop-gain bench failed: {str(e).splitlines()[0][-120:]}"))
        conds = ldo.characterise(conds_sel, dut=dut, tag=tag, benches=benches, progress=progress)
    figs = ldo.condition_figures(conds)
    figs["cout_pf"] = [("netlist", ldo.cout_pf(dut))]
    for key, why in notes:
        figs[key] = [(why, math.nan)]
        if key == "pm_deg":
            figs["psrr_1k_db"] = [(why, math.nan)]
    if mc:
        try:
            tt = next(c for c in conds if (c.corner, c.temp) == ("tt", 27))
            data = ldo.monte_carlo(range(1, 1 + mc), tt.nodes[(ldo.VIN_NOM, 0.0)], dut=dut, tag=tag + "_mc",
                                   progress=progress)
            figs.update(ldo.mc_figures(data))
        except (NgspiceError, NetlistError) as e:
            figs["mc_ratio_sigma_pct"] = [(f"mc_mm 27C 3.3V: {str(e).splitlines()[0][-120:]}", math.nan)]
    return figs, "; ".join(w for _k, w in notes) or None


# ------------------------------------------------------------------ bandgap
def bandgap_figures(dut: Path, nominal: float | None = None, mc: int = 40, full: bool = False,
                    tag: str = "foreign_bg", progress: bool = True):
    """Every bandgap bench on a wrapped netlist: (figures, conditions, nominal, note).

    The nominal is the netlist's own settled VREF (tt 27 C, 3.3 V) unless given.
    MC failures are reported in their rows, never raised."""
    import numpy as np

    from . import bandgap
    from .ngspice import NgspiceError

    conds = bandgap.characterise(bandgap.FULL_CONDITIONS if full else bandgap.CI_CONDITIONS, dut=dut, tag=tag)
    note = None
    if nominal is None:
        nominal, note = bandgap.own_nominal(conds)
    figs = bandgap.figures(conds, nominal)
    if mc:
        seeds = range(1, 1 + mc)
        try:
            data = bandgap.monte_carlo(seeds, vdd=3.3, temp=27, dut=dut, tag=tag + "_mc", progress=progress)
            ok = bandgap.sample_passes(data, nominal, window=bandgap.START_WINDOW)    # started at all
            v = data[ok, 1]
            sigma = float(np.std(v, ddof=1) / np.mean(v) * 100) if len(v) > 2 else math.nan
            lab = f"mc_mm 27C 3.3V n={len(v)}" + ("" if len(v) > 2 else f": {len(v)} of {mc} samples started")
            figs["mc_sigma_pct"] = [(lab, sigma)]
        except NgspiceError as e:
            figs["mc_sigma_pct"] = [(f"mc_mm 27C 3.3V: {bandgap._first_line(str(e))}", math.nan)]
        try:
            yd = bandgap.monte_carlo(seeds, vdd=2.5, temp=-40, dut=dut, tag=tag + "_y", progress=progress)
            figs["yield_pct"] = [(f"mc_mm -40C 2.5V n={len(yd)}",
                                  float(bandgap.sample_passes(yd, nominal).mean() * 100))]
        except NgspiceError as e:
            figs["yield_pct"] = [(f"mc_mm -40C 2.5V: {bandgap._first_line(str(e))}", math.nan)]
    return figs, conds, nominal, note


def vthref_figures(dut: Path, nominal: float | None = None, mc: int = 40, full: bool = False,
                   tag: str = "foreign_vt"):
    """vthref's benches (3.0-3.6 V) on a wrapped netlist: (figures, nominal, note).  The
    nominal is the netlist's own settled VREF at tt 27 C, 3.3 V unless given; the MC and
    yield rows run against it (their failures are reported in the rows)."""
    from . import vthref

    conds = None
    note = None
    if nominal is None:
        conds = vthref.characterise([("tt", 27)], dut=dut, tag=tag + "_nom", benches=())
        c = conds[0]
        if c.supply is None:
            nominal, note = math.nan, f"no nominal: {c.errors.get('supply', 'no supply sweep')}"
        else:
            nominal = c.vref_at(vthref.VDD_NOM)
    figs, _, _ = vthref.block_figures(dut, full=full, mc=mc, tag=tag,
                                      nominal_v=nominal if math.isfinite(nominal) else None)
    return figs, nominal, note


def char(block: str, netlist: str, subckt: str | None = None, pins: str | None = None,
         nominal: float | None = None, mc: int = 40, full: bool = False, fb: str | None = None) -> bool:
    """python -m impar char --block BLOCK --netlist FILE ...: print the spec table."""
    from . import results, spec

    if block not in ("bandgap", "vthref", "ldo"):
        raise NetlistError(f"--netlist: --block bandgap, vthref or ldo (asked: {block})")
    if fb and block != "ldo":
        raise NetlistError(f"{netlist}: --fb names the LDO's feedback net; it is for --block ldo")
    if block == "ldo":
        if nominal is not None:
            raise NetlistError(f"{netlist}: --nominal is for the references; the LDO's VOUT window is spec/ldo.csv's")
        dut = wrap_ldo(Path(netlist), subckt, pins, fb)
        print(f"{netlist}: renamed into our pin order as {dut.relative_to(BUILD.parent)}", file=sys.stderr)
        figs, note = ldo_figures(dut, mc, full)
        if note:
            print(f"note: {note}")
        verdicts = spec.check(spec.load("ldo"), figs)
        print()
        print(spec.table(verdicts, title=f"== ldo ({Path(netlist).name}) against spec/ldo.csv =="))
        results.save(f"ldo_{Path(netlist).stem}", figs, {"netlist": str(netlist), "note": note}, folder=RESULTS_DIR)
        return spec.passed(verdicts)
    dut = wrap(block, Path(netlist), subckt, pins)
    print(f"{netlist}: wrapped as {dut.relative_to(BUILD.parent)}", file=sys.stderr)
    if block == "vthref":
        figs, nom, note = vthref_figures(dut, nominal, mc, full)
    else:
        figs, _, nom, note = bandgap_figures(dut, nominal, mc, full)
    src = "given" if nominal is not None else "the netlist's own settled VREF, tt 27 C 3.3 V"
    print(f"nominal VREF: {nom:.4f} V ({src})" if math.isfinite(nom) else f"nominal VREF: {note}")
    verdicts = spec.check(spec.load(block), figs)
    print()
    print(spec.table(verdicts, title=f"== {block} ({Path(netlist).name}) against spec/{block}.csv =="))
    # its own folder: build/results/<block>_<dut>.json is this project's design only
    results.save(f"{block}_{Path(netlist).stem}", figs, {"nominal": nom, "netlist": str(netlist)},
                 folder=RESULTS_DIR)
    return spec.passed(verdicts)
