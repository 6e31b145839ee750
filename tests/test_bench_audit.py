"""Audit of the bandgap's benches (issue 15, deliverable 0, last bullet).

Two ngspice traps change a figure without any error (docs: kit-notes, "ngspice traps"):
- `reset` returns the temperature to 27 C, so every `reset` must be followed by
  `option temp=...` before the next analysis, and a bench run at -40 or 125 C must
  read back a different temperature-dependent quantity than at 27 C;
- a transient figure depends on the time step until it has converged, so every
  transient states its largest step (TMAX) and each figure read from a transient
  must move by no more than 2 % (2 mV for voltages) when TMAX is halved.

Result table: docs/bench-audit-bandgap.md.  The halving runs at one condition per
bench, the worst for its figure (see WORST below); the full-step figures come from
the CI characterisation (fixture bg_sch), so only the halved runs cost extra.
"""
import math
import re

import numpy as np
import pytest

from impar import bandgap, dose
from impar.ngspice import BUILD, CASES, fill, run, run_many
from impar.netlist import dut_file

# Decks that simulate the bandgap (or its devices) and the code that writes control lines.
DECKS = sorted(p.name for p in CASES.glob("*.spice")
               if p.name.startswith(("bandgap_", "dose_", "hand_", "trim_")) or p.name == "runner_bench.spice")
GENERATORS = ["bandgap.py", "dose.py", "hand.py", "layout.py", "vamodel.py", "trim_hand.py"]
ANALYSES = ("tran", "op", "ac", "dc", "noise")


# ------------------------------------------------------------------ static checks
def reset_problems(control: str) -> list[str]:
    """Analyses reached after a `reset` with no `option temp=` in between.

    Loops are followed as written: a `reset` inside a loop body must be followed by
    its own `option temp` in that body, since the loop comes back to it."""
    bad, pending = [], None
    for n, raw in enumerate(control.splitlines(), 1):
        line = raw.strip().lower()
        if line.startswith("*") or not line:
            continue
        word = line.split()[0]
        if word == "reset":
            pending = n
        elif re.match(r"(\.)?options?\s+.*\btemp\s*=", line):
            pending = None
        elif word in ANALYSES and pending is not None:
            bad.append(f"line {n}: '{raw.strip()}' after the reset of line {pending} with no option temp")
    return bad


def tran_problems(text: str) -> list[str]:
    """`tran` commands without an explicit TMAX (tran TSTEP TSTOP TSTART TMAX [uic])."""
    bad = []
    for n, raw in enumerate(text.splitlines(), 1):
        m = re.search(r"""(?:^|["\s])tran\s+([^"\n]*)""", raw)
        if not m or re.search(r"\bmeas\s+tran\b", raw):
            continue
        args = [a for a in m.group(1).split() if a.lower() != "uic"]
        if len(args) < 4:
            bad.append(f"line {n}: '{raw.strip()}' has no TMAX")
    return bad


def _control(text: str) -> str:
    return text.split(".control", 1)[1].split(".endc", 1)[0] if ".control" in text else ""


def test_reset_checker_catches_the_lost_temperature():
    """The checker can fail: the pattern found in ldo_dc.spice (temperature set once,
    before a loop that resets) is flagged; the fixed pattern is not."""
    lost = "option temp=125\nforeach v 1 2\n  alterparam x=$v\n  reset\n  tran 1n 1u 0 1n uic\nend\n"
    fixed = "foreach v 1 2\n  alterparam x=$v\n  reset\n  option temp=125\n  tran 1n 1u 0 1n uic\nend\n"
    assert reset_problems(lost) and not reset_problems(fixed)
    assert tran_problems("tran 0.2u 60u uic") and not tran_problems("tran 0.2u 60u 0 0.2u uic")


@pytest.mark.parametrize("deck", DECKS)
def test_deck_sets_temperature_after_every_reset_and_gives_tmax(deck):
    text = (CASES / deck).read_text()
    assert reset_problems(_control(text)) == [], deck
    assert tran_problems(_control(text)) == [], deck


def test_generated_control_lines():
    """dose.control() writes the point loop of dose_bg/dose_ldo; the Python modules
    that write decks of their own give every transient a TMAX."""
    body = dose.control([{}, {"dvthn": 0.1}], -40, ("vref",), 80e-6, 80e-6, 69e-6)
    assert body.count("reset") == 2
    assert reset_problems(body) == [] and tran_problems(body) == []
    src = BUILD.parent / "src" / "impar"
    for name in GENERATORS:
        assert tran_problems((src / name).read_text()) == [], name


# ------------------------------------------------------------------ temperature read-back
READ_TEMPS = (-40, 27, 125)


def _differs(vals: dict, what: str, rel: float = 0.005):
    """vals: temp -> value.  -40 and 125 C must both differ from 27 C (by > rel):
    equal values mean the temperature was not applied."""
    for t in (-40, 125):
        assert abs(vals[t] - vals[27]) > rel * abs(vals[27]), f"{what}: {t} C reads {vals[t]:.6g}, as at 27 C"


@pytest.fixture(scope="module")
def readback():
    """Every reset-looping bench at tt, -40 / 27 / 125 C, in one parallel pool (CI cost):
    bench -> temp -> Result.  The temperature bench loops over the three itself."""
    dut = dut_file("bandgap")
    tm = {k: f"{v:g}" for k, v in bandgap.TMAX.items()}
    decks = {"temp": [(None, fill("bandgap_temp.spice", corner="tt", dut=dut, vdds="2.5 5.5", tag="aud_temp",
                                  temps=" ".join(map(str, READ_TEMPS)), tmax=tm["temp"]))]}
    per_temp = {
        "settle": ("bandgap_settle.spice", dict(vdds="2.5 5.5", tmax=tm["settle"])),
        "start": ("bandgap_start.spice", dict(vdds="2.5 5.5", tmax=tm["start"], trise="10u", tstop="40u",
                                              tstep="0.1u")),
        # two samples: the second follows the first sample's reset as well as its own
        "mc": ("bandgap_mc.spice", dict(vdd=3.3, seed0=1, seed1=2, tstop="40u", tearly="36u", tmax=tm["mc"])),
    }
    for key, (case, kw) in per_temp.items():
        decks[key] = [(t, fill(case, corner="tt", dut=dut, temp=t, tag=f"aud_{key}_{t}".replace("-", "m"), **kw))
                      for t in READ_TEMPS]
    jobs = [(d, f"aud_{k}_{t}".replace("-", "m")) for k, lst in decks.items() for t, d in lst]
    res = iter(run_many(jobs, BUILD / "sim" / "audit", label="audit", progress=False))
    return {k: {t: next(res) for t, _ in lst} for k, lst in decks.items()}


def test_temp_bench_applies_each_temperature_after_reset(readback):
    """bandgap_temp.spice: reset at each supply, temperature set at each point; the
    bench's thermometer (a diode at 1 uA; v3's supply current hardly moves with temperature)
    at -40 and 125 C differs from 27 C at both supplies (the second supply is after a reset)."""
    r = readback["temp"][None]
    for v in (2.5, 5.5):
        vth = {int(x["temp"]): x["vth"] for x in r.records if x.get("vdd") == v}
        print(f"temp bench {v} V: thermometer " + ", ".join(f"{t} C {i:.4f} V" for t, i in vth.items()))
        _differs(vth, f"bandgap_temp {v} V thermometer")


@pytest.mark.parametrize("bench", ["settle", "start"])
def test_supply_loop_benches_apply_the_temperature(readback, bench):
    """Benches that loop over the supply with reset: each supply's settled supply
    thermometer (a diode at 1 uA) at -40 and 125 C differs from 27 C."""
    for v in (2.5, 5.5):
        vth = {t: next(x["vth"] for x in r.records if x.get("vdd") == v) for t, r in readback[bench].items()}
        print(f"bandgap_{bench} {v} V: thermometer " + ", ".join(f"{t} C {i:.4f} V" for t, i in vth.items()))
        _differs(vth, f"bandgap_{bench} {v} V thermometer")


def test_mc_loop_applies_the_temperature(readback):
    """bandgap_mc.spice: setseed + reset + option temp per sample."""
    for seed in (1, 2):
        vth = {t: next(x["vth"] for x in r.records if x.get("seed") == seed) for t, r in readback["mc"].items()}
        print(f"MC seed {seed}: thermometer " + ", ".join(f"{t} C {i:.4f} V" for t, i in vth.items()))
        _differs(vth, f"bandgap_mc seed {seed} thermometer")


def _parallel(fn, args):
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(max_workers=len(args)) as pool:
        return list(pool.map(fn, args))


def test_dose_points_apply_the_temperature():
    """dose_bg.spice through dose.control(): every point starts with reset, then sets
    the temperature; the bench's thermometer (a diode at 1 uA) at -40 and 125 C differs
    from 27 C (v3's VREF moves only 7 uV between -40 and 27 C: it cannot show it)."""
    pts = _parallel(lambda t: dose.run_points([{}], temp=t, tag=f"aud_dose_{t}".replace("-", "m")), READ_TEMPS)
    vals = {t: p[0].values["nth"] for t, p in zip(READ_TEMPS, pts)}
    print("dose thermometer: " + ", ".join(f"{t} C {v:.4f} V" for t, v in vals.items()))
    _differs(vals, "dose_bg thermometer")


# ------------------------------------------------------------------ halving the step
# Worst condition per figure (CI corners tt 27 / ss 125 / ff -40, measured at full step):
# start-up is slowest at ff -40 C (24.8 us at 5.5 V, against 19.6-23.1 us elsewhere);
# the TC is largest at 5.5 V on ss (42.4 ppm/C); the supply sweep (line regulation,
# Iq) is worst at ss 125 C and runs with both; MC start-up is most marginal at the
# yield condition (2.5 V, -40 C).
WORST_START = ("ff", -40)
WORST_TC = ("ss", 125, 5.5)
T_FLOOR_US = 0.2     # start-up times are read on output points spaced by TMAX (0.1 us)


# vdd_min_v is a supply read on the supply sweep's output points, spaced by its TMAX on a
# 1-V/ms ramp: 2 mV at the full step, 1 mV at half; one point of the full step is allowed
VDD_GRID_V = bandgap.TMAX["supply"] * 1e3


def _tol(key: str, a: float) -> float:
    if key == "vdd_min_v":
        return 2e-3 + VDD_GRID_V
    # before the "_v" rule below: these keys end in "_v" too (mV/V)
    if key in ("line_mv_per_v", "line_slope_mv_per_v"):
        # v3's line figures are near zero (0.07-0.22 mV/V): the 1-V/ms sweep's step noise of a few
        # microvolts over a 0.5-V span is 0.01 mV/V; converged is within 2 % or 1 % of the line
        # row's 2-mV/V limit (measured at ff -40 C: 0.102 -> 0.090 and 0.0749 -> 0.0728 mV/V)
        return max(0.02 * abs(a), 0.02)
    if key.endswith("_v"):
        return 2e-3                      # voltages: 2 mV
    if key == "tstart_us":
        return max(0.02 * abs(a), T_FLOOR_US)
    if key == "ring_mv":
        # a settled start-up leaves microvolts of step noise (0.03 -> 0.003 mV at half the
        # step, ff -40 C): converged is within 2 % or 10 % of the row's 1-mV limit
        return max(0.02 * abs(a), 0.1)
    return 0.02 * abs(a)


def test_tolerance_rules_reach_each_figure():
    """The line figures end in "_v" as the voltages do: each key gets its own rule."""
    assert _tol("line_mv_per_v", 0.07) == 0.02 and _tol("line_slope_mv_per_v", 3.0) == 0.06
    assert _tol("vref_v", 1.2) == 2e-3 and _tol("vdd_min_v", 2.0) == 2e-3 + VDD_GRID_V


def _compare(full: dict, half: dict, keys=None) -> list[tuple]:
    rows = []
    for key, vals in half.items():
        if keys and key not in keys:
            continue
        ref = dict(full.get(key, []))
        for lab, b in vals:
            assert lab in ref, f"{key} {lab}: not in the full-step run"
            a = ref[lab]
            moved = 0.0 if a == b else abs(b - a)     # an infinite figure must stay infinite
            rows.append((key, lab, a, b, moved, _tol(key, a)))
    return rows


def _report(rows):
    for key, lab, a, b, d, tol in rows:
        print(f"{key:14s} {lab:32s} TMAX {a:.6g}  TMAX/2 {b:.6g}  moved {d:.3g} (limit {tol:.3g})")
    bad = [f"{k} {lab}: {a:.6g} -> {b:.6g}" for k, lab, a, b, d, tol in rows if not d <= tol]
    assert not bad, bad


def test_halved_step_start_supply_psrr(bg_sch):
    """Start-up (10-us and 1-ms ramps), the supply sweep and the settled state under
    PSRR at ff -40 C: every figure within 2 % (2 mV) at half the step."""
    figs, _, _ = bg_sch
    conds = bandgap.characterise([WORST_START], tag="aud_half_start", benches=("start", "slow", "ac"), step=0.5)
    half = bandgap.figures(conds, bandgap_nominal())
    rows = _compare(figs, half)
    assert {r[0] for r in rows} >= {"tstart_us", "vref_v", "vdd_min_v", "iq_ua", "line_mv_per_v", "psrr_1k_db"}
    _report(rows)


def test_halved_step_temperature_sweep(bg_sch):
    """The TC sweep (each point a start-up transient read at 59 us) on ss at 5.5 V,
    and the supply sweep at ss 125 C, at half the step."""
    figs, _, conds_full = bg_sch
    corner, temp, vdd = WORST_TC
    conds = bandgap.characterise([(corner, temp)], tag="aud_half_tc", benches=("temp",), step=0.5, temp_vdds=(vdd,),
                                 temps=bandgap.TEMPS_CI)     # the grid bg_sch ran on
    half = bandgap.figures(conds, bandgap_nominal())
    rows = _compare(figs, half)
    full_c = next(c for c in conds_full if (c.corner, c.temp) == (corner, temp))
    dv = np.max(np.abs(conds[0].temp_curves[vdd][1] - full_c.temp_curves[vdd][1]))
    print(f"TC sweep {corner} {vdd} V: largest VREF change over the grid's temperatures {dv * 1e6:.2f} uV")
    assert dv <= 2e-3
    assert any(r[0] == "tc_ppm" for r in rows)
    _report(rows)


def test_halved_step_mc_samples(bg_sch):
    """MC samples at the yield condition (2.5 V, -40 C): VREF of each seed within 2 mV
    and the same pass/fail at half the step."""
    _, extra, _ = bg_sch
    full = np.array([r for r in extra["yield"] if r[0] <= 4])
    half = bandgap.monte_carlo(range(1, 5), vdd=2.5, temp=-40, tag="aud_half_mc", progress=False, step=0.5)
    d = np.abs(half[:, 1] - full[:, 1])
    print("MC seeds 1-4, 2.5 V -40 C: VREF moved " + ", ".join(f"{x * 1e6:.2f} uV" for x in d))
    assert np.all(d <= 2e-3)
    nom = bandgap_nominal()
    assert list(bandgap.sample_passes(half, nom)) == list(bandgap.sample_passes(full, nom))


def test_halved_step_dose_point():
    """The dose bench's figure is a VREF shift: a +20 mV threshold shift of the
    amplifier load XMN1A (a signal-path device, the per-device step of the sweeps) at
    tt 27 C moves VREF by the same amount (2 %) at half the step."""
    dut = dose.make_dut("bandgap", "sch")
    dv = next(d.dv for d in dut.devices if d.name == "XMN1A")
    pts = [{}, {dv: dose.DEV_STEP}]
    runs = _parallel(lambda k: dose.run_points(pts, duts=[dut], tag=f"aud_dose_{k[0]}", t_max=k[1]),
                     [("full", dose.T_MAX), ("half", dose.T_MAX / 2)])
    shift = {k: (p[1].values["vref"] - p[0].values["vref"], p[0].values["vref"]) for k, p in zip(("full", "half"), runs)}
    print(f"dose dVREF(XMN1A +20 mV): TMAX {shift['full'][0] * 1e6:.2f} uV, TMAX/2 {shift['half'][0] * 1e6:.2f} uV; "
          f"VREF {shift['full'][1]:.6f} / {shift['half'][1]:.6f} V")
    assert abs(shift["half"][1] - shift["full"][1]) <= 2e-3
    assert abs(shift["half"][0] - shift["full"][0]) <= max(0.02 * abs(shift["full"][0]), 2e-6)


def test_halved_step_hand_block():
    """hand_block.spice: the settled operating point the hand analysis reads."""
    from impar.hand import T_MAX_BLOCK

    jobs = [(fill("hand_block.spice", corner="tt", dut=dut_file("bandgap"), vdd=3.3, temp=27, probes="",
                  tmax=f"{tm:g}"), f"aud_hand_{k}") for k, tm in (("full", T_MAX_BLOCK), ("half", T_MAX_BLOCK / 2))]
    res = run_many(jobs, BUILD / "sim" / "audit", label="audit", progress=False)
    out = {k: (r.one("vref"), r.one("idd")) for k, r in zip(("full", "half"), res)}
    print(f"hand_block VREF {out['full'][0]:.6f} / {out['half'][0]:.6f} V, "
          f"IDD {out['full'][1] * 1e6:.4f} / {out['half'][1] * 1e6:.4f} uA")
    assert abs(out["half"][0] - out["full"][0]) <= 2e-3
    assert abs(out["half"][1] - out["full"][1]) <= 0.02 * abs(out["full"][1])


def bandgap_nominal():
    from impar.flow import vref_nominal

    return vref_nominal()
