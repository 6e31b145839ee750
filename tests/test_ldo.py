"""CI check of the LDO (issue 4): the short form of every LDO bench at tt 27 / ss 125 /
ff -40 against spec/ldo.csv, the loop-gain probe's self-check, the planted faults and
the Monte Carlo of VOUT.  All benches use the real bandgap feeding the LDO.

Run time on 2 cores: about 3 minutes (the benches of one test run in parallel,
temperatures/loads/seeds loop inside ngspice).
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from impar import ldo, spec
from impar.netlist import dut_file

CI = ldo.CI_CONDITIONS
MC_SEEDS = range(1, 13)


@pytest.fixture(scope="module")
def ci_conditions():
    return ldo.characterise(CI, dut="sch", tag="test_ldo", progress=False)


@pytest.fixture(scope="module")
def mc_data(ci_conditions):
    tt = next(c for c in ci_conditions if (c.corner, c.temp) == ("tt", 27))
    return ldo.monte_carlo(MC_SEEDS, tt.nodes[0.0], tag="test_ldo_mc", progress=False)


def _figures(conds, mc=None):
    figs = ldo.condition_figures(conds)
    figs["cout_pf"] = [("netlist", ldo.cout_pf(dut_file("ldo", "sch")))]
    if mc is not None:
        ratio = mc[:, 1] / mc[:, 3]
        figs["mc_ratio_sigma_pct"] = [("mc_mm 27C", float(np.std(ratio, ddof=1) / np.mean(ratio) * 100))]
    return figs


def test_ci_benches_pass_spec(ci_conditions, mc_data):
    """Every row of spec/ldo.csv measured at the CI corners and passing."""
    verdicts = spec.check(spec.load("ldo"), _figures(ci_conditions, mc_data))
    bad = [f"{v.row.key}: {v.status} (worst {v.worst})" for v in verdicts if v.status != "PASS"]
    assert not bad, "; ".join(bad)


def test_ci_every_condition_measured(ci_conditions):
    """Each bench produced its figure at each CI condition (none silently skipped)."""
    figs = _figures(ci_conditions)
    for key, per in (("dip_mv", 1), ("pm_deg", 2), ("dropout_mv", 1), ("iq_ua", 1), ("vout_v", 7),
                     ("psrr_1k_db", 2), ("line_mv_per_v", 2), ("start_vout_peak_v", len(ldo.START_RUNS))):
        assert len(figs.get(key, [])) == per * len(CI), f"{key}: {len(figs.get(key, []))} values"
    for c in ci_conditions:
        for load in (0.0, 5.0):
            # the AC operating point was checked against the transient inside ac_round
            assert abs(c.vop[load] - c.vout[load]) <= ldo.OP_CHECK_V
        assert max(c.ramp_agreement_mv(l) for l in (0.0, 5.0)) < 5.0, "slow supply ramp is not a DC sweep"


def test_probe_self_check():
    """Tian probe on a two-pole loop: phase margin within 1 degree of the closed form."""
    r = ldo.probe_check(tag="test_ldo_probe")
    assert abs(r["pm_probe"] - r["pm_hand"]) < 1.0, r
    assert abs(r["ugf_probe"] / r["ugf_hand"] - 1) < 0.02, r
    assert abs(r["dc_db_probe"] - r["dc_db_hand"]) < 0.1, r


def _row(key):
    return [r for r in spec.load("ldo") if r.key == key]


def test_fault_cc_half_fails_phase_margin():
    conds = ldo.characterise(CI, dut="fault:cc_half", tag="test_ldo_cc_half", dc=False, start=False,
                             edge=1e-6, progress=False)
    v = spec.check(_row("pm_deg"), ldo.condition_figures(conds))[0]
    assert v.values, "phase margin not measured"
    assert v.status == "FAIL", f"CC halved still passes the phase margin (worst {v.worst:.1f} deg)"


def test_fault_pass_tenth_fails_dropout():
    conds = ldo.characterise(CI, dut="fault:pass_tenth", tag="test_ldo_pass_tenth", tran=False, ac=False,
                             start=False, dc_loads=(5e-3,), progress=False)
    v = spec.check(_row("dropout_mv"), ldo.condition_figures(conds))[0]
    assert v.values, "dropout not measured"
    assert v.status == "FAIL", f"pass device at W/10 still passes dropout (worst {v.worst:.0f} mV)"


def test_monte_carlo_vout_runs(mc_data):
    """Fixed-seed MC of VOUT: every seed reported, plausible, and the seeds really differ."""
    assert [int(s) for s in mc_data[:, 0]] == list(MC_SEEDS)
    v = mc_data[:, 1]
    assert np.all((v > 1.7) & (v < 1.9)), v
    sigma = float(np.std(v, ddof=1))
    assert math.isfinite(sigma) and sigma > 1e-5, "MC samples identical: seeds not applied"


def test_datasheet_prints_the_measured_figures(ci_conditions, mc_data, tmp_path):
    from impar import datasheet

    figs = _figures(ci_conditions, mc_data)
    path = datasheet.build("ldo", figs=figs, extra={"mc": mc_data.tolist()}, path=tmp_path / "ds.md")
    assert datasheet.verify(path, "ldo", figs) == []
    # the same datasheet held against a planted figure (dropout far over its limit) disagrees
    other = {**figs, "dropout_mv": [("tt 27C 5mA", 999.0)]}
    assert datasheet.verify(path, "ldo", other)
