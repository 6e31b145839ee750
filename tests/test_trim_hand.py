"""Trim analysis (issue 14, stage 1): its hand figures against simulation.

Each check is a function returning what is wrong (empty: passes); each runs once on
the analysis and once on a planted fault that must make it fail for its own reason."""
import copy
import math

import numpy as np
import pytest
from scipy import stats

from impar import trim_hand as th

TK = np.array(th.TEMPS) + 273.15


@pytest.fixture(scope="module")
def h():
    # 20 fixed seeds at -40/27/125 C, untrimmed and ratio-trimmed with the step the schematic
    # draws (the choice from 40 seeds is docs/trim-analysis.md; test_choose_step_math holds
    # its arithmetic); the offset-trim MC and the hand offset budget (test_hand's) are left
    # to make trim-hand
    return th.analyse(seeds=20, progress=False, hand_budget=False, offset_mc=False, lsb_from_schematic=True)


# ---------------------------------------------------------------- checks
def check_step(h) -> list[str]:
    """The ratio trim's step dVREF/dR2 is the string current: the hand's (kT/q) ln 8 / R1
    within 3 % at 27 C, and PTAT (T/T0 at -40 and 125 C within 0.5 %)."""
    s = h["step"]
    bad = []
    if abs(s["dv_dr_sim_uv_per_kohm"][1] / 1e3 / s["i_hand_ua"][1] - 1) > 0.03:
        bad.append(f"dV/dR {s['dv_dr_sim_uv_per_kohm'][1]:.1f} uV/kOhm against I {s['i_hand_ua'][1]:.3f} uA")
    for got, want in zip(s["ptat_check"], s["ptat_ideal"]):
        if abs(got / want - 1) > 0.005:
            bad.append(f"step shape {got:.3f} against T/T0 {want:.3f}")
    return bad


def check_superposition(h, shape: str = "ratio") -> list[str]:
    """Each ratio-trimmed sample is its untrimmed curve plus code * LSB * T/T0 (the hand's
    PTAT shape): within 1 mV at every temperature and 1.5 ppm/C of box TC."""
    v0 = np.array(h["vref_sch"]["untrimmed"])
    vr = np.array(h["vref_sch"]["ratio"])
    codes = np.array(h["codes"])
    lsb = h["choice"]["lsb_used_pct"] / 100 * h["target_v"]
    form = TK / th.T0 if shape == "ratio" else np.ones(3)
    pred = v0 + (codes * lsb)[:, None] * form[None, :]
    dv = float(np.max(np.abs(pred - vr)) * 1e3)
    dtc = float(np.max(np.abs(th.box_tc(pred) - th.box_tc(vr))))
    return ([f"VREF off the superposition by {dv:.2f} mV"] if dv > 1.0 else []) + \
        ([f"TC off the superposition by {dtc:.2f} ppm/C"] if dtc > 1.5 else [])


def check_planted(h, swap: bool = False) -> list[str]:
    """Planted offset and ratio errors, trimmed each way: the simulated residuals at
    -40/27/125 C follow the hand's closed forms within 0.5 mV (0.04 % of VREF)."""
    bad = []
    sym = th.hand_symbolic()
    T, T0s, a, p = sym["symbols"]
    err = h["planted"]["error_mv"]
    for key, r in h["planted"].items():
        if not isinstance(r, dict):
            continue
        name, trim = key.split(", ")
        if trim == "untrimmed":
            continue
        if swap:
            trim = {"ratio": "offset", "offset": "ratio"}[trim]
        kind = name.split()[0]
        expr = sym[trim].subs({a: err if kind == "offset" else 0, p: err if kind == "ratio" else 0, T0s: th.T0})
        hand = [float(expr.subs(T, t)) for t in TK]
        worst = max(abs(x - y) for x, y in zip(hand, r["sim_mv"]))
        if worst > 0.5:
            bad.append(f"{key}: simulated {r['sim_mv']} against hand {hand} mV")
    return bad


def check_error_model(reg: dict) -> list[str]:
    """The two-part error model (constant + PTAT) holds: the PTAT share from the cold end
    and from the hot end agree within 0.15."""
    s = [r["ptat_share"] for r in reg.values()]
    return [] if abs(s[0] - s[1]) <= 0.15 else [f"PTAT share cold {s[0]:.2f} against hot {s[1]:.2f}"]


def check_trim_meets_accuracy(v27: np.ndarray, target: float, lsb_v: float) -> list[str]:
    """At the chosen step every sample is reachable, and the trimmed spread meets the issue's
    rows: sigma <= 0.15 % (as a sample of this size can show it: the 95 % chi-square bound
    of a sample sigma when the true one is 0.15 %; the spec row holds 40 and 200 samples),
    >= 99 % of the samples within +-0.5 %."""
    codes = th.pick_codes(v27, target, lsb_v)
    after = v27 + codes * lsb_v
    bad = []
    if np.any(np.abs(after - target) > lsb_v / 2 + 1e-9):
        bad.append(f"{int(np.sum(np.abs(after - target) > lsb_v / 2))} samples out of reach")
    sig = float(np.std(after, ddof=1) / np.mean(after) * 100)
    n = len(v27)
    if sig > th.SIGMA_POST_MAX_PCT * math.sqrt(stats.chi2.ppf(0.95, n - 1) / (n - 1)):
        bad.append(f"post-trim sigma {sig:.3f} %")
    inside = float(np.mean(np.abs(after - target) <= th.WINDOW_PCT / 100 * target) * 100)
    if inside < 99:
        bad.append(f"{inside:.0f} % within +-0.5 %")
    return bad


def check_switch(costs: dict) -> list[str]:
    """The switch's simulated costs stay within the stated budget."""
    return [f"{k} {costs[k]:.3g} > {b:g}" for k, b in th.BUDGET.items() if costs[k] > b]


# ---------------------------------------------------------------- tests
def test_step_is_the_ptat_string_current(h):
    assert not check_step(h), check_step(h)
    fault = copy.deepcopy(h)          # a constant-shape trim (divider, offset) in its place
    fault["step"]["ptat_check"] = [1.0, 1.0, 1.0]
    assert check_step(fault)


def test_ratio_trim_is_the_hand_superposition(h):
    assert not check_superposition(h), check_superposition(h)
    assert check_superposition(h, shape="offset")     # the constant-shift model must not fit


def test_planted_errors_follow_the_hand(h):
    assert not check_planted(h), check_planted(h)
    assert check_planted(h, swap=True)                # ratio and offset residuals swapped


def test_spread_is_offset_dominated_and_model_holds(h):
    reg = h["error_type"]["regression"]
    assert not check_error_model(reg), check_error_model(reg)
    # the finding of the analysis: most of the spread is a constant error
    assert np.mean([r["ptat_share"] for r in reg.values()]) < 0.5
    fault = {"-40": {"ptat_share": 0.1}, "125": {"ptat_share": 0.9}}   # a curve neither model explains
    assert check_error_model(fault)


def test_chosen_step_meets_the_rows(h):
    v27 = np.array(h["vref_sch"]["untrimmed"])[:, 1]
    lsb = h["choice"]["lsb_used_pct"] / 100 * h["target_v"]
    assert not check_trim_meets_accuracy(v27, h["target_v"], lsb), check_trim_meets_accuracy(v27, h["target_v"], lsb)
    # simulated (not superposed): the ratio-trimmed samples at 27 C
    m = h["trimmed_sch"]["ratio"]
    n = len(v27)
    bound = th.SIGMA_POST_MAX_PCT * math.sqrt(stats.chi2.ppf(0.95, n - 1) / (n - 1))   # as above
    assert m["sigma_pct"] <= bound and m["in_window_pct"] >= 99, (m["sigma_pct"], bound, m["in_window_pct"])
    assert check_trim_meets_accuracy(v27, h["target_v"], 2.2 * lsb)     # too coarse: sigma
    assert check_trim_meets_accuracy(v27, h["target_v"], 0.5 * lsb)     # too fine: out of reach


def test_ratio_trim_moves_the_tc_as_the_hand_says(h):
    """A constant error trimmed by the ratio becomes a slope -a/T0: VREF's end-point slope
    over -40..125 C moves by LSB/T0 per code (within 10 %), and the box TC by at most that
    (v1, a tilted curve, moved its box TC by 0.3-1 LSB/T0 per code; v2's centred curve sees
    the first codes only in part)."""
    m = h["trimmed_sch"]["ratio"]
    lsb_slope_uv = h["choice"]["lsb_used_pct"] / 100 * h["target_v"] / th.T0 * 1e6
    assert m["dslope_per_lsb_uv_per_k"] == pytest.approx(lsb_slope_uv, rel=0.1)
    lsb_slope_ppm = h["choice"]["lsb_used_pct"] / 100 / th.T0 * 1e6
    assert abs(m["dtc_per_lsb"]) < 1.0 * lsb_slope_ppm


def test_switch_meets_its_budget(h):
    sw = h["switch"]
    assert not check_switch(sw["chosen"]), check_switch(sw["chosen"])
    assert check_switch(sw["probe"])                  # the 10-um probe switch is too small
    # Ron scales as 1/W: the chosen switch's Ron is the probe's times probe W / W within 10 %
    for k, r in sw["chosen"]["ron_ohm"].items():
        assert r == pytest.approx(sw["probe"]["ron_ohm"][k] * sw["probe_w"] / sw["w_um"], rel=0.1), k


def test_choose_step_math():
    """With the CI figures (sigma 0.51 %, 40 samples, mean +0.17 %) the step window is open;
    with sigma 0.7 % it closes (a 3-bit trim cannot reach 3 sigma at LSB <= 0.52 %)."""
    assert th.choose_step(0.51, 40, 0.17)["feasible"]
    assert not th.choose_step(0.7, 40, 0.17)["feasible"]
    c = th.choose_step(0.51, 40, 0.0)
    assert c["lsb_min_pct"] * 3.5 == pytest.approx(3 * c["sigma_up_pct"])
    assert c["lsb_max_pct"] == pytest.approx(0.15 * math.sqrt(12))


def test_trim_bench_converged(h):
    """Halving the largest time step moves no trim-bench VREF by more than 2 mV (the
    project's transient rule), on three samples (one trimmed) at -40/27/125 C."""
    seeds = [1, 2, 17]
    codes = [h["codes"][s - 1] for s in seeds]
    rt = h["choice"]["lsb_used_pct"] / 100 * h["target_v"] / (h["step"]["dv_dr_sim_uv_per_kohm"][1] * 1e-9)
    full = np.array(h["vref_sch"]["ratio"])[[s - 1 for s in seeds]]
    half = th.samples(seeds, rtr=[c * rt for c in codes], tag="half", step=0.5)
    assert np.max(np.abs(half - full)) < 2e-3, (half, full)
