"""Top macro impar_pm (issue 12, part 3): the bandgap feeding the LDO in one cell.

The macro is drawn from the blocks' committed cells and checked: full-deck DRC 0,
LVS against the xschem LVS netlist of blocks/top/impar_pm.sch (nothing appended),
the top-level bench (tests/cases/top_bg_ldo.sch's stimulus) on the RC-extracted
macro at tt 27 C 3.3 V with its figures in spec/bandgap.csv and spec/ldo.csv and
the dip converged, the committed LEF current and its pins the symbol's.  The trim code (issue 14) comes from
outside: TRIM[2:0] are macro pins on its west edge, and a code driven on them moves VREF
on the extracted macro as the block's range rows require.  Each planted fault fails its
own check.

Cost (2 cores): layout, DRC, LVS, extraction and the LVS/DRC faults about 30 s;
the three transient runs (extracted macro, the same with the step halved, the
VREF-cut fault) run in parallel in one module fixture, about 2 minutes.
"""
from __future__ import annotations

import re
import shutil

import pytest

from impar import handover, spec
from impar import top_layout as T

TOOLS = ("magic", "netgen", "ngspice")
SUBCKT = r"^\.subckt impar_pm VDD VSS VOUT VREF TRIM\[2\] TRIM\[1\] TRIM\[0\]\s*$"


@pytest.fixture(scope="module")
def built():
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        pytest.fail(f"top macro sign-off needs {', '.join(missing)} on PATH (not found)", pytrace=False)
    before = (T.MAG / f"{T.CELL}.mag").read_bytes() if (T.MAG / f"{T.CELL}.mag").is_file() else None
    blocks = {f: f.read_bytes() for f in (T.BG_MAG / "bandgap.mag", T.LDO_MAG / "ldo.mag")}
    path = T.build()
    return {"before": before, "blocks": blocks, "path": path}


@pytest.fixture(scope="module")
def runs(built):
    """The bench on the extracted macro (tt 27 C 3.3 V), the same with the step halved,
    and on the extracted VREF-cut fault: three runs in parallel; then VREF of the extracted
    macro with the trim code at both ends of its range and at 000, driven on its TRIM pins."""
    from concurrent.futures import ThreadPoolExecutor

    # the two extractions (one Magic process each, a minute apart on one core) side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        rc_job, cut_job = pool.submit(T.extract), pool.submit(T.fault_rc, "vref_cut")
        rc, cut = rc_job.result(), cut_job.result()
    res = T.benches({"ext": rc, "vref_cut": cut}, T.COND_CI, halve_on=("ext",))
    return {"rc": rc, "res": res, "trim": T.trim_vref(rc, tag="ext")}


def test_generation_is_reproducible_and_writes_only_the_top_cell(built):
    """The committed impar_pm.mag is what the generator draws; the blocks' cells are
    placed as committed (never rewritten) and the top cell's uses name no folder."""
    assert built["before"] == built["path"].read_bytes()
    for f, data in built["blocks"].items():
        assert f.read_bytes() == data, f"{f} was rewritten"
    text = built["path"].read_text()
    uses = re.findall(r"^use (.*)$", text, re.M)
    assert sorted(uses) == ["bandgap  xbg", "ldo  xldo"], uses
    assert sorted(p.name for p in T.MAG.iterdir()) == [f"{T.CELL}.mag"]
    # no device of its own: only wires, vias and pins
    assert not re.search(r"^<< (n|p|mv|x)\w*(diff|mos|res)\w* >>|^<< nwell >>", text, re.M)


def test_drc_clean(built):
    r = T.drc_details()
    assert r["count"] == 0, f"DRC errors: {r['rules']} at {r['at'][:5]}"


def test_lvs_clean(built):
    ok, rep = T.lvs()
    assert ok, f"LVS: {(rep.parent / 'lvs_problems.txt').read_text()} (see {rep})"
    text = rep.read_text()
    assert "Final result: Circuits match uniquely." in text and "Property errors were found" not in text
    assert "Cell pin lists are equivalent." in text
    lay = (rep.parent / f"{T.CELL}_lay.spice").read_text()
    assert re.search(SUBCKT, lay, re.M)


def test_lvs_reference_is_the_schematic_as_netlisted(built):
    """The reference is xschem's netlist of impar_pm.sch: the two blocks, nothing appended."""
    ref = T.lvs_netlist().read_text()
    top = ref.split(".subckt impar_pm", 1)[1].split(".ends", 1)[0]
    inst = [l.split() for l in top.splitlines() if l[:1] in ("x", "X")]
    assert sorted(i[-1] for i in inst) == ["bandgap", "ldo"]
    assert re.search(SUBCKT, ref, re.M)
    # the bandgap's trim inputs are the macro's pins, not tied inside it
    xbg = next(i for i in inst if i[-1] == "bandgap")
    assert xbg[1:-1] == ["VDD", "VSS", "VREF", "TRIM[2]", "TRIM[1]", "TRIM[0]"], xbg


def test_rc_extraction(runs):
    text = runs["rc"].read_text()
    assert re.search(SUBCKT, text, re.M)
    st = T.rc_stats(runs["rc"])
    assert st["R"] > 500 and st["C"] > 500 and st["X"] > 300
    mp = [l for l in text.splitlines() if l.startswith("XMP_rc ")]
    assert len(mp) == 1 and mp[0].split()[1:5] == ["VOUT", "xldo.x", "VDD", "VDD"] and mp[0].endswith("m=12")
    # the VREF route is split into its resistors
    assert any(re.match(r"^R\S+ VREF\S* VREF\S* ", l) for l in text.splitlines())


def test_extracted_bench_meets_the_rows(runs):
    """vref_v (spec/bandgap.csv), vout_v at 0 and 5 mA and dip_mv (spec/ldo.csv) on the
    extracted macro at tt 27 C 3.3 V; both blocks running within the sum of their Iq limits."""
    figs = T.figures(runs["res"], "ext")
    print(figs)
    bad = [f"{v.row.key}: {v.status} ({v.worst})" for v in T.verdicts(figs) if v.status != "PASS"]
    assert not bad, "; ".join(bad)
    iq = figs["iq_total_ua"][0][1]
    assert 10 < iq <= T.iq_limit_ua(), iq


def test_trim_code_reaches_the_bandgap_through_the_macro_pins(runs):
    """TRIM[2:0] driven on the extracted macro's pins (codes 100, 000, 011): VREF on its pin
    rises with the code and spans the block's range rows (spec/bandgap.csv trim_down_pct,
    trim_up_pct); a swapped or open bit would not."""
    v = runs["trim"]
    print({c: f"{x:.5f} V" for c, x in v.items()})
    rows, backwards = T.trim_verdicts(v)
    bad = [f"{r.row.key}: {r.status} ({r.worst:.3f} %)" for r in rows if r.status != "PASS"]
    assert backwards == 0 and not bad, (v, bad)
    # code 000 is the untrimmed centre: VREF there is the bench's own VREF row
    row = [r for r in spec.load("bandgap") if r.key == "vref_v"]
    assert spec.check(row, {"vref_v": [("trim 000", v[0])]})[0].status == "PASS", v[0]


def test_dip_converged(runs):
    dip, half, moved = T.convergence(runs["res"])
    assert moved < 0.02, f"dip {dip:.2f} mV, halved step {half:.2f} mV"


def test_lef_is_current_and_its_pins_are_the_symbols(built, tmp_path):
    fresh = T.lef(tmp_path / "impar_pm.lef")
    assert fresh.read_text() == T.LEF.read_text(), "blocks/top/impar_pm.lef is stale: run make top-lef"
    d = handover.read_lef(T.LEF)
    assert d["macro"] == "impar_pm" and d["obs"]
    assert set(d["pins"]) == set(T.symbol_pins()) == set(T.PINS)
    assert list(T.symbol_pins()) == list(T.PINS)
    assert d["pins"]["VDD"] == d["pins"]["VOUT"] == d["pins"]["VSS"] == ["met5"]
    w, h = T.size_um()
    assert d["size"] == (pytest.approx(w, abs=0.01), pytest.approx(h, abs=0.01))
    # TRIM[2:0] (issue 14) on metal3 reaching the macro's west edge, where the code comes in
    (ox, oy), pins = T.lef_pins()
    for p in T.TRIM:
        assert [s[0] for s in pins[p]] == ["met3"], pins[p]
        assert pins[p][0][1] == pytest.approx(-ox, abs=0.001), f"{p} does not reach the west edge: {pins[p]}"
    ys = sorted(pins[p][0][2] for p in T.TRIM)
    assert all(b - a >= 0.3 + 0.4 for a, b in zip(ys, ys[1:])), ys


@pytest.mark.parametrize("name", list(T.FAULTS))
def test_fault_is_caught(built, runs, name):
    figs = runs["res"][("vref_cut", *T.COND_CI[0], False)] if name == "vref_cut" else None
    r = T.check_fault(name, figs)
    assert r["caught"], f"fault {name} passed {T.FAULTS[name]}: {r['detail']}"
    det = " ".join(r["detail"])
    if name == "well_spacing":
        assert "nwell.8" in det and re.fullmatch(r"drc: (N-well spacing[^,]*nwell.2a\) \(\d+\), )?"
                                                  r"Spacing of HV nwell to HV nwell < 2.0um \(nwell.8\) \(\d+\)", det), det
    if name == "vref_cut":
        assert r["by"] == {"lvs": True, "bench": True}, r


def test_faults_leave_the_layout_alone(built):
    assert T.drc() == 0
    assert T.lvs()[0]


def test_pdk_untouched():
    assert T.pdk_modified() == []
