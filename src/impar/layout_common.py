"""What the blocks' layout flows share (impar.layout: the bandgap, impar.ldo_layout,
impar.vthref_layout, impar.top_layout): Magic batch runs, stable cell timestamps,
netgen LVS and the reading of its report, the ring check's and the planted faults'
runs, and the make-target steps every block has.

Each flow module keeps its own names (CELL, MAG, OUT, TIMES, the prefix BG / LD /
VT that its Tcl scripts read their environment under and print their results
with) and its public functions (lvs(), ringcheck(), make_fault(), main() ...);
these take what differs as arguments.  The Tcl side of the same sharing is
blocks/common/layout/.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path
from types import ModuleType
from typing import Callable

from .ngspice import pdk_root


class LayoutError(RuntimeError):
    """A layout step could not run (not: a check that found errors)."""


# ------------------------------------------------------------------ Magic
def magicrc() -> Path:
    return pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"


def run_magic(script: Path, cwd: Path, env: dict | None = None,
              timeout: float = 900) -> tuple[subprocess.CompletedProcess, float]:
    """Magic in batch (no display, the kit's rc file) on `script`, in `cwd`; what it
    printed goes to cwd/<script's stem>.log.  Returns (process, seconds)."""
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    cwd.mkdir(parents=True, exist_ok=True)
    e = dict(os.environ)
    e.update(env or {})
    t0 = time.time()
    try:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()),
                            str(script)], cwd=cwd, env=e, capture_output=True,
                           text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic {script.name} timed out after {timeout:.0f} s") from None
    dt = time.time() - t0
    (cwd / f"{script.stem}.log").write_text(p.stdout + p.stderr)
    return p, dt


def magic_runner(layout: Path, times: dict) -> Callable[..., tuple[subprocess.CompletedProcess, float]]:
    """A flow's Magic runner: `run(script, cwd, env=None, timeout=900, what="")` runs
    <layout>/<script> (an absolute script path stays as it is) and, with `what`, keeps
    its time in times[what]."""
    def run(script: str, cwd: Path, env: dict | None = None, timeout: float = 900,
            what: str = "") -> tuple[subprocess.CompletedProcess, float]:
        p, dt = run_magic(layout / script, cwd, env, timeout)
        if what:
            times[what] = dt
        return p, dt
    return run


def tail_error(p: subprocess.CompletedProcess) -> str:
    """The first line of a run's output that looks like an error."""
    lines = [l for l in (p.stdout + p.stderr).splitlines()
             if re.search(r"error|invalid|can't|while executing", l, re.I)]
    return lines[0].strip() if lines else "(no message)"


STAMP = 1700000000


def stable_timestamps(mag: Path, prefix: str, stamp: int = STAMP) -> None:
    """Give every generated cell (its name starts with `prefix`) and every use of one
    the same timestamp, so that regenerating an unchanged layout leaves the committed
    files byte-identical.  (Magic only compares a use's stamp with its cell's; a use
    of a kit cell, e.g. the bandgap's PNP, keeps its own.)"""
    for f in mag.glob("*.mag"):
        out, use_kit = [], False
        for line in f.read_text().splitlines():
            if line.startswith("use "):
                use_kit = not line.split()[1].startswith(prefix)
            if line.startswith("timestamp ") and not use_kit:
                line = f"timestamp {stamp}"
            out.append(line)
        f.write_text("\n".join(out) + "\n")


# ------------------------------------------------------------------ LVS
def parse_lvs(text: str, lay: str, cell: str, pins: tuple, pin_order: bool = True) -> list[str]:
    """Problems in a netgen report `text` (empty = pass) of the layout netlist `lay` of
    `cell`, whose subckt must have the pins `pins` (in that order with pin_order).
    netgen exits 0 on a mismatch: only 'Circuits match uniquely.' without property
    errors passes."""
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
    head = re.search(rf"^\.subckt {cell} (.*)$", lay, re.M)
    got = head.group(1).split() if head else None
    if not head or (tuple(got) != tuple(pins) if pin_order else sorted(got) != sorted(pins)):
        bad.append(f"layout subckt pins {got}, expected {list(pins)}")
    hier = sorted({m for m in re.findall(r"^X\S*\s.*?\s(\S+)(?:\s+\S+=\S+)*\s*$", lay, re.M)
                   if not m.startswith("sky130_fd_pr__")})
    if hier:
        bad.append("layout netlist instantiates cells: " + ", ".join(hier))
    return bad


def netgen_lvs(lay: Path, ref: Path, cell: str, parse: Callable[[str, str], list[str]],
               times: dict, tag: str) -> tuple[bool, Path]:
    """netgen LVS of the extracted `lay` against the schematic's `ref` (both with top
    subckt `cell`), in lay's folder; the report's problems (parse(report, lay text))
    go to lvs_problems.txt there.  Returns (ok, report path)."""
    work = lay.parent
    rep = work / "lvs_report.txt"
    if rep.exists():
        rep.unlink()
    setup = pdk_root() / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    t0 = time.time()
    p = subprocess.run(["netgen", "-batch", "lvs", f"{lay} {cell}", f"{ref} {cell}", str(setup), str(rep)],
                       cwd=work, capture_output=True, text=True, timeout=900, stdin=subprocess.DEVNULL)
    times[f"lvs_netgen_{tag}"] = time.time() - t0
    (work / "netgen.log").write_text(p.stdout + p.stderr)
    if not rep.is_file():
        raise LayoutError(f"netgen wrote no report (see {work}/netgen.log)")
    problems = parse(rep.read_text() + p.stdout, lay.read_text())
    (work / "lvs_problems.txt").write_text("\n".join(problems) + "\n")
    return (not problems, rep)


# ------------------------------------------------------------------ ring check, faults
def ring_problems(p: subprocess.CompletedProcess, key: str) -> list[str]:
    """The problems a block's ringcheck.tcl printed (lines <key>_RING_PROBLEM ...);
    raises when the check did not run to its end or its exit code disagrees."""
    probs = re.findall(rf"^{key}_RING_PROBLEM (.*)$", p.stdout, re.M)
    if f"{key}_RING_CHECKED" not in p.stdout:
        raise LayoutError(f"ring check did not run: {tail_error(p)}")
    if p.returncode != 0 and not probs:
        probs = [f"ring check exited {p.returncode}"]
    if p.returncode == 0 and probs:
        raise LayoutError("ring check printed problems but exited 0")
    return probs


def plant_fault(magic: Callable, key: str, name: str, faults: dict, mag: Path, out: Path,
                cell: str, target: str) -> Path:
    """A copy of the generated cells (mag/*.mag) under out/faults/<name>/ with the fault
    planted by the block's fault.tcl (env <key>_FAULT; it prints <key>_FAULT_DONE name);
    returns that folder.  `target`: the make target that generates the cells."""
    if name not in faults:
        raise LayoutError(f"unknown fault '{name}' (known: {', '.join(faults)})")
    if not (mag / f"{cell}.mag").is_file():
        raise LayoutError(f"{mag}/{cell}.mag missing: run build() (make {target}) first")
    d = out / "faults" / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    for f in mag.glob("*.mag"):
        shutil.copy2(f, d / f.name)
    p, _ = magic("fault.tcl", d, {f"{key}_FAULT": name}, what=f"fault_{name}")
    if f"{key}_FAULT_DONE {name}" not in p.stdout:
        raise LayoutError(f"fault {name} not planted: {tail_error(p)} (see {d}/fault.log)")
    return d


def check_one(block: ModuleType, d: Path, name: str, kind: str) -> dict:
    """Run one check (drc, ring, else lvs) of a block's flow module on the faulted copy d:
    {'caught', 'detail'} (and 'report' for LVS)."""
    if kind == "drc":
        r = block.drc_details(d, tag=name)
        return {"caught": r["count"] > 0, "detail": r}
    if kind == "ring":
        probs = block.ringcheck(d, tag=name)
        return {"caught": bool(probs), "detail": probs}
    ok, rep = block.lvs(d, tag=name)
    probs = (rep.parent / "lvs_problems.txt").read_text().split("\n")
    return {"caught": not ok, "detail": [p for p in probs if p], "report": str(rep)}


# ------------------------------------------------------------------ picture
def render_png(script: Path, gds: Path, out: Path, height: int, times: dict, box: bool = True) -> Path:
    """A PNG of `gds`, 1600 pixels wide and `height` high, drawn by KLayout in batch
    with the block's render script and the kit's layer colours (box: pass the script
    an empty `box`, i.e. the whole cell)."""
    if shutil.which("klayout") is None:
        raise LayoutError("klayout is not on PATH")
    out.parent.mkdir(parents=True, exist_ok=True)
    lyp = pdk_root() / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    t0 = time.time()
    args = ["klayout", "-zz", "-r", str(script), "-rd", f"gds={gds}",
            "-rd", f"png={out}", "-rd", f"lyp={lyp if lyp.is_file() else ''}"]
    if box:
        args += ["-rd", "box="]
    args += ["-rd", "width=1600", "-rd", f"height={height}"]
    p = subprocess.run(args, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    times["png"] = time.time() - t0
    if not out.is_file():
        raise LayoutError(f"klayout wrote no PNG: {(p.stdout + p.stderr).strip()[-200:]}")
    return out


# ------------------------------------------------------------------ make-target steps
def cli_step(block: ModuleType, step: str) -> int | None:
    """The make-target steps every block's main() has (layout, drc, lvs, extract,
    ringcheck, png, report), run on the block's flow module; the exit code, or None
    for a step of the block's own."""
    if step == "layout":
        block.build()
        print(f"layout: {block.MAG}/{block.CELL}.mag, {block.OUT}/{block.CELL}.gds "
              f"({block.TIMES['generate']:.1f} s)")
        return 0
    if step == "drc":
        r = block.drc_details()
        for why, n in r["rules"].items():
            print(f"  {n:5d}  {why}")
        print(f"DRC: {r['count']} errors ({r['seconds']:.1f} s)")
        return 0 if r["count"] == 0 else 1
    if step == "lvs":
        ok, rep = block.lvs()
        print(f"LVS: {'match' if ok else 'FAIL'} ({rep})")
        if not ok:
            print((rep.parent / "lvs_problems.txt").read_text())
        return 0 if ok else 1
    if step == "extract":
        out = block.extract()
        print(f"RC: {out} {block.rc_stats(out)} ({block.TIMES['rc_extract']:.1f} s)")
        return 0
    if step == "ringcheck" and hasattr(block, "ringcheck"):      # the top macro has none
        probs = block.ringcheck()
        for p in probs:
            print("  " + p)
        print(f"ring check: {'ok' if not probs else str(len(probs)) + ' problems'}")
        return 0 if not probs else 1
    if step == "png":
        print(block.png())
        return 0
    if step == "report":
        print(block.report())
        return 0
    return None


def main(block: ModuleType, argv: list[str] | None, own: dict[str, Callable[[], int]]) -> int:
    """A block flow's main() for its make targets (`python3 -c 'from impar.<flow> import
    main; main()' <step>`): the block's own steps (own: step -> function returning the
    exit code), else the common ones (cli_step)."""
    argv = sys.argv[1:] if argv is None else argv
    step = argv[0] if argv else "layout"
    if step in own:
        return own[step]()
    done = cli_step(block, step)
    if done is None:
        raise SystemExit(f"unknown step {step}")
    return done
