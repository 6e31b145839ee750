"""Hand-over views: LEF read back against the layout, symbol against the ports."""
import pytest

from impar import handover, layout
from impar.netlist import BLOCKS, xschem_netlist


@pytest.fixture(scope="module")
def lef():
    return handover.read_lef(handover.lef())


def test_lef_pins_match_schematic(lef):
    head = [l for l in xschem_netlist("bandgap").read_text().splitlines() if l.startswith(".subckt bandgap")][0]
    assert set(lef["pins"]) == set(head.split()[2:])
    assert all(layers == ["met3"] for layers in lef["pins"].values())


def test_lef_size_matches_layout(lef):
    w, h = layout._size()
    assert lef["macro"] == "bandgap" and lef["obs"]
    assert lef["size"][0] == pytest.approx(w, abs=0.02) and lef["size"][1] == pytest.approx(h, abs=0.02)


def test_symbol_pins_match_layout_ports():
    sym = handover.symbol_pins(BLOCKS / "bandgap" / "bandgap.sym")
    ports = set(__import__("re").findall(r"^rlabel metal3 .* (\S+)\nport ",
                                         (layout.MAG / "bandgap.mag").read_text(), __import__("re").M))
    assert set(sym) == ports
    assert sym["VREF"] == "out" and sym["VDD"] == "inout" and sym["VSS"] == "inout"
