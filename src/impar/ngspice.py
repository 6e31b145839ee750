"""Shared ngspice runner.

A bench is a deck whose .control block prints result records as lines

    @r key=value key=value ...

(one record per loop iteration: a temperature, a supply, a Monte Carlo seed)
and may write vectors with `wrdata`.  The runner writes the deck with the
combined SKY130 library for the requested corner, runs `ngspice -b` once
(the library is loaded once per process; loops over temperature, supply and
seed stay inside ngspice: `setseed N` + `reset`), and turns the records into
Python values.  Any failure raises NgspiceError with one line naming the deck.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"

CORNERS = ("tt", "ss", "ff", "sf", "fs", "ll", "hh", "hl", "lh", "mc")


class NgspiceError(RuntimeError):
    """One-line failure of a deck: what went wrong and where.  `result` holds what the
    run did produce (its records and wrdata files) when ngspice ran at all."""

    def __init__(self, msg: str, result: "Result | None" = None):
        super().__init__(msg)
        self.result = result


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set: export PDK_ROOT=/path/to/pdk (the folder holding sky130A)")
    lib = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        raise NgspiceError(f"PDK_ROOT={root}: {lib} not found (is sky130A installed there?)")
    return Path(root)


def lib_line(corner: str, kit_lib: bool = False) -> str:
    """The library line of a deck for `corner`, a section of the combined library such as
    tt, ss_mm or mc.

    `mc_mm` is the `mc` section (process variation) with mismatch switched on as
    well, so one seed draws both (the library has no such section of its own).

    By default an `.include` of the section as a file of its own (section_file): ngspice
    reads every section's files of a `.lib` file to use one, about 5 s of CPU per process
    (a tenth of CI's time in 2026-12); the section alone loads the same models in 0.2 s and
    gives the same results to the last digit (tests/test_runner.py).  kit_lib=True: the
    kit's own `.lib` line, for that proof."""
    base = corner.removesuffix("_mm")
    if base not in CORNERS:
        raise NgspiceError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)}, each with _mm)")
    lib = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    section = "mc" if corner == "mc_mm" else corner
    line = f".lib {lib} {section}" if kit_lib else f".include {section_file(section)}"
    if corner == "mc_mm":
        return f"{line}\n.param MC_MM_SWITCH=1"
    return line


_SECTIONS: dict = {}
_SECTIONS_LOCK = threading.Lock()


def section_file(section: str) -> Path:
    """build/lib/sky130_<section>.spice: the lines between `.lib <section>` and `.endl` of the
    kit's combined sky130.lib.spice, each relative include made absolute (the kit's files are
    read where they lie; nothing is copied but this list).  Written once per Python process."""
    with _SECTIONS_LOCK:
        if section in _SECTIONS:
            return _SECTIONS[section]
        lib = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
        lines, inside = [], False
        for ln in lib.read_text().splitlines():
            if re.match(rf"\.lib\s+{re.escape(section)}\s*$", ln, re.I):
                inside = True
                continue
            if inside and re.match(r"\.endl\b", ln, re.I):
                break
            if inside:
                m = re.match(r'(\.include\s+)"?([^"\s]+)"?\s*$', ln, re.I)
                if m and not os.path.isabs(m.group(2)):
                    ln = f'{m.group(1)}"{os.path.normpath(lib.parent / m.group(2))}"'
                elif re.match(r"\.lib\b", ln, re.I):
                    raise NgspiceError(f"{lib}: section {section} nests a .lib line ({ln.strip()}); not handled")
                lines.append(ln)
        if not inside or not lines:
            raise NgspiceError(f"{lib}: no section '.lib {section}'")
        out = BUILD / "lib" / f"sky130_{section}.spice"
        out.parent.mkdir(parents=True, exist_ok=True)
        tmp = out.with_suffix(f".{os.getpid()}.tmp")
        tmp.write_text(f"* section {section} of {lib}, its include paths made absolute (impar.ngspice)\n"
                       + "\n".join(lines) + "\n")
        os.replace(tmp, out)
        _SECTIONS[section] = out
        return out


CASES = ROOT / "tests" / "cases"


def fill(case: str, **values) -> str:
    """Text of bench tests/cases/<case> with its {KEY} fields filled in.

    Keys are upper case; a field left unfilled is an error, not a silent blank."""
    path = CASES / case
    if not path.is_file():
        raise NgspiceError(f"{path}: bench not found")
    text = path.read_text()
    for k, v in values.items():
        text = text.replace("{" + k.upper() + "}", str(v))
    left = sorted(set(re.findall(r"\{([A-Z][A-Z0-9_]*)\}", text)) - {"WORK"})
    if left:
        raise NgspiceError(f"{path}: fields not filled: {', '.join(left)}")
    return text


# Lines of an ngspice log that mean the run cannot be trusted.
_FATAL = re.compile(
    r"(^Error\b|^ERROR\b|\berror:|Fatal|fatal error|no such vector|"
    r"could not find a valid modelname|unknown subckt|Unknown device type|"
    r"is not a valid|Timestep too small|singular matrix|"
    r"doAnalyses: iteration limit reached|simulation\(s\) aborted|"
    r"measure .* failed|out of interval|Syntax error|undefined)",
    re.IGNORECASE | re.MULTILINE,
)
# Harmless lines that the pattern above would catch.
_BENIGN = re.compile(r"(Warning|warning|Note:|binning|pre_osdi)")

SPICEINIT = "* written by impar.ngspice.run: one OpenMP thread per ngspice process\nset num_threads=1\n"

_RECORD = re.compile(r"^@r\s+(.*)$", re.MULTILINE)


def _value(text: str):
    try:
        return float(text)
    except ValueError:
        return text


@dataclass
class Result:
    deck: Path
    log: str
    records: list[dict] = field(default_factory=list)
    seconds: float = 0.0
    error: str | None = None      # set by run_many(keep_going=True) when the deck failed

    def one(self, key: str) -> float:
        """The single numeric value of `key` (raises if absent or not a number)."""
        vals = self.all(key)
        if len(vals) != 1:
            raise NgspiceError(f"{self.deck.name}: expected one '{key}', found {len(vals)}")
        return vals[0]

    def all(self, key: str) -> list[float]:
        vals = [r[key] for r in self.records if key in r]
        if not vals:
            raise NgspiceError(f"{self.deck.name}: measurement '{key}' missing from the ngspice output")
        bad = [v for v in vals if not isinstance(v, float)]
        if bad:
            raise NgspiceError(f"{self.deck.name}: measurement '{key}' is not a number ({bad[0]!r})")
        return vals

    def wrdata(self, name: str):
        """Columns of a `wrdata <name>` file written next to the deck (numpy array)."""
        import numpy as np

        path = self.deck.with_name(name)
        if not path.is_file():
            raise NgspiceError(f"{self.deck.name}: wrdata file {name} was not written")
        data = np.loadtxt(path, ndmin=2)
        if data.size == 0:
            raise NgspiceError(f"{self.deck.name}: wrdata file {name} is empty")
        return data


def run(deck: str, name: str, workdir: Path | None = None, timeout: float = 3600) -> Result:
    """Write `deck` to workdir/name.spice, run ngspice in batch, parse its @r records.

    The deck's text may contain `{LIB:<corner>}` placeholders, replaced by the
    combined library's .lib line, and `{WORK}`, replaced by the run folder.
    """
    workdir = Path(workdir or BUILD / "sim")
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.spice"
    # ngspice runs 2 OpenMP threads per process by default (its spinit); with one process
    # per core that oversubscribes the machine and the threads' spin-waits made parallel
    # Monte Carlo up to 50x slower here.  One thread per process: parallelism comes from
    # run_many.  ngspice reads .spiceinit from its working folder.
    init = workdir / ".spiceinit"
    if not init.is_file():
        init.write_text(SPICEINIT)
    elif "num_threads=1" not in init.read_text():
        init.write_text(init.read_text() + SPICEINIT)
    text = re.sub(r"\{LIB:([a-z_]+)\}", lambda m: lib_line(m.group(1)), deck)
    text = text.replace("{WORK}", str(workdir))
    path.write_text(text)
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    t0 = time.time()
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{path}: ngspice timed out after {timeout:.0f} s") from None
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    res = Result(path, log, seconds=time.time() - t0)
    # records first: a failed run still hands what it measured to a caller that asks
    for m in _RECORD.finditer(log):
        rec = {}
        for item in m.group(1).split():
            if "=" not in item:
                continue
            k, v = item.split("=", 1)
            rec[k] = _value(v)
        res.records.append(rec)
    lines = log.splitlines()
    for i, line in enumerate(lines):
        if _FATAL.search(line) and not _BENIGN.search(line):
            msg = line.strip()
            if msg.startswith("Error on line") and i + 2 < len(lines):
                # ngspice puts the offending line, then the cause, under this header
                inst = (lines[i + 1].split() or ["?"])[0]
                msg = f"{msg.rstrip(':')}: {inst}: {lines[i + 2].strip()}"
            raise NgspiceError(f"{path}: ngspice: {msg}", res)
    if proc.returncode != 0:
        tail = [l for l in log.splitlines() if l.strip()][-1:] or ["(no output)"]
        raise NgspiceError(f"{path}: ngspice exit {proc.returncode}: {tail[0].strip()}", res)
    return res


def nproc() -> int:
    # the cores this process may run on (a CI container or taskset may give fewer than cpu_count)
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)
    return max(1, int(os.environ.get("IMPAR_JOBS", cores)))


def run_many(jobs: list[tuple[str, str]], workdir: Path | None = None, label: str = "sim",
             progress: bool = True, keep_going: bool = False) -> list[Result]:
    """Run independent (deck, name) jobs in parallel, up to nproc processes.

    Results come back in the order of `jobs`; the first failure is raised, or with
    keep_going every deck runs and a failed one comes back with `.error` set (and
    whatever records it printed), so one bad deck cannot take the others with it."""
    done = 0
    out: list[Result | None] = [None] * len(jobs)

    def work(i):
        try:
            return i, run(jobs[i][0], jobs[i][1], workdir)
        except NgspiceError as e:
            if not keep_going:
                raise
            res = e.result or Result(Path(workdir or BUILD / "sim") / f"{jobs[i][1]}.spice", "")
            res.error = str(e)
            return i, res

    with ThreadPoolExecutor(max_workers=min(nproc(), len(jobs) or 1)) as pool:
        for i, r in pool.map(work, range(len(jobs))):
            out[i] = r
            done += 1
            if progress:
                print(f"\r[{label}] {done}/{len(jobs)} decks", end="", file=sys.stderr, flush=True)
    if progress and jobs:
        print(file=sys.stderr)
    return out  # type: ignore[return-value]


def nodeset_from_raw(raw: Path, out: Path) -> Path:
    """.nodeset lines for every node voltage at the last point of an ASCII raw file
    (written by `write` with filetype=ascii), so a later operating point starts
    from a known, settled state."""
    if not raw.is_file():
        raise NgspiceError(f"{raw}: raw file not written")
    text = raw.read_text()
    if "Values:\n" not in text:
        raise NgspiceError(f"{raw}: not an ASCII raw file")
    head, data = text.split("Values:\n", 1)
    nv = int(re.search(r"No. Variables: (\d+)", head).group(1))
    names = re.findall(r"^\t\d+\t(\S+)\t(\S+)", head.split("\nVariables:\n")[1], re.M)
    last = data.split()[-nv:]
    lines = [f".nodeset {n}={float(v):.6g}" for (n, kind), v in zip(names, last)
             if kind == "voltage" and "#" not in n]
    if not lines:
        raise NgspiceError(f"{raw}: no node voltages found")
    out.write_text("\n".join(lines) + "\n")
    return out
