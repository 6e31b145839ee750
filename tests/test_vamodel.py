"""Verilog-A model of the bandgap against the transistor-level circuit."""
import pytest

from impar import vamodel


@pytest.fixture(scope="module")
def fitted():
    pts, conds = vamodel.transistor_points()
    p = vamodel.fit(pts, conds)
    (vamodel.BUILD / "va").mkdir(parents=True, exist_ok=True)
    (vamodel.BUILD / "va" / "bandgap_fit.spice").write_text(vamodel.model_card(p) + "\n")
    return pts, conds, p


def test_model_within_0p2_percent(fitted):
    pts, _, p = fitted
    err = vamodel.max_error_pct(pts, vamodel.check(p))
    print(f"max |VA - transistor| = {err:.3f} % over {len(pts)} points")
    assert err < 0.2


def test_model_supply_current(fitted):
    _, conds, p = fitted
    va = vamodel.check(p)
    c27 = next(c for c in conds if c.temp == 27)
    i_va = [i for v, t, _, i in va if v == 3.3 and t == 20][0]
    assert i_va == pytest.approx(c27.iq_ua(3.3) * 1e-6, rel=0.1)


def test_bad_fit_is_caught(fitted):
    """The check can fail: a model 1 % off is refused."""
    pts, _, p = fitted
    assert vamodel.max_error_pct(pts, vamodel.check({**p, "vr0": p["vr0"] * 1.01})) > 0.2


def test_model_bench_applies_temperature_and_converged_step(fitted):
    """bandgap_va.spice resets at each supply and sets the temperature at each point:
    the model's VREF and supply current at -40 and 125 C differ from 27 C at every
    supply (bench audit, issue 15).  Its transient at half the TMAX moves VREF < 2 mV."""
    _, _, p = fitted
    va = vamodel.check(p, temps="-40 27 125")
    for v in vamodel.VDDS:
        at = {t: (vr, i) for vv, t, vr, i in va if vv == v}
        for t in (-40, 125):
            assert abs(at[t][1] - at[27][1]) > 0.005 * abs(at[27][1]), f"{v} V {t} C: idd as at 27 C"
            assert at[t][0] != at[27][0], f"{v} V {t} C: VREF as at 27 C"
    half = vamodel.check(p, step=0.5, temps="-40 27 125")
    moved = abs(half[:, 2] - va[:, 2]).max()
    print(f"VA model: VREF moved {moved * 1e6:.2f} uV at half TMAX ({vamodel.T_MAX * 1e6:g} us)")
    assert moved <= 2e-3


def test_model_takes_the_trim_code(fitted):
    """The model's VREF at every code (tt 27 C, 3.3 V) follows the transistor-level code
    sweep within 0.2 % (issue 14: the Verilog-A model takes the code)."""
    from impar import trim

    _, _, p = fitted
    sweep = trim.code_sweep("sch", [("tt", 27)], tag="va_codes")[("tt", 27)]
    for code, ref in zip(trim.CODES, sweep):
        got = [y for v, t, y, _ in vamodel.check(p, temps="27", code=code, vdds=(3.3,))]
        assert got and abs(got[0] - ref) / ref * 100 < 0.2, (code, got, ref)
