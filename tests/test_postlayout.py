"""Post-layout: every bandgap row with the RC-extracted netlist at the CI corners.

CI leaves out the extracted netlist's Monte Carlo (MC_ROWS): mismatch is the devices', which
the extraction does not change, and CI measures those rows on the schematic (test_bandgap,
test_trim); `make` measures them post-layout too (impar.flow.POST_MC seeds, docs/unmet.md).
What the extraction adds, wiring R and C, moves the systematic figures, which CI reads here at
every corner: VREF, TC (on CI's 9-point temperature grid, bandgap.TEMPS_CI), PSRR, line, loop
margins, start-up, Iq and the trim's steps.  The
extracted Monte Carlo took 5 of CI's 58 minutes on 2 cores (2026-12-17)."""
import pytest

from impar import bandgap, spec
from impar.flow import bandgap_figures, ensure_extracted

MC_ROWS = {"mc_sigma_pct", "yield_pct", "trim_sigma_pct", "trim_yield_pct"}


@pytest.fixture(scope="module")
def bg_ext():
    ensure_extracted()
    figs, extra, conds = bandgap_figures("ext", full=False, mc=0, plots=False, temps=bandgap.TEMPS_CI)
    return figs, extra, conds


def test_extracted_meets_every_row(bg_ext):
    """Every row but the Monte Carlo ones passes; those, and only those, are not measured."""
    figs, _, _ = bg_ext
    verdicts = spec.check(spec.load("bandgap"), figs)
    print(spec.table(verdicts, "bandgap (ext: RC-extracted layout), CI short form (Monte Carlo rows: make)"))
    unmeasured = {v.row.key for v in verdicts if v.status == "NOT MEASURED"}
    assert unmeasured == MC_ROWS, f"not measured: {sorted(unmeasured)}, expected only {sorted(MC_ROWS)}"
    assert all(v.status == "PASS" for v in verdicts if v.row.key not in MC_ROWS), \
        [v.row.key for v in verdicts if v.status != "PASS" and v.row.key not in MC_ROWS]


# Wiring moves VREF by millivolts, not more: a larger gap means a layout error.  Measured on the
# stacked-leg layout: 3.5 mV at tt 27 C, up to 4.5-5.1 mV at ss 125 C (the extracted VREF is low at
# every corner and code; not traced yet), and the figure moves by about 0.5 mV from one Magic run
# to the next (extresist's network differs with the run's folder: 1931-1947 resistors from the
# same cells).  The bound: 0.5 % of VREF.
POST_SHIFT_V = 6e-3


def test_extracted_is_close_to_schematic(bg_ext, bg_sch):
    pre = dict(bg_sch[0]["vref_nom_v"])
    post = dict(bg_ext[0]["vref_nom_v"])
    (k, a), = pre.items()
    assert abs(post[k] - a) < POST_SHIFT_V


def test_trim_codes_post_layout(bg_ext, bg_sch):
    """The trim at its default and at both ends (codes -4, 000, +3; issue 14): the RC
    netlist within POST_SHIFT_V of the schematic at every CI corner, and still monotonic."""
    import numpy as np

    pre, post = bg_sch[1]["trim"]["sweep"], bg_ext[1]["trim"]["sweep"]
    codes = bg_sch[1]["trim"]["codes"]
    for k in pre:
        for c in (-4, 0, 3):
            i = codes.index(c)
            assert abs(post[k][i] - pre[k][i]) < POST_SHIFT_V, (k, c, post[k][i], pre[k][i])
        assert (np.diff(post[k]) > 0).all(), (k, post[k])
