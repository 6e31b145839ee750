"""The shared ngspice runner: a known deck, failures that name the deck."""
import math

import pytest

from impar import ngspice
from impar.ngspice import NgspiceError, fill, run


def test_rc_corner_frequency():
    r = run(fill("rc_lowpass.spice"), "rc_lowpass")
    expected = 1 / (2 * math.pi * 10e3 * 1e-9)
    assert r.one("f3db") == pytest.approx(expected, rel=0.01)


def test_syntax_error_is_one_line_naming_the_deck():
    with pytest.raises(NgspiceError) as e:
        run(fill("syntax_error.spice"), "syntax_error")
    msg = str(e.value)
    assert "syntax_error.spice" in msg and "\n" not in msg


def test_missing_measurement_fails():
    r = run(fill("rc_lowpass.spice"), "rc_lowpass_missing")
    with pytest.raises(NgspiceError, match="missing"):
        r.one("no_such_figure")


def test_failed_meas_is_an_error():
    deck = fill("rc_lowpass.spice").replace("vdb(out)=-3.0103", "vdb(out)=-300")
    with pytest.raises(NgspiceError, match="rc_bad_meas"):
        run(deck, "rc_bad_meas")


def test_unfilled_field_is_an_error():
    with pytest.raises(NgspiceError, match="not filled"):
        fill("bandgap_temp.spice", corner="tt")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NgspiceError, match="PDK_ROOT is not set"):
        ngspice.lib_line("tt")


def test_wrong_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NgspiceError, match="not found"):
        ngspice.lib_line("tt")


def test_unknown_corner():
    with pytest.raises(NgspiceError, match="unknown corner"):
        ngspice.lib_line("xx")


def test_seed_loop_matches_separate_runs():
    """Sample N of the in-process loop equals a separate process with seed N."""
    from impar.netlist import dut_file

    dut = dut_file("bandgap")
    loop = run(fill("runner_bench.spice", dut=dut, seed0=1, seed1=3), "seed_loop").all("vref")
    single = run(fill("runner_bench.spice", dut=dut, seed0=3, seed1=3), "seed_single").one("vref")
    assert single == pytest.approx(loop[2], abs=1e-6)
    assert len(set(loop)) == 3, "seeds must draw different samples"


@pytest.mark.parametrize("corner,case,fields", [
    ("ss", "bandgap_settle.spice", dict(temp=125, vdds="2.5", tmax="0.1u", tag="lib_proof")),
    ("mc_mm", "bandgap_mc_op.spice", dict(temp=27, vdd=3.3, seed0=1, seed1=3)),
])
def test_section_include_gives_the_kit_lib_results(corner, case, fields):
    """lib_line includes the library's section as a file of its own (a fifth of a second to
    load instead of about 5 s); the kit's own `.lib` line gives the same records to the last
    printed digit: a corner transient and Monte Carlo seeds (process + mismatch)."""
    from impar.netlist import dut_file

    deck = fill(case, corner=corner, dut=dut_file("bandgap"), **fields)
    kit = deck.replace(f"{{LIB:{corner}}}", ngspice.lib_line(corner, kit_lib=True))
    assert kit != deck
    a = run(deck, f"lib_section_{corner}")
    b = run(kit, f"lib_kit_{corner}")
    lib_lines = [[ln.split()[0] for ln in r.deck.read_text().splitlines() if ln.startswith((".lib ", ".include "))]
                 for r in (a, b)]
    assert ".lib" not in lib_lines[0] and ".lib" in lib_lines[1], lib_lines
    assert a.records and a.records == b.records, (a.records, b.records)
