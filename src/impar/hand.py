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


def leg_small_signal(a: dict, b: dict) -> tuple[float, float]:
    """Transconductance and output conductance of a mirror leg made of two devices in series
    on one gate: `a` from the supply (source side), `b` on top of it (drain side, its drain held
    by the cascode, its body on the supply).  Small-signal parameters as the runner reads them
    (@m...[gm], [gds], [gmbs]; magnitudes).  With n the inner node:

        gm_leg = gm_a + gds_a (gm_b - gm_a) / (gds_a + gm_b + gmbs_b + gds_b)
        g_leg  = gds_a gds_b / (gds_a + gm_b + gmbs_b + gds_b)

    (a short a, gds_a -> inf, gives b alone; a dead b, gds_a -> 0, gives a's gm)."""
    gma, gdsa = abs(a["gm"]), abs(a["gds"])
    gmb, gmbsb, gdsb = abs(b["gm"]), abs(b["gmbs"]), abs(b["gds"])
    den = gdsa + gmb + gmbsb + gdsb
    return gma + gdsa * (gmb - gma) / den, gdsa * gdsb / den


def instance_paths(block: str) -> dict[str, str]:
    """Leaf instance name (lower case) -> its hierarchical path in the block's netlist
    (ngspice's form, e.g. xm1 -> xmir.xm1), for @m.xdut.<path>... device probes."""
    from .flat import flatten
    from .netlist import xschem_netlist

    return {i.name.rsplit(".", 1)[-1]: i.name for i in flatten(xschem_netlist(block).read_text(), block)}


# ------------------------------------------------------------------ analysis
# ------------------------------------------------------------------ the v3 core, numerically
PNP_GRID_A = (0.05e-6, 0.2e-6, 0.8e-6, 3.2e-6)     # unit currents of tests/cases/hand_pnp_grid.spice


def vbe_grid(tag: str = "hand") -> tuple[np.ndarray, np.ndarray]:
    """VBE of one pnp_05v5 unit at the currents PNP_GRID_A against temperature (kit, tt)."""
    r = run(fill("hand_pnp_grid.spice", tag=tag), f"{tag}_pnpgrid")
    d = r.wrdata(f"{tag}_vbegrid")
    return d[:, 0], d[:, 1::2]


class Core:
    """The bandgap core of v3 with an ideal amplifier (it holds e1 = m), the kit's VBE(T, I)
    (interpolated in ln I) and the kit's R(T) of the resistor unit:

        VBE1(I1) = I2 R1 + VBE2,   VBE2 = VBE(Q2 of N units, I2 - VBE2/Rx)
        VREF = VBE3(I3 - VREF/Rc) + (I3 - VREF/Rc) R2

    I1, I2, I3 are the legs M1, M2, M3 (relative errors a1, a2, a3 about the common I);
    vos adds to the amplifier's input; dr scales a resistor string (relative error)."""

    def __init__(self, t, grid, rf, r1, r2, rx, rc, n, vos0: float = 0.0):
        self.t, self.rf = np.asarray(t, float), np.asarray(rf, float)
        self.coef = [np.polyfit(np.log(PNP_GRID_A), row, 2) for row in np.asarray(grid)]
        self.r = {"r1": r1, "r2": r2, "rx": rx, "rc": rc}
        self.n = n
        self.vos0 = vos0            # the amplifier's systematic input offset (V)

    def vbe(self, k: int, i: float, units: float = 1.0) -> float:
        return float(np.polyval(self.coef[k], math.log(max(i, 1e-15) / units)))

    def vref(self, k: int, vos=0.0, a=(0.0, 0.0, 0.0), dr=None, **r) -> tuple[float, float]:
        """(VREF, I) at temperature index k; keyword r overrides a string's resistance (None: absent)."""
        from scipy.optimize import brentq

        rr = {**self.r, **r}
        g = {n: (rr[n] * self.rf[k] * (1 + (dr or {}).get(n, 0.0)) if rr[n] else None) for n in rr}

        def v2_of(i2):
            if g["rx"] is None:
                return self.vbe(k, i2, self.n)
            return brentq(lambda v: v - self.vbe(k, i2 - v / g["rx"], self.n), 0.0, 1.3)

        def loop(i):
            i1, i2 = i * (1 + a[0]), i * (1 + a[1])
            return self.vbe(k, i1) + self.vos0 + vos - i2 * g["r1"] - v2_of(i2)

        i = brentq(loop, 0.02e-6, 40e-6)
        i3 = i * (1 + a[2])

        def out(v):
            ir2 = i3 - (v / g["rc"] if g["rc"] else 0.0)
            return v - ir2 * g["r2"] - self.vbe(k, ir2)

        return brentq(out, 0.3, 2.5), i

    def sweep(self, **kw) -> np.ndarray:
        return np.array([self.vref(k, **kw)[0] for k in range(len(self.t))])

    def box_tc(self, **kw) -> float:
        return box_tc(self.t, self.sweep(**kw))


def analyse(progress: bool = True) -> dict:
    from scipy.optimize import minimize_scalar as _min1

    out: dict = {}
    q1 = device_params("bandgap", "XQ1")
    q2 = device_params("bandgap", "XQ2")
    n_ratio = int(round(q2["m"] / q1["m"]))
    units = {s_: device_params("bandgap", f"X{s_}[0]") for s_ in ("R1", "R2", "Rx", "Rc")}
    counts = {s_: count_instances("bandgap", f"X{s_}[") for s_ in units}
    rmodel = units["R1"]["model"].replace("sky130_fd_pr__", "")
    lt = device_params("bandgap", "XRT0")["l"]
    rvals = resistor_values(rmodel, sorted({u["l"] for u in units.values()} | {lt}))
    rs = {s_: counts[s_] * rvals[units[s_]["l"]] for s_ in units}
    # the trim (issue 14, bandgap_trim) sits at the foot of Rc: at code 000 four of its units are in
    r_trim0 = 4 * rvals[lt]
    rs["Rc"] += r_trim0
    r1, r2 = rs["R1"], rs["R2"]
    k_sch = r2 / r1

    # 1. VBE(T) and dVBE of the kit pair, at the design's branch current (first order: I = dVBE/R1)
    i0 = float(np.log(n_ratio) * vt(T0) / r1)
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

    # 2. first-order PTAT/CTAT balance (the v1/v2 core, VBE3 + K dVBE): symbolic K, box TC
    k_expr, syms, _ = balance_symbolic()
    VG0, VBE0, eta, N, k, q, T0s = syms
    k_sym = float(k_expr.subs({VG0: fit_ptat["vg0"], VBE0: fit_ptat["vbe27"], eta: fit_ptat["eta"],
                               N: n_ratio, k: K_B, q: Q_E, T0s: T0}))
    vt_t = vt(t + 273.15)
    rf = res_factor(rmodel, units["R1"]["l"], t)      # the resistor's modelled tempco
    shift_tc = vt_t * np.log(1 / rf)                   # VBE shift when I ~ dVBE / R(T), not PTAT

    def tc_first(kk):
        return box_tc(t, vbe1 + shift_tc + kk * dvbe)

    k_first = _min1(tc_first, bounds=(k_sym * 0.8, k_sym * 1.2), method="bounded").x
    out["balance"] = {
        "k_symbolic_expr": str(k_expr), "k_zero_slope": k_sym,
        "k_first_order": float(k_first), "tc_first_order": tc_first(k_first),
        "tc_first_order_ptat_current": box_tc(t, vbe1 + _min1(
            lambda kk: box_tc(t, vbe1 + kk * dvbe), bounds=(k_sym * 0.8, k_sym * 1.2), method="bounded").x * dvbe),
        "slope_at_k_sym_uv_per_k": float(np.gradient(vbe1 + k_sym * dvbe, t)[i27] * 1e6)}

    devs = {"pair": device_params("bandgap", "XMP1"), "load": device_params("bandgap", "XMN1A"),
            "mirror": device_params("bandgap", "XM1")}
    # each mirror leg is two equal devices in series since the sigma study (docs/sigma-study.md):
    # Mx from VDD (source side) under MxS (drain side, on the cascode), one gate pg.  The pair deck
    # stacks two such devices per side, and the leg's gm and output conductance are the stack's.
    low = device_params("bandgap", "XM1S")
    if any(low[k] != devs["mirror"][k] for k in ("w", "l", "m")):
        raise RuntimeError("hand: XM1S differs from XM1; hand_pairs.spice stacks two equal devices per leg")
    dev_names = {"xmp1": "pfet", "xmn1a": "nfet", "xm1": "pfet", "xm1s": "pfet", "xm3": "pfet", "xm3s": "pfet",
                 "xm4": "pfet", "xm0": "pfet", "xmcsa": "nfet", "xm3c": "pfet", "xmb": "pfet"}
    path = instance_paths("bandgap")       # xm1 -> xmir.xm1 (the sub-block it sits in)
    probes = "\n".join(
        f'echo "@r dev={n} ' + " ".join(f"{q_}=$&@m.xdut.{path[n]}.msky130_fd_pr__{k_}_g5v0d10v5[{q_}]"
                                         for q_ in ("id", "gm", "gds", "gmbs", "vds")) + '"'
        for n, k_ in dev_names.items())
    blk = run(fill("hand_block.spice", corner="tt", dut=dut_file("bandgap"), vdd=3.3, temp=27,
                   probes=probes, tmax=f"{T_MAX_BLOCK:g}"), "hand_block")
    opv = {r["dev"]: r for r in blk.records if "dev" in r}
    if abs(blk.one("vref_early") - blk.one("vref")) > 1e-3:
        raise RuntimeError("hand_block: the bandgap had not settled at the end of its start-up")
    # the block's own settled state: the amplifier's systematic offset (e1 - m) goes into the core
    # model (its input difference), the block's VREF is the model's check
    voff = blk.one("voff")
    # 3. the v3 core with its curvature correction (Rx) and output divider (Rc), numerically
    tg, grid = vbe_grid()
    if len(tg) != len(t) or np.max(np.abs(tg - t)) > 1e-6:
        raise RuntimeError("hand_pnp_grid and hand_pnp sweep different temperatures")
    core = Core(t, grid, rf, r1, r2, rs["Rx"], rs["Rc"], n_ratio, vos0=-voff)
    v_sch = core.sweep()
    tc_sch = box_tc(t, v_sch)

    def tc_r2(x, **kw):
        return core.box_tc(r2=x * r1, **kw)

    kmin = float(_min1(tc_r2, bounds=(k_sch * 0.9, k_sch * 1.1), method="bounded").x)
    # without the correction: Rx and Rc absent, R2 at its own best (v2's circuit in this model)
    k_plain = float(_min1(lambda x: tc_r2(x, rx=None, rc=None), bounds=(k_first * 0.9, k_first * 1.1),
                          method="bounded").x)
    b = out["balance"]
    b.update({"amp_offset_uv": voff * 1e6, "vref27_block": blk.one("vref"), "k_schematic": k_sch, "tc_schematic": tc_sch, "vref27_schematic": float(v_sch[i27]),
              "k_min_tc": kmin, "tc_min": tc_r2(kmin),
              "k_uncorrected": k_plain, "tc_uncorrected": tc_r2(k_plain, rx=None, rc=None),
              "vref27_uncorrected": float(core.vref(i27, r2=k_plain * r1, rx=None, rc=None)[0]),
              "tc_rx_only": float(_min1(lambda x: tc_r2(x, rc=None), bounds=(k_sch * 0.5, k_sch * 1.5),
                                        method="bounded").fun),
              "vref_curve": v_sch.tolist(), "temps": t.tolist()})
    b["r2_unit_l_for_min_k"] = _unit_length_for(kmin * r1 / counts["R2"], rmodel, units["R2"]["l"],
                                                rvals[units["R2"]["l"]])

    # 4. emitter ratio N: gain from amplifier offset to VREF is K(N) (first order)
    rows = []
    for nn in (2, 4, 8, 15, 24, 48):
        kk = float(k_expr.subs({VG0: fit_ptat["vg0"], VBE0: fit_ptat["vbe27"], eta: fit_ptat["eta"],
                                N: nn, k: K_B, q: Q_E, T0s: T0}))
        side = math.ceil(math.sqrt(nn + 1))
        rows.append({"n": nn, "k": kk, "offset_gain": kk, "dvbe_mv": float(vt(T0) * np.log(nn) * 1e3),
                     "array": f"{side}x{side} + dummy ring = {(side + 2) ** 2} devices"})
    out["emitter_ratio"] = rows

    # 5. resistors
    wres = float(rmodel.split("_")[-1].replace("p", "."))
    tt = np.array([T_MIN, 27.0, T_MAX])
    rf_t = np.interp(tt, t, rf)
    i_t = np.array([core.vref(int(np.argmin(np.abs(t - x))))[1] for x in tt])
    out["resistors"] = {"model": rmodel, "trim_unit_l": lt, "trim0_kohm": r_trim0 / 1e3,
                        **{f"{s_.lower()}_units": counts[s_] for s_ in units},
                        **{f"{s_.lower()}_unit_l": units[s_]["l"] for s_ in units},
                        **{f"{s_.lower()}_kohm": rs[s_] / 1e3 for s_ in units},
                        "area_um2": sum(counts[s_] * units[s_]["l"] * wres for s_ in units) + 7 * lt * wres,
                        "branch_ua": (i_t * 1e6).tolist(), "temps": tt.tolist(), "r_factor": rf_t.tolist()}

    # 6. offset budget: measured pair sigmas, the block's own gm, the core model's gains
    i_pair = abs(opv["xmp1"]["id"])
    i_load = abs(opv["xmn1a"]["id"])
    i_mir = abs(opv["xm1"]["id"])
    pr = run(fill("hand_pairs.spice", wp=devs["pair"]["w"], lp=devs["pair"]["l"], mp=devs["pair"]["m"],
                  ip=i_pair, wn=devs["load"]["w"], ln=devs["load"]["l"], mn=devs["load"]["m"],
                  **{"in": i_load}, wm=devs["mirror"]["w"], lm=devs["mirror"]["l"], mm=devs["mirror"]["m"],
                  im=i_mir, rmodel=rmodel, rl=units["R1"]["l"], seeds=PAIR_SEEDS), "hand_pairs")
    s = {k_: float(np.std(pr.all(k_), ddof=1)) for k_ in ("dp", "dn", "dm", "dq", "dr")}
    gm_p, gm_n = abs(opv["xmp1"]["gm"]), abs(opv["xmn1a"]["gm"])
    gm_m, _ = leg_small_signal(opv["xm1"], opv["xm1s"])
    v0 = core.vref(i27)[0]

    def gain(**kw):     # dVREF per unit of the perturbation (V/V or V per relative error)
        h_ = 1e-3
        return (core.vref(i27, **{k_: (h_ if k_ == "vos" else v) for k_, v in kw.items()})[0] - v0) / h_

    g_vos = gain(vos=1)
    g_a = [gain(a=tuple(1e-3 if j == i else 0.0 for j in range(3))) for i in range(3)]
    g_r = {n: gain(dr={n: 1e-3}) for n in ("r1", "r2", "rx", "rc")}
    vos_pair = s["dp"]
    vos_load = s["dn"] * gm_n / gm_p          # the stack's Vgs spread referred through its gm
    a_one = gm_m / i_mir * s["dm"] / math.sqrt(2)      # one mirror leg's current error (s["dm"]: a pair of stacks)
    r_one = s["dr"] / math.sqrt(2)                      # one resistor unit's error
    n_str = {"r1": counts["R1"], "r2": counts["R2"], "rx": counts["Rx"], "rc": counts["Rc"]}
    terms = {
        "amplifier pair": g_vos * vos_pair,
        "amplifier load": g_vos * vos_load,
        "mirror M1": g_a[0] * a_one, "mirror M2": g_a[1] * a_one, "mirror M3": g_a[2] * a_one,
        "pnp Q1/Q2": g_vos * s["dq"] * math.sqrt((1 + 1 / n_ratio) / 2),
        "resistor strings": math.sqrt(sum((g_r[n] * r_one / math.sqrt(n_str[n])) ** 2 for n in g_r)),
    }
    total = math.sqrt(sum(v ** 2 for v in terms.values()))
    out["offset"] = {"pair_sigma_mv": {k_: v * 1e3 for k_, v in s.items() if k_ != "dr"},
                     "res_unit_pair_sigma_pct": s["dr"] * 100,
                     "gm_us": {"pair": gm_p * 1e6, "load": gm_n * 1e6, "mirror": gm_m * 1e6},
                     "currents_ua": {"pair": i_pair * 1e6, "load": i_load * 1e6, "mirror": i_mir * 1e6},
                     "gain_vos_to_vref": g_vos, "gain_legs_v": g_a, "gain_strings_v": g_r,
                     "terms_mv": {k_: v * 1e3 for k_, v in terms.items()},
                     "sigma_vref_mv": total * 1e3, "sigma_vref_pct": total / v0 * 100,
                     "target_pct": SIGMA_TARGET_PCT,
                     # the mirror leg and the load are stacks of two equal devices
                     "areas_um2": {k_: d["w"] * d["l"] * d["m"] * (2 if k_ in ("mirror", "load") else 1)
                                   for k_, d in devs.items()},
                     "mirror_leg": {"w": devs["mirror"]["w"], "l": devs["mirror"]["l"], "m": devs["mirror"]["m"],
                                    "devices": 2}}

    # 7. headroom at 2.5 V and -40 C, Iq budget, PSRR estimate, start-up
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
                       "vref_plus_vsd_out": v0 + 0.6,
                       "worst_vdd_min": max(h_["vdd_min_amp"] for h_ in head.values())}
    ids = {k_: abs(v["id"]) for k_, v in opv.items()}
    chain = {f"{c} {t_} {v}V": abs(r["ichain"]) * 1e6 for (c, t_, v), r in dv.items()}
    iq = 3 * ids["xm1"] + ids["xm0"] + ids["xm4"] + ids["xmb"]
    out["iq"] = {"branch_ua": ids["xm1"] * 1e6, "m0_ua": ids["xm0"] * 1e6, "tail_ua": ids["xm4"] * 1e6,
                 "bias_ua": ids["xmb"] * 1e6, "core_total_ua": iq * 1e6, "chain_ua": chain,
                 "iq_5v5_worst_ua": iq * 1e6 * float(max(1 / rf_t)) + max(chain.values()),
                 "measured_idd_ua": abs(blk.one("idd")) * 1e6}
    # The cascodes hold M1's and M3's drains (x1, x3) within millivolts of each other, so the
    # mirror's ratio error (gds times the Vsd difference) that v2 had to design around is gone.
    # A leg's Vsd is its stack's (Mx + MxS), its output conductance the stack's:
    _, gds3 = leg_small_signal(opv["xm3"], opv["xm3s"])
    vsd1 = abs(opv["xm1"]["vds"]) + abs(opv["xm1s"]["vds"])
    vsd3 = abs(opv["xm3"]["vds"]) + abs(opv["xm3s"]["vds"])
    mirror_err = gds3 * (vsd1 - vsd3) / ids["xm3"]
    b["mirror_ratio_error_pct"] = mirror_err * 100
    b["vsd_m1_m3_v"] = [vsd1, vsd3]
    b["vsd_stack_v"] = {"m1": abs(opv["xm1"]["vds"]), "m1s": abs(opv["xm1s"]["vds"]),
                        "m3": abs(opv["xm3"]["vds"]), "m3s": abs(opv["xm3s"]["vds"])}
    # output conductance at VREF: M3 under its cascode (body on source: no body effect)
    g_out = gds3 * abs(opv["xm3c"]["gds"]) / abs(opv["xm3c"]["gm"])
    re3 = float(vt(T0)) / ids["xm3"]
    z_vref = 1 / (1 / (r2 + re3) + 1 / rs["Rc"])
    out["psrr"] = {"gds3_ns": gds3 * 1e9, "gout_ps": g_out * 1e12, "z_vref_kohm": z_vref / 1e3,
                   "psrr_dc_uncascoded_db": float(-20 * np.log10(gds3 * z_vref)),
                   "psrr_dc_db": float(-20 * np.log10(g_out * z_vref))}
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
    print(f"first order: K {b['k_first_order']:.3f}, box TC {b['tc_first_order']:.1f} ppm/C; v3 core: "
          f"uncorrected {b['tc_uncorrected']:.1f} ppm/C (VREF {b['vref27_uncorrected']:.3f} V), Rx alone "
          f"{b['tc_rx_only']:.1f}, schematic R2/R1 {b['k_schematic']:.3f}: {b['tc_schematic']:.1f} ppm/C at "
          f"VREF {b['vref27_schematic']:.4f} V; min {b['tc_min']:.1f} at R2/R1 {b['k_min_tc']:.3f} "
          f"(R2 unit L {b['r2_unit_l_for_min_k']:.3f} um); mirror ratio error {b['mirror_ratio_error_pct']:+.3f} %")
    print(f"sigma(VREF) hand {o['sigma_vref_mv']:.2f} mV = {o['sigma_vref_pct']:.2f} % "
          f"(target {o['target_pct']} %): " + ", ".join(f"{k} {v:.2f}" for k, v in o["terms_mv"].items()))
    print(f"headroom: worst VDD min {out['headroom']['worst_vdd_min']:.2f} V; "
          f"Iq core {out['iq']['core_total_ua']:.2f} uA; PSRR(DC) est {out['psrr']['psrr_dc_db']:.0f} dB "
          f"({out['psrr']['psrr_dc_uncascoded_db']:.0f} dB without the cascodes)")
    return True
