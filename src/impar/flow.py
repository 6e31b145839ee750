"""The main job: characterise each block, hold it against spec/, report.

Results go to build/results/<block>_<dut>.json; the spec table is printed.
"""
from __future__ import annotations

import importlib.util
import sys

import numpy as np

from . import bandgap, results, spec
from .ngspice import BUILD

MC_SEEDS_START = 1          # fixed seeds: sample N always draws seed N
YIELD_VDD, YIELD_TEMP = 2.5, -40


def vref_nominal() -> float:
    """Centre of the yield window: the nominal stated in spec/bandgap.csv."""
    row = {r.key: r for r in spec.load("bandgap")}["vref_nom_v"]
    return (row.active_min + row.active_max) / 2


MC_ROWS = ("mc_sigma_pct", "yield_pct", "trim_sigma_pct", "trim_yield_pct")   # need Monte Carlo
TRIM_MC_MIN = 40            # samples the trim rows are held on (the CI count; make full: 200)


def conds_of(full: bool):
    return bandgap.FULL_CONDITIONS if full else bandgap.CI_CONDITIONS


def bandgap_figures(dut: str = "sch", full: bool = False, mc: int = 40, plots: bool = False,
                    temps: str = bandgap.TEMPS):
    """Every bandgap row for a DUT variant; `temps`: the temperature sweep's grid (the tests
    pass bandgap.TEMPS_CI)."""
    conds = bandgap.characterise(conds_of(full),
                                 dut=dut, tag=f"bg_{dut.replace(':', '_')}", temps=temps)
    figs = bandgap.figures(conds, vref_nominal())
    extra = {}
    if mc:
        mfigs, extra = mc_figures(dut, mc)
        figs.update(mfigs)
    if dut == "sch":
        # the two dose targets of issue 11 (spec/targets.csv) as measured figures: about 20 s
        from .dose import target_figures

        figs.update(target_figures(bandgap.CI_CONDITIONS))
    # the trim (issue 14): VREF at every code at the same conditions; with Monte Carlo,
    # each sample trimmed (impar.trim), and for the schematic its TC after trim
    from . import trim

    if not dut.startswith("code:"):      # code:N fixes the trim inside the netlist: no sweep
        mc_data = extra.get("mc")
        if mc_data is not None and len(mc_data) < TRIM_MC_MIN:
            # the post-trim sigma is held on at least TRIM_MC_MIN samples (a 20-sample sigma
            # scatters by +-25 %, the row has a few per cent of margin): add the missing seeds
            more = bandgap.monte_carlo(range(MC_SEEDS_START + len(mc_data), MC_SEEDS_START + TRIM_MC_MIN),
                                       vdd=3.3, temp=27, dut=dut, tag=f"bgmc_trim_{dut.replace(':', '_')}",
                                       progress=False)
            mc_data = list(mc_data) + more.tolist()
        tfigs, extra["trim"] = trim.trim_figures(dut, mc_data, conditions=conds_of(full), tc=dut == "sch")
        figs.update(tfigs)
    if plots:
        from . import plots as pl

        pl.bandgap_plots(conds, extra, vref_nominal(), dut)
        tr = extra.get("trim", {}).get("trimmed")
        if tr and dut == "sch":
            trim.hist_plot(tr["v0"], tr["vtrim"], vref_nominal(), extra["trim"]["lsb_v"])
    return figs, extra, conds


# The trim's range ends (issue 14: every row of spec/bandgap.csv at every code).  The code
# sweep is monotonic (trim_monotonic), so a row that holds at both ends and at 000 holds between.
TRIM_ENDS = (-4, 3)
# Rows a fixed code does not re-measure: Monte Carlo and trim rows are held on MC samples at the
# code the procedure picks (trim_sigma_pct, trim_yield_pct); the nominal row is, at a code, the
# trim's own target (see code_view).
CODE_SKIPPED = ("vref_nom_v", "mc_sigma_pct", "yield_pct")


def code_rows() -> list:
    return [r for r in spec.load("bandgap") if r.key not in CODE_SKIPPED and not r.key.startswith("trim_")]


def code_view(figs: dict, conds, v000: float) -> tuple[dict, float]:
    """The figures of the block at a fixed trim code as the die that needs that code sees them.

    At code c the block's VREF moves by the code's step (about c x 0.46 %).  The procedure
    (impar.trim) picks c only for a die whose VREF at 27 C, 3.3 V was off by the opposite
    amount, and that error is a constant offset (docs/trim-analysis.md: the amplifier's
    threshold mismatch times 1 + R2/R1), so the VREF rows are read on that die: VREF less the
    step measured at tt 27 C, 3.3 V against code 000 (`v000`).  What the rows then hold is
    the code's own drift over corners, temperature and supply.  Every other row reads the
    block as it is.  Returns (figures, step in V)."""
    tt = next(c for c in conds if (c.corner, c.temp) == ("tt", 27))
    step = tt.vref_at(3.3) - v000
    out = {k: v for k, v in figs.items() if k not in CODE_SKIPPED and not k.startswith("trim_")}
    for k in ("vref_v", "vref_5v5_v"):
        out[k] = [(lab, v - step) if np.isfinite(v) else (lab, v) for lab, v in figs.get(k, [])]
    return out, step


def trim_end_figures(code: int, stage: str, v000: float, full: bool = False,
                     benches=bandgap.BENCHES, temps: str = bandgap.TEMPS) -> tuple[dict, float]:
    """Every applicable row at trim code `code`: stage "sch" (pre-layout) or "ext"."""
    dut = f"{'ext' if stage == 'ext' else ''}code:{code}"
    conds = bandgap.characterise(conds_of(full), dut=dut, tag=f"bg_{dut.replace(':', '_')}", benches=benches,
                                 temps=temps)
    figs = bandgap.figures(conds, vref_nominal())
    return code_view(figs, conds, v000)


def _trim_ends(stage: str, conds000, full: bool) -> bool:
    """The range ends at one stage, saved as bandgap_code_<c> / bandgap_extcode_<c>, printed."""
    tt = next(c for c in conds000 if (c.corner, c.temp) == ("tt", 27))
    v000 = tt.vref_at(3.3)
    ok = True
    for code in TRIM_ENDS:
        figs, step = trim_end_figures(code, stage, v000, full)
        name = f"{'ext' if stage == 'ext' else ''}code_{code}"
        results.save(f"bandgap_{name}", figs, {"step_v": step, "v000": v000})
        verdicts = spec.check(code_rows(), figs)
        print()
        print(spec.table(verdicts, title=f"== bandgap ({'post' if stage == 'ext' else 'pre'}-layout) at trim "
                                         f"code {code:+d} (step {step * 1e3:+.2f} mV at tt 27 C 3.3 V; VREF rows "
                                         f"read on the die that needs this code) =="))
        bad, listed = code_failures(verdicts, stage, code)
        if listed:
            print(f"failing at code {code:+d}, each a row of the list of figures not yet met "
                  f"(spec/targets.csv): {', '.join(listed)}")
        ok &= not bad
    return ok


def code_stage(stage: str, code: int) -> str:
    """The 'where' stage of spec/targets.csv for a trim end (impar.unmet.STAGES)."""
    return f"{'post' if stage == 'ext' else 'pre'}-layout trim code {code}"


def code_failures(verdicts, stage: str, code: int) -> tuple[list[str], list[str]]:
    """(rows failing at a trim end with no target row for them, rows failing that the list holds).
    A row not met at a code belongs in the one list (spec/targets.csv, issue 14); one that is
    not there fails the run."""
    from . import unmet

    have = {t.key for t in unmet.load_targets() if t.block == "bandgap" and t.stage == code_stage(stage, code)}
    failing = [v.row.key for v in verdicts if v.status == "FAIL"]
    return [k for k in failing if k not in have], [k for k in failing if k in have]


# The sigma row by operating point (tests/cases/bandgap_mc_op.spice) where it is proven equal
# to the power-up transient on the same seeds: seeds 1-40, max |dVREF| 0.01 mV, sigma 0.5096 ->
# 0.5097 % (docs/bench-runner.md, make bench-runner); the extracted netlist keeps the transient
# until proven.  The yield row always powers up: start-up is its point.
OP_SIGMA_DUTS = ("sch",)


def mc_figures(dut: str, mc: int, which=("sigma", "yield"), progress: bool = True) -> tuple[dict, dict]:
    """The Monte Carlo rows (mc_sigma_pct at 27 C 3.3 V, yield_pct at the yield condition)
    from `mc` fixed seeds: (figures, extra with the samples)."""
    figs, extra = {}, {}
    seeds = range(MC_SEEDS_START, MC_SEEDS_START + mc)
    tag = f"bgmc_{dut.replace(':', '_')}"
    if "sigma" in which:
        # by operating point only where proven equal to the transient (docs/bench-runner.md): on v3
        # the planted fault pair_small differs by 0.06 mV at one seed (> 0.05 mV), so faults power up
        if dut in OP_SIGMA_DUTS:
            from .benchrunner import monte_carlo_op

            data = monte_carlo_op(seeds, vdd=3.3, temp=27, dut=dut, tag=tag, progress=progress)
        else:
            data = bandgap.monte_carlo(seeds, vdd=3.3, temp=27, dut=dut, tag=tag, progress=progress)
        ok = bandgap.sample_passes(data, vref_nominal(), window=0.5)   # started at all
        v = data[ok, 1]
        sigma = float(np.std(v, ddof=1) / np.mean(v) * 100) if len(v) > 2 else float("inf")
        figs["mc_sigma_pct"] = [(f"mc_mm 27C 3.3V n={len(v)}", sigma)]
        extra["mc"] = data.tolist()
    if "yield" in which:
        ydata = bandgap.monte_carlo(seeds, vdd=YIELD_VDD, temp=YIELD_TEMP, dut=dut, tag=tag + "_y",
                                    progress=progress)
        passes = bandgap.sample_passes(ydata, vref_nominal())
        figs["yield_pct"] = [(f"mc_mm {YIELD_TEMP}C {YIELD_VDD}V n={len(ydata)}",
                              float(passes.mean() * 100))]
        extra["yield"] = ydata.tolist()
    return figs, extra


def _print(block: str, dut: str, figs: dict) -> bool:
    verdicts = spec.check(spec.load(block), figs)
    print()
    print(spec.table(verdicts, title=f"== {block} ({dut}) against spec/{block}.csv =="))
    return spec.passed(verdicts)


def _ldo_available() -> bool:
    return importlib.util.find_spec("impar.ldo") is not None and (BUILD.parent / "blocks/ldo/ldo.sch").is_file()


POST_MC = 20     # short fixed-seed MC on the extracted netlist


def ensure_extracted() -> None:
    """The RC-extracted bandgap (build/layout/bandgap_rc.spice), rebuilt when older than the cells."""
    from . import layout

    rc = layout.RC_SPICE
    newest = max(p.stat().st_mtime for p in layout.MAG.glob("*.mag"))
    if not rc.is_file() or rc.stat().st_mtime < newest:
        layout.extract()


def layout_summary(block: str = "bandgap") -> dict:
    """Sign-off figures of a block's layout for the reports: size, DRC errors, LVS, ring check."""
    from . import layout, ldo_layout, vthref_layout

    mod, size, report = {"bandgap": (layout, layout._size, "layout-report.md"),
                         "ldo": (ldo_layout, ldo_layout.size_um, "ldo-layout-report.md"),
                         "vthref": (vthref_layout, vthref_layout._size, "vthref-layout-report.md")}[block]
    w, h = size()
    ok, rep = mod.lvs()
    d = {"width_um": w, "height_um": h, "area_um2": w * h, "drc_errors": mod.drc(),
         "lvs": "match" if ok else f"FAIL ({rep})", "ringcheck": mod.ringcheck() or "clean", "report": report}
    results.save_plain(f"{block}_layout", d)     # also kept in docs/data/ for the datasheet
    return d


def _sign_off(block: str) -> bool:
    lay = layout_summary(block)
    print(f"{block} layout: {lay['width_um']:.0f} x {lay['height_um']:.0f} um, DRC errors {lay['drc_errors']}, "
          f"LVS {lay['lvs']}, ring check {lay['ringcheck']}")
    return lay["drc_errors"] == 0 and lay["lvs"] == "match" and lay["ringcheck"] == "clean"


def _fresh(out, cells) -> bool:
    """An extracted netlist newer than every cell it was extracted from."""
    return out.is_file() and all(out.stat().st_mtime >= c.stat().st_mtime for c in cells)


def _ldo_ext(rc, full: bool, mc: int) -> tuple[dict, dict]:
    from . import ldo, ldo_layout

    figs, _ = ldo_layout.characterise(rc, "ldo_post", conditions=ldo.FULL_CONDITIONS if full else None,
                                      mc=range(1, mc + 1) if mc else None)
    return figs, {}


def _vthref_ext(rc, full: bool, mc: int) -> tuple[dict, dict]:
    from . import vthref

    figs, extra, _ = vthref.block_figures(rc, full, mc, tag="vtl_ext")
    return figs, extra


def _post(block: str, sfigs: dict, full: bool, mc: int) -> bool:
    """A block's benches on its RC-extracted layout (results <block>_ext), its layout sign-off,
    and the post-layout table beside the schematic's (the LDO and vthref; the bandgap's is above)."""
    import importlib

    lay = importlib.import_module(f"impar.{block}_layout")
    if not _fresh(lay.RC_SPICE, lay.MAG.glob("*.mag")):
        lay.extract()
    efigs, eextra = {"ldo": _ldo_ext, "vthref": _vthref_ext}[block](lay.RC_SPICE, full, min(mc, POST_MC))
    results.save(f"{block}_ext", efigs, eextra)
    ok = _sign_off(block) & _print(block, "ext", efigs)
    rows = spec.load(block)
    print()
    print(spec.side_by_side(spec.check(rows, sfigs), spec.check(rows, efigs),
                            f"== {block}: pre-layout (sch) beside post-layout (ext), worst case =="))
    return ok


def characterise(block: str = "all", dut: str = "sch", full: bool = False, mc: int = 40,
                 plots: bool = False, post: bool = False) -> bool:
    ok = True
    name = dut.replace(":", "_")
    if block in ("all", "bandgap"):
        import time

        t0 = time.time()
        figs, extra, conds = bandgap_figures(dut, full, mc, plots)
        results.save(f"bandgap_{name}", figs, extra)
        ok &= _print("bandgap", dut, figs)
        if dut == "sch":
            ok &= _trim_ends("sch", conds, full)
        if plots:
            from . import report

            report.bandgap_report(figs, extra, dut, time.time() - t0)
            if dut == "sch" and not full:
                report.update_readme("bandgap", figs)
        # No rtc run for the bandgap since v2 (issue 11): its resistors are res_high_po, whose
        # tempco the kit models, so the "intended tempco" variant is the schematic itself
        # (tests/test_bandgap.py::test_no_resistor_with_an_unmodelled_tempco holds it so).
        if post:
            ensure_extracted()
            signed = _sign_off("bandgap")
            efigs, eextra, econds = bandgap_figures("ext", full, min(mc, POST_MC), plots)
            results.save("bandgap_ext", efigs, eextra)
            ok &= _print("bandgap", "ext", efigs)
            if dut == "sch":
                ok &= _trim_ends("ext", econds, full)
            rows = spec.load("bandgap")
            print()
            print(spec.side_by_side(spec.check(rows, figs), spec.check(rows, efigs),
                                    "== bandgap: pre-layout (sch) beside post-layout (ext), worst case =="))
            ok &= signed
    if block in ("all", "ldo"):
        if _ldo_available():
            from . import ldo

            figs, extra = ldo.figures(dut=dut, full=full, mc=mc, plots=plots)
            results.save(f"ldo_{name}", figs, extra)
            ok &= _print("ldo", dut, figs)
            if plots and dut == "sch" and not full:
                from . import report

                report.update_readme("ldo", figs)
            if post:
                ok &= _post("ldo", figs, full, mc)
        elif block == "ldo":
            print("ldo: block not built yet (blocks/ldo/ldo.sch missing)", file=sys.stderr)
            ok = False
    if block in ("all", "vthref"):
        from . import vthref

        figs, extra, conds = vthref.block_figures(dut, full, mc)
        results.save(f"vthref_{name}", figs, extra)
        ok &= _print("vthref", dut, figs)
        if plots:
            vthref.plots(conds, extra, dut)
            if dut == "sch" and not full:
                from . import report

                report.update_readme("vthref", figs)
        if post:
            ok &= _post("vthref", figs, full, mc)
    if plots and dut == "sch" and not full:
        from . import datasheet

        for b in ("bandgap", "ldo", "vthref"):
            if (results.RESULTS / f"{b}_sch.json").is_file():
                print(f"datasheet: {datasheet.build(b)}")
    return ok


def check_saved(block: str = "all", dut: str = "sch") -> bool:
    ok = True
    for b in (["bandgap", "ldo", "vthref"] if block == "all" else [block]):
        try:
            figs, _ = results.load(f"{b}_{dut.replace(':', '_')}")
        except FileNotFoundError as e:
            if block == "all" and b == "ldo" and not _ldo_available():
                continue
            raise e
        ok &= _print(b, dut, figs)
    return ok


def yield_sweep(samples: int = 500) -> bool:
    """Yield against supply, 2.0 to 3.3 V in 100 mV steps, at -40 C (make yield)."""
    from . import plots as pl

    nominal = vref_nominal()
    vdds = np.round(np.arange(2.0, 3.3001, 0.1), 2)
    seeds = range(MC_SEEDS_START, MC_SEEDS_START + samples)
    rows = []
    for i, v in enumerate(vdds):
        print(f"[yield] supply {v:.1f} V ({i + 1}/{len(vdds)})", file=sys.stderr)
        data = bandgap.monte_carlo(seeds, vdd=float(v), temp=YIELD_TEMP, tag="yield")
        rows.append((float(v), float(bandgap.sample_passes(data, nominal).mean() * 100)))
    results.save("bandgap_yield", {"yield_vs_vdd": [(f"{v:.1f}V", y) for v, y in rows]},
                 {"samples": samples, "temp": YIELD_TEMP})
    pl.yield_plot(rows, samples)
    for v, y in rows:
        print(f"  VDD {v:.1f} V: yield {y:.1f} %")
    return True
