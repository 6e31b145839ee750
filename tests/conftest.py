"""Shared, session-scoped characterisations: each bench set runs once per pytest
session and several tests read it.

At the end of every session the list of figures not yet met (spec/targets.csv, see
impar.unmet) is computed from the figures measured in this session and printed.  The
session fails if a listed row has no reason, or if the committed list docs/unmet.md
holds a row that this session meets (stale).  The list itself does not fail it."""
import shutil

import pytest

from impar import bandgap, results, unmet
from impar.flow import bandgap_figures, vref_nominal


@pytest.fixture(scope="session")
def bg_sch():
    """CI short form of the signed-off schematic: tt 27 / ss 125 / ff -40, 40 MC + 40 yield, the
    temperature sweep on CI's 9-point grid (bandgap.TEMPS_CI)."""
    figs, extra, conds = bandgap_figures("sch", full=False, mc=40, plots=False, temps=bandgap.TEMPS_CI)
    return figs, extra, conds


@pytest.fixture(scope="session")
def nominal():
    return vref_nominal()


# ------------------------------------------------------------------ the list of figures not yet met
def _ldo_figures(conds):
    from impar import ldo

    return ldo.condition_figures(conds)


# Fixtures whose value holds measured figures: (fixture name, test file or None for any) ->
# (block, dut, figures from the fixture's value).  A fixture renamed in its test file must be
# renamed here too, or its figures show as "not measured" in the printed list.
FIGURE_FIXTURES = {
    ("bg_sch", None): ("bandgap", "sch", lambda v: v[0]),
    ("bg_ext", "test_postlayout.py"): ("bandgap", "ext", lambda v: v[0]),
    ("ci_conditions", "test_ldo.py"): ("ldo", "sch", _ldo_figures),
    ("vt_sch", "test_vthref.py"): ("vthref", "sch", lambda v: v[0]),
    ("post", "test_ldo_layout.py"): ("ldo", "ext", lambda v: v[1]),
    ("vt_ext", "test_vthref_layout.py"): ("vthref", "ext", lambda v: v[0]),
    ("bg_code_m4", "test_trim.py"): ("bandgap", "code_-4", lambda v: v[0]),
    ("bg_code_p3", "test_trim.py"): ("bandgap", "code_3", lambda v: v[0]),
}
MEASURED: dict = {}          # (block, dut) -> unmet.Measured, this session only
_PROBLEMS: list = []
_OUTCOMES: list = []
_PROBLEMS_SEEN: list = []     # notes from recording (printed, not failing)


def pytest_sessionstart(session):
    # figures of an earlier session must never count as measured by this one
    shutil.rmtree(unmet.RUN_RESULTS, ignore_errors=True)


class _FigureRecorder:
    """Keeps the figures of FIGURE_FIXTURES as they are set up.  Registered as a plugin:
    a conftest's own hook would not see session-scoped fixtures (they belong to the
    session, outside this folder)."""

    @pytest.hookimpl(wrapper=True)
    def pytest_fixture_setup(self, fixturedef, request):
        value = yield
        file = fixturedef.baseid.rsplit("/", 1)[-1]
        for (name, where), (block, dut, make) in FIGURE_FIXTURES.items():
            if fixturedef.argname == name and where in (None, file):
                try:
                    figs = make(value)
                except Exception as e:      # a changed fixture must not fail its own tests here;
                    _PROBLEMS_SEEN.append(f"figures of fixture {name} not recorded ({type(e).__name__}: {e}); "
                                          f"their targets show as not measured: update FIGURE_FIXTURES")
                    continue                # its targets say 'not measured' and the summary says why
                # saved apart from make's build/results/<block>_<dut>.json: a CI form of a
                # block never overwrites a richer characterisation
                results.save(f"{block}_{dut}", figs, folder=unmet.RUN_RESULTS)
                defined = fixturedef.baseid if fixturedef.baseid.endswith(".py") else f"{fixturedef.baseid}/conftest.py"
                MEASURED[(block, dut)] = unmet.Measured(figs, f"this pytest session ({defined}::{name})")
        return value


def pytest_configure(config):
    config.pluginmanager.register(_FigureRecorder(), "impar-figure-recorder")


@pytest.hookimpl(tryfirst=True)
def pytest_sessionfinish(session, exitstatus):
    try:
        outcomes = unmet.evaluate(unmet.load_targets(), MEASURED)
        _PROBLEMS[:] = unmet.problems(outcomes, unmet.read_list())
        unmet.RUN_RESULTS.mkdir(parents=True, exist_ok=True)
        (unmet.RUN_RESULTS / "unmet.md").write_text(unmet.markdown(outcomes, unmet.sources(MEASURED)))
        _OUTCOMES[:] = outcomes
    except (unmet.TargetError, unmet.spec.SpecError) as e:
        _PROBLEMS[:] = [str(e)]
    if _PROBLEMS and session.exitstatus == 0:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    tr = terminalreporter
    tr.section("figures not yet met")
    if not MEASURED:
        tr.write_line("no target figure was measured in this session (the committed list: docs/unmet.md)")
    elif _OUTCOMES:
        tr.write_line(unmet.text(_OUTCOMES, title=f"measured in: {unmet.sources(MEASURED)}"))
        missing = sorted({(o.target.block, o.target.dut) for o in _OUTCOMES} - set(MEASURED))
        if missing:
            tr.write_line("not characterised in this session (their rows say 'not measured'): "
                          + ", ".join(f"{b} {d}" for b, d in missing))
    for note in _PROBLEMS_SEEN:
        tr.write_line(f"note: {note}", yellow=True)
    for p in _PROBLEMS:
        tr.write_line(f"FAILED list check: {p}", red=True, bold=True)
