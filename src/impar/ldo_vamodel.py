"""Verilog-A model of the LDO at its pins (VIN, VREF, VOUT, VSS), fitted from the
transistor-level LDO, compiled by OpenVAF to OSDI (build/ldo_va/), simulated in ngspice.

The structure follows impar.vamodel (the bandgap's model): transistor_points() runs the
schematic, fit() turns its points into the model's parameters, check() runs the compiled
model at the same points, errors() compares the two.  What differs:

  transistor_points()  tests/cases/ldo_va_fit.spice at tt, VREF an ideal source at the
                       bandgap's nominal (spec/bandgap.csv vref_nom_v):
                       per temperature one ngspice process, per load one power-up and a
                       slow VIN ramp 5.5 -> 1.8 V, read on the VIN grid; and
                       tests/cases/ldo_va_step.spice, the 0 -> 5 -> 0 mA load step
  fit()                least squares on the DC points (numpy mirror of the .va's DC
                       equations, `dc_model`), the first-order output impedance from
                       the step's dip and area
  write_params()       the fitted values as the parameter defaults of
                       blocks/ldo/model/ldo_va.va, so a clean checkout compiles the
                       hand-over model without fitting again
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .ngspice import BUILD, ROOT, NgspiceError, fill, run_many
from .ldo_hand import vref_nominal
from .netlist import dut_file

VA = ROOT / "blocks" / "ldo" / "model" / "ldo_va.va"
OUT = BUILD / "ldo_va"

CORNER = "tt"
VREF = vref_nominal()            # the bench's ideal reference: the bandgap's nominal (spec/bandgap.csv)
TEMPS = (-40, 27, 125)
VINS = (1.9, 1.95, 2.0, 2.05, 2.1, 2.2, 2.3, 2.5, 2.8, 3.3, 3.8, 4.2, 4.6, 5.0, 5.25, 5.5)
LOADS_MA = (0.0, 0.25, 0.5, 1.0, 2.0, 3.5, 5.0)
LOADS_MA_SHORT = (0.0, 1.0, 5.0)          # the test's reduced grid

# the transistor-level ramp (tests/cases/ldo_va_fit.spice)
RAMP_V_PER_MS = 1.0
RAMP_TOP, RAMP_BOTTOM = 5.5, 1.8
T_RAMP = 100e-6                  # the ramp starts here
T_START_READ = 90e-6             # VOUT read after the power-up, before the ramp
START_GRID = 0.25e-6             # breakpoint spacing through the power-up
RAMP_TMAX_V = 5e-3               # largest VIN change per time step on the ramp
START_OK = (1.7, 1.9)            # VOUT after the power-up; outside it the start went wrong


def _ramp_fields(rate: float = RAMP_V_PER_MS) -> dict:
    tdn = (RAMP_TOP - RAMP_BOTTOM) / rate * 1e-3
    breaks = [0.0]
    t = 0.0
    while t < T_START_READ:
        t += START_GRID
        breaks.append(t)
    words = [f"{b:.6g} 0" for b in breaks]
    lines = ["VBRK brk 0 pwl("]
    for w in words:
        if len(lines[-1]) > 100:
            lines.append("+")
        lines[-1] += " " + w
    lines[-1] += " )"
    return {"tdn": f"{tdn:g}", "tstop": f"{T_RAMP + tdn:g}", "tmax": f"{RAMP_TMAX_V / rate * 1e-3:g}",
            "breaks": "\n".join(lines), "rate": f"{rate:g}", "tgrid": f"{START_GRID:g}"}


@dataclass
class Points:
    """Transistor-level (or model) DC points: arrays over (temperature, load, VIN)."""
    temps: tuple
    loads_ma: tuple
    vins: tuple
    vout: np.ndarray                  # V, shape (T, I, VIN)
    iq: np.ndarray                    # A: supply current minus the load current
    extra: dict = field(default_factory=dict)

    def flat(self):
        """Rows (temp, load A, vin, vout, iq) of every point."""
        t, i, v = np.meshgrid(self.temps, np.array(self.loads_ma) * 1e-3, self.vins, indexing="ij")
        return np.column_stack([t.ravel(), i.ravel(), v.ravel(), self.vout.ravel(), self.iq.ravel()])


def _load_word(ma: float) -> str:
    return f"{ma * 1e-3:g}"


def transistor_points(temps=TEMPS, loads_ma=LOADS_MA, vins=VINS, rate: float = RAMP_V_PER_MS,
                      dut: str = "sch", tag: str = "fit", progress: bool = False) -> Points:
    """VOUT and the supply current minus the load on the grid, read from the falling ramp."""
    ldo = dut_file("ldo", dut)
    f = _ramp_fields(rate)
    loads = " ".join(_load_word(m) for m in loads_ma)
    jobs = []
    for t in temps:
        name = f"{tag}_{t:g}".replace("-", "m")
        jobs.append((fill("ldo_va_fit.spice", corner=CORNER, dut=ldo, loads=loads, temp=f"{t:g}",
                          vref=f"{VREF:g}", tag=name, **f), name))
    res = run_many(jobs, OUT / "sim", label="ldo va fit", progress=progress)
    vout = np.zeros((len(temps), len(loads_ma), len(vins)))
    iq = np.zeros_like(vout)
    thermo = {}
    for a, (t, r) in enumerate(zip(temps, res)):
        for b, ma in enumerate(loads_ma):
            rec = next((x for x in r.records if "vstart" in x and abs(x["il"] - ma * 1e-3) < 1e-12), None)
            if rec is None:
                raise NgspiceError(f"{r.deck}: no record for the load {ma:g} mA")
            if not START_OK[0] <= rec["vstart"] <= START_OK[1]:
                raise NgspiceError(f"{r.deck}: VOUT {rec['vstart']:.3f} V after the power-up at {t:g} C, "
                                   f"{ma:g} mA: the start went wrong (a false state), not a DC point")
            thermo[(t, ma)] = rec["vth"]
            d = r.wrdata(f"{r.deck.stem}_{_load_word(ma)}")
            sel = d[:, 0] >= T_RAMP
            vin, vo, ivin = d[sel, 1], d[sel, 3], d[sel, 5]
            order = np.argsort(vin)
            vout[a, b] = np.interp(vins, vin[order], vo[order])
            iq[a, b] = -np.interp(vins, vin[order], ivin[order]) - ma * 1e-3
    return Points(tuple(temps), tuple(loads_ma), tuple(vins), vout, iq, {"thermo": thermo})


# ------------------------------------------------------------------ the model's DC equations
# The numpy mirror of blocks/ldo/model/ldo_va.va's DC part, for the fit only: what is
# handed over is the compiled .va, and check() runs that, not this.
DC_NAMES = ("gain", "tc1", "kline", "rout", "vhi", "shi", "thi", "khi", "ihi",
            "vlo", "slo", "klo", "tlo", "ron", "tron", "vsm")
IQ_NAMES = ("iq0", "iqt1", "iqt2", "iqv")
STEP_NAMES = ("rpk", "tau", "cout")
# starting point of the fit, and the scale each parameter moves on (from a look at the
# transistor-level curves: 28-ohm dropout, a 10-mV rise at 5.5 V, a 20-mV/V droop below 2.1 V)
DC_START = dict(gain=1.478, tc1=0.0, kline=1e-4, rout=0.02, vhi=0.011, shi=0.55, thi=0.006,
                khi=0.11, ihi=3e-5, vlo=2.1, slo=0.05, klo=0.02, tlo=-0.0018, ron=28.0,
                tron=0.002, vsm=0.0135)
DC_SCALE = dict(gain=1.0, tc1=1e-6, kline=1e-4, rout=0.1, vhi=0.01, shi=0.5, thi=0.01, khi=0.1,
                ihi=1e-5, vlo=1.0, slo=0.05, klo=0.01, tlo=1e-3, ron=10.0, tron=1e-3, vsm=0.01)


def _lnload(i, ihi):
    """ln(1 + i/ihi), continued linearly below 0 (as the .va)."""
    return np.where(i > 0, np.log1p(np.maximum(i, 0) / ihi), i / ihi)


def dc_model(p: dict, temp, i, vin, vref: float = VREF):
    """VOUT of the model at DC (temperature C, load A, VIN V)."""
    dt = np.asarray(temp, float) - 27.0
    hi = p["vhi"] * np.exp((vin - 5.5) / p["shi"] + p["thi"] * dt) * (1 - p["khi"] * _lnload(i, p["ihi"]))
    lo = p["klo"] * p["slo"] * np.logaddexp(0, (p["vlo"] + p["tlo"] * dt - vin) / p["slo"])
    a = vref * p["gain"] * (1 + p["tc1"] * dt) + p["kline"] * (vin - 3.3) - p["rout"] * i + hi - lo
    b = vin - i * p["ron"] * (1 + p["tron"] * dt)
    return 0.5 * (a + b - np.sqrt((a - b) ** 2 + p["vsm"] ** 2))


def iq_model(p: dict, temp, vin):
    dt = np.asarray(temp, float) - 27.0
    return p["iq0"] * (1 + p["iqt1"] * dt + p["iqt2"] * dt * dt) * (1 + p["iqv"] * (vin - 3.3)) * np.tanh(vin / 0.2)


def fit_dc(pts: Points) -> dict:
    """Least squares of the relative VOUT error over every point of the grid."""
    from scipy.optimize import least_squares

    t, i, v, y, _ = pts.flat().T
    scale = np.array([DC_SCALE[k] for k in DC_NAMES])

    def resid(z):
        return (dc_model(dict(zip(DC_NAMES, z * scale)), t, i, v) - y) / y * 100

    z0 = np.array([DC_START[k] for k in DC_NAMES]) / scale
    r = least_squares(resid, z0, max_nfev=20000)
    if not r.success:
        raise NgspiceError(f"LDO model fit did not converge: {r.message}")
    return {k: float(x) for k, x in zip(DC_NAMES, r.x * scale)}


def fit_iq(pts: Points) -> dict:
    """Quiescent current (supply current at no load) against temperature and VIN."""
    from scipy.optimize import least_squares

    t, i, v, _, iq = pts.flat().T
    sel = i == 0
    t, v, iq = t[sel], v[sel], iq[sel]
    iq33 = float(np.median(iq))

    def resid(z):
        return iq_model(dict(zip(IQ_NAMES, [z[0] * iq33, *z[1:]])), t, v) / iq - 1

    r = least_squares(resid, np.array([1.0, 0.0, 0.0, 0.0]), x_scale=[1, 1e-3, 1e-5, 1e-2])
    return {"iq0": float(r.x[0] * iq33), "iqt1": float(r.x[1]), "iqt2": float(r.x[2]), "iqv": float(r.x[3])}


# ------------------------------------------------------------------ load step
STEP_VIN = 3.3
STEP_TEMP = 27
STEP_T0 = 90e-6                   # the load steps this long after the power-up starts


def _shifted_load(t0: float, edge: float, grid: float) -> str:
    """impar.ldo.load_pwl (the LDO benches' 0 -> 5 -> 0 mA load) delayed by t0."""
    from . import ldo

    text = ldo.load_pwl(edge, grid)
    head, body = text.split("pwl(", 1)
    nums = body.replace("+", " ").replace(")", " ").split()
    pairs = [(float(nums[k]) + t0, nums[k + 1]) for k in range(0, len(nums), 2)]
    words = ["0 0"] + [f"{t:.12g} {i}" for t, i in pairs]
    lines = [head + "pwl("]
    for w in words:
        if len(lines[-1]) > 100:
            lines.append("+")
        lines[-1] += " " + w
    lines[-1] += " )"
    return "\n".join(lines)


def _step_deck(model: str | None, grid: float, tmax: float, tag: str) -> str:
    from . import ldo

    if model is None:       # transistor level
        setup = f"{{LIB:{CORNER}}}\n.include {dut_file('ldo', 'sch')}\n.option rshunt=1e12 trtol=1"
        xdut, pre = "XLDO vin vref vout 0 ldo", ""
    else:
        setup = model + "\n.option trtol=1"
        xdut, pre = "NLDO vin vref vout 0 ldofit", f"pre_osdi {compile_osdi()}"
    return fill("ldo_va_step.spice", setup=setup, xdut=xdut, pre=pre, vin=f"{STEP_VIN:g}", vref=f"{VREF:g}",
                load=_shifted_load(STEP_T0, ldo.T_EDGE, grid), t0=f"{STEP_T0:g}", temp=f"{STEP_TEMP:g}",
                grid=f"{grid:g}", tmax=f"{tmax:g}", tstop=f"{STEP_T0 + ldo.STEP_STOP:g}", tag=tag)


def step_runs(models: dict, scale: float = 1.0, progress: bool = False) -> dict:
    """The load step of each entry of `models` (name -> None for the transistor level,
    or a .model card), at impar.ldo's step grid and TMAX times `scale`: name -> (t, vout),
    t counted from the start of the load pattern."""
    from . import ldo

    jobs = [(_step_deck(m, ldo.STEP_GRID * scale, ldo.STEP_TMAX * scale, f"step_{n}"), f"step_{n}")
            for n, m in models.items()]
    res = run_many(jobs, OUT / "sim", label="ldo va step", progress=progress)
    out = {}
    for n, r in zip(models, res):
        d = r.wrdata(f"step_{n}_step")
        sel = d[:, 0] >= STEP_T0
        out[n] = (d[sel, 0] - STEP_T0, d[sel, 1])
    return out


def step_figures(t, v) -> dict:
    """impar.ldo.step_figures (dip, overshoot, settling) and the first-order output
    impedance that gives the same dip and the same charge: the high-frequency part of
    the response h = (DC value for the load at that instant) - VOUT over the 0 -> 5 mA
    window has peak P at the end of the edge (length tr) and area A; for
    Z = rpk s tau / (1 + s tau), A = dI rpk tau and P = (A / tr)(1 - exp(-tr / tau))."""
    from . import ldo

    f = ldo.step_figures(t, v)
    di = 5e-3
    up = (t >= ldo.STEP_UP) & (t < ldo.STEP_DOWN)
    tu, vu = t[up], v[up]
    frac = np.clip((tu - ldo.STEP_UP) / ldo.T_EDGE, 0, 1)
    h = (f["v0"] - (f["v0"] - f["v5"]) * frac) - vu
    area = float(np.sum(0.5 * (h[1:] + h[:-1]) * np.diff(tu)))
    peak = float(h.max())
    x = peak * ldo.T_EDGE / area if area > 0 else math.inf
    if not 0 < x < 1:
        raise NgspiceError(f"load step: dip {peak * 1e3:.1f} mV and area {area * 1e9:.2f} mV.us have no "
                           "first-order equivalent")
    tau = -ldo.T_EDGE / math.log(1 - x)
    return {**f, "rpk": area / (di * tau), "tau": tau, "area_vs": area, "hf_peak_v": peak}


# ------------------------------------------------------------------ the .va and its parameters
ALL_NAMES = DC_NAMES + IQ_NAMES + STEP_NAMES
_BEGIN = "// fitted parameters: begin"
_END = "// fitted parameters: end"
_PARAM = re.compile(r"^(\s*parameter real (\w+) = )(\S+?)((?: from [^;]*)?;)[ \t]*$", re.M)


def compile_osdi() -> str:
    from .vamodel import compile_osdi as openvaf

    return openvaf(VA, OUT / "ldo_va.osdi")


def read_params(va=VA) -> dict:
    """The fitted parameters: the defaults between the markers of the .va."""
    text = va.read_text()
    if _BEGIN not in text or _END not in text:
        raise NgspiceError(f"{va}: no '{_BEGIN}' ... '{_END}' block")
    block = text.split(_BEGIN, 1)[1].split(_END, 1)[0]
    p = {m.group(2): float(m.group(3)) for m in _PARAM.finditer(block)}
    missing = [k for k in ALL_NAMES if k not in p]
    if missing:
        raise NgspiceError(f"{va}: parameters missing from the fitted block: {', '.join(missing)}")
    return p


def write_params(p: dict, va=VA) -> None:
    """Write the fitted values as the defaults of the .va (only inside the marked block)."""
    text = va.read_text()
    head, rest = text.split(_BEGIN, 1)
    block, tail = rest.split(_END, 1)
    left = set(ALL_NAMES)

    def sub(m):
        name = m.group(2)
        if name not in p:
            return m.group(0)
        left.discard(name)
        return f"{m.group(1)}{p[name]:.7g}{m.group(4)}"

    block = _PARAM.sub(sub, block)
    if left & set(p):
        raise NgspiceError(f"{va}: no parameter line for {', '.join(sorted(left & set(p)))}")
    va.write_text(head + _BEGIN + block + _END + tail)


def model_card(overrides: dict | None = None) -> str:
    """.model line of the compiled model; without overrides the .va's fitted defaults."""
    return ".model ldofit ldo_va" + "".join(f" {k}={v:.7g}" for k, v in (overrides or {}).items())


def check(overrides: dict | None = None, temps=TEMPS, loads_ma=LOADS_MA, vins=VINS, tag: str = "va") -> Points:
    """The compiled model on the grid (tests/cases/ldo_va.spice): one operating point each."""
    deck = fill("ldo_va.spice", vref=f"{VREF:g}", model=model_card(overrides), osdi=compile_osdi(),
                temps=" ".join(f"{t:g}" for t in temps), loads=" ".join(_load_word(m) for m in loads_ma),
                vins=" ".join(f"{v:g}" for v in vins))
    r = run_many([(deck, tag)], OUT / "sim", progress=False)[0]
    got = {(x["temp"], round(x["il"] * 1e3, 6), x["vin"]): (x["vout"], x["iq"]) for x in r.records if "vout" in x}
    vout = np.zeros((len(temps), len(loads_ma), len(vins)))
    iq = np.zeros_like(vout)
    for a, t in enumerate(temps):
        for b, ma in enumerate(loads_ma):
            for c, v in enumerate(vins):
                key = (float(t), round(ma, 6), float(v))
                if key not in got:
                    raise NgspiceError(f"{r.deck}: no operating point at {t:g} C, {ma:g} mA, {v:g} V")
                vout[a, b, c], iq[a, b, c] = got[key]
    return Points(tuple(temps), tuple(loads_ma), tuple(vins), vout, iq)


# ------------------------------------------------------------------ comparison
VOUT_LIMIT_PCT = 0.5       # the model's VOUT against the transistor level, every grid point
IQ_LIMIT_PCT = 10.0        # its supply current less the load, every grid point
DROPOUT_LIMIT_PCT = 1.0    # VOUT at DROPOUT_AT (VIN V, load mA), each temperature
DROPOUT_AT = (1.9, 5.0)


def errors(ref: Points, got: Points) -> dict:
    """Worst |model - transistor| of VOUT and of Iq in %, where, and VOUT in dropout."""
    if (ref.temps, ref.loads_ma, ref.vins) != (got.temps, got.loads_ma, got.vins):
        raise ValueError("the model and the transistor level were not run on the same grid")
    ev = (got.vout - ref.vout) / ref.vout * 100
    ei = (got.iq - ref.iq) / ref.iq * 100
    out = {}
    for key, e in (("vout", ev), ("iq", ei)):
        k = np.unravel_index(np.argmax(np.abs(e)), e.shape)
        out[f"{key}_max_pct"] = float(abs(e[k]))
        out[f"{key}_worst_at"] = (ref.temps[k[0]], ref.loads_ma[k[1]], ref.vins[k[2]])
    out["vout_rms_pct"] = float(np.sqrt(np.mean(ev ** 2)))
    v, ma = DROPOUT_AT
    out["dropout"] = {}
    if v in ref.vins and ma in ref.loads_ma:
        c, b = ref.vins.index(v), ref.loads_ma.index(ma)
        out["dropout"] = {t: (float(ref.vout[a, b, c]), float(got.vout[a, b, c]), float(ev[a, b, c]))
                          for a, t in enumerate(ref.temps)}
    out["dropout_max_pct"] = max((abs(x[2]) for x in out["dropout"].values()), default=math.inf)
    return out


def passes(e: dict) -> bool:
    return (e["vout_max_pct"] < VOUT_LIMIT_PCT and e["iq_max_pct"] < IQ_LIMIT_PCT
            and e["dropout_max_pct"] < DROPOUT_LIMIT_PCT)


# ------------------------------------------------------------------ fit, whole
def fit(pts: Points, step: dict, cout_pf: float) -> dict:
    """Every parameter: DC and Iq from the grid, rpk and tau from the load step, cout
    the output capacitance of the netlist."""
    p = {**fit_dc(pts), **fit_iq(pts)}
    p.update(rpk=step["rpk"], tau=step["tau"], cout=cout_pf * 1e-12)
    return p


# ------------------------------------------------------------------ the whole flow
MEANING = {
    "gain": ("", "VOUT / VREF at 27 C, mid-range VIN, no load (divider ratio and the loop's static error)"),
    "tc1": ("1/K", "relative drift of the gain with temperature"),
    "kline": ("V/V", "line regulation in the middle of the VIN range"),
    "rout": ("ohm", "output resistance (load regulation) in the middle of the VIN range"),
    "vhi": ("V", "rise of VOUT at VIN 5.5 V, 27 C, no load (loop gain falling at high VIN)"),
    "shi": ("V", "VIN over which that rise grows e-fold"),
    "thi": ("1/K", "its temperature coefficient (exponential)"),
    "khi": ("", "fall of that rise per e-fold of load current (the pass gate's logarithmic swing)"),
    "ihi": ("A", "load current where that fall starts"),
    "vlo": ("V", "VIN below which the soft-start switch MSR (gate on the hold-off node, about VIN; "
                 "source at VREF) loses its drive and the reference node sags, at 27 C"),
    "slo": ("V", "softness of that knee"),
    "klo": ("V/V", "slope of VOUT against VIN below the knee (on a 1 V/ms falling supply)"),
    "tlo": ("V/K", "temperature coefficient of the knee (MSR's threshold, with body effect)"),
    "ron": ("ohm", "dropout resistance VIN to VOUT, pass device fully on, 27 C"),
    "tron": ("1/K", "its temperature coefficient"),
    "vsm": ("V", "smoothing of the corner between regulation and dropout"),
    "iq0": ("A", "quiescent current at VIN 3.3 V, 27 C, no load"),
    "iqt1": ("1/K", "its linear temperature coefficient"),
    "iqt2": ("1/K^2", "its quadratic temperature coefficient"),
    "iqv": ("1/V", "its relative change per volt of VIN"),
    "rpk": ("ohm", "high-frequency part of the output impedance (first order: rpk s tau / (1 + s tau))"),
    "tau": ("s", "its time constant: the recovery after a load step"),
    "cout": ("F", "on-chip output capacitance (cap_mim_m3_1 VOUT to VSS, from the netlist)"),
}
REPORT = ROOT / "docs" / "ldo-model.md"


REGULATED_FROM = 2.5      # the LDO's rated supply range starts here (README, spec/ldo.csv)
RAMP_MOVE_LIMIT_V = 0.9e-3     # 0.05 % of VOUT: a tenth of the model's limit
STEP_MOVE_LIMIT = 0.02         # a step figure at half the time step (the project's 2 %)


def converge_ramp(pts: Points, half: Points) -> dict:
    """Largest VOUT change (V) when the VIN ramp runs at half the rate: over the rated
    supply range and below it (where the soft-start node sags with time), and where."""
    d = np.abs(pts.vout - half.vout)
    rated = np.array(pts.vins) >= REGULATED_FROM
    out = {}
    for key, sel in (("rated_v", rated), ("below_v", ~rated)):
        sub = np.where(sel[None, None, :], d, -1.0)
        k = np.unravel_index(np.argmax(sub), sub.shape)
        out[key] = float(sub[k])
        out[key.replace("_v", "_at")] = (pts.temps[k[0]], pts.loads_ma[k[1]], pts.vins[k[2]])
    return out


def build(progress: bool = True) -> dict:
    """`make ldo-va`: transistor-level grid (and at half the ramp rate), load step (and at
    half the step), fit, the .va's defaults rewritten, compiled, checked, a planted 1 %
    gain error refused, docs/ldo-model.md written.  Returns the figures."""
    import json
    import time

    from . import ldo

    t0 = time.time()
    pts = transistor_points(progress=progress)
    half = transistor_points(rate=RAMP_V_PER_MS / 2, tag="fit_half", progress=progress)
    steps = step_runs({"tr": None}, progress=progress)
    steps_half = step_runs({"tr_half": None}, scale=0.5, progress=progress)
    st, sth = step_figures(*steps["tr"]), step_figures(*steps_half["tr_half"])
    p = fit(pts, st, ldo.cout_pf(dut_file("ldo", "sch")))
    write_params(p)
    va = check()
    e = errors(pts, va)
    model_step = step_figures(*step_runs({"va": model_card()})["va"])
    bad = errors(pts, check({"gain": p["gain"] * 1.01}, tag="va_gain_fault"))
    ramp = converge_ramp(pts, half)
    moved = {k: abs(st[k] - sth[k]) / abs(st[k]) for k in ("dip_mv", "rpk", "tau", "settle_up_us")}
    converged = ramp["rated_v"] < RAMP_MOVE_LIMIT_V and max(moved.values()) < STEP_MOVE_LIMIT
    res = {"params": p, "errors": e, "passes": passes(e), "fault_gain_1pct": bad, "converged": converged,
           "step_moved": moved,
           "fault_caught": not passes(bad), "ramp_half_rate": ramp,
           "step": st, "step_half": sth, "step_model": model_step, "seconds": time.time() - t0,
           "points": len(pts.flat())}
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "fit.json").write_text(json.dumps(res, indent=1, default=str))
    write_report(res, pts, va)
    return res


def _g(x, nd=4):
    return f"{x:.{nd}g}"


def write_report(res: dict, pts: Points, va: Points) -> Path:
    """docs/ldo-model.md from the figures of build() (nothing typed)."""
    from . import ldo

    p, e, ramp = res["params"], res["errors"], res["ramp_half_rate"]
    st, sth, sm = res["step"], res["step_half"], res["step_model"]
    L = ["# LDO Verilog-A model (hand-over view)\n",
         "Written by `impar.ldo_vamodel.build` (`make ldo-va`); every number below is measured. "
         "The model is `blocks/ldo/model/ldo_va.va` (compiled by OpenVAF into `build/ldo_va/ldo_va.osdi`, "
         "loaded in ngspice with `pre_osdi`, placed as `N<name> VIN VREF VOUT VSS <model>` with "
         "`.model <model> ldo_va`); its fitted parameters are the defaults in the .va.\n",
         "## Fit\n",
         f"Transistor level: the schematic netlist of `blocks/ldo/ldo.sch`, {CORNER}, VREF an ideal "
         f"{VREF:g} V source (tests/cases/ldo_va_fit.spice): per temperature and load a power-up, then VIN "
         f"falling {RAMP_TOP:g} -> {RAMP_BOTTOM:g} V at {RAMP_V_PER_MS:g} V/ms, read at VIN "
         f"{', '.join(f'{v:g}' for v in VINS)} V, loads {', '.join(f'{m:g}' for m in LOADS_MA)} mA, "
         f"{', '.join(f'{t:g}' for t in TEMPS)} C ({res['points']} points). At half the ramp rate VOUT moved "
         f"at most {ramp['rated_v'] * 1e3:.2f} mV from {REGULATED_FROM:g} V up (at {_where(ramp['rated_at'])}: "
         f"quasi-static), and up to {ramp['below_v'] * 1e3:.2f} mV below it (at {_where(ramp['below_at'])}; "
         "see the last section). DC and Iq parameters: least "
         "squares of the relative error over every point; rpk and tau: the first-order impedance with the dip "
         "and the charge (area) of the transistor-level 0 -> 5 mA step.\n",
         "## Parameters\n",
         "| parameter | value | unit | meaning |\n|---|---|---|---|"]
    for k in ALL_NAMES:
        unit, what = MEANING[k]
        L.append(f"| {k} | {p[k]:.5g} | {unit} | {what} |")
    L += ["", "Equations: see the head of the .va.\n",
          "## Accuracy against the transistor level\n",
          f"| figure | model vs transistor | limit |\n|---|---|---|",
          f"| VOUT, worst point of the grid | {e['vout_max_pct']:.3f} % (at {_where(e['vout_worst_at'])}) | "
          f"{VOUT_LIMIT_PCT:g} % |",
          f"| VOUT, rms over the grid | {e['vout_rms_pct']:.3f} % | |",
          f"| Iq (supply current less the load), worst point | {e['iq_max_pct']:.2f} % (at "
          f"{_where(e['iq_worst_at'])}) | {IQ_LIMIT_PCT:g} % |"]
    for t, (vt, vm, pe) in sorted(e["dropout"].items()):
        L.append(f"| dropout: VOUT at VIN {DROPOUT_AT[0]:g} V, {DROPOUT_AT[1]:g} mA, {t:g} C | "
                 f"{vm:.4f} V vs {vt:.4f} V: {pe:+.3f} % | {DROPOUT_LIMIT_PCT:g} % |")
    bad = res["fault_gain_1pct"]
    L += ["", f"Planted fault: the gain 1 % high gives {bad['vout_max_pct']:.2f} % at the worst point: "
          f"{'refused' if res['fault_caught'] else 'NOT REFUSED'} by the {VOUT_LIMIT_PCT:g} % check.\n",
          "VOUT, transistor level (T) and model (M), V:\n",
          "| C | mA | " + " | ".join(f"{v:g} V" for v in pts.vins) + " |",
          "|---|---|" + "---|" * len(pts.vins)]
    for a, t in enumerate(pts.temps):
        for b, ma in enumerate(pts.loads_ma):
            if ma not in LOADS_MA_SHORT:
                continue
            L.append(f"| {t:g} | {ma:g} T | " + " | ".join(f"{x:.4f}" for x in pts.vout[a, b]) + " |")
            L.append(f"| | M | " + " | ".join(f"{x:.4f}" for x in va.vout[a, b]) + " |")
    L += ["", f"## Load step ({STEP_VIN:g} V, {STEP_TEMP:g} C, 0 -> 5 -> 0 mA, {ldo.T_EDGE * 1e9:g}-ns edges)\n",
          f"The transistor-level step at impar.ldo's step grid and TMAX and at half of both: dip, rpk, tau and "
          f"the settling moved at most {max(res['step_moved'].values()) * 100:.2f} % (limit "
          f"{STEP_MOVE_LIMIT * 100:g} %).\n",
          "| figure | transistor | transistor, half step | model |\n|---|---|---|---|"]
    for k, unit in (("dip_mv", "mV"), ("overshoot_mv", "mV"), ("undershoot_mv", "mV"), ("settle_up_us", "us"),
                    ("settle_down_us", "us"), ("rpk", "ohm"), ("tau", "s")):
        L.append(f"| {k} ({unit}) | {_g(st[k])} | {_g(sth[k])} | {_g(sm[k])} |")
    L += ["", "## What the model does not do\n",
          "- The loop's second-order behaviour: the transistor-level LDO recovers from a load step fast, then "
          "slowly, and rings after the 5 -> 0 mA release (undershoot above); the model is first order with "
          "one time constant, the same for both edges.",
          "- The asymmetry of the edges: the pass device cannot sink current; the model's output can.",
          f"- DC below VIN of about 2.3 V at -40 C (2.1 V at 27 C): there the soft-start switch MSR (gate on the "
          "hold-off node, which follows VIN; source at VREF, body at VSS) loses its drive, the reference node "
          "then floats on CS and sags with time, and VOUT with it (the loop still regulates to it). The model's "
          "low-VIN term is VOUT on the bench's 1 V/ms falling supply, the rate of the project's dropout bench "
          "(ldo_dc.spice); a slower fall gives a lower VOUT there.",
          "- Start-up and soft start, the hold-off, and anything with VIN below 1.9 V.",
          "- PSRR, noise, process corners and mismatch (fitted at tt only).",
          f"- VREF other than through the gain term (fitted at {VREF:g} V).", "",
          f"Runtime of the fit flow: {res['seconds']:.0f} s.", ""]
    REPORT.write_text("\n".join(L))
    return REPORT


def _where(w) -> str:
    t, ma, v = w
    return f"{t:g} C, {ma:g} mA, {v:g} V"


def main(argv: list[str] | None = None) -> int:
    """`python -m impar.ldo_vamodel [fit|check]`: fit = build(); check = the committed
    parameters against a fresh transistor-level run on the full grid."""
    import sys

    argv = sys.argv[1:] if argv is None else argv
    step = argv[0] if argv else "check"
    if step == "fit":
        r = build()
        e = r["errors"]
        print(f"VA   {VA}: VOUT max {e['vout_max_pct']:.3f} % (rms {e['vout_rms_pct']:.3f} %), Iq max "
              f"{e['iq_max_pct']:.2f} %, dropout max {e['dropout_max_pct']:.3f} %; gain +1 % "
              f"{'refused' if r['fault_caught'] else 'NOT refused'}; report {REPORT}")
        if not r["converged"]:
            print(f"NOT CONVERGED: ramp at half rate moved {r['ramp_half_rate']['rated_v'] * 1e3:.2f} mV, "
                  f"step figures at half step moved {max(r['step_moved'].values()) * 100:.2f} %")
        return 0 if r["passes"] and r["fault_caught"] and r["converged"] else 1
    if step == "check":
        e = errors(transistor_points(progress=True), check())
        print(f"VA   committed {VA}: VOUT max {e['vout_max_pct']:.3f} % at {_where(e['vout_worst_at'])}, "
              f"Iq max {e['iq_max_pct']:.2f} %, dropout max {e['dropout_max_pct']:.3f} %")
        return 0 if passes(e) else 1
    raise SystemExit(f"unknown step {step} (fit, check)")


if __name__ == "__main__":
    raise SystemExit(main())
