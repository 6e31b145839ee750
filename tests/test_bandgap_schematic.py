"""The bandgap schematic (blocks/bandgap/*.sch) as xschem netlists it: the hierarchy the
benches and the layout rely on, device counts, no dangling or unnamed net, the layout's
dummies drawn and tied off.  Equality with the v1 flat circuit plus its layout dummies was
shown once with netgen (docs/layout-report.md, issue 11); this test guards the drawing."""
from __future__ import annotations

import re
from collections import Counter, defaultdict

import pytest

from impar import flat
from impar.netlist import xschem_netlist

SUB_BLOCKS = {"bandgap_ea", "bandgap_core", "bandgap_mirror", "bandgap_start", "bandgap_trim"}
NFET, PFET = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
PNP, RES, MIM = "sky130_fd_pr__pnp_05v5_w3p40l3p40", "sky130_fd_pr__res_high_po_0p69", "sky130_fd_pr__cap_mim_m3_1"
# model -> (instances, sum of m), dummies included
# the trim (issue 14): 3 switches (m 12), 2 inverters, 7 units and 2 dummies (RTD);
# v3: the mirror's cascodes M1C-M3C and bias MB, MNB, CB; R1 4, R2 67, Rx 68, Rc 124 units
# and the layout's 8 row-end dummies (RD: 4 rows of the resistor array)
# the sigma study (docs/sigma-study.md): each mirror leg and the cascode bias MB are two devices in
# series (M1-M3: m 6 -> 3 + 3; MB: 1 -> 1 + 1); CC 28 -> 36 units
COUNTS = {PFET: (20, 48), NFET: (14, 65), PNP: (23, 30), RES: (280, 280), MIM: (2, 37)}


@pytest.fixture(scope="module")
def sim():
    return xschem_netlist("bandgap").read_text()


@pytest.fixture(scope="module")
def lvs():
    return xschem_netlist("bandgap", lvs=True).read_text()


def test_top_is_hierarchical(sim):
    subs = flat.subckts(sim)
    top = subs["bandgap"]
    assert top.ports == ["vdd", "vss", "vref", "trim[2]", "trim[1]", "trim[0]"], \
        "every bench instantiates bandgap VDD VSS VREF TRIM[2:0]"
    masters = Counter(l.split()[-1].lower() for l in top.body if l[:1] in "xX" and "=" not in l.split()[-1])
    assert {m for m in masters if m in subs} == SUB_BLOCKS and all(masters[b] == 1 for b in SUB_BLOCKS)
    bare = [i for i in flat.flatten(sim, "bandgap") if "." not in i.name]
    assert [(i.name, i.model, i.nodes) for i in bare] == [("xcc", MIM, ["o1", "vss"])], \
        "the top sheet places only the compensation capacitor besides the sub-blocks"


def test_device_counts_and_multipliers(sim):
    got = defaultdict(lambda: [0, 0])
    for i in flat.flatten(sim, "bandgap"):
        p = {k.lower(): v for k, v in i.params.items()}
        got[i.model][0] += 1
        got[i.model][1] += int(p["m"])
        mult = p.get("mult", p.get("mf"))
        assert mult == p["m"], f"{i.name}: m={p['m']} but mult/MF={mult} (m multiplies, mult does not)"
    assert {k: tuple(v) for k, v in got.items()} == COUNTS


def test_no_dangling_or_unnamed_net(sim):
    insts = flat.flatten(sim, "bandgap")
    bad = [(i.name, n) for i in insts for n in i.nodes if re.search(r"(^|\.)net\d+$", n)]
    assert not bad, f"unnamed nets (a wire that joins nothing named): {bad}"
    use = Counter(n for i in insts for n in i.nodes)
    pins = set(flat.subckts(sim)["bandgap"].ports)       # a pin's other end is outside (TRIM[2])
    dangling = sorted(n for n, k in use.items() if k < 2 and n not in pins)
    assert not dangling, f"nets with a single connection: {dangling}"


def test_loop_nets(sim):
    """The nets the loop-gain probe and the benches name: pg joins the output stage's
    drain to the mirror gates (the probe's break), e1/m are the amplifier's inputs; each leg
    reaches its node through its cascode (gate pgc, body on its own source); since the sigma
    study each leg is two devices in series on the gate pg (Mx from VDD to sx, MxS from sx to
    x), and so is the cascode bias diode (MB from VDD to sb, MBS from sb to pgc)."""
    by = {i.name: i for i in flat.flatten(sim, "bandgap")}
    assert by["xea.xmcsa"].nodes[0] == "pg" and by["xmir.xm0"].nodes[:2] == ["pg", "pg"]
    assert all(by[f"xmir.{m}"].nodes[1] == "pg" for m in ("xm1", "xm2", "xm3", "xm4"))
    assert by["xea.xmp2"].nodes[1] == "e1" and by["xea.xmp1"].nodes[1] == "m"
    assert by["xcore.xq1"].nodes[2] == "e1"
    for leg, out in (("1", "e1"), ("2", "m"), ("3", "vref")):
        top, low, casc = by[f"xmir.xm{leg}"], by[f"xmir.xm{leg}s"], by[f"xmir.xm{leg}c"]
        x, mid = f"xmir.x{leg}", f"xmir.s{leg}"
        assert top.nodes == [mid, "pg", "vdd", "vdd"] and low.nodes == [x, "pg", mid, "vdd"], (top.nodes, low.nodes)
        assert casc.nodes == [out, "xmir.pgc", x, x], casc.nodes
    assert by["xmir.xmb"].nodes == ["xmir.sb", "xmir.pgc", "vdd", "vdd"]
    assert by["xmir.xmbs"].nodes == ["xmir.pgc", "xmir.pgc", "xmir.sb", "vdd"]
    assert by["xmir.xmnb"].nodes[:2] == ["xmir.pgc", "nd"]


def test_resistor_strings(sim):
    """R1: 4 units m -> e2; Rx: e2 -> VSS; R2: VREF -> e3 (Q3); Rc: VREF -> rcb, then the trim's
    7 units rcb -> VSS; each a two-terminal link in series.  The unit counts are the schematic's
    (the test holds the topology, the counts are printed)."""
    insts = [i for i in flat.flatten(sim, "bandgap") if i.model == RES and "xrd[" not in i.name
             and "xrtd[" not in i.name]
    adj = defaultdict(list)
    for i in insts:
        a, b, body = i.nodes
        assert body == "vss"
        adj[a].append(b)
        adj[b].append(a)

    def hops(start, stop, avoid=()):
        seen, front, k = {start, *avoid}, [start], 0
        while stop not in seen:
            front = [y for x in front for y in adj[x] if y not in seen]
            assert front, f"no resistor path {start} -> {stop}"
            seen.update(front)
            k += 1
        return k

    count = {p: sum(1 for i in insts if i.name.startswith(f"xcore.x{p}[")) for p in ("r1", "r2", "rx", "rc")}
    print(count)
    assert hops("m", "xcore.e2") == count["r1"] == 4
    assert hops("xcore.e2", "vss", avoid=("m",)) == count["rx"]
    assert hops("vref", "xcore.e3", avoid=("xcore.rcb", "vss")) == count["r2"]
    assert hops("vref", "rcb", avoid=("xcore.e3",)) == count["rc"]
    assert hops("rcb", "vss", avoid=("vref",)) == 7
    q3 = next(i for i in flat.flatten(sim, "bandgap") if i.name == "xcore.xq3")
    assert q3.nodes[2] == "xcore.e3"


def test_dummies_tied_off(sim):
    insts = flat.flatten(sim, "bandgap")
    qd = [i for i in insts if i.name.startswith("xcore.xqd[")]
    rd = [i for i in insts if i.name.startswith("xcore.xrd[")]
    assert len(qd) == 20 and len(rd) == 8
    assert all(i.nodes == ["vss"] * 3 and i.params["m"] == "1" for i in qd + rd)
    # the row-end dummies take the unit of the array's rows (Rc, Rx and R1: L 28.0; blocks/bandgap/layout/bandgap.tcl RES_DUMMY)
    assert {i.params["L"] for i in rd} == {next(i for i in insts if i.name == "xcore.xrc[0]").params["L"]}
    rtd = [i for i in insts if i.name.startswith("xtrim.xrtd[")]
    assert len(rtd) == 2 and all(i.nodes == ["vss"] * 3 for i in rtd)
    assert {i.params["L"] for i in rtd} == {next(i for i in insts if i.name == "xtrim.xrt0").params["L"]}


def test_lvs_form_matches(sim, lvs):
    """The LVS netlist (what netgen compares) has the same devices, nodes and m."""
    def key(text):
        return sorted((i.name, tuple(i.nodes), i.model, i.params.get("W"), i.params.get("L"), i.params["m"])
                      for i in flat.flatten(text, "bandgap"))
    assert key(lvs) == key(sim)


def test_every_deck_gives_the_bandgap_all_its_pins(sim):
    """Every deck under tests/cases that places the bandgap gives it as many nets as its
    subckt has pins (VDD VSS VREF TRIM[2:0]): a deck written before the trim (three nets)
    would fail in ngspice only when it runs, so it is found here, in every deck at once."""
    from pathlib import Path

    from impar.netlist import join_continuations

    n = len(flat.subckts(sim)["bandgap"].ports)
    cases = Path(__file__).parent / "cases"
    seen, bad = [], []
    for deck in sorted(cases.glob("*.spice")):
        for line in join_continuations(deck.read_text()):
            w = line.split()
            if w and w[0][:1] in "xX" and w[-1] == "bandgap":
                seen.append(deck.name)
                if len(w) - 2 != n:
                    bad.append(f"{deck.name}: {line.strip()}")
    assert len(seen) >= 15, seen          # the bandgap and LDO benches all place it
    assert not bad, f"decks whose bandgap instance does not have its {n} nets: {bad}"
