"""Issue 10, part 2, the LDO side: the LDO benches on a netlist nobody here wrote.

tests/cases/foreign_sldo.spice (sldo) is a one-stage LDO in another pin order (AGND VO
AVDD VREFIN EN) with its feedback net named EFB; weak on purpose (low loop gain, no
start-up hold, supply-dependent bias; at 3.3 and 5.5 V and no load its output, left above
regulation by the power-up, is still coming down through the divider at the read).  It is
renamed into our pin order (impar.foreign.wrap_ldo), run through every bench at tt 27 C
and every supply, and its figures are held against hand values from its equations and
kit data of its bias branch and divider (tests/cases/foreign_sldo_hand.spice).
"""
import math

import numpy as np
import pytest

from impar import foreign, ldo, spec
from impar.netlist import NetlistError
from impar.ngspice import BUILD, CASES, fill, run

SLDO = CASES / "foreign_sldo.spice"
PINS = "VIN=AVDD,VSS=AGND,VREF=VREFIN,VOUT=VO,EN=vin"


def test_cell_is_renamed_into_our_pin_order():
    out = foreign.wrap_ldo(SLDO, pins=PINS, fb="EFB").read_text()
    assert ".subckt ldo VIN VREF VOUT VSS" in out and ".ends ldo" in out
    assert "XMA2 dl FB tail VSS" in out and "XMP VOUT G VIN VIN" in out
    assert "XMEN ne VIN VSS VSS" in out, "EN tied to our VIN"
    ldo.probe_netlist(foreign.wrap_ldo(SLDO, pins=PINS, fb="EFB"))     # the probe finds FB and the pass drain


@pytest.mark.parametrize("fb,match", [("VO", "is a pin of the cell"), ("nowhere", "no element of cell sldo is on")])
def test_bad_feedback_net_is_one_line(fb, match):
    with pytest.raises(NetlistError, match=match) as e:
        foreign.wrap_ldo(SLDO, pins=PINS, fb=fb)
    assert "\n" not in str(e.value) and "foreign_sldo.spice" in str(e.value)


@pytest.fixture(scope="module")
def sldo():
    dut = foreign.wrap_ldo(SLDO, pins=PINS, fb="EFB")
    figs, note = foreign.ldo_figures(dut, mc=0, tag="test_foreign_ldo", progress=False, conditions=[("tt", 27)])
    conds = ldo.characterise([("tt", 27)], dut=dut, tag="test_foreign_ldo", benches=("power",), progress=False)
    return figs, note, conds[0]


@pytest.fixture(scope="module")
def hand():
    r = run(fill("foreign_sldo_hand.spice"), "foreign_sldo_hand", BUILD / "sim" / "foreign")
    return {float(x["vin"]): x for x in r.records}


def _rows(figs):
    return {v.row.key: v for v in spec.check(spec.load("ldo"), figs)}


def test_every_bench_measured_and_the_weak_rows_fail(sldo):
    figs, note, _ = sldo
    v = _rows(figs)
    for key, row in v.items():
        if key == "mc_ratio_sigma_pct":
            continue                     # no MC in this run
        assert row.values, f"{key} not measured"
    for key in ("load_reg_mv_per_ma", "start_vout_peak_v", "dip_mv", "pm_deg"):
        assert v[key].status == "FAIL", key
    assert v["iq_ua"].status == "PASS"
    assert note is None


def test_unsettled_power_up_is_named_in_the_stability_row(sldo):
    """No start-up hold and no load: the power-up leaves VOUT near VIN and only the divider
    discharges it (about 35 mV/us), so at 5.5 V it has not reached regulation by the read (at
    3.3 V it reaches it 3 us before and still rings, 35 mV, with the stacked-leg bandgap): the
    stability row names that instead of a margin (5.5 V was read as an oscillation before the
    swing's kind was told apart)."""
    figs, _, _ = sldo
    lost = [lab for lab, val in figs["pm_deg"] if "5.5V 0mA" in lab]
    assert lost and all("has not settled" in lab for lab in lost), lost
    for lab, val in figs["pm_deg"]:
        assert math.isfinite(val) or "VOUT swings" in lab, (lab, val)
    assert all(math.isfinite(val) for lab, val in figs["pm_deg"] if "5mA" in lab or "2.5V" in lab), \
        "the loaded and the 2.5-V margins are kept"


@pytest.mark.parametrize("shape,kind", [("ring", "rings or oscillates"), ("tail", "has not settled"),
                                        ("tail_up", "has not settled")])
def test_swing_kind_tells_an_oscillation_from_a_tail(shape, kind):
    t = np.linspace(0, 5e-6, 501)
    v = {"ring": 1.8 + 0.08 * np.sin(2 * np.pi * t / 1.3e-6),          # 160 mV p-p, period 1.3 us
         "tail": 1.8 + 0.2 * np.exp(-t / 3e-6),                         # a falling one-way tail
         "tail_up": 1.8 - 0.2 * np.exp(-t / 3e-6) + 0.002 * np.sin(2 * np.pi * t / 0.2e-6)}[shape]
    assert np.ptp(v) > ldo.OSC_PTP_V
    assert ldo.swing_kind(v) == kind


def test_figures_against_hand_values(sldo, hand):
    """tt 27 C.  Divider ratio (R1+R2)/R2 from the kit's resistors; quiescent current
    3 (VIN - VGS)/RB (the bias diode's current and the 1:2 tail) + VOUT/(R1+R2), with VGS
    and RB's current from the bias branch alone; no start-up hold, so VOUT follows VIN at
    power-up; output capacitance 2 fF/um^2 on (W+0.15)(L+0.15)."""
    figs, _, c = sldo
    n = c.nodes[(3.3, 0.0)]
    h = hand[3.3]
    r1, r2 = 1 / abs(h["ir1"]), 1 / abs(h["ir2"])
    assert n["vout"] / n["xldo.fb"] == pytest.approx((r1 + r2) / r2, rel=0.002)
    assert abs(n["xldo.fb"] - n["vref"]) < 0.02, "systematic offset of a one-stage amplifier"
    for vin in (2.5, 3.3):               # (at 5.5 V and no load it has not settled by the read)
        h = hand[vin]
        iq_hand = 3 * abs(h["irb"]) + c.vout(vin, 0.0) / (r1 + r2)
        iq = -(c.power[vin]["ivin0"] + c.power[vin]["ibg0"])
        print(f"Iq {vin} V: measured {iq * 1e6:.2f} uA, hand {iq_hand * 1e6:.2f} uA")
        assert iq == pytest.approx(iq_hand, rel=0.08), (vin, iq, iq_hand)
    peak = dict(figs["start_vout_peak_v"])
    assert peak["tt 27C 3.3V 0mA"] == pytest.approx(3.3, rel=0.03)
    assert dict(figs["cout_pf"])["netlist"] == pytest.approx(54 * 2e-3 * 30.15 ** 2, rel=1e-6)


def test_missing_feedback_net_is_reported_not_raised(sldo, monkeypatch):
    """Without --fb the probe cannot break the loop: the PM and PSRR rows say why and fail;
    every other row is measured as before (the other benches are not blanked)."""
    figs_fb, _, _ = sldo
    calls = []
    real = ldo.characterise

    def fake(conds, dut, tag, benches, progress):
        calls.append(tuple(benches))
        return real(conds, dut=dut, tag="test_foreign_ldo_nofb", benches=benches, progress=False)

    monkeypatch.setattr(ldo, "characterise", fake)
    dut = foreign.wrap_ldo(SLDO, pins=PINS)
    figs, note = foreign.ldo_figures(dut, mc=0, progress=False, conditions=[("tt", 27)])
    assert "ac" not in calls[0] and "no loop-gain probe" in note
    v = _rows(figs)
    assert v["pm_deg"].status != "PASS" and "no loop-gain probe" in v["pm_deg"].values[0][0]
    assert v["load_reg_mv_per_ma"].values == _rows(figs_fb)["load_reg_mv_per_ma"].values
