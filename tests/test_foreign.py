"""Issue 10, part 2: the bandgap benches on a netlist nobody here wrote.

tests/cases/foreign_kvref.spice (kvref) is a different topology from ours (a
resistor-loaded 1:8 core driven by its amplifier's output, pins GND VBG AVDD EN),
weak on purpose: it does not start at 2.5 V when cold and its line regulation is
poor.  It is characterised end to end through `python -m impar char --netlist`, and
its figures are held against hand values from the circuit's equations and kit data
of its sub-blocks (tests/cases/foreign_hand.spice).
"""
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from impar import bandgap, foreign
from impar.netlist import NetlistError
from impar.ngspice import BUILD, CASES, ROOT, fill, run

KVREF = CASES / "foreign_kvref.spice"
PINS = "VDD=AVDD,VSS=GND,VREF=VBG,EN=vdd"
MC = 4                      # MC samples in the end-to-end run (the rows, not the statistics, are tested)


# ------------------------------------------------------------------ the wrapper
def _cell(tmp_path, text, name="cell.spice"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_wrapper_maps_pins_into_our_order():
    out = foreign.wrap("bandgap", KVREF, pins=PINS).read_text()
    assert ".subckt bandgap VDD VSS VREF" in out
    # their order GND VBG AVDD EN, EN tied to our VDD
    assert "Xforeign vss vref vdd vdd kvref" in out
    assert ".end\n" not in out.replace(".ends", "")


def test_wrapper_defaults_to_pins_of_the_same_name(tmp_path):
    p = _cell(tmp_path, ".subckt ref vref vss vdd\nR1 vdd vref 1k\nR2 vref vss 1k\n.ends\n.end\n")
    out = foreign.wrap("bandgap", p).read_text()
    assert "Xforeign vref vss vdd ref" in out


def test_their_cell_named_like_ours_is_renamed(tmp_path):
    """The public bandgap of the issue was wrapped as 'bandgap VDD VSS VREF': a cell of
    our name, in another pin order, is renamed in the copy and wrapped."""
    p = _cell(tmp_path, ".subckt bandgap VREF VDD VSS\nR1 VDD VREF 1k\nR2 VREF VSS 1k\n.ends bandgap\n")
    out = foreign.wrap("bandgap", p).read_text()
    assert ".subckt bandgap_foreign VREF VDD VSS" in out and ".ends bandgap_foreign" in out
    assert "Xforeign vref vdd vss bandgap_foreign" in out
    assert ".subckt bandgap VDD VSS VREF" in out


def test_wrapper_is_reusable_for_the_ldo(tmp_path, monkeypatch):
    """The LDO side: our pins VIN VSS VREF VOUT in the LDO's own order."""
    monkeypatch.setattr(foreign, "block_pins", lambda block: ("VIN", "VREF", "VOUT", "VSS"))
    p = _cell(tmp_path, ".subckt myldo out gnd in ref en\nR1 in out 1k\nR2 out gnd 1k\n.ends\n")
    out = foreign.wrap("ldo", p, pins="VOUT=out,VSS=gnd,VIN=in,VREF=ref,en=vin").read_text()
    assert ".subckt ldo VIN VREF VOUT VSS" in out and "Xforeign vout vss vin vref vin myldo" in out


def test_our_pin_order_comes_from_our_netlist():
    assert foreign.block_pins("bandgap") == bandgap.DUT_PINS


@pytest.mark.parametrize("text,pins,match", [
    (".subckt a x y\n.ends\n.subckt b x y\n.ends\n", None, "2 top-level subckts"),
    (".subckt a vdd vss vref en\n.ends\n", None, "pin\\(s\\) en of the cell not connected"),
    (".subckt a p q r\n.ends\n", None, "our pin VDD is not connected"),
    (".subckt a vdd vss vref\n.ends\n", "VDD=avdd", "the cell has no pin avdd"),
    (".subckt a vdd vss vref en\n.ends\n", "en=vout", "vout is not one of our pins"),
    (".subckt a vdd vss vref\n.ends\n", "VDD", "is not NAME=NAME"),
    (".subckt a vdd vss vref\n.ends\n.control\nop\n.endc\n", None, "has a .control block"),
    ("R1 a b 1k\n", None, "no .subckt"),
])
def test_bad_input_is_one_line_naming_the_file(tmp_path, text, pins, match):
    p = _cell(tmp_path, text)
    with pytest.raises(NetlistError, match=match) as e:
        foreign.wrap("bandgap", p, pins=pins)
    assert str(p) in str(e.value) and "\n" not in str(e.value)


def test_cli_rejects_bad_input_without_a_traceback(tmp_path):
    r = _cli("--netlist", str(tmp_path / "missing.spice"))
    assert r.returncode == 2 and "netlist not found" in r.stderr and "Traceback" not in r.stderr


# ------------------------------------------------------------------ figures that cannot be measured
def _cond(v, vref, idd=None):
    c = bandgap.Condition("tt", 27)
    v = np.asarray(v, float)
    c.supply = (v, np.asarray(vref, float), np.full_like(v, -10e-6) if idd is None else idd)
    c.vtran = float(np.interp(3.3, v, vref))
    return c


def test_vdd_min_with_vref_off_at_5v5_is_a_reported_failure():
    """The reported crash: IndexError in Condition.vdd_min when VREF at 5.5 V is more
    than 1 % from its 3.3-V value."""
    v = np.linspace(1.8, 5.5, 371)
    c = _cond(v, 1.2 + 0.04 * (v - 3.3))            # 40 mV/V: 7 % off at 5.5 V
    assert c.vdd_min() == math.inf
    (lab, val), = bandgap.figures([c], 1.2)["vdd_min_v"]
    assert val == math.inf and "VREF at 5.5 V is +7.33 % from its 3.3-V value" in lab


def test_start_up_is_judged_against_the_netlists_own_nominal():
    """The reported inf: a start-up at 5.5 V settling > 5 % from THIS project's 1.22 V
    is still a start-up; the judge is the settled value of that netlist."""
    v = np.linspace(1.8, 5.5, 371)
    c = _cond(v, 1.2 + 0.04 * (v - 3.3))
    t = np.linspace(0, 150e-6, 1501)
    final = c.vref_at(5.5)
    c.start[5.5] = (t, np.where(t < 20e-6, final * t / 20e-6, final))
    f = dict(bandgap.figures([c], 1.2)["tstart_us"])
    assert f["tt 27C 5.5V"] == pytest.approx(20, abs=0.3)
    c.start[2.5] = (t, np.full_like(t, 0.02))          # stuck at 0 V: no start-up, named
    lab = [l for l in bandgap.figures([c], 1.2)["tstart_us"] if l[0].startswith("tt 27C 2.5V")][0]
    assert lab[1] == math.inf and "no start-up" in lab[0]


def test_unsettled_or_cold_point_at_2v5_leaves_the_tc_at_5v5():
    """The reported blanking: one bad temperature point at 2.5 V blanked the TC at 5.5 V.
    A point that did not start is also a start-up failure at that point."""
    v = np.linspace(1.8, 5.5, 371)
    c = _cond(v, np.full_like(v, 1.2))
    temps = np.array([-40.0, 27.0, 125.0])
    c.temp_curves = {2.5: (temps, np.array([0.71, 1.2, 1.201])), 5.5: (temps, np.array([1.199, 1.2, 1.2005]))}
    c.temp_early = {2.5: c.temp_curves[2.5][1].copy(), 5.5: c.temp_curves[5.5][1].copy()}
    f = bandgap.figures([c], 1.2)
    tc = dict(f["tc_ppm"])
    assert math.isfinite(tc["tt 5.5V"]) and tc["tt 5.5V"] > 0
    assert any(math.isinf(x) and "no start-up at -40C" in l for l, x in f["tc_ppm"])
    assert any(math.isinf(x) and l.startswith("tt -40C 2.5V (TC sweep): no start-up") for l, x in f["tstart_us"])
    c.temp_curves[2.5] = (temps, np.array([1.19, 1.2, 1.201]))            # now started, but
    c.temp_early[2.5] = c.temp_curves[2.5][1] + np.array([0, 0.005, 0])   # unsettled at 27 C
    tc = dict(bandgap.figures([c], 1.2)["tc_ppm"])
    assert math.isfinite(tc["tt 5.5V"])
    assert any("not settled at 27C" in l for l in tc)


def test_a_failed_bench_is_reported_and_others_are_kept():
    c = _cond(np.linspace(1.8, 5.5, 371), np.full(371, 1.2))
    c.errors["ac 2.5"] = "foo.spice: ngspice: Timestep too small"
    c.psrr_1k[5.5] = 45.0
    f = dict(bandgap.figures([c], 1.2)["psrr_1k_db"])
    assert math.isnan(f["tt 27C 2.5V: foo.spice: ngspice: Timestep too small"]) and f["tt 27C 5.5V"] == 45.0


# ------------------------------------------------------------------ hand analysis of kvref
K_B, Q_E = 1.380649e-23, 1.602176634e-19


@pytest.fixture(scope="module")
def kit():
    """Kit data of kvref's sub-blocks at tt: PNP VBE at 1 uA (1x, 8x), start-up chain
    current against the node voltage it feeds, bias-branch current, resistor values
    (the 0p35 xhigh_po measures 8 % above the kit-notes sheet formula)."""
    r = run(fill("foreign_hand.spice", vas="0.55 0.6 0.65 0.7 0.75 0.8", temps="-40 27", vdds="2.5 3.3 5.5"),
            "foreign_hand", BUILD / "sim" / "foreign")
    return r.records


def _pnp(kit, temp):
    x = next(r for r in kit if r["temp"] == temp)
    vt = K_B * (temp + 273.15) / Q_E
    n = (x["vbe1"] - x["vbe8"]) / (vt * math.log(8))          # ideality from the 1:8 pair
    return n * vt, 1e-6 / math.exp(x["vbe1"] / (n * vt))      # n kT/q, Is of one unit


def _res(kit, temp):
    x = next(r for r in kit if r["temp"] == temp)
    return x["r1"], x["r2"], x["rlk"]


def _chain(kit, temp, vdd, va):
    rows = [r for r in kit if r["temp"] == temp and r["vdd"] == vdd]
    return math.exp(np.interp(va, [r["va"] for r in rows], np.log([r["ichain"] for r in rows])))


def hand_running(kit, vdd, temp=27.0):
    """VBG and Iq of the running cell.  A = B (ideal amplifier), equal R2, so the branch
    currents are equal, I; the leak RLK adds to Q2's branch, the start-up chain to Q1's:
        n VT ln(8 (I + Iaid) / (I + Ilk)) = (I + Ilk) R1,   VBG = VA + I R2.
    Iq: bias branch, tail (2x), the 1:4 mirror's reference (I/2) and output (2I), leak, chain."""
    nvt, i_s = _pnp(kit, temp)
    r1, r2, rlk = _res(kit, temp)
    va = 0.7
    for _ in range(30):
        ilk, iaid = (vdd - va) / rlk, _chain(kit, temp, vdd, va)
        lo, hi = 1e-8, 1e-4
        for _ in range(100):
            i = (lo + hi) / 2
            lo, hi = (i, hi) if nvt * math.log(8 * (i + iaid) / (i + ilk)) > (i + ilk) * r1 else (lo, i)
        va = nvt * math.log((i + iaid) / i_s)
    ibias = next(r["ibias"] for r in kit if r["temp"] == temp and r["vdd"] == vdd)
    return {"vbg": va + i * r2, "iq_ua": (3 * ibias + 2.5 * i + ilk + iaid) * 1e6, "i": i, "ilk": ilk, "iaid": iaid}


def hand_starts(kit, temp, vdd=2.5):
    """Zero-current state: the leak holds B above A.  The chain into A pulls A above B
    (and the amplifier's output up) once VBE1(Iaid) > VBE2(Ilk/8) + Ilk R1, i.e.
    Iaid > (Ilk / 8) exp(Ilk R1 / n VT).  Returns (starts, Iaid, threshold)."""
    nvt, i_s = _pnp(kit, temp)
    r1, _, rlk = _res(kit, temp)
    vb = 0.65
    for _ in range(20):
        ilk = (vdd - vb) / rlk
        vb = nvt * math.log(ilk / (8 * i_s)) + ilk * r1
    need = ilk / 8 * math.exp(ilk * r1 / nvt)
    iaid = _chain(kit, temp, vdd, nvt * math.log(need / i_s))
    return iaid > need, iaid, need


def test_hand_start_up_prediction(kit):
    """Hand: no start at 2.5 V, -40 C; start at 2.5 V, 27 C (each by a factor > 3)."""
    cold, warm = hand_starts(kit, -40.0), hand_starts(kit, 27.0)
    print(f"hand start-up at 2.5 V: -40 C chain {cold[1] * 1e9:.2f} nA against {cold[2] * 1e9:.2f} nA needed; "
          f"27 C {warm[1] * 1e9:.2f} nA against {warm[2] * 1e9:.2f} nA")
    assert not cold[0] and cold[2] > 3 * cold[1]
    assert warm[0] and warm[1] > 3 * warm[2]


# ------------------------------------------------------------------ end to end
def _cli(*args):
    env = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    return subprocess.run([sys.executable, "-m", "impar", "char", "--block", "bandgap", *args],
                          capture_output=True, text=True, cwd=ROOT, env=env)


@pytest.fixture(scope="module")
def kvref_run():
    r = _cli("--netlist", str(KVREF), "--subckt", "kvref", "--pins", PINS, "--mc", str(MC))
    print(r.stdout)
    path = foreign.RESULTS_DIR / "bandgap_foreign_kvref.json"
    assert path.is_file(), r.stderr[-2000:]
    data = json.loads(path.read_text())
    figs = {k: [(lab, float(v)) for lab, v in vals] for k, vals in data["figures"].items()}
    return r, figs, data["extra"]["nominal"]


def test_cli_prints_the_table_and_fails_the_weak_rows(kvref_run):
    r, figs, _ = kvref_run
    assert "Traceback" not in r.stderr
    assert r.returncode == 1, r.stderr[-2000:]           # ran to the end; rows fail, nothing crashed
    assert "== bandgap (foreign_kvref.spice) against spec/bandgap.csv ==" in r.stdout
    assert "nominal VREF: 1.2" in r.stdout and "the netlist's own settled VREF" in r.stdout
    assert set(figs) >= {"vref_v", "vdd_min_v", "iq_ua", "tc_ppm", "line_mv_per_v", "psrr_1k_db", "tstart_us",
                         "mc_sigma_pct", "yield_pct"}


def test_start_up_failure_is_named(kvref_run):
    """No start-up at tt -40 C, 2.5 V (a TC-sweep point), in the start-up row; the cold
    corner's own start-up bench says the same; the yield at 2.5 V, -40 C is 0."""
    _, figs, _ = kvref_run
    st = figs["tstart_us"]
    assert any(l.startswith("tt -40C 2.5V (TC sweep): no start-up") and math.isinf(v) for l, v in st)
    assert any(l.startswith("ff -40C 2.5V: no start-up") and math.isinf(v) for l, v in st)
    warm = dict(st)
    assert math.isfinite(warm["tt 27C 2.5V"]) and math.isfinite(warm["tt 27C 5.5V"])
    assert not any(l.startswith(("tt 27C", "tt 30C", "tt 40C")) and "no start-up" in l for l, _ in st)
    assert figs["yield_pct"][0][1] == 0.0


def test_unrelated_figures_are_not_blanked(kvref_run):
    """The TC at 3.3 and 5.5 V, PSRR and Iq of every corner are measured although the
    2.5-V TC sweep fails to start when cold."""
    _, figs, _ = kvref_run
    tc = dict(figs["tc_ppm"])
    for corner in ("tt", "ss", "ff"):
        assert math.isfinite(tc[f"{corner} 3.3V"]) and math.isfinite(tc[f"{corner} 5.5V"])
        assert any(l.startswith(f"{corner} 2.5V: no start-up at -40C") for l in tc)
    assert len(figs["psrr_1k_db"]) == 6 and all(math.isfinite(v) for _, v in figs["psrr_1k_db"])
    assert len(figs["iq_ua"]) == 3 and all(math.isfinite(v) for _, v in figs["iq_ua"])


def test_figures_against_hand_values(kit, kvref_run):
    """tt 27 C against the hand analysis.  The hand model has an ideal amplifier;
    measured against it when this test was written: VBG 1.0 / 0.6 / 0.0 % below hand at
    2.5 / 3.3 / 5.5 V, which is kvref's amplifier offset (A - B = 1.1 / 0.75 / 0.2 mV in
    simulation, times about R2/R1 = 9.7 at VBG, falling as its bias current triples with
    the supply); so line regulation 18.8 against 15.1 mV/V; Iq within 0.3 %.
    Tolerances: VBG 1.5 %, Iq 10 %, line regulation 35 %."""
    _, figs, nominal = kvref_run
    h = {v: hand_running(kit, v) for v in (2.5, 3.3, 5.5)}
    vref = dict(figs["vref_v"])
    line_hand = (h[5.5]["vbg"] - h[2.5]["vbg"]) / 3 * 1e3
    line = dict(figs["line_mv_per_v"])["tt 27C"]
    iq = dict(figs["iq_ua"])["tt 27C 5.5V"]
    for v in (2.5, 3.3, 5.5):
        print(f"VBG {v} V: measured {vref[f'tt 27C {v:g}V']:.4f} V, hand {h[v]['vbg']:.4f} V "
              f"(I {h[v]['i'] * 1e6:.2f} uA, leak {h[v]['ilk'] * 1e9:.0f} nA, chain {h[v]['iaid'] * 1e9:.0f} nA)")
    print(f"line: measured {line:.2f} mV/V, hand {line_hand:.2f} mV/V; Iq 5.5 V: measured {iq:.2f} uA, "
          f"hand {h[5.5]['iq_ua']:.2f} uA; nominal {nominal:.4f} V")
    assert nominal == pytest.approx(vref["tt 27C 3.3V"], abs=1e-9)
    for v in (2.5, 3.3, 5.5):
        assert vref[f"tt 27C {v:g}V"] == pytest.approx(h[v]["vbg"], rel=0.015)
    assert iq == pytest.approx(h[5.5]["iq_ua"], rel=0.10)
    assert line == pytest.approx(line_hand, rel=0.35)
