"""Measured figures on disk: build/results/<name>.json, written whole or not at all.

A few results are expensive and not recomputed by every run (the 500-sample yield
against supply, the top-level bench, the layout sign-off).  The reports must not lose
them on a fresh clone, so each is also kept as a small committed summary in
docs/data/<name>.json (`publish`), and readers take the richer of the two (`best`).
A summary is never replaced by a poorer one: fewer figures, fewer conditions or
fewer samples keep the committed file.
"""
from __future__ import annotations

import json
import math
import os
from pathlib import Path

from .ngspice import BUILD, ROOT

RESULTS = BUILD / "results"
SUMMARIES = ROOT / "docs" / "data"
# results that the reports read but that not every run recomputes
PUBLISHED = ("bandgap_yield", "top_bench", "bandgap_layout", "ldo_layout", "vthref_layout")


def _clean(v):
    if isinstance(v, float) and (math.isinf(v) or math.isnan(v)):
        return str(v)
    return v


def _write(path: Path, data: dict) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(tmp, path)   # a failed run never leaves half a file over a good one
    return path


def save(name: str, figures: dict, extra: dict | None = None, folder: Path | None = None) -> Path:
    data = {"figures": {k: [[lab, _clean(v)] for lab, v in vals] for k, vals in figures.items()},
            "extra": extra or {}}
    path = _write((folder or RESULTS) / f"{name}.json", data)
    if name in PUBLISHED and folder is None:
        publish(name)
    return path


def save_plain(name: str, data: dict) -> Path:
    """A plain dict of figures (e.g. the layout sign-off), published like `save`."""
    path = _write(RESULTS / f"{name}.json", data)
    if name in PUBLISHED:
        publish(name)
    return path


def _figures(data: dict) -> dict:
    return {k: [(lab, float(v)) for lab, v in vals] for k, vals in data["figures"].items()}


def load(name: str, folder: Path | None = None) -> tuple[dict, dict]:
    path = (folder or RESULTS) / f"{name}.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no results (run the characterisation first)")
    data = json.loads(path.read_text())
    return _figures(data), data.get("extra", {})


# ------------------------------------------------------------------ committed summaries
def poorer(new: dict, old: dict) -> list[str]:
    """What `new` lacks against `old` (empty list: new is at least as rich).

    Works on both forms kept here: {"figures": {key: [[label, value], ...]}, "extra": {...}}
    and a plain dict of figures (the layout summary).  Richness is coverage, not values:
    a figure that got worse is still a measurement and replaces the old one."""
    lacks = []
    if "figures" in old:
        nf, of = new.get("figures", {}), old["figures"]
        for key, vals in of.items():
            if key not in nf:
                lacks.append(f"figure {key}")
            elif len(nf[key]) < len(vals):
                lacks.append(f"{key}: {len(nf[key])} conditions, had {len(vals)}")
        ns, os_ = new.get("extra", {}).get("samples"), old.get("extra", {}).get("samples")
        if os_ is not None and (ns is None or ns < os_):
            lacks.append(f"{ns} samples, had {os_}")
    else:
        lacks += [f"field {k}" for k in old if k not in new and k != "source"]   # source: a note, not a figure
    return lacks


def publish(name: str, data: dict | None = None) -> Path | None:
    """Copy build/results/<name>.json (or `data`) to docs/data/<name>.json unless the
    committed summary is richer.  Returns the path written, or None if kept."""
    if data is None:
        data = json.loads((RESULTS / f"{name}.json").read_text())
    path = SUMMARIES / f"{name}.json"
    if path.is_file():
        lacks = poorer(data, json.loads(path.read_text()))
        if lacks:
            shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
            print(f"kept {shown}: this run's {name} is poorer ({'; '.join(lacks)})")
            return None
    return _write(path, data)


def best(name: str) -> dict | None:
    """The richer of build/results/<name>.json and the committed docs/data/<name>.json
    (the run's own file when both are as rich); None when neither exists."""
    run = RESULTS / f"{name}.json"
    kept = SUMMARIES / f"{name}.json"
    new = json.loads(run.read_text()) if run.is_file() else None
    old = json.loads(kept.read_text()) if kept.is_file() else None
    if new is None or old is None:
        return new or old
    return old if poorer(new, old) else new
