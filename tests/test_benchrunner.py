"""Runner benchmark (issue 10, part 4): the breakdown of a Monte Carlo sample is measured
and adds up; the op-based sigma deck equals the transient on the same seeds, and the
equivalence check fails on planted non-equivalent variants, each for its own reason."""
import numpy as np
import pytest

from impar import bandgap, benchrunner as br

SEEDS = range(1, 9)


# ---------------------------------------------------------------- where the time goes
def _hide_tran(text):
    """Planted: an op deck that also runs a 100-us transient per sample, outside the named parts."""
    return text.replace('  echo "@r', "  tran 0.2u 100u 0 0.2u uic\n  echo \"@r", 1)


@pytest.fixture(scope="module")
def breakdowns():
    """The op and the transient deck measured on seeds 1-2, and the planted op deck: two
    lanes on the two cores (the transient's two processes; the op deck, then the planted one)."""
    from concurrent.futures import ThreadPoolExecutor

    lanes = [lambda: {"tran": br.measure("tran", [1, 2], tag="tbd")},
             lambda: {"op": br.measure("op", [1, 2], tag="tbd"),
                      "hidden": br.measure("op", [1, 2], edit=_hide_tran, tag="tbd_hidden")}]
    out = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for d in pool.map(lambda f: f(), lanes):
            out.update(d)
    return out


@pytest.mark.parametrize("kind", ["op", "tran"])
def test_breakdown_is_measured_and_adds_up(breakdowns, kind):
    b = breakdowns[kind]
    print(b)
    for part in ("load", "reset", "analysis", "python", "sample", "stamp_cost"):
        assert getattr(b, part) > 0, (part, b)
    assert b.add_up() == [], b.add_up()
    # (no order between load and sample any more: since the runner includes the corner's
    # section alone, loading takes about as long as one operating-point sample)


def test_transient_split_is_measured(breakdowns):
    b = breakdowns["tran"]
    parts = list(b.split.values())
    assert len(parts) == 3 and all(p > 0 for p in parts), b.split
    # the stretches add up to a full run of the first seed, drawn again after the loop: within
    # a factor of two of the loop's transients (separate runs; under load 30 % apart was seen)
    loop = float(np.mean(b.analysis_each))
    assert loop / 2 < sum(parts) < 2 * loop, (b.split, b.analysis_each)
    assert 0 < b.settle_us < bandgap.T_MC * 1e6, b.settle_us


def test_planted_hidden_analysis_breaks_the_add_up(breakdowns):
    """An op deck that also runs a transient per sample, outside the named parts: the
    named parts no longer make the sample's time."""
    b = breakdowns["hidden"]
    problems = b.add_up()
    print(problems)
    assert any("against a sample of" in p for p in problems), problems
    assert b.other > b.analysis, b        # the hidden transient is where the time went


# ---------------------------------------------------------------- the op deck equals the transient
@pytest.fixture(scope="module")
def reference():
    """The sigma row's transient on 8 seeds, once for every candidate below."""
    import time

    t0 = time.time()
    rows = bandgap.monte_carlo(SEEDS, vdd=br.SIGMA_VDD, temp=br.SIGMA_TEMP, tag="tbr_ref", progress=False)
    return rows, time.time() - t0


def test_op_deck_equals_transient(reference):
    p = br.prove_equal(br.op_candidate, "op", seeds=SEEDS, ref=reference, tag="tbr")
    print(p.problems, p.max_dv, p.sigma_ref, p.sigma_fast, p.t_ref, p.t_fast)
    assert p.ok, p.problems
    assert p.max_dv <= br.VREF_TOL
    assert np.all(p.fast[:, 1] > 1.0), "every sample started"


def test_planted_op_at_wrong_temperature_fails(reference):
    """The op deck 10 C off the transient's temperature: VREF moves 0.15-0.4 mV."""
    def warm(seeds, dut, tag):
        return br.op_candidate(seeds, dut, tag, temp=br.SIGMA_TEMP + 10)

    p = br.prove_equal(warm, "op at 37 C", seeds=SEEDS, ref=reference, tag="tbr")
    print(p.problems)
    assert any("max |dVREF|" in x for x in p.problems), p.problems
    assert not any("started" in x for x in p.problems), p.problems     # every seed still started


def test_planted_transient_cut_before_settling_fails(reference):
    """Stopped at 25 us the sample has started but still moves by more than 0.1 % over
    its last 4 us: the settling check drops every sample, and VREF is 1-2 mV short."""
    p = br.prove_equal(br.short_candidate(25e-6), "tran to 25 us", seeds=SEEDS, ref=reference, tag="tbr")
    print(p.problems)
    assert any("started/settled differs" in x for x in p.problems), p.problems
    assert any("max |dVREF|" in x for x in p.problems), p.problems


def test_planted_wider_spread_fails_sigma_check(reference):
    """Every sample's deviation from the mean 2 % larger: the sigma check names it."""
    def wider(seeds, dut, tag):
        rows = reference[0].copy()
        m = rows[:, 1].mean()
        rows[:, 1] = m + 1.02 * (rows[:, 1] - m)
        rows[:, 2] = rows[:, 1]
        return rows

    p = br.prove_equal(wider, "2 % wider", seeds=SEEDS, ref=reference, tag="tbr")
    print(p.problems)
    assert any("sigma" in x for x in p.problems), p.problems
