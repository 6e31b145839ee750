"""Measured figures on disk: build/results/<name>.json, written whole or not at all."""
from __future__ import annotations

import json
import math
import os
from pathlib import Path

from .ngspice import BUILD

RESULTS = BUILD / "results"


def _clean(v):
    if isinstance(v, float) and (math.isinf(v) or math.isnan(v)):
        return str(v)
    return v


def save(name: str, figures: dict, extra: dict | None = None) -> Path:
    RESULTS.mkdir(parents=True, exist_ok=True)
    path = RESULTS / f"{name}.json"
    data = {"figures": {k: [[lab, _clean(v)] for lab, v in vals] for k, vals in figures.items()},
            "extra": extra or {}}
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1))
    os.replace(tmp, path)   # a failed run never leaves half a file over a good one
    return path


def load(name: str) -> tuple[dict, dict]:
    path = RESULTS / f"{name}.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no results (run the characterisation first)")
    data = json.loads(path.read_text())
    figs = {k: [(lab, float(v)) for lab, v in vals] for k, vals in data["figures"].items()}
    return figs, data.get("extra", {})
