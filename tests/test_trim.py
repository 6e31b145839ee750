"""The trim (issue 14, stages 2-3): the schematic's trim against the analysis, the
procedure's command line, and a planted fault for each trim row of spec/bandgap.csv.

The trim rows themselves are measured with every characterisation (impar.flow: fixtures
bg_sch, bg_rtc, bg_ext) and held by test_bandgap / test_postlayout."""
import math
import subprocess
import sys

import numpy as np
import pytest

from impar import bandgap, spec, trim
from impar import trim_hand as th
from impar.faults import FAULTS
from impar.flow import vref_nominal
from impar.ngspice import ROOT

TT = [("tt", 27)]
# fault -> the row it must fail (its own figure outside the limit); MC faults: seeds
TRIM_FAULTS = [("trim_stuck_open", "trim_monotonic", 0), ("trim_stuck_closed", "trim_monotonic", 0),
               ("trim_unit_short", "trim_step_pct", 0), ("trim_msb_closed", "trim_down_pct", 0),
               ("trim_units_half", "trim_up_pct", 0), ("trim_units_half", "trim_yield_pct", 10),
               ("trim_units_double", "trim_sigma_pct", 10)]
TRIM_ROWS = {r.key for r in spec.load("bandgap") if r.key.startswith("trim_")}


def test_every_trim_row_has_a_fault():
    assert {row for _, row, _ in TRIM_FAULTS} == TRIM_ROWS
    assert all(f in FAULTS["bandgap"] for f, _, _ in TRIM_FAULTS)


def test_codes_are_twos_complement():
    assert [th.bits(c) for c in trim.CODES] == [(1, 0, 0), (1, 0, 1), (1, 1, 0), (1, 1, 1),
                                                 (0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1)]
    with pytest.raises(ValueError):
        th.bits(4)


def check_step_scales(sweep: dict, tol: float = 0.05) -> list[str]:
    """The v3 trim sits at the foot of the output divider Rc: its step is a fixed fraction of
    VREF (a ratio of like resistors), so the mean step over VREF at code 000 at every corner
    and temperature is tt 27 C's within `tol` (v2's R2 trim was PTAT: 1.33x hot, 0.78x cold)."""
    frac = {k: float(np.mean(np.diff(v)) / v[trim.CODES.index(0)]) for k, v in sweep.items()}
    ref = frac["tt 27"]
    return [f"{k}: step {f * 100:.3f} % of VREF against {ref * 100:.3f} % at tt 27" for k, f in frac.items()
            if abs(f / ref - 1) > tol]


def test_sweep_is_monotonic_at_every_ci_corner(bg_sch):
    """From the CI characterisation: each of the 7 steps raises VREF at tt 27, ss 125, ff -40 C;
    the step is the same fraction of VREF at each (a scale trim)."""
    sw = {k: np.array(v) for k, v in bg_sch[1]["trim"]["sweep"].items()}
    steps = {k: np.diff(v) for k, v in sw.items()}
    assert all((s > 0).all() for s in steps.values()), steps
    assert not check_step_scales(sw), check_step_scales(sw)
    # planted: a PTAT step (v2's ratio trim) at 125 C must fail
    ptat = dict(sw)
    ptat["ss 125"] = sw["tt 27"][trim.CODES.index(0)] + (sw["tt 27"] - sw["tt 27"][trim.CODES.index(0)]) * 398.15 / 300.15
    assert check_step_scales(ptat)


def _own_reason(figs, row):
    v = {x.row.key: x for x in spec.check(spec.load("bandgap"), figs)}[row]
    assert v.status == "FAIL", (row, v.status, v.values)
    assert any(not math.isnan(x) and v.row.margin(x) < 0 for _, x in v.values), v.values


@pytest.mark.parametrize("fault,row,seeds", TRIM_FAULTS)
def test_planted_fault_fails_its_trim_row(fault, row, seeds):
    dut = f"fault:{fault}"
    mc = bandgap.monte_carlo(range(1, 1 + seeds), dut=dut, tag=f"trimf_{fault}", progress=False) if seeds else None
    figs, _ = trim.trim_figures(dut, mc, conditions=TT, target=vref_nominal())
    _own_reason(figs, row)


def check_drawn_step(lsb_pct: float, mc: np.ndarray, target: float) -> list[str]:
    """The drawn step lies in the analysis's window: it reaches 3 sigma of the CI Monte
    Carlo (point estimate, mean offset counted) and a uniform residual meets 0.15 %."""
    v = mc[:, 1]
    ch = th.choose_step(float(np.std(v, ddof=1) / np.mean(v) * 100), len(v), float((np.mean(v) / target - 1) * 100))
    bad = []
    if lsb_pct < ch["lsb_min_point_pct"]:
        bad.append(f"step {lsb_pct:.3f} % below the reach of 3 sigma ({ch['lsb_min_point_pct']:.3f} %)")
    if lsb_pct > ch["lsb_max_pct"]:
        bad.append(f"step {lsb_pct:.3f} % above the resolution limit ({ch['lsb_max_pct']:.3f} %)")
    return bad


def test_drawn_step_follows_the_analysis(bg_sch):
    tr, mc = bg_sch[1]["trim"], np.array(bg_sch[1]["mc"])
    lsb = tr["lsb_v"] / vref_nominal() * 100
    assert not check_drawn_step(lsb, mc, vref_nominal()), check_drawn_step(lsb, mc, vref_nominal())
    assert check_drawn_step(1.2 * lsb, mc, vref_nominal())      # a unit 20 % long: too coarse
    # 40 % short: out of reach.  Since the sigma study the untrimmed spread is 0.42 % (v3: 0.54 %) and 3
    # sigma is reached from a step of about two thirds of the drawn one, so v3's 20 % short no longer
    # fails; the drawn step is kept at the spec's 0.44-0.52 % (spec/bandgap.csv trim_step_pct)
    assert check_drawn_step(0.6 * lsb, mc, vref_nominal())


def test_command_line_trims_samples():
    """python -m impar trim on 3 fixed seeds: a code per sample, the trimmed VREF, the rows."""
    r = subprocess.run([sys.executable, "-m", "impar", "trim", "--seeds", "3", "--no-plot"],
                       capture_output=True, text=True, cwd=ROOT, timeout=900)
    assert r.returncode in (0, 1), r.stderr[-2000:]
    assert "Traceback" not in r.stderr
    lines = [l for l in r.stdout.splitlines() if l[:4].strip().isdigit()]
    assert len(lines) == 3
    for l in lines:
        seed, v0, code, bits, vt = l.split()
        assert int(code) in trim.CODES and bits == "".join(map(str, th.bits(int(code))))
        assert abs(float(vt) - vref_nominal() * 1e3) <= abs(float(v0) - vref_nominal() * 1e3) + 0.1
    assert "== bandgap trim rows" in r.stdout


# ------------------------------------------------------------------ every row at the range ends
# Issue 14: every row of spec/bandgap.csv at every code.  The sweep is monotonic, so the ends
# (-4, +3) bound the codes between.  CI runs the temperature and supply benches there (TC, VREF
# over corners and supply, line, Iq, VDD min); `make` runs every bench, pre- and post-layout.
CI_CODE_BENCHES = ("temp", "supply")


def _code_end(bg_sch, code):
    from impar import flow

    tt = next(c for c in bg_sch[2] if (c.corner, c.temp) == ("tt", 27))
    return flow.trim_end_figures(code, "sch", tt.vref_at(3.3), benches=CI_CODE_BENCHES, temps=bandgap.TEMPS_CI)


@pytest.fixture(scope="session")
def bg_code_m4(bg_sch):
    return _code_end(bg_sch, -4)


@pytest.fixture(scope="session")
def bg_code_p3(bg_sch):
    return _code_end(bg_sch, 3)


@pytest.mark.parametrize("which,code", [("bg_code_m4", -4), ("bg_code_p3", 3)])
def test_every_row_at_the_trim_ends(which, code, request):
    """At both ends every row the code benches measure passes, or fails only where the list of
    figures not yet met holds it (spec/targets.csv, 'pre-layout trim code N').  The step itself
    is the one the trim rows measure (code times the mean step, within 10 %) and of its sign."""
    from impar import flow

    figs, step = request.getfixturevalue(which)
    verdicts = spec.check(flow.code_rows(), figs)
    print(spec.table(verdicts, f"code {code:+d}, step {step * 1e3:+.2f} mV"))
    measured = [v for v in verdicts if v.status != "NOT MEASURED"]
    assert {v.row.key for v in measured} >= {"vref_v", "vref_5v5_v", "tc_ppm", "line_mv_per_v", "iq_ua",
                                             "vdd_min_v"}
    bad, listed = flow.code_failures(verdicts, "sch", code)
    assert not bad, f"rows failing at code {code:+d} that the list of figures not yet met does not hold: {bad}"
    lsb = request.getfixturevalue("bg_sch")[1]["trim"]["lsb_v"]     # the drawn step, measured at tt 27 C
    assert np.sign(step) == np.sign(code) and abs(step) == pytest.approx(abs(code) * lsb, rel=0.1)


def test_code_view_reads_the_die_that_needs_the_code():
    """code_view moves only the VREF rows, by the code's step at tt 27 C 3.3 V, and drops the
    rows a fixed code does not measure."""
    from impar import flow

    class C:
        corner, temp = "tt", 27

        def vref_at(self, v):
            return 1.25

    figs = {"vref_v": [("tt 27C 3.3V", 1.25), ("ss 125C 3.3V", 1.24)], "tc_ppm": [("tt 3.3V", 30.0)],
            "vref_nom_v": [("tt 27C 3.3V", 1.25)], "trim_step_pct": [("x", 0.5)]}
    out, step = flow.code_view(figs, [C()], 1.238)
    assert step == pytest.approx(0.012)
    assert out["vref_v"] == [("tt 27C 3.3V", pytest.approx(1.238)), ("ss 125C 3.3V", pytest.approx(1.228))]
    assert out["tc_ppm"] == figs["tc_ppm"] and "vref_nom_v" not in out and "trim_step_pct" not in out
