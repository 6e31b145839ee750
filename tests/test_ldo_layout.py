"""LDO layout sign-off (issue 12): the generated layout passes full-deck DRC, LVS
against the xschem LVS netlist as netlisted and the ring/dummy check; it extracts
to an RC netlist on which every row of spec/ldo.csv passes at the CI conditions;
the 5-mA path stays below the kit's current limits; each planted layout fault
fails the check meant to catch it.

Cost: the layout is generated, checked and extracted once per session (module
fixtures); the faults need only Magic and netgen; one post-layout
characterisation (the LDO's CI benches and 12 Monte Carlo seeds) runs on the
extracted netlist."""
from __future__ import annotations

import re
import shutil

import pytest

from impar import ldo_layout as L
from impar import spec

TOOLS = ("magic", "netgen", "ngspice")


@pytest.fixture(scope="module")
def built():
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        pytest.fail(f"LDO layout sign-off needs {', '.join(missing)} on PATH (not found)", pytrace=False)
    return L.build()


@pytest.fixture(scope="module")
def extracted(built):
    return L.extract()


@pytest.fixture(scope="module")
def post(extracted):
    verdicts, figs, conds = L.post_layout(extracted)
    return verdicts, figs, conds


def test_generation_is_reproducible(built):
    """The generator is deterministic: the committed cells are what it writes."""
    before = {f.name: f.read_bytes() for f in L.MAG.glob("*.mag")}
    L.build()
    after = {f.name: f.read_bytes() for f in L.MAG.glob("*.mag")}
    assert before == after
    assert {"ldo.mag", "ld_pass.mag", "ld_ea_p.mag", "ld_ea_n.mag", "ld_div.mag"} <= set(after)


def test_only_kit_generators_and_own_cells(built):
    """Every cell used is the generator's own (ld_*) or a kit device made by a gencell."""
    for f in L.MAG.glob("*.mag"):
        assert f.name.startswith("ld") , f.name
        for cell in re.findall(r"^use (\S+) ", f.read_text(), re.M):
            assert cell.startswith("ld_"), f"{f.name} uses {cell}"
        text = f.read_text()
        if re.search(r"^<< (mvpdiff|mvndiff|mimcap|mimcap2|xpolyres|npolyres) >>", text, re.M):
            assert re.search(r"^string gencell sky130_fd_pr__", text, re.M), f"{f.name}: device paint outside a kit gencell"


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
    lay = (rep.parent / "ldo_lay.spice").read_text()
    assert re.search(r"^\.subckt ldo VIN VREF VOUT VSS\s*$", lay, re.M)


def test_lvs_reference_is_the_schematic_alone(built):
    """netgen's reference is the xschem LVS netlist as netlisted: the dummies drawn are
    the schematic's own (MP_DUM1/2, MA_DUM1/2, R_DUM1/2), nothing appended."""
    from impar.flat import flatten

    ref = L.lvs_netlist().read_text()
    dummies = {i.name.rsplit(".", 1)[-1] for i in flatten(ref, "ldo") if "dum" in i.name.lower()}
    assert dummies == {"xmp_dum1", "xmp_dum2", "xma_dum1", "xma_dum2", "xr_dum1", "xr_dum2"}
    drawn = set()
    for f in L.MAG.glob("ld_*.mag"):
        drawn |= {m.rsplit("_", 1)[0] if not m.startswith("R_DUM") else m
                  for m in re.findall(r"^use \S+ +(\S*DUM\S*)", f.read_text(), re.M)}
    assert drawn == {"MP_DUM1", "MP_DUM2", "MA_DUM1", "MA_DUM2", "R_DUM1", "R_DUM2"}
    assert "ldo_layout" not in ref


def test_ringcheck_clean(built):
    assert L.ringcheck() == []


def test_rc_extraction(extracted):
    text = extracted.read_text()
    assert re.search(r"^\.subckt ldo VIN VREF VOUT VSS\s*$", text, re.M)
    assert not re.search(r"^\.end\s*$", text, re.M)
    st = L.rc_stats(extracted)
    assert st["R"] > 100 and st["C"] > 100 and st["X"] > 100
    # the pass device: one instance of 12 fingers from VIN to VOUT, gate x
    mp = [l for l in text.splitlines() if l.startswith("XMP_rc ")]
    assert len(mp) == 1 and mp[0].split()[1:5] == ["VOUT", "x", "VIN", "VIN"] and mp[0].endswith("m=12")
    caps = [l.split()[3] for l in text.splitlines() if l.startswith("C")]
    assert caps and not [c for c in caps if c.startswith("-")]


def test_extraction_counts_capacitance_once(extracted):
    """extresist's capacitance is corrected (it wrote split nets' capacitance twice, and
    dropped the coupling of unnamed nets): every net of the RC netlist carries the
    capacitance of the plain extraction of the same layout (same Magic options, no
    extresist) within 3 % or 2 fF.  Planted fault: extresist's own output, uncorrected."""
    plain = L.lvs_extract(tag="plain", caps=True)
    assert len(L.net_caps(plain, None)) > 40
    assert not L.cap_mismatch(extracted, plain)
    raw = L.OUT / "rc" / "ldo_rc_raw.spice"
    assert L.cap_mismatch(raw, plain), "the uncorrected extresist netlist passes the check"


def test_cout_from_the_extracted_netlist(extracted):
    from impar import ldo

    assert ldo.cout_pf(extracted) == pytest.approx(56 * 2.0e-3 * 30.15 ** 2, rel=1e-6)


def test_current_density_of_the_5ma_path(built):
    """Every metal and via of the 5-mA path below half the kit's limit (given at 90 C),
    and the wiring's IR drop at 5 mA below 10 mV."""
    em = L.em_table()
    layers = {e["layer"] for e in em}
    assert {"metal1", "metal2", "metal3", "via", "via2", "via3", "mcon"} <= layers
    for e in em:
        assert e["limit"] is not None and e["ratio"] < 0.5, e
    ir = L.path_ir()
    assert ir["fingers"] == 12
    assert 0 < ir["vin_mv"] + ir["vout_mv"] < 10, ir


@pytest.mark.parametrize("name", list(L.FAULTS))
def test_fault_is_caught(built, name):
    r = L.check_fault(name)
    assert r["caught"], f"fault {name} passed {L.FAULTS[name]}: {r['detail']}"
    det = " ".join(r["detail"])
    if name == "well_spacing":
        assert "nwell.8" in det, det
    if name == "no_guard_ring":
        assert "ld_bias_n" in det, det
    if name == "mim_quarter":
        assert r["by"] == {"lvs": True, "cout": True}, r
    if name in ("pass_finger_open",):
        assert "do not match" in det, det
    if name == "div_unit_short":
        # one of R1's n1 units shorted: VOUT = VREF (1 + (n1 - 1)/n2) by hand (counts from the
        # netlist, VREF from the same run), below the row; the fault acts as the hand says
        assert r["by"] == {"lvs": True, "vout": True}, r
        assert abs(r["vout"] / r["vout_hand"] - 1) < 3e-3, r


def test_faults_leave_the_layout_alone(built):
    """Faults are planted on copies: the generated cells still pass."""
    assert L.drc() == 0
    assert L.lvs()[0]
    assert L.ringcheck() == []


def test_post_layout_meets_every_row(post):
    """Every row of spec/ldo.csv on the RC-extracted netlist at tt 27 / ss 125 / ff -40 C
    and VIN 2.5 / 3.3 / 5.5 V (the LDO's CI benches, converged time step, both loop
    breaks, 12 Monte Carlo seeds)."""
    verdicts, figs, conds = post
    print(spec.table(verdicts, "ldo (RC-extracted layout), CI conditions"))
    assert len(conds) == 3
    bad = [f"{v.row.key}: {v.status} (worst {v.worst})" for v in verdicts if v.status != "PASS"]
    assert not bad, "; ".join(bad)


def test_post_layout_every_condition_measured(post):
    from impar import ldo

    verdicts, figs, conds = post
    n, nv = len(conds), len(ldo.VINS)
    for key, count in (("dip_mv", n * nv), ("pm_deg", n * nv * 2 * 2), ("dropout_mv", n),
                       ("start_vout_peak_v", n * len(ldo.START_RUNS))):
        assert len(figs.get(key, [])) == count, key


def test_pdk_untouched():
    assert L.pdk_modified() == []
