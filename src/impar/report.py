"""Short results reports (docs/<block>-results.md) and the README's status table,
written from measured figures only."""
from __future__ import annotations

import re
import time
from pathlib import Path

import numpy as np

from . import spec
from .ngspice import ROOT

DOCS = ROOT / "docs"
README = ROOT / "README.md"


def bandgap_report(figs: dict, extra: dict, dut: str = "sch", seconds: float | None = None):
    verdicts = spec.check(spec.load("bandgap"), figs)
    lines = [f"# Bandgap results ({dut})", "",
             "Written by `make` (`python -m impar char --plots`) from the benches in tests/cases/;",
             "every figure below is measured. CI short form: tt 27 C, ss 125 C, ff -40 C;",
             "`make full` adds sf, fs, hl, lh at -40/27/125 C.", "",
             spec.markdown(verdicts), ""]
    if "mc" in extra:
        d = np.array(extra["mc"])
        v = d[:, 1]
        lines += [f"Monte Carlo (mc_mm: process and mismatch, seeds {int(d[0,0])}-{int(d[-1,0])}, 27 C, 3.3 V): "
                  f"mean {v.mean()*1e3:.2f} mV, sigma {np.std(v, ddof=1)*1e3:.2f} mV "
                  f"({np.std(v, ddof=1)/v.mean()*100:.2f} %), min {v.min()*1e3:.1f}, max {v.max()*1e3:.1f} mV.", ""]
    if "yield" in extra:
        d = np.array(extra["yield"])
        lines += [f"Low-voltage yield: {len(d)} samples at 2.5 V, -40 C; VREF spread "
                  f"{d[:,1].min()*1e3:.1f} to {d[:,1].max()*1e3:.1f} mV.", ""]
    sfx = "" if dut == "sch" else f"_{dut.replace(':', '_')}"
    for name, title in [("vref_temp", "VREF against temperature"), ("vref_supply", "VREF against supply"),
                        ("psrr", "PSRR"), ("startup", "Start-up"), ("mc_hist", "Monte Carlo")]:
        if (DOCS / "img" / f"bandgap_{name}{sfx}.png").is_file():
            lines += [f"![{title}](img/bandgap_{name}{sfx}.png)", ""]
    if (DOCS / "img" / "bandgap_yield_vs_vdd.png").is_file():
        lines += ["Yield against supply (`make yield`, 500 samples):", "", "![yield](img/bandgap_yield_vs_vdd.png)", ""]
    if seconds:
        lines += [f"Run time of this characterisation: {seconds:.0f} s.", ""]
    out = DOCS / f"bandgap-results{sfx}.md"
    out.write_text("\n".join(lines))
    return out


def update_readme(block: str, figs: dict):
    """Replace the block's status table between <!-- status:<block> --> markers."""
    if not README.is_file():
        return
    verdicts = spec.check(spec.load(block), figs)
    rows = ["| parameter | brief | active | worst measured | status |", "|---|---|---|---|---|"]
    for v in verdicts:
        worst = f"{v.worst:.4g} {v.row.unit}" if v.worst is not None else "-"
        rows.append(f"| {v.row.parameter} | {v.row.brief} | {v.row.active} | {worst} | {v.status} |")
    stamp = time.strftime("%Y-%m-%d")
    block_text = f"<!-- status:{block} -->\n_{block}, CI corners, measured {stamp}_\n\n" + "\n".join(rows) + \
        f"\n<!-- /status:{block} -->"
    text = README.read_text()
    pat = re.compile(rf"<!-- status:{block} -->.*?<!-- /status:{block} -->", re.S)
    if pat.search(text):
        README.write_text(pat.sub(lambda m: block_text, text))


# ------------------------------------------------------------------ never a poorer report
PLACEHOLDER = "_"          # a section body that is only an italic note says nothing was measured
KEPT_NOTE = "_Kept from the previous report: not recomputed by the run that wrote this file._"


def _sections(text: str) -> list[tuple[str, str]]:
    """[(heading line, body)] split at '## ' headings; the text before the first is ('', body)."""
    parts = re.split(r"^(## .*)$", text, flags=re.M)
    out = [("", parts[0])]
    out += [(parts[i], parts[i + 1]) for i in range(1, len(parts), 2)]
    return out


def _empty(body: str) -> bool:
    lines = [l.strip() for l in body.splitlines() if l.strip() and l.strip() != KEPT_NOTE]
    return not lines or all(l.startswith(PLACEHOLDER) and l.endswith("_") for l in lines)


def keep_sections(old: str, new: str) -> tuple[str, list[str]]:
    """`new` with every '## ' section that it has only as a placeholder taken from `old`
    (marked as kept).  A generator writes every section, a placeholder where it has nothing,
    so a renamed or dropped heading is never resurrected.  Returns the text and the
    titles kept."""
    old_s = dict(_sections(old))
    new_s = _sections(new)
    kept = []
    merged = []
    for h, body in new_s:
        if h and _empty(body) and h in old_s and not _empty(old_s[h]):
            body = _mark(old_s[h])
            kept.append(h[3:])
        merged.append((h, body))
    return "".join(h + b for h, b in merged), kept


def _mark(body: str) -> str:
    if KEPT_NOTE in body:
        return body
    return "\n\n" + KEPT_NOTE + "\n\n" + body.lstrip("\n")


def write_keeping(path: Path, text: str) -> Path:
    """Write a generated report, keeping from the file it replaces every '## ' section
    that this run has only as a placeholder (an italic line such as '_no layout yet_').
    Written whole or not at all."""
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.is_file():
        text, kept = keep_sections(path.read_text(), text)
        for title in kept:
            print(f"{path.name}: kept section '{title}' from the previous file (not recomputed in this run)")
    tmp = path.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path
