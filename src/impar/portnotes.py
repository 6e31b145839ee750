"""Renders docs/port-notes.md from its template with the hand analysis's numbers."""
from __future__ import annotations

from .flow import vref_nominal
from .ngspice import ROOT

TEMPLATE = ROOT / "docs" / "port-notes.tmpl.md"
OUT = ROOT / "docs" / "port-notes.md"


def values(h: dict) -> dict:
    p, b, r, o, hd, iq = h["pnp"], h["balance"], h["resistors"], h["offset"], h["headroom"], h["iq"]
    f = p["fit_ptat"]
    v = {
        "vbe27": f["vbe27"], "vbe_slope": f["slope_mv_per_k"], "vbe_curv": f["curv_uv_per_k2"],
        "vg0": f["vg0"], "eta": f["eta"], "i0": p["i0_ua"], "n": p["n"],
        "dvbe27": p["dvbe27_mv"], "dvbe27_th": p["dvbe27_theory_mv"], "dvbe_err": p["dvbe_err_pct"],
        "r1_units": r["r1_units"], "r2_units": r["r2_units"], "r1_l": r["r1_unit_l"], "r2_l": r["r2_unit_l"],
        "rx_units": r["rx_units"], "rx_l": r["rx_unit_l"], "rc_units": r["rc_units"], "rc_l": r["rc_unit_l"],
        "trim_l": r["trim_unit_l"], "r1": r["r1_kohm"], "r2": r["r2_kohm"], "rx": r["rx_kohm"], "rc": r["rc_kohm"],
        "r_area": r["area_um2"],
        "i_m40": r["branch_ua"][0], "i_27": r["branch_ua"][1], "i_125": r["branch_ua"][2],
        "rf_m40": r["r_factor"][0], "rf_125": r["r_factor"][2], "rmodel": r["model"],
        "k_first": b["k_first_order"], "tc_first": b["tc_first_order"], "tc_ptat": b["tc_first_order_ptat_current"],
        "k_min": b["k_min_tc"], "tc_min_v3": b["tc_min"], "k_sch": b["k_schematic"], "tc_sch": b["tc_schematic"],
        "tc_unc": b["tc_uncorrected"], "vref_unc": b["vref27_uncorrected"], "tc_rx": b["tc_rx_only"],
        "amp_off": b["amp_offset_uv"], "vref_blk": b["vref27_block"],
        "vref27": b["vref27_schematic"], "vdd_min": hd["worst_vdd_min"], "vref_out": hd["vref_plus_vsd_out"],
        "iq_core": iq["core_total_ua"], "ibranch": iq["branch_ua"], "im0": iq["m0_ua"], "itail": iq["tail_ua"],
        "ibias": iq["bias_ua"],
        "chain_min": h["startup"]["chain_ua_range"][0], "chain_max": h["startup"]["chain_ua_range"][1],
        "psrr_dc": h["psrr"]["psrr_dc_db"], "psrr_dc_unc": h["psrr"]["psrr_dc_uncascoded_db"],
        "sigma_mv": o["sigma_vref_mv"], "sigma_pct": o["sigma_vref_pct"], "g_vos": o["gain_vos_to_vref"],
        "yield_sigmas": 3.0 / o["sigma_vref_pct"] if o["sigma_vref_pct"] else float("inf"),
        "seeds": 40, "s_dp": o["pair_sigma_mv"]["dp"], "s_dn": o["pair_sigma_mv"]["dn"],
        "s_dm": o["pair_sigma_mv"]["dm"], "s_dq": o["pair_sigma_mv"]["dq"], "s_dr": o["res_unit_pair_sigma_pct"],
        "vref_nom": vref_nominal(),
        "mirror_err": b["mirror_ratio_error_pct"], "vsd_m1": b["vsd_m1_m3_v"][0], "vsd_m3": b["vsd_m1_m3_v"][1],
        "vsd_diff_mv": abs(b["vsd_m1_m3_v"][0] - b["vsd_m1_m3_v"][1]) * 1e3,
        "r2_l_hand": b["r2_unit_l_for_min_k"],
        "gm_p": o["gm_us"]["pair"], "gm_n": o["gm_us"]["load"], "gm_m": o["gm_us"]["mirror"],
        "mir_w": o["mirror_leg"]["w"], "mir_l": o["mirror_leg"]["l"], "mir_m": o["mirror_leg"]["m"],
        "mir_area": o["areas_um2"]["mirror"], "leg_wl": o["mirror_leg"]["w"] * o["mirror_leg"]["m"] / (2 * o["mirror_leg"]["l"]),
        "vsd_m1a": b["vsd_stack_v"]["m1"], "vsd_m1s": b["vsd_stack_v"]["m1s"],
    }
    v["terms"] = ", ".join(f"{k} {x:.2f} mV" for k, x in o["terms_mv"].items())
    v["term_rows"] = "\n".join(f"| {k} | {x:.2f} |" for k, x in o["terms_mv"].items())
    v["ratio_rows"] = "\n".join(f"| {e['n']} | {e['k']:.3f} | {e['offset_gain']:.2f} | {e['dvbe_mv']:.1f} | {e['array']} |"
                                for e in h["emitter_ratio"])
    v["head_rows"] = "\n".join(f"| {c} | {x['vsg_pair_cold']:.3f} | {x['vdd_min_amp']:.2f} |"
                               for c, x in hd["corners"].items())
    return v


def render(h: dict):
    import json

    from .ngspice import BUILD
    from .vthref_hand import analyse as vthref_analyse, portnote_values

    vals = values(h)
    vt = h.get("vthref") or vthref_analyse()      # the threshold-difference reference (issue 13)
    (BUILD / "vthref_hand.json").write_text(json.dumps(vt, indent=1, default=float))
    vals.update(portnote_values(vt))
    text = TEMPLATE.read_text().format(**vals)
    OUT.write_text(text)
    return OUT
