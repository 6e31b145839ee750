"""The list of figures not yet met (impar.unmet): computed from planted figures, never typed."""
import pytest

from impar import unmet
from impar.unmet import Measured

HEADER = ",".join(unmet.COLUMNS)


def _targets(tmp_path, body, name="targets.csv"):
    p = tmp_path / name
    p.write_text(HEADER + "\n" + body)
    return unmet.load_targets(p)


TWO = ('bandgap,tc_ppm,,25,"pre-layout, every corner",11,first-order core\n'
       'ldo,pm_deg,55,,"pre-layout, every corner",15,least margin at ff -40 C\n')


def test_committed_targets_load():
    targets = unmet.load_targets()
    keys = {(t.block, t.key, t.stage) for t in targets}
    assert {("bandgap", "tc_ppm", "pre-layout"), ("bandgap", "tc_ppm", "post-layout"),
            ("bandgap", "psrr_1k_db", "pre-layout"), ("bandgap", "mc_sigma_pct", "pre-layout"),
            ("ldo", "pm_deg", "pre-layout")} <= keys
    assert all(t.issue.isdigit() for t in targets)


def test_missed_target_is_listed_and_met_target_drops_out(tmp_path):
    targets = _targets(tmp_path, TWO)
    measured = {("bandgap", "sch"): Measured({"tc_ppm": [("tt 27C", 20.0), ("ss 125C", 42.4)]}, "planted"),
                ("ldo", "sch"): Measured({"pm_deg": [("tt 27C 0mA", 62.0), ("ff -40C 0mA", 56.0)]}, "planted")}
    out = {o.target.key: o for o in unmet.evaluate(targets, measured)}
    assert out["tc_ppm"].status == "missed" and out["tc_ppm"].worst == 42.4 and out["tc_ppm"].label == "ss 125C"
    assert out["pm_deg"].status == "met"
    listed = unmet.rows(list(out.values()))
    assert [r[:4] for r in listed] == [["bandgap", "tc_ppm", "<= 25 ppm/C", "42.4 ppm/C (ss 125C)"]]
    # meeting it removes the row
    measured[("bandgap", "sch")] = Measured({"tc_ppm": [("tt 27C", 20.0), ("ss 125C", 24.9)]}, "planted")
    assert unmet.rows(unmet.evaluate(targets, measured)) == []


def test_target_not_measured_is_listed(tmp_path):
    targets = _targets(tmp_path, TWO)
    measured = {("bandgap", "sch"): Measured({"iq_ua": [("tt", 7.0)]}, "planted")}
    out = unmet.evaluate(targets, measured)
    assert [o.status for o in out] == ["not measured", "not measured"]
    assert all(r[3] == "not measured" for r in unmet.rows(out))


def test_post_layout_target_reads_the_extracted_results(tmp_path):
    targets = _targets(tmp_path, 'bandgap,tc_ppm,,25,"post-layout, every corner",11,wiring\n')
    sch_only = {("bandgap", "sch"): Measured({"tc_ppm": [("tt", 10.0)]}, "planted")}
    assert unmet.evaluate(targets, sch_only)[0].status == "not measured"
    both = {**sch_only, ("bandgap", "ext"): Measured({"tc_ppm": [("tt", 45.0)]}, "planted")}
    assert unmet.evaluate(targets, both)[0].worst == 45.0


def test_condition_filter_and_non_finite_values(tmp_path):
    targets = _targets(tmp_path, 'ldo,dip_mv,,100,"pre-layout, 5.5V",15,spike at 5.5 V\n')
    figs = {"dip_mv": [("tt 27C 3.3V", 90.0), ("tt 27C 5.5V", 95.0), ("ss 125C 5.5V", float("inf"))]}
    o = unmet.evaluate(targets, {("ldo", "sch"): Measured(figs, "planted")})[0]
    assert o.status == "missed" and o.label == "ss 125C 5.5V"
    figs["dip_mv"] = [("tt 27C 3.3V", 120.0), ("tt 27C 5.5V", 95.0)]
    assert unmet.evaluate(targets, {("ldo", "sch"): Measured(figs, "planted")})[0].status == "met"


def test_listed_row_without_reason_fails_the_check(tmp_path):
    targets = _targets(tmp_path, 'bandgap,psrr_1k_db,50,,"pre-layout, every corner",11,\n')
    out = unmet.evaluate(targets, {("bandgap", "sch"): Measured({"psrr_1k_db": [("tt", 45.8)]}, "planted")})
    bad = unmet.problems(out, [])
    assert len(bad) == 1 and "without a reason" in bad[0]
    # a met target needs no reason
    out = unmet.evaluate(targets, {("bandgap", "sch"): Measured({"psrr_1k_db": [("tt", 55.0)]}, "planted")})
    assert unmet.problems(out, []) == []


def test_committed_row_that_the_run_meets_is_stale(tmp_path):
    targets = _targets(tmp_path, TWO)
    missed = {("bandgap", "sch"): Measured({"tc_ppm": [("tt", 42.0)]}, "planted"),
              ("ldo", "sch"): Measured({"pm_deg": [("ff -40C 0mA", 54.9)]}, "planted")}
    committed = tmp_path / "unmet.md"
    committed.write_text(unmet.markdown(unmet.evaluate(targets, missed)))
    rows = unmet.read_list(committed)
    assert [(r["block"], r["figure"]) for r in rows] == [("bandgap", "tc_ppm"), ("ldo", "pm_deg")]
    assert unmet.problems(unmet.evaluate(targets, missed), rows) == []
    # the LDO now meets its target: its committed row is stale and fails the check
    now = {**missed, ("ldo", "sch"): Measured({"pm_deg": [("ff -40C 0mA", 58.0)]}, "planted")}
    bad = unmet.problems(unmet.evaluate(targets, now), rows)
    assert len(bad) == 1 and "ldo pm_deg" in bad[0] and "stale" in bad[0]
    # a committed row nothing asks for any more fails too
    bad = unmet.problems(unmet.evaluate(targets[:1], missed), rows)
    assert any("no target" in b for b in bad)


def test_committed_list_matches_its_generator():
    """docs/unmet.md parses, and every row names a target of spec/targets.csv with a reason."""
    ids = {(t.block, t.key, t.where) for t in unmet.load_targets()}
    for r in unmet.read_list():
        assert (r["block"], r["figure"], r["where"]) in ids, r
        assert r["why not met yet"] and r["why not met yet"] != "(no reason given)", r


@pytest.mark.parametrize("body,message", [
    ("bandgap,tc_ppm,,abc,pre-layout,11,r\n", r"targets.csv line 2: target_max 'abc' is not a number"),
    ("bandgap,tc_ppm,,,pre-layout,11,r\n", r"line 2: target 'tc_ppm' has neither"),
    ("bandgap,tc_ppm,30,25,pre-layout,11,r\n", r"line 2: target_min 30 is above target_max 25"),
    ("nosuch,tc_ppm,,25,pre-layout,11,r\n", r"line 2: block 'nosuch' has no spec/nosuch.csv"),
    ("bandgap,tc_ppm,,25,layout,11,r\n", r"line 2: where 'layout' must start with pre-layout or post-layout"),
    ("bandgap,tc_ppm,,25,pre-layout,soon,r\n", r"line 2: issue 'soon' must be an issue number"),
    ("bandgap,tc_ppm,,25,pre-layout,11\n", r"line 2: wrong number of fields"),
    ("bandgap,tc_ppm,,25,pre-layout,11,r\nbandgap,tc_ppm,,20,pre-layout,11,r\n",
     r"line 3: same block, key and where as line 2"),
])
def test_bad_targets_give_one_line_naming_file_and_line(tmp_path, body, message):
    with pytest.raises(unmet.TargetError, match=message) as e:
        _targets(tmp_path, body)
    assert "\n" not in str(e.value)


def test_wrong_header_names_the_file(tmp_path):
    p = tmp_path / "targets.csv"
    p.write_text("block,key,min,max,where,issue,reason\n")
    with pytest.raises(unmet.TargetError, match=r"targets.csv line 1: header must be block,key,target_min"):
        unmet.load_targets(p)


def test_adding_a_target_is_adding_a_row(tmp_path):
    """The LDO rows issue 15 will add: a reported-only figure (overshoot) needs nothing but its row."""
    targets = _targets(tmp_path, TWO + 'ldo,overshoot_mv,,100,"pre-layout, every corner",15,class-B path rings\n')
    o = unmet.evaluate(targets, {("ldo", "sch"): Measured({"overshoot_mv": [("tt 5->0mA", 306.0)]}, "planted")})
    assert o[2].status == "missed" and o[2].target.text == "<= 100 mV"


def test_release_refuses_while_a_row_is_listed(tmp_path, monkeypatch, capsys):
    targets = _targets(tmp_path, TWO)
    monkeypatch.setattr(unmet, "load_targets", lambda path=None: targets)
    monkeypatch.setattr(unmet, "saved", lambda: {})
    out = tmp_path / "release.md"
    assert not unmet.release(out)
    assert not out.exists()
    assert "release refused" in capsys.readouterr().out


def _passing(block):
    """A figure inside every active limit of spec/<block>.csv."""
    from impar import spec

    figs = {}
    for r in spec.load(block):
        lo, hi = r.active_min, r.active_max
        v = (lo + hi) / 2 if lo is not None and hi is not None else (lo + 1 if lo is not None else hi - 1e-3)
        figs[r.key] = [("planted", v)]
    return figs


def test_release_writes_spec_tables_when_nothing_is_open(tmp_path, monkeypatch):
    targets = _targets(tmp_path, TWO)
    bg = {**_passing("bandgap"), "tc_ppm": [("planted", 20.0)]}
    measured = {("bandgap", "sch"): Measured(bg, "planted sch"), ("bandgap", "ext"): Measured(bg, "planted ext"),
                ("ldo", "sch"): Measured({**_passing("ldo"), "pm_deg": [("planted", 60.0)]}, "planted"),
                ("vthref", "sch"): Measured(_passing("vthref"), "planted")}
    monkeypatch.setattr(unmet, "load_targets", lambda path=None: targets)
    monkeypatch.setattr(unmet, "saved", lambda: measured)
    out = tmp_path / "release.md"
    assert unmet.release(out)
    text = out.read_text()
    for head in ("## bandgap", "### bandgap, pre-layout", "### bandgap, post-layout", "### ldo, pre-layout",
                 "_no post-layout (RC-extracted layout) results: no layout of this block yet_"):
        assert head in text, head
    assert "FAIL" not in text and "NOT MEASURED" not in text
    # one spec row failing refuses the release too
    measured[("ldo", "sch")].figures["iq_ua"] = [("planted", 999.0)]
    assert not unmet.release(tmp_path / "again.md") and not (tmp_path / "again.md").exists()
