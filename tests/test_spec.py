"""Specification tables and the checker."""
import json
import math
from pathlib import Path

import pytest

from impar import spec

FIXED = json.loads((Path(__file__).parent / "fixtures" / "spec_fixed.json").read_text())


@pytest.mark.parametrize("block", ["bandgap", "ldo", "vthref"])
def test_table_is_fixed(block, capsys):
    rows = {r.key: r for r in spec.load(block)}
    for key, fixed in FIXED[block].items():
        assert key in rows, f"spec/{block}.csv: row '{key}' was removed"
        r = rows[key]
        lim = (str(r.active_min if r.active_min is not None else ""), str(r.active_max if r.active_max is not None else ""))
        moved = any(_num(a) != _num(b) for a, b in zip(lim, (fixed["active_min"], fixed["active_max"])))
        if moved:
            assert r.reason and r.reason != fixed["reason"], \
                f"spec/{block}.csv: '{key}' active limit changed without a new written reason"
        print(f"{block:8s} {key:16s} brief {r.brief:14s} active {r.active}")
    out = capsys.readouterr().out
    assert "brief" in out


def _num(x):
    return None if x in ("", "None") else float(x)


def test_reason_required_when_limits_differ(tmp_path):
    p = tmp_path / "x.csv"
    p.write_text(",".join(spec.COLUMNS) + "\nq,Q,V,c,1,2,1.5,2,\n")
    with pytest.raises(spec.SpecError, match="without a reason"):
        spec.load("x", p)


def test_malformed_row_names_file_and_line(tmp_path):
    p = tmp_path / "bad.csv"
    p.write_text(",".join(spec.COLUMNS) + "\nq,Q,V,c,1,2,abc,2,r\n")
    with pytest.raises(spec.SpecError, match=r"bad.csv line 2: 'abc' is not a number"):
        spec.load("x", p)


def test_planted_out_of_range_figure_fails():
    rows = spec.load("bandgap")
    figs = {"iq_ua": [("tt 27C", 5.0), ("ss 125C", 25.0)]}
    v = {x.row.key: x for x in spec.check(rows, figs)}
    assert v["iq_ua"].status == "FAIL" and v["iq_ua"].worst == 25.0
    assert v["iq_ua"].margin == pytest.approx(-5.0)


def test_in_range_figure_passes():
    rows = spec.load("bandgap")
    v = {x.row.key: x for x in spec.check(rows, {"iq_ua": [("tt", 5.0)]})}
    assert v["iq_ua"].status == "PASS"


def test_missing_figure_is_not_measured_and_fails():
    rows = spec.load("bandgap")
    verdicts = spec.check(rows, {"iq_ua": [("tt", 5.0)]})
    v = {x.row.key: x for x in verdicts}
    assert v["tc_ppm"].status == "NOT MEASURED"
    assert not spec.passed(verdicts)


def test_infinite_figure_fails():
    rows = spec.load("bandgap")
    v = {x.row.key: x for x in spec.check(rows, {"tstart_us": [("tt", math.inf)]})}
    assert v["tstart_us"].status == "FAIL"


def test_table_prints_brief_beside_active():
    rows = spec.load("bandgap")
    text = spec.table(spec.check(rows, {}))
    assert "brief" in text and "active" in text and "NOT MEASURED" in text
