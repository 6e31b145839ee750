"""Datasheets (docs/datasheet-<block>.md) generated from measured results only.

Reads build/results/<block>_sch.json (and _ext.json after layout), the plots in
docs/img/, the layout sign-off, the yield against supply and the top-level bench
(build/results/ or, when this run did not make them, their committed summaries in
docs/data/), the dose report's key-sensitivity table (docs/dose-report.md) and the
port notes' difference table.  Nothing here is a typed figure: a test rebuilds a
datasheet from the CI figures and reads every number back.

A datasheet is never replaced by a poorer one: a section that the new text has only
as a placeholder is kept from the file it replaces (`keep_sections`)."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from . import results, spec
from .report import KEPT_NOTE, PLACEHOLDER, keep_sections, write_keeping  # noqa: F401 (used by tests)
from .flow import vref_nominal
from .ngspice import ROOT

DOCS = ROOT / "docs"


def _trim_unit_model() -> str:
    """The trim units' resistor, as the schematic netlists it (e.g. res_high_po_0p69)."""
    from .netlist import device_params

    return device_params("bandgap", "XRT0")["model"].replace("sky130_fd_pr__", "")



PINS = {
    "bandgap": [("VDD", "supply (inout)", "2.5 to 5.5 V"), ("VSS", "ground (inout)", "0 V"),
                ("TRIM[2:0]", "trim code (in)", "CMOS levels of VDD, two's complement; 000 = untrimmed"),
                ("VREF", "output", f"{vref_nominal():.3f} V reference (spec/bandgap.csv vref_nom_v); high impedance (about 570 kOhm): load with a gate only")],
    "ldo": [("VIN", "supply (inout)", "2.5 to 5.5 V"), ("VSS", "ground (inout)", "0 V"),
            ("VREF", "input", "from the bandgap's VREF"),
            ("VOUT", "output (inout)", "1.8 V, 0 to 5 mA, 100 pF on chip: no external capacitor")],
    "vthref": [("VDD", "supply (inout)", "3.0 to 3.6 V (3.3 V +-10 %)"), ("VSS", "ground (inout)", "0 V"),
               ("VREF", "output", "about 0.81 V; the source of the nvt stack over 1.6 MOhm (tens of kOhm): "
                "load with a gate only")],
}
DESCRIPTION = {
    "bandgap": ("Thick-oxide (g5v0d10v5) bandgap reference for a 2.5-5.5 V rail (v3, issue 11): VBE of a "
                "pnp_05v5 plus R2 times the PTAT current of a 1:8 pair, with a curvature correction (Rx from "
                "Q2's emitter to VSS) and an output divider Rc, VREF = (VBE3 + I R2)/(1 + R2/Rc); an error "
                "amplifier holding the pair's currents, a VDD-referenced PMOS mirror whose legs are cascoded "
                "in their own n-wells, a start-up that cannot inject once running, and a 3-bit trim at the "
                "divider's foot. Port of the thesis's VREF_7/VREF_8 "
                "(../shared/references/000_c9c02ce4a5fe4b3d.txt, line 1650)."),
    "ldo": ("Capless 1.8 V low-dropout regulator (v2, issue 15), PMOS pass device, 100 pF of cap_mim_m3_1 on chip "
            "damped by a series RC (cap_mim_m3_2 stacked over it); a folded-cascode error amplifier whose two "
            "cascode sources take current-buffer compensation capacitors from VOUT (the dip and release paths) "
            "plus a small Miller capacitor; a hold-off that keeps the pass gate off and the soft-start at 0 until "
            "the bias exists; fed by the bandgap. Port of the thesis's VREF_9 "
            "(../shared/references/000_c9c02ce4a5fe4b3d.txt, line 1709)."),
    "vthref": ("Threshold-difference reference for the 3.3 V rail, no bipolar: VREF = VGS of a thick-oxide "
               "NMOS (g5v0d10v5) diode minus VGS of a stack of eight nfet_03v3_nvt devices at one current "
               "I = VREF/R, returned by a PMOS mirror; an nvt cascode holds the stack's top; a weak start-up "
               "chain that the running block releases. Issue 13; what carries over from the thesis's VTH0 "
               "references VREF_3..VREF_6 (../shared/references/000_c9c02ce4a5fe4b3d.txt, line 1494) is in "
               "the last section."),
}
SYMBOL = {"bandgap": "blocks/bandgap/bandgap.sym", "ldo": "blocks/ldo/ldo.sym", "vthref": "blocks/vthref/vthref.sym"}


def _load(name):
    try:
        return results.load(name)
    except FileNotFoundError:
        return None, None


def _port_table(head: str = "aspect") -> str:
    p = DOCS / "port-notes.md"
    if not p.is_file():
        return f"{PLACEHOLDER}port notes not generated (run `make hand`)_"
    m = re.search(rf"(\| {head} \|.*?)(\n\n|\n?$)", p.read_text(), re.S)
    return m.group(1) if m else "_difference table not found in docs/port-notes.md_"


def _dose_summary() -> list[str]:
    p = DOCS / "dose-report.md"
    if not p.is_file():
        return [f"{PLACEHOLDER}no dose report yet (`make dose`)_"]
    m = re.search(r"^## Key sensitivities\n(.*?)(?=^## )", p.read_text(), re.S | re.M)
    if not m:
        return ["_key-sensitivity table not found in docs/dose-report.md_"]
    return [m.group(1).strip(), "", "Model and full tables: [dose-report.md](dose-report.md). A sensitivity "
            "prediction under a stated model, not a dose rating."]


def _f(v):
    if v is None:
        return "-"
    return f"{v:.4g}"


def _stats(values, unit: str, scale: float = 1.0) -> str:
    v = np.asarray(values, dtype=float) * scale
    return (f"n = {len(v)}, mean {np.mean(v):.5g} {unit}, sigma {np.std(v, ddof=1):.4g} {unit} "
            f"({np.std(v, ddof=1) / np.mean(v) * 100:.3g} %), min {np.min(v):.5g}, max {np.max(v):.5g}")


def build(block: str, figs: dict | None = None, ext: dict | None = None, extra: dict | None = None,
          path: Path | None = None) -> Path:
    """Write the datasheet of `block`; figures default to the last saved results."""
    if figs is None:
        figs, extra = _load(f"{block}_sch")
        if figs is None:
            raise FileNotFoundError(f"build/results/{block}_sch.json: no results (run `make`)")
        ext, _ = _load(f"{block}_ext")
    extra = extra or {}
    rows = spec.load(block)
    pre = {v.row.key: v for v in spec.check(rows, figs)}
    post = {v.row.key: v for v in spec.check(rows, ext)} if ext else {}
    out = [f"# {block} datasheet", "",
           "_Generated by `make handover` (and `make`) from build/results/ and, for what a run did not "
           "recompute, the committed summaries in docs/data/; every measured figure here is the one the benches wrote. CI corners: tt 27 C, ss 125 C, ff -40 C (`make full` adds sf, fs, hl, lh)._",
           "", "## Description", "", DESCRIPTION[block], "",
           "## Pins", "", f"Symbol `{SYMBOL[block]}`.", "", "| pin | kind | note |", "|---|---|---|"]
    out += [f"| {p} | {k} | {n} |" for p, k, n in PINS[block]]
    out += ["", "## Specification", "",
            "Brief = the figure the brief asked for; active = the limit held (spec/" + block + ".csv, with the "
            "reason where they differ).", "",
            "| parameter | unit | brief | active | pre-layout worst | margin | status | post-layout worst | status |",
            "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        a = pre[r.key]
        b = post.get(r.key)
        out.append(f"| {r.parameter} | {r.unit} | {r.brief} | {r.active} | {_f(a.worst)} | {_f(a.margin)} | "
                   f"{a.status} | {_f(b.worst) if b else 'no layout yet'} | {b.status if b else '-'} |")
    out += ["", "### Measured at each condition (pre-layout)", "", spec.markdown(list(pre.values())), ""]
    if post:
        out += ["### Measured at each condition (post-layout, RC-extracted)", "",
                spec.markdown(list(post.values())), ""]
    reported = sorted(k for k in figs if k not in pre)
    if reported:
        out += ["### Reported figures (no limit)", "", "| figure | condition: value |", "|---|---|"]
        out += [f"| {k} | " + "<br>".join(f"{lab}: {_f(v)}" for lab, v in figs[k]) + " |" for k in reported]
        out.append("")
    out += ["## Monte Carlo and yield", ""]
    n_before = len(out)
    if block == "bandgap" and extra.get("mc"):
        out.append(f"- VREF, mc_mm (process and mismatch), 27 C, 3.3 V, fixed seeds: "
                   f"{_stats([r[1] for r in extra['mc']], 'V')}.")
    if block == "bandgap" and extra.get("yield"):
        y = [r[1] for r in extra["yield"]]
        out.append(f"- Start-up yield run, 2.5 V, -40 C, 10-us ramp: VREF {_stats(y, 'V')}; "
                   f"yield {figs.get('yield_pct', [('', float('nan'))])[0][1]:.4g} %.")
    if block == "vthref" and extra.get("mc"):
        out.append(f"- VREF, mc_mm (process and mismatch), 27 C, 3.3 V, fixed seeds: "
                   f"{_stats([r[1] for r in extra['mc']], 'V')}.")
    if block == "vthref" and extra.get("yield"):
        out.append(f"- Low-voltage yield run, 3.0 V, -40 C, 10-us ramp: VREF {_stats([r[1] for r in extra['yield']], 'V')}; "
                   f"yield {figs.get('yield_pct', [('', float('nan'))])[0][1]:.4g} %.")
    if block == "ldo" and extra.get("mc"):
        out.append(f"- VOUT, mc_mm (process and mismatch, bandgap included), 27 C, 3.3 V, 0 mA: "
                   f"{_stats([r[1] for r in extra['mc']], 'V')}.")
    d = results.best("bandgap_yield") if block == "bandgap" else None
    if d:
        out.append(f"- Yield against supply ({d['extra'].get('samples')} samples, {d['extra'].get('temp', -40)} C, "
                   "`make yield`): " +
                   ", ".join(f"{lab} {v:.1f} %" for lab, v in d["figures"]["yield_vs_vdd"]) + ".")
    if len(out) == n_before:
        out.append(f"{PLACEHOLDER}no Monte Carlo in this run_")
    out.append("")
    if block == "bandgap":
        out += ["## Trim (TRIM[2:0])", ""] + _trim_section(extra.get("trim")) + [""]
    imgs = sorted((DOCS / "img").glob(f"{block}_*.png")) if (DOCS / "img").is_dir() else []
    plots = [f"![{i.stem}](img/{i.name})" for i in imgs if "layout" not in i.stem]
    out += ["## Plots", ""] + (plots or [f"{PLACEHOLDER}no plots yet (`make`)_"]) + [""]
    out += ["## Layout", ""]
    d = results.best(f"{block}_layout")
    if d:
        out += [f"Size {d.get('width_um', 0):.1f} x {d.get('height_um', 0):.1f} um "
                f"({d.get('area_um2', 0) / 1e6:.4f} mm2); full-deck DRC errors {d.get('drc_errors')}; "
                f"LVS {d.get('lvs')}; guard-ring and dummy check {d.get('ringcheck')}. "
                f"Details: [{d.get('report', 'layout-report.md')}]({d.get('report', 'layout-report.md')}).", ""]
        png = DOCS / "img" / f"{block}_layout.png"
        if png.is_file():
            out += [f"![{block} layout](img/{png.name})", ""]
    else:
        out += [f"{PLACEHOLDER}no layout of this block yet_", ""]
    top = results.best("top_bench") if block != "vthref" else None
    if block == "vthref":
        out += ["## Which reference for which rail and dose (measured)", ""] + _choice(figs) + [""]
    elif top:
        t = top["figures"]
        out += ["## Bandgap feeding the LDO (top-level bench)", "",
                "tests/cases/top_bg_ldo.sch, both symbols together, tt 27 C, VIN 0 -> 3.3 V in 10 us, "
                "load 0 -> 5 mA in 100 ns at 90 us: " +
                ", ".join(f"{k} {v[0][1]:.4g}" for k, v in sorted(t.items())) + ".", ""]
    else:
        out += ["## Bandgap feeding the LDO (top-level bench)", "",
                f"{PLACEHOLDER}top-level bench not run yet (`make handover`)_", ""]
    if block != "vthref":
        out += ["## The macro impar_pm", "", "The two blocks as one macro, impar_pm (blocks/top/: bandgap feeding the LDO on one VDD rail, "
                "VREF as a monitor pin, TRIM[2:0] as input pins on its west edge for the trim code from fuses or a "
                "register), laid out, DRC and LVS clean, with this bench run on its extracted "
                "netlist: [top-layout-report.md](top-layout-report.md).", ""]
    out += ["## Hand-over views", ""] + _views(block) + [""]
    if block == "vthref":
        out += ["## Differences from the thesis's VTH0 references", "", _port_table("thesis"), ""]
    if block == "bandgap":
        out += ["## Dose sensitivity (model, not a dose claim)", ""] + _dose_summary() + [""]
    if block != "vthref":
        out += ["## Differences from the thesis circuit", "", _port_table(), ""]
    path = path or DOCS / f"datasheet-{block}.md"
    return write_keeping(path, "\n".join(out))


VIEWS = {   # block -> (view, committed file, how it is made)
    "bandgap": [("LEF", "build/handover/bandgap.lef", "`make handover` (Magic `lef write`)"),
                ("Verilog-A model", "blocks/bandgap/model/bandgap_va.va", "`make handover` (fitted, OpenVAF)")],
    "ldo": [("LEF", "blocks/ldo/ldo.lef", "`make ldo-lef` (Magic `lef write -hide`)"),
            ("Verilog-A model", "blocks/ldo/model/ldo_va.va",
             "`make ldo-va` (fitted, OpenVAF; accuracy and limits in [ldo-model.md](ldo-model.md))")],
    "vthref": [("LEF", "blocks/vthref/vthref.lef", "`make vthref-lef` (Magic `lef write -hide`)")],
}


def _views(block: str) -> list[str]:
    rows = ["| view | file | made by |", "|---|---|---|"]
    rows += [f"| {v} | {f} | {how} |" for v, f, how in VIEWS[block]]
    rows.append(f"| symbol | {SYMBOL[block]} | xschem |")
    return rows


def _trim_section(tr: dict | None) -> list[str]:
    """Code table (VREF at each code, CI corners, 3.3 V) and the post-trim spread."""
    from .trim_hand import bits

    if not tr or not tr.get("sweep"):
        return [f"{PLACEHOLDER}no trim sweep in this run (`make`)_"]
    conds = list(tr["sweep"])
    out = ["TRIM[2:0] is a CMOS input referred to VDD, read as two's complement; all low (000) is the "
           "untrimmed centre. Each code shorts or opens binary segments (1, 2, 4 units) of "
           f"{_trim_unit_model()} at the foot of the output divider Rc, so the step scales VREF: the same "
           f"fraction at every temperature (about {tr['lsb_v'] * 1e3:.2f} mV at tt 27 C), which leaves a trimmed "
           "part's TC as it was. Trim at 27 C, 3.3 V with "
           "`python -m impar trim`: measure at 000, pick the code, check. Analysis: "
           "[trim-analysis.md](trim-analysis.md).", "",
           "| code | TRIM[2:0] | " + " | ".join(f"VREF {c} C (mV)" for c in conds) + " |",
           "|---|---|" + "---|" * len(conds)]
    for i, code in enumerate(tr["codes"]):
        out.append(f"| {code:+d} | {''.join(map(str, bits(code)))} | "
                   + " | ".join(f"{tr['sweep'][c][i] * 1e3:.2f}" for c in conds) + " |")
    t = tr.get("trimmed")
    if t:
        import numpy as np

        v0, vt = np.array(t["v0"]), np.array(t["vtrim"])
        out += ["", f"Monte Carlo (mc_mm, {len(vt)} fixed seeds, 27 C, 3.3 V): sigma "
                f"{np.std(v0, ddof=1) / np.mean(v0) * 100:.3f} % before trim, "
                f"{np.std(vt, ddof=1) / np.mean(vt) * 100:.3f} % after; codes used "
                f"{', '.join(f'{c:+d}' for c in sorted(set(t['codes'])))}."]
    if (DOCS / "img" / "bandgap_trim_hist.png").is_file():
        out += ["", "![post-trim histogram](img/bandgap_trim_hist.png)"]
    return out


def _choice(figs: dict) -> list[str]:
    """vthref beside the bandgap: the same figures from both blocks' last results (CI
    corners), the supply range each is specified for, and their first-order dose terms."""
    import json

    from .unmet import RUN_RESULTS

    bg, _ = _load("bandgap_sch")
    src = "build/results/bandgap_sch.json"
    if bg is None and (RUN_RESULTS / "bandgap_sch.json").is_file():
        bg, _ = results.load("bandgap_sch", RUN_RESULTS)          # the last pytest session's CI form
        src = "the last pytest session's CI form"
    if bg is None:
        return [f"{PLACEHOLDER}no bandgap results to compare with (run `make`)_"]
    keys = [("vref_nom_v", "VREF, tt 27 C 3.3 V (V)"), ("iq_ua", "supply current, worst (uA)"),
            ("tc_ppm", "box TC -40..125 C, worst (ppm/C)"), ("line_mv_per_v", "line regulation, worst (mV/V)"),
            ("psrr_1k_db", "PSRR at 1 kHz, worst (dB)"), ("mc_sigma_pct", "MC 1-sigma before trim (%)"),
            ("vdd_min_v", "lowest supply holding VREF within 1 %, worst (V; vthref's sweep starts at 2.4 V)")]
    out = [f"Both blocks' worst over their CI corners (bandgap: {src}).", "",
           "| figure | vthref | bandgap |", "|---|---|---|"]
    for key, name in keys:
        cells = []
        for f, blk in ((figs, "vthref"), (bg, "bandgap")):
            row = {r.key: r for r in spec.load(blk)}.get(key)
            vals = f.get(key)
            if not vals or row is None:
                cells.append("-")
                continue
            v = {x.row.key: x for x in spec.check([row], {key: vals})}[key]
            cells.append(_f(v.worst))
        out.append(f"| {name} | {cells[0]} | {cells[1]} |")
    rows = {b: {r.key: r for r in spec.load(b)} for b in ("vthref", "bandgap")}
    out += ["", f"Supply: vthref is specified for VDD up to 3.6 V (spec/vthref.csv: the nvt device is a 3.3-V "
            f"device), the bandgap from {rows['bandgap']['vdd_min_v'].active_max:g} V up to 5.5 V "
            "(spec/bandgap.csv). On a 5-V rail, or below 3.0 V, only the bandgap applies."]
    dj = results.SUMMARIES / "vthref_dose.json"     # written by `make dose-vthref`
    if dj.is_file():
        from . import vthref_dose

        rows = json.loads(dj.read_text())["rows"]
        s = {n: vthref_dose.slope(rows, n) for n in ("n_regular", "n_nvt", "n_both")}
        out += ["", f"Dose (measured by the dose bench, tt 27 C, threshold shifts 0 to -100 mV): vthref's VREF "
                f"moves {s['n_regular']:+.3f} V per V of threshold shift of its g5v0d10v5 device and "
                f"{s['n_nvt']:+.3f} V per V of its nfet_03v3_nvt devices; an equal shift of both types gives "
                f"{s['n_both']:+.3f} V/V. A threshold difference is the reference, so a shift of one device type "
                "against the other reaches VREF almost one to one: 10 mV of difference is about 1.1 % of VREF. "
                "Details: [vthref-dose-report.md](vthref-dose-report.md); the bandgap's in "
                "[dose-report.md](dose-report.md). Where the two nfet types may shift apart under dose, prefer "
                "the bandgap."]
    else:
        out += ["", f"{PLACEHOLDER}dose sensitivity of vthref: run `make dose-vthref`_"]
    return out


def read_spec_table(path: Path) -> dict:
    """Parameter -> (pre-layout worst, status) read back from a datasheet's spec table."""
    text = path.read_text()
    m = re.search(r"^## Specification\n(.*?)(?=^### )", text, re.S | re.M)
    out = {}
    for line in m.group(1).splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 9 and cells[0] not in ("parameter",) and not cells[0].startswith("---"):
            out[cells[0]] = (None if cells[4] == "-" else float(cells[4]), cells[6])
    return out


def verify(path: Path, block: str, figs: dict) -> list[str]:
    """Every spec row of the datasheet at `path` against the figures the benches measured:
    the parameter | worst | status it prints must be the checker's.  Returns the mismatches."""
    table = read_spec_table(path)
    bad = []
    for v in spec.check(spec.load(block), figs):
        if v.row.parameter not in table:
            bad.append(f"{path.name}: row '{v.row.parameter}' missing")
            continue
        worst, status = table[v.row.parameter]
        if status != v.status:
            bad.append(f"{path.name}: '{v.row.parameter}' status {status}, measured {v.status}")
        if (worst is None) != (v.worst is None) or (worst is not None and
                                                    abs(worst - v.worst) > 5e-4 * max(abs(v.worst), 1e-12)):
            bad.append(f"{path.name}: '{v.row.parameter}' worst {worst}, measured {v.worst}")
    return bad
