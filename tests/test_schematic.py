"""The LDO schematic (blocks/ldo/*.sch) as xschem netlists it: hierarchy, device counts,
no dangling or unnamed net, the layout dummies tied as the layout will tie them.

The sizes themselves are signed off by comparing with the lead designer's reference
netlist in netgen (see the issue-15 note); this test guards the drawing: a wire that
misses a pin, a unit array that lost a unit, a dummy that was left floating."""
from __future__ import annotations

import re
from collections import Counter, defaultdict

import pytest

from impar.netlist import join_continuations, xschem_netlist

TOP_PORTS = ["VIN", "VREF", "VOUT", "VSS"]
SUB_BLOCKS = {"ldo_bias", "ldo_ea", "ldo_holdoff", "ldo_pass", "ldo_div"}
NFET, PFET = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
MIM, MIM2 = "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"
R035, R573 = "sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__res_xhigh_po_5p73"
RPO = "sky130_fd_pr__res_generic_po"
# model -> (instances, sum of m), dummies included (2 per kind)
COUNTS = {NFET: (16, 67), PFET: (15, 83), MIM: (5, 80), MIM2: (1, 84), RPO: (1, 1),
          R035: (11, 11), R573: (34, 34)}
# (the divider 10 + 22 units and two end dummies since bandgap v2's VREF 1.238 V; was 11 + 23)
# (MP3, MP4 at 17 units each since issue 12: 8 mV less dip at ss 125 C, +2.5 deg PM at ff -40 C, 0 mA)
# (start-up hold: MSR, MSS in ldo_bias, the inverter MHP/MHN and its latch MHF in ldo_holdoff included)
# the kit symbol of res_generic_po writes only m= (its m is the multiplier)
M_ONLY = {RPO}
# ldo_ea is a symmetric folded cascode: the two halves of each pair are sized alike
EA_PAIRS = [("XMA1", "XMA2"), ("XMP3", "XMP4"), ("XMPC3", "XMPC4"), ("XMNC5", "XMNC6"), ("XMN5", "XMN6")]


def parse(text: str) -> dict:
    """subckt name -> {"ports": [...], "inst": [(name, nodes, master, params)]}"""
    subs, cur = {}, None
    for line in join_continuations(text):
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            cur = subs[w[1]] = {"ports": w[2:], "inst": []}
        elif w[0].lower() == ".ends":
            cur = None
        elif cur is not None and w[0][0] in "Xx":
            k = next((i for i, t in enumerate(w) if "=" in t), len(w))
            params = dict(re.findall(r"(\w+)=('[^']*'|\S+)", " ".join(w[k:])))
            cur["inst"].append((w[0], w[1:k - 1], w[k - 1], params))
    return subs


def flatten(subs: dict, cell: str = "ldo", path: str = "", nets: dict | None = None) -> list:
    """Flat device list [(path name, nodes, model, params)] with global net names."""
    nets = nets if nets is not None else {p: p for p in subs[cell]["ports"]}
    out = []
    for name, nodes, master, params in subs[cell]["inst"]:
        glob = [nets.get(n, f"{path}{n}") for n in nodes]
        if master in subs:
            inner = dict(zip(subs[master]["ports"], glob))
            out += flatten(subs, master, f"{path}{name}.", inner)
        else:
            out.append((path + name, glob, master, params))
    return out


@pytest.fixture(scope="module")
def sim():
    return parse(xschem_netlist("ldo").read_text())


@pytest.fixture(scope="module")
def lvs():
    return parse(xschem_netlist("ldo", lvs=True).read_text())


def dev(subs, cell, name):
    hits = [i for i in subs[cell]["inst"] if i[0] == name]
    assert len(hits) == 1, f"{cell}: {name} found {len(hits)} times"
    return hits[0]


def test_top_is_hierarchical(sim):
    top = sim["ldo"]
    assert top["ports"] == TOP_PORTS, "benches and tests/cases/top_bg_ldo.sch need .subckt ldo VIN VREF VOUT VSS"
    masters = Counter(m for _n, _nodes, m, _p in top["inst"])
    assert {m for m in masters if m in sim} == SUB_BLOCKS and all(masters[b] == 1 for b in SUB_BLOCKS)
    bare = sorted(n for n, _nodes, m, _p in top["inst"] if m not in sim)
    assert bare == ["XCCN", "XCCP", "XCM"], f"the top sheet places bare devices: {bare}"
    ccn, ccp, cm = dev(sim, "ldo", "XCCN"), dev(sim, "ldo", "XCCP"), dev(sim, "ldo", "XCM")
    assert ccn[1] == ["s6", "VOUT"] and ccn[2] == MIM, "CCN: VOUT -> s6 (dip path)"
    assert ccp[1] == ["s4", "VOUT"] and ccp[2] == MIM, "CCP: VOUT -> s4 (overshoot path)"
    assert cm[1] == ["X", "VOUT"] and cm[2] == MIM, "CM: Miller capacitor X (c0) -> VOUT (c1)"


def test_output_damping(sim):
    """RSN and CSN in series from VOUT to VSS (ldo_pass), sn joining only the two."""
    rsn, csn = dev(sim, "ldo_pass", "XRSN"), dev(sim, "ldo_pass", "XCSN")
    assert rsn[2] == RPO and rsn[1] == ["VOUT", "sn"], f"RSN: {rsn[1]}"
    assert csn[2] == MIM2 and csn[1] == ["sn", "VSS"], f"CSN: {csn[1]}"
    assert sum(nodes.count("sn") for _n, nodes, _m, _p in sim["ldo_pass"]["inst"]) == 2


def test_ea_symmetric(sim):
    for a, b in EA_PAIRS:
        pa, pb = dev(sim, "ldo_ea", a)[3], dev(sim, "ldo_ea", b)[3]
        assert [pa[k] for k in ("W", "L", "m")] == [pb[k] for k in ("W", "L", "m")], f"{a} and {b} differ"


def test_device_counts_and_multipliers(sim):
    flat = flatten(sim)
    got = defaultdict(lambda: [0, 0])
    for name, _nodes, model, p in flat:
        got[model][0] += 1
        got[model][1] += int(p.get("m", 1))
        assert p.get("m") is not None, f"{name}: no m= in the netlist"
        mult = p.get("mult", p.get("MF", p["m"] if model in M_ONLY else None))
        assert mult == p["m"], f"{name}: m={p['m']} but mult/MF={mult} (m multiplies, mult does not)"
    assert {k: tuple(v) for k, v in got.items()} == COUNTS


def test_no_dangling_or_unnamed_net(sim):
    for cell, body in sim.items():
        for name, nodes, _m, _p in body["inst"]:
            bad = [n for n in nodes if re.fullmatch(r"net\d+", n)]
            assert not bad, f"{cell}/{name}: unnamed net {bad} (a wire that joins nothing named)"
    use = Counter(n for _name, nodes, _m, _p in flatten(sim) for n in nodes)
    dangling = sorted(n for n, k in use.items() if k < 2 and n not in TOP_PORTS)
    assert not dangling, f"nets with a single connection: {dangling}"
    assert all(use[p] >= 1 for p in TOP_PORTS)


def test_divider_chain(sim):
    """R1 (VOUT -> FB) and R2 (FB -> VSS) are chains of their own units, each unit a
    two-terminal link, and their counts give 1.8 V from the bandgap's nominal VREF
    (spec/bandgap.csv vref_nom_v) within 0.1 %."""
    from impar.ldo_hand import vref_nominal

    units = [(n, nodes) for n, nodes, m, _p in flatten(sim) if m == R573 and "DUM" not in n]
    adj = defaultdict(list)
    for _n, (a, b, body) in units:
        assert body == "VSS"
        adj[a].append(b)
        adj[b].append(a)

    def hops(start, stop):
        seen, front, k = {start}, [start], 0
        while stop not in seen:
            front = [y for x in front for y in adj[x] if y not in seen]
            assert front, f"divider: no path {start} -> {stop}"
            seen.update(front)
            k += 1
        return k

    assert all(len(v) <= 2 for n, v in adj.items() if n not in ("FB",)), "the divider branches"
    n1 = sum(1 for n, _ in units if re.search(r"R1\[\d+\]$", n))
    n2 = sum(1 for n, _ in units if re.search(r"R2\[\d+\]$", n))
    assert n1 and n2 and n1 + n2 == len(units), [n for n, _ in units]
    assert (hops("VOUT", "FB"), hops("FB", "VSS")) == (n1, n2)
    vout = vref_nominal() * (1 + n1 / n2)
    assert abs(vout / 1.8 - 1) < 1e-3, f"{n1}/{n2} units: {vout:.4f} V from VREF {vref_nominal():.4f} V"


def test_dummies_tied_off(sim):
    ma1 = dev(sim, "ldo_ea", "XMA1")
    for d in ("XMA_DUM1", "XMA_DUM2"):
        _n, nodes, model, p = dev(sim, "ldo_ea", d)
        assert model == NFET and nodes == ["VSS"] * 4
        assert (p["W"], p["L"], p["m"]) == (ma1[3]["W"], ma1[3]["L"], "1")
    for d in ("XMP_DUM1", "XMP_DUM2"):
        _n, nodes, model, p = dev(sim, "ldo_pass", d)
        assert model == PFET and nodes == ["VIN"] * 4
        assert (float(p["W"]), float(p["L"]), p["m"]) == (50, 0.5, "1")
    unit = next(i for i in sim["ldo_div"]["inst"] if i[0].startswith("XR1["))
    for d in ("XR_DUM1", "XR_DUM2"):
        _n, nodes, model, p = dev(sim, "ldo_div", d)
        assert model == unit[2] and nodes == ["VSS"] * 3 and p["L"] == unit[3]["L"]


def test_lvs_form_matches(sim, lvs):
    """The LVS netlist (what netgen compares) has the same devices, nodes and m."""
    def key(flat):
        return sorted((n, tuple(nodes), m, p.get("W"), p.get("L"), p["m"]) for n, nodes, m, p in flat)
    assert key(flatten(lvs)) == key(flatten(sim))


def test_startup_hold(sim):
    """The hold-off also holds the soft start: m (high once the bias current exists) and
    hb = not m run from ldo_holdoff to ldo_bias; MSR connects VREF to the soft-start
    resistor only after the release, MSS holds vrf at 0 during the hold, and MB0 takes its
    gate from VREF, so the bias does not wait for the soft start."""
    assert sim["ldo_bias"]["ports"] == ["VIN", "VREF", "pb", "vrf", "nbias", "vcp", "vcn", "m", "hb", "VSS"]
    assert sim["ldo_holdoff"]["ports"] == ["VIN", "pb", "X", "m", "hb", "VSS"]
    top = {n: nodes for n, nodes, _m, _p in sim["ldo"]["inst"]}
    assert top["xbias"] == ["VIN", "VREF", "pb", "vrf", "nbias", "vcp", "vcn", "m", "hb", "VSS"]
    assert top["xhold"] == ["VIN", "pb", "X", "m", "hb", "VSS"]
    want = {("ldo_bias", "XMSR"): (NFET, ["rs0", "m", "VREF", "VSS"]),
            ("ldo_bias", "XMSS"): (NFET, ["vrf", "hb", "VSS", "VSS"]),
            ("ldo_holdoff", "XMHP"): (PFET, ["hb", "m", "VIN", "VIN"]),
            ("ldo_holdoff", "XMHN"): (NFET, ["hb", "m", "VSS", "VSS"])}
    for (cell, name), (model, nodes) in want.items():
        _n, got, m, p = dev(sim, cell, name)
        assert (m, got) == (model, nodes), f"{cell}/{name}: {m} {got}"
        assert (float(p["W"]), float(p["L"]), p["m"]) == (1, 1, "1"), f"{cell}/{name}: W/L/m"
    # the latch: MHF (gate hb) holds m at VIN once released, so no half-released state
    assert dev(sim, "ldo_holdoff", "XMHF")[1:3] == (["m", "hb", "VIN", "VIN"], PFET)
    assert dev(sim, "ldo_bias", "XMB0")[1] == ["pb", "VREF", "rb", "VSS"], "MB0: gate on VREF"
    assert dev(sim, "ldo_bias", "XRS1")[1] == ["rs1", "rs0", "VSS"], "RS1: VREF end through MSR (rs0)"
