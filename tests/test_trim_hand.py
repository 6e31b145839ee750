"""Trim analysis (issue 14, stage 1) on bandgap v3: its hand figures against simulation.

The drawn trim sits at the foot of the output divider Rc (it scales VREF); the analysis
compares it with the ratio trim (in series with R2 at e3) and an amplifier offset trim.
Each check is a function returning what is wrong (empty: passes); each runs once on the
analysis and once on a planted fault that must make it fail for its own reason."""
import copy
import math

import numpy as np
import pytest
from scipy import stats

from impar import trim_hand as th
from impar.netlist import NetlistError, xschem_netlist

TK = np.array(th.TEMPS) + 273.15
I27 = th.TEMPS.index(27.0)
SEEDS = 8


@pytest.fixture(scope="module")
def h():
    # 8 fixed seeds at -40/27/125 C, untrimmed, ratio- and divider-trimmed with the step the
    # schematic draws (the analysis on more seeds is docs/trim-analysis.md); the offset-trim
    # and drawn-trim MC and the hand offset budget are left to make trim-hand
    return th.analyse(seeds=SEEDS, progress=False, hand_budget=False, offset_mc=False, drawn_mc=False,
                      lsb_from_schematic=True)


# ---------------------------------------------------------------- checks
def check_step(h) -> list[str]:
    """The simulated dVREF/dR of an ideal resistor in series with R2 (ratio) and with Rc
    (divider) follows the hand's small-signal forms within 5 % at each temperature; the
    ratio step is PTAT-like (T/T0 within 5 %), the divider step a constant fraction of VREF
    (within 2 %)."""
    s = h["step"]
    bad = []
    for kind in ("ratio", "divider"):
        for t, got, want in zip(th.TEMPS, s[f"{kind}_uv_per_kohm"], s[f"hand_{kind}_uv_per_kohm"]):
            if abs(got / want - 1) > 0.05:
                bad.append(f"{kind} at {t:g} C: dV/dR {got:.1f} against hand {want:.1f} uV/kOhm")
    for got, want in zip(s["ratio_shape"], s["ptat_ideal"]):
        if abs(got / want - 1) > 0.05:
            bad.append(f"ratio step shape {got:.3f} against T/T0 {want:.3f}")
    for got in s["divider_shape"]:
        if abs(got - 1) > 0.02:
            bad.append(f"divider step fraction {got:.3f} of 27 C's")
    return bad


def _pred(h, kind: str, shape: str | None = None) -> np.ndarray:
    v0 = np.array(h["vref_sch"]["untrimmed"])
    codes = np.array(h["codes"])
    lsb = h["choice"]["lsb_used_pct"] / 100 * h["target_v"]
    shape = shape or kind
    if shape == "ratio":
        form = np.array(h["planted"]["s_hand"])[None, :]
    elif shape == "divider":
        g = th.divider_gain(codes * h["choice"]["r_lsb_kohm"] * 1e3, h["step"]["rc_kohm"] * 1e3,
                            h["step"]["r2p_kohm"] * 1e3)
        return v0 * g[:, None]
    else:
        form = np.array(h["step"]["offset_shape"])[None, :]
    return v0 + (codes * lsb)[:, None] * form


def check_superposition(h, kind: str, shape: str | None = None, dv_mv: float = 1.0, dtc: float = 1.0) -> list[str]:
    """Each trimmed sample is its untrimmed curve plus code * LSB times the trim's hand
    shape (ratio: s(T), the hand's dV/dR(T) of R2 over 27 C's; divider: V(T)/V(27 C)):
    within dv_mv at every temperature and dtc ppm/C of box TC."""
    pred = _pred(h, kind, shape)
    v = np.array(h["vref_sch"][kind])
    d = float(np.max(np.abs(pred - v)) * 1e3)
    t = float(np.max(np.abs(th.box_tc(pred) - th.box_tc(v))))
    return ([f"{kind}: VREF off the {shape or kind} superposition by {d:.2f} mV"] if d > dv_mv else []) + \
        ([f"{kind}: TC off the {shape or kind} superposition by {t:.2f} ppm/C"] if t > dtc else [])


def check_planted(h, swap: bool = False) -> list[str]:
    """Planted offset and R2 errors, trimmed each way: the simulated residuals at
    -40/27/125 C follow the hand's closed forms within 0.5 mV or 5 % of the error (the
    hand's ratio shape is a small-signal form, a few % from the kit's)."""
    bad = []
    pl = h["planted"]
    for key, r in pl.items():
        if not isinstance(r, dict) or ", " not in key:
            continue
        name, trim = key.split(", ")
        if swap:
            trim = {"ratio": "divider", "divider": "ratio"}.get(trim, trim)
        err = pl["error_27_mv"][name.split()[0]] * 1e-3
        a_v, p_v = (err, 0.0) if name.startswith("offset") else (0.0, err)
        hand = np.array(th.hand_residual(trim, a_v, p_v, pl["s_hand"], pl["v_rel"], pl["u"])) * 1e3
        worst = float(np.max(np.abs(hand - np.array(r["sim_mv"]))))
        if worst > max(0.5, 0.05 * abs(err) * 1e3):
            bad.append(f"{key}: simulated {np.round(r['sim_mv'], 2)} against hand {np.round(hand, 2)} mV")
    return bad


def check_tc_kept(m: dict, lsb_pct: float) -> list[str]:
    """The divider trim keeps each sample's TC: its relative end-point slope moves by less
    than 0.1 LSB/T0 per code (the ratio trim: 1 LSB/T0)."""
    lim = 0.1 * lsb_pct / 100 / th.T0 * 1e6
    r = m["drel_slope_per_lsb_ppm"]
    return [] if abs(r) < lim else [f"relative slope moves {r:+.2f} ppm/C per code (limit {lim:.2f})"]


def check_planted_tc(pl: dict, trim: str, keep: bool) -> list[str]:
    """A planted amplifier offset (a constant error) trimmed by `trim`: keep=True, its box TC
    stays the untrimmed sample's within 0.5 ppm/C; keep=False, it moves by at least 5 ppm/C."""
    d = abs(pl[f"offset error, {trim}"]["tc"] - pl["offset error, untrimmed"]["tc"])
    if keep and d > 0.5:
        return [f"{trim}: TC moved by {d:.2f} ppm/C"]
    if not keep and d < 5:
        return [f"{trim}: TC moved by only {d:.2f} ppm/C"]
    return []


def check_error_model(reg: dict, tol: float) -> list[str]:
    """The two-part error model (constant + PTAT) holds: the PTAT share from the cold end
    and from the hot end agree within tol."""
    s = [r["ptat_share"] for r in reg.values()]
    return [] if abs(s[0] - s[1]) <= tol else [f"PTAT share cold {s[0]:.2f} against hot {s[1]:.2f}"]


def check_trim_meets_accuracy(v27: np.ndarray, target: float, lsb_v: float) -> list[str]:
    """At the step every sample is reachable, and the trimmed spread meets the issue's rows:
    sigma <= 0.15 % (as a sample of this size can show it: the 95 % chi-square bound of a
    sample sigma when the true one is 0.15 %), all samples within +-0.5 %."""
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
def test_bench_copy_places_the_trims_on_v3():
    """The bench copy holds the ideal ratio element at e3, the divider element at Rc's foot
    rcb and the offset at m; a netlist whose trim is not at the foot of Rc is refused."""
    text = th.bench_netlist().read_text()
    for must in ("Btrim e3s e3q", "Bdv rcd rcb", "Rdvp rcq rc[", "Vos mos m", "XQ3 VSS VSS e3q"):
        assert must in text, must
    st = th.structure()
    assert st["rc_foot"] in text and f"{st['rc_foot']} rcq" in text
    src = xschem_netlist("bandgap").read_text()
    v2like = src.replace(" rcb VSS VSS bandgap_trim", " e3 VSS VSS bandgap_trim")
    assert v2like != src
    with pytest.raises(NetlistError):
        th.structure(v2like)


def test_steps_follow_the_hand(h):
    assert not check_step(h), check_step(h)
    fault = copy.deepcopy(h)           # a PTAT step in the divider's place (v2's ratio trim)
    fault["step"]["divider_shape"] = (np.array(h["step"]["ptat_ideal"])).tolist()
    assert check_step(fault)


def test_trims_are_the_hand_superposition(h):
    # the ratio step is each sample's own R2 current (a few % from the typical one: about
    # 1 mV at code -3; on the tuned v3 the worst sample's TC differs by 2.17 ppm/C over 40 seeds),
    # the divider step a ratio of resistors: 2 mV / 2.5 ppm/C against 0.5 / 0.5
    ok = check_superposition(h, "ratio", dv_mv=2.0, dtc=2.5)
    assert not ok, ok
    assert not check_superposition(h, "divider", dv_mv=0.5, dtc=0.5), check_superposition(h, "divider", dv_mv=0.5, dtc=0.5)
    # the shapes are told apart: the ratio samples are not a scale, the divider samples not a tilt
    assert check_superposition(h, "ratio", shape="divider", dv_mv=2.0, dtc=2.5)
    assert check_superposition(h, "divider", shape="ratio", dv_mv=0.5, dtc=0.5)


def test_planted_errors_follow_the_hand(h):
    assert not check_planted(h), check_planted(h)
    assert check_planted(h, swap=True)                # ratio and divider residuals swapped


def test_divider_keeps_the_tc_ratio_tilts_it(h):
    """The finding of the analysis, on the MC samples and on a planted amplifier offset: the
    divider trim leaves the TC as it was, the ratio trim tilts VREF by LSB/T0 per code
    (within 15 %)."""
    m = h["trimmed_sch"]
    lsb = h["choice"]["lsb_used_pct"]
    assert not check_tc_kept(m["divider"], lsb), check_tc_kept(m["divider"], lsb)
    assert check_tc_kept(m["ratio"], lsb)            # the ratio trim must fail it
    assert m["ratio"]["drel_slope_per_lsb_ppm"] == pytest.approx(lsb / 100 / th.T0 * 1e6, rel=0.15)
    pl = h["planted"]
    assert not check_planted_tc(pl, "divider", keep=True), check_planted_tc(pl, "divider", keep=True)
    assert not check_planted_tc(pl, "ratio", keep=False), check_planted_tc(pl, "ratio", keep=False)
    assert check_planted_tc(pl, "ratio", keep=True)   # the ratio-trimmed offset does not keep its TC
    assert check_planted_tc(pl, "divider", keep=False)


def test_spread_is_mostly_constant(h):
    reg = h["error_type"]["regression"]
    # 8 samples: the two ends' shares agree within 0.3 (the doc's 40 samples: see its table)
    assert not check_error_model(reg, 0.3), check_error_model(reg, 0.3)
    assert np.mean([r["ptat_share"] for r in reg.values()]) < 0.5
    fault = {"-40": {"ptat_share": 0.1}, "125": {"ptat_share": 0.9}}   # a curve neither model explains
    assert check_error_model(fault, 0.3)


def test_drawn_step_meets_the_rows(h):
    """The divider-trimmed samples (simulated) meet the post-trim rows; the drawn step is in
    the spec's window; with the samples centred on the target (v3's centre is to be tuned:
    docs/trim-analysis.md gives the reach as it is) every sample is reached and the rows
    hold, and they fail when the step is twice as coarse or the samples 2 % high."""
    v27 = np.array(h["vref_sch"]["untrimmed"])[:, I27]
    v27 = v27 - v27.mean() + h["target_v"]
    lsb = h["choice"]["lsb_used_pct"] / 100 * h["target_v"]
    m = h["trimmed_sch"]["divider"]
    n = len(v27)
    bound = th.SIGMA_POST_MAX_PCT * math.sqrt(stats.chi2.ppf(0.95, n - 1) / (n - 1))
    assert m["sigma_pct"] <= bound and m["in_window_pct"] >= 99, (m["sigma_pct"], bound, m["in_window_pct"])
    assert 0.44 <= h["choice"]["drawn_lsb_pct"] <= 0.52, h["choice"]["drawn_lsb_pct"]   # spec trim_step_pct
    assert not check_trim_meets_accuracy(v27, h["target_v"], lsb), check_trim_meets_accuracy(v27, h["target_v"], lsb)
    assert check_trim_meets_accuracy(v27, h["target_v"], 2.2 * lsb)     # too coarse: sigma
    assert check_trim_meets_accuracy(v27 + 0.02 * h["target_v"], h["target_v"], lsb)   # 2 % high: out of reach


def test_switch_meets_its_budget(h):
    sw = h["switch"]
    assert not check_switch(sw["drawn"]), check_switch(sw["drawn"])
    assert not check_switch(sw["chosen"]), check_switch(sw["chosen"])
    # the sized switch uses at most the sizing margin (plus 20 % for Ron not exactly 1/W)
    assert max(sw["chosen"][k] / b for k, b in th.BUDGET.items()) <= th.SIZING_MARGIN * 1.2 or sw["nf"] == 1
    # a switch 20x smaller than the probe (its Ron costs x20) must fail the budget
    assert check_switch({k: sw["probe"][k] * 20 for k in th.BUDGET})
    # Ron scales as 1/W: the sized and drawn switches' Ron is the probe's times probe W / W within 15 %
    for which, w in (("chosen", sw["w_um"]), ("drawn", sw["drawn_size"]["w_um"])):
        for k, r in sw[which]["ron_ohm"].items():
            assert r == pytest.approx(sw["probe"]["ron_ohm"][k] * sw["probe_w"] / w, rel=0.15), (which, k)


def test_hand_symbolic_forms():
    """The sympy forms: ratio residual a(u - s), offset p(s - u), divider a(u - v) + p(s - v);
    the divider leaves the relative slope of any curve unchanged."""
    sym = th.hand_symbolic()
    T, T0s, a, p = sym["symbols"]
    s, v, u = sym["functions"]
    import sympy as sp

    assert sp.simplify(sym["ratio"] - a * (u(T) - s(T))) == 0
    assert sp.simplify(sym["offset"] - p * (s(T) - u(T))) == 0
    assert sp.simplify(sym["divider"] - (a * (u(T) - v(T)) + p * (s(T) - v(T)))) == 0
    assert sym["tc_divider_invariant"]
    assert sp.simplify(sym["slope_change_ratio"] + (a + p) / T0s) == 0
    # numeric: a pure offset trimmed by the divider leaves a(1 - v): zero where v = 1
    assert th.hand_residual("divider", 1e-2, 0.0, [0.8, 1, 1.3], [1.0, 1.0, 1.0]) == pytest.approx([0, 0, 0])
    assert th.hand_residual("ratio", 1e-2, 0.0, [0.8, 1, 1.3], [1.0, 1.0, 1.0]) == pytest.approx([2e-3, 0, -3e-3])


def test_choose_step_math():
    """With sigma 0.51 %, 40 samples, mean +0.17 % the step window is open; with sigma 0.7 %
    it closes (a 3-bit trim cannot reach 3 sigma at LSB <= 0.52 %)."""
    assert th.choose_step(0.51, 40, 0.17)["feasible"]
    assert not th.choose_step(0.7, 40, 0.17)["feasible"]
    c = th.choose_step(0.51, 40, 0.0)
    assert c["lsb_min_pct"] * 3.5 == pytest.approx(3 * c["sigma_up_pct"])
    assert c["lsb_max_pct"] == pytest.approx(0.15 * math.sqrt(12))


def test_trim_bench_converged(h):
    """Halving the largest time step moves no trim-bench VREF by more than 2 mV (the
    project's transient rule), on two divider-trimmed samples at -40/27/125 C."""
    codes = np.array(h["codes"])
    k = [i for i in np.argsort(-np.abs(codes))[:2]]
    seeds = [h["seeds"][0] + i for i in k]
    rt = h["choice"]["r_lsb_kohm"] * 1e3
    full = np.array(h["vref_sch"]["divider"])[k]
    half = th.samples(seeds, rdv=[codes[i] * rt for i in k], tag="half", step=0.5)
    assert np.max(np.abs(half - full)) < 2e-3, (half, full)
