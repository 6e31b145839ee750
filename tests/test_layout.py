"""Bandgap layout sign-off (issue 5): the clean layout passes DRC, LVS, the
ring/dummy check and extracts to a netlist that starts up near 1.2 V; each
planted layout fault fails the check meant to catch it."""
from __future__ import annotations

import re
import shutil
import time

import pytest

from impar import layout as L

TOOLS = ("magic", "netgen", "ngspice")


@pytest.fixture(scope="module")
def built():
    # layout sign-off is part of CI: missing tools fail it, they never skip it
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        pytest.fail(f"layout sign-off needs {', '.join(missing)} on PATH (not found)", pytrace=False)
    t0 = time.time()
    L.build()
    return time.time() - t0


def test_generation_is_reproducible(built):
    """The generator is deterministic: the cells it writes are byte-stable."""
    before = {f.name: f.read_bytes() for f in L.MAG.glob("*.mag")}
    L.build()
    after = {f.name: f.read_bytes() for f in L.MAG.glob("*.mag")}
    assert before == after
    assert {"bandgap.mag", "bg_core.mag", "bg_pnp.mag", "bg_res.mag", "bg_cap.mag"} <= set(after)


def test_drc_clean(built):
    r = L.drc_details()
    assert r["count"] == 0, f"DRC errors: {r['rules']} at {r['at'][:5]}"


def test_lvs_clean(built):
    ok, rep = L.lvs()
    problems = (rep.parent / "lvs_problems.txt").read_text()
    assert ok, f"LVS: {problems} (see {rep})"
    text = rep.read_text()
    assert "Circuits match uniquely." in text
    assert "Property errors were found" not in text
    assert "Cell pin lists are equivalent." in text


def test_lvs_reference_is_the_schematic_alone(built):
    """netgen's reference is the xschem LVS netlist as netlisted (nothing appended): its
    dummies are the schematic's own QD / RD arrays, every pin on VSS, as many as the
    layout draws."""
    from impar.flat import flatten

    ref = L.lvs_netlist()
    dummies = [i for i in flatten(ref.read_text(), "bandgap") if L.DUMMY.match(i.name.rsplit(".", 1)[-1].upper())]
    assert all(set(i.nodes) == {"vss"} for i in dummies), [i.name for i in dummies if set(i.nodes) != {"vss"}]
    pnp = (L.MAG / "bg_pnp.mag").read_text()
    # resistor rows: R1/R2 (bg_res) and the trim's row (bg_tres, issue 14), a dummy at each end
    res = (L.MAG / "bg_res.mag").read_text() + (L.MAG / "bg_tres.mag").read_text()
    n_qd = len(re.findall(r"^use \S+ +QD_", pnp, re.M))
    n_rd = len(re.findall(r"^use \S+ +RD_", res, re.M))
    assert n_qd >= 16 and n_rd >= 2                                   # a full ring, both row ends
    assert sum("pnp" in i.model for i in dummies) == n_qd
    assert sum("__res_" in i.model for i in dummies) == n_rd
    assert not hasattr(L, "reference") and not hasattr(L, "_dummies")


def test_resistor_cells_follow_the_netlist_model(built, tmp_path):
    """The resistor units are drawn by the kit generator of the netlist's model: the
    committed cells by the schematic's, and a variant netlist with another model gets
    that model's cells (nothing hard-wired to one resistor family)."""
    text = L.generator_netlist().read_text()
    models = set(re.findall(r"^XR[12]_\d+ .*?(sky130_fd_pr__res_\w+)", text, re.M))
    assert len(models) == 1, models
    fam, wtag = re.match(r"sky130_fd_pr__res_(x?high)_po_(\w+)", models.pop()).groups()
    want = f"bg_r{'xh' if fam == 'xhigh' else 'hp'}{wtag}_l"
    used = set(re.findall(r"^use (\S+) ", (L.MAG / "bg_res.mag").read_text(), re.M))
    assert used and all(c.startswith(want) for c in used), used
    other = "sky130_fd_pr__res_xhigh_po_1p41" if fam == "high" else "sky130_fd_pr__res_high_po_1p41"
    var = re.sub(r"sky130_fd_pr__res_x?high_po_\w+", other, text)
    d = L.generate_variant(var, tmp_path / "other_model")
    used = set(re.findall(r"^use (\S+) ", (d / "bg_res.mag").read_text(), re.M))
    tag = "bg_rxh1p41_l" if fam == "high" else "bg_rhp1p41_l"
    assert used and all(c.startswith(tag) for c in used), used


def test_a_block_takes_one_body_net(built, tmp_path):
    """Each MOS block's ring and n-well take the body net its devices share in the
    netlist (the pair's is tail); devices of two bodies in one block are refused."""
    for cell, net in (("bg_opamp_p", "tail"), ("bg_mirror_p", "VDD"), ("bg_core", "VDD"), ("bg_opamp_n", "VSS")):
        assert re.search(rf"^string ringnet {net}$", (L.MAG / f"{cell}.mag").read_text(), re.M), cell
    text = L.generator_netlist().read_text()
    var = re.sub(r"^(XMP1 \S+ \S+ \S+) tail ", r"\1 VDD ", text, flags=re.M)
    assert var != text
    with pytest.raises(L.LayoutError, match="bg_opamp_p: its devices have the bodies"):
        L.generate_variant(var, tmp_path / "mixed_body")


def test_cascodes_have_a_well_each(built):
    """v3: the mirror legs' cascodes M1C, M2C, M3C side by side in bg_casc, each in an n-well of
    its own whose ring is on the device's body, its source (x1, x2, x3), the wells at least 2 um
    apart (nwell.8); every finger of a device inside its own ring."""
    text = (L.MAG / "bg_casc.mag").read_text()
    m = re.search(r"^string rings (.*)$", text, re.M)
    assert m, "bg_casc records no rings"
    rings = re.findall(r"\{(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ n mv (\S+) \{([^}]*)\}\}", m.group(1))
    assert [r[4] for r in rings] == ["x1", "x2", "x3"], rings
    for (x0, _, x1, _, net, devs), dev in zip(rings, ("M1C", "M2C", "M3C")):
        assert devs.split() and all(d.startswith(dev + "_") for d in devs.split()), devs
    wells = re.findall(r"\{(-?\d+) (-?\d+) (-?\d+) (-?\d+) (\S+)\}", re.search(r"^string wells (.*)$", text, re.M).group(1))
    xs = sorted((int(a), int(c)) for a, _, c, _, _ in wells)
    assert all(b0 - a1 >= 400 for (_, a1), (b0, _) in zip(xs, xs[1:])), xs     # 2 um (200 units/um)


def test_ringcheck_clean(built):
    assert L.ringcheck() == []


def test_rc_extraction(built):
    out = L.extract()
    text = out.read_text()
    assert re.search(r"^\.subckt bandgap VDD VSS VREF TRIM\[2\] TRIM\[1\] TRIM\[0\]\s*$", text, re.M)
    st = L.rc_stats(out)
    assert st["R"] > 0 and st["C"] > 0 and st["X"] > 100
    assert not re.search(r"^\.end\s*$", text, re.M)


def test_every_net_is_named_by_the_schematic(built):
    """Every net of the layout carries its schematic name (a label in the top cell, one per
    net: bandgap.tcl), none a position-made (a_..., w_...) or kit-cell (bg_pnp_0/...) name:
    extresist drops the coupling capacitors of an unnamed net it splits.  The names are
    unique: one flat schematic net each (impar.layout.generator_netlist)."""
    from impar.flat import flatten

    lay = L.lvs_extract(tag="names").read_text()
    nodes = {n.rstrip("#") for line in lay.splitlines() if line.startswith("X")
             for n in line.split()[1:] if "=" not in n and not n.startswith("sky130_fd_pr__")}
    gen = L.generator_netlist().read_text()
    want = {n for line in gen.splitlines()[1:] for n in line.split()[1:]
            if "=" not in n and not n.startswith("sky130_fd_pr__")}
    want = {re.sub(r"^TRIM_(\d)$", r"TRIM[\1]", n) for n in want}
    assert nodes == want, f"layout only: {sorted(nodes - want)}; schematic only: {sorted(want - nodes)}"
    flat = {n for i in flatten(L.lvs_netlist().read_text(), "bandgap") for n in i.nodes}
    assert len(want) == len(flat) and len({n.lower() for n in want}) == len(want)


def test_extraction_counts_capacitance_once(built):
    """extresist's double count of capacitance is undone for the bandgap as for the LDO: every
    net of the RC netlist carries the capacitance of the plain extraction of the same layout
    (same Magic options, no extresist) within 3 % or 2 fF.  Planted fault: extresist's own
    output, uncorrected."""
    from impar.ldo_layout import cap_mismatch, net_caps

    out = L.extract()
    plain = L.lvs_extract(tag="plain", caps=True)
    assert len(net_caps(plain, None)) > 30
    bad = cap_mismatch(out, plain)
    assert not bad, f"nets whose capacitance differs from the plain extraction (plain, rc fF): {bad}"
    raw = L.OUT / "rc" / "bandgap_rc_raw.spice"
    assert cap_mismatch(raw, plain), "the uncorrected extresist netlist passes the check"


def test_rc_netlist_starts_up(built):
    """The extracted netlist through the benches' DUT switch: VREF near 1.2 V."""
    from impar.netlist import dut_file

    out = L.extract()
    assert dut_file("bandgap", "ext") == out
    vref = L.rc_vref(out)
    assert 1.15 < vref < 1.26, vref


def test_rc_netlist_runs_the_startup_bench(built):
    """The project's own start-up bench runs on the extracted netlist at both
    supply ends without a stalled time step (negative capacitances dropped)."""
    out = L.extract()
    caps = [l.split()[3] for l in out.read_text().splitlines() if l.startswith("C")]
    assert caps and not [c for c in caps if c.startswith("-")]
    v = L.rc_startup(out, timeout=300)
    assert all(1.15 < x < 1.26 for x in v.values()), v


def test_loop_probe_on_the_extracted_netlist(built):
    """The bandgap's loop-gain probe finds the mirror gate in the flat RC netlist: every
    finger of the output stage (MCSA, W8/L20, m=8) and nothing else moves to lga."""
    from impar import bandgap
    from impar.netlist import device_params

    path, b = bandgap.probe_netlist(L.extract())
    moved = [l for l in path.read_text().splitlines() if l.startswith("X") and " lga " in f" {l} "]
    mcsa = device_params("bandgap", "XMCSA")
    assert len(moved) == int(mcsa["m"]), moved
    assert all("nfet_g5v0d10v5" in l and "w=8" in l and "l=20" in l for l in moved), moved
    assert f"Vlg {b} lga dc 0 ac 0" in path.read_text()


@pytest.mark.parametrize("name", list(L.FAULTS))
def test_fault_is_caught(built, name):
    r = L.check_fault(name)
    assert r["caught"], f"fault {name} passed {L.FAULTS[name]}: {r['detail']}"
    det = r["detail"]
    if name == "well_spacing":
        assert any("nwell.8" in why for why in det["rules"]), det["rules"]
    if name == "missized":
        assert det == ["property errors"], det
    if name == "no_guard_ring":
        assert all("bg_start_n" in p for p in det), det
    if name in ("r1_short", "open_net"):
        assert "netlists do not match" in det, det
    if name == "pair_well_merged":
        # the pair's n-well (tail) is its own: merged with a VDD well, LVS sees the short
        # and the ring check sees the pair's ring reach the VDD trunk
        assert r["by"] == {"lvs": True, "ring": True}, det
        assert any("bg_opamp_p" in p and "net tail" in p and "VDD" in p for p in det), det
    if name == "casc_well_merged":
        # M1C's well (on its source x1) merged with the core mirror's VDD well: LVS sees the
        # short, the ring check sees the cascode's ring reach the VDD trunk
        assert r["by"] == {"lvs": True, "ring": True}, det
        assert any("bg_casc ring 0 (x1)" in p and "VDD" in p for p in det), det
    if name == "dummy_pnp_removed":
        assert r["by"] == {"lvs": True, "ring": True}, det
        assert "lvs: property errors" in det, det              # 29 PNPs against the schematic's 30


def test_faults_leave_the_layout_alone(built):
    """Faults are planted on copies: the generated cells still pass."""
    assert L.drc() == 0
    assert L.lvs()[0]


def test_pdk_untouched():
    assert L.pdk_modified() == []
