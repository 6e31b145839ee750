"""Trim analysis of the bandgap's VREF (issue 14, stage 1), as code.

Bandgap v3: VREF = (VBE3 + I R2) / (1 + R2/Rc), with R2 from VREF to Q3's emitter e3 and
the output divider Rc from VREF to rcb, whose foot is the drawn 3-bit trim
(bandgap_trim, rtop = rcb, rbot = VSS): the trim changes Rc, so it scales VREF.

Where a 3-bit trim should act, its step (LSB) and range, what it does to the TC, and
what its switches may cost.  Hand analysis first (sympy / closed forms), then the
runner on bench copies of the netlist (ideal trim elements in benches only, never in
the block):

- the untrimmed Monte Carlo spread (the project's fixed seeds, mc_mm, 3.3 V) at
  -40/27/125 C, split per sample into a constant part and a PTAT part;
- three ways to move VREF by a code, applied to the same samples:
    ratio   a resistor in series with R2 at e3 (R2's PTAT term): dV(T) = n LSB s(T), s ~ T/T0,
    offset  a voltage in series with the amplifier input (a constant shift),
    divider a resistor in series with Rc at rcb (what the drawn trim does): dV(T) = g V(T),
  and, once drawn, the real trim (codes on TRIM[2:0]);
- planted errors on the typical circuit (an amplifier offset, an R2 error), trimmed
  each way, against the hand's residuals;
- one thick-oxide switch (nfet_g5v0d10v5) at the foot of Rc: Ron, its tempco and
  supply dependence, and its off leakage at 125 C, against the accuracy and TC rows.

Every size (unit counts, unit lengths, switch W and fingers) is read from the netlist.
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
from .netlist import NetlistError, device_params, count_instances, dut_file, join_continuations, xschem_netlist
from .ngspice import BUILD, ROOT, NgspiceError, fill, nproc, run, run_many

TEMPS = (-40.0, 27.0, 125.0)             # the issue's three temperatures
VDD_TRIM = 3.3                           # the trim is measured at 27 C, 3.3 V
CODES = tuple(range(-4, 4))              # two's complement of TRIM[2:0]; 000 -> 0 (untrimmed centre)
UNITS_AT_000 = 4                         # trim units in the divider at code 000 (segment 4 in, 2 and 1 shorted)
COVER_SIGMAS = 3.0                       # +-3 sigma: 99.73 % of a normal population reachable
SIGMA_CONF = 0.95                        # the MC sigma is used at its 95 % upper confidence bound
SIGMA_POST_MAX_PCT = 0.15                # issue 14, item 4
WINDOW_PCT = 0.5                         # post-trim yield window, +-0.5 %
TC_LIMIT = 50.0                          # spec/bandgap.csv tc_ppm
TMAX = 0.1e-6                            # as the temperature bench (docs/bench-audit-bandgap.md; 0.1 us since v3)
SETTLE_V = 1e-3                          # VREF moved less than this from TEARLY to TREAD: settled
# v3 settles slowly (mc seed 3 at -40 C: 1.6 mV from 35 to 44 us, 0.23 mV from 60 to 100 us; a
# sample of the extracted netlist at ss 125 C: 1.05 mV from 35 to 44 us): read at 70 us
T_READ, T_EARLY = 70e-6, 60e-6
PLANT_SIGMAS = 2.0                       # planted errors of 2 sigma of VREF
R2_SHUNT_UNITS = 8                       # R2 units an ideal negative ratio trim is placed across
RC_SHUNT_UNITS = 12                      # Rc units an ideal negative divider trim is placed across
SHUNT_OHM: dict = {}                     # the shunted resistances of the last bench copy (ratio, divider)
DOC = ROOT / "docs" / "trim-analysis.md"

# Switch budget (what the switches may cost of the rows they touch), kept from v2: TC
# 1 ppm/C; of the +-0.5 % post-trim window (half an LSB of residual, about 0.25 %), 0.02 %
# for the supply dependence (trim at 3.3 V, use at 2.5..5.5 V), 0.1 LSB for the step error
# between neighbouring codes, and 0.01 % for the leakage of the off switches at 125 C.
BUDGET = {"tc_ppm": 1.0, "supply_pct": 0.02, "dnl_lsb": 0.1, "leak_pct": 0.01}
SIZING_MARGIN = 0.9                      # the switch is sized for 90 % of each budget
SWITCH_L = 0.5                           # minimum L of g5v0d10v5: the lowest Ron per area
SWITCH_W_PROBE = 10.0                    # W simulated; Ron scales as 1/W
SWITCH_NF_W = 5.0                        # finger width of a sized switch
MAX_CLOSED = 3                           # switches closed at once (code -4: all three)


# ------------------------------------------------------------------ the netlist's structure
def _top_lines(text: str, subckt: str) -> list[list[str]]:
    out, cur = [], None
    for line in join_continuations(text):
        w = line.split()
        if w and w[0].lower() == ".subckt":
            cur = w[1].lower()
        elif w and w[0].lower() == ".ends":
            cur = None
        elif cur == subckt and w and not w[0].startswith("*"):
            out.append(w)
    return out


def structure(text: str | None = None) -> dict:
    """Where the trim sits in the v3 netlist (the schematic's, or `text`), checked: R2's
    foot at Q3's emitter e3, Rc's foot at the core pin rcb, the trim block between rcb
    (rtop) and VSS (rbot).  Raises NetlistError if the netlist is not so."""
    text = xschem_netlist("bandgap").read_text() if text is None else text
    top = _top_lines(text, "bandgap")
    core = next((w for w in top if w[-1] == "bandgap_core"), None)
    trim = next((w for w in top if w[-1] == "bandgap_trim"), None)
    if core is None or trim is None:
        raise NetlistError("bandgap: no bandgap_core or bandgap_trim instance")
    sub = {w[1].lower(): w[2:] for w in (l.split() for l in join_continuations(text))
           if w and w[0].lower() == ".subckt"}
    cpins, tpins = sub["bandgap_core"], sub["bandgap_trim"]
    cnet = dict(zip(cpins, core[1:-1]))
    tnet = dict(zip(tpins, trim[1:-1]))
    if "rcb" not in cnet or cnet["rcb"] != tnet.get("rtop") or tnet.get("rbot") != "VSS":
        raise NetlistError(f"bandgap: the trim is not at the foot of Rc (core rcb={cnet.get('rcb')}, "
                           f"trim rtop={tnet.get('rtop')} rbot={tnet.get('rbot')})")
    cl = _top_lines(text, "bandgap_core")
    rc = [w for w in cl if w[0].upper().startswith("XRC[")]
    foot = [w for w in rc if "rcb" in w[1:3]]
    r2foot = [w for w in cl if w[0].upper().startswith("XR2[") and "e3" in w[1:3]]
    if len(foot) != 1 or not r2foot:
        raise NetlistError("bandgap_core: Rc's foot (rcb) or R2's foot (e3) not found")
    return {"core": core[0].lower(), "trim": trim[0].lower(), "rcb_top": cnet["rcb"],
            "rc_foot": foot[0][0], "n_rc": len(rc), "n_r2": sum(1 for w in cl if w[0].upper().startswith("XR2[")),
            "r2_foot": r2foot[0][0]}


# ------------------------------------------------------------------ bench copies
def _tc_of(model: str, length: float) -> tuple[float, float]:
    """tc1, tc2 about 27 C of one unit of the kit model (R(T)/R(27 C) at -40/125 C)."""
    rf = res_factor(model.replace("sky130_fd_pr__", ""), length, [-40.0, 27.0, 125.0])
    tc2 = float(((rf[2] - 1) / 98.0 - (rf[0] - 1) / -67.0) / (98.0 - -67.0))
    return float((rf[2] - 1) / 98.0 - tc2 * 98.0), tc2


def trim_unit() -> dict:
    """The drawn trim unit (bandgap_trim XRT0), else one unit of Rc."""
    try:
        return device_params("bandgap", "XRT0")
    except NetlistError:
        return device_params("bandgap", structure()["rc_foot"])


def bench_netlist(variant: str = "sch") -> "Path":
    """A bench copy of the bandgap netlist (variant sch or rtc) with three ideal trim
    elements, all zero by default (parameters rtr, rdv, vos of the deck):

    - ratio: R2 changed by rtr ohms: rtr > 0 by Btrim in series with R2 at Q3's emitter
      (e3 -> e3q, a current-controlled voltage source rtr * I(R2)); rtr < 0 by Rtrp, an
      ideal resistor across R2's top R2_SHUNT_UNITS units (nominal value rsh), sized so
      that the pair is rsh + rtr.  (A negative series element made some Monte Carlo
      samples fail to start in v2: an artefact of the bench, not the block.)
    - divider: Rc changed by rdv ohms, as the drawn trim at rcb changes it: rdv > 0 by Bdv
      in series with Rc's foot unit at rcb (rcb -> rcq); rdv < 0 by Rdvp, an ideal resistor
      across Rc's bottom RC_SHUNT_UNITS units.  (A negative series element at rcb jumped
      away in the transient at half the time step: seed 4, 125 C; an artefact of the bench);
    - Vos in series with the amplifier's negative input (the node m, PTAT side).
    Each resistive element carries the tempco of the unit it stands for (R2's unit, the
    trim unit): a step of a ratio of like resistors."""
    st = structure()
    text = dut_file("bandgap", variant).read_text()
    r2u = device_params("bandgap", "XR2[0]")
    tu = trim_unit()
    n_r2 = st["n_r2"]
    rsh = R2_SHUNT_UNITS * next(iter(resistor_values(r2u["model"].replace("sky130_fd_pr__", ""),
                                                     [r2u["l"]]).values()))
    top = f"r2[{n_r2 - 1 - R2_SHUNT_UNITS}]"
    rcu = device_params("bandgap", st["rc_foot"])
    rshd = RC_SHUNT_UNITS * next(iter(resistor_values(rcu["model"].replace("sky130_fd_pr__", ""),
                                                      [rcu["l"]]).values()))
    SHUNT_OHM.update({"ratio": rsh, "divider": rshd})
    tc1, tc2 = _tc_of(r2u["model"], r2u["l"])
    dc1, dc2 = _tc_of(tu["model"], tu["l"])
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
                        f"tc1={tc1:.6g} tc2={tc2:.6g}",
                        "* ideal divider trim (bench only): Rc + rdv at its foot rcb",
                        "Vtdv rcq rcd 0",
                        f"Bdv rcd rcb V=i(Vtdv)*max(rdv,0)*(1+({dc1:.6g})*(temper-27)+({dc2:.6g})*(temper-27)^2)",
                        f"Rdvp rcq rc[{RC_SHUNT_UNITS - 1}] r={{rdv < 0 ? {rshd:.6g} * ({rshd:.6g} + rdv) / (-rdv) : 1e15}} "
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
        elif cur == "bandgap_core" and w and w[0] == st["rc_foot"]:
            w = [("rcq" if x == "rcb" else x) for x in w]
            line = " ".join(w)
            done.add("d")
        elif cur == "bandgap" and w and w[-1] == "bandgap_ea":
            if w[7] != "m":
                raise NetlistError(f"bench copy: the amplifier's negative input is {w[7]}, not m")
            w[7] = "mos"
            line = " ".join(w)
            done.add("e")
        out.append(line)
    if done != {"h", "v", "q", "e", "d"}:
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
            codes=None, dut=None, rdv=None) -> np.ndarray:
    """VREF[sample, temperature] of the bench copy: sample k draws seed seeds[k] (the
    same draw as bandgap_mc.spice) with its own rtr[k], rdv[k] (ohm) and vos[k] (V) and its trim
    code codes[k] on TRIM[2:0] (default 0, the untrimmed centre).  `step`
    scales the largest time step (0.5: the halving check).  `dut` (a Path): that netlist
    as it is (no ideal elements: rtr, rdv and vos must stay 0), e.g. the extracted layout."""
    seeds = [int(s) for s in seeds]
    n = len(seeds)
    rtr = np.zeros(n) if rtr is None else np.asarray(rtr, float)
    vos = np.zeros(n) if vos is None else np.asarray(vos, float)
    rdv = np.zeros(n) if rdv is None else np.asarray(rdv, float)
    b = np.array([bits(int(c)) for c in (np.zeros(n, int) if codes is None else codes)])
    if dut is None:
        dut = bench_netlist(variant)
        for name, x in (("ratio", rtr), ("divider", rdv)):
            if len(x) and np.min(x) <= -0.9 * SHUNT_OHM[name]:
                raise NetlistError(f"{name} trim of {np.min(x):.0f} ohm: the bench's shunt ({SHUNT_OHM[name]:.0f} ohm) "
                                   "cannot take it; raise R2_SHUNT_UNITS / RC_SHUNT_UNITS")
    elif np.any(rtr) or np.any(vos) or np.any(rdv):
        raise NetlistError(f"{dut}: ideal trim elements need the bench copy (no dut given)")
    chunks = max(1, min(n, nproc()))
    size = math.ceil(n / chunks)
    jobs, idx = [], []
    for c in range(0, n, size):
        sl = slice(c, c + size)
        name = f"{tag}_{variant}_{corner}_{c}".replace(".", "p")
        jobs.append((fill("trim_mc.spice", corner=corner, dut=dut, vdd=vdd, seeds=_vec(seeds[sl]),
                          rtrs=_vec(rtr[sl]), voss=_vec(vos[sl]), rdvs=_vec(rdv[sl]), b2s=_vec(b[sl, 0]), b1s=_vec(b[sl, 1]),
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
    """The three trims as closed forms (sympy).  v3: VREF = (VBE3 + I R2)/(1 + R2/Rc);
    an error e(T) = a u(T) + p s(T): an amplifier offset a of shape u(T) (u = 1: a
    constant; in v3 Rx makes it partly PTAT, u is measured) and a part p of the ratio
    trim's own shape s(T) (the R2 term; PTAT: s = T/T0); u(T0) = s(T0) = 1.  v(T) = V(T)/V(T0) is VREF's own
    relative curve.  A trim removes e(T0) = a + p (c = -(a + p) at T0):

    ratio:   R2 -> R2 + dR:      dV(T) = c s(T)                 (a tilt of c/T0 if s = T/T0)
    offset:  a voltage at m:     dV(T) = c u(T)
    divider: Rc -> Rc + dR:      dV(T) = (g - 1) V(T) = c v(T)   (g: a ratio of like resistors)

    and leaves the residual r(T) below.  The divider scales the whole curve: the trimmed
    sample's relative TC is its own (tc_divider_invariant)."""
    T, T0s, a, p, g = sp.symbols("T T0 a p g", real=True)
    s, v, u, W = sp.Function("s"), sp.Function("v"), sp.Function("u"), sp.Function("W")
    e = a * u(T) + p * s(T)
    c = -(a + p)
    r_ratio = sp.collect(sp.expand(e + c * s(T)), [a, p])
    r_offset = sp.collect(sp.expand(e + c * u(T)), [a, p])
    r_div = sp.collect(sp.expand(e + c * v(T)), [a, p])
    # relative slope of a scaled curve g W(T) against W(T): (g W)'/(g W) - W'/W = 0
    inv = sp.simplify(sp.diff(g * W(T), T) / (g * W(T)) - sp.diff(W(T), T) / W(T)) == 0
    ptat = {s(T): T / T0s, u(T): 1}
    return {"error": e, "ratio": r_ratio, "offset": r_offset, "divider": r_div,
            "symbols": (T, T0s, a, p), "functions": (s, v, u),
            "ratio_ptat": sp.factor(r_ratio.subs(ptat)),
            "slope_change_ratio": sp.simplify(sp.diff((c * s(T)).subs(ptat), T)),
            "tc_divider_invariant": bool(inv)}


def hand_residual(trim: str, a_v: float, p_v: float, s_t, v_t, u_t=None) -> list[float]:
    """Residual (V) at TEMPS of an error a u(T) + p s(T) trimmed by `trim` (ratio, offset,
    divider, untrimmed), from hand_symbolic with s, v, u given at TEMPS (u = 1 if None)."""
    sym = hand_symbolic()
    T, T0s, a, p = sym["symbols"]
    s, v, u = sym["functions"]
    expr = sym["error"] if trim == "untrimmed" else sym[trim]
    u_t = [1.0] * len(s_t) if u_t is None else u_t
    return [float(expr.subs({s(T): st_, v(T): vt_, u(T): ut_}).subs({a: a_v, p: p_v}))
            for st_, vt_, ut_ in zip(s_t, v_t, u_t)]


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
def _switch_runs(w: float, nf: int, i_a: dict, vs: dict, voff: dict, tag: str) -> dict:
    """Operating points of trim_switch.spice at tt/ss/ff: (corner, T, VDD) -> record.
    i_a: the string current through a closed switch (A), vs: its source voltage, voff:
    the drain-source voltage of an open one (the largest segment), per temperature."""
    jobs = []
    for corner in ("tt", "ss", "ff"):
        jobs.append((fill("trim_switch.spice", corner=corner, w=w, l=SWITCH_L, nf=nf,
                          temps=_vec(TEMPS), vss=_vec(vs[f"{t:g}"] for t in TEMPS),
                          istrs=_vec(i_a[f"{t:g}"] for t in TEMPS),
                          voffs=_vec(voff[f"{t:g}"] for t in TEMPS), vdds="2.5 3.3 5.5"),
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


def switch_costs(rows: dict, sens: dict, i_a: dict, lsb_v: float, r_seg_max: float) -> dict:
    """What MAX_CLOSED switches of these operating points cost the rows (see BUDGET).
    sens: dVREF/dR of a resistance in series at the switch's place (V/ohm, the physical
    one at each temperature): a closed switch moves VREF by Ron * sens."""
    vref = vref_nominal()
    ir = {k: v["ron"] * sens[f"{k[1]:g}"] for k, v in rows.items()}   # VREF shift of one switch, V
    corners, vdds = ("tt", "ss", "ff"), (2.5, 3.3, 5.5)
    # TC: the swing over temperature of the shift at one corner and supply, box over 165 K
    tc = max(max(ir[(c, t, v)] for t in TEMPS) - min(ir[(c, t, v)] for t in TEMPS)
             for c in corners for v in vdds) * MAX_CLOSED / vref / (TEMPS[-1] - TEMPS[0]) * 1e6
    # supply: trimmed at 3.3 V, used at 2.5..5.5 V
    sup = max(abs(ir[(c, t, v)] - ir[(c, t, 3.3)]) for c in corners for t in TEMPS for v in (2.5, 5.5)) \
        * MAX_CLOSED / vref * 100
    dnl = max(ir.values()) / lsb_v                 # neighbouring codes differ by one closed switch
    # leakage at 125 C, worst corner and supply: the off switch's channel across the largest
    # segment and its drain junction to the body take a share (ich + ibody) / I of the string
    # current past the segment: the segment looks r_seg (ich + ibody) / I smaller
    hot = [v for k, v in rows.items() if k[1] == 125.0]
    ich = max(abs(v["ich"]) for v in hot)
    ibody = max(abs(v["ibody"]) for v in hot)
    leak_v = sens["125"] * r_seg_max * (ich + ibody) / i_a["125"]
    return {"tc_ppm": tc, "supply_pct": sup, "dnl_lsb": dnl, "leak_pct": leak_v / vref * 100,
            "leak_ich_a": ich, "leak_ibody_a": ibody,
            "ron_max_ohm": max(v["ron"] for v in rows.values()), "ron_tt27_3v3_ohm": rows[("tt", 27.0, 3.3)]["ron"],
            "ron_ohm": {f"{c} {t:g}C {v:g}V": x["ron"] for (c, t, v), x in rows.items()}}


def drawn_switch() -> dict | None:
    """The drawn trim switch (bandgap_trim XMSW4): W of a finger, fingers (m), L."""
    try:
        d = device_params("bandgap", "XMSW4")
    except NetlistError:
        return None
    return {"finger_w_um": d["w"], "nf": int(d["m"]), "l": d["l"], "w_um": d["w"] * d["m"]}


def switch_budget(sens: dict, i_a: dict, vs: dict, voff: dict, lsb_v: float, r_seg_max: float) -> dict:
    """One nfet_g5v0d10v5 (L 0.5) switch, gate at VDD, source at vs (near VSS at the foot
    of Rc), carrying the divider's string current i_a; off leakage at 125 C.  Simulated at
    W = SWITCH_W_PROBE; Ron scales as 1/W, so the W that meets BUDGET follows (at least one
    finger of SWITCH_NF_W); then simulated at that W and at the drawn W, and their costs
    measured."""
    def costs(w, nf, tag):
        return switch_costs(_switch_runs(w, nf, i_a, vs, voff, tag), sens, i_a, lsb_v, r_seg_max)

    probe = costs(SWITCH_W_PROBE, 1, "probe")
    w_needed = {k: SWITCH_W_PROBE * probe[c] / (SIZING_MARGIN * BUDGET[c])
                for k, c in (("tc", "tc_ppm"), ("supply", "supply_pct"), ("dnl", "dnl_lsb"))}
    nf = max(1, math.ceil(max(w_needed.values()) / SWITCH_NF_W))
    out = {"probe_w": SWITCH_W_PROBE, "l": SWITCH_L, "probe": probe, "w_needed_um": w_needed,
           "w_um": nf * SWITCH_NF_W, "nf": nf, "finger_w_um": SWITCH_NF_W,
           "chosen": costs(nf * SWITCH_NF_W, nf, "chosen"), "budget": BUDGET, "r_seg_max_kohm": r_seg_max / 1e3}
    dr = drawn_switch()
    if dr:
        if abs(dr["l"] - SWITCH_L) > 1e-9:
            raise NetlistError(f"drawn trim switch L {dr['l']} um, the bench sizes L {SWITCH_L} um")
        out["drawn"] = costs(dr["w_um"], dr["nf"], "drawn")
        out["drawn_size"] = dr
    return out


# ------------------------------------------------------------------ the typical circuit
def typical_op(variant: str = "sch") -> dict:
    """VREF, VBE3 (Q3's emitter e3) and rcb (the trim's top) of the typical circuit (tt,
    3.3 V, code 000) at TEMPS."""
    st = structure()
    r = run(fill("trim_op.spice", corner="tt", dut=dut_file("bandgap", variant), vdd=VDD_TRIM,
                 temps=" ".join(f"{t:g}" for t in TEMPS), tmax=f"{TMAX:g}", tstop=f"{T_READ + 1e-6:g}",
                 tread=f"{T_READ:g}", e3=f"xdut.{st['core']}.e3", rcb=f"xdut.{st['rcb_top']}"),
            f"trim_op_{variant}", BUILD / "sim" / "trim")
    recs = [x for x in r.records if "vref" in x]
    if len(recs) != len(TEMPS):
        raise NgspiceError(f"trim_op: {len(recs)} of {len(TEMPS)} points reported")
    return {k: [float(x[k]) for x in recs] for k in ("vref", "e3", "rcb")}


def hand_steps(op: dict, r: dict) -> dict:
    """Small-signal hand forms of the two resistive trims on the v3 output node, at TEMPS.
    VREF = VBE3 + I_R2 R2 and I = I_R2 + VREF/Rc (the mirror's I fixed); Q3 adds
    re = Vt / I_R2 in series with R2.  A change dR (ohm at 27 C, with the unit's tempco
    rf(T)):
      ratio   (in series with R2): dV/dR = I_R2 Rc / (Rc + R2 + re) rf
      divider (in series with Rc): dV/dR = VREF (R2 + re) / (Rc (Rc + R2 + re)) rf
    r: resistances at 27 C (r2, rc: Rc plus the trim's units at 000) and rf at TEMPS."""
    tk = np.array(TEMPS) + 273.15
    v, vbe = np.array(op["vref"]), np.array(op["e3"])
    r2 = r["r2"] * np.array(r["rf"])
    rc = r["rc"] * np.array(r["rf"])
    i_r2 = (v - vbe) / r2
    re = vt(tk) / i_r2
    ratio = i_r2 * rc / (rc + r2 + re) * np.array(r["rf"])
    div = v * (r2 + re) / (rc * (rc + r2 + re)) * np.array(r["rf"])
    return {"i_r2_ua": (i_r2 * 1e6).tolist(), "i_rc_ua": (v / rc * 1e6).tolist(), "re_kohm": (re / 1e3).tolist(),
            "ratio_v_per_ohm": ratio.tolist(), "divider_v_per_ohm": div.tolist()}


def divider_gain(dr, rc: float, r2p: float):
    """VREF's factor for Rc -> Rc + dr (large signal): VREF = (VBE3 + I R2) Rc / (Rc + R2'),
    R2' = R2 + re, so g = (1 + R2'/Rc) / (1 + R2'/(Rc + dr))."""
    return (1 + r2p / rc) / (1 + r2p / (rc + np.asarray(dr, float)))


def divider_dr(g: float, rc: float, r2p: float) -> float:
    """The change of Rc that scales VREF by g (the inverse of divider_gain)."""
    return float(r2p / ((1 + r2p / rc) / g - 1) - rc)


# ------------------------------------------------------------------ analysis
def _per_code(delta: np.ndarray, codes: np.ndarray) -> float:
    """Least-squares change per code (through zero) of a per-sample quantity."""
    nz = codes != 0
    return float(np.sum(delta[nz] * codes[nz]) / np.sum(codes[nz] ** 2)) if nz.any() else 0.0


def analyse(seeds: int = 40, models=("sch",), progress: bool = True, hand_budget: bool = True,
            offset_mc: bool = True, lsb_from_schematic: bool = False, drawn_mc: bool = True) -> dict:
    """Every figure of the trim analysis; `seeds` fixed MC seeds from MC_SEEDS_START.
    lsb_from_schematic: trim the samples with the step the schematic draws (one trim unit
    of bandgap_trim) instead of the step chosen from these samples.  drawn_mc: also trim
    the samples with the drawn trim (codes on TRIM[2:0])."""
    def say(msg):
        if progress:
            print(f"[trim-hand] {msg}", file=sys.stderr, flush=True)

    target = vref_nominal()
    seed_list = list(range(MC_SEEDS_START, MC_SEEDS_START + seeds))
    i27 = TEMPS.index(27.0)
    tk = np.array(TEMPS) + 273.15
    st = structure()
    out: dict = {"target_v": target, "seeds": [seed_list[0], seed_list[-1]], "temps": TEMPS, "codes": CODES,
                 "structure": st}

    # 1. the steps of the ratio and the divider trim on the typical circuit, against the hand
    say("ratio and divider steps on the typical circuit")
    r1u, r2u, rcu = (device_params("bandgap", x) for x in ("XR1[0]", "XR2[0]", st["rc_foot"]))
    tu = trim_unit()
    n_rt = count_instances("bandgap", "XRT") - count_instances("bandgap", "XRTD")
    rmodel = r2u["model"].replace("sky130_fd_pr__", "")
    tmodel = tu["model"].replace("sky130_fd_pr__", "")
    rv = resistor_values(rmodel, sorted({r1u["l"], r2u["l"], rcu["l"]}))
    r_tu = next(iter(resistor_values(tmodel, [tu["l"]]).values()))
    r2 = st["n_r2"] * rv[r2u["l"]]
    rc = st["n_rc"] * rv[rcu["l"]] + (UNITS_AT_000 * r_tu if n_rt else 0.0)
    rf = res_factor(rmodel, r2u["l"], list(TEMPS))
    # steps of about +-8 mV (ratio) and +-25 mV (divider): the read at T_READ is settled to
    # about 0.2 mV (see T_READ), 1 % of these
    dr, dd = 20e3, UNITS_AT_000 * r_tu
    typ = samples([1] * 5, rtr=[-dr, 0, dr, 0, 0], rdv=[0, 0, 0, -dd, dd], corner="tt", tag="typ")
    op = typical_op()
    hs = hand_steps(op, {"r2": r2, "rc": rc, "rf": rf.tolist()})
    s_ratio = (typ[2] - typ[0]) / (2 * dr)          # V/ohm at each temperature
    s_div = (typ[4] - typ[3]) / (2 * dd)
    v_typ = typ[1]
    out["step"] = {"ratio_uv_per_kohm": (s_ratio * 1e9).tolist(), "divider_uv_per_kohm": (s_div * 1e9).tolist(),
                   "hand_ratio_uv_per_kohm": (np.array(hs["ratio_v_per_ohm"]) * 1e9).tolist(),
                   "hand_divider_uv_per_kohm": (np.array(hs["divider_v_per_ohm"]) * 1e9).tolist(),
                   "hand": hs, "op": op, "typ_vref": v_typ.tolist(), "r2_kohm": r2 / 1e3, "rc_kohm": rc / 1e3,
                   "r1_kohm": count_instances("bandgap", "XR1[") * rv[r1u["l"]] / 1e3, "rf": rf.tolist(),
                   "ratio_shape": (s_ratio / s_ratio[i27]).tolist(), "ptat_ideal": (tk / T0).tolist(),
                   "divider_shape": ((s_div / v_typ) / (s_div[i27] / v_typ[i27])).tolist(),
                   "divider_pct_per_unit": (s_div * r_tu / v_typ * 100).tolist(), "trim_unit_ohm": r_tu}
    s_hand = np.array(hs["ratio_v_per_ohm"]) / hs["ratio_v_per_ohm"][i27]   # the hand's ratio shape s(T)
    r2p = r2 + hs["re_kohm"][i27] * 1e3                                     # R2 + re at 27 C
    out["step"]["r2p_kohm"] = r2p / 1e3
    # an amplifier offset's shape at VREF, u(T): dVREF/dVos at each temperature (typical)
    vo = samples([1, 1], vos=[-2e-3, 2e-3], corner="tt", tag="ushape")
    u_typ = (vo[1] - vo[0]) / (vo[1, i27] - vo[0, i27])
    out["step"]["offset_shape"] = u_typ.tolist()
    out["step"]["offset_v_per_v"] = ((vo[1] - vo[0]) / 4e-3).tolist()
    _DVDVOS.setdefault("sch", float((vo[1, i27] - vo[0, i27]) / 4e-3))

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
    # the same choice about the samples' own mean (once the centre is tuned onto the target)
    ch["centred"] = choose_step(sd / mean * 100, seeds, 0.0)
    out["choice"] = ch
    lsb_v = ch["lsb_pct"] / 100 * target
    drawn_lsb_pct = r_tu * s_div[i27] / v_typ[i27] * 100 if n_rt else None
    if lsb_from_schematic:
        if not n_rt:
            raise NetlistError("lsb_from_schematic: the schematic has no trim (bandgap_trim)")
        lsb_v = r_tu * s_div[i27]
        ch["lsb_used"] = "schematic"
    ch["lsb_used_pct"] = lsb_v / target * 100
    ch["drawn_lsb_pct"] = drawn_lsb_pct
    ch["lsb_mv"] = lsb_v * 1e3
    rt_div = lsb_v / s_div[i27]                      # ohm per LSB in Rc (at 27 C)
    rt_ratio = lsb_v / s_ratio[i27]                  # ohm per LSB in R2, for the comparison
    ch["r_lsb_kohm"] = rt_div / 1e3
    ch["r_lsb_ratio_kohm"] = rt_ratio / 1e3
    # the trim unit's length for the chosen step: R(L) of the unit's model, linear in L
    l_probe = [16.0, 32.0, 64.0]
    rl = resistor_values(tmodel, l_probe)
    slope = (rl[64.0] - rl[16.0]) / 48.0
    head = rl[16.0] - slope * 16.0
    ch["resistor"] = {"model": tmodel, "ohm_per_um": slope, "heads_ohm": head,
                      "trim_unit_l_um": (ch["lsb_pct"] / 100 * target / s_div[i27] - head) / slope, "schematic_trim_unit_l_um": tu["l"] if n_rt else None,
                      "rc_units": st["n_rc"], "rc_unit_l_um": rcu["l"], "r2_units": st["n_r2"], "r2_unit_l_um": r2u["l"],
                      "rc_at_000_kohm": rc / 1e3, "trim_unit_kohm": r_tu / 1e3,
                      "lin_check_ohm": rl[32.0] - (head + slope * 32.0)}

    # 3. what kind of error: constant or PTAT
    e = v0 - v0.mean(0)
    out["error_type"] = {"regression": regression_share(e)}
    out["error_type"]["hand"], out["error_type"]["hand_source"] = _hand_share(hand_budget, say)

    # 4. trim every sample each way at the code the trim picks
    codes = pick_codes(v27, target, lsb_v)
    out["codes"] = codes.tolist()
    out["reach"] = {"clipped": int(np.sum(np.abs(target - v27) > np.where(target > v27, max(CODES) + 0.5,
                                                                           -min(CODES) + 0.5) * lsb_v))}
    for model in models:
        base = res[model]["untrimmed"]
        moved = np.flatnonzero(codes)
        sl = [seed_list[i] for i in moved]
        runs = {"ratio": {"rtr": codes[moved] * rt_ratio}, "divider": {"rdv": codes[moved] * rt_div}}
        if offset_mc:
            runs["offset"] = {"vos": codes[moved] * lsb_v / _dv_dvos(model)}
        if drawn_mc and n_rt:
            runs["drawn"] = {"codes": codes[moved]}
        for kind, kw in runs.items():
            say(f"trimmed Monte Carlo, {model}: {kind} ({len(moved)} samples)")
            res[model][kind] = base.copy()
            if len(moved):
                res[model][kind][moved] = samples(sl, variant=model, tag=f"mc{kind[:3]}_{model}", **kw)
        # hand prediction of each trimmed sample: superposition of the trim's own shape
        n_l = (codes * lsb_v)[:, None]
        pred = {"ratio": base + n_l * s_hand[None, :], "offset": base + n_l * u_typ[None, :],
                "divider": base * divider_gain(codes * rt_div, rc, r2p)[:, None]}
        m = {}
        tc0 = box_tc(base)
        span = tk[-1] - tk[0]
        for kind in [k for k in ("ratio", "offset", "divider", "drawn") if k in res[model]]:
            v = res[model][kind]
            r = v[:, i27]
            tc = box_tc(v)
            dsl = ((v[:, -1] - v[:, 0]) - (base[:, -1] - base[:, 0])) / span
            # relative end-point slope (ppm/C) of the trimmed against the untrimmed sample
            rel = ((v[:, -1] - v[:, 0]) / v[:, i27] - (base[:, -1] - base[:, 0]) / base[:, i27]) / span * 1e6
            m[kind] = {"sigma_pct": float(r.std(ddof=1) / r.mean() * 100), "mean_v": float(r.mean()),
                       "in_window_pct": float(np.mean(np.abs(r - target) <= WINDOW_PCT / 100 * target) * 100),
                       "max_err_pct": float(np.max(np.abs(r - target)) / target * 100),
                       "tc_max": float(tc.max()), "tc_median": float(np.median(tc)),
                       "tc_over_limit": int(np.sum(tc > TC_LIMIT)), "tc": tc.tolist(),
                       "dtc_per_lsb": _per_code(tc - tc0, codes),
                       "dtc_abs_max": float(np.max(np.abs(tc - tc0))),
                       "dslope_per_lsb_uv_per_k": _per_code(dsl, codes) * 1e6,
                       "drel_slope_per_lsb_ppm": _per_code(rel, codes),
                       "drel_slope_abs_max_ppm": float(np.max(np.abs(rel)))}
            if kind in pred:
                m[kind]["tc_pred_max_diff"] = float(np.max(np.abs(box_tc(pred[kind]) - tc)))
                m[kind]["v_pred_max_diff_mv"] = float(np.max(np.abs(pred[kind] - v)) * 1e3)
        m["untrimmed"] = {"sigma_pct": float(base[:, i27].std(ddof=1) / base[:, i27].mean() * 100),
                          "tc_max": float(tc0.max()), "tc_median": float(np.median(tc0)),
                          "tc_over_limit": int(np.sum(tc0 > TC_LIMIT)), "tc": tc0.tolist()}
        out[f"trimmed_{model}"] = m
        out[f"vref_{model}"] = {k: v.tolist() for k, v in res[model].items()}

    # 5. planted errors on the typical circuit: a constant one (amplifier offset) and an R2
    # one, each about PLANT_SIGMAS sigma at 27 C; measured untrimmed first, then trimmed by
    # ratio, offset and divider for exactly the error measured (the divider by its
    # large-signal form)
    say("planted errors on the typical circuit")
    err = PLANT_SIGMAS * sd
    dvos = _dv_dvos("sch")
    # the offset planted low, the R2 error high: each then needs the other's trim in the
    # direction its secant is measured below
    planted = {"offset": {"vos": -err / dvos, "rtr": 0.0}, "ratio": {"vos": 0.0, "rtr": err / s_ratio[i27]}}
    v = samples([1] * 3, rtr=[0] + [p["rtr"] for p in planted.values()], vos=[0] + [p["vos"] for p in planted.values()],
                corner="tt", tag="plant0")
    nominal = v[0]
    e27 = {name: float(vv[i27] - nominal[i27]) for name, vv in zip(planted, v[1:])}
    # the ratio and offset trims at this size by their secants (V is not linear in R2 or Vos
    # over 2 sigma: the small-signal step misses by a few %), measured on the planted runs
    sec = {"ratio": planted["ratio"]["rtr"] / e27["ratio"], "offset": planted["offset"]["vos"] / e27["offset"]}
    rows = [(name, "untrimmed", p["rtr"], p["vos"], 0.0) for name, p in planted.items()]
    for name, p in planted.items():
        for trim in ("ratio", "offset", "divider"):
            rtr, vos, rdv = p["rtr"], p["vos"], 0.0
            if trim == "ratio":
                rtr -= e27[name] * sec["ratio"]
            elif trim == "offset":
                vos -= e27[name] * sec["offset"]
            else:
                rdv = divider_dr(nominal[i27] / (nominal[i27] + e27[name]), rc, r2p)
            rows.append((name, trim, rtr, vos, rdv))
    vt_ = samples([1] * (len(rows) - 2), rtr=[r[2] for r in rows[2:]], vos=[r[3] for r in rows[2:]],
                  rdv=[r[4] for r in rows[2:]], corner="tt", tag="plant")
    v = np.vstack([v[1:], vt_])
    v_rel = nominal / nominal[i27]
    span = tk[-1] - tk[0]
    pl = {"error_mv": err * 1e3, "error_27_mv": {k: x * 1e3 for k, x in e27.items()}, "nominal_v": nominal.tolist(),
          "s_hand": s_hand.tolist(), "v_rel": v_rel.tolist(), "u": u_typ.tolist()}
    for (name, trim, *_), vv in zip(rows, v):
        a_v, p_v = (e27[name], 0.0) if name == "offset" else (0.0, e27[name])
        hand_r = np.array(hand_residual(trim, a_v, p_v, s_hand, v_rel, u_typ)) * 1e3
        pl[f"{name} error, {trim}"] = {"sim_mv": ((vv - nominal) * 1e3).tolist(), "hand_mv": hand_r.tolist(),
                                       "tc": float(box_tc(vv)[0]), "tc_nominal": float(box_tc(nominal)[0]),
                                       "rel_slope_ppm": float((vv[-1] - vv[0]) / vv[i27] / span * 1e6)}
    out["planted"] = pl

    # 6. the switch at the foot of Rc: Ron, tempco, supply, leakage against the budget
    say("switch budget")
    rc_t = rc * rf                                     # the string (Rc + 4 units) at each temperature
    i_c = {f"{t:g}": float(v_typ[j] / rc_t[j]) for j, t in enumerate(TEMPS)}
    r_tu_t = {f"{t:g}": float(r_tu * rf[j]) for j, t in enumerate(TEMPS)}
    # the highest source of a closed switch: segment 4's (trt2) with the 3 units below it in
    vs = {k: 3 * r_tu_t[k] * i_c[k] for k in i_c}
    voff = {k: 4 * r_tu_t[k] * i_c[k] for k in i_c}
    sens = {f"{t:g}": float(s_div[j] / rf[j]) for j, t in enumerate(TEMPS)}   # V per physical ohm
    sw = switch_budget(sens, i_c, vs, voff, lsb_v, 4 * r_tu)
    sw["string_ua"] = {k: x * 1e6 for k, x in i_c.items()}
    sw["source_mv"] = {k: x * 1e3 for k, x in vs.items()}
    sw["sens_uv_per_kohm"] = {k: x * 1e9 for k, x in sens.items()}
    out["switch"] = sw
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
        v = samples([1, 1], vos=[-2e-3, 2e-3], variant=model, corner="tt", temps=(27.0,), tag=f"dvos_{model}")
        _DVDVOS[model] = float((v[1, 0] - v[0, 0]) / 4e-3)
    return _DVDVOS[model]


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
    hs = st["hand"]
    T = "/".join(f"{t:g}" for t in TEMPS)
    L = []
    add = L.append
    add("# Trim of the bandgap's VREF: analysis (issue 14, stage 1), bandgap v3")
    add("")
    add("Generated by `make trim-hand` (`python -m impar.trim_hand`) from `src/impar/trim_hand.py`; every")
    add("number below is computed or simulated there (benches `tests/cases/trim_mc.spice`,")
    add("`tests/cases/trim_op.spice`, `tests/cases/trim_switch.spice`, bench copies of the netlist with ideal")
    add("trim elements; sizes read from the netlist).")
    add(f"Monte Carlo: mc_mm (process and mismatch), fixed seeds {h['seeds'][0]}-{h['seeds'][1]} "
        f"({h['seeds'][1] - h['seeds'][0] + 1} samples), VDD 3.3 V, read at {T} C ({T_READ * 1e6:g} us into the "
        f"start-up). Target {h['target_v']:.3f} V (spec/bandgap.csv vref_nom_v).")
    add("")
    add("Bandgap v3: VREF = (VBE3 + I R2) / (1 + R2/Rc). R2 "
        f"({res['r2_units']} units of L {res['r2_unit_l_um']:g} um) runs from VREF to Q3's emitter e3; the output "
        f"divider Rc ({res['rc_units']} units of L {res['rc_unit_l_um']:g} um) runs from VREF to rcb, and the drawn "
        f"trim (bandgap_trim, rtop = rcb, rbot = VSS; 7 units of {res['model']} L "
        f"{res['schematic_trim_unit_l_um'] or 0:g} um in segments 4/2/1, each shorted by an nfet switch) is its "
        f"foot: {UNITS_AT_000} units in at code 000, so Rc at 000 is {res['rc_at_000_kohm']:.0f} kOhm. The trim "
        "changes Rc: it scales VREF by the same fraction at every temperature.")
    add("")
    add("## 1. The steps: what a resistor at each place does to VREF")
    add("")
    add("Hand (small signal, the mirror current I held): VREF = VBE3 + I_R2 R2, I = I_R2 + VREF/Rc, Q3 adds "
        "re = Vt/I_R2 to R2. A change dR (with the unit's tempco rf(T)) in series with")
    add("")
    add("- R2 (ratio trim, at e3): dV/dR = I_R2 Rc/(Rc + R2 + re) rf: the R2 current, nearly PTAT "
        "((VREF - VBE3)/R2), attenuated by the divider;")
    add("- Rc (divider trim, at rcb): dV/dR = VREF (R2 + re)/(Rc (Rc + R2 + re)) rf: a fixed fraction of VREF "
        "(a ratio of like resistors).")
    add("")
    op = st["op"]
    add(f"Typical circuit (tt, 3.3 V, code 000) at {T} C: VREF {' / '.join(f'{x * 1e3:.2f}' for x in op['vref'])} mV, "
        f"VBE3 {' / '.join(f'{x * 1e3:.1f}' for x in op['e3'])} mV, rcb {' / '.join(f'{x * 1e3:.1f}' for x in op['rcb'])} mV; "
        f"I_R2 {' / '.join(f'{x:.3f}' for x in hs['i_r2_ua'])} uA, string current VREF/Rc "
        f"{' / '.join(f'{x:.3f}' for x in hs['i_rc_ua'])} uA, re {' / '.join(f'{x:.1f}' for x in hs['re_kohm'])} kOhm.")
    add("")
    add("| place | simulated dV/dR (uV/kOhm) | hand (uV/kOhm) | shape over temperature |")
    add("|---|---|---|---|")
    add(f"| R2 at e3 (ratio) | {' / '.join(f'{x:.1f}' for x in st['ratio_uv_per_kohm'])} | "
        f"{' / '.join(f'{x:.1f}' for x in st['hand_ratio_uv_per_kohm'])} | "
        f"{' / '.join(f'{x:.3f}' for x in st['ratio_shape'])} of 27 C (T/T0: "
        f"{' / '.join(f'{x:.3f}' for x in st['ptat_ideal'])}): PTAT-like |")
    add(f"| Rc at rcb (divider) | {' / '.join(f'{x:.1f}' for x in st['divider_uv_per_kohm'])} | "
        f"{' / '.join(f'{x:.1f}' for x in st['hand_divider_uv_per_kohm'])} | "
        f"fraction of VREF {' / '.join(f'{x:.3f}' for x in st['divider_shape'])} of 27 C: constant |")
    add("")
    add(f"One drawn trim unit ({st['trim_unit_ohm'] / 1e3:.2f} kOhm) in Rc moves VREF by "
        f"{' / '.join(f'{x:.3f}' for x in st['divider_pct_per_unit'])} % at {T} C.")
    add("")
    add("## 2. The untrimmed spread, the step and the range")
    add("")
    add(f"- VREF at 27 C: mean {sp_['mean_v'] * 1e3:.2f} mV ({ch['mean_err_pct']:+.2f} % from the target), "
        f"sigma {sp_['sigma_v'] * 1e3:.2f} mV = {ch['sigma_pct']:.3f} %, range {sp_['min_v'] * 1e3:.1f} to "
        f"{sp_['max_v'] * 1e3:.1f} mV; at its {SIGMA_CONF * 100:.0f} % upper confidence bound (chi-square, "
        f"n = {ch['n']}) sigma is {ch['sigma_up_pct']:.3f} %.")
    add(f"- Codes: TRIM[2:0] read as two's complement, {min(CODES)} .. +{max(CODES)} LSB; 000 is the untrimmed "
        f"centre. A sample {COVER_SIGMAS:g} sigma away reaches the +-LSB/2 window when {-min(CODES) + 0.5:g} LSB "
        f"(down) and {max(CODES) + 0.5:g} LSB (up) cover it, the mean error counted on its side: LSB >= "
        f"**{ch['lsb_min_point_pct']:.3f} %** at the point estimate of sigma, **{ch['lsb_min_pct']:.3f} %** at "
        "its 95 % bound.")
    c0 = ch["centred"]
    add(f"- With the centre tuned onto the target (mean error 0, the same sigma): LSB >= "
        f"{c0['lsb_min_point_pct']:.3f} % (point) / {c0['lsb_min_pct']:.3f} % (95 % bound).")
    add(f"- Resolution: a residual uniform over one LSB has sigma LSB/sqrt(12) <= {SIGMA_POST_MAX_PCT} %, and "
        f"LSB/2 must fit in +-{WINDOW_PCT} %: LSB <= **{ch['lsb_max_pct']:.3f} %**. "
        + ("Reach (95 % bound) and resolution both hold." if ch["feasible"] else
           "**Reach at the 95 % bound and resolution conflict: no 3-bit step meets both.**"))
    if ch.get("drawn_lsb_pct"):
        d = ch["drawn_lsb_pct"]
        add(f"- Drawn: one unit of L {res['schematic_trim_unit_l_um']:g} um = **{d:.3f} %** "
            f"({d / 100 * sp_['mean_v'] * 1e3:.2f} mV); range {min(CODES) * d:+.2f} % .. {max(CODES) * d:+.2f} %. "
            f"For the chosen step the unit would be L {res['trim_unit_l_um']:.1f} um ({res['model']}: "
            f"{res['ohm_per_um']:.1f} Ohm/um plus {res['heads_ohm']:.0f} Ohm of heads, measured with the kit).")
    add(f"- The samples were trimmed with a step of **{ch['lsb_used_pct']:.3f} %** "
        f"({'the drawn one' if ch.get('lsb_used') == 'schematic' else 'the chosen one'}); out of reach: "
        f"{h['reach']['clipped']} of {ch['n']}. In R2 the same step would be {ch['r_lsb_ratio_kohm']:.2f} kOhm, "
        f"in Rc it is {ch['r_lsb_kohm']:.2f} kOhm.")
    add("")
    add("The trim rows of spec/bandgap.csv against this spread:")
    add("")
    d = ch.get("drawn_lsb_pct") or ch["lsb_used_pct"]
    s3 = COVER_SIGMAS * ch["sigma_pct"]
    need_dn = s3 + ch["mean_err_pct"] - d / 2
    need_up = s3 - ch["mean_err_pct"] - d / 2
    add("| row | limit | v3 needs (3 sigma, the mean error, less half the drawn step) | drawn trim gives |")
    add("|---|---|---|---|")
    add(f"| trim_step_pct | 0.44 .. 0.52 | reach {ch['lsb_min_point_pct']:.3f} % (centred "
        f"{c0['lsb_min_point_pct']:.3f} %) .. resolution {ch['lsb_max_pct']:.3f} % | {d:.3f} % |")
    add(f"| trim_down_pct | <= -1.45 | {-need_dn:+.2f} % | {min(CODES) * d:+.2f} % |")
    add(f"| trim_up_pct | >= 1.11 | {need_up:+.2f} % | {max(CODES) * d:+.2f} % |")
    add("")
    add("The rows' notes were written from v2's spread (sigma 0.51 %, mean +0.17 %); the needs above are v3's.")
    add("")
    add("## 3. What kind of error: constant (offset) or PTAT")
    add("")
    add("Error model per sample e(T) = a + p T/T0: a constant part a (a threshold mismatch of the amplifier, "
        "its input offset reaching VREF with the loop's gain, the same at every temperature) and a PTAT part p "
        "(a ratio error: mirror, R2/R1, the PNP pair, times dVBE). Across the samples the slope of e(T) "
        "against e(27 C) is 1 + s (T/T0 - 1) for a PTAT share s of the variance:")
    add("")
    add("| temperature | slope of e(T) on e(27) | if all PTAT | PTAT share s |")
    add("|---|---|---|---|")
    for t, r in reg.items():
        add(f"| {t} C | {r['slope']:.3f} | {r['ptat_slope']:.3f} | {r['ptat_share']:.2f} |")
    shares = [r["ptat_share"] for r in reg.values()]
    add("")
    hd = et["hand"]
    add(f"Simulated PTAT share **{np.mean(shares):.2f}** (cold {shares[0]:.2f}, hot {shares[1]:.2f}): "
        f"**the untrimmed spread is {'mostly a constant error' if np.mean(shares) < 0.5 else 'mostly PTAT'}** "
        f"({(1 - np.mean(shares)) * 100:.0f} % of the variance constant, {np.mean(shares) * 100:.0f} % PTAT)."
        + (f" Hand offset budget ({et['hand_source']}): constant terms {hd['const_mv']:.2f} mV, PTAT terms "
           f"{hd['ptat_mv']:.2f} mV, PTAT share {hd['ptat_share']:.2f}." if hd else
           " (The hand offset budget was not run for this report.)"))
    add("")
    add("## 4. What each trim does to the TC")
    add("")
    sym = hand_symbolic()
    us = st["offset_shape"]
    add("Hand (sympy, `hand_symbolic`): an error e(T) = a u(T) + p s(T): an amplifier offset a of shape u(T) and "
        "an R2 error p of the ratio trim's own shape s(T) (PTAT: s = T/T0), u(T0) = s(T0) = 1; v(T) = V(T)/V(T0) "
        "is VREF's own relative curve. A trim removes e(T0); the residual is")
    add("")
    add(f"- ratio (in series with R2): r(T) = `{sym['ratio']}` (PTAT s: `{sym['ratio_ptat']}`): a constant "
        f"error becomes a slope of `{sym['slope_change_ratio']}`, i.e. each code tilts VREF by LSB/T0;")
    add(f"- offset (a voltage in series with the amplifier input): r(T) = `{sym['offset']}`: an amplifier "
        "offset is removed at every temperature, an R2 error leaves p (s - u);")
    add(f"- divider (in series with Rc, dV(T) = g V(T)): r(T) = `{sym['divider']}`; the trimmed curve is g times "
        "the untrimmed one, so its relative slope, and its box TC, is the sample's own: "
        f"{'checked symbolically' if sym['tc_divider_invariant'] else 'NOT confirmed'} "
        "((g W)'/(g W) = W'/W).")
    add("")
    lsb_slope = ch["lsb_used_pct"] / 100 / T0 * 1e6
    add(f"In v3 an amplifier offset does not reach VREF as a constant: simulated dVREF/dVos is "
        f"{' / '.join(f'{x:.3f}' for x in us)} of 27 C's at {T} C (a constant: 1 / 1 / 1; PTAT: "
        f"{' / '.join(f'{x:.3f}' for x in st['ptat_ideal'])}). The offset changes the core current through R1, and "
        "with Rx across Q2 the dVBE that current makes depends on it and on temperature; the planted offset below "
        "and the offset trim carry this measured u(T). The divider trim does not care: it scales whatever "
        "curve the sample has.")
    add("")
    add(f"One LSB ({ch['lsb_used_pct']:.3f} %) of ratio trim is a tilt of LSB/T0 = {lsb_slope:.1f} ppm/C "
        "(linear, end point); one LSB of divider trim changes a sample's relative slope by nothing, and its "
        "absolute slope by LSB times its own (small) slope.")
    add("")
    pl = h["planted"]
    add(f"Planted on the typical circuit (tt), an error of {pl['error_mv']:.2f} mV ({PLANT_SIGMAS:g} sigma) at "
        f"27 C, an amplifier offset (planted low, shape u) or an R2 error (planted high, shape s); each trim "
        "removes the error measured at 27 C (ratio and offset by their secants from these runs, the divider by "
        f"its large-signal form); residual VREF - typical at {T} C (mV), simulated and hand:")
    add("")
    tc_typ = box_tc(np.array(pl["nominal_v"]))[0]
    add(f"| planted error | trim | simulated | hand | box TC (ppm/C; typical {tc_typ:.1f}) | end-point slope (ppm/C) |")
    add("|---|---|---|---|---|---|")
    for k, r in pl.items():
        if not isinstance(r, dict) or ", " not in k:
            continue
        name, trim = k.split(", ")
        add(f"| {name} | {trim} | {' / '.join(_f(x) for x in r['sim_mv'])} | "
            f"{' / '.join(_f(x) for x in r['hand_mv'])} | {r['tc']:.1f} | {r['rel_slope_ppm']:+.1f} |")
    add("")
    add(f"On the Monte Carlo samples, each trimmed with the step of {ch['lsb_used_pct']:.3f} % at 27 C, 3.3 V to "
        f"the code the trim picks (codes used: {sorted(set(h['codes']))}), the same samples and codes each way "
        "(drawn: the real trim, codes on TRIM[2:0]):")
    add("")
    add("| trim | sigma at 27 C (%) | in +-0.5 % | box TC median / worst (ppm/C) | over 50 ppm/C | "
        "box TC change per code (ppm/C) | relative slope change per code (ppm/C) | worst relative slope change "
        "(ppm/C) | hand superposition, worst TC / VREF difference |")
    add("|---|---|---|---|---|---|---|---|---|")
    add(f"| untrimmed | {m['untrimmed']['sigma_pct']:.3f} | | {m['untrimmed']['tc_median']:.1f} / "
        f"{m['untrimmed']['tc_max']:.1f} | {m['untrimmed']['tc_over_limit']} | | | | |")
    for kind in [k for k in ("ratio", "offset", "divider", "drawn") if k in m]:
        r = m[kind]
        add(f"| {kind} | {r['sigma_pct']:.3f} | {r['in_window_pct']:.0f} % | {r['tc_median']:.1f} / "
            f"{r['tc_max']:.1f} | {r['tc_over_limit']} | {r['dtc_per_lsb']:+.2f} | "
            f"{r['drel_slope_per_lsb_ppm']:+.2f} | {r['drel_slope_abs_max_ppm']:.2f} | "
            + (f"{r['tc_pred_max_diff']:.2f} ppm/C / {r['v_pred_max_diff_mv']:.2f} mV" if "tc_pred_max_diff" in r
               else "") + " |")
    add("")
    add("## 5. Where the trim acts: the choice for v3")
    add("")
    rr, dv = m["ratio"], m["divider"]
    add("| option | moves VREF | TC of a trimmed sample | cost | verdict |")
    add("|---|---|---|---|---|")
    add(f"| output divider: segments (4, 2, 1 units) at the foot of Rc, each shorted by a switch (drawn) | "
        f"both ways about code 000 (Rc longer or shorter) | unchanged: the curve is scaled "
        f"({dv['drel_slope_per_lsb_ppm']:+.2f} ppm/C per code simulated) | 7 units, 3 switches carrying "
        f"VREF/Rc (about {sw['string_ua']['27']:.2f} uA) with their sources near VSS | **chosen (drawn)** |")
    add(f"| R2 ratio (v2's trim): segments in series with R2 at e3 | both ways | a constant error becomes a tilt: "
        f"{rr['drel_slope_per_lsb_ppm']:+.2f} ppm/C per code simulated (LSB/T0 = {lsb_slope:.1f}) | switches at "
        "VBE3 (less gate drive), in the PTAT current | rejected: it corrects a PTAT error, and the spread "
        "is mostly constant |")
    add("| an offset trim of the amplifier | both ways | kept (constant shift) | needs a constant voltage in series "
        "with an input | not realisable with the block's own quantities; the divider does the same to the TC |")
    add("")
    mu = m["untrimmed"]
    typ_slope = (st["typ_vref"][-1] - st["typ_vref"][0]) / st["typ_vref"][1] / (TEMPS[-1] - TEMPS[0]) * 1e6
    add(f"Why the divider: on these samples the untrimmed spread is {(1 - np.mean(shares)) * 100:.0f} % constant "
        f"and {np.mean(shares) * 100:.0f} % PTAT by the regression of section 3 (in v3 even an amplifier offset is "
        "partly PTAT at VREF, u(T) above). A scale trim removes the error at 27 C and leaves each sample's TC as it "
        f"was, whatever the error's shape (relative slope moved by {dv['drel_slope_abs_max_ppm']:.2f} ppm/C at worst "
        f"here, drawn trim {m['drawn']['drel_slope_abs_max_ppm']:.2f} ppm/C with its real units and switches). " if "drawn" in m else
        f"Why the divider: on these samples the untrimmed spread is {(1 - np.mean(shares)) * 100:.0f} % constant "
        f"and {np.mean(shares) * 100:.0f} % PTAT by the regression of section 3. A scale trim leaves each sample's "
        f"TC as it was (relative slope moved by {dv['drel_slope_abs_max_ppm']:.2f} ppm/C at worst here). ")
    L[-1] += (f"The ratio trim removes the error by tilting the sample by LSB/T0 per code ({rr['drel_slope_per_lsb_ppm']:+.1f} "
              f"ppm/C per code simulated; about 10 ppm/C per code in v2): it corrects the TC of the part of the error "
              "that has R2's shape and tilts every other part, which is what spec/targets.csv's trim_tc_ppm and code "
              "-4/+3 tc_ppm entries recorded on v2.")
    add("")
    add(f"A caution on reading the table: here the ratio trim lowers the median TC ({mu['tc_median']:.1f} -> "
        f"{rr['tc_median']:.1f} ppm/C) because the untuned v3 is both high (mean {ch['mean_err_pct']:+.2f} %, every "
        f"code used is <= 0) and rising (typical end-point slope {typ_slope:+.1f} ppm/C): each negative code tilts "
        "the sample down and cancels part of the core's own slope. That is a centring coincidence, not a property "
        "of the trim: once VREF and the TC are tuned the codes are spread both ways and a ratio trim tilts half "
        "the samples away from zero TC. With the divider, the trimmed TC is the untrimmed one, so the TC row is "
        "the core's to meet (tuning), and the trim never spends it.")
    add("")
    add("## 6. The switches at the foot of Rc (nfet_g5v0d10v5, L 0.5 um)")
    add("")
    def per_t(key, fmt):
        return " / ".join(format(sw[key][f"{t:g}"], fmt) for t in TEMPS)

    add(f"Each closed switch carries the divider's string current VREF/Rc ({per_t('string_ua', '.3f')} uA at "
        f"{T} C) with its source at most 3 units above VSS ({per_t('source_mv', '.0f')} mV), "
        "gate at VDD (v2: about 1 uA, source at VBE3, 0.5-0.8 V). A closed switch's Ron moves VREF by Ron times "
        f"dV/dR at rcb ({per_t('sens_uv_per_kohm', '.1f')} uV/kOhm; in v2 "
        "it was the R2 current, about 1000 uV/kOhm). Budget (of the rows they touch): "
        f"TC {BUDGET['tc_ppm']} ppm/C, supply {BUDGET['supply_pct']} % (trim at 3.3 V, use at 2.5-5.5 V), step "
        f"error {BUDGET['dnl_lsb']} LSB, leakage at 125 C {BUDGET['leak_pct']} %; up to {MAX_CLOSED} switches "
        "closed (code -4).")
    add("")
    cols = [("probe", f"probe W {sw['probe_w']:g}")]
    cols.append(("chosen", f"sized W {sw['w_um']:g} ({sw['nf']} x {sw['finger_w_um']:g})"))
    if "drawn" in sw:
        ds = sw["drawn_size"]
        cols.append(("drawn", f"drawn W {ds['w_um']:g} ({ds['nf']} x {ds['finger_w_um']:g})"))
    add("Ron (Ohm), simulated, at " + ", ".join(c[1] + " um" for c in cols) + ":")
    add("")
    add("| corner | VDD (V) | " + " | ".join(f"{lab} {t:g} C" for _, lab in cols for t in TEMPS) + " |")
    add("|---|---|" + "---|" * (len(cols) * len(TEMPS)))
    for c in ("tt", "ss", "ff"):
        for vdd in (2.5, 3.3, 5.5):
            r = [sw[k]["ron_ohm"][f"{c} {t:g}C {vdd:g}V"] for k, _ in cols for t in TEMPS]
            add(f"| {c} | {vdd:g} | " + " | ".join(f"{x:.0f}" for x in r) + " |")
    add("")
    wn = sw["w_needed_um"]
    add(f"W needed for {SIZING_MARGIN * 100:.0f} % of each budget (Ron as 1/W from the probe): TC {wn['tc']:.2f} um, "
        f"supply {wn['supply']:.2f} um, step error {wn['dnl']:.2f} um: **{sw['nf']} finger(s) of "
        f"{sw['finger_w_um']:g} um** would do. Simulated costs:")
    add("")
    add("| cost (up to 3 switches closed) | budget | " + " | ".join(lab for _, lab in cols) + " |")
    add("|---|---|" + "---|" * len(cols))
    for k, lab in (("tc_ppm", "TC (ppm/C)"), ("supply_pct", "supply 2.5-5.5 V against 3.3 V (%)"),
                   ("dnl_lsb", "step error (LSB)"), ("leak_pct", "leakage at 125 C (% of VREF)")):
        add(f"| {lab} | {BUDGET[k]:g} | " + " | ".join(f"{sw[c][k]:.3g}" for c, _ in cols) + " |")
    add("")
    cs = sw.get("drawn", sw["chosen"])
    add(f"Off at 125 C (worst corner and supply, {'drawn' if 'drawn' in sw else 'sized'} W, "
        f"{sw['r_seg_max_kohm']:.1f} kOhm segment): channel {cs['leak_ich_a'] * 1e12:.2g} pA across the "
        f"segment, junction {cs['leak_ibody_a'] * 1e12:.2g} pA to the body, against {sw['string_ua']['125']:.2f} uA "
        "in the string.")
    if "drawn" in sw:
        ds = sw["drawn_size"]
        worst = max(sw["drawn"][k] / BUDGET[k] for k in BUDGET)
        add("")
        add(f"Verdict: the drawn {ds['nf']} fingers of W {ds['finger_w_um']:g} (sized for v2, where the switches sat "
            f"at VBE3 in about 1 uA of PTAT current with 4x the VREF sensitivity) use at most {worst * 100:.1f} % of "
            f"any budget at the foot of Rc; {sw['nf']} finger(s) meet every budget with the {SIZING_MARGIN * 100:.0f} % "
            f"margin: the drawn switches are **{'oversized' if ds['nf'] > sw['nf'] else 'not oversized'}** "
            f"(about {ds['nf'] / sw['nf']:.0f}x) for v3. Resizing is the designer's call (area and the "
            "off-leakage fall with W; the gate load of TRIM falls too).")
    add("")
    add("The gates: TRIM[2:0] are CMOS levels referred to VDD; a switch is closed by a high gate. With "
        "two's complement and code 000 = the centre (4 units in): segment 1 and 2 are in when TRIM0, "
        "TRIM1 are high (their switches' gates are the inverted inputs), segment 4 is in when TRIM2 is low "
        "(its switch's gate is TRIM2 itself).")
    path.write_text("\n".join(L) + "\n")


def main(argv=None) -> bool:
    p = argparse.ArgumentParser(prog="impar.trim_hand")
    p.add_argument("--seeds", type=int, default=40, help="fixed MC seeds (40 in CI, 200 as make full)")
    p.add_argument("--hand-budget", action="store_true",
                   help="also the hand offset budget's PTAT share (impar.hand; it still counts the trim in R2 as v2 did)")
    p.add_argument("--rtc", action="store_true", help="also the intended res_xhigh_po tempco (rtc; an error since bandgap v2 has no res_xhigh_po)")
    a = p.parse_args(argv)
    # once the trim is drawn, the samples are trimmed with the drawn step (the choice from
    # these samples is still computed and written beside it)
    drawn = count_instances("bandgap", "XRT") > 0
    h = analyse(a.seeds, ("sch", "rtc") if a.rtc else ("sch",), lsb_from_schematic=drawn, hand_budget=a.hand_budget)
    BUILD.mkdir(exist_ok=True)
    (BUILD / "trim_hand.json").write_text(json.dumps(h, indent=1, default=float))
    write_doc(h)
    ch = h["choice"]
    print(f"LSB chosen {ch['lsb_pct']:.3f} % (range {ch['range_pct'][0]:+.2f}..{ch['range_pct'][1]:+.2f} %), used "
          f"{ch['lsb_used_pct']:.3f} % ({ch['lsb_mv']:.2f} mV, {ch['r_lsb_kohm']:.2f} kOhm in Rc); wrote {DOC.relative_to(ROOT)}")
    return True


if __name__ == "__main__":
    sys.exit(0 if main() else 1)
