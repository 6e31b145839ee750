"""Post-layout: every bandgap row with the RC-extracted netlist (CI corners, short MC)."""
import pytest

from impar import spec
from impar.flow import POST_MC, bandgap_figures, ensure_extracted


@pytest.fixture(scope="module")
def bg_ext():
    ensure_extracted()
    figs, extra, conds = bandgap_figures("ext", full=False, mc=POST_MC, plots=False)
    return figs, extra, conds


def test_extracted_meets_every_row(bg_ext):
    figs, _, _ = bg_ext
    verdicts = spec.check(spec.load("bandgap"), figs)
    print(spec.table(verdicts, "bandgap (ext: RC-extracted layout), CI short form"))
    assert spec.passed(verdicts), [v.row.key for v in verdicts if v.status != "PASS"]


def test_extracted_is_close_to_schematic(bg_ext, bg_sch):
    """Wiring moves VREF by millivolts, not more: a larger gap means a layout error."""
    pre = dict(bg_sch[0]["vref_nom_v"])
    post = dict(bg_ext[0]["vref_nom_v"])
    (k, a), = pre.items()
    assert abs(post[k] - a) < 5e-3


def test_trim_codes_post_layout(bg_ext, bg_sch):
    """The trim at its default and at both ends (codes -4, 000, +3; issue 14): the RC
    netlist within 5 mV of the schematic at every CI corner, and still monotonic."""
    import numpy as np

    pre, post = bg_sch[1]["trim"]["sweep"], bg_ext[1]["trim"]["sweep"]
    codes = bg_sch[1]["trim"]["codes"]
    for k in pre:
        for c in (-4, 0, 3):
            i = codes.index(c)
            assert abs(post[k][i] - pre[k][i]) < 5e-3, (k, c, post[k][i], pre[k][i])
        assert (np.diff(post[k]) > 0).all(), (k, post[k])
