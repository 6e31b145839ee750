"""Verilog-A model of the bandgap: parameters fitted from the transistor-level
benches, compiled by OpenVAF to OSDI (build/va/), simulated in ngspice.

fit() runs the transistor-level benches at tt over -40..125 C and 2.5..5.5 V and
returns the .model card; check() runs the model at the same points."""
from __future__ import annotations

import shutil
import subprocess

import numpy as np

from . import bandgap
from .ngspice import BUILD, ROOT, NgspiceError, fill, run, run_many
from .netlist import dut_file

VA = ROOT / "blocks" / "bandgap" / "model" / "bandgap_va.va"
VDDS = (2.5, 3.3, 4.4, 5.5)
TEMPS = " ".join(str(t) for t in range(-40, 126, 15))


def compile_osdi(va=VA, out=None) -> str:
    """Compile a Verilog-A file with OpenVAF (again only when the .va is newer than the
    .osdi); the bandgap's model into build/va/ unless told otherwise."""
    out = out or BUILD / "va" / "bandgap_va.osdi"
    out.parent.mkdir(parents=True, exist_ok=True)
    if shutil.which("openvaf") is None:
        raise NgspiceError("openvaf is not on PATH")
    if not out.is_file() or out.stat().st_mtime < va.stat().st_mtime:
        p = subprocess.run(["openvaf", str(va), "-o", str(out)], capture_output=True, text=True)
        if p.returncode != 0 or not out.is_file():
            raise NgspiceError(f"{va}: openvaf failed: {(p.stderr or p.stdout).strip().splitlines()[-1:]}")
    return str(out)


def transistor_points():
    """VREF at each (VDD, T) of the grid, Iq against T and VDD, start-up and PSRR (tt)."""
    dut = dut_file("bandgap")
    jobs = [(fill("bandgap_temp.spice", corner="tt", dut=dut, vdds=" ".join(f"{v:g}" for v in VDDS),
                  temps=TEMPS, tag="va_t", tmax=f"{bandgap.TMAX['temp']:g}"), "va_temp")]
    conds = (bandgap.characterise([("tt", 27)], tag="va", benches=("supply", "ac", "start"))
             + bandgap.characterise([("tt", -40), ("tt", 125)], tag="va", benches=("supply",)))
    temp = run_many(jobs, label="va fit", progress=False)[0]
    pts = np.array([(r["vdd"], r["temp"], r["vref"]) for r in temp.records])
    return pts, conds


def fit(pts, conds) -> dict:
    v, t, y = pts.T
    dt, dv = t + 273.15 - 300.15, v - 3.3
    a = np.column_stack([np.ones_like(dt), dt, dt ** 2, dt ** 3, dv, dv * dt])
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    p = dict(zip(["vr0", "vt1", "vt2", "vt3", "vs1", "vs2"], coef))
    # supply current: temperature (at 3.3 V) and supply (at 27 C) dependence
    temps = np.array([c.temp for c in conds]) + 273.15 - 300.15
    iq = np.array([c.iq_ua(3.3) for c in conds]) * 1e-6
    it2, it1, iq0 = np.polyfit(temps, iq, 2)
    c27 = next(c for c in conds if c.temp == 27)
    p.update(iq0=iq0, it1=it1 / iq0, it2=it2 / iq0, is1=(c27.iq_ua(5.5) / c27.iq_ua(2.5) - 1) / 3.0)
    # start-up: the lag reproduces the measured time to 1 % after the supply passes von
    p["von"] = 1.8
    t_on = p["von"] / 3.3 * bandgap.T_RISE
    p["tau"] = max((c27.tstart_us(3.3 if 3.3 in c27.start else 2.5) * 1e-6 - t_on) / np.log(100), 1e-7)
    # PSRR at 1 kHz as a first-order (derivative) coupling
    db = -c27.psrr_1k[2.5]
    p["kpsrr"] = 10 ** (db / 20) / (2 * np.pi * 1e3)
    # trim step (issue 14): the mean step over the 8 codes at tt 27 C, 3.3 V
    from .trim import code_sweep, lsb_measured

    p["lsb"] = lsb_measured(code_sweep("sch", [("tt", 27)], tag="va_codes"))
    return {k: float(x) for k, x in p.items()}


def model_card(p: dict) -> str:
    return ".model bgfit bandgap_va " + " ".join(f"{k}={v:.6g}" for k, v in p.items())


T_MAX = 0.5e-6      # largest time step of the model's transient (explicit, halving-checked)


def check(p: dict, step: float = 1.0, temps: str = TEMPS, code: int = 0, vdds=VDDS):
    """The model at the grid points with TRIM[2:0] at `code` (two's complement)."""
    from .trim_hand import bits

    osdi = compile_osdi()
    b2, b1, b0 = bits(code)
    r = run(fill("bandgap_va.spice", model=model_card(p), osdi=osdi, tmax=f"{T_MAX * step:g}",
                 vdds=" ".join(f"{v:g}" for v in vdds), temps=temps, b2=b2, b1=b1, b0=b0),
            f"bandgap_va_{code & 7}", BUILD / "va")
    return np.array([(x["vdd"], x["temp"], x["vref"], -x["idd"]) for x in r.records])


def max_error_pct(pts, va) -> float:
    """Largest |VREF(model) - VREF(transistor)| in % of the transistor's, over the grid;
    inf when the model misses a grid point."""
    ref = {(v, t): y for v, t, y in pts}
    got = {(v, t): y for v, t, y, _ in va}
    if set(got) != set(ref):
        return float("inf")
    return max(abs(got[k] - ref[k]) / ref[k] * 100 for k in ref)
