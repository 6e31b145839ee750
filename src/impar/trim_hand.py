"""Trim analysis of the bandgap's VREF (issue 14, stage 1), as code.

Where a 3-bit trim should act, its step (LSB) and range, what it does to the TC, and
what its switches may cost.  Hand analysis first (sympy / closed forms), then the
runner on bench copies of the netlist (ideal trim elements in benches only, never in
the block):

- the untrimmed Monte Carlo spread (the project's fixed seeds, mc_mm, 3.3 V) at
  -40/27/125 C, split per sample into a constant part and a PTAT part;
- three ways to move VREF by a code, applied to the same samples:
    ratio   a resistor in series with R2 (the PTAT gain R2/R1 changes): dV(T) = n LSB T/T0,
    offset  a voltage in series with the amplifier input (a constant shift),
    divider VREF scaled by a constant (an ideal output divider): dV(T) = g V(T);
- planted errors on the typical circuit (an amplifier offset, an R2/R1 ratio error),
  trimmed both ways, against the hand's residuals;
- one thick-oxide switch (nfet_g5v0d10v5): Ron, its tempco and supply dependence, and
  its off leakage at 125 C, against the accuracy and TC rows.

`analyse()` returns every number; `main()` writes build/trim_hand.json and
docs/trim-analysis.md (relative paths only).
"""
from __future__ import annotations

import argparse
import json
import math
import sys

import numpy as np
import sympy as sp
from scipy import stats

from .flow import MC_SEEDS_START, vref_nominal
from .hand import T0, res_factor, resistor_values, vt
from .netlist import NetlistError, device_params, count_instances, dut_file, join_continuations
from .ngspice import BUILD, ROOT, NgspiceError, fill, nproc, run, run_many

TEMPS = (-40.0, 27.0, 125.0)             # the issue's three temperatures
VDD_TRIM = 3.3                           # the trim is measured at 27 C, 3.3 V
CODES = tuple(range(-4, 4))              # two's complement of TRIM[2:0]; 000 -> 0 (untrimmed centre)
COVER_SIGMAS = 3.0                       # +-3 sigma: 99.73 % of a normal population reachable
SIGMA_CONF = 0.95                        # the MC sigma is used at its 95 % upper confidence bound
SIGMA_POST_MAX_PCT = 0.15                # issue 14, item 4
WINDOW_PCT = 0.5                         # post-trim yield window, +-0.5 %
TC_LIMIT = 50.0                          # spec/bandgap.csv tc_ppm
TMAX = 0.1e-6                            # as the temperature bench (docs/bench-audit-bandgap.md; 0.1 us since v3)
SETTLE_V = 1e-3                          # VREF moved less than this from TEARLY to TREAD: settled
T_READ, T_EARLY = 70e-6, 60e-6           # v3 starts in up to 29 us (ext: slower); read at 70 us, settled from 60 us
PLANT_SIGMAS = 2.0                       # planted errors of 2 sigma of VREF
R2_SHUNT_UNITS = 4                       # R2 units an ideal negative trim is placed across
DOC = ROOT / "docs" / "trim-analysis.md"

# Switch budget (what the switches may cost of the rows they touch).  The TC row has
# 7.6 ppm/C of margin at its worst corner (42.4 of 50): the switches get 1 ppm/C of it.
# The +-0.5 % post-trim window holds half an LSB of residual (about 0.25 %): the
# switches get 0.02 % for their supply dependence (trim at 3.3 V, use at 2.5..5.5 V),
# 0.1 LSB for the step error they add between neighbouring codes, and 0.01 % for the
# leakage of the off switches at 125 C.
BUDGET = {"tc_ppm": 1.0, "supply_pct": 0.02, "dnl_lsb": 0.1, "leak_pct": 0.01}
SIZING_MARGIN = 0.9                      # the switch is sized for 90 % of each budget
SWITCH_L = 0.5                           # minimum L of g5v0d10v5: the lowest Ron per area
SWITCH_W_PROBE = 10.0                    # W simulated; Ron scales as 1/W
SWITCH_NF_W = 5.0                        # finger width of the chosen switch
MAX_CLOSED = 3                           # switches closed at once (code -4: all three)


# ------------------------------------------------------------------ bench copies
def bench_netlist(variant: str = "sch") -> "Path":
    """A bench copy of the bandgap netlist (variant sch or rtc) with two ideal trim
    elements, both zero by default (parameters rtr, vos of the deck):

    - R2 changed by rtr ohms: rtr > 0 by Htrim in series with R2 at Q3's emitter
      (e3 -> e3q, a current-controlled voltage source rtr * I(R2)); rtr < 0 by Rtrp, an
      ideal resistor across R2's top R2_SHUNT_UNITS units (nominal value rsh), sized so
      that the pair is rsh + rtr.  (A negative series element made some Monte Carlo
      samples fail to start in the transient: an artefact of the bench, not the block.)
    - Vos in series with the amplifier's negative input (the node m, PTAT side).
    """
    text = dut_file("bandgap", variant).read_text()
    r2u = device_params("bandgap", "XR2[0]")
    n_r2 = count_instances("bandgap", "XR2[")
    rsh = R2_SHUNT_UNITS * next(iter(resistor_values(r2u["model"].replace("sky130_fd_pr__", ""),
                                                     [r2u["l"]]).values()))
    top = f"r2[{n_r2 - 1 - R2_SHUNT_UNITS}]"
    # the ideal trim elements carry the unit's own tempco (R(T)/R(27 C) of the kit model, as
    # tc1/tc2 about 27 C), as drawn trim units of the same resistor would: a step of R2/R1 is
    # then a step of a ratio of like resistors (PTAT), not of R2 against an R without tempco
    rf = res_factor(r2u["model"].replace("sky130_fd_pr__", ""), r2u["l"], [-40.0, 27.0, 125.0])
    tc2 = float(((rf[2] - 1) / 98.0 - (rf[0] - 1) / -67.0) / (98.0 - -67.0))
    tc1 = float((rf[2] - 1) / 98.0 - tc2 * 98.0)
    out, cur, done = [], None, set()
    for line in join_continuations(text):
        w = line.split()
        if w and w[0].lower() == ".subckt":
            cur = w[1].lower()
        elif w and w[0].lower() == ".ends":
            if cur == "bandgap_core":
                out += ["* ideal ratio trim (bench only): R2 + rtr (impar.trim_hand.bench_netlist)",
                        "Vtrs e3 e3s 0",
                        f"Btrim e3s e3q V=i(Vtrs)*max(rtr,0)*(1+({tc1:.6g})*(temper-27)+({tc2:.6g})*(temper-27)^2)",
                        f"Rtrp VREF {top} r={{rtr < 0 ? {rsh:.6g} * ({rsh:.6g} + rtr) / (-rtr) : 1e15}} "
                        f"tc1={tc1:.6g} tc2={tc2:.6g}"]
                done.add("h")
            elif cur == "bandgap":
                out += ["* ideal amplifier offset (bench only)", "Vos mos m dc {vos}"]
                done.add("v")
            cur = None
        elif cur == "bandgap_core" and w and w[0].upper() == "XQ3":
            if w[3] != "e3":
                raise NetlistError(f"bench copy: Q3's emitter is {w[3]}, not e3")
            w[3] = "e3q"
            line = " ".join(w)
            done.add("q")
        elif cur == "bandgap" and w and w[-1] == "bandgap_ea":
            if w[7] != "m":
                raise NetlistError(f"bench copy: the amplifier's negative input is {w[7]}, not m")
            w[7] = "mos"
            line = " ".join(w)
            done.add("e")
        out.append(line)
    if done != {"h", "v", "q", "e"}:
        raise NetlistError(f"bench copy of the {variant} netlist: trim elements not placed ({sorted(done)})")
    dst = BUILD / "dut" / f"bandgap_{variant}_trimbench.spice"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(out) + "\n")
    return dst


def _vec(vals) -> str:
    # ngspice's compose reads "0 -1" as the expression 0 - 1: one value per bracket.  A
    # trailing 0 keeps a one-value list a vector (compose of one value is a scalar, which
    # cannot be indexed); the decks loop to length - 1.
    return " ".join(f"({v:.6g})" for v in vals) + " (0)"


def bits(code: int) -> tuple[int, int, int]:
    """TRIM[2], TRIM[1], TRIM[0] of a signed code -4..+3 (two's complement)."""
    if code not in CODES:
        raise ValueError(f"trim code {code} outside {min(CODES)}..{max(CODES)}")
    u = code & 7
    return (u >> 2) & 1, (u >> 1) & 1, u & 1


def samples(seeds, rtr=None, vos=None, variant: str = "sch", corner: str = "mc_mm",
            vdd: float = VDD_TRIM, temps=TEMPS, tag: str = "trim", step: float = 1.0,
            codes=None, dut=None) -> np.ndarray:
    """VREF[sample, temperature] of the bench copy: sample k draws seed seeds[k] (the
    same draw as bandgap_mc.spice) with its own rtr[k] (ohm) and vos[k] (V) and its trim
    code codes[k] on TRIM[2:0] (default 0, the untrimmed centre).  `step`
    scales the largest time step (0.5: the halving check).  `dut` (a Path): that netlist
    as it is (no ideal elements: rtr and vos must stay 0), e.g. the extracted layout."""
    seeds = [int(s) for s in seeds]
    n = len(seeds)
    rtr = np.zeros(n) if rtr is None else np.asarray(rtr, float)
    vos = np.zeros(n) if vos is None else np.asarray(vos, float)
    b = np.array([bits(int(c)) for c in (np.zeros(n, int) if codes is None else codes)])
    if dut is None:
        dut = bench_netlist(variant)
    elif np.any(rtr) or np.any(vos):
        raise NetlistError(f"{dut}: ideal trim elements need the bench copy (no dut given)")
    chunks = max(1, min(n, nproc()))
    size = math.ceil(n / chunks)
    jobs, idx = [], []
    for c in range(0, n, size):
        sl = slice(c, c + size)
        name = f"{tag}_{variant}_{corner}_{c}".replace(".", "p")
        jobs.append((fill("trim_mc.spice", corner=corner, dut=dut, vdd=vdd, seeds=_vec(seeds[sl]),
                          rtrs=_vec(rtr[sl]), voss=_vec(vos[sl]), b2s=_vec(b[sl, 0]), b1s=_vec(b[sl, 1]),
                          b0s=_vec(b[sl, 2]), temps=" ".join(f"{t:g}" for t in temps),
                          tmax=f"{TMAX * step:g}", tstop=f"{T_READ + 1e-6:g}", tread=f"{T_READ:g}", tearly=f"{T_EARLY:g}"),
                     name))
        idx.append(range(c, min(n, c + size)))
    res = run_many(jobs, BUILD / "sim" / "trim", label=f"trim {tag}", progress=False)
    out = np.full((n, len(temps)), np.nan)
    for r, rows in zip(res, idx):
        recs = [x for x in r.records if "seed" in x]
        if len(recs) != len(rows) * len(temps):
            raise NgspiceError(f"{r.deck.name}: {len(recs)} of {len(rows) * len(temps)} points reported")
        for j, x in enumerate(recs):
            k = rows[j // len(temps)]
            if int(x["seed"]) != seeds[k] or abs(x["temp"] - temps[j % len(temps)]) > 1e-9:
                raise NgspiceError(f"{r.deck.name}: record {j} is not seed {seeds[k]} at {temps[j % len(temps)]} C")
            if abs(x["vref"] - x["vref_early"]) > SETTLE_V:
                raise NgspiceError(f"{r.deck.name}: seed {seeds[k]} at {x['temp']:g} C not settled "
                                   f"({abs(x['vref'] - x['vref_early']) * 1e3:.2f} mV from {T_EARLY * 1e6:g} to {T_READ * 1e6:g} us)")
            out[k, j % len(temps)] = x["vref"]
    return out


def box_tc(v: np.ndarray, temps=TEMPS) -> np.ndarray:
    """Box-method TC (ppm/C) of each row of v over `temps` (27 C is the reference)."""
    v = np.atleast_2d(v)
    i27 = list(temps).index(27.0)
    return (v.max(1) - v.min(1)) / v[:, i27] / (max(temps) - min(temps)) * 1e6


# ------------------------------------------------------------------ hand analysis
def hand_symbolic() -> dict:
    """The three trims as closed forms (sympy).  VREF = VBE3 + (R2/R1) dVBE with
    dVBE = (kT/q) ln N; an error e(T) = a + p T/T0 (constant part a, PTAT part p).

    ratio:   R2 -> R2 + dR:   dV(T) = (dR/R1) dVBE(T) = c T/T0    (c: the shift at T0)
    offset:  a constant c:    dV(T) = c
    divider: VREF -> g VREF:  dV(T) = (g - 1) V(T)  ~ c (V near its zero-slope point)

    A trim that brings e(T0) = a + p to zero leaves the residual r(T) below."""
    T, T0s, a, p = sp.symbols("T T0 a p", real=True)
    e = a + p * T / T0s
    c = -(a + p)                                   # every trim removes e(T0)
    r_ratio = sp.simplify(e + c * T / T0s)
    r_offset = sp.simplify(e + c)
    return {"error": e, "ratio": r_ratio, "offset": r_offset, "symbols": (T, T0s, a, p),
            "slope_change_ratio": sp.simplify(sp.diff(c * T / T0s, T))}


def ptat_share_of_hand_budget(terms_mv: dict) -> dict:
    """Share of the hand offset budget's variance that is PTAT-like.  Constant (a
    threshold mismatch seen as a voltage): the amplifier pair and load, and the mirror
    M1/M2 (its current error times Vt: dVth gm/I Vt, about dVth/n in weak inversion).
    PTAT (a ratio times dVBE): mirror M3, the PNP pair, R2/R1."""
    const = ("amplifier pair", "amplifier load", "mirror M1/M2")
    var_c = sum(v ** 2 for k, v in terms_mv.items() if k in const)
    var_p = sum(v ** 2 for k, v in terms_mv.items() if k not in const)
    return {"const_mv": math.sqrt(var_c), "ptat_mv": math.sqrt(var_p), "ptat_share": var_p / (var_c + var_p)}


def regression_share(e: np.ndarray, temps=TEMPS) -> dict:
    """Error model e(T) = a + p T/T0 fitted across the samples: the slope of e(T)
    against e(27) is 1 + s (T/T0 - 1) for a PTAT share s of the variance (uncorrelated
    parts).  s from the cold and the hot end separately: agreement says the model holds."""
    i27 = list(temps).index(27.0)
    out = {}
    for j, t in enumerate(temps):
        if j == i27:
            continue
        b = float(np.polyfit(e[:, i27], e[:, j], 1)[0])
        x = (t + 273.15) / T0
        out[f"{t:g}"] = {"slope": b, "ptat_slope": x, "ptat_share": (b - 1) / (x - 1)}
    return out


def choose_step(sigma_pct: float, n: int, mean_err_pct: float) -> dict:
    """LSB and range for CODES (-4..+3 LSB, 000 the untrimmed centre).

    Reach: a sample e away from the target is trimmed into +-LSB/2 when
    -(|lowest code| + 1/2) LSB <= -e <= (highest code + 1/2) LSB.  The population's
    +-3 sigma must be reachable; sigma at its 95 % upper confidence bound from n
    samples (chi-square), the mean error counted on its side.  Resolution: a residual
    uniform over one LSB has sigma LSB/sqrt(12) <= SIGMA_POST_MAX, and LSB/2 must fit in
    the +-0.5 % window."""
    chi = stats.chi2.ppf(1 - SIGMA_CONF, n - 1)
    s_up = sigma_pct * math.sqrt((n - 1) / chi)
    up, down = max(CODES) + 0.5, -min(CODES) + 0.5
    # samples above the target need negative codes: mean_err > 0 loads the down side
    lsb_min = max((COVER_SIGMAS * s_up + mean_err_pct) / down, (COVER_SIGMAS * s_up - mean_err_pct) / up)
    lsb_max = min(SIGMA_POST_MAX_PCT * math.sqrt(12), 2 * WINDOW_PCT)
    # the same reach at the point estimate of sigma (the least step any estimate allows)
    lsb_min_point = max((COVER_SIGMAS * sigma_pct + mean_err_pct) / down,
                        (COVER_SIGMAS * sigma_pct - mean_err_pct) / up)
    return {"sigma_pct": sigma_pct, "sigma_up_pct": s_up, "n": n, "mean_err_pct": mean_err_pct,
            "lsb_min_point_pct": lsb_min_point,
            "lsb_min_pct": lsb_min, "lsb_max_pct": lsb_max, "feasible": lsb_min <= lsb_max,
            "lsb_pct": lsb_min,  # the smallest step that reaches: the best residual
            "range_pct": (min(CODES) * lsb_min, max(CODES) * lsb_min)}


def pick_codes(v27: np.ndarray, target: float, lsb_v: float) -> np.ndarray:
    """The code a trim at 27 C picks: the nearest step towards the target, clipped."""
    return np.clip(np.round((target - v27) / lsb_v), min(CODES), max(CODES)).astype(int)


# ------------------------------------------------------------------ switch
def _switch_runs(w: float, nf: int, i_ua: dict, r_seg_max: float, vbe3: dict, tag: str) -> dict:
    """Operating points of trim_switch.spice at tt/ss/ff: (corner, T, VDD) -> record."""
    jobs = []
    for corner in ("tt", "ss", "ff"):
        jobs.append((fill("trim_switch.spice", corner=corner, w=w, l=SWITCH_L, nf=nf,
                          temps=_vec(TEMPS), vss=_vec(vbe3[f"{t:g}"] for t in TEMPS),
                          istrs=_vec(i_ua[f"{t:g}"] * 1e-6 for t in TEMPS),
                          voffs=_vec(r_seg_max * i_ua[f"{t:g}"] * 1e-6 for t in TEMPS), vdds="2.5 3.3 5.5"),
                     f"trim_sw_{tag}_{corner}"))
    res = run_many(jobs, BUILD / "sim" / "trim", label="trim switch", progress=False)
    rows = {}
    for (_, name), r in zip(jobs, res):
        corner = name.rsplit("_", 1)[1]
        recs = [x for x in r.records if "ron" in x]
        if len(recs) != 3 * len(TEMPS):
            raise NgspiceError(f"{r.deck.name}: {len(recs)} of {3 * len(TEMPS)} operating points reported")
        for x in recs:
            rows[(corner, float(x["temp"]), float(x["vdd"]))] = x
    return rows


def switch_costs(rows: dict, i_ua: dict, lsb_v: float, r_seg_max: float) -> dict:
    """What MAX_CLOSED switches of these operating points cost the rows (see BUDGET)."""
    vref = vref_nominal()
    ir = {k: v["ron"] * i_ua[f"{k[1]:g}"] * 1e-6 for k, v in rows.items()}   # I * Ron, V
    corners, vdds = ("tt", "ss", "ff"), (2.5, 3.3, 5.5)
    # TC: the swing over temperature of I*Ron at one corner and supply, box over 165 K
    tc = max(max(ir[(c, t, v)] for t in TEMPS) - min(ir[(c, t, v)] for t in TEMPS)
             for c in corners for v in vdds) * MAX_CLOSED / vref / (TEMPS[-1] - TEMPS[0]) * 1e6
    # supply: trimmed at 3.3 V, used at 2.5..5.5 V
    sup = max(abs(ir[(c, t, v)] - ir[(c, t, 3.3)]) for c in corners for t in TEMPS for v in (2.5, 5.5)) \
        * MAX_CLOSED / vref * 100
    dnl = max(ir.values()) / lsb_v                 # neighbouring codes differ by one closed switch
    # leakage at 125 C, worst corner and supply: the off switch's channel across the largest
    # segment and its drain junction to the body both take current from the string below
    # the switch: VREF loses r_seg_max times it (and Vt ln of Q3's share, included)
    hot = [v for k, v in rows.items() if k[1] == 125.0]
    ich = max(abs(v["ich"]) for v in hot)
    ibody = max(abs(v["ibody"]) for v in hot)
    leak_v = r_seg_max * (ich + ibody) + float(vt(398.15)) * (ich + ibody) / (i_ua["125"] * 1e-6)
    return {"tc_ppm": tc, "supply_pct": sup, "dnl_lsb": dnl, "leak_pct": leak_v / vref * 100,
            "leak_ich_a": ich, "leak_ibody_a": ibody,
            "ron_max_ohm": max(v["ron"] for v in rows.values()), "ron_tt27_3v3_ohm": rows[("tt", 27.0, 3.3)]["ron"],
            "ron_ohm": {f"{c} {t:g}C {v:g}V": x["ron"] for (c, t, v), x in rows.items()}}


def switch_budget(i_ua: dict, lsb_v: float, r_seg_max: float, vbe3: dict) -> dict:
    """One nfet_g5v0d10v5 (L 0.5) switch, gate at VDD, source at VBE3 of the temperature,
    carrying the string current; off leakage at 125 C.  Simulated at W = SWITCH_W_PROBE;
    Ron scales as 1/W, so the W that meets BUDGET follows; then simulated again at that
    W (fingers of SWITCH_NF_W) and its costs measured."""
    probe = switch_costs(_switch_runs(SWITCH_W_PROBE, 1, i_ua, r_seg_max, vbe3, "probe"), i_ua, lsb_v, r_seg_max)
    # sized for SIZING_MARGIN of the budget: Ron is not exactly 1/W (the 11-finger switch that
    # 1/W scaling gave measured 1.02 ppm/C against 1.0 on bandgap v2)
    w_needed = {k: SWITCH_W_PROBE * probe[c] / (SIZING_MARGIN * BUDGET[c])
                for k, c in (("tc", "tc_ppm"), ("supply", "supply_pct"), ("dnl", "dnl_lsb"))}
    nf = max(1, math.ceil(max(w_needed.values()) / SWITCH_NF_W))
    chosen = switch_costs(_switch_runs(nf * SWITCH_NF_W, nf, i_ua, r_seg_max, vbe3, "chosen"), i_ua, lsb_v,
                          r_seg_max)
    return {"probe_w": SWITCH_W_PROBE, "l": SWITCH_L, "probe": probe, "w_needed_um": w_needed,
            "w_um": nf * SWITCH_NF_W, "nf": nf, "finger_w_um": SWITCH_NF_W, "chosen": chosen,
            "budget": BUDGET, "r_seg_max_kohm": r_seg_max / 1e3}


# ------------------------------------------------------------------ analysis
def analyse(seeds: int = 40, models=("sch",), progress: bool = True, hand_budget: bool = True,
            offset_mc: bool = True, lsb_from_schematic: bool = False) -> dict:
    """Every figure of the trim analysis; `seeds` fixed MC seeds from MC_SEEDS_START.
    lsb_from_schematic: trim the samples with the step the schematic draws (one trim unit
    of bandgap_trim) instead of the step chosen from these samples (a short run's sigma
    bound is too wide to choose from)."""
    def say(msg):
        if progress:
            print(f"[trim-hand] {msg}", file=sys.stderr, flush=True)

    target = vref_nominal()
    seed_list = list(range(MC_SEEDS_START, MC_SEEDS_START + seeds))
    i27 = TEMPS.index(27.0)
    out: dict = {"target_v": target, "seeds": [seed_list[0], seed_list[-1]], "temps": TEMPS, "codes": CODES}

    # 1. step of the ratio trim on the typical circuit: dV/dR against the hand's I
    say("ratio step on the typical circuit")
    dr = 5e3
    typ = samples([1, 1, 1], rtr=[-dr, 0, dr], corner="tt", tag="typ")
    step = (typ[2] - typ[0]) / (2 * dr)            # V/ohm at each temperature
    q1 = device_params("bandgap", "XQ1")
    r1u = device_params("bandgap", "XR1[0]")
    r2u = device_params("bandgap", "XR2[0]")
    n_r1, n_r2 = count_instances("bandgap", "XR1["), count_instances("bandgap", "XR2[")
    rmodel = r1u["model"].replace("sky130_fd_pr__", "")
    rv = resistor_values(rmodel, [r1u["l"], r2u["l"]])
    r1, r2 = n_r1 * rv[r1u["l"]], n_r2 * rv[r2u["l"]]
    # once the trim is drawn (bandgap_trim), R2 at code 000 is R2's units plus 4 trim units
    n_rt = count_instances("bandgap", "XRT") - count_instances("bandgap", "XRTD")
    lt_sch = device_params("bandgap", "XRT0")["l"] if n_rt else None
    r_lt_sch = next(iter(resistor_values(rmodel, [lt_sch]).values())) if n_rt else None
    if n_rt:
        r2 += 4 * r_lt_sch
    n_pnp = int(round(device_params("bandgap", "XQ2")["m"] / q1["m"]))
    tk = np.array(TEMPS) + 273.15
    # hand: I = dVBE / R1 = (kT/q) ln N / R1 (kit dVBE is 1.2 % above it, hand.py)
    i_hand = vt(tk) * math.log(n_pnp) / r1
    out["step"] = {"dv_dr_sim_uv_per_kohm": (step * 1e9).tolist(), "i_hand_ua": (i_hand * 1e6).tolist(),
                   "r1_kohm": r1 / 1e3, "r2_kohm": r2 / 1e3, "typ_vref": typ[1].tolist(),
                   "ptat_check": (step / step[i27]).tolist(), "ptat_ideal": (tk / T0).tolist()}

    # 2. the untrimmed spread
    res = {}
    for model in models:
        say(f"untrimmed Monte Carlo, {model}, {seeds} seeds at {', '.join(f'{t:g}' for t in TEMPS)} C")
        res[model] = {"untrimmed": samples(seed_list, variant=model, tag=f"mc0_{model}")}
    v0 = res["sch"]["untrimmed"]
    v27 = v0[:, i27]
    mean, sd = float(v27.mean()), float(v27.std(ddof=1))
    out["spread"] = {"mean_v": mean, "sigma_v": sd, "sigma_pct": sd / mean * 100,
                     "min_v": float(v27.min()), "max_v": float(v27.max()),
                     "tc_untrimmed": box_tc(v0).tolist()}
    ch = choose_step(sd / mean * 100, seeds, (mean - target) / target * 100)
    out["choice"] = ch
    lsb_v = ch["lsb_pct"] / 100 * target
    rt = lsb_v / step[i27]                          # ohm per LSB, from the simulated dV/dR
    if lsb_from_schematic:
        if not n_rt:
            raise NetlistError("lsb_from_schematic: the schematic has no trim (bandgap_trim)")
        rt = r_lt_sch
        lsb_v = rt * step[i27]
        out["choice"]["lsb_used"] = "schematic"
    out["choice"]["lsb_used_pct"] = lsb_v / target * 100
    out["choice"]["drawn_lsb_pct"] = r_lt_sch * step[i27] / target * 100 if n_rt else None
    out["choice"]["lsb_mv"] = lsb_v * 1e3
    out["choice"]["r_lsb_kohm"] = rt / 1e3
    # resistor units: LSB units of res_xhigh_po_2p85, the binary segments 1, 2, 4 units;
    # 4 units in the string at code 0, R2's 40 units shortened to keep R2 + 4 units
    w = float(rmodel.split("_")[-1].replace("p", "."))
    l_probe = [4.0, 8.0, 16.0, 18.0, r2u["l"]]
    rl = resistor_values(rmodel, l_probe)
    slope = (rl[16.0] - rl[4.0]) / 12.0
    head = rl[16.0] - slope * 16.0
    l_t = (rt - head) / slope
    r2_main_unit = (r2 - 4 * rt) / n_r2
    l_main = (r2_main_unit - head) / slope
    out["choice"]["resistor"] = {"model": rmodel, "width_um": w, "ohm_per_um": slope, "heads_ohm": head,
                                 "trim_unit_l_um": l_t, "r2_unit_l_um_now": r2u["l"],
                                 "r2_unit_l_um_with_trim": l_main, "r2_units": n_r2,
                                 "check_r2_now_kohm": r2 / 1e3,
                                 "schematic_trim_unit_l_um": lt_sch,
                                 "schematic_r2_unit_l_um": r2u["l"] if n_rt else None}

    # 3. what kind of error: constant or PTAT
    e = v0 - v0.mean(0)
    out["error_type"] = {"regression": regression_share(e)}
    out["error_type"]["hand"], out["error_type"]["hand_source"] = _hand_share(hand_budget, say)

    # 4. trim every sample three ways at the code the trim picks
    codes = pick_codes(v27, target, lsb_v)
    out["codes"] = codes.tolist()
    out["reach"] = {"clipped": int(np.sum(np.abs(target - v27) > np.where(target > v27, max(CODES) + 0.5,
                                                                           -min(CODES) + 0.5) * lsb_v))}
    for model in models:
        say(f"trimmed Monte Carlo, {model}: ratio (R2) and offset trims")
        base = res[model]["untrimmed"]
        # a sample at code 0 is the untrimmed one (same seed, zero trim): only the others run
        moved = np.flatnonzero(codes)
        sl = [seed_list[i] for i in moved]
        res[model]["ratio"] = base.copy()
        res[model]["ratio"][moved] = samples(sl, rtr=codes[moved] * rt, variant=model, tag=f"mcr_{model}")
        # offset trim: the input offset that moves VREF by the same amount at 27 C, measured
        # on the typical circuit (dV/dVos)
        if offset_mc:
            res[model]["offset"] = base.copy()
            res[model]["offset"][moved] = samples(sl, vos=codes[moved] * lsb_v / _dv_dvos(model), variant=model,
                                                  tag=f"mco_{model}")
        g = 1 + codes * lsb_v / base[:, i27]
        res[model]["divider"] = base * g[:, None]
        # hand prediction of each trimmed sample: superposition of the trim's own shape
        pred = {"ratio": base + (codes * lsb_v)[:, None] * (tk / T0)[None, :],
                "offset": base + (codes * lsb_v)[:, None]}
        m = {}
        for kind in [k for k in ("ratio", "offset", "divider") if k in res[model]]:
            v = res[model][kind]
            r = v[:, i27]
            tc = box_tc(v)
            m[kind] = {"sigma_pct": float(r.std(ddof=1) / r.mean() * 100), "mean_v": float(r.mean()),
                       "in_window_pct": float(np.mean(np.abs(r - target) <= WINDOW_PCT / 100 * target) * 100),
                       "max_err_pct": float(np.max(np.abs(r - target)) / target * 100),
                       "tc_max": float(tc.max()), "tc_median": float(np.median(tc)),
                       "tc_over_limit": int(np.sum(tc > TC_LIMIT)), "tc": tc.tolist()}
            if kind in pred:
                m[kind]["tc_pred_max_diff"] = float(np.max(np.abs(box_tc(pred[kind]) - tc)))
                m[kind]["v_pred_max_diff_mv"] = float(np.max(np.abs(pred[kind] - v)) * 1e3)
        tc0 = box_tc(base)
        m["untrimmed"] = {"sigma_pct": float(base[:, i27].std(ddof=1) / base[:, i27].mean() * 100),
                          "tc_max": float(tc0.max()), "tc_median": float(np.median(tc0)),
                          "tc_over_limit": int(np.sum(tc0 > TC_LIMIT)), "tc": tc0.tolist()}
        # TC change per LSB of code (ratio trim), a least-squares slope over the samples
        dtc = np.array(m["ratio"]["tc"]) - tc0
        nz = codes != 0
        m["ratio"]["dtc_per_lsb"] = float(np.sum(dtc[nz] * codes[nz]) / np.sum(codes[nz] ** 2)) if nz.any() else 0.0
        # the end-point slope of VREF(T) per LSB of code (the hand says LSB/T0 exactly for a PTAT
        # step); the box TC sees it only in part when the untrimmed curve is centred (bandgap v2)
        span = tk[-1] - tk[0]
        dsl = ((res[model]["ratio"][:, -1] - res[model]["ratio"][:, 0]) - (base[:, -1] - base[:, 0])) / span
        m["ratio"]["dslope_per_lsb_uv_per_k"] = (float(np.sum(dsl[nz] * codes[nz]) / np.sum(codes[nz] ** 2) * 1e6)
                                                 if nz.any() else 0.0)
        out[f"trimmed_{model}"] = m
        out[f"vref_{model}"] = {k: v.tolist() for k, v in res[model].items()}

    # 5. planted errors on the typical circuit: a constant and a PTAT one, each of
    # PLANT_SIGMAS sigma at 27 C, trimmed by ratio and by offset
    say("planted errors on the typical circuit")
    err = PLANT_SIGMAS * sd
    dvos = _dv_dvos("sch")
    planted = {"offset": {"vos": err / dvos, "rtr": 0.0}, "ratio": {"vos": 0.0, "rtr": err / step[i27]}}
    rows = []
    for name, p in planted.items():
        for trim in ("untrimmed", "ratio", "offset"):
            rtr, vos = p["rtr"], p["vos"]
            if trim == "ratio":
                rtr -= err / step[i27]
            elif trim == "offset":
                vos -= err / dvos
            rows.append((name, trim, rtr, vos))
    v = samples([1] * (len(rows) + 1), rtr=[0] + [r[2] for r in rows], vos=[0] + [r[3] for r in rows],
                corner="tt", tag="plant")
    nominal = v[0]
    sym = hand_symbolic()
    T, T0s, a, p = sym["symbols"]
    pl = {"error_mv": err * 1e3, "nominal_v": nominal.tolist()}
    for (name, trim, rtr, vos), vv in zip(rows, v[1:]):
        resid = (vv - nominal) * 1e3
        if trim == "untrimmed":
            hand_r = [err * 1e3 * (1 if name == "offset" else tt / T0) for tt in tk]
        else:
            expr = sym[trim].subs({a: err if name == "offset" else 0, p: 0 if name == "offset" else err, T0s: T0})
            hand_r = [float(expr.subs(T, tt)) * 1e3 for tt in tk]
        pl[f"{name} error, {trim}"] = {"sim_mv": resid.tolist(), "hand_mv": hand_r,
                                           "tc": float(box_tc(vv)[0]), "tc_nominal": float(box_tc(nominal)[0])}
    out["planted"] = pl

    # 6. the switch: Ron, tempco, supply, leakage against the budget
    say("switch budget")
    vbe3 = _vbe3()
    i_ua = {f"{t:g}": float(step[j] * 1e6) for j, t in enumerate(TEMPS)}   # dV/dR = the R2 current
    sw = switch_budget(i_ua, lsb_v, 4 * rt, vbe3)
    out["switch"] = sw
    out["switch"]["vbe3_v"] = vbe3
    out["switch"]["string_ua"] = i_ua
    return out


def _hand_share(run_hand: bool, say):
    """PTAT share of the hand offset budget: from build/hand.json (make hand), else from
    impar.hand run now (about 80 s), unless run_hand is False (then None)."""
    try:
        h = json.loads((BUILD / "hand.json").read_text())
        return ptat_share_of_hand_budget(h["offset"]["terms_mv"]), "build/hand.json (make hand)"
    except (FileNotFoundError, KeyError, json.JSONDecodeError):
        if not run_hand:
            return None, "not run"
    from .hand import analyse as hand_analyse

    say("hand offset budget (impar.hand)")
    return ptat_share_of_hand_budget(hand_analyse(progress=False)["offset"]["terms_mv"]), "impar.hand, run now"


_DVDVOS: dict = {}


def _dv_dvos(model: str) -> float:
    """dVREF/dVos at 27 C on the typical circuit (V/V; negative: m is the PTAT side)."""
    if model not in _DVDVOS:
        v = samples([1, 1], vos=[-0.5e-3, 0.5e-3], variant=model, corner="tt", temps=(27.0,), tag=f"dvos_{model}")
        _DVDVOS[model] = float((v[1, 0] - v[0, 0]) / 1e-3)
    return _DVDVOS[model]


def _vbe3() -> dict:
    """VBE3 (the switch's source) at each temperature on the typical circuit: VREF minus
    the R2 drop is not needed; the PNP sweep at the design current gives it directly."""
    from .hand import pnp_sweep

    r1u = device_params("bandgap", "XR1[0]")
    n_r1 = count_instances("bandgap", "XR1[")
    r1 = n_r1 * next(iter(resistor_values(r1u["model"].replace("sky130_fd_pr__", ""), [r1u["l"]]).values()))
    i0 = float(vt(T0) * math.log(8) / r1)
    t, vbe1, _, _ = pnp_sweep(i0, 8, tag="trimq3")
    return {f"{x:g}": float(np.interp(x, t, vbe1)) for x in TEMPS}


# ------------------------------------------------------------------ report
def _f(x, d=2):
    return f"{x:.{d}f}"


def write_doc(h: dict, path=DOC) -> None:
    ch, sp_, et = h["choice"], h["spread"], h["error_type"]
    m = h["trimmed_sch"]
    st = h["step"]
    sw = h["switch"]
    reg = et["regression"]
    res = ch["resistor"]
    L = []
    add = L.append
    add("# Trim of the bandgap's VREF: analysis (issue 14, stage 1)")
    add("")
    add("Generated by `make trim-hand` (`python -m impar.trim_hand`) from `src/impar/trim_hand.py`; every")
    add("number below is computed or simulated there (benches `tests/cases/trim_mc.spice`,")
    add("`tests/cases/trim_switch.spice`, bench copies of the netlist with ideal trim elements).")
    add(f"Monte Carlo: mc_mm (process and mismatch), fixed seeds {h['seeds'][0]}-{h['seeds'][1]} "
        f"({h['seeds'][1] - h['seeds'][0] + 1} samples), VDD 3.3 V, read at -40/27/125 C. Target "
        f"{h['target_v']:.3f} V (spec/bandgap.csv vref_nom_v).")
    add("")
    add("## 1. The untrimmed spread and the step")
    add("")
    add(f"- VREF at 27 C: mean {sp_['mean_v'] * 1e3:.2f} mV ({ch['mean_err_pct']:+.2f} % from the target), "
        f"sigma {sp_['sigma_v'] * 1e3:.2f} mV = {ch['sigma_pct']:.3f} %, range {sp_['min_v'] * 1e3:.1f} to "
        f"{sp_['max_v'] * 1e3:.1f} mV.")
    add(f"- sigma at its {SIGMA_CONF * 100:.0f} % upper confidence bound (chi-square, n = {ch['n']}): "
        f"{ch['sigma_up_pct']:.3f} %.")
    add(f"- Codes: TRIM[2:0] read as two's complement, {min(CODES)} .. +{max(CODES)} LSB; 000 (all inputs low) "
        f"is 0, the untrimmed centre. A sample {COVER_SIGMAS:g} sigma away reaches the window when "
        f"{-min(CODES) + 0.5:g} LSB (down) and {max(CODES) + 0.5:g} LSB (up) cover it: LSB >= "
        f"**{ch['lsb_min_pct']:.3f} %** (the positive mean error loads the down side, which has the extra code).")
    add(f"- Resolution: a residual uniform over one LSB has sigma LSB/sqrt(12) <= {SIGMA_POST_MAX_PCT} %, and "
        f"LSB/2 must fit in +-{WINDOW_PCT} %: LSB <= **{ch['lsb_max_pct']:.3f} %**. "
        + ("Both hold." if ch["feasible"] else "**They conflict: no 3-bit step meets both.**"))
    add(f"- Chosen: the smallest step that reaches, **LSB = {ch['lsb_pct']:.3f} % = {ch['lsb_mv']:.2f} mV** at "
        f"27 C; range {ch['range_pct'][0]:+.2f} % .. {ch['range_pct'][1]:+.2f} % "
        f"({min(CODES) * ch['lsb_mv']:+.1f} .. {max(CODES) * ch['lsb_mv']:+.1f} mV). Samples out of reach: "
        f"{h['reach']['clipped']} of {ch['n']}.")
    if ch.get("drawn_lsb_pct"):
        d = ch["drawn_lsb_pct"]
        add(f"- Drawn (bandgap_trim, one unit of L {res.get('schematic_trim_unit_l_um') or 0:g} um): "
            f"**{d:.3f} %**. It reaches 3 sigma at the point estimate of sigma (needs >= "
            f"{ch['lsb_min_point_pct']:.3f} %) and keeps a uniform residual at {d / math.sqrt(12):.3f} %; "
            "at the 95 % bound of sigma it is "
            + ("enough." if d >= ch["lsb_min_pct"] else f"{(1 - d / ch['lsb_min_pct']) * 100:.1f} % short.")
            + " The window between reach and resolution is narrow for 3 bits, and the realised post-trim "
            "sigma of a finite sample sits a few per cent above step/sqrt(12): the drawn step gives up the "
            "95 % bound of the reach for margin on the post-trim sigma.")
    add(f"- In R2 (the ratio trim): dVREF/dR2 simulated {st['dv_dr_sim_uv_per_kohm'][1]:.1f} uV/kOhm at 27 C "
        f"against the hand's I = (kT/q) ln 8 / R1 = {st['i_hand_ua'][1]:.3f} uA; the step is PTAT as the hand "
        f"says: dV/dR at -40/125 C is {st['ptat_check'][0]:.3f} / {st['ptat_check'][2]:.3f} of 27 C "
        f"(T/T0: {st['ptat_ideal'][0]:.3f} / {st['ptat_ideal'][2]:.3f}). One LSB = **{ch['r_lsb_kohm']:.2f} kOhm**.")
    add(f"- As {res['model']} units ({res['ohm_per_um']:.1f} Ohm/um plus {res['heads_ohm']:.0f} Ohm of heads, "
        f"measured with the kit): LSB unit L = **{res['trim_unit_l_um']:.2f} um**; segments of 1, 2 and 4 units. "
        f"Code 0 keeps 4 units in the string, so R2's {res['r2_units']} units take L "
        f"**{res['r2_unit_l_um_with_trim']:.2f} um** (R2 + 4 units = the untrimmed R2, "
        f"{res['check_r2_now_kohm']:.1f} kOhm; the untrimmed design had 40 units of L 18.8 um)."
        + (f" The schematic (bandgap_trim) draws L {res['schematic_trim_unit_l_um']:g} um and R2's units at "
           f"L {res['schematic_r2_unit_l_um']:g} um." if res.get("schematic_trim_unit_l_um") else ""))
    add("")
    add("## 2. What kind of error: constant (offset) or PTAT")
    add("")
    add("Error model per sample e(T) = a + p T/T0. A constant part a is what a threshold mismatch of the")
    add("amplifier gives (its input offset reaches VREF times K, the same at every temperature); a PTAT part")
    add("p is a ratio error (mirror M3, R2/R1, the PNP pair) times dVBE. Across the samples the slope of")
    add("e(T) against e(27 C) is 1 + s (T/T0 - 1) for a PTAT share s of the variance:")
    add("")
    add("| temperature | slope of e(T) on e(27) | if all PTAT | PTAT share s |")
    add("|---|---|---|---|")
    for t, r in reg.items():
        add(f"| {t} C | {r['slope']:.3f} | {r['ptat_slope']:.3f} | {r['ptat_share']:.2f} |")
    hd = et["hand"] or {"const_mv": math.nan, "ptat_mv": math.nan, "ptat_share": math.nan}
    add("")
    add(f"Hand ({et['hand_source']}): of the offset budget, the constant terms (amplifier pair and load, mirror "
        f"M1/M2) give {hd['const_mv']:.2f} mV and the PTAT terms (M3, PNP, R2/R1) {hd['ptat_mv']:.2f} mV: "
        f"PTAT share **{hd['ptat_share']:.2f}**. Simulation: **{np.mean([r['ptat_share'] for r in reg.values()]):.2f}**"
        " (cold and hot ends agree, so the two-part model holds). Both say the same thing: **the spread is "
        "mostly a constant error**, dominated by the amplifier's threshold mismatch. The premise that the "
        "amplifier offset is PTAT-like does not hold for this amplifier: its pair and load mismatch are "
        "threshold (Vth) mismatch, constant over temperature; only a beta (W) mismatch of a weak-inversion "
        "pair gives n Vt dB/B, which is PTAT. The hand's PTAT share is about twice the simulated one: a "
        "finding, not yet explained; a candidate (not checked) is mirror M3's term, which the hand counts "
        "as PTAT although its gm/I falls with temperature, and the process part of mc_mm, which the hand "
        "budget (mismatch only) does not hold.")
    add("")
    add("## 3. What each trim does to the TC")
    add("")
    sym = hand_symbolic()
    add("Hand (sympy, `hand_symbolic`): a trim removes e(T0) = a + p; the residual is")
    add("")
    add(f"- ratio (R2/R1, the PTAT gain): r(T) = {sym['ratio']}  ->  a constant error becomes a slope "
        f"-a/T0 (the PTAT part is removed at every temperature);")
    add(f"- offset (constant shift): r(T) = {sym['offset']}  ->  the constant part is removed at every "
        "temperature, a PTAT part stays as it was;")
    add("- divider (VREF times g): as the offset trim within (g - 1) times VREF's own change over temperature.")
    add("")
    lsb_slope = ch["lsb_mv"] / T0 * 1e3
    add(f"One LSB of ratio trim is a slope of LSB/T0 = {lsb_slope:.1f} uV/K = "
        f"{lsb_slope * 1e-6 / h['target_v'] * 1e6:.1f} ppm/C (linear), which the box over -40..125 C sees as "
        f"about {m['ratio']['dtc_per_lsb']:+.1f} ppm/C per code (simulated, least squares over the samples: "
        "the typical curve falls at the hot end, so a negative code adds to the fall).")
    add("")
    pl = h["planted"]
    add(f"Planted on the typical circuit (tt), an error of {pl['error_mv']:.2f} mV ({PLANT_SIGMAS:g} sigma) at "
        "27 C; residual VREF - typical at -40 / 27 / 125 C (mV), simulated and hand:")
    add("")
    tc_typ = box_tc(np.array(pl["nominal_v"]))[0]
    add(f"| planted error | trim | simulated | hand | box TC (ppm/C; typical {tc_typ:.1f}) |")
    add("|---|---|---|---|---|")
    for k, r in pl.items():
        if not isinstance(r, dict):
            continue
        name, trim = k.split(", ")
        add(f"| {name} | {trim} | {' / '.join(_f(x) for x in r['sim_mv'])} | "
            f"{' / '.join(_f(x) for x in r['hand_mv'])} | {r['tc']:.1f} |")
    add("")
    add(f"On the Monte Carlo samples, each trimmed with a step of {ch['lsb_used_pct']:.3f} % "
        f"({'the drawn one' if ch.get('lsb_used') == 'schematic' else 'the chosen one'}) "
        "at 27 C, 3.3 V to the code the trim picks "
        f"(codes used: {sorted(set(h['codes']))}):")
    add("")
    add("| trim | sigma at 27 C (%) | in +-0.5 % | box TC median / worst (ppm/C) | samples over 50 ppm/C | "
        "hand (superposition) against simulation, worst TC difference |")
    add("|---|---|---|---|---|---|")
    add(f"| untrimmed | {m['untrimmed']['sigma_pct']:.3f} | | {m['untrimmed']['tc_median']:.1f} / "
        f"{m['untrimmed']['tc_max']:.1f} | {m['untrimmed']['tc_over_limit']} | |")
    for kind in [k for k in ("ratio", "offset", "divider") if k in m]:
        r = m[kind]
        add(f"| {kind} | {r['sigma_pct']:.3f} | {r['in_window_pct']:.0f} % | {r['tc_median']:.1f} / "
            f"{r['tc_max']:.1f} | {r['tc_over_limit']} | "
            + (f"{r['tc_pred_max_diff']:.2f} ppm/C ({r['v_pred_max_diff_mv']:.2f} mV)" if "tc_pred_max_diff" in r
               else "exact (VREF scaled)") + " |")
    if "trimmed_rtc" in h:
        mr = h["trimmed_rtc"]
        add("")
        add("With the intended res_xhigh_po tempco (rtc), same samples and codes:")
        add("")
        add("| trim | box TC median / worst (ppm/C) | samples over 50 ppm/C |")
        add("|---|---|---|")
        for kind in [k for k in ("untrimmed", "ratio", "offset", "divider") if k in mr]:
            add(f"| {kind} | {mr[kind]['tc_median']:.1f} / {mr[kind]['tc_max']:.1f} | {mr[kind]['tc_over_limit']} |")
    add("")
    add("## 4. Where the trim acts")
    add("")
    add("| option | moves VREF | TC of a trimmed sample | cost | verdict |")
    add("|---|---|---|---|---|")
    add(f"| R2/R1 ratio: binary segments (1, 2, 4 LSB) at the bottom of R2, each shorted by a switch | both ways "
        f"about today's centre; code 0 = today's circuit | a constant error becomes a slope: about "
        f"{abs(m['ratio']['dtc_per_lsb']):.0f} ppm/C per code (box) | 7 units, 3 switches in the string "
        f"current (Ron budget below) | **chosen**: the only one of the three that reaches both ways "
        f"without moving the centre or its TC |")
    add("| output divider (VREF times g) | down only: a divider cannot raise VREF, and a first-order core cannot "
        "sit above its zero-TC voltage (about 1.22-1.23 V here) without tilting its own TC | kept (it scales the "
        "curve) | a second string from VREF to VSS | rejected: centring it needs VREF 2 % lower than the "
        "spec's nominal 1.21-1.23 V |")
    add("| tap string (VREF taken from a tap of R2, switches carry no current) | both ways | as the ratio trim "
        "(the tap moves the PTAT gain) | 8 taps, a 14-switch tree and inverters at the VREF level, where an NMOS "
        "switch has 1.3 V of gate drive at 2.5 V | no better for the TC; more devices |")
    add("| an offset trim of the amplifier | both ways | kept (constant shift) | needs a constant (VREF-derived) "
        "voltage in series with an input: a current trim into its load gives n Vt dI/I, PTAT again | not "
        "realisable with the block's own (PTAT or CTAT) quantities; listed as the fix |")
    add("")
    add("Consequence for the rows: the ratio trim meets the accuracy rows (sigma and window) but moves each "
        "trimmed sample's TC by about one code's worth; the post-trim TC row is measured per sample and "
        "goes to the targets list while any trimmed sample exceeds 50 ppm/C. What would close it: a "
        "smaller constant error (the amplifier's threshold mismatch, issue 11's larger pair and load), after "
        "which the remaining spread is more PTAT and the ratio trim corrects its TC as well.")
    add("")
    add("## 5. The switches (nfet_g5v0d10v5, L 0.5 um)")
    add("")
    add(f"Each closed switch carries the string current (I = {sw['string_ua']['-40']:.2f} / "
        f"{sw['string_ua']['27']:.2f} / {sw['string_ua']['125']:.2f} uA at -40/27/125 C) with its source at "
        f"VBE3 ({sw['vbe3_v']['-40']:.3f} / {sw['vbe3_v']['27']:.3f} / {sw['vbe3_v']['125']:.3f} V), gate at "
        "VDD: the bottom of R2 is where the gate drive is largest. Budget (of the rows they touch): "
        f"TC {BUDGET['tc_ppm']} ppm/C (of the 7.6 ppm/C margin), supply {BUDGET['supply_pct']} % (trim at 3.3 V, "
        f"use at 2.5-5.5 V), step error {BUDGET['dnl_lsb']} LSB (neighbouring codes differ by one closed switch), "
        f"leakage at 125 C {BUDGET['leak_pct']} %; up to {MAX_CLOSED} switches closed (code -4).")
    add("")
    add(f"Ron (Ohm) at the probe W = {sw['probe_w']:g} um and at the chosen W = {sw['w_um']:g} um "
        f"({sw['nf']} fingers), simulated:")
    add("")
    add("| corner | VDD (V) | probe -40 C | probe 27 C | probe 125 C | chosen -40 C | chosen 27 C | chosen 125 C |")
    add("|---|---|---|---|---|---|---|---|")
    for c in ("tt", "ss", "ff"):
        for vdd in (2.5, 3.3, 5.5):
            r = [sw[k]["ron_ohm"][f"{c} {t:g}C {vdd:g}V"] for k in ("probe", "chosen") for t in TEMPS]
            add(f"| {c} | {vdd:g} | " + " | ".join(f"{x:.0f}" for x in r) + " |")
    add("")
    wn, cs, pr = sw["w_needed_um"], sw["chosen"], sw["probe"]
    add(f"W needed (Ron scales as 1/W from the probe): TC {wn['tc']:.1f} um, supply {wn['supply']:.1f} um, "
        f"step error {wn['dnl']:.1f} um. Chosen **W = {sw['w_um']:g} um ({sw['nf']} fingers of "
        f"{sw['finger_w_um']:g} um), L {sw['l']:g} um**, simulated:")
    add("")
    add("| cost (up to 3 switches closed) | budget | probe W | chosen W |")
    add("|---|---|---|---|")
    for k, lab in (("tc_ppm", "TC (ppm/C)"), ("supply_pct", "supply 2.5-5.5 V against 3.3 V (%)"),
                   ("dnl_lsb", "step error (LSB)"), ("leak_pct", "leakage at 125 C (% of VREF)")):
        add(f"| {lab} | {BUDGET[k]:g} | {pr[k]:.3g} | {cs[k]:.3g} |")
    add("")
    add(f"Off at 125 C (worst corner and supply, chosen W, {sw['r_seg_max_kohm']:.1f} kOhm segment): channel "
        f"{cs['leak_ich_a'] * 1e12:.2g} pA across the segment, junction {cs['leak_ibody_a'] * 1e12:.2g} pA to "
        "the body.")
    add("")
    add("The gates: TRIM[2:0] are CMOS levels referred to VDD; a switch is closed by a high gate. With "
        "two's complement and code 000 = the centre (4 units in): segment 1 and 2 are in when TRIM0, "
        "TRIM1 are high (their switches' gates are the inverted inputs), segment 4 is in when TRIM2 is low "
        "(its switch's gate is TRIM2 itself).")
    path.write_text("\n".join(L) + "\n")


def main(argv=None) -> bool:
    p = argparse.ArgumentParser(prog="impar.trim_hand")
    p.add_argument("--seeds", type=int, default=40, help="fixed MC seeds (40 in CI, 200 as make full)")
    p.add_argument("--rtc", action="store_true", help="also the intended res_xhigh_po tempco (rtc; an error since bandgap v2 has no res_xhigh_po)")
    a = p.parse_args(argv)
    # once the trim is drawn, the samples are trimmed with the drawn step (the choice from
    # these samples is still computed and written beside it)
    drawn = count_instances("bandgap", "XRT") > 0
    h = analyse(a.seeds, ("sch", "rtc") if a.rtc else ("sch",), lsb_from_schematic=drawn)
    BUILD.mkdir(exist_ok=True)
    (BUILD / "trim_hand.json").write_text(json.dumps(h, indent=1, default=float))
    write_doc(h)
    ch = h["choice"]
    print(f"LSB {ch['lsb_pct']:.3f} % ({ch['lsb_mv']:.2f} mV, {ch['r_lsb_kohm']:.2f} kOhm), range "
          f"{ch['range_pct'][0]:+.2f}..{ch['range_pct'][1]:+.2f} %; wrote {DOC.relative_to(ROOT)}")
    return True


if __name__ == "__main__":
    sys.exit(0 if main() else 1)
