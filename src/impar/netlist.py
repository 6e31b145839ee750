"""Netlists of the blocks: xschem netlisting and the one DUT switch of every bench.

A bench includes its device under test as `{DUT}`; `dut_file(block, variant)`
returns the file to include.  Variants:

  sch      the xschem schematic netlist (what is signed off)
  rtc      the schematic with the intended res_xhigh_po tempco applied
           (the combined library ignores it, see docs/port-notes.md)
  ext      the RC-extracted layout (written by the layout flow)
  fault:<name>   a planted fault made from the schematic netlist by faults.py

Every variant defines the same .subckt name and pin order as the schematic.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from .ngspice import BUILD, ROOT, NgspiceError, pdk_root

BLOCKS = ROOT / "blocks"

# Intended temperature coefficients of the res_xhigh_po body (kit model card, tnom 25 C;
# applied here about ngspice's tnom of 27 C, a 2-K shift of the reference point).
RES_TC1, RES_TC2 = -2.47e-3, 2.7e-6


class NetlistError(RuntimeError):
    pass


def schematic(block: str) -> Path:
    path = BLOCKS / block / f"{block}.sch"
    if not path.is_file():
        raise NetlistError(f"{path}: schematic not found")
    return path


def xschem_netlist(block: str, lvs: bool = False, sch: Path | None = None, deps: tuple = ()) -> Path:
    """Netlist blocks/<block>/<block>.sch (or `sch`, a sheet named <block>.sch elsewhere)
    as a subcircuit (cached on the newest .sch/.sym of the sheet's folder and of the
    folders in `deps`, so a sub-block edit re-netlists; sub-block symbols are placed
    as {<block>/<name>.sym} with blocks/ on the symbol path)."""
    sch = sch or schematic(block)
    if not sch.is_file():
        raise NetlistError(f"{sch}: schematic not found")
    out_dir = BUILD / ("lvs" if lvs else "netlist")
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{block}.spice"
    newest = max(p.stat().st_mtime for d in (sch.parent, *deps)
                 for p in [sch, *Path(d).glob("*.sch"), *Path(d).glob("*.sym")])
    if out.is_file() and out.stat().st_mtime > newest:
        return out
    rc = pdk_root() / "sky130A/libs.tech/xschem/xschemrc"
    tcl = (f"set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :{BLOCKS}"
           + ("; set lvs_netlist 1" if lvs else ""))
    tmp = out_dir / f".{block}.tmp"
    tmp.mkdir(exist_ok=True)
    proc = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", tcl,
                           "-o", str(tmp), str(sch)], capture_output=True, text=True, cwd=tmp)
    produced = tmp / f"{block}.spice"
    if proc.returncode != 0 or not produced.is_file():
        msg = (proc.stderr or proc.stdout).strip().splitlines()[-1:] or ["no netlist written"]
        raise NetlistError(f"{sch}: xschem netlisting failed: {msg[0]}")
    text = produced.read_text()
    if f".subckt {block} " not in text:
        raise NetlistError(f"{sch}: netlist has no '.subckt {block}' line")
    # The netlist ends in .end: strip it so benches can .include it.
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M)
    out.write_text(text)
    shutil.rmtree(tmp, ignore_errors=True)
    return out


def xschem_bench(sch: Path) -> Path:
    """Netlist a top-level xschem bench (blocks/ on the symbol path, so a bench places
    {bandgap/bandgap.sym} and xschem netlists the block below it) into build/benches/."""
    out_dir = BUILD / "benches"
    out_dir.mkdir(parents=True, exist_ok=True)
    rc = pdk_root() / "sky130A/libs.tech/xschem/xschemrc"
    proc = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc),
                           "--tcl", f"append XSCHEM_LIBRARY_PATH :{BLOCKS}", "-o", str(out_dir), str(sch)],
                          capture_output=True, text=True, cwd=out_dir)
    out = out_dir / f"{sch.stem}.spice"
    if proc.returncode != 0 or not out.is_file() or out.stat().st_mtime < sch.stat().st_mtime:
        msg = (proc.stderr or proc.stdout).strip().splitlines()[-1:] or ["no netlist written"]
        raise NetlistError(f"{sch}: xschem netlisting failed: {msg[0]}")
    return out


def join_continuations(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instances(text: str) -> list[str]:
    return [l for l in join_continuations(text) if l[:1] and l[:1] in "XxMmRrCcQqDd"]


_RES = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_xhigh_po_(\d)p(\d+)\s+(.*)$")


def apply_res_tempco(text: str) -> str:
    """Replace every res_xhigh_po_<w> instance by a resistor of the kit's nominal
    value (sheet, head and corner parameters of the library) carrying the intended
    tc1/tc2 as instance parameters, which ngspice does honour."""
    out = []
    for line in join_continuations(text):
        m = _RES.match(line)
        if not m:
            out.append(line)
            continue
        name, a, b, _sub, wi, wf, params = m.groups()
        w = float(f"{wi}.{wf}")
        L = re.search(r"\bL=(\S+)", params, re.I).group(1)
        mult = re.search(r"\bm=(\S+)", params)
        mult = mult.group(1) if mult else "1"
        weff = f"({w}-0.056+2*sw_polycd)"
        value = (f"{{(sw_sky130_fd_pr__res_xhigh_po_rs*({L}-0.0592)/{weff}"
                 f"+2*188.2/({weff}+1.41)*sw_poly_head_res)/({mult})}}")
        out.append(f"R{name[1:]} {a} {b} r={value} tc1={RES_TC1} tc2={RES_TC2}")
    return "\n".join(out) + "\n"


def dut_file(block: str, variant: str = "sch") -> Path:
    """The file a bench includes for `variant` of `block` (see module doc)."""
    dut_dir = BUILD / "dut"
    dut_dir.mkdir(parents=True, exist_ok=True)
    if variant == "sch":
        return xschem_netlist(block)
    if variant == "rtc":
        src = xschem_netlist(block)
        text = apply_res_tempco(src.read_text())
        if text == "\n".join(join_continuations(src.read_text())) + "\n":
            # nothing replaced: the variant would silently be the schematic itself
            raise NetlistError(f"{src}: no res_xhigh_po instance, so no 'rtc' variant of {block} "
                               "(its resistors' tempco is modelled)")
        out = dut_dir / f"{block}_rtc.spice"
        out.write_text(text)
        return out
    if variant == "ext":
        ext = BUILD / "layout" / f"{block}_rc.spice"
        if not ext.is_file():
            raise NetlistError(f"{ext}: extracted netlist not found (run 'make layout extract' first)")
        return ext
    if variant.startswith("code:"):
        return code_netlist(block, int(variant.split(":", 1)[1]))
    if variant.startswith("extcode:"):
        return code_netlist(block, int(variant.split(":", 1)[1]), src=dut_file(block, "ext"))
    if variant.startswith("fault:"):
        from .faults import make_fault

        return make_fault(block, variant.split(":", 1)[1])
    raise NetlistError(f"unknown DUT variant '{variant}' (sch, rtc, ext, fault:<name>, code:<-4..3>, "
                       "extcode:<-4..3>)")


def code_netlist(block: str, code: int, src: Path | None = None) -> Path:
    """The schematic netlist (or `src`: the extracted one) with the trim fixed at `code`
    (issue 14): inside the top subckt, TRIM[n] is replaced by VDD or VSS per bit (two's
    complement); the pins stay, unused, so every bench (TRIM on VSS) characterises the block
    at that code.  In the flat RC netlist the TRIM nets' wiring sub-nodes stay, joined to
    VDD or VSS through their wire resistors."""
    from .trim_hand import bits

    try:
        b = bits(code)
    except ValueError as e:
        raise NetlistError(f"DUT variant code:{code}: {e}") from None
    out, cur = [], None
    for line in join_continuations((src or xschem_netlist(block)).read_text()):
        w = line.split()
        if w and w[0].lower() == ".subckt":
            cur = w[1]
        elif w and w[0].lower() == ".ends":
            cur = None
        elif cur == block and w:
            line = " ".join({f"TRIM[{2 - i}]": ("VDD" if bit else "VSS") for i, bit in enumerate(b)}.get(x, x)
                            for x in w)
        out.append(line)
    dst = BUILD / "dut" / f"{block}_{'ext' if src else ''}code{code & 7}.spice"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(out) + "\n")
    return dst


def device_params(block: str, inst: str) -> dict:
    """W, L, m (and model) of one instance of the schematic netlist: sizes live
    in the schematic, the hand analysis and benches read them from here."""
    for line in instances(xschem_netlist(block).read_text()):
        words = line.split()
        if words[0] == inst:
            out = {"model": next((w for w in words if w.startswith("sky130_fd_pr__")), "")}
            for w in words:
                if "=" in w:
                    k, v = w.split("=", 1)
                    try:
                        out[k.lower()] = float(v)
                    except ValueError:
                        pass
            out.setdefault("m", 1.0)
            return out
    raise NetlistError(f"{block}: instance {inst} not in the schematic netlist")


def count_instances(block: str, prefix: str) -> int:
    return sum(1 for l in instances(xschem_netlist(block).read_text()) if l.split()[0].startswith(prefix))
