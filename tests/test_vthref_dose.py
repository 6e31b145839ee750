"""vthref under the dose model (issue 13, part 4): threshold shifts of the regular
nfet and of the nvt devices applied separately, at the CI corners (short form)."""
from __future__ import annotations

import pytest

from impar import dose, vthref_dose as vd
from impar.netlist import xschem_netlist
from impar.ngspice import fill, run


@pytest.fixture(scope="module")
def rows():
    return vd.run(full=False)[0]


def test_zero_model_is_the_plain_circuit(rows):
    """All parameters 0: VREF equals the untransformed netlist's within 1 uV (tt 27 C)."""
    body = dose.control([{}], 27, ("vref",), vd.T_STOP, vd.T_STOP, vd.T_EARLY)
    deck = fill("dose_vthref.spice", corner="tt", params=dose.param_block([]), rshunt=f"{dose.RSHUNT:g}",
                dut=xschem_netlist("vthref"), vdd=vd.VDD, points=body)
    v = dose._volts(run(deck, "vtdose_untransformed", vd.OUT / "sim").records[0], "a0")
    assert abs(v - vd.plain(rows)) < 1e-6, (v, vd.plain(rows))


def test_every_point_settles(rows):
    bad = [f"{r['corner']} {r['temp']:g}C {r['sweep']} {r['x']:g}" for r in rows if not vd.settled(r)]
    assert not bad, bad


@pytest.mark.parametrize("corner,temp", vd.CONDITIONS)
def test_threshold_difference_moves_vref(rows, corner, temp):
    """Hand: VREF = VGS(M1) - VGS(nvt stack): +1 V/V for the regular nfet, -1 V/V for the
    nvt devices, and an equal shift of both cancels (first order; the bias current that
    follows VREF leaves a second-order rest)."""
    reg = vd.slope(rows, "n_regular", corner, temp)
    nvt = vd.slope(rows, "n_nvt", corner, temp)
    both = vd.slope(rows, "n_both", corner, temp)
    assert 0.8 < reg < 1.05, reg
    assert -1.05 < nvt < -0.8, nvt
    assert abs(both) < 0.05 * abs(reg), (reg, nvt, both)


def test_per_device_table_adds_up(rows):
    """The per-device slopes of the nvt stack sum to the nvt-type slope and M1's equals the
    regular-type slope (within 10 %: the central difference against a 100-mV secant)."""
    tab = dict(vd.device_table(rows))
    stack = sum(s for n, s in tab.items() if n.upper().startswith(("XM2_", "XMT")))
    assert stack == pytest.approx(vd.slope(rows, "n_nvt"), rel=0.1)
    assert tab["XM1"] == pytest.approx(vd.slope(rows, "n_regular"), rel=0.1)
