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
