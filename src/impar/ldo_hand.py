"""Hand analysis of the LDO (issue 4), with kit data measured by the runner.

Nothing here is typed from a datasheet: device currents, transconductances, output
conductances and gate capacitances come from small ngspice decks of the kit devices at
the sizes read from the LDO netlist (build/netlist/ldo.spice); the formulas are the
textbook ones and are written out next to each number.

ldo_hand() -> dict of named numbers (SI units unless the key says otherwise), printed
by docs/ldo-results.md beside the simulated figures.
"""
from __future__ import annotations

import math
import re

from .netlist import dut_file, join_continuations
from .ngspice import BUILD, run_many

C_OUT_RULE = 2.0e-3      # pF per um^2 of (W+0.15)(L+0.15): kit rule for cap_mim_m3_1
I_LOAD = 5e-3
V_OUT = 1.8
T_EDGE = 100e-9
DIP_SPEC, DIP_TARGET = 0.150, 0.100
IQ_SPEC = 50e-6
X_MIN = 0.5              # lowest pass-gate voltage the error amplifier holds (NMOS pair on a ~0.35-V tail)
DROPOUT_VSD = 0.3        # spec: 300 mV at 5 mA


def _inst(text: str, name: str) -> dict:
    for l in join_continuations(text):
        t = l.split()
        if t and t[0] == name:
            p = {k: v for k, v in (x.split("=", 1) for x in t if "=" in x)}
            p["nodes"] = t[1:t.index(next(x for x in t if x.startswith("sky130_fd_pr__")))]
            p["model"] = next(x for x in t if x.startswith("sky130_fd_pr__"))
            return p
    raise KeyError(f"{name} not in the LDO netlist")


def sizes() -> dict:
    """Device sizes of the block as netlisted (so the hand analysis follows the schematic)."""
    text = dut_file("ldo", "sch").read_text()
    mp, ma, cc = _inst(text, "XMP"), _inst(text, "XMA1"), _inst(text, "XCC")
    cos = [p for l in join_continuations(text) if (p := l.split()) and p[0].startswith("XCO")]
    r1 = [l.split() for l in join_continuations(text) if l.startswith("XR1_")]
    r2 = [l.split() for l in join_continuations(text) if l.startswith("XR2_")]
    msn, mp_tail = _inst(text, "XMSN"), _inst(text, "XMT")

    def cap(p):
        return C_OUT_RULE * (float(p["W"]) + 0.15) * (float(p["L"]) + 0.15) * float(p.get("m", 1)) * 1e-12

    cout = 0.0
    for t in cos:
        p = {k: v for k, v in (x.split("=", 1) for x in t if "=" in x)}
        cout += cap(p)
    L_unit = float(re.search(r"\bL=(\S+)", " ".join(r1[0])).group(1))
    r_model = next(x for x in r1[0] if x.startswith("sky130_fd_pr__res_xhigh_po_"))
    return {"W_pass": float(mp["W"]) * float(mp["m"]), "L_pass": float(mp["L"]),
            "W_in": float(ma["W"]) * float(ma["m"]), "L_in": float(ma["L"]),
            "Cc": cap(cc), "Cout": cout, "n_r1": len(r1), "n_r2": len(r2), "L_r": L_unit,
            "r_model": r_model,
            "adaptive_ratio": (float(msn["W"]) * float(msn["m"]) / float(msn["L"])) /
                              (float(mp["W"]) * float(mp["m"]) / float(mp["L"])),
            "tail_W": float(mp_tail["W"]) * float(mp_tail["m"]), "tail_L": float(mp_tail["L"])}


_DECK = """* LDO hand-analysis kit data at {CORNER} {TEMP} C (runner-measured, see impar.ldo_hand)
{LIB:{CORNER}}
.option rshunt=1e12
* pass device, dropout condition: source 2.1 V, drain 1.8 V, gate swept
Vsa sa 0 2.1
Vda da 0 1.8
Vga ga 0 0
XPA da ga sa sa sky130_fd_pr__pfet_g5v0d10v5 W={WP} L={LP} m=1
* pass device at VIN 3.3 V, VOUT 1.8 V: gate swept (current, gm, gds)
Vsb sb 0 3.3
Vdb db 0 1.8
Vgb gb 0 2.5 ac 1
XPB db gb sb sb sky130_fd_pr__pfet_g5v0d10v5 W={WP} L={LP} m=1
* bias unit of the block: VREF on the source follower MB0 (W=2 L=4) over RB (0p35, L=62)
Vb0 vb0 0 1.218
Vbd bd 0 2.5
XB0 bd vb0 rb0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 m=1
XRB0 rb0 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=62 mult=1 m=1
* divider: {NR} units of {RMODEL} L={LR} in series across 1.8 V
{DIVIDER}
.control
option temp={TEMP}
dc Vga 0 2.1 0.01
let ia = -i(Vsa)
wrdata {WORK}/{TAG}_drop ia
dc Vgb 1.6 3.3 0.002
let ib = -i(Vsb)
wrdata {WORK}/{TAG}_pass ib
op
let idiv = -i(Vdiv)
let iunit = -i(Vbd)
echo "@r idiv=$&idiv iunit=$&iunit"
* gate capacitance of the pass device at the two load currents: C = Im(i)/(2 pi f)
foreach vg {VG_LIST}
  alter Vgb dc=$vg
  ac lin 1 100k 100k
  let cg = abs(imag(i(Vgb)))/(2*pi*100e3)
  echo "@r vg=$vg cgate=$&cg"
end
.endc
.end
"""


def _deck(corner, temp, sz, tag, vg_list):
    div = ["Vdiv d0 0 1.8"]
    n = sz["n_r1"] + sz["n_r2"]
    for i in range(n):
        a = f"d{i}"
        b = "0" if i == n - 1 else f"d{i + 1}"
        div.append(f"XRD{i} {a} {b} 0 {sz['r_model']} L={sz['L_r']:g} mult=1 m=1")
    return (_DECK.replace("{CORNER}", corner).replace("{TEMP}", f"{temp:g}")
            .replace("{WP}", f"{sz['W_pass']:g}").replace("{LP}", f"{sz['L_pass']:g}")
            .replace("{WN}", f"{sz['W_in']:g}").replace("{LN}", f"{sz['L_in']:g}")
            .replace("{NR}", str(n)).replace("{RMODEL}", sz["r_model"]).replace("{LR}", f"{sz['L_r']:g}")
            .replace("{DIVIDER}", "\n".join(div)).replace("{TAG}", tag)
            .replace("{VG_LIST}", " ".join(f"{v:.4f}" for v in vg_list)))


def _interp_x(x, y, y0):
    """x where monotonic y crosses y0."""
    import numpy as np
    order = np.argsort(y)
    return float(np.interp(y0, y[order], x[order]))


def two_pole_pm(a0: float, f1: float, f2: float) -> tuple[float, float]:
    """Closed-form UGF and phase margin of T(s) = a0 / ((1 + s/w1)(1 + s/w2)).

    |T(jw)| = 1  <=>  x^2/(w1 w2)^2 + x (1/w1^2 + 1/w2^2) + 1 - a0^2 = 0 with x = w^2."""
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


def ldo_hand(corners=(("tt", 27), ("ss", 125), ("ss", -40), ("ff", -40))) -> dict:
    import numpy as np

    sz = sizes()
    out = {"sizes": sz}
    jobs = []
    for corner, temp in corners:
        tag = f"hand_{corner}_{temp:g}".replace("-", "m")
        jobs.append((_deck(corner, temp, sz, tag, [2.5]), tag))
    res = run_many(jobs, BUILD / "sim" / "ldo_hand", label="ldo hand", progress=False)
    per = {}
    for (corner, temp), r in zip(corners, res):
        tag = r.deck.stem
        d = r.wrdata(f"{tag}_drop")
        vg, ia = d[:, 0], d[:, 1]
        i_at_xmin = float(np.interp(X_MIN, vg, ia))
        w_need = sz["W_pass"] * I_LOAD / i_at_xmin
        p = r.wrdata(f"{tag}_pass")
        vgb, ib = p[:, 0], p[:, 1]
        i_div = r.one("idiv")
        i_unit = r.one("iunit")   # (VREF - Vgs(MB0)) / RB
        i_min = i_div
        vg0 = _interp_x(vgb, ib, i_min)
        vg5 = _interp_x(vgb, ib, I_LOAD)
        gm = -np.gradient(ib, vgb)
        gm0, gm5 = float(np.interp(vg0, vgb, gm)), float(np.interp(vg5, vgb, gm))
        per[f"{corner} {temp:g}C"] = {"i_pass_at_xmin_per_um": i_at_xmin / sz["W_pass"],
                                      "w_needed": w_need, "i_div": i_div, "i_min": i_min,
                                      "vsg0": 3.3 - vg0, "vsg5": 3.3 - vg5, "dX": vg0 - vg5,
                                      "gm_p0": gm0, "gm_p5": gm5, "_tag": tag, "i_unit": i_unit,
                                      # EA tail: MT copies the unit by W/L against MB3 (2/8)
                                      "tail0": i_unit * (sz["tail_W"] / sz["tail_L"]) / (2 / 8)}
    out["corners"] = per
    # gate capacitance and EA input gm at tt (second pass at the exact gate voltages)
    jobs = []
    for (corner, temp) in corners:
        c = per[f"{corner} {temp:g}C"]
        tag = c["_tag"] + "_c"
        jobs.append((_deck(corner, temp, sz, tag, [3.3 - c["vsg0"], 3.3 - c["vsg5"]]), tag))
    res = run_many(jobs, BUILD / "sim" / "ldo_hand", label="ldo hand", progress=False)
    for (corner, temp), r in zip(corners, res):
        c = per[f"{corner} {temp:g}C"]
        cg = r.all("cgate")
        c["cx0"], c["cx5"] = cg[0], cg[1]
    # EA input transconductance from a gate sweep of the input device (own deck)
    out.update(_ea_gm(sz, per, corners))
    _loop(out)
    return out


_GM_DECK = """* EA input device gm at {CORNER} {TEMP} C
{LIB:{CORNER}}
.option rshunt=1e12
Vd d 0 2.5
Vs s 0 0.35
Vg g 0 1
XN d g s 0 sky130_fd_pr__nfet_g5v0d10v5 W={WN} L={LN} m=1
.control
option temp={TEMP}
dc Vg 0.6 2.0 0.0005
let id = -i(Vd)
wrdata {WORK}/{TAG}_gm id
.endc
.end
"""


def _ea_gm(sz, per, corners) -> dict:
    import numpy as np
    jobs = []
    for corner, temp in corners:
        tag = f"handgm_{corner}_{temp:g}".replace("-", "m")
        jobs.append((_GM_DECK.replace("{CORNER}", corner).replace("{TEMP}", f"{temp:g}")
                     .replace("{WN}", f"{sz['W_in']:g}").replace("{LN}", f"{sz['L_in']:g}")
                     .replace("{TAG}", tag), tag))
    res = run_many(jobs, BUILD / "sim" / "ldo_hand", label="ldo hand", progress=False)
    gms = {}
    for (corner, temp), r in zip(corners, res):
        d = r.wrdata(f"{r.deck.stem}_gm")
        vg, i = d[:, 0], d[:, 1]
        g = np.gradient(i, vg)
        tail0 = per[f"{corner} {temp:g}C"]["tail0"]
        gms[f"{corner} {temp:g}C"] = {
            "gm1_0": float(np.interp(tail0 / 2, i, g)),
            "gm1_5": float(np.interp(tail0 / 2 + sz["adaptive_ratio"] * I_LOAD / 2, i, g))}
    return {"ea": gms}


def _loop(out: dict):
    """Poles, zero, UGF and PM of the Miller-compensated loop; dip estimates."""
    sz = out["sizes"]
    beta = sz["n_r2"] / (sz["n_r1"] + sz["n_r2"])
    cc, co = sz["Cc"], sz["Cout"]
    out["beta"] = beta
    for key, c in out["corners"].items():
        g1 = out["ea"][key]
        for load, gm_p, gm1, cx in ((0, c["gm_p0"], g1["gm1_0"], c["cx0"]),
                                    (5, c["gm_p5"], g1["gm1_5"], c["cx5"])):
            # second pole of the Miller pair with the output capacitor (pole splitting):
            p2 = gm_p * cc / (2 * math.pi * (cx * co + cc * (cx + co)))
            z_rhp = gm_p / (2 * math.pi * cc)
            ugf = beta * gm1 / (2 * math.pi * cc)
            pm = 90 - math.degrees(math.atan(ugf / p2)) - math.degrees(math.atan(ugf / z_rhp))
            c[f"p2_{load}mA"] = p2
            c[f"z_{load}mA"] = z_rhp
            c[f"ugf_{load}mA"] = ugf
            c[f"pm_{load}mA"] = pm
        # plain two-stage loop: closed-loop output impedance peaks near 1/(w_u C)
        c["dip_two_stage"] = I_LOAD / (2 * math.pi * c["ugf_0mA"] * co)
        # the gate charge the driver must move for the 0 -> 5 mA step
        c["q_gate"] = (c["cx0"] + cc) * c["dX"]
    slope = I_LOAD / T_EDGE
    out["slope"] = slope
    # free fall of VOUT before anything responds: dV = S t^2 / (2 C)
    out["t_free_150"] = math.sqrt(2 * co * DIP_SPEC / slope)
    out["t_free_100"] = math.sqrt(2 * co * DIP_TARGET / slope)
    # a loop that lags the ramp by tau leaves a deficit S*tau for the edge: dV = S tau T / C
    out["tau_150"] = co * DIP_SPEC / (slope * T_EDGE)
    out["tau_100"] = co * DIP_TARGET / (slope * T_EDGE)
    # dV = I t / C: the time 5 mA may go unanswered for 150 mV
    out["t_step_150"] = co * DIP_SPEC / I_LOAD
    # gate-drive current to move the gate charge in half the free-fall time, against 50 uA
    worst = max(out["corners"].values(), key=lambda c: c["q_gate"])
    out["i_gate_needed"] = worst["q_gate"] / (out["t_free_150"] / 2)
    out["iq_spec"] = IQ_SPEC
    out["probe_loop"] = probe_loop_hand()
