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


def test_top_bench_bandgap_feeds_ldo():
    """tests/cases/top_bg_ldo.sch places both symbols; its figures meet both tables."""
    from impar import spec

    top = handover.top_bench()
    print(top)
    bg = {v.row.key: v for v in spec.check(spec.load("bandgap"), {"vref_v": [("top", top["vref_v"])]})}
    ld = {v.row.key: v for v in spec.check(spec.load("ldo"), {
        "vout_v": [("top 0mA", top["vout_0ma_v"]), ("top 5mA", top["vout_5ma_v"])],
        "dip_mv": [("top", top["dip_mv"])]})}
    assert bg["vref_v"].status == "PASS"
    assert ld["vout_v"].status == "PASS" and ld["dip_mv"].status == "PASS"
    rows = {r.key: r for r in spec.load("bandgap")}, {r.key: r for r in spec.load("ldo")}
    # both blocks running (the bandgap alone draws 7-9 uA), within the sum of their Iq limits
    assert 10 < top["iq_total_ua"] <= rows[0]["iq_ua"].active_max + rows[1]["iq_ua"].active_max


def test_ldo_symbol_pins_match_its_subckt():
    head = [l for l in xschem_netlist("ldo").read_text().splitlines() if l.startswith(".subckt ldo")][0]
    sym = handover.symbol_pins(BLOCKS / "ldo" / "ldo.sym")
    assert list(sym) == head.split()[2:]
    assert sym["VREF"] == "in"
