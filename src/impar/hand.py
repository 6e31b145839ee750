"""Hand analysis of the ported bandgap, as code.

Kit data come from the runner (temperature sweeps and Monte Carlo of the kit
models), device sizes from the schematic netlist; nothing here is a typed
device figure.  The topology (see docs/port-notes.md):

    VREF = VBE3 + (R2/R1) * dVBE,   dVBE = VBE1 - VBE2 = (kT/q) ln(N)

with an error amplifier forcing e1 (Q1, 1x) and m (R1 over Q2, Nx) equal and a
VDD-referenced PMOS mirror (M1, M2, M3) copying the PTAT current I = dVBE/R1
into R2 + Q3.  `analyse()` returns every number; `main()` writes
build/hand.json and renders docs/port-notes.md from docs/port-notes.tmpl.md.
"""
from __future__ import annotations

import json
import math

import numpy as np
import sympy as sp
from scipy.optimize import curve_fit, minimize_scalar

from .ngspice import BUILD, ROOT, fill, run, run_many
from .netlist import count_instances, device_params, dut_file

K_B, Q_E = 1.380649e-23, 1.602176634e-19
T0 = 300.15                      # 27 C, the zero-slope temperature
T_MIN, T_MAX = -40.0, 125.0
SIGMA_TARGET_PCT = 0.6           # design target for MC 1-sigma of VREF (spec: 1 %)
PAIR_SEEDS = 40
T_MAX_BLOCK = 0.2e-6             # largest time step of hand_block's start-up transient (explicit)


def vt(t_kelvin):
    return K_B * np.asarray(t_kelvin) / Q_E


# ------------------------------------------------------------------ kit data
def pnp_sweep(i0: float, n: int, tag: str = "hand"):
    r = run(fill("hand_pnp.spice", i0=i0, n=n, tag=tag), f"{tag}_pnp")
    d = r.wrdata(f"{tag}_vbe")
    t = d[:, 0]
    return t, d[:, 1], d[:, 3], d[:, 5]


def fit_vbe(t_c: np.ndarray, vbe: np.ndarray) -> dict:
    """VBE(T): quadratic about 27 C (value, slope, curvature) and the physical
    form VG0 - (VG0 - VBE0) T/T0 - (eta - 1) Vt ln(T/T0) (current PTAT)."""
    x = t_c - 27.0
    c2, c1, c0 = np.polyfit(x, vbe, 2)
    tk = t_c + 273.15

    def phys(tk, vg0, eta):
        return vg0 - (vg0 - c0) * tk / T0 - (eta - 1) * vt(tk) * np.log(tk / T0)

    (vg0, eta), _ = curve_fit(phys, tk, vbe, p0=(1.2, 4.0))
    resid = float(np.max(np.abs(phys(tk, vg0, eta) - vbe)))
    return {"vbe27": float(c0), "slope_mv_per_k": float(c1 * 1e3),
            "curv_uv_per_k2": float(c2 * 1e6), "vg0": float(vg0), "eta": float(eta),
            "phys_fit_resid_mv": resid * 1e3}


def balance_symbolic():
    """d VREF / dT = 0 at T0 solved for K = R2/R1 (sympy)."""
    T, T0s, VG0, VBE0, eta, K, N, k, q = sp.symbols("T T0 V_G0 V_BE0 eta K N k q", positive=True)
    vbe = VG0 - (VG0 - VBE0) * T / T0s - (eta - 1) * k * T / q * sp.log(T / T0s)
    vref = vbe + K * k * T / q * sp.log(N)
    k_sol = sp.solve(sp.Eq(sp.diff(vref, T).subs(T, T0s), 0), K)[0]
    return sp.simplify(k_sol), (VG0, VBE0, eta, N, k, q, T0s), vref


def res_factor(model: str, length: float, t_c) -> np.ndarray:
    """R(T)/R(27 C) of one resistor unit, measured with the kit model (the bandgap's
    res_high_po carries its tempco in the library, so this is the one model of it)."""
    r = run(fill("hand_res.spice", model=model, ls=f"{length:g}", temps="-40 -20 0 27 50 75 100 125"),
            "hand_res_t")
    tt = np.array([rec["t"] for rec in r.records])
    rr = np.array([rec["r"] for rec in r.records])
    return np.interp(np.asarray(t_c, float), tt, rr) / float(np.interp(27.0, tt, rr))


def box_tc(t_c, v) -> float:
    return float((np.max(v) - np.min(v)) / np.interp(27, t_c, v) / (T_MAX - T_MIN) * 1e6)


def resistor_values(model: str, lengths: list[float]) -> dict:
    """Resistance of one unit of each length, measured with the kit model (tt, 27 C)."""
    r = run(fill("hand_res.spice", model=model, ls=" ".join(f"{l:g}" for l in lengths), temps="27"), "hand_res")
    vals = {rec["l"]: rec["r"] for rec in r.records}
    return {l: vals[float(f"{l:g}")] for l in lengths}


def _unit_length_for(r_target: float, model: str, l_now: float, r_now: float) -> float:
    """Unit length giving r_target, from the kit's R(L) measured at two lengths."""
    l2 = round(l_now * 1.1, 3)
    r2 = next(iter(resistor_values(model, [l2]).values()))
    return float(l_now + (r_target - r_now) * (l2 - l_now) / (r2 - r_now))


def instance_paths(block: str) -> dict[str, str]:
    """Leaf instance name (lower case) -> its hierarchical path in the block's netlist
    (ngspice's form, e.g. xm1 -> xmir.xm1), for @m.xdut.<path>... device probes."""
    from .flat import flatten
    from .netlist import xschem_netlist

    return {i.name.rsplit(".", 1)[-1]: i.name for i in flatten(xschem_netlist(block).read_text(), block)}


# ------------------------------------------------------------------ analysis
def analyse(progress: bool = True) -> dict:
    out: dict = {}
    q1 = device_params("bandgap", "XQ1")
    q2 = device_params("bandgap", "XQ2")
    n_ratio = int(round(q2["m"] / q1["m"]))
    r1u = device_params("bandgap", "XR1[0]")
    r2u = device_params("bandgap", "XR2[0]")
    n_r1, n_r2 = count_instances("bandgap", "XR1["), count_instances("bandgap", "XR2[")
    rmodel = r1u["model"].replace("sky130_fd_pr__", "")
    rvals = resistor_values(rmodel, [r1u["l"], r2u["l"]])
    r1 = n_r1 * rvals[r1u["l"]]
    r2 = n_r2 * rvals[r2u["l"]]
    # the trim (issue 14, bandgap_trim): at code 000 four of its units are in series with R2
    n_trim = count_instances("bandgap", "XRT") - count_instances("bandgap", "XRTD")
    r_trim0 = 0.0
    if n_trim:
        lt = device_params("bandgap", "XRT0")["l"]
        r_trim0 = 4 * next(iter(resistor_values(rmodel, [lt]).values()))
        r2 += r_trim0
    k_sch = r2 / r1

    # 1. VBE(T) and dVBE of the kit pair, at the design's branch current
    i0 = float(np.log(n_ratio) * vt(T0) / r1)       # I = dVBE / R1 at 27 C
    t, vbe1, vbe2, vbe_c = pnp_sweep(i0, n_ratio)
    dvbe = vbe1 - vbe2
    fit_ptat = fit_vbe(t, vbe1)
    fit_const = fit_vbe(t, vbe_c)
    dvbe_theory = vt(t + 273.15) * np.log(n_ratio)
    i27 = int(np.argmin(np.abs(t - 27)))
    out["pnp"] = {"i0_ua": i0 * 1e6, "n": n_ratio, "fit_ptat": fit_ptat, "fit_const_current": fit_const,
                  "dvbe27_mv": float(dvbe[i27] * 1e3), "dvbe27_theory_mv": float(dvbe_theory[i27] * 1e3),
                  "dvbe_err_pct": float((dvbe[i27] / dvbe_theory[i27] - 1) * 100),
                  "dvbe_slope_uv_per_k": float(np.polyfit(t, dvbe, 1)[0] * 1e6)}

    # 2. PTAT/CTAT balance: symbolic K, then the box TC numerically
    k_expr, syms, _ = balance_symbolic()
    VG0, VBE0, eta, N, k, q, T0s = syms
    k_sym = float(k_expr.subs({VG0: fit_ptat["vg0"], VBE0: fit_ptat["vbe27"], eta: fit_ptat["eta"],
                               N: n_ratio, k: K_B, q: Q_E, T0s: T0}))
    vt_t = vt(t + 273.15)
    rf = res_factor(rmodel, r1u["l"], t)          # the resistor's modelled tempco
    shift_tc = vt_t * np.log(1 / rf)               # VBE shift when I ~ dVBE / R(T), not PTAT

    def tc_model(kk):
        return box_tc(t, vbe1 + shift_tc + kk * dvbe)

    k_min = minimize_scalar(tc_model, bounds=(k_sym * 0.8, k_sym * 1.2), method="bounded").x
    out["balance"] = {
        "k_symbolic_expr": str(k_expr), "k_zero_slope": k_sym,
        "k_min_tc": float(k_min), "tc_min": tc_model(k_min),
        "tc_min_ptat_current": box_tc(t, vbe1 + minimize_scalar(
            lambda kk: box_tc(t, vbe1 + kk * dvbe), bounds=(k_sym * 0.8, k_sym * 1.2), method="bounded").x * dvbe),
        "k_schematic": k_sch, "tc_schematic": tc_model(k_sch),
        "vref27_schematic": float(vbe1[i27] + shift_tc[i27] + k_sch * dvbe[i27]),
        "vref27_min_tc": float(vbe1[i27] + shift_tc[i27] + k_min * dvbe[i27]),
        "slope_at_k_sym_uv_per_k": float(np.gradient(vbe1 + k_sym * dvbe, t)[i27] * 1e6)}

    # 3. emitter ratio N: gain from amplifier offset to VREF is K(N)
    rows = []
    for nn in (2, 4, 8, 15, 24, 48):
        kk = float(k_expr.subs({VG0: fit_ptat["vg0"], VBE0: fit_ptat["vbe27"], eta: fit_ptat["eta"],
                                N: nn, k: K_B, q: Q_E, T0s: T0}))
        side = math.ceil(math.sqrt(nn + 1))
        rows.append({"n": nn, "k": kk, "offset_gain": kk, "dvbe_mv": float(vt(T0) * np.log(nn) * 1e3),
                     "array": f"{side}x{side} + dummy ring = {(side + 2) ** 2} devices"})
    out["emitter_ratio"] = rows

    # 4. resistors
    area_u1 = r1u["l"] * float(rmodel.split("_")[-1].replace("p", "."))
    area_u2 = r2u["l"] * float(rmodel.split("_")[-1].replace("p", "."))
    tt = np.array([T_MIN, 27.0, T_MAX])
    rf_t = np.interp(tt, t, rf)
    i_t = np.interp(tt, t, dvbe) / r1 / rf_t
    out["resistors"] = {"model": rmodel, "r1_units": n_r1, "r2_units": n_r2,
                        "r1_unit_l": r1u["l"], "r2_unit_l": r2u["l"],
                        "r1_kohm": r1 / 1e3, "r2_kohm": r2 / 1e3,
                        "r1_area_um2": n_r1 * area_u1, "r2_area_um2": n_r2 * area_u2,
                        "branch_ua": (i_t * 1e6).tolist(), "temps": tt.tolist(), "r_factor": rf_t.tolist()}

    # 5. offset budget from measured pair sigmas and the block's own gm
    devs = {"pair": device_params("bandgap", "XMP1"), "load": device_params("bandgap", "XMN1A"),
            "mirror": device_params("bandgap", "XM1")}
    dev_names = {"xmp1": "pfet", "xmn1a": "nfet", "xm1": "pfet", "xm3": "pfet", "xm4": "pfet", "xm0": "pfet",
                 "xmcsa": "nfet"}
    path = instance_paths("bandgap")       # xm1 -> xmir.xm1 (the sub-block it sits in)
    probes = "\n".join(
        f'echo "@r dev={n} ' + " ".join(f"{q}=$&@m.xdut.{path[n]}.msky130_fd_pr__{k}_g5v0d10v5[{q}]"
                                         for q in ("id", "gm", "gds")) + '"' for n, k in dev_names.items())
    blk = run(fill("hand_block.spice", corner="tt", dut=dut_file("bandgap"), vdd=3.3, temp=27,
                   probes=probes, tmax=f"{T_MAX_BLOCK:g}"), "hand_block")
    opv = {r["dev"]: r for r in blk.records if "dev" in r}
    if abs(blk.one("vref_early") - blk.one("vref")) > 1e-3:
        raise RuntimeError("hand_block: the bandgap had not settled at the end of its start-up")
    i_pair = abs(opv["xmp1"]["id"])
    i_load = abs(opv["xmn1a"]["id"])
    i_mir = abs(opv["xm1"]["id"])
    pr = run(fill("hand_pairs.spice", wp=devs["pair"]["w"], lp=devs["pair"]["l"], mp=devs["pair"]["m"],
                  ip=i_pair, wn=devs["load"]["w"], ln=devs["load"]["l"], mn=devs["load"]["m"],
                  **{"in": i_load}, wm=devs["mirror"]["w"], lm=devs["mirror"]["l"], mm=devs["mirror"]["m"],
                  im=i_mir, rmodel=rmodel, rl=r1u["l"], seeds=PAIR_SEEDS), "hand_pairs")
    s = {k: float(np.std(pr.all(k), ddof=1)) for k in ("dp", "dn", "dm", "dq", "dr")}
    gm_p, gm_n, gm_m = abs(opv["xmp1"]["gm"]), abs(opv["xmn1a"]["gm"]), abs(opv["xm1"]["gm"])
    vos_pair = s["dp"]
    vos_load = s["dn"] * gm_n / gm_p      # the stack's Vgs spread referred through its gm
    d12 = gm_m / i_mir * s["dm"]           # M1 vs M2 current mismatch
    d3 = gm_m / i_mir * s["dm"] / math.sqrt(2) * math.sqrt(1.5)   # M3 against the mean of M1, M2
    dvbe27 = float(dvbe[i27])
    terms = {
        "amplifier pair": k_sch * vos_pair,
        "amplifier load": k_sch * vos_load,
        "mirror M1/M2": k_sch * float(vt(T0)) * d12,
        "mirror M3": k_sch * dvbe27 * d3,
        "pnp Q1/Q2": k_sch * s["dq"] * math.sqrt((1 + 1 / n_ratio) / 2),
        "R2/R1 ratio": k_sch * dvbe27 * s["dr"] / math.sqrt(2) * math.sqrt(1 / n_r1 + 1 / n_r2),
    }
    total = math.sqrt(sum(v ** 2 for v in terms.values()))
    vref0 = out["balance"]["vref27_schematic"]
    out["offset"] = {"pair_sigma_mv": {k: v * 1e3 for k, v in s.items() if k != "dr"},
                     "res_unit_pair_sigma_pct": s["dr"] * 100,
                     "gm_us": {"pair": gm_p * 1e6, "load": gm_n * 1e6, "mirror": gm_m * 1e6},
                     "currents_ua": {"pair": i_pair * 1e6, "load": i_load * 1e6, "mirror": i_mir * 1e6},
                     "gain_vos_to_vref": k_sch,
                     "terms_mv": {k: v * 1e3 for k, v in terms.items()},
                     "sigma_vref_mv": total * 1e3, "sigma_vref_pct": total / vref0 * 100,
                     "target_pct": SIGMA_TARGET_PCT,
                     "areas_um2": {k: d["w"] * d["l"] * d["m"] for k, d in devs.items()}}

    # 6. headroom at 2.5 V and -40 C, Iq budget, PSRR estimate, start-up
    jobs = []
    for corner in ("ss", "ff", "tt"):
        for temp in (-40, 27, 125):
            for vdd in (2.5, 5.5):
                jobs.append((fill("hand_devices.spice", corner=corner, temp=temp, vdd=vdd,
                                  wp=devs["pair"]["w"], lp=devs["pair"]["l"], mp=devs["pair"]["m"], ip=i_pair,
                                  wn=devs["load"]["w"], ln=devs["load"]["l"], mn=devs["load"]["m"], **{"in": i_load},
                                  wc=device_params("bandgap", "XMS2A")["w"], lc=device_params("bandgap", "XMS2A")["l"]),
                             f"hand_dev_{corner}_{temp}_{vdd}".replace("-", "m").replace(".", "p")))
    res = run_many(jobs, label="hand devices", progress=progress)
    dv = {}
    for (deck, name), r in zip(jobs, res):
        _, corner, temp, vdd = name.split("_")[1:]
        dv[(corner, temp.replace("m", "-"), vdd.replace("p", "."))] = r.records[0]
    vbe_cold = float(np.interp(-40, t, vbe1))
    head = {}
    for corner in ("ss", "ff", "tt"):
        vsg = dv[(corner, "-40", "2.5")]["vsg_p"]
        head[corner] = {"vsg_pair_cold": vsg, "vdd_min_amp": vbe_cold + vsg + 0.2}
    out["headroom"] = {"vbe_cold": vbe_cold, "tail_vsd_allowance": 0.2, "corners": head,
                       "vref_plus_vsd_out": vref0 + 0.3,
                       "worst_vdd_min": max(h["vdd_min_amp"] for h in head.values())}
    ids = {k: abs(v["id"]) for k, v in opv.items()}
    chain = {f"{c} {t_} {v}V": abs(r["ichain"]) * 1e6 for (c, t_, v), r in dv.items()}
    iq = 3 * ids["xm1"] + ids["xm0"] + ids["xm4"]
    out["iq"] = {"branch_ua": ids["xm1"] * 1e6, "m0_ua": ids["xm0"] * 1e6, "tail_ua": ids["xm4"] * 1e6,
                 "core_total_ua": iq * 1e6, "chain_ua": chain,
                 "iq_5v5_worst_ua": iq * 1e6 * float(max(1 / rf_t)) + max(chain.values()),
                 "measured_idd_ua": abs(blk.one("idd")) * 1e6}
    gds3 = abs(opv["xm3"]["gds"])
    # M3's drain sits at VREF, M1's at VBE1: the mirror gives I3 = I1 (1 - gds dVsd / I), which
    # scales the effective K.  The resistor ratio that lands the effective K on the chosen one:
    mirror_err = gds3 * (vref0 - float(vbe1[i27])) / ids["xm3"]
    b = out["balance"]
    b["mirror_ratio_error_pct"] = -mirror_err * 100
    b["k_effective_schematic"] = k_sch * (1 - mirror_err)
    b["tc_effective"] = tc_model(b["k_effective_schematic"])
    b["r2_r1_for_min_k"] = b["k_min_tc"] / (1 - mirror_err)
    b["r2_unit_l_for_min_k"] = _unit_length_for((b["r2_r1_for_min_k"] * r1 - r_trim0) / n_r2, rmodel, r2u["l"],
                                                 rvals[r2u["l"]])
    re3 = float(vt(T0)) / ids["xm3"]
    out["psrr"] = {"gds3_ns": gds3 * 1e9, "r_out_kohm": (r2 + re3) / 1e3,
                   "psrr_dc_db": float(-20 * np.log10(gds3 * (r2 + re3)))}
    out["startup"] = {"chain_ua_range": [min(chain.values()), max(chain.values())]}
    return out


def main() -> bool:
    out = analyse()
    try:
        from .ldo_hand import ldo_hand

        out["ldo"] = ldo_hand()
    except ImportError:
        out["ldo"] = None
    BUILD.mkdir(exist_ok=True)
    (BUILD / "hand.json").write_text(json.dumps(out, indent=1, default=float))
    from .portnotes import render

    render(out)
    b, o = out["balance"], out["offset"]
    print(f"dVBE 27C {out['pnp']['dvbe27_mv']:.2f} mV vs kT/q ln{out['pnp']['n']} "
          f"{out['pnp']['dvbe27_theory_mv']:.2f} mV ({out['pnp']['dvbe_err_pct']:+.2f} %)")
    print(f"K zero-slope {b['k_zero_slope']:.3f}; min box TC at K {b['k_min_tc']:.3f} "
          f"({b['tc_min']:.1f} ppm/C; {b['tc_min_ptat_current']:.1f} with a truly PTAT current); "
          f"schematic {b['k_schematic']:.3f} (effective {b['k_effective_schematic']:.3f}, mirror "
          f"{b['mirror_ratio_error_pct']:+.2f} %, TC {b['tc_effective']:.1f}); "
          f"R2 unit L for the min-TC K: {b['r2_unit_l_for_min_k']:.3f} um")
    print(f"sigma(VREF) hand {o['sigma_vref_mv']:.2f} mV = {o['sigma_vref_pct']:.2f} % "
          f"(target {o['target_pct']} %): " + ", ".join(f"{k} {v:.2f}" for k, v in o["terms_mv"].items()))
    print(f"headroom: worst VDD min {out['headroom']['worst_vdd_min']:.2f} V; "
          f"Iq core {out['iq']['core_total_ua']:.2f} uA; PSRR(DC) est {out['psrr']['psrr_dc_db']:.0f} dB")
    return True
