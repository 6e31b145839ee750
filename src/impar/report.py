"""Short results reports (docs/<block>-results.md) and the README's status table,
written from measured figures only."""
from __future__ import annotations

import re
import time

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
