"""vthref hand analysis (issue 13): its kit-derived numbers hold the design's claims."""
import numpy as np
import pytest

from impar import vthref_hand as vh


@pytest.fixture(scope="module")
def h():
    return vh.analyse(progress=False)


def test_nvt_length_range_ends_at_the_last_bin(h):
    """The kit notes' nvt L range: 0.9 um simulates, 0.91 um finds no model bin."""
    assert "0.9" in h["kit"]["corners"]["tt"]["nvt"]
    assert h["kit"]["nvt_l_probe"]["0.91"] == "no model bin"


def test_threshold_difference_is_ctat(h):
    """g5v0d10v5 minus nvt: about 0.75 V, falling with T (the PTAT term is needed)."""
    d = h["kit"]["dvth"]["g5 L8 - nvt L0.9"]
    assert 0.6 < d["27"] < 0.9 and d["slope_mv_per_k"] < -0.1


def test_chosen_w1_lies_between_the_two_models_optima(h):
    b = h["balance"]
    lo, hi = sorted([b["w1_best_library"], b["w1_best_res_tempco"]])
    assert lo <= b["w1"] <= hi


def test_tc_balance_meets_the_target_in_both_models(h):
    """Target 100 ppm/C at the process corners in both resistor models; the resistor's
    own +-15 % corners (the bias current moves) stay inside the spec's 150."""
    tcs = {k: x["tc_ppm"] for k, x in h["corners"].items() if k != "temps"}
    assert max(v for k, v in tcs.items() if "R" not in k) <= 100, tcs
    assert max(tcs.values()) <= 150, tcs


def test_offset_budget_under_half_a_percent(h):
    assert h["offset"]["sigma_total_pct"] < 0.5


def test_headroom_at_3v0(h):
    assert h["headroom"]["worst_vdd_min"] < vh.VDD_MIN


def test_startup_release_and_current(h):
    hd = h["headroom"]
    assert hd["release_ratio_min"] > 3          # MS2 wins over the chain once running
    assert h["iq"]["total_rtc_hot_ua"] < 5      # design target 5 uA


def test_dose_sensitivity_is_the_threshold_difference(h):
    s = h["sens"]
    assert s["dvref_dvth_m1"] > 0.7 and s["dvref_dvth_nvt"] < -0.7


def test_res_factor_matches_the_model_card():
    assert vh.res_factor(27) == pytest.approx(1.0)
    assert vh.res_factor(125) < 0.8 < 1.1 < vh.res_factor(-40)
    assert vh.box_tc(np.array([-40, 27, 125]), np.array([1.0, 1.0, 1.0])) == 0


def test_schematic_carries_the_hand_sizes(h):
    """Sizes live in the schematic; they must be the ones the analysis chose."""
    from impar.flat import flatten
    from impar.netlist import xschem_netlist

    inst = {i.name: i for i in flatten(xschem_netlist("vthref").read_text(), "vthref")}
    p = lambda n, k: float(inst[n].params[k])          # noqa: E731
    d = vh.DESIGN
    assert p("xcore.xm1", "W") == pytest.approx(h["balance"]["w1"]) and p("xcore.xm1", "L") == d["m1_l"]
    stack = [i for n, i in inst.items() if n.startswith("xcore.xm2_")]
    assert len(stack) == d["nvt"]["n"]
    assert all(float(i.params["W"]) == d["nvt"]["w"] and float(i.params["L"]) == d["nvt"]["l"] for i in stack)
    assert p("xcore.xmt", "W") == d["casc"]["w"] and p("xcore.xmt", "L") == d["casc"]["l"]
    assert p("xmir.xmp1", "W") == d["mirror"]["w"] and p("xmir.xmp2", "L") == d["mirror"]["l"]
    units = [i for n, i in inst.items() if n.startswith("xres.xr") and not n.startswith("xres.xrd")]
    assert len(units) == h["resistor"]["units"]
    assert all(float(i.params["L"]) == pytest.approx(h["resistor"]["unit_l"], abs=0.01) for i in units)


def test_dummies_tied_off_and_pictures_drawn():
    from pathlib import Path

    from impar.flat import flatten
    from impar.netlist import xschem_netlist

    import re

    dummies = [i for i in flatten(xschem_netlist("vthref").read_text(), "vthref")
               if re.fullmatch(r"x(mpd|m1d|mnd|rd)\d", i.name.split(".")[-1])]
    assert len(dummies) == 8
    for i in dummies:
        assert len(set(i.nodes)) == 1, (i.name, i.nodes)
    root = Path(__file__).resolve().parents[1]
    for sch in (root / "blocks" / "vthref").glob("*.sch"):
        assert (root / "docs" / "img" / f"{sch.stem}_sch.png").is_file(), sch.name
