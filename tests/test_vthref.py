"""vthref (issue 13) against spec/vthref.csv: the schematic at tt 27 / ss 125 / ff -40 and
3.0 / 3.3 / 3.6 V, the resistor-tempco variant, the halving check of every transient's
TMAX, and a planted fault per row that fails that row for its own reason."""
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from impar import spec, vthref
from impar.ngspice import nproc

ROWS = {r.key: r for r in spec.load("vthref")}


def _verdicts(figs):
    return {v.row.key: v for v in spec.check(spec.load("vthref"), figs)}


@pytest.fixture(scope="module")
def vt_sch():
    """CI form of the schematic: three conditions, three supplies, 40 MC + 40 yield samples."""
    return vthref.block_figures("sch", mc=40, tag="vt_sch")


def test_schematic_meets_every_row(vt_sch):
    figs, _, _ = vt_sch
    verdicts = spec.check(spec.load("vthref"), figs)
    print(spec.table(verdicts, "vthref (sch), CI form"))
    assert spec.passed(verdicts), [v.row.key for v in verdicts if v.status != "PASS"]


def test_every_row_measured_at_every_condition_and_supply(vt_sch):
    figs, _, _ = vt_sch
    labels = " ".join(lab for lab, _ in figs["vref_v"])
    for cond in ("tt 27C", "ss 125C", "ff -40C"):
        for v in ("3V", "3.3V", "3.6V"):
            assert f"{cond} {v}" in labels
    assert len(figs["tc_ppm"]) == 9 and len(figs["psrr_1k_db"]) == 6


def test_temperature_really_applied(vt_sch):
    """reset returns ngspice to 27 C: the sweep's own supply current and VREF must change
    across -40..125 C at every supply (a sweep stuck at 27 C would be flat)."""
    _, _, conds = vt_sch
    for c in conds:
        for v, (t, vr) in c.temp_curves.items():
            idd = c.temp_idd[v]
            assert abs(idd[0] - idd[-1]) / abs(idd).mean() > 0.02, (c.label, v)
            assert np.ptp(vr) > 1e-3, (c.label, v)


def test_slow_ramp_starts(vt_sch):
    figs, _, _ = vt_sch
    slow = [v for lab, v in figs["tstart_us"] if "1ms" in lab]
    assert len(slow) == 6 and all(v == 0.0 for v in slow)


def test_mc_uses_fixed_seeds(vt_sch):
    _, extra, _ = vt_sch
    again = vthref.monte_carlo(range(1, 3), tag="vtmc_again", progress=False)
    first = [row for row in extra["mc"] if row[0] in (1, 2)]
    assert [r[1] for r in first] == pytest.approx(list(again[:, 1]), abs=1e-6)


def test_resistor_tempco_variant(vt_sch):
    """The intended res_xhigh_po tempco (rtc): every row its benches measure passes, and the
    TC really differs from the library's (the bias current follows 1/R(T))."""
    conds = vthref.characterise(vthref.CI_CONDITIONS, dut="rtc", tag="vt_rtc", benches=("temp",))
    figs = vthref.figures(conds, vthref.nominal())
    v = _verdicts(figs)
    print(spec.table(list(v.values()), "vthref (rtc), temperature and supply benches"))
    for key in ("vref_v", "tc_ppm", "iq_ua", "line_mv_per_v", "vdd_min_v"):
        assert v[key].status == "PASS", (key, v[key].values)
    a, b = dict(vt_sch[0]["tc_ppm"]), dict(figs["tc_ppm"])
    assert any(abs(a[k] - b[k]) > 5 for k in a)


def test_halved_time_step_keeps_every_transient_figure(vt_sch):
    """Every transient at half its TMAX (tt 27 C; the temperature bench at 3.3 V, MC at four
    seeds): the figures move less than 0.5 mV / 1 ppm/C / 0.5 us."""
    figs, extra, _ = vt_sch
    conds = vthref.characterise([("tt", 27)], tag="vt_half", benches=("temp", "start"), step=0.5,
                                temp_vdds=(3.3,))
    half = vthref.figures(conds, vthref.nominal())
    full = {k: dict(v) for k, v in figs.items()}
    for lab, val in half["vref_v"]:
        assert abs(val - full["vref_v"][lab]) < 0.5e-3, lab
    for lab, val in half["tc_ppm"]:
        assert abs(val - full["tc_ppm"][lab]) < 1.0, lab
    for lab, val in half["tstart_us"]:
        assert abs(val - full["tstart_us"][lab]) < 0.5, lab
    mc = vthref.monte_carlo(range(1, 5), tag="vt_half_mc", progress=False, step=0.5)
    first = {r[0]: r[1] for r in extra["mc"]}
    assert [first[s] for s in mc[:, 0]] == pytest.approx(list(mc[:, 1]), abs=0.5e-3)


# ------------------------------------------------------------------ planted faults
# fault -> (conditions, benches, MC: None or (vdd, temp, seeds)); each must fail the row
# FAULTS names, with a measured value beyond its limit (not a bench that broke).
FAULT_RUNS = {
    "m1_short": ([("tt", 27)], ("supply",), None),
    "mp2_ratio": ([("tt", 27)], ("supply",), None),
    "mirror_starved": ([("ff", -40), ("ss", 125)], ("supply",), None),
    "ms1_nvt": ([("tt", 27)], ("ac",), None),
    "no_release": ([("tt", 27)], ("supply",), None),
    "m1_wide": ([("tt", 27)], ("temp",), None),
    "no_cascode": ([("tt", 27)], ("supply",), None),
    "vref_to_vdd": ([("tt", 27)], ("ac",), None),
    "nostart": ([("tt", 27)], ("start",), None),
    "cap_only": ([("tt", 27), ("ss", -40)], ("start",), None),
    "m1_small": (None, (), (3.3, 27, 12)),
    "ms2_weak": (None, (), (3.0, -40, 8)),
}


def _run_fault(name):
    conds, benches, mc = FAULT_RUNS[name]
    dut = vthref.make_fault(name)
    if mc is None:
        cs = vthref.characterise(conds, dut=dut, tag=f"vtf_{name}", benches=benches, temp_vdds=(3.3,))
        return vthref.figures(cs, vthref.nominal())
    vdd, temp, n = mc
    data = vthref.monte_carlo(range(1, n + 1), vdd=vdd, temp=temp, dut=dut, tag=f"vtf_{name}", progress=False)
    if name == "m1_small":
        return {"mc_sigma_pct": [(f"n={n}", float(np.std(data[:, 1], ddof=1) / np.mean(data[:, 1]) * 100))]}
    return {"yield_pct": [(f"n={n}", float(vthref.sample_passes(data, vthref.nominal()).mean() * 100))]}


@pytest.fixture(scope="module")
def fault_figures():
    names = list(FAULT_RUNS)
    with ThreadPoolExecutor(max_workers=max(1, nproc())) as pool:
        return dict(zip(names, pool.map(_run_fault, names)))


def test_every_row_has_a_fault():
    rows = {vthref.FAULTS[f][1] for f in FAULT_RUNS}
    assert set(ROWS) <= rows, set(ROWS) - rows


@pytest.mark.parametrize("fault", [f for f in FAULT_RUNS if vthref.FAULTS[f][1]])
def test_planted_fault_fails_its_row(fault, fault_figures):
    row = vthref.FAULTS[fault][1]
    v = _verdicts(fault_figures[fault])[row]
    print(fault, row, v.status, v.values)
    assert v.status == "FAIL", f"fault {fault} did not fail {row}: {v.values}"
    worst = v.worst
    assert not (isinstance(worst, float) and math.isnan(worst)), f"{fault}: {row} not measured ({v.values})"
    lim = ROWS[row]
    if math.isfinite(worst):
        assert (lim.active_max is not None and worst > lim.active_max) or \
               (lim.active_min is not None and worst < lim.active_min)
    else:
        assert any("no start-up" in lab or "not within" in lab for lab, _ in v.values), v.values


def test_startup_fault_is_the_missing_injector(fault_figures):
    """The control of 'nostart': the same 50 pF on n1 with MS1 in place meets the row."""
    v = _verdicts(fault_figures["cap_only"])["tstart_us"]
    assert v.status == "PASS", v.values


def test_fault_netlists_differ_from_the_schematic():
    from impar.netlist import xschem_netlist

    sch = xschem_netlist("vthref").read_text()
    for name in FAULT_RUNS:
        assert vthref.make_fault(name).read_text() != sch


def test_datasheet_reads_back_the_measured_figures(vt_sch, tmp_path):
    """The datasheet built from this run's figures prints the checker's worst and status
    for every row (nothing typed), and sets the block beside the bandgap."""
    from impar import datasheet

    figs, extra, _ = vt_sch
    path = datasheet.build("vthref", figs=figs, extra=extra, path=tmp_path / "ds.md")
    assert datasheet.verify(path, "vthref", figs) == []
    text = path.read_text()
    assert "## Which reference for which rail and dose" in text and "VREF_6" in text


def test_foreign_netlist_wraps_into_vthrefs_pin_order(tmp_path):
    """char --block vthref --netlist: a foreign cell wrapped into VDD VSS VREF (the benches' order)."""
    from impar import foreign

    p = tmp_path / "their.spice"
    p.write_text(".subckt theirref avdd agnd out\nR1 avdd out 1k\nR2 out agnd 1k\n.ends\n")
    out = foreign.wrap("vthref", p, pins="VDD=avdd,VSS=agnd,VREF=out").read_text()
    assert foreign.block_pins("vthref") == ("VDD", "VSS", "VREF")
    assert ".subckt vthref VDD VSS VREF" in out and "Xforeign vdd vss vref theirref" in out
