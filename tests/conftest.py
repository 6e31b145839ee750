"""Shared, session-scoped characterisations: each bench set runs once per pytest
session and several tests read it."""
import pytest

from impar import bandgap
from impar.flow import bandgap_figures, vref_nominal


@pytest.fixture(scope="session")
def bg_sch():
    """CI short form of the signed-off schematic: tt 27 / ss 125 / ff -40, 40 MC + 40 yield."""
    figs, extra, conds = bandgap_figures("sch", full=False, mc=40, plots=False)
    return figs, extra, conds


@pytest.fixture(scope="session")
def bg_rtc():
    """The same with the intended res_xhigh_po tempco applied to every resistor."""
    figs, extra, conds = bandgap_figures("rtc", full=False, mc=40, plots=False)
    return figs, extra, conds


@pytest.fixture(scope="session")
def nominal():
    return vref_nominal()
