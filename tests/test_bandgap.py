"""Bandgap against spec/bandgap.csv: schematic, resistor-tempco variant, planted faults."""
import pytest

from impar import bandgap, spec
from impar.faults import FAULTS
from impar.flow import vref_nominal


def _verdicts(figs):
    return {v.row.key: v for v in spec.check(spec.load("bandgap"), figs)}


def test_schematic_meets_every_row(bg_sch):
    figs, _, _ = bg_sch
    verdicts = spec.check(spec.load("bandgap"), figs)
    print(spec.table(verdicts, "bandgap (sch), CI short form"))
    assert spec.passed(verdicts), [v.row.key for v in verdicts if v.status != "PASS"]


def test_resistor_tempco_variant_meets_every_row(bg_rtc):
    figs, _, _ = bg_rtc
    verdicts = spec.check(spec.load("bandgap"), figs)
    print(spec.table(verdicts, "bandgap (rtc: intended res_xhigh_po tempco), CI short form"))
    assert spec.passed(verdicts), [v.row.key for v in verdicts if v.status != "PASS"]


def test_tempco_variant_changes_the_circuit(bg_sch, bg_rtc):
    """The rtc transform must really apply a tempco: the TC figures differ."""
    a = dict(bg_sch[0]["tc_ppm"])
    b = dict(bg_rtc[0]["tc_ppm"])
    assert any(abs(a[k] - b[k]) > 2 for k in a)


def test_slow_ramp_starts(bg_sch):
    figs, _, _ = bg_sch
    slow = [v for lab, v in figs["tstart_us"] if "1ms" in lab]
    assert slow and all(v == 0.0 for v in slow)


def test_mc_uses_fixed_seeds(bg_sch):
    _, extra, _ = bg_sch
    again = bandgap.monte_carlo(range(1, 4), tag="bgmc_again", progress=False)
    first = [row for row in extra["mc"] if row[0] in (1, 2, 3)]
    assert [r[1] for r in first] == pytest.approx(list(again[:, 1]), abs=1e-6)


# Each planted fault must make its named row fail; the benches it needs run at tt, 27 C.
FAULT_CASES = [
    ("ratio1", ("supply",), "vref_v"),
    ("nostart", ("supply", "start"), "tstart_us"),
    ("m3half", ("supply",), "vref_v"),
]


@pytest.mark.parametrize("fault,benches,row", FAULT_CASES)
def test_planted_fault_fails_its_row(fault, benches, row):
    assert fault in FAULTS["bandgap"]
    conds = bandgap.characterise([("tt", 27)], dut=f"fault:{fault}", tag=f"bgf_{fault}", benches=benches)
    v = _verdicts(bandgap.figures(conds, vref_nominal()))
    print(fault, row, v[row].status, v[row].values)
    assert v[row].status == "FAIL"


def test_every_fault_is_tested():
    assert {f for f, _, _ in FAULT_CASES} == set(FAULTS["bandgap"])


def test_datasheet_prints_the_measured_figures(bg_sch, tmp_path):
    """The datasheet generator prints the checker's worst figure and status for every
    row; a datasheet with one figure changed is caught."""
    from impar import datasheet

    figs, extra, _ = bg_sch
    path = datasheet.build("bandgap", figs=figs, extra=extra, path=tmp_path / "ds.md")
    assert datasheet.verify(path, "bandgap", figs) == []
    text = path.read_text()
    assert "## Pins" in text and "## Monte Carlo and yield" in text and "| aspect |" in text
    tq = next(v for v in spec.check(spec.load("bandgap"), figs) if v.row.key == "iq_ua")
    line = next(l for l in text.splitlines() if l.startswith(f"| {tq.row.parameter} |"))
    bad = text.replace(line, line.replace(f"| {datasheet._f(tq.worst)} |", f"| {datasheet._f(tq.worst * 0.5)} |", 1))
    assert bad != text
    (tmp_path / "bad.md").write_text(bad)
    assert datasheet.verify(tmp_path / "bad.md", "bandgap", figs)
