"""CI check of the LDO (issue 15): every bench at tt 27 / ss 125 / ff -40 and VIN 2.5 /
3.3 / 5.5 V against spec/ldo.csv, the benches proven converged in time step and at
temperature, the loop-gain probe's self-check and its two breaks, one planted circuit
fault per spec row (each run on the bench its row needs) and the Monte Carlo of VOUT.
All benches use the real bandgap feeding the LDO.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from impar import flat, ldo, spec
from impar.netlist import dut_file

CI = ldo.CI_CONDITIONS
MC_SEEDS = range(1, 13)


@pytest.fixture(scope="module")
def ci_conditions():
    return ldo.characterise(CI, dut="sch", tag="test_ldo", progress=False)


@pytest.fixture(scope="module")
def mc_data(ci_conditions):
    tt = next(c for c in ci_conditions if (c.corner, c.temp) == ("tt", 27))
    return ldo.monte_carlo(MC_SEEDS, tt.nodes[(ldo.VIN_NOM, 0.0)], tag="test_ldo_mc", progress=False)


def _figures(conds, mc=None):
    figs = ldo.condition_figures(conds)
    figs["cout_pf"] = [("netlist", ldo.cout_pf(dut_file("ldo", "sch")))]
    if mc is not None:
        figs.update(ldo.mc_figures(mc))
    return figs


def _rows(*keys):
    rows = {r.key: r for r in spec.load("ldo")}
    return [rows[k] for k in keys]


def test_ci_benches_pass_spec(ci_conditions, mc_data):
    """Every row of spec/ldo.csv measured at the CI corners and every supply, and passing."""
    verdicts = spec.check(spec.load("ldo"), _figures(ci_conditions, mc_data))
    bad = [f"{v.row.key}: {v.status} (worst {v.worst})" for v in verdicts if v.status != "PASS"]
    assert not bad, "; ".join(bad)


def test_ci_every_condition_measured(ci_conditions):
    """Each bench produced its figure at each condition, supply, load and break (none skipped)."""
    figs = _figures(ci_conditions)
    n, nv = len(CI), len(ldo.VINS)
    for key, count in (("dip_mv", n * nv), ("overshoot_mv", n * nv), ("vout_step_v", 2 * n * nv),
                       ("settle_us", 2 * n * nv), ("pm_deg", n * nv * 2 * 2), ("psrr_1k_db", n * nv * 2),
                       ("load_reg_mv_per_ma", n * nv), ("dropout_mv", n), ("iq_ua", n),
                       ("vout_v", n * (3 * nv + 4)), ("start_vout_peak_v", n * len(ldo.START_RUNS))):
        assert len(figs.get(key, [])) == count, f"{key}: {len(figs.get(key, []))} values, expected {count}"
    for c in ci_conditions:
        for (vin, load), vop in c.vop.items():
            assert abs(vop - c.vout(vin, load)) <= ldo.OP_CHECK_V, f"{c.label} {vin} V {load} mA: AC op off"
        assert max(c.ramp_agreement_mv(l) for l in (0.0, 5.0)) < 5.0, "slow supply ramp is not a DC sweep"


def test_every_bench_runs_at_its_temperature(ci_conditions):
    """The thermometer of every bench (a kit PNP at 1 uA) reads the set temperature after every
    `reset`: all benches of a condition agree, and -40 / 125 C differ from 27 C as VBE does
    (about -1.9 mV/K), so no bench fell back to 27 C."""
    by = {c.temp: c for c in ci_conditions}
    ref = by[27].thermo
    assert len(ref) >= 8, f"too few benches carry a thermometer: {sorted(ref)}"
    v27 = float(np.mean(list(ref.values())))
    for temp, c in by.items():
        assert set(c.thermo) == set(ref), f"{c.label}: benches {sorted(set(ref) ^ set(c.thermo))} differ"
        vals = np.array(list(c.thermo.values()))
        assert np.ptp(vals) < 1e-3, f"{c.label}: benches disagree on the temperature: {c.thermo}"
        est = 27 + (vals.mean() - v27) / (ldo.THERMO_MV_PER_K * 1e-3)
        assert abs(est - temp) < 12, f"{c.label}: thermometer says {est:.0f} C"


def test_load_steps_and_start_up_converged_in_time_step(ci_conditions):
    """Every load-step figure (at the slow hot corner, where the dip is largest, and every
    supply) and every start-up figure moves by less than 2 % (or 2 mV / 2 ns) when the
    maximum time step is halved (1 ns -> 0.5 ns, start-up 20 ns -> 10 ns)."""
    ss = [c for c in ci_conditions if c.corner == "ss"]
    rows = ldo.converge(ss, tag="test_ldo_conv", progress=False)
    assert len(rows) >= 6 * len(ldo.VINS) + 3 * len(ldo.START_RUNS)
    bad = [r for r in rows if not r["moved"] <= r["allowed"]]
    assert not bad, "; ".join(f"{r['condition']} {r['figure']}: {r['value']:.4g} -> {r['half']:.4g}" for r in bad)


def test_probe_self_check():
    """Tian probe on a two-pole loop: phase margin within 1 degree of the closed form."""
    r = ldo.probe_check(tag="test_ldo_probe")
    assert abs(r["pm_probe"] - r["pm_hand"]) < 1.0, r
    assert abs(r["ugf_probe"] / r["ugf_hand"] - 1) < 0.02, r
    assert abs(r["dc_db_probe"] - r["dc_db_hand"]) < 0.1, r


def test_probe_breaks_only_the_two_intended_connections():
    """The probe netlist moves the error amplifier's feedback gate(s) to PFB and the pass
    drain to PD; every other connection is the schematic's."""
    sch = dut_file("ldo", "sch")
    probe = ldo.probe_netlist(sch)
    before = {i.name: i.nodes for i in flat.flatten(sch.read_text(), "ldo")}
    after = {i.name: i.nodes for i in flat.flatten(probe.read_text(), "ldo_probe")}
    assert set(before) == set(after)
    changed = {n for n in before if before[n] != after[n]}
    mp = ldo.pass_device(sch.read_text()).name
    assert mp in changed and after[mp][0] == "pd" and before[mp][0] == "vout"
    for n in changed - {mp}:
        assert before[n][1] == "fb" and after[n][1] == "pfb", f"{n}: {before[n]} -> {after[n]}"
    assert any(i.model.startswith("sky130_fd_pr__res") for i in flat.flatten(probe.read_text(), "ldo_probe")
               if "fb" in i.nodes), "the divider must stay on FB"


# Planted faults: (corner, temperature), benches, supplies, rows it must fail.  Each runs only
# the bench its row needs; the row fails on its own measured figure.
FAULT_PLAN = {
    "comp_ccn_double": (("ff", -40), ("power", "ac"), (5.5,), ("pm_deg",)),
    "pass_tenth": (("ss", 125), ("power", "dc"), (2.5,), ("dropout_mv", "iload_max_ma")),
    "dip_path_off": (("ss", 125), ("power", "step"), (2.5,), ("dip_mv", "vout_step_v")),
    "up_path_off": (("ss", 125), ("power", "step"), (2.5,), ("overshoot_mv",)),
    "slow_ea": (("ss", 125), ("power", "step"), (2.5,), ("settle_us",)),
    "gain_low": (("ss", 125), ("power",), (2.5, 3.3, 5.5), ("load_reg_mv_per_ma",)),
    "cs_to_vin": (("ss", 125), ("power", "ac"), (5.5,), ("psrr_1k_db",)),
    "ratio": (("tt", 27), ("power",), (3.3,), ("vout_v",)),
    "div_low": (("ss", 125), ("power", "dc"), (2.5,), ("iq_ua",)),
    "softstart_slow": (("tt", 27), ("power", "start"), (2.5, 3.3, 5.5), ("start_settle_us",)),
    "no_holdoff": (("ff", -40), ("start",), (3.3,), ("start_vout_peak_v",)),
}


@pytest.mark.parametrize("fault", sorted(FAULT_PLAN))
def test_planted_fault_fails_its_row(fault):
    cond, benches, vins, keys = FAULT_PLAN[fault]
    conds = ldo.characterise([cond], dut=f"fault:{fault}", tag=f"test_ldo_f_{fault}", benches=benches,
                             vins=vins, progress=False)
    figs = ldo.condition_figures(conds)
    for v in spec.check(_rows(*keys), figs):
        assert v.values, f"{fault}: {v.row.key} not measured"
        assert v.status == "FAIL", f"fault {fault} still passes {v.row.key} (worst {v.worst})"


def test_fault_cout_small_fails_capacitance():
    v = spec.check(_rows("cout_pf"), {"cout_pf": [("netlist", ldo.cout_pf(dut_file("ldo", "fault:cout_small")))]})[0]
    assert v.status == "FAIL", v.worst


def test_fault_pair_tiny_fails_gain_error(ci_conditions):
    tt = next(c for c in ci_conditions if (c.corner, c.temp) == ("tt", 27))
    data = ldo.monte_carlo(MC_SEEDS, tt.nodes[(ldo.VIN_NOM, 0.0)], dut="fault:pair_tiny", tag="test_ldo_mc_tiny",
                           progress=False)
    v = spec.check(_rows("mc_ratio_sigma_pct"), ldo.mc_figures(data))[0]
    assert v.status == "FAIL", f"input pair at 1/640 of its area still passes the gain error ({v.worst:.3f} %)"


def test_every_row_has_a_planted_fault():
    covered = {k for *_, keys in FAULT_PLAN.values() for k in keys} | {"cout_pf", "mc_ratio_sigma_pct"}
    missing = [r.key for r in spec.load("ldo") if r.key not in covered]
    assert not missing, f"rows without a planted fault: {missing}"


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
