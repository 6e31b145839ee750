"""LDO hand-over (issue 12, part 4): the committed LEF blocks/ldo/ldo.lef is what Magic
writes from the committed layout now, its pins are the symbol's and its size the
layout's; a LEF with a pin renamed is refused."""
import shutil

import pytest

from impar import ldo_handover as H
from impar.handover import read_lef


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("the LDO LEF needs magic on PATH (not found)", pytrace=False)
    return H.lef(tmp_path_factory.mktemp("ldo_lef") / "ldo.lef")


def test_lef_is_committed_and_current(fresh):
    assert H.LEF.is_file(), "blocks/ldo/ldo.lef is not committed: run make ldo-lef"
    assert fresh.read_bytes() == H.LEF.read_bytes(), "blocks/ldo/ldo.lef is stale: run make ldo-lef"


def test_lef_pins_size_match_symbol_and_layout(fresh):
    assert H.lef_problems(H.LEF) == []
    d = read_lef(H.LEF)
    assert list(d["pins"]) == ["VIN", "VREF", "VOUT", "VSS"]
    w, h = H.size_um(H.MAG / "ldo.mag")
    assert d["size"] == pytest.approx((w, h), abs=H.SIZE_TOL_UM)


def test_lef_with_a_pin_renamed_is_refused(tmp_path):
    """Planted fault: VREF renamed VREFX in a copy of the LEF."""
    bad = tmp_path / "ldo.lef"
    bad.write_text(H.LEF.read_text().replace("PIN VREF", "PIN VREFX").replace("END VREF", "END VREFX"))
    probs = H.lef_problems(bad)
    assert any("pins" in p and "VREFX" in p for p in probs), probs


def test_lef_of_another_size_is_refused(tmp_path):
    """Planted fault: the SIZE line 1 um wider than the layout."""
    d = read_lef(H.LEF)
    bad = tmp_path / "ldo.lef"
    bad.write_text(H.LEF.read_text().replace(f"SIZE {d['size'][0]:.3f}", f"SIZE {d['size'][0] + 1:.3f}"))
    assert any("size" in p for p in H.lef_problems(bad))
