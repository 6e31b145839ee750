"""vthref layout sign-off (issue 13, parts 5-6): the generated layout passes full-deck
DRC, LVS against the schematic alone and the ring/dummy check; its matched devices sit
common-centroid; the RC-extracted netlist meets every row of spec/vthref.csv at the CI
conditions and stays next to the schematic; each planted layout fault fails its own
check; the committed cells and LEF are what the generator makes.

Generation, DRC, LVS and extraction run once (module fixtures); layout-only faults do
not simulate (only `missized` runs its spec row, one bench at tt 27 C)."""
from __future__ import annotations

import re
import shutil

import pytest

from impar import spec, vthref
from impar import vthref_layout as V

TOOLS = ("magic", "netgen", "ngspice")


@pytest.fixture(scope="module")
def committed():
    """The committed cells and LEF, read before anything regenerates them."""
    return ({f.name: f.read_bytes() for f in V.MAG.glob("*.mag")},
            V.LEF.read_bytes() if V.LEF.is_file() else b"")


@pytest.fixture(scope="module")
def built(committed):
    # layout sign-off is part of CI: missing tools fail it, they never skip it
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        pytest.fail(f"layout sign-off needs {', '.join(missing)} on PATH (not found)", pytrace=False)
    V.build()
    return {f.name: f.read_bytes() for f in V.MAG.glob("*.mag")}


@pytest.fixture(scope="module")
def rc(built):
    return V.extract()


@pytest.fixture(scope="module")
def vt_ext(rc):
    """The CI form of the block's characterisation on the extracted netlist."""
    return vthref.block_figures(rc, mc=40, tag="vtl_ext")


# ------------------------------------------------------------------ generation
def test_committed_cells_are_the_generated_ones(committed, built):
    """The generator is deterministic and the committed .mag cells are its output."""
    cells, _ = committed
    assert {"vthref.mag", "vt_core.mag", "vt_mirror.mag", "vt_res.mag", "vt_start_p.mag",
            "vt_start_n.mag"} <= set(built)
    assert cells == built, sorted(k for k in set(cells) | set(built) if cells.get(k) != built.get(k))


def test_only_kit_generators(built):
    """Every device cell is a kit gencell (its properties name the generator), nothing copied."""
    for name, text in built.items():
        t = text.decode()
        if re.match(r"vt_(pfet|nfet|nvt|r0p35)_", name):
            assert re.search(r"^string gencell sky130_fd_pr__\w+$", t, re.M), name
        else:
            assert "gencell" not in t, name
            for use in re.findall(r"^use (\S+)", t, re.M):
                assert use.startswith("vt_"), (name, use)


def _centres(cell: str) -> dict[str, tuple[float, float]]:
    text = (V.MAG / f"{cell}.mag").read_text()
    out = {}
    for inst, t, b in re.findall(r"^use \S+ +(\S+)\n(?:timestamp .*\n)?transform ([-\d ]+)\nbox ([-\d ]+)$", text, re.M):
        a, bb, c, d, e, f = map(int, t.split())
        x0, y0, x1, y1 = map(int, b.split())
        xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
        out[inst] = (a * xm + bb * ym + c, d * xm + e * ym + f)
    return out


def _centroid(pos, prefix):
    pts = [p for n, p in pos.items() if re.match(rf"{prefix}_\d+$", n)]
    assert pts, prefix
    return (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))


def test_matched_devices_common_centroid(built):
    """M1 shares its centroid with the nvt stack (x and y), MT sits symmetric about it, the
    mirror pair MP1/MP2 share theirs in x and y; dummies flank M1 and end every row."""
    core = _centres("vt_core")
    m1 = _centroid(core, "M1")
    stack = [_centroid(core, f"M2_{i}") for i in range(8)]
    sx, sy = sum(p[0] for p in stack) / 8, sum(p[1] for p in stack) / 8
    assert abs(m1[0] - sx) <= 2 and abs(m1[1] - sy) <= 2, (m1, sx, sy)
    assert abs(_centroid(core, "MT")[0] - m1[0]) <= 2
    order = [n.rsplit("_", 1)[0] for n, _ in sorted(core.items(), key=lambda kv: kv[1][0])]
    assert order[0] == "MND0" and order[-1] == "MND1"
    i = order.index("M1")
    assert {order[i - 1], order[i + 1]} == {"M1D0", "M1D1"}
    mir = _centres("vt_mirror")
    a, b = _centroid(mir, "MP1"), _centroid(mir, "MP2")
    assert abs(a[0] - b[0]) <= 2 and abs(a[1] - b[1]) <= 2, (a, b)
    assert len([n for n in mir if n.startswith("MP1_")]) == 2


# ------------------------------------------------------------------ sign-off
def test_drc_clean(built):
    r = V.drc_details()
    assert r["count"] == 0, f"DRC errors: {r['rules']} at {r['at'][:5]}"


def test_lvs_clean(built):
    ok, rep = V.lvs()
    problems = (rep.parent / "lvs_problems.txt").read_text()
    assert ok, f"LVS: {problems} (see {rep})"
    text = rep.read_text()
    assert "Final result: Circuits match uniquely." in text
    assert "Property errors were found" not in text
    assert "Cell pin lists are equivalent." in text


def test_lvs_reference_is_the_schematic_alone(built):
    """netgen's reference is the xschem LVS netlist as netlisted: its dummies are the
    schematic's own, every terminal on its rail, and the layout draws each of them."""
    from impar.flat import flatten

    text = V.lvs_netlist().read_text()
    assert "impar" not in text.lower().split(".subckt vthref ")[0]
    dummies = {i.name.rsplit(".", 1)[-1][1:].upper(): set(i.nodes) for i in flatten(text, "vthref")
               if re.match(r"x(mpd|m1d|mnd|rd)\d+$", i.name.rsplit(".", 1)[-1])}
    assert set(dummies) == {"MPD0", "MPD1", "M1D0", "M1D1", "MND0", "MND1", "RD0", "RD1"}
    for n, nodes in dummies.items():
        assert nodes == ({"vdd"} if n.startswith("MPD") else {"vss"}), (n, nodes)
    drawn = {n.rsplit("_", 1)[0] for c in V.BLOCKS for n in _centres(c)}
    assert set(dummies) <= drawn


def test_ringcheck_clean(built):
    assert V.ringcheck() == []


def test_rc_extraction(rc):
    from impar.netlist import dut_file

    text = rc.read_text()
    assert re.search(r"^\.subckt vthref VDD VSS VREF\s*$", text, re.M)
    st = V.rc_stats(rc)
    assert st["R"] > 50 and st["C"] > 50 and st["X"] == 39
    assert not re.search(r"^\.end\s*$", text, re.M)
    assert dut_file("vthref", "ext") == rc


# ------------------------------------------------------------------ post-layout
def test_extracted_meets_every_row(vt_ext):
    figs, _, _ = vt_ext
    verdicts = spec.check(spec.load("vthref"), figs)
    print(spec.table(verdicts, "vthref (ext: RC-extracted layout), CI form"))
    assert spec.passed(verdicts), [v.row.key for v in verdicts if v.status != "PASS"]
    labels = " ".join(lab for lab, _ in figs["vref_v"])
    for cond in ("tt 27C", "ss 125C", "ff -40C"):
        assert cond in labels


def test_extracted_is_close_to_schematic(vt_ext):
    """Wiring moves VREF by a fraction of a millivolt and the TC by well under 1 ppm/C (tt
    27 C, the schematic's own benches); a larger gap means a layout error."""
    figs, _, _ = vt_ext
    sch = vthref.figures(vthref.characterise([("tt", 27)], tag="vtl_sch_tt", benches=("supply", "temp")),
                         vthref.nominal())
    post = dict(figs["vref_v"])
    for lab, v in sch["vref_v"]:
        assert abs(post[lab] - v) < 1e-3, (lab, v, post[lab])
    ptc = dict(figs["tc_ppm"])
    for lab, v in sch["tc_ppm"]:
        assert abs(ptc[lab] - v) < 2, (lab, v, ptc[lab])


# ------------------------------------------------------------------ planted faults
@pytest.mark.parametrize("name", list(V.FAULTS))
def test_fault_is_caught(built, name):
    r = V.check_fault(name, row=name in V.FAULT_ROWS)
    assert r["caught"], f"fault {name} passed {V.FAULTS[name]}: {r['detail']}"
    det = r["detail"]
    if name == "missized":
        assert r["by"] == {"lvs": True, "row": True}, det
        assert "lvs: property errors" in det and len([d for d in det if d.startswith("lvs")]) == 1, det
        rep = (V.OUT / "lvs" / "missized" / "lvs_report.txt").read_text()
        assert re.search(r"MP2.*\n\s*w circuit1: 5\s+circuit2: 4", rep), rep[-800:]
        assert r["parts"]["row"]["figures"][0][1] > 0.818
    if name in ("open_net", "short_net"):
        assert "lvs: netlists do not match" in det, det
    if name == "well_spacing":
        assert any("nwell.8" in why for why in r["parts"]["drc"]["detail"]["rules"]), det
    if name == "no_guard_ring":
        assert det and all("vt_core: guard ring" in d for d in det), det
    if name == "dummy_removed":
        assert r["by"] == {"lvs": True, "ring": True}, det
        assert "lvs: property errors" in det, det


def test_faults_leave_the_layout_alone(built):
    """Faults are planted on copies: the generated cells still pass."""
    assert V.drc() == 0
    assert V.lvs()[0]
    assert V.ringcheck() == []


# ------------------------------------------------------------------ hand-over
def test_lef_is_committed_and_current(built, committed, tmp_path):
    from impar.handover import read_lef, symbol_pins
    from impar.netlist import BLOCKS

    _, lef_before = committed
    fresh = V.lef(out=tmp_path / "vthref.lef")
    assert fresh.read_bytes() == lef_before, "blocks/vthref/vthref.lef is stale: run make vthref-lef"
    d = read_lef(fresh)
    w, h = V._size()
    assert d["macro"] == "vthref" and d["obs"]
    assert d["size"][0] == pytest.approx(w, abs=0.02) and d["size"][1] == pytest.approx(h, abs=0.02)
    assert set(d["pins"]) == set(symbol_pins(BLOCKS / "vthref" / "vthref.sym")) == set(V.PINS)
    assert all(layers == ["met3"] for layers in d["pins"].values())


def test_pdk_untouched():
    assert V.pdk_modified() == []
