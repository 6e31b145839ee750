"""Hand analysis: its kit-derived numbers against simulation of the kit."""
import numpy as np
import pytest
import sympy as sp

from impar import hand


@pytest.fixture(scope="module")
def h():
    return hand.analyse(progress=False)


def test_dvbe_against_kit_pair(h):
    """dVBE = (kT/q) ln N agrees with the simulated kit pair within 2 %."""
    assert abs(h["pnp"]["dvbe_err_pct"]) < 2.0


def test_solved_ratio_zeroes_the_slope():
    k_expr, syms, vref = hand.balance_symbolic()
    VG0, VBE0, eta, N, k, q, T0 = syms
    T = sp.Symbol("T", positive=True)
    vals = {VG0: 1.11, VBE0: 0.68, eta: 5.0, N: 8, k: hand.K_B, q: hand.Q_E, T0: hand.T0}
    slope = sp.diff(vref, T).subs(sp.Symbol("K", positive=True), k_expr).subs(vals).subs(T, hand.T0)
    assert abs(float(slope)) < 1e-12


def test_solved_ratio_zeroes_the_simulated_slope(h):
    """With the kit's own VBE(T), K_zero_slope leaves under 5 % of VBE's slope at 27 C."""
    slope = h["balance"]["slope_at_k_sym_uv_per_k"]
    assert abs(slope) < 0.05 * abs(h["pnp"]["fit_ptat"]["slope_mv_per_k"] * 1e3)


def test_schematic_ratio_follows_the_analysis(h):
    """The schematic's R2/R1 is within 1.5 % of the core model's min-TC ratio (R2's unit length
    is then set by simulation over corners and supplies: the simulated block is flattest about
    1 % above the model's optimum, where the model reads 9.5 ppm/C, 6 ppm/C per % of K), and
    the model's TC there is under the 20-ppm/C target."""
    b = h["balance"]
    assert abs(b["k_schematic"] / b["k_min_tc"] - 1) < 0.015
    assert b["tc_schematic"] < 20.0


def test_curvature_correction_by_hand(h):
    """v3 (issue 11): the core model shows what the correction buys.  Without Rx and Rc the best
    ratio leaves VBE's curvature (the v2 figure, about 21 ppm/C); with both, under 8 ppm/C at
    1.2-1.3 V; Rx alone reaches a low TC only far from 1.24 V (not asserted: reported)."""
    b = h["balance"]
    assert 15 < b["tc_uncorrected"] < 30 and b["tc_min"] < 8.0
    assert 1.2 < b["vref27_schematic"] < 1.3


def test_core_model_agrees_with_the_block(h):
    """Cross-check of the hand model against the simulated block (tt 27 C 3.3 V): with the
    amplifier's systematic offset measured on the block (its only input from the block's own
    operating point; under 0.3 mV, a fraction of the pair's random 0.37 mV), the model's VREF is
    the block's within 2 mV."""
    b = h["balance"]
    assert abs(b["amp_offset_uv"]) < 300
    assert abs(b["vref27_schematic"] - b["vref27_block"]) < 2e-3


def test_cascodes_remove_the_mirror_ratio_error(h):
    """The cascodes hold M1's and M3's Vsd within 20 mV of each other, so the ratio error that
    v2 designed around (1.7 %) is under 0.1 %."""
    b = h["balance"]
    assert abs(b["vsd_m1_m3_v"][0] - b["vsd_m1_m3_v"][1]) < 0.02 and abs(b["mirror_ratio_error_pct"]) < 0.1


def test_resistor_tempco_is_measured_on_the_kit(h):
    """R(T)/R(27 C) comes from the kit model: res_high_po rises with temperature (tc1 > 0)."""
    rf = h["resistors"]["r_factor"]
    assert rf[0] < 1.0 < rf[2]


def test_offset_budget_meets_target(h):
    assert h["offset"]["sigma_vref_pct"] < hand.SIGMA_TARGET_PCT


def test_headroom_at_2v5(h):
    assert h["headroom"]["worst_vdd_min"] < 2.5


def test_vbe_fit_is_physical(h):
    f = h["pnp"]["fit_ptat"]
    assert 1.0 < f["vg0"] < 1.3 and f["phys_fit_resid_mv"] < 1.0
    assert -2.2 < f["slope_mv_per_k"] < -1.5
