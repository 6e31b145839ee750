"""The bandgap's 3-bit trim (issue 14): benches per code, the trim procedure, figures.

TRIM[2:0] is two's complement (trim_hand.CODES, -4..+3; 000 = the untrimmed centre);
each bench drives the pins to CMOS levels (b * VDD) in tests/cases/trim_mc.spice.

- `code_sweep`: VREF at every code at each condition (a DC point: the settled end of a
  10-us start-up, read at 44 us), one deck per condition;
- `procedure`: the trim of one sample as on a tester: measure at 27 C, 3.3 V, code 000;
  pick the code from the measured step; measure again there and, if it missed the
  half-step window, once more at the neighbouring code; keep the closer one;
- `figures`: the spec rows (spec/bandgap.csv trim_*) from the two.

`python -m impar trim` runs the procedure on fixed-seed Monte Carlo samples and prints
the post-trim distribution (build/results/bandgap_trim.json, docs/img/bandgap_trim_hist.png).
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

from . import trim_hand as th
from .bandgap import CI_CONDITIONS
from .netlist import dut_file
from .ngspice import BUILD

CODES = th.CODES
VDD = th.VDD_TRIM
WINDOW_PCT = th.WINDOW_PCT
TC_TEMPS = th.TEMPS


def _dut(dut) -> Path:
    return dut if isinstance(dut, Path) else dut_file("bandgap", dut)


def label(corner: str, temp: float, vdd: float = VDD) -> str:
    return f"{corner} {temp:g}C {vdd:g}V"


def code_sweep(dut="sch", conditions=CI_CONDITIONS, vdd: float = VDD, tag: str = "codes") -> dict:
    """(corner, temp) -> VREF at each code of CODES (V, array in code order)."""
    path = _dut(dut)
    out = {}
    for corner, temp in conditions:
        v = th.samples([1] * len(CODES), codes=list(CODES), corner=corner, temps=(float(temp),), vdd=vdd,
                       dut=path, tag=f"{tag}_{corner}_{temp:g}".replace("-", "m"))
        out[(corner, temp)] = v[:, 0]
    return out


def lsb_measured(sweep: dict) -> float:
    """The step the tester uses: the mean step at tt 27 C (V)."""
    v = sweep[("tt", 27)]
    return float((v[-1] - v[0]) / (len(CODES) - 1))


def pick(v0: np.ndarray, target: float, lsb: float) -> np.ndarray:
    return th.pick_codes(np.asarray(v0), target, lsb)


def procedure(seeds, v0: np.ndarray, target: float, lsb: float, dut="sch", tc: bool = False,
              tag: str = "trimmc") -> dict:
    """Trim each Monte Carlo sample (seed) from its VREF at code 000 (v0, 27 C, VDD): the
    picked code, VREF there, a second try at the neighbour when it missed +-LSB/2.  With
    tc, the trimmed samples (those away from 000) are also read at -40 and 125 C."""
    path = _dut(dut)
    seeds = np.asarray(seeds, int)
    v0 = np.asarray(v0, float)
    codes = pick(v0, target, lsb)
    vt = v0.copy()
    temps = TC_TEMPS if tc else (27.0,)
    i27 = temps.index(27.0)
    curves = {}
    moved = np.flatnonzero(codes)
    if len(moved):
        v = th.samples(seeds[moved], codes=codes[moved], temps=temps, dut=path, tag=tag)
        vt[moved] = v[:, i27]
        curves = {int(seeds[k]): v[j] for j, k in enumerate(moved)}
    # second try: one code towards the target where the first missed the window
    miss = np.flatnonzero(np.abs(vt - target) > lsb / 2)
    step = np.sign(target - vt[miss]).astype(int)
    retry = [(k, int(codes[k] + s)) for k, s in zip(miss, step) if codes[k] + s in CODES]
    if retry:
        ks = [k for k, _ in retry]
        v = th.samples(seeds[ks], codes=[c for _, c in retry], temps=temps, dut=path, tag=tag + "_2")
        for j, (k, c) in enumerate(retry):
            if abs(v[j, i27] - target) < abs(vt[k] - target):
                codes[k], vt[k] = c, v[j, i27]
                curves[int(seeds[k])] = v[j]
                if c == 0:
                    curves.pop(int(seeds[k]), None)
    return {"seeds": seeds.tolist(), "v0": v0.tolist(), "codes": codes.tolist(), "vtrim": vt.tolist(),
            "retried": len(retry), "curves": {s: c.tolist() for s, c in curves.items()}, "temps": list(temps)}


def figures(sweep: dict, trimmed: dict | None, target: float) -> dict:
    """Spec figures of the trim: key -> [(label, value)]."""
    f: dict = {}
    for (corner, temp), v in sweep.items():
        steps = np.diff(v)
        f.setdefault("trim_monotonic", []).append(
            (f"{label(corner, temp)} all 8 codes: steps not rising (smallest {steps.min() * 1e3:.2f} mV)",
             float(np.sum(steps <= 0))))
        if (corner, temp) == ("tt", 27):
            v0 = v[CODES.index(0)]
            for c, s in zip(CODES[:-1], steps):
                f.setdefault("trim_step_pct", []).append((f"{label(corner, temp)} code {c:+d} -> {c + 1:+d}",
                                                          float(s / v0 * 100)))
            f["trim_down_pct"] = [(f"{label(corner, temp)} code {CODES[0]:+d} against 000",
                                   float((v[0] - v0) / v0 * 100))]
            f["trim_up_pct"] = [(f"{label(corner, temp)} code {CODES[-1]:+d} against 000",
                                 float((v[-1] - v0) / v0 * 100))]
    if trimmed:
        vt = np.array(trimmed["vtrim"])
        n = len(vt)
        f["trim_sigma_pct"] = [(f"mc_mm 27C {VDD:g}V n={n} after trim",
                                float(np.std(vt, ddof=1) / np.mean(vt) * 100) if n > 2 else math.inf)]
        inside = np.abs(vt - target) <= WINDOW_PCT / 100 * target
        f["trim_yield_pct"] = [(f"mc_mm 27C {VDD:g}V n={n}: within +-{WINDOW_PCT:g} % of {target:g} V after trim",
                                float(inside.mean() * 100))]
        if trimmed["curves"] and len(trimmed["temps"]) > 1:     # a TC needs the samples read at 3 temperatures
            codes = dict(zip(trimmed["seeds"], trimmed["codes"]))
            f["trim_tc_ppm"] = [(f"mc_mm seed {s} code {codes[int(s)]:+d} {VDD:g}V "
                                 f"{min(trimmed['temps']):g}..{max(trimmed['temps']):g}C",
                                 float(th.box_tc(np.array(c), tuple(trimmed["temps"]))[0]))
                                for s, c in trimmed["curves"].items()]
    return f


def trim_figures(dut="sch", mc_data=None, mc_seeds=None, conditions=CI_CONDITIONS, tc: bool = False,
                 target: float | None = None) -> tuple[dict, dict]:
    """Figures of the trim rows for a DUT variant: the code sweep at `conditions`; with
    Monte Carlo data (rows seed, VREF at 27 C 3.3 V code 000, ...) the procedure too."""
    from .flow import vref_nominal

    target = vref_nominal() if target is None else target
    tag = f"trim_{str(dut).replace(':', '_').replace('/', '_')}"[:60]
    sweep = code_sweep(dut, conditions, tag=tag + "_codes")
    trimmed = None
    if mc_data is not None and len(mc_data):
        d = np.asarray(mc_data)
        trimmed = procedure(d[:, 0].astype(int), d[:, 1], target, lsb_measured(sweep), dut, tc=tc, tag=tag + "_mc")
    extra = {"sweep": {f"{c} {t:g}": v.tolist() for (c, t), v in sweep.items()}, "codes": list(CODES),
             "lsb_v": lsb_measured(sweep), "trimmed": trimmed}
    return figures(sweep, trimmed, target), extra


# ---------------------------------------------------------------- command line
def main(seeds: int = 40, dut: str = "sch", plot: bool = True, all_corners: bool = False,
         tc: bool = False) -> bool:
    """python -m impar trim: the procedure on `seeds` fixed Monte Carlo samples.  The step
    comes from the code sweep at tt 27 C (all CI corners with all_corners); with tc the
    trimmed samples are also read at -40 and 125 C (their box TC)."""
    from . import results, spec
    from .bandgap import monte_carlo
    from .flow import MC_SEEDS_START, vref_nominal

    target = vref_nominal()
    rng = range(MC_SEEDS_START, MC_SEEDS_START + seeds)
    print(f"[trim] {seeds} samples: VREF at 27 C, {VDD:g} V, code 000", file=sys.stderr)
    data = monte_carlo(rng, vdd=VDD, temp=27, dut=dut, tag="trim_cli_mc", progress=False)
    conds = CI_CONDITIONS if all_corners else [("tt", 27)]
    print(f"[trim] every code at {', '.join(f'{c} {t:g} C' for c, t in conds)}; the samples at their codes"
          + (" at -40/27/125 C" if tc else ""), file=sys.stderr)
    figs, extra = trim_figures(dut, data, conditions=conds, tc=tc, target=target)
    t = extra["trimmed"]
    print(f"step (tt 27 C {VDD:g} V): {extra['lsb_v'] * 1e3:.3f} mV; target {target:g} V")
    print("seed  VREF(000) mV  code  TRIM[2:0]  VREF trimmed mV")
    for s, a, c, b in zip(t["seeds"], t["v0"], t["codes"], t["vtrim"]):
        print(f"{s:4d}  {a * 1e3:11.2f}  {c:+4d}  {''.join(map(str, th.bits(c)))}        {b * 1e3:9.2f}")
    v0, vt = np.array(t["v0"]), np.array(t["vtrim"])
    print(f"before: sigma {np.std(v0, ddof=1) / np.mean(v0) * 100:.3f} %, after: sigma "
          f"{np.std(vt, ddof=1) / np.mean(vt) * 100:.3f} %, within +-{WINDOW_PCT:g} %: "
          f"{np.mean(np.abs(vt - target) <= WINDOW_PCT / 100 * target) * 100:.1f} % ({t['retried']} second tries)")
    rows = [r for r in spec.load("bandgap") if r.key.startswith("trim_")]
    verdicts = spec.check(rows, figs)
    print(spec.table(verdicts, title="== bandgap trim rows (spec/bandgap.csv) =="))
    results.save(f"bandgap_trim_{dut.replace(':', '_')}", figs, extra)
    if plot:
        print(f"wrote {hist_plot(v0, vt, target, extra['lsb_v'])}")
    return spec.passed(verdicts)


def hist_plot(v0, vt, target: float, lsb: float, out: Path | None = None) -> Path:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = out or BUILD.parent / "docs" / "img" / "bandgap_trim_hist.png"
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    bins = np.arange(-2.5, 2.5001, 0.1)
    ax.hist((np.asarray(v0) / target - 1) * 100, bins=bins, alpha=0.6, label="code 000 (untrimmed)")
    ax.hist((np.asarray(vt) / target - 1) * 100, bins=bins, alpha=0.8, label="after trim")
    for x in (-WINDOW_PCT, WINDOW_PCT):
        ax.axvline(x, color="k", ls="--", lw=0.8)
    ax.set_xlabel(f"VREF - {target:g} V (%)")
    ax.set_ylabel("samples")
    ax.set_title(f"Trim at 27 C, {VDD:g} V: {len(vt)} samples, LSB {lsb / target * 100:.3f} %")
    ax.legend(fontsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return out
