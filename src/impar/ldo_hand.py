"""Hand analysis of the LDO (issue 15), with kit data measured by the runner.

Nothing here is typed from a datasheet: device currents, transconductances, output
conductances and gate capacitances come from small ngspice decks of the kit devices at
the sizes read from the LDO netlist (the schematic, flattened); the formulas are the
textbook ones, written out next to each number.

The circuit (blocks/ldo): PMOS pass device MP driven at its gate X by a folded-cascode
error amplifier (NMOS pair, PMOS sources MP3/MP4, cascodes MPC/MNC, NMOS mirror MN5/MN6);
compensation by current buffers (Ahuja): CCN from VOUT into the NMOS cascode's source
s6, CCP into the PMOS cascode's source s4, plus a small Miller capacitor CM from X to
VOUT; an output damping network RSN-CSN.  ldo_hand() -> dict of named numbers (SI units
unless the key says otherwise), printed by docs/ldo-results.md beside the simulation.
"""
from __future__ import annotations

import math

import numpy as np

from . import flat
from .netlist import dut_file
from .ngspice import BUILD, run_many

C_MIM = 2.0e-3           # pF per um^2 of (W+0.15)(L+0.15): kit rule for cap_mim_m3_1 / m3_2
I_LOAD = 5e-3
V_OUT = 1.8
T_EDGE = 100e-9
DIP_SPEC, DIP_TARGET = 0.150, 0.100
IQ_SPEC = 50e-6
X_MIN = 0.5              # lowest pass-gate voltage the folded cascode holds (two VDSAT above VSS)
CORNERS = (("tt", 27), ("ss", 125), ("ff", -40))
BIAS_SWEEP = 0.03        # V: the bias deck sweeps VREF this far either side of its nominal
DIV_MAX_UNITS = 48       # the divider strings considered: at most this many identical units in all
DIV_TOL = 1e-3           # a string whose ideal VOUT is within 0.1 % of 1.8 V is good enough


def vref_nominal() -> float:
    """The bandgap's nominal VREF (tt 27 C 3.3 V): the centre of spec/bandgap.csv vref_nom_v,
    the value the bandgap is designed to and the LDO's divider is sized from."""
    from . import spec

    row = {r.key: r for r in spec.load("bandgap")}.get("vref_nom_v")
    if row is None or row.active_min is None or row.active_max is None:
        raise KeyError("spec/bandgap.csv: no vref_nom_v row with both limits (the bandgap's nominal VREF)")
    return (row.active_min + row.active_max) / 2


def divider_choice(vref: float, vout: float = V_OUT, max_units: int = DIV_MAX_UNITS) -> list[dict]:
    """Strings of identical units, n1 upper (VOUT -> FB) and n2 lower (FB -> VSS), with the
    ideal VOUT = VREF (1 + n1/n2) of each: for every total up to max_units the n1 nearest
    the needed ratio R1/R2 = VOUT/VREF - 1; sorted by total, then by error."""
    need = vout / vref - 1
    out = []
    for total in range(2, max_units + 1):
        # n1 / (total - n1) = need  ->  n1 = total need / (1 + need)
        n1 = round(total * need / (1 + need))
        n2 = total - n1
        if n1 < 1 or n2 < 1:
            continue
        v = vref * (1 + n1 / n2)
        out.append({"n1": n1, "n2": n2, "total": total, "vout": v, "err": v / vout - 1})
    return out


def divider_hand(sz: dict | None = None, vref: float | None = None) -> dict:
    """The divider against the bandgap's nominal VREF: the ratio VOUT needs, the string the
    schematic has and its ideal VOUT, and the smallest string of identical units within
    DIV_TOL (the amplifier's offset and finite gain add to this: see the simulation)."""
    sz = sz or sizes()
    vref = vref_nominal() if vref is None else vref
    need = V_OUT / vref - 1
    have = sz["n_r1"] / sz["n_r2"]
    cands = divider_choice(vref)
    good = [c for c in cands if abs(c["err"]) <= DIV_TOL]
    return {"vref": vref, "ratio_need": need, "ratio_have": have, "vout_have": vref * (1 + have),
            "err_have": vref * (1 + have) / V_OUT - 1, "n1": sz["n_r1"], "n2": sz["n_r2"],
            "smallest": good[0] if good else None, "within": good}


def _inst(insts, suffix: str) -> flat.Inst:
    hits = [i for i in insts if i.name.split(".")[-1] == suffix.lower()]
    if len(hits) != 1:
        raise KeyError(f"{suffix} found {len(hits)} times in the LDO netlist")
    return hits[0]


def _f(i: flat.Inst, k: str, default=None) -> float:
    p = {a.lower(): b for a, b in i.params.items()}
    return float(p.get(k.lower(), default))


def _cap(i: flat.Inst) -> float:
    return C_MIM * (_f(i, "W") + 0.15) * (_f(i, "L") + 0.15) * _f(i, "m", 1) * 1e-12


def sizes() -> dict:
    """Device sizes of the block as netlisted (the hand analysis follows the schematic)."""
    insts = flat.flatten(dut_file("ldo", "sch").read_text(), "ldo")
    mp, ma, mt = _inst(insts, "xmp"), _inst(insts, "xma1"), _inst(insts, "xmt")
    mp4, mnc6 = _inst(insts, "xmp4"), _inst(insts, "xmnc6")
    r1 = [i for i in insts if i.name.split(".")[-1].startswith("xr1[")]
    r2 = [i for i in insts if i.name.split(".")[-1].startswith("xr2[")]
    if not r1 or not r2:
        raise KeyError("the LDO netlist has no divider units XR1[..] / XR2[..]")
    units = {(i.model, _f(i, "L")) for i in r1 + r2}
    if len(units) != 1:
        raise KeyError(f"the divider's units are not identical: {sorted(units)}")
    mb0, rb = _inst(insts, "xmb0"), _inst(insts, "xrb")
    return {"W_mb0": _f(mb0, "W"), "L_mb0": _f(mb0, "L"), "L_rb": _f(rb, "L"), "rb_model": rb.model,
            "W_pass": _f(mp, "W") * _f(mp, "m", 1), "L_pass": _f(mp, "L"),
            "W_in": _f(ma, "W") * _f(ma, "m", 1), "L_in": _f(ma, "L"),
            "tail_units": _f(mt, "m", 1), "src_units": _f(mp4, "m", 1), "casc_units": _f(mnc6, "m", 1),
            "W_casc": _f(mnc6, "W") * _f(mnc6, "m", 1), "L_casc": _f(mnc6, "L"),
            "Cout": _cap(_inst(insts, "xco")), "Ccn": _cap(_inst(insts, "xccn")), "Ccp": _cap(_inst(insts, "xccp")),
            "Cm": _cap(_inst(insts, "xcm")), "Csn": _cap(_inst(insts, "xcsn")),
            "n_r1": len(r1), "n_r2": len(r2), "L_r": _f(r1[0], "L"), "r_model": r1[0].model}


_DECK = """* LDO hand-analysis kit data at {CORNER} {TEMP} C (runner-measured, see impar.ldo_hand)
{LIB:{CORNER}}
.option rshunt=1e12
* pass device in dropout: source 2.05 V, drain 1.8 V (250 mV), gate swept
Vsa sa 0 2.05
Vda da 0 1.8
Vga ga 0 0
XPA da ga sa sa sky130_fd_pr__pfet_g5v0d10v5 W={WP} L={LP} m=1
* pass device at VIN 3.3 and 5.5 V, VOUT 1.8 V: gate swept (current, gm), drain stepped (gds)
Vsb sb 0 3.3
Vdb db 0 1.8
Vgb gb 0 2.5
XPB db gb sb sb sky130_fd_pr__pfet_g5v0d10v5 W={WP} L={LP} m=1
Vsc sc 0 5.5
Vdc dc 0 1.8
Vgc gc 0 4.7
XPC dc gc sc sc sky130_fd_pr__pfet_g5v0d10v5 W={WP} L={LP} m=1
* the same with the drain 50 mV lower: drain conductance at 5.5 V (VDS 3.7 V)
Vde de 0 1.75
XPE de gc sc sc sky130_fd_pr__pfet_g5v0d10v5 W={WP} L={LP} m=1
* input device and output-branch NMOS cascode at their bias currents (gate swept)
Vdn dn 0 2.5
Vgn gn 0 1
XNI dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={WN} L={LN} m=1
Vdk dk 0 2.5
Vgk gk 0 1
XNK dk gk 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={WK} L={LK} m=1
* divider across 1.8 V
{DIVIDER}
* bias input (ldo_bias): MB0 with its gate at VREF over RB to VSS, drain held at 3 V;
* VREF swept about the bandgap's nominal: I = (VREF - VGS) / RB and its sensitivity
Vbr br 0 {VREFN}
Vbd bd 0 3
XBM0 bd br rbh 0 sky130_fd_pr__nfet_g5v0d10v5 W={WB} L={LB} m=1
XBRB 0 rbh 0 {RBMODEL} L={LRB} mult=1 m=1
.control
option temp={TEMP}
dc Vga 0 2.05 0.005
let ia = -i(Vsa)
wrdata {WORK}/{TAG}_drop ia
dc Vgb 1.6 3.3 0.002
let ib = -i(Vsb)
wrdata {WORK}/{TAG}_pass33 ib
dc Vgc 3.8 5.5 0.002
let ic = i(Vdc)
let ie = i(Vde)
wrdata {WORK}/{TAG}_pass55 ic ie
dc Vgn 0.3 1.6 0.001
let in = -i(Vdn)
wrdata {WORK}/{TAG}_in in
dc Vgk 0.3 1.6 0.001
let ik = -i(Vdk)
wrdata {WORK}/{TAG}_casc ik
dc Vbr {VBLO} {VBHI} 0.001
let ibias = -i(Vbd)
wrdata {WORK}/{TAG}_bias ibias v(rbh)
op
let idiv = -i(Vdiv)
echo "@r idiv=$&idiv"
.endc
.end
"""


def _deck(corner, temp, sz, tag, vref):
    div = ["Vdiv d0 0 1.8"]
    n = sz["n_r1"] + sz["n_r2"]
    for i in range(n):
        b = "0" if i == n - 1 else f"d{i + 1}"
        div.append(f"XRD{i} d{i} {b} 0 {sz['r_model']} L={sz['L_r']:g} mult=1 m=1")
    rep = {"{CORNER}": corner, "{TEMP}": f"{temp:g}", "{WP}": f"{sz['W_pass']:g}", "{LP}": f"{sz['L_pass']:g}",
           "{WN}": f"{sz['W_in'] / 2:g}", "{LN}": f"{sz['L_in']:g}", "{WK}": f"{sz['W_casc']:g}",
           "{LK}": f"{sz['L_casc']:g}", "{DIVIDER}": "\n".join(div), "{TAG}": tag,
           "{VREFN}": f"{vref:.6g}", "{VBLO}": f"{vref - BIAS_SWEEP:.6g}", "{VBHI}": f"{vref + BIAS_SWEEP:.6g}",
           "{WB}": f"{sz['W_mb0']:g}", "{LB}": f"{sz['L_mb0']:g}", "{RBMODEL}": sz["rb_model"],
           "{LRB}": f"{sz['L_rb']:g}"}
    text = _DECK
    for k, v in rep.items():
        text = text.replace(k, v)
    return text


def _at(x, y, y0):
    """x where monotonic y crosses y0 (interpolated)."""
    order = np.argsort(y)
    return float(np.interp(y0, y[order], x[order]))


def _gm(v, i, i0):
    g = np.abs(np.gradient(i, v))
    return float(np.interp(i0, np.sort(np.abs(i)), g[np.argsort(np.abs(i))]))


def two_pole_pm(a0: float, f1: float, f2: float) -> tuple[float, float]:
    """Closed-form UGF and phase margin of T(s) = a0 / ((1 + s/w1)(1 + s/w2))."""
    w1, w2 = 2 * math.pi * f1, 2 * math.pi * f2
    a = 1 / (w1 * w2) ** 2
    b = 1 / w1 ** 2 + 1 / w2 ** 2
    c = 1 - a0 ** 2
    x = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    w = math.sqrt(x)
    pm = 180 - math.degrees(math.atan(w / w1)) - math.degrees(math.atan(w / w2))
    return w / (2 * math.pi), pm


# the ideal two-pole loop of the probe self-check (tests/cases/ldo_probe_check.spice)
PROBE_LOOP = {"gm1": 1e-3, "r1": 100e3, "c1": 1 / (2 * math.pi * 100e3 * 1e3),
              "gm2": 1e-3, "r2": 20e3, "rb": 20e3, "c2": 1 / (2 * math.pi * 10e3 * 2e6)}


def probe_loop_hand() -> dict:
    p = PROBE_LOOP
    r2b = p["r2"] * p["rb"] / (p["r2"] + p["rb"])
    a0 = p["gm1"] * p["r1"] * p["gm2"] * r2b
    f1 = 1 / (2 * math.pi * p["r1"] * p["c1"])
    f2 = 1 / (2 * math.pi * r2b * p["c2"])
    ugf, pm = two_pole_pm(a0, f1, f2)
    return {"a0": a0, "f1": f1, "f2": f2, "ugf": ugf, "pm": pm}


def ldo_hand(corners=CORNERS, i_unit: float | None = None) -> dict:
    """Kit data at each corner and the design equations of the block.

    i_unit: the bias unit current (the tail is tail_units units, each folded branch carries
    casc_units units); None: the current MB0 and RB make from the bandgap's nominal VREF at
    each corner (the bias deck), which MB1 (W/L 8/4, the unit) mirrors."""
    sz = sizes()
    vref = vref_nominal()
    out = {"sizes": sz, "i_unit": i_unit, "vref_nom": vref, "divider": divider_hand(sz, vref)}
    jobs = [(_deck(c, t, sz, f"hand_{c}_{t:g}".replace("-", "m"), vref), f"hand_{c}_{t:g}".replace("-", "m"))
            for c, t in corners]
    res = run_many(jobs, BUILD / "sim" / "ldo_hand", label="ldo hand", progress=False)
    beta = sz["n_r2"] / (sz["n_r1"] + sz["n_r2"])
    out["beta"] = beta
    cc = sz["Ccn"] + sz["Ccp"]
    per = {}
    for (corner, temp), r in zip(corners, res):
        tag = r.deck.stem
        c = {}
        d = r.wrdata(f"{tag}_drop")
        vg, ia = d[:, 0], d[:, 1]
        c["i_drop_at_xmin"] = float(np.interp(X_MIN, vg, ia))          # current in dropout, gate at X_MIN
        c["w_needed_um"] = sz["W_pass"] * I_LOAD / c["i_drop_at_xmin"]
        i_div = r.one("idiv")
        c["i_div"] = i_div
        # bias: I = (VREF - VGS) / RB; its relative change per relative change of VREF is
        # VREF / (VREF - VGS) for a fixed VGS (less, since VGS rises with the current)
        b = r.wrdata(f"{tag}_bias")
        vb, ib, vrb = b[:, 0], b[:, 1], b[:, 3]
        c["i_bias"] = float(np.interp(vref, vb, ib))
        c["v_rb"] = float(np.interp(vref, vb, vrb))
        c["vgs_bias"] = vref - c["v_rb"]
        c["bias_sens"] = float(np.interp(vref, vb, np.gradient(ib, vb))) * vref / c["i_bias"]
        c["bias_sens_fixed_vgs"] = vref / c["v_rb"]
        iu = c["i_bias"] if i_unit is None else i_unit
        c["i_unit"] = iu
        for vin, name in ((3.3, "pass33"), (5.5, "pass55")):
            p = r.wrdata(f"{tag}_{name}")
            v, i = p[:, 0], p[:, 1]
            vg0, vg5 = _at(v, i, i_div), _at(v, i, I_LOAD)
            c[f"dX_{vin:g}"] = vg0 - vg5                                    # gate swing 0 -> 5 mA
            c[f"gm_p0_{vin:g}"] = _gm(v, i, i_div)
            c[f"gm_p5_{vin:g}"] = _gm(v, i, I_LOAD)
        n = r.wrdata(f"{tag}_in")
        c["gm1"] = _gm(n[:, 0], n[:, 1], sz["tail_units"] * iu / 2)           # one input device
        k = r.wrdata(f"{tag}_casc")
        ic = (sz["src_units"] - sz["tail_units"] / 2) * iu                     # cascode current
        c["i_casc"] = ic
        c["gm_casc"] = _gm(k[:, 0], k[:, 1], ic)
        # drain conductance of the pass device at 0 mA, VIN 5.5 V (VDS 3.7 V vs 3.75 V)
        p = r.wrdata(f"{tag}_pass55")
        vg0 = _at(p[:, 0], p[:, 1], i_div)
        c["gds_p0_5.5"] = float(np.interp(vg0, p[:, 0], p[:, 3]) - np.interp(vg0, p[:, 0], p[:, 1])) / 0.05
        per[f"{corner} {temp:g}C"] = c
        # --- small signal (outer loop, fb break): current-buffer compensation makes the
        # pass gate X the dominant pole; UGF = beta gm1 / (2 pi (CCN + CCP + CM))
        c["ugf_fb"] = beta * c["gm1"] / (2 * math.pi * (cc + sz["Cm"]))
        # loop gain at 1 kHz (the dominant pole is far below 1 kHz): UGF / 1 kHz
        c["t_1k_db"] = 20 * math.log10(c["ugf_fb"] / 1e3)
        # --- the local loop at the pass drain (drain break), 5 mA: VOUT -> CC -> cascode ->
        # X -> pass -> Cout: T = (CC / Cx) gm_p / (s Cout) up to the current buffer's own
        # pole gm_casc / CC, a double integrator above it.  Cx ~ CM + the cascode drains; the
        # pass gate's own capacitance is part of the (CM-like) feedforward through Cgd.
        c["ccn_pole_hz"] = c["gm_casc"] / (2 * math.pi * cc)
        for load, gmp in ((0, c["gm_p0_3.3"]), (5, c["gm_p5_3.3"])):
            c[f"local_ugf_{load}mA"] = gmp * cc / (2 * math.pi * sz["Cout"] * (sz["Cm"] + 0.5e-12))
        # --- PSRR at 0 mA and 5.5 V: with X following VIN, a supply step changes the pass
        # device's VDS only: dI = gds dVIN into the divider (R = 1.8 V / i_div), an
        # open-loop supply gain gds R that the loop gain at 1 kHz divides down
        r_div = V_OUT / i_div
        c["supply_gain_db"] = 20 * math.log10(max(c["gds_p0_5.5"], 1e-12) * r_div)
        c["psrr_ldo_1k_db"] = c["t_1k_db"] - c["supply_gain_db"]
    out["corners"] = per
    # --- large signal: the load step
    slope = I_LOAD / T_EDGE
    co = sz["Cout"]
    out["slope"] = slope
    # free fall of VOUT before anything responds: dV = S t^2 / (2 C)
    out["t_free_150"] = math.sqrt(2 * co * DIP_SPEC / slope)
    out["t_free_100"] = math.sqrt(2 * co * DIP_TARGET / slope)
    # charge sharing through the current buffer: a dip dV moves CCN dV of charge onto the
    # pass gate (the cascode passes it), which moves X by CCN dV / Cx_tot.  The gate must
    # swing dX (0 -> 5 mA) -> the dip the current buffer alone needs:
    for key, c in per.items():
        cx_tot = sz["Cm"] + 1.0e-12          # CM plus about 1 pF of pass-gate and cascode-drain capacitance
        c["dip_charge_mv"] = c["dX_3.3"] * cx_tot / sz["Ccn"] * 1e3
        # the cascode conducts the CCN current only once its VGS has risen: with gm_casc at
        # rest the path is a transconductance gm_casc above gm_casc / CCN; the time the gate
        # needs at the average drive I_gate = gm_casc * dV_dip is dX Cx / I_gate.
    out["iq_spec"] = IQ_SPEC
    out["probe_loop"] = probe_loop_hand()
    return out
