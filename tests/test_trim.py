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


def test_sweep_is_monotonic_at_every_ci_corner(bg_sch):
    """From the CI characterisation: each of the 7 steps raises VREF at tt 27, ss 125, ff -40 C;
    the step is PTAT (larger hot)."""
    sw = bg_sch[1]["trim"]["sweep"]
    steps = {k: np.diff(v) for k, v in sw.items()}
    assert all((s > 0).all() for s in steps.values()), steps
    assert steps["ss 125"].mean() > steps["tt 27"].mean() > steps["ff -40"].mean()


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
    assert check_drawn_step(0.8 * lsb, mc, vref_nominal())      # 20 % short: out of reach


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
