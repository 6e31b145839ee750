"""The one list of figures not yet met, computed from spec/targets.csv and measured results.

spec/targets.csv holds design targets beside the limits of spec/<block>.csv: tighter
figures a block is meant to reach, one row per (block, figure key, where), each naming
the issue that asks for it and why it is not met yet.  Adding a target is adding a row.

    block,key,target_min,target_max,where,issue,reason

- key: a figure key the characterisation writes (spec/<block>.csv keys or reported-only
  figures such as ldo overshoot_mv).
- where: "pre-layout" (the schematic, results <block>_sch), "pre-layout rtc" (the
  schematic with the intended resistor tempco, <block>_rtc) or "post-layout" (the
  RC-extracted netlist, <block>_ext), then after a comma which conditions count:
  "every corner" for all of them, or text that must appear in a condition label
  (e.g. "post-layout, tt 27C").
- reason: why the target is not met yet.  It may stay empty while the target is met;
  a listed row without one fails `make test`.

For each target the worst measured value decides: met, the target drops out; missed
or not measured, it is a row of the list.  `make` writes the list to docs/unmet.md;
`make test` prints the list of its own run and fails if a listed row has no reason or
if docs/unmet.md holds a row that run meets; `make release` refuses while the list has
a row.

    python -m impar.unmet [show|write|release]
"""
from __future__ import annotations

import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import results, spec
from .ngspice import ROOT

TARGETS = spec.SPEC_DIR / "targets.csv"
COLUMNS = ["block", "key", "target_min", "target_max", "where", "issue", "reason"]
LIST = ROOT / "docs" / "unmet.md"
RELEASE = ROOT / "docs" / "release.md"
RUN_RESULTS = results.RESULTS / "test"       # figures measured by the last pytest session
STAGES = {"pre-layout": "sch", "pre-layout rtc": "rtc", "post-layout": "ext",
          # the bandgap with its trim fixed at either end of the range (issue 14: every row at every code)
          "pre-layout trim code -4": "code_-4", "pre-layout trim code 3": "code_3",
          "post-layout trim code -4": "extcode_-4", "post-layout trim code 3": "extcode_3"}
EVERY = ("every corner", "every condition", "")
# units of reported-only figures, read from the key's suffix (spec rows give their own)
SUFFIX_UNITS = {"_mv": "mV", "_v": "V", "_ua": "uA", "_ma": "mA", "_us": "us", "_db": "dB", "_deg": "deg",
                "_pct": "%", "_ppm": "ppm/C", "_pf": "pF", "_mhz": "MHz", "_mv_per_v": "mV/V"}


class TargetError(ValueError):
    pass


@dataclass(frozen=True)
class Target:
    block: str
    key: str
    target_min: float | None
    target_max: float | None
    where: str
    issue: str
    reason: str

    @property
    def stage(self) -> str:
        return self.where.split(",")[0].strip()

    @property
    def dut(self) -> str:
        return STAGES[self.stage]

    @property
    def conditions(self) -> str:
        """Text a condition label must contain; '' for every condition."""
        rest = self.where.split(",", 1)[1].strip() if "," in self.where else ""
        return "" if rest.lower() in EVERY else rest

    @property
    def ident(self) -> tuple[str, str, str]:
        return self.block, self.key, self.where

    @property
    def unit(self) -> str:
        try:
            rows = {r.key: r for r in spec.load(self.block)}
        except spec.SpecError:
            rows = {}
        if self.key in rows:
            return rows[self.key].unit
        ends = [s for s in SUFFIX_UNITS if self.key.endswith(s)]
        return SUFFIX_UNITS[max(ends, key=len)] if ends else ""

    @property
    def text(self) -> str:
        lo, hi, u = self.target_min, self.target_max, self.unit
        if lo is not None and hi is not None:
            return f"{lo:g} .. {hi:g} {u}".strip()
        return (f">= {lo:g} {u}" if lo is not None else f"<= {hi:g} {u}").strip()

    def margin(self, value: float) -> float:
        """Distance inside the target, positive when met; -inf for a figure that is not a number."""
        if value is None or not math.isfinite(value):
            return -math.inf
        m = math.inf
        if self.target_min is not None:
            m = min(m, value - self.target_min)
        if self.target_max is not None:
            m = min(m, self.target_max - value)
        return m


def _num(text: str, where: str, column: str) -> float | None:
    text = text.strip()
    if text == "":
        return None
    try:
        return float(text)
    except ValueError:
        raise TargetError(f"{where}: {column} '{text}' is not a number") from None


def load_targets(path: Path | None = None) -> list[Target]:
    path = Path(path or TARGETS)
    if not path.is_file():
        raise TargetError(f"{_rel(path)}: targets table not found")
    with path.open(newline="") as fh:
        reader = csv.DictReader(fh)
        if reader.fieldnames != COLUMNS:
            raise TargetError(f"{_rel(path)} line 1: header must be {','.join(COLUMNS)}")
        targets = []
        seen = {}
        for i, raw in enumerate(reader, start=2):
            where = f"{_rel(path)} line {i}"
            if None in raw.values() or None in raw:
                raise TargetError(f"{where}: wrong number of fields (expected {len(COLUMNS)})")
            t = Target(raw["block"].strip(), raw["key"].strip(),
                       _num(raw["target_min"], where, "target_min"), _num(raw["target_max"], where, "target_max"),
                       raw["where"].strip(), raw["issue"].strip().lstrip("#"), raw["reason"].strip())
            if not t.block or not t.key:
                raise TargetError(f"{where}: block and key must not be empty")
            if not (spec.SPEC_DIR / f"{t.block}.csv").is_file():
                raise TargetError(f"{where}: block '{t.block}' has no spec/{t.block}.csv")
            if t.target_min is None and t.target_max is None:
                raise TargetError(f"{where}: target '{t.key}' has neither target_min nor target_max")
            if t.target_min is not None and t.target_max is not None and t.target_min > t.target_max:
                raise TargetError(f"{where}: target_min {t.target_min:g} is above target_max {t.target_max:g}")
            if t.stage not in STAGES:
                raise TargetError(f"{where}: where '{t.where}' must start with pre-layout or post-layout "
                                  "(or 'pre-layout rtc': the intended resistor tempco, or '<stage> trim code "
                                  "-4' / '... 3': the trim's range ends; then optionally ', every corner' or a "
                                  "condition)")
            if not t.issue.isdigit():
                raise TargetError(f"{where}: issue '{raw['issue'].strip()}' must be an issue number")
            if t.ident in seen:
                raise TargetError(f"{where}: same block, key and where as line {seen[t.ident]}")
            seen[t.ident] = i
            targets.append(t)
    return targets


# ------------------------------------------------------------------ measured figures
@dataclass
class Measured:
    """Figures of one block and DUT and the file (or run) they came from."""
    figures: dict
    source: str


@dataclass
class Outcome:
    target: Target
    status: str                 # "met", "missed", "not measured"
    worst: float | None = None
    label: str = ""             # condition of the worst value
    source: str = ""

    @property
    def listed(self) -> bool:
        return self.status != "met"


def evaluate(targets: list[Target], measured: dict[tuple[str, str], Measured]) -> list[Outcome]:
    """Every target against the worst value measured where it asks; `measured` maps
    (block, dut) to its figures."""
    out = []
    for t in targets:
        m = measured.get((t.block, t.dut))
        vals = [(lab, v) for lab, v in (m.figures.get(t.key, []) if m else []) if t.conditions in lab]
        if not vals:
            out.append(Outcome(t, "not measured", source=m.source if m else ""))
            continue
        score, lab, worst = min(((t.margin(v), lab, v) for lab, v in vals), key=lambda x: x[0])
        out.append(Outcome(t, "met" if score >= 0 else "missed", worst, lab, m.source))
    return out


def _rel(path: Path) -> str:
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def saved(folders: tuple[Path, ...] = (results.RESULTS, RUN_RESULTS)) -> dict[tuple[str, str], Measured]:
    """The last saved figures of each block and DUT: of build/results/<block>_<dut>.json
    (written by `make`) and build/results/test/ (written by `make test`), for each
    figure key the newest file that holds it."""
    out = {}
    for block in sorted({t.block for t in load_targets()} | {p.stem for p in spec.SPEC_DIR.glob("*.csv")
                                                              if p != TARGETS}):
        for dut in STAGES.values():
            files = sorted((f / f"{block}_{dut}.json" for f in folders if (f / f"{block}_{dut}.json").is_file()),
                           key=lambda p: p.stat().st_mtime, reverse=True)
            if not files:
                continue
            figs, used = {}, []
            for p in files:                      # newest first: a key is taken from the newest file having it
                f, _ = results.load(p.stem, p.parent)
                new = {k: v for k, v in f.items() if k not in figs}
                if new:
                    figs.update(new)
                    used.append(_rel(p))
            out[(block, dut)] = Measured(figs, " + ".join(used))
    return out


# ------------------------------------------------------------------ the list as text
def _fmt(v: float | None) -> str:
    return spec._fmt(v) if v is not None else "-"


def _cell(text: str) -> str:
    return text.replace("|", "/").replace("\n", " ")


def rows(outcomes: list[Outcome]) -> list[list[str]]:
    """Cells of the listed outcomes: block, figure, target, measured worst, where, issue, reason."""
    out = []
    for o in outcomes:
        if not o.listed:
            continue
        t = o.target
        meas = "not measured" if o.status == "not measured" else f"{_fmt(o.worst)} {t.unit} ({o.label})".replace(" ()", "")
        out.append([t.block, t.key, t.text, meas, t.where, f"#{t.issue}", t.reason or "(no reason given)"])
    return out


HEAD = ["block", "figure", "target", "measured worst", "where", "issue", "why not met yet"]


def markdown(outcomes: list[Outcome], sources: str = "") -> str:
    listed = rows(outcomes)
    lines = ["# Figures not yet met", "",
             "_Generated by `python -m impar.unmet write` (run by `make`) from spec/targets.csv and the last "
             "saved results; do not edit. A target met drops out; a target missed or not measured is a row. "
             "`make test` prints the list of its own run and fails if a row here is met or a row has no reason; "
             "`make release` refuses while this list has a row._", ""]
    if sources:
        lines += [f"Measured in: {sources}.", ""]
    if not listed:
        return "\n".join(lines + ["Every target of spec/targets.csv is met.", ""])
    lines += ["| " + " | ".join(HEAD) + " |", "|" + "---|" * len(HEAD)]
    lines += ["| " + " | ".join(_cell(c) for c in r) + " |" for r in listed]
    met = len(outcomes) - len(listed)
    lines += ["", f"{len(listed)} of {len(outcomes)} targets not met ({met} met).", ""]
    return "\n".join(lines)


def text(outcomes: list[Outcome], title: str = "== figures not yet met (spec/targets.csv) ==") -> str:
    """The list for a terminal: one block per row, the reason on its own line."""
    listed = rows(outcomes)
    out = [title]
    if not listed:
        out.append(f"none: all {len(outcomes)} targets met")
        return "\n".join(out)
    for b, k, tgt, meas, where, issue, reason in listed:
        out.append(f"{b:8s} {k:14s} target {tgt:14s} worst {meas}  [{where}, issue {issue}]")
        out.append(f"{'':9s}why: {reason}")
    out.append(f"{len(listed)} of {len(outcomes)} targets not met")
    return "\n".join(out)


def sources(measured: dict[tuple[str, str], Measured]) -> str:
    return "; ".join(f"{b} {d}: {m.source}" for (b, d), m in sorted(measured.items()))


def read_list(path: Path = LIST) -> list[dict]:
    """The rows of a committed list (docs/unmet.md) as dicts keyed by HEAD."""
    if not path.is_file():
        return []
    out = []
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith("| ") or line.startswith("| block |"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != len(HEAD):
            raise TargetError(f"{_rel(path)} line {n}: {len(cells)} cells, expected {len(HEAD)} (regenerate it)")
        out.append(dict(zip(HEAD, cells)))
    return out


def problems(outcomes: list[Outcome], committed: list[dict]) -> list[str]:
    """Why `make test` fails: a listed row without a reason, or a committed row that
    this run meets (stale) or that no target asks for any more."""
    bad = []
    for o in outcomes:
        if o.listed and not o.target.reason:
            bad.append(f"spec/targets.csv: {o.target.block} {o.target.key} ({o.target.where}) is listed "
                       f"({o.status}) without a reason")
    by_id = {(o.target.block, o.target.key, o.target.where): o for o in outcomes}
    for r in committed:
        o = by_id.get((r["block"], r["figure"], r["where"]))
        if o is None:
            bad.append(f"{_rel(LIST)}: row {r['block']} {r['figure']} ({r['where']}) has no target in "
                       "spec/targets.csv (regenerate: python -m impar.unmet write)")
        elif o.status == "met":
            bad.append(f"{_rel(LIST)}: row {r['block']} {r['figure']} ({r['where']}) is stale: this run meets "
                       f"it ({_fmt(o.worst)} {o.target.unit} against {o.target.text}); regenerate with "
                       "`python -m impar.unmet write` after `make`")
        if not r["why not met yet"] or r["why not met yet"] == "(no reason given)":
            bad.append(f"{_rel(LIST)}: row {r['block']} {r['figure']} ({r['where']}) has no reason")
    return bad


def write(path: Path = LIST, measured: dict | None = None) -> tuple[Path, list[Outcome]]:
    measured = saved() if measured is None else measured
    outcomes = evaluate(load_targets(), measured)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(markdown(outcomes, sources(measured)))
    return path, outcomes


# ------------------------------------------------------------------ release
def release(path: Path = RELEASE) -> bool:
    """Write docs/release.md (spec tables, pre- and post-layout, of every block) only
    when no target is listed and every spec row passes; otherwise print why and refuse."""
    measured = saved()
    outcomes = evaluate(load_targets(), measured)
    listed = [o for o in outcomes if o.listed]
    blocks = sorted(p.stem for p in spec.SPEC_DIR.glob("*.csv") if p != TARGETS)
    refusals = []
    tables = []
    for block in blocks:
        rows_ = spec.load(block)
        tables += [f"## {block}", ""]
        for dut, stage in (("sch", "pre-layout (schematic)"), ("ext", "post-layout (RC-extracted layout)")):
            m = measured.get((block, dut))
            if m is None:
                if dut == "sch":
                    refusals.append(f"{block}: no pre-layout results (run `make`)")
                tables += [f"### {block}, {stage}", "", f"_no {stage} results: "
                           + ("no layout of this block yet_" if dut == "ext" else "not characterised_"), ""]
                continue
            verdicts = spec.check(rows_, m.figures)
            refusals += [f"{block} {dut}: spec row {v.row.key} {v.status}" for v in verdicts if v.status != "PASS"]
            tables += [f"### {block}, {stage}", "", f"From {m.source}.", "", spec.markdown(verdicts), ""]
    if listed or refusals:
        print(text(outcomes))
        for r in refusals:
            print(f"release: {r}")
        print(f"release refused: {len(listed)} figures not met, {len(refusals)} spec problems "
              f"(nothing written; the list: {_rel(LIST)})")
        return False
    met = ["| block | figure | target | worst measured | where |", "|---|---|---|---|---|"]
    met += [f"| {o.target.block} | {o.target.key} | {o.target.text} | {_fmt(o.worst)} {o.target.unit} ({o.label}) | "
            f"{o.target.where} |" for o in outcomes]
    head = ["# Release", "",
            "_Written by `make release` from the last saved results; it tags nothing. Written only because every "
            "spec row passes and no design target of spec/targets.csv is open._", "",
            "## Design targets (all met)", ""] + met + [""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(head + tables))
    print(f"release: wrote {_rel(path)}")
    return True


def main(argv=None) -> int:
    import argparse

    p = argparse.ArgumentParser(prog="impar.unmet", description="the list of figures not yet met")
    p.add_argument("cmd", nargs="?", default="show", choices=["show", "write", "release"],
                   help="show: print the list from the last saved results; write: also write docs/unmet.md; "
                        "release: refuse while the list has a row, else write docs/release.md")
    args = p.parse_args(argv)
    try:
        if args.cmd == "release":
            return 0 if release() else 1
        if args.cmd == "write":
            path, outcomes = write()
            print(text(outcomes))
            print(f"wrote {_rel(path)}")
        else:
            measured = saved()
            print(text(evaluate(load_targets(), measured)))
            print(f"measured in: {sources(measured) or 'nothing saved yet (run make)'}")
    except (TargetError, spec.SpecError, FileNotFoundError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
