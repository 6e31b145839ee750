"""LDO Verilog-A model (issue 12, part 4) against the transistor-level LDO.

The committed parameters (the defaults of blocks/ldo/model/ldo_va.va) are checked
against a fresh transistor-level run on a reduced grid (tt; -40/27/125 C; 0, 1, 5 mA;
VIN 1.9..5.5 V), without fitting again.  Planted faults: the gain 1 % high, iq0 15 %
high, ron 50 % high, the output impedance's rpk halved."""
import shutil

import numpy as np
import pytest

from impar import ldo_vamodel as M


@pytest.fixture(scope="module")
def transistor():
    for tool in ("ngspice", "openvaf"):
        if shutil.which(tool) is None:
            pytest.fail(f"the LDO model check needs {tool} on PATH (not found)", pytrace=False)
    return M.transistor_points(loads_ma=M.LOADS_MA_SHORT, tag="test")


def _model(overrides=None):
    return M.check(overrides, loads_ma=M.LOADS_MA_SHORT, tag="test_va")


def test_transistor_bench_ran_at_each_temperature(transistor):
    """The thermometer's VBE (kit PNP at 1 uA, about -1.9 mV/K): each run at its own
    temperature, none fallen back to 27 C by a reset."""
    th = transistor.extra["thermo"]
    for ma in M.LOADS_MA_SHORT:
        assert th[(-40, ma)] - th[(27, ma)] > 0.1 and th[(27, ma)] - th[(125, ma)] > 0.15


def test_committed_model_meets_the_transistor_level(transistor):
    e = M.errors(transistor, _model())
    print(f"VOUT max {e['vout_max_pct']:.3f} % at {e['vout_worst_at']}, Iq max {e['iq_max_pct']:.2f} %, "
          f"dropout {e['dropout']}")
    assert e["vout_max_pct"] < M.VOUT_LIMIT_PCT
    assert e["iq_max_pct"] < M.IQ_LIMIT_PCT
    assert set(e["dropout"]) == set(M.TEMPS) and e["dropout_max_pct"] < M.DROPOUT_LIMIT_PCT
    assert M.passes(e)


def test_gain_off_by_one_percent_is_refused(transistor):
    """Planted fault: the committed model with its gain 1 % high."""
    gain = M.read_params()["gain"]
    e = M.errors(transistor, _model({"gain": gain * 1.01}))
    assert e["vout_max_pct"] > M.VOUT_LIMIT_PCT and not M.passes(e)


def test_quiescent_current_off_is_refused(transistor):
    """Planted fault: iq0 15 % high; VOUT is untouched, the Iq check alone fails."""
    iq0 = M.read_params()["iq0"]
    e = M.errors(transistor, _model({"iq0": iq0 * 1.15}))
    assert e["iq_max_pct"] > M.IQ_LIMIT_PCT and e["vout_max_pct"] < M.VOUT_LIMIT_PCT


def test_dropout_resistance_off_is_refused(transistor):
    """Planted fault: ron 50 % high; VOUT at 1.9 V, 5 mA falls more than 1 % below the
    transistor level's."""
    ron = M.read_params()["ron"]
    e = M.errors(transistor, _model({"ron": ron * 1.5}))
    assert e["dropout_max_pct"] > M.DROPOUT_LIMIT_PCT


def test_model_follows_temperature_and_supply():
    """The compiled model sees ngspice's temperature and VIN: its Iq at -40 and 125 C
    differs from 27 C and rises with VIN; VOUT at 27 C, 3.3 V, no load is gain x VREF
    within the fitted small terms."""
    va = _model()
    p = M.read_params()
    a27, b0, c33 = va.temps.index(27), va.loads_ma.index(0.0), va.vins.index(3.3)
    iq = va.iq[:, b0, c33]
    assert iq[0] < 0.95 * iq[a27] and iq[-1] > 1.05 * iq[a27]
    assert np.all(np.diff(va.iq[a27, b0]) > 0)
    assert va.vout[a27, b0, c33] == pytest.approx(p["gain"] * M.VREF, abs=2e-3)


def test_load_step_first_order_and_refused_when_off():
    """The model's dip on the 0 -> 5 mA step (100-ns edge, 3.3 V, 27 C) is the
    transistor level's within 10 %; with rpk halved (planted) it is not."""
    p = M.read_params()
    runs = M.step_runs({"t_tr": None, "t_va": M.model_card(), "t_bad": M.model_card({"rpk": p["rpk"] / 2})})
    tr, va, bad = (M.step_figures(*runs[k]) for k in ("t_tr", "t_va", "t_bad"))
    print(f"dip: transistor {tr['dip_mv']:.1f} mV, model {va['dip_mv']:.1f} mV, rpk/2 {bad['dip_mv']:.1f} mV")
    assert va["dip_mv"] == pytest.approx(tr["dip_mv"], rel=0.10)
    assert bad["dip_mv"] != pytest.approx(tr["dip_mv"], rel=0.10)
    # first order: no ring after the step in the model
    assert va["ring_mv"] < 1.0 and va["undershoot_mv"] < 1.0


def test_fitted_block_written_and_read_back(tmp_path):
    va = tmp_path / "ldo_va.va"
    shutil.copy(M.VA, va)
    p = M.read_params(va)
    M.write_params(p, va)
    assert va.read_text() == M.VA.read_text(), "writing the same values changed the .va"
    M.write_params({**p, "gain": 1.5, "tau": 3e-7}, va)
    q = M.read_params(va)
    assert q["gain"] == 1.5 and q["tau"] == 3e-7 and q["ron"] == p["ron"]
    va.write_text(va.read_text().replace("// fitted parameters: begin", "// begin"))
    with pytest.raises(M.NgspiceError, match="no '// fitted parameters: begin'"):
        M.read_params(va)
