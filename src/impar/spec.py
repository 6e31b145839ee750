"""Specification tables (spec/<block>.csv) and the checker.

Each row: key, parameter, unit, condition, brief_min, brief_max, active_min,
active_max, reason.  An empty limit means "no limit on that side"; a row whose
active limits differ from the brief's must give its reason.  The checker holds
measured figures (key -> [(condition label, value), ...]) against the active
limits and never passes a row that was not measured.
"""
from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from .ngspice import ROOT

SPEC_DIR = ROOT / "spec"
COLUMNS = ["key", "parameter", "unit", "condition", "brief_min", "brief_max",
           "active_min", "active_max", "reason"]


class SpecError(ValueError):
    pass


def _num(text: str, where: str) -> float | None:
    text = text.strip()
    if text == "":
        return None
    try:
        return float(text)
    except ValueError:
        raise SpecError(f"{where}: '{text}' is not a number") from None


@dataclass(frozen=True)
class Row:
    key: str
    parameter: str
    unit: str
    condition: str
    brief_min: float | None
    brief_max: float | None
    active_min: float | None
    active_max: float | None
    reason: str

    def limit_text(self, lo, hi) -> str:
        if lo is not None and hi is not None:
            return f"{lo:g} .. {hi:g}" if lo != hi else f"= {lo:g}"
        if lo is not None:
            return f">= {lo:g}"
        if hi is not None:
            return f"<= {hi:g}"
        return "-"

    @property
    def brief(self) -> str:
        return self.limit_text(self.brief_min, self.brief_max) if (
            self.brief_min is not None or self.brief_max is not None) else "(added)"

    @property
    def active(self) -> str:
        return self.limit_text(self.active_min, self.active_max)

    def margin(self, value: float) -> float:
        """Distance to the nearest active limit, positive inside, in the row's unit."""
        if value is None or (isinstance(value, float) and math.isnan(value)):
            return -math.inf
        m = math.inf
        if self.active_min is not None:
            m = min(m, value - self.active_min)
        if self.active_max is not None:
            m = min(m, self.active_max - value)
        return m


def load(block: str, path: Path | None = None) -> list[Row]:
    path = Path(path or SPEC_DIR / f"{block}.csv")
    if not path.is_file():
        raise SpecError(f"{path}: spec table not found")
    with path.open(newline="") as fh:
        reader = csv.DictReader(fh)
        if reader.fieldnames != COLUMNS:
            raise SpecError(f"{path}: header must be {','.join(COLUMNS)}")
        rows = []
        for i, raw in enumerate(reader, start=2):
            where = f"{path.name} line {i}"
            if None in raw.values() or None in raw:
                raise SpecError(f"{where}: wrong number of fields")
            if not raw["key"].strip() or not raw["parameter"].strip():
                raise SpecError(f"{where}: key and parameter must not be empty")
            row = Row(raw["key"].strip(), raw["parameter"].strip(), raw["unit"].strip(),
                      raw["condition"].strip(),
                      _num(raw["brief_min"], where), _num(raw["brief_max"], where),
                      _num(raw["active_min"], where), _num(raw["active_max"], where),
                      raw["reason"].strip())
            if row.active_min is None and row.active_max is None:
                raise SpecError(f"{where}: row '{row.key}' has no active limit")
            changed = (row.brief_min, row.brief_max) != (row.active_min, row.active_max)
            if changed and not row.reason:
                raise SpecError(f"{where}: row '{row.key}' differs from the brief without a reason")
            rows.append(row)
    keys = [r.key for r in rows]
    dup = {k for k in keys if keys.count(k) > 1}
    if dup:
        raise SpecError(f"{path}: duplicate keys {', '.join(sorted(dup))}")
    return rows


@dataclass
class Verdict:
    row: Row
    values: list          # [(label, value)]
    worst: float | None   # worst value (by margin)
    margin: float | None
    status: str           # PASS, FAIL, NOT MEASURED


def check(rows: list[Row], figures: dict[str, list]) -> list[Verdict]:
    out = []
    for row in rows:
        vals = [(lab, v) for lab, v in figures.get(row.key, [])]
        if not vals:
            out.append(Verdict(row, [], None, None, "NOT MEASURED"))
            continue
        scored = [(row.margin(v), lab, v) for lab, v in vals]
        m, _lab, worst = min(scored, key=lambda x: x[0])
        status = "PASS" if m >= 0 and all(math.isfinite(v) for _, v in vals) else "FAIL"
        out.append(Verdict(row, vals, worst, m, status))
    return out


def _fmt(v: float) -> str:
    if v is None:
        return "-"
    if isinstance(v, float) and (math.isinf(v) or math.isnan(v)):
        return str(v)
    a = abs(v)
    return f"{v:.4g}" if a >= 1e-3 or a == 0 else f"{v:.3e}"


def table(verdicts: list[Verdict], title: str = "") -> str:
    """parameter | brief | active | measured at each condition | worst margin | status."""
    lines = []
    if title:
        lines.append(title)
    head = ["parameter", "unit", "brief", "active", "measured (condition: value)", "worst margin", "status"]
    rows = []
    for v in verdicts:
        meas = "; ".join(f"{lab}: {_fmt(val)}" for lab, val in v.values) or "-"
        rows.append([v.row.parameter, v.row.unit, v.row.brief, v.row.active, meas,
                     _fmt(v.margin) if v.margin is not None else "-", v.status])
    widths = [min(max(len(str(r[i])) for r in rows + [head]), 60 if i == 4 else 48) for i in range(len(head))]

    def line(cells):
        out = []
        for i, c in enumerate(cells):
            c = str(c)
            out.append(c.ljust(widths[i]) if len(c) <= widths[i] else c)
        return " | ".join(out)

    lines.append(line(head))
    lines.append("-+-".join("-" * w for w in widths))
    for r in rows:
        lines.append(line(r))
    n_fail = sum(v.status != "PASS" for v in verdicts)
    lines.append(f"{len(verdicts) - n_fail} of {len(verdicts)} rows PASS" +
                 (f"; {n_fail} FAIL or NOT MEASURED" if n_fail else ""))
    return "\n".join(lines)


def markdown(verdicts: list[Verdict]) -> str:
    out = ["| parameter | unit | brief | active | measured (condition: value) | worst margin | status |",
           "|---|---|---|---|---|---|---|"]
    for v in verdicts:
        meas = "<br>".join(f"{lab}: {_fmt(val)}" for lab, val in v.values) or "-"
        out.append(f"| {v.row.parameter} | {v.row.unit} | {v.row.brief} | {v.row.active} | {meas} | "
                   f"{_fmt(v.margin) if v.margin is not None else '-'} | **{v.status}** |")
    return "\n".join(out)


def passed(verdicts: list[Verdict]) -> bool:
    return all(v.status == "PASS" for v in verdicts)


def side_by_side(pre: list[Verdict], post: list[Verdict], title: str = "") -> str:
    """parameter | brief | active | pre worst (status) | post worst (status)."""
    head = ["parameter", "unit", "brief", "active", "pre-layout worst", "post-layout worst"]
    rows = []
    for a, b in zip(pre, post):
        rows.append([a.row.parameter[:48], a.row.unit, a.row.brief, a.row.active,
                     f"{_fmt(a.worst)} {a.status}", f"{_fmt(b.worst)} {b.status}"])
    widths = [max(len(str(r[i])) for r in rows + [head]) for i in range(len(head))]
    lines = [title] if title else []
    lines.append(" | ".join(h.ljust(w) for h, w in zip(head, widths)))
    lines.append("-+-".join("-" * w for w in widths))
    lines += [" | ".join(str(c).ljust(w) for c, w in zip(r, widths)) for r in rows]
    return "\n".join(lines)
