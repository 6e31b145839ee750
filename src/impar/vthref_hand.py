"""Hand analysis of the threshold-difference reference `vthref` (issue 13), as code.

Kit data come from the runner (tests/cases/vthref_hand_*.spice); nothing here is a
typed device figure.  The topology (docs/port-notes.md, section "vthref"):

    VREF = VGS(M1, g5v0d10v5, I) - VGS(M2, nfet_03v3_nvt stack, I),   I = VREF / R

M1 is a diode-connected thick-oxide NMOS (VTH about 0.8 V), M2 a source follower made
of N nvt devices in series (the nvt's L stops at 0.9 um, so a series stack is the
long-channel device the kit does not bin), its gates on M1's drain n1, under an nvt
cascode (L 0.5, gate on n1 too) whose drain is the diode of a PMOS mirror; the mirror
returns M2's current into M1 through a cascoded output.  R (res_xhigh_po) from VREF to
ground sets I.  A weak pull-up chain and two NMOS start the loop from the zero-current
state and are released by n1.

`analyse()` returns every number (and the sizes it chose); `main()` writes
build/vthref_hand.json.  The port notes render it (impar.portnotes).
"""
from __future__ import annotations

import json
import math

import numpy as np

from .ngspice import BUILD, NgspiceError, fill, run, run_many

T_MIN, T_MAX = -40.0, 125.0
TEMPS = [-40, -20, 0, 20, 27, 50, 75, 100, 125]
CORNERS = ("tt", "ss", "ff")
VDD_MIN, VDD_MAX = 3.0, 3.6
SEEDS = 40
RES_TC1, RES_TC2 = -2.47e-3, 2.7e-6      # intended res_xhigh_po tempco (kit model card, tnom 25 C)

# The topology's choices (reasons in the port notes); W1 is solved, R follows from it.
DESIGN = {
    "ib": 0.5e-6,                          # per branch: Iq target 5 uA, R area, start-up speed
    "nvt": {"n": 8, "w": 40.0, "l": 0.9},  # stack: longest binned L, 8 in series
    "casc": {"w": 80.0, "l": 0.5},         # nvt cascode on top of the stack (VTH < 0 at L 0.5)
    "m1_l": 8.0,                           # M1 length (W1 solved for the TC balance)
    "mirror": {"w": 4.0, "l": 16.0},       # PMOS mirror MP1 (diode) / MP2
    "chain": {"n": 4, "w": 0.42, "l": 20.0},       # start-up pull-up, gates at 0
    "ms2": {"w": 4.0, "l": 1.0},           # release: gate on n1, pulls the start-up node low
    "ms1": {"w": 1.0, "l": 1.0},           # injection: VDD into n1 while the start-up node is high
    "res": {"model": "res_xhigh_po_0p35", "units": 8},
}
W1_GRID = np.round(np.arange(2.5, 8.01, 0.5), 3)
NVT_LS = (0.5, 0.6, 0.7, 0.8, 0.9)
G5_LS = (0.5, 1.0, 2.0, 4.0, 8.0, 20.0)
NVT_L_PROBES = (0.91,)                     # just past the last bin: must fail
VDS_SAT_MIN = 0.1                          # a subthreshold device saturates at ~4 Vt
VSD_MARGIN = 0.1                           # above the PMOS's own vdsat (model's value)


def res_factor(t_c):
    """R(T)/R(27 C) of res_xhigh_po with its intended tempco."""
    dt, d0 = np.asarray(t_c, dtype=float) - 25.0, 2.0
    return (1 + RES_TC1 * dt + RES_TC2 * dt ** 2) / (1 + RES_TC1 * d0 + RES_TC2 * d0 ** 2)


def box_tc(t_c, v) -> float:
    t_c, v = np.asarray(t_c, float), np.asarray(v, float)
    return float((v.max() - v.min()) / np.interp(27, t_c, v) / (t_c.max() - t_c.min()) * 1e6)


def stack_lines(d: dict = DESIGN) -> str:
    """The nvt stack M2 (gates on g2 = n1 - DV2) under its cascode MT (gate on n1)."""
    n, w, l = d["nvt"]["n"], d["nvt"]["w"], d["nvt"]["l"]
    nodes = ["vref"] + [f"m2n{i}" for i in range(1, n)] + ["st"]
    lines = [f"XM2_{i} {nodes[i + 1]} g2 {nodes[i]} 0 sky130_fd_pr__nfet_03v3_nvt W={w:g} L={l:g} m=1 mult=1"
             for i in range(n)]
    lines.append(f"XMT d n1 st 0 sky130_fd_pr__nfet_03v3_nvt W={d['casc']['w']:g} L={d['casc']['l']:g} m=1 mult=1")
    return "\n".join(lines)


def chain_lines(d: dict = DESIGN) -> str:
    c = d["chain"]
    nodes = ["vdd"] + [f"c{i}" for i in range(1, c["n"])] + ["cbot"]
    return "\n".join(f"XC{i} {nodes[i + 1]} 0 {nodes[i]} vdd sky130_fd_pr__pfet_g5v0d10v5 W={c['w']:g} L={c['l']:g} "
                     "m=1 mult=1" for i in range(c["n"]))


# ------------------------------------------------------------------ kit data
def kit_vth(progress: bool = True) -> dict:
    """VTH of nvt and g5v0d10v5 NMOS (W 10 um) against L and temperature (tt)."""
    devs, probes = [], []
    for l in NVT_LS:
        n = f"xn{int(l * 100)}"
        devs.append(f"{n.upper()} dl g 0 0 sky130_fd_pr__nfet_03v3_nvt W=10 L={l:g} m=1 mult=1")
        probes.append(f'  echo "@r dev=nvt l={l:g} temp=$t vth=$&@m.{n}.msky130_fd_pr__nfet_03v3_nvt[vth]"')
    for l in G5_LS:
        n = f"xg{int(l * 100)}"
        devs.append(f"{n.upper()} dl g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L={l:g} m=1 mult=1")
        probes.append(f'  echo "@r dev=g5 l={l:g} temp=$t vth=$&@m.{n}.msky130_fd_pr__nfet_g5v0d10v5[vth]"')
    jobs = [(fill("vthref_hand_vth.spice", corner=c, devices="\n".join(devs), probes="\n".join(probes),
                  temps="-40 27 125"), f"vthref_hand_vth_{c}") for c in ("tt",)]
    # the nvt's last bin: a device just past it must find no model
    for l in NVT_L_PROBES:
        jobs.append((fill("vthref_hand_vth.spice", corner="tt",
                          devices=f"XNP dl g 0 0 sky130_fd_pr__nfet_03v3_nvt W=10 L={l:g} m=1 mult=1",
                          probes=f'  echo "@r dev=nvt l={l:g} temp=$t vth=$&@m.xnp.msky130_fd_pr__nfet_03v3_nvt[vth]"',
                          temps="27"), f"vthref_hand_vth_probe_{int(l * 100)}"))
    res = run_many(jobs, BUILD / "sim" / "vthref_hand", label="vthref kit VTH", progress=progress, keep_going=True)
    out: dict = {"corners": {}, "nvt_l_probe": {}}
    for c, r in zip(("tt",), res):
        if r.error:
            raise NgspiceError(r.error)
        tab: dict = {}
        for rec in r.records:
            tab.setdefault(rec["dev"], {}).setdefault(f"{rec['l']:g}", {})[f"{rec['temp']:g}"] = rec["vth"]
        out["corners"][c] = tab
    for l, r in zip(NVT_L_PROBES, res[1:]):
        out["nvt_l_probe"][f"{l:g}"] = "model found" if not r.error else "no model bin"
    tt = out["corners"]["tt"]
    dvth = {}
    for l in ("0.9",):
        for lg in ("8", "4"):
            d = {t: tt["g5"][lg][t] - tt["nvt"][l][t] for t in ("-40", "27", "125")}
            dvth[f"g5 L{lg} - nvt L{l}"] = {"27": d["27"], "slope_mv_per_k": (d["125"] - d["-40"]) / 165 * 1e3}
    out["dvth"] = dvth
    out["slopes_mv_per_k"] = {f"{dev} L{l}": (v["125"] - v["-40"]) / 165 * 1e3
                              for dev in ("nvt", "g5") for l, v in tt[dev].items()}
    nv = tt["nvt"]
    out["nvt_dvth_dl_mv_per_um"] = (nv["0.9"]["27"] - nv["0.8"]["27"]) / 0.1 * 1e3
    out["nvt_vth_l09_minus_l05_mv"] = (nv["0.9"]["27"] - nv["0.5"]["27"]) * 1e3
    out["g5_dvth_dl_mv_per_um"] = (tt["g5"]["8"]["27"] - tt["g5"]["4"]["27"]) / 4 * 1e3
    return out


# ------------------------------------------------------------------ TC balance
def _core_curves(corner: str, w1s, d: dict = DESIGN, tag: str = "") -> dict:
    r = run(fill("vthref_hand_core.spice", corner=corner, stack=stack_lines(d), w1s=" ".join(f"{w:g}" for w in w1s),
                 l1=f"{d['m1_l']:g}", ib=f"{d['ib']:g}", kr=1, temps=" ".join(map(str, TEMPS)), vd=2),
            f"vthref_hand_core_{corner}{tag}", BUILD / "sim" / "vthref_hand")
    curves: dict = {}
    for rec in r.records:
        curves.setdefault((round(rec["w1"], 4), rec["model"]), []).append((rec["t"], rec["vref"], rec["n1"], rec["top"]))
    return {k: np.array(v) for k, v in curves.items()}


def balance(progress: bool = True, d: dict = DESIGN) -> dict:
    """W1 for the least worst box TC of the two resistor models (library: flat R, I
    constant; intended tempco: I = VREF/R(T)), from a grid interpolated in W1."""
    curves = _core_curves("tt", W1_GRID, d)
    t = np.array(TEMPS, float)
    grid = []
    for w in W1_GRID:
        lib, rtc = curves[(round(w, 4), "lib")][:, 1], curves[(round(w, 4), "rtc")][:, 1]
        grid.append((w, box_tc(t, lib), box_tc(t, rtc), float(np.interp(27, t, lib))))
    fine = np.round(np.arange(W1_GRID[0], W1_GRID[-1] + 1e-9, 0.05), 3)

    def interp_curve(model, w):
        i = min(np.searchsorted(W1_GRID, w, side="right") - 1, len(W1_GRID) - 2)
        a, b = W1_GRID[i], W1_GRID[i + 1]
        f = (w - a) / (b - a)
        return (1 - f) * curves[(round(a, 4), model)][:, 1] + f * curves[(round(b, 4), model)][:, 1]

    worst = [max(box_tc(t, interp_curve("lib", w)), box_tc(t, interp_curve("rtc", w))) for w in fine]
    w1 = float(fine[int(np.argmin(worst))])
    only_lib = float(fine[int(np.argmin([box_tc(t, interp_curve("lib", w)) for w in fine]))])
    only_rtc = float(fine[int(np.argmin([box_tc(t, interp_curve("rtc", w)) for w in fine]))])
    return {"grid": grid, "w1": w1, "w1_best_library": only_lib, "w1_best_res_tempco": only_rtc,
            "tc_interp_at_w1": float(min(worst))}


def corners_at(w1: float, d: dict = DESIGN) -> dict:
    """VREF(T) of the core at W1 in tt/ss/ff, both resistor models."""
    # process corners, and the resistor corners hl/lh (R +-15 %, the current -+15 %) at tt
    cases = [(c, c, 1.0) for c in CORNERS] + [("tt R+15%", "tt", 1 / 1.15), ("tt R-15%", "tt", 1 / 0.85)]
    jobs = [(fill("vthref_hand_core.spice", corner=c, stack=stack_lines(d), w1s=f"{w1:g}", l1=f"{d['m1_l']:g}",
                  ib=f"{d['ib']:g}", kr=f"{kr:.6g}", temps=" ".join(map(str, TEMPS)), vd=2),
             f"vthref_hand_core_{c}_w1_{i}") for i, (_, c, kr) in enumerate(cases)]
    res = run_many(jobs, BUILD / "sim" / "vthref_hand", label="vthref core corners", progress=False)
    t = np.array(TEMPS, float)
    out = {}
    for (c, _, _), r in zip(cases, res):
        for model in ("lib", "rtc"):
            rows = np.array([(x["t"], x["vref"], x["n1"], x["top"]) for x in r.records if x["model"] == model])
            out[f"{c} {model}"] = {"tc_ppm": box_tc(rows[:, 0], rows[:, 1]),
                                   "vref27": float(np.interp(27, rows[:, 0], rows[:, 1])),
                                   "vref_min": float(rows[:, 1].min()), "vref_max": float(rows[:, 1].max()),
                                   "curve": rows[:, 1].tolist()}
    out["temps"] = t.tolist()
    return out


def sensitivities(w1: float, d: dict = DESIGN) -> dict:
    r = run(fill("vthref_hand_sens.spice", corner="tt", stack=stack_lines(d), w1=f"{w1:g}", l1=f"{d['m1_l']:g}",
                 ib=f"{d['ib']:g}", vd=2), "vthref_hand_sens", BUILD / "sim" / "vthref_hand")
    by = {(x["what"], x["x"]): x for x in r.records}
    s_lni = (by[("k", 1.25)]["vref"] - by[("k", 0.8)]["vref"]) / math.log(1.25 / 0.8)
    dibl = (by[("vd", 2.5)]["vref"] - by[("vd", 1.5)]["vref"]) / 1.0
    d1 = (by[("dv1", 0.01)]["vref"] - by[("dv1", 0.0)]["vref"]) / 0.01
    d2 = (by[("dv2", 0.01)]["vref"] - by[("dv2", 0.0)]["vref"]) / 0.01
    return {"dvref_dlni_mv": s_lni * 1e3, "dvref_dvtop_mv_per_v": dibl * 1e3,
            "psrr_dc_est_db": float(-20 * math.log10(abs(dibl))) if dibl else math.inf,
            "dvref_dvth_m1": d1, "dvref_dvth_nvt": d2}


# ------------------------------------------------------------------ mismatch
def spread(w1: float, progress: bool = True, d: dict = DESIGN) -> dict:
    jobs = [(fill("vthref_hand_mc.spice", corner=c, stack=stack_lines(d), w1=f"{w1:g}", l1=f"{d['m1_l']:g}",
                  ib=f"{d['ib']:g}", wp=f"{d['mirror']['w']:g}", lp=f"{d['mirror']['l']:g}", seeds=SEEDS),
             f"vthref_hand_mc_{c}") for c in ("tt_mm", "mc")]
    res = run_many(jobs, BUILD / "sim" / "vthref_hand", label="vthref hand MC", progress=progress)
    out = {}
    for c, r in zip(("mismatch", "process"), res):
        v, di = np.array(r.all("vref")), np.array(r.all("dimir"))
        out[c] = {"sigma_vref_mv": float(np.std(v, ddof=1) * 1e3), "mean_vref": float(np.mean(v)),
                  "sigma_mirror_pct": float(np.std(di, ddof=1) * 100)}
    return out


# ------------------------------------------------------------------ headroom, start-up
def headroom(w1: float, d: dict = DESIGN, progress: bool = True) -> dict:
    ib = d["ib"]
    jobs = [(fill("vthref_hand_head.spice", corner=c, stack=stack_lines(d), w1=f"{w1:g}", l1=f"{d['m1_l']:g}",
                  ib=f"{ib:g}", wp=f"{d['mirror']['w']:g}", lp=f"{d['mirror']['l']:g}", chain=chain_lines(d),
                  ws2=f"{d['ms2']['w']:g}", ls2=f"{d['ms2']['l']:g}", temps="-40 27 125",
                  vdds=f"{VDD_MIN:g} {VDD_MAX:g}"), f"vthref_hand_head_{c}") for c in CORNERS]
    res = run_many(jobs, BUILD / "sim" / "vthref_hand", label="vthref headroom", progress=progress)
    rows = []
    for c, r in zip(CORNERS, res):
        for x in r.records:
            # branch 2: VDD - VSG(MP1) must leave the cascode MT its saturation above the stack top
            v2 = x["vsgp"] + x["top"] + VDS_SAT_MIN
            # branch 1: MP2 from VDD into n1 must stay saturated
            v1 = x["n1"] + abs(x["vdsatp"]) + VSD_MARGIN
            rows.append({"corner": c, "temp": x["temp"], "vdd": x["vdd"], "vsgp": x["vsgp"],
                         "vdsatp": abs(x["vdsatp"]), "n1": x["n1"], "top": x["top"], "vref": x["vref"],
                         "vdd_min_branch2": v2, "vdd_min_branch1": v1, "imir_ua": abs(x["imir"]) * 1e6,
                         "ichain_ua": abs(x["ichain"]) * 1e6, "ims2_ua": abs(x["ims2"]) * 1e6})
    at_min = [r for r in rows if r["vdd"] == VDD_MIN]
    # mirror output against supply (drain held at n1): the current error per volt
    lam = []
    for c in CORNERS:
        for t in (-40.0, 27.0, 125.0):
            a = next(r for r in rows if (r["corner"], r["temp"], r["vdd"]) == (c, t, VDD_MIN))
            b = next(r for r in rows if (r["corner"], r["temp"], r["vdd"]) == (c, t, VDD_MAX))
            lam.append((b["imir_ua"] / a["imir_ua"] - 1) / (VDD_MAX - VDD_MIN))
    return {"rows": rows,
            "worst_vdd_min": max(max(r["vdd_min_branch1"], r["vdd_min_branch2"]) for r in at_min),
            "mirror_di_per_v_pct": float(max(lam) * 100),
            # the highest nvt terminal: MT's drain under the PMOS diode, VDD - VSG(MP1)
            "nvt_max_v": max(r["vdd"] - r["vsgp"] for r in rows if r["vdd"] == VDD_MAX),
            "chain_ua": [min(r["ichain_ua"] for r in rows), max(r["ichain_ua"] for r in rows)],
            "release_ratio_min": min(r["ims2_ua"] / r["ichain_ua"] for r in rows)}


def resistor(vref27: float, d: dict = DESIGN) -> dict:
    """Unit length of the R units for I = ib at 27 C (the kit's R(L), measured)."""
    model, n = d["res"]["model"], d["res"]["units"]
    target = vref27 / d["ib"] / n
    ls = (20.0, 40.0)
    r = run(fill("hand_res.spice", model=model, ls=" ".join(f"{l:g}" for l in ls), temps="27"), "vthref_hand_res",
            BUILD / "sim" / "vthref_hand")
    vals = {rec["l"]: rec["r"] for rec in r.records}
    r1, r2 = vals[ls[0]], vals[ls[1]]
    l_unit = ls[0] + (target - r1) * (ls[1] - ls[0]) / (r2 - r1)
    return {"model": model, "units": n, "unit_l": round(float(l_unit), 2), "unit_kohm": target / 1e3,
            "total_mohm": target * n / 1e6, "ohm_per_um": (r2 - r1) / (ls[1] - ls[0]),
            "area_um2": n * round(float(l_unit), 2) * float(model.split("_")[-1].replace("p", "."))}


# ------------------------------------------------------------------ analysis
def analyse(progress: bool = True) -> dict:
    d = DESIGN
    out: dict = {"design": d}
    out["kit"] = kit_vth(progress)
    b = balance(progress)
    out["balance"] = b
    w1 = b["w1"]
    out["corners"] = corners_at(w1)
    out["sens"] = sensitivities(w1)
    out["spread"] = spread(w1, progress)
    out["headroom"] = headroom(w1, progress=progress)
    vref27 = out["corners"]["tt lib"]["vref27"]
    out["resistor"] = resistor(vref27)
    s = out["sens"]["dvref_dlni_mv"] * 1e-3
    sm, sp_ = out["spread"]["mismatch"], out["spread"]["process"]
    terms = {"M1 and nvt stack (VTH, beta)": sm["sigma_vref_mv"],
             "PMOS mirror (dI/I times dVREF/dlnI)": s * sm["sigma_mirror_pct"] / 100 * 1e3}
    total = math.sqrt(sum(v ** 2 for v in terms.values()))
    out["offset"] = {"terms_mv": terms, "sigma_mismatch_mv": total, "sigma_process_mv": sp_["sigma_vref_mv"],
                     "sigma_total_mv": math.hypot(total, sp_["sigma_vref_mv"]),
                     "sigma_total_pct": math.hypot(total, sp_["sigma_vref_mv"]) * 1e-3 / vref27 * 100}
    # supply rejection at DC: the stack top follows VDD (composite DIBL) and the mirror's
    # output current moves with VDD - n1 (times dVREF/dlnI)
    sens = out["sens"]
    mir = s * out["headroom"]["mirror_di_per_v_pct"] / 100
    sens["dvref_dvdd_mv_per_v"] = (abs(sens["dvref_dvtop_mv_per_v"]) * 1e-3 + abs(mir)) * 1e3
    sens["psrr_dc_est_db"] = float(-20 * math.log10(sens["dvref_dvdd_mv_per_v"] * 1e-3))
    # supply current: two branches, the cascode bias, the start-up chain (released)
    tt = np.array(TEMPS, float)
    i_rtc = d["ib"] / res_factor(tt)
    iq = {"branches_ua": 2 * d["ib"] * 1e6, "chain_max_ua": out["headroom"]["chain_ua"][1],
          "rtc_factor_range": [float(i_rtc.min() / d["ib"]), float(i_rtc.max() / d["ib"])]}
    iq["total_ua"] = iq["branches_ua"] + iq["chain_max_ua"]
    iq["total_rtc_hot_ua"] = iq["branches_ua"] * iq["rtc_factor_range"][1] + iq["chain_max_ua"]
    out["iq"] = iq
    out["vref27"] = vref27
    return out


def main() -> bool:
    h = analyse()
    BUILD.mkdir(exist_ok=True)
    (BUILD / "vthref_hand.json").write_text(json.dumps(h, indent=1, default=float))
    b, c, o = h["balance"], h["corners"], h["offset"]
    print(f"W1 = {b['w1']:g} um (L {DESIGN['m1_l']:g}); VREF(tt 27) {h['vref27']:.4f} V; box TC "
          + ", ".join(f"{k} {v['tc_ppm']:.0f}" for k, v in c.items() if k != "temps") + " ppm/C")
    print(f"dVREF/dlnI {h['sens']['dvref_dlni_mv']:.1f} mV; PSRR(DC) est {h['sens']['psrr_dc_est_db']:.0f} dB; "
          f"sigma {o['sigma_total_mv']:.2f} mV ({o['sigma_total_pct']:.2f} %); VDD min {h['headroom']['worst_vdd_min']:.2f} V; "
          f"Iq {h['iq']['total_ua']:.2f} uA; R units L {h['resistor']['unit_l']} um")
    return True


if __name__ == "__main__":
    import sys

    sys.exit(0 if main() else 1)


# ------------------------------------------------------------------ port notes
def portnote_values(h: dict) -> dict:
    """The numbers of the port notes' vthref section (keys vt_*)."""
    d, k, b, c, s, o, hd, iq, r = (h["design"], h["kit"], h["balance"], h["corners"], h["sens"], h["offset"],
                                   h["headroom"], h["iq"], h["resistor"])
    tt = k["corners"]["tt"]
    v = {"vt_w1": b["w1"], "vt_l1": d["m1_l"], "vt_n": d["nvt"]["n"], "vt_w2": d["nvt"]["w"], "vt_l2": d["nvt"]["l"],
         "vt_wc": d["casc"]["w"], "vt_lc": d["casc"]["l"], "vt_ib": d["ib"] * 1e6,
         "vt_wp": d["mirror"]["w"], "vt_lp": d["mirror"]["l"],
         "vt_w1_lib": b["w1_best_library"], "vt_w1_rtc": b["w1_best_res_tempco"],
         "vt_vref27": h["vref27"], "vt_s": s["dvref_dlni_mv"], "vt_dibl": s["dvref_dvtop_mv_per_v"],
         "vt_dvdd": s["dvref_dvdd_mv_per_v"], "vt_psrr": s["psrr_dc_est_db"],
         "vt_d1": s["dvref_dvth_m1"], "vt_d2": s["dvref_dvth_nvt"],
         "vt_sig_mm": o["sigma_mismatch_mv"], "vt_sig_pr": o["sigma_process_mv"], "vt_sig": o["sigma_total_mv"],
         "vt_sig_pct": o["sigma_total_pct"], "vt_mir_pct": h["spread"]["mismatch"]["sigma_mirror_pct"],
         "vt_vddmin": hd["worst_vdd_min"], "vt_nvtmax": hd["nvt_max_v"], "vt_lam": hd["mirror_di_per_v_pct"],
         "vt_ch_lo": hd["chain_ua"][0], "vt_ch_hi": hd["chain_ua"][1], "vt_rel": hd["release_ratio_min"],
         "vt_iq": iq["total_ua"], "vt_iq_hot": iq["total_rtc_hot_ua"],
         "vt_ru": r["units"], "vt_rl": r["unit_l"], "vt_rtot": r["total_mohm"], "vt_rarea": r["area_um2"],
         "vt_probe": ", ".join(f"L = {l} um: {x}" for l, x in k["nvt_l_probe"].items()),
         "vt_dldl": k["nvt_dvth_dl_mv_per_um"], "vt_l59": k["nvt_vth_l09_minus_l05_mv"],
         "vt_dsum": s["dvref_dvth_m1"] + s["dvref_dvth_nvt"],
         "vt_dvth27": k["dvth"]["g5 L8 - nvt L0.9"]["27"], "vt_dvth_slope": k["dvth"]["g5 L8 - nvt L0.9"]["slope_mv_per_k"],
         "vt_seeds": SEEDS}
    v["vt_vth_rows"] = "\n".join(
        f"| {dev} | {l} | {x['-40']:.3f} | {x['27']:.3f} | {x['125']:.3f} | {k['slopes_mv_per_k'][f'{dev} L{l}']:.2f} |"
        for dev, name in (("nvt", "nvt"), ("g5", "g5")) for l, x in tt[dev].items())
    v["vt_tc_rows"] = "\n".join(f"| {key} | {x['vref27']:.4f} | {x['tc_ppm']:.0f} |"
                                for key, x in c.items() if key != "temps")
    v["vt_grid_rows"] = "\n".join(f"| {w:g} | {lib:.0f} | {rtc:.0f} | {v27:.4f} |" for w, lib, rtc, v27 in b["grid"])
    v["vt_term_rows"] = "\n".join(f"| {name} | {x:.2f} |" for name, x in o["terms_mv"].items())
    v["vt_head_rows"] = "\n".join(
        f"| {x['corner']} | {x['temp']:g} | {x['vsgp']:.3f} | {x['top']:.3f} | {x['vdd_min_branch2']:.2f} | "
        f"{x['n1']:.3f} | {x['vdsatp']:.3f} | {x['vdd_min_branch1']:.2f} |"
        for x in hd["rows"] if x["vdd"] == VDD_MIN)
    v["vt_tc_worst"] = max(x["tc_ppm"] for key, x in c.items() if key != "temps" and "R" not in key)
    v["vt_tc_worst_r"] = max(x["tc_ppm"] for key, x in c.items() if key != "temps")
    v["vt_vref_lo"] = min(x["vref_min"] for key, x in c.items() if key != "temps")
    v["vt_vref_hi"] = max(x["vref_max"] for key, x in c.items() if key != "temps")
    return v
