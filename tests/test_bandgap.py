"""Bandgap against spec/bandgap.csv: schematic, resistor model, planted faults."""
import math

import numpy as np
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


def test_no_resistor_with_an_unmodelled_tempco():
    """Bandgap v2 (issue 11) uses only resistors whose tempco the combined library applies
    (res_high_po: a plain R model with tc1/tc2), so one resistor model describes it and the
    TC rows need no second (rtc) run.  res_xhigh_po's tempco is ignored by ngspice (kit
    notes): bringing one back into the block must fail here, and then the rtc run must return."""
    from impar.netlist import instances, xschem_netlist

    text = xschem_netlist("bandgap").read_text()
    bad = [l.split()[0] for l in instances(text) if "res_xhigh_po" in l]
    assert not bad, f"res_xhigh_po in the bandgap (its tempco is not modelled): {bad}"
    assert any("res_high_po" in l for l in instances(text))


def test_slow_ramp_starts(bg_sch):
    figs, _, _ = bg_sch
    slow = [v for lab, v in figs["tstart_us"] if "1ms" in lab]
    assert slow and all(v == 0.0 for v in slow)


def test_mc_uses_fixed_seeds(bg_sch):
    """Sample N is seed N: the sigma run's samples 1-3 again by operating point (as the row
    is measured) and by the power-up transient (equal within 0.05 mV, docs/bench-runner.md)."""
    from impar.benchrunner import monte_carlo_op

    _, extra, _ = bg_sch
    first = [row for row in extra["mc"] if row[0] in (1, 2, 3)]
    again = monte_carlo_op(range(1, 4), tag="bgmcop_again", progress=False)
    assert [r[1] for r in first] == pytest.approx(list(again[:, 1]), abs=1e-6)
    tran = bandgap.monte_carlo(range(1, 4), tag="bgmc_again", progress=False)
    assert [r[1] for r in first] == pytest.approx(list(tran[:, 1]), abs=5e-5)


# Each planted fault must make its row fail for its own reason: the row's own figure is
# measured and outside its limit (not a NaN left by another bench).  Each case runs only
# the benches that row needs (the supply sweep always runs: it is the DC reference), at
# the fewest conditions that show the fault.
TT, FF_COLD = [("tt", 27)], [("ff", -40)]
FAULT_CASES = [
    # fault, benches, conditions, extra characterise arguments, row
    ("ratio1", ("supply",), TT, {}, "vref_v"),
    ("m3half", ("supply",), TT, {}, "vref_v"),
    ("r2_unit_short", ("supply",), TT, {}, "vref_nom_v"),
    ("startup_stuck", ("supply",), TT, {}, "vref_5v5_v"),
    ("m0_wide", ("supply",), TT, {}, "iq_ua"),
    ("q3_quad", ("temp",), TT, {"temp_vdds": (3.3,)}, "tc_ppm"),
    ("cc_to_vdd", ("ac",), TT, {}, "psrr_1k_db"),
    ("cc_quarter", ("loop",), TT, {}, "loop_pm_deg"),
    ("load_x4", ("loop",), TT, {}, "loop_gm_db"),
    ("startup_relax", ("start",), FF_COLD, {}, "ring_mv"),
    ("nostart", ("start",), TT, {}, "tstart_us"),
    ("vdd_feed_diode", ("supply",), TT, {}, "vdd_min_v"),
    ("vref_leak", ("supply",), TT, {}, "line_mv_per_v"),
]
# Monte Carlo rows: fixed seeds, only the run the row needs
MC_FAULT_CASES = [("pair_small", "sigma", 10, "mc_sigma_pct"), ("pair_narrow", "yield", 10, "yield_pct")]
# Every row has its fault since issue 11's last two (vdd_min_v, line_mv_per_v).  Tried first and
# not kept, because the row did not fail for its own reason: for vdd_min_v every mirror device at
# 1/19 of its width (VDD min stayed 1.81 V: the amplifier, not the mirror, sets it), the input pair at
# W 1 or 2, m 1 (settles too slowly for the sweep to agree with the start-up), the amplifier loads at
# W 0.42 or 1 (latched), and a 130-200 kOhm resistor in the VDD feed (the start-up then latches in a
# false state, VREF 1.47-1.57 V); for line_mv_per_v M3 at L 5 (VREF moved to 1.55 V), the start-up
# release MS3 at W 1.2-2 (an abrupt re-trigger, not a slope) and the tail source M4 at L 0.5 or 1
# (0.98 / 0.03 mV/V).
NO_FAULT_YET: set[str] = set()


def _own_reason(v, row):
    """The row fails on a figure of its own that was measured and lies outside its limit
    (an infinite start-up time is such a figure); NaN entries beside it may remain."""
    assert v[row].status == "FAIL", (row, v[row].status, v[row].values)
    bad = [x for _, x in v[row].values if not math.isnan(x) and v[row].row.margin(x) < 0]
    assert bad, f"{row} failed without a measured figure outside its limit: {v[row].values}"


@pytest.mark.parametrize("fault,benches,conds,kw,row", FAULT_CASES, ids=[c[0] for c in FAULT_CASES])
def test_planted_fault_fails_its_row(fault, benches, conds, kw, row):
    assert fault in FAULTS["bandgap"]
    cs = bandgap.characterise(conds, dut=f"fault:{fault}", tag=f"bgf_{fault}", benches=benches, **kw)
    v = _verdicts(bandgap.figures(cs, vref_nominal()))
    print(fault, row, v[row].status, v[row].values)
    _own_reason(v, row)


@pytest.mark.parametrize("fault,which,n,row", MC_FAULT_CASES, ids=[c[0] for c in MC_FAULT_CASES])
def test_planted_fault_fails_its_mc_row(fault, which, n, row):
    from impar.flow import mc_figures

    figs, _ = mc_figures(f"fault:{fault}", n, which=(which,), progress=False)
    v = _verdicts(figs)
    print(fault, row, v[row].status, v[row].values)
    _own_reason(v, row)


def test_every_fault_is_tested_and_every_row_has_one():
    # the trim's faults and rows (issue 14) are run by tests/test_trim.py
    from test_trim import TRIM_FAULTS

    cases = [c[0] for c in FAULT_CASES] + [c[0] for c in MC_FAULT_CASES] + [c[0] for c in TRIM_FAULTS]
    assert sorted(set(cases)) == sorted(FAULTS["bandgap"])
    rows = {c[-1] for c in FAULT_CASES} | {c[-1] for c in MC_FAULT_CASES} | {c[1] for c in TRIM_FAULTS}
    assert rows | NO_FAULT_YET == {r.key for r in spec.load("bandgap")}


def test_loop_probe_breaks_only_the_mirror_gate():
    """The probe netlist moves exactly the output stage's drain (bandgap_ea's pg port)
    to lga; the probe sources join lga and pg; nothing else changes."""
    from impar import flat
    from impar.netlist import dut_file

    path, b = bandgap.probe_netlist(dut_file("bandgap", "sch"))
    assert b == "pg"
    insts = flat.flatten(path.read_text(), "bandgap")
    on_lga = sorted(i.name for i in insts if "lga" in i.nodes)
    assert on_lga == ["vlg", "xea.xmcsa"], on_lga
    good = {i.name: i.nodes for i in flat.flatten(dut_file("bandgap", "sch").read_text(), "bandgap")}
    changed = sorted(n for n, nodes in ((i.name, i.nodes) for i in insts) if n in good and good[n] != nodes)
    assert changed == ["xea.xmcsa"]


def test_loop_margins_of_a_known_loop():
    """loop_margins on a two-pole loop with known PM/GM (an analytic loop gain)."""
    f = np.logspace(0, 9, 1801)
    s = 2j * np.pi * f
    a0, p1, p2, p3 = 1e4, 10.0, 1e6, 3e6
    t = a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)) * (1 + s / (2 * np.pi * p3)))
    db, ph = 20 * np.log10(abs(t)), np.unwrap(np.angle(t)) * 180 / np.pi
    m = bandgap.loop_margins(f, db, ph)
    ugf = f[np.argmin(abs(db))]
    pm = 180 + ph[np.argmin(abs(db))]
    assert m["ugf"] == pytest.approx(ugf, rel=0.01) and m["pm"] == pytest.approx(pm, abs=0.5)
    k = np.argmin(abs(ph + 180))
    assert m["gm"] == pytest.approx(-db[k], abs=0.2)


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
