"""Reports are never worse after a run: sections a run did not recompute come from the
committed summaries (docs/data/) or are kept from the previous file; reports cite files
by repository-relative paths."""
import json
import os

import pytest

from impar import datasheet, results, spec
from impar.ngspice import ROOT


def _planted(block):
    """One figure inside every active limit (the datasheet only needs something to print)."""
    figs = {}
    for r in spec.load(block):
        lo, hi = r.active_min, r.active_max
        figs[r.key] = [("planted", (lo + hi) / 2 if lo is not None and hi is not None else
                        (lo + 1 if lo is not None else hi - 1e-3))]
    return figs


@pytest.fixture
def fresh_clone(tmp_path, monkeypatch):
    """build/results/ empty, as on a fresh clone."""
    monkeypatch.setattr(results, "RESULTS", tmp_path / "results")
    return tmp_path


def test_no_report_prints_a_machine_path():
    machine = [str(ROOT.parent) + "/", str(ROOT) + "/"]
    if os.environ.get("PDK_ROOT"):
        machine.append(os.environ["PDK_ROOT"])
    bad = [f"{p.relative_to(ROOT)} line {i}: {m}"
           for p in sorted((ROOT / "docs").rglob("*.md")) + [ROOT / "README.md"]
           for i, line in enumerate(p.read_text().splitlines(), start=1) for m in machine if m in line]
    assert not bad, "reports must cite repository-relative paths: " + "; ".join(bad)


@pytest.mark.parametrize("name", results.PUBLISHED)
def test_committed_summaries_exist(name):
    assert (results.SUMMARIES / f"{name}.json").is_file(), f"docs/data/{name}.json missing"


def test_fresh_clone_datasheet_keeps_yield_top_bench_and_layout(fresh_clone):
    path = datasheet.build("bandgap", figs=_planted("bandgap"), extra={}, path=fresh_clone / "ds.md")
    text = path.read_text()
    yv = json.loads((results.SUMMARIES / "bandgap_yield.json").read_text())
    assert f"Yield against supply ({yv['extra']['samples']} samples" in text
    top = text.split("## Bandgap feeding the LDO (top-level bench)")[1].split("\n## ")[0]
    assert "dip_mv" in top and "not run yet" not in top
    lay = text.split("## Layout")[1].split("\n## ")[0]
    assert "full-deck DRC errors" in lay


def test_placeholder_section_is_kept_from_the_previous_datasheet(fresh_clone, monkeypatch):
    path = fresh_clone / "ds.md"
    datasheet.build("bandgap", figs=_planted("bandgap"), extra={}, path=path)
    before = path.read_text()
    # a run that has no top-level bench, no layout and no yield: the sections stay
    monkeypatch.setattr(results, "best", lambda name: None)
    datasheet.build("bandgap", figs=_planted("bandgap"), extra={}, path=path)
    after = path.read_text()
    for head in ("## Layout", "## Bandgap feeding the LDO (top-level bench)"):
        old = before.split(head)[1].split("\n## ")[0]
        new = after.split(head)[1].split("\n## ")[0]
        assert datasheet.KEPT_NOTE in new and old.strip() in new, head
    assert "top-level bench not run yet" not in after
    # the spec table is always rewritten from this run's figures
    assert datasheet.verify(path, "bandgap", _planted("bandgap")) == []


def test_keep_sections_leaves_measured_sections_alone():
    old = "# x\n\n## A\n\nold figure 1\n\n## B\n\nold figure 2\n"
    new = "# x\n\n## A\n\nnew figure 1\n\n## B\n\n_nothing measured_\n"
    text, kept = datasheet.keep_sections(old, new)
    assert kept == ["B"]
    assert "new figure 1" in text and "old figure 1" not in text and "old figure 2" in text


def test_publish_never_replaces_a_richer_summary(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "SUMMARIES", tmp_path / "data")
    monkeypatch.setattr(results, "RESULTS", tmp_path / "results")
    rich = {"figures": {"yield_vs_vdd": [["2.0V", 99.0], ["2.5V", 100.0]]}, "extra": {"samples": 500}}
    assert results.publish("bandgap_yield", rich)
    poor = {"figures": {"yield_vs_vdd": [["2.5V", 100.0]]}, "extra": {"samples": 500}}
    assert results.publish("bandgap_yield", poor) is None
    fewer = {"figures": {"yield_vs_vdd": [["2.0V", 98.0], ["2.5V", 100.0]]}, "extra": {"samples": 20}}
    assert results.publish("bandgap_yield", fewer) is None
    # a run's own poorer file is not what the reports read
    results.save("bandgap_yield", {"yield_vs_vdd": [("2.5V", 90.0)]}, {"samples": 20})
    assert results.best("bandgap_yield")["figures"]["yield_vs_vdd"][0] == ["2.0V", 99.0]
    # as rich, with worse values: a measurement, it replaces the summary
    worse = {"figures": {"yield_vs_vdd": [["2.0V", 90.0], ["2.5V", 95.0]]}, "extra": {"samples": 500}}
    assert results.publish("bandgap_yield", worse)
    assert json.loads((tmp_path / "data" / "bandgap_yield.json").read_text()) == worse
