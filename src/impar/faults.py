"""Planted faults, made from the schematic netlist (never hand-kept copies).

Each fault names the instance it edits (or a tuple of instances, each edited the
same way) and how; make_fault() applies it to the fresh xschem netlist and fails
loudly if an instance is not found, so a renamed device cannot silently turn a
fault into the good circuit.
"""
from __future__ import annotations

import re

from .ngspice import BUILD
from .netlist import NetlistError, join_continuations, xschem_netlist



def _set(**kv):
    """An edit that sets instance parameters (W=, L=, m= and mult= together)."""
    def edit(line: str) -> str:
        for k, v in kv.items():
            keys = ("m", "mult") if k == "m" else (k,)
            for key in keys:
                line = re.sub(rf"(?<=\s){key}=\S+", f"{key}={v}", line)
        return line
    return edit


def _scale(**kv):
    """An edit that multiplies numeric instance parameters (W=, L=) by a factor, whatever the
    schematic's value: a fault defined as a ratio follows a resize of its device."""
    def edit(line: str) -> str:
        for k, f in kv.items():
            line = re.sub(rf"(?<=\s){k}=([0-9.eE+-]+)(?=\s|$)", lambda m: f"{k}={float(m.group(1)) * f:g}", line)
        return line
    return edit


def _node(i: int, net: str):
    """An edit that moves node i (0 = first after the name) of an instance to `net`."""
    def edit(line: str) -> str:
        w = line.split()
        w[1 + i] = net
        return " ".join(w)
    return edit


def _short(line: str) -> str:
    """An edit that shorts a two-terminal device (its second terminal onto its first)."""
    w = line.split()
    w[2] = w[1]
    return " ".join(w)


def _feed_through(net, new, extra: str, only: str | None = None):
    """An edit that moves an instance's node `net` to `new` (none: no move) and adds the line
    `extra` after it (the element of the defect; after instance `only` alone, when the fault
    edits several)."""
    def edit(line: str) -> str:
        if net is not None:
            w = line.split()
            hits = [i for i, x in enumerate(w[1:], 1) if x == net]
            if not hits:
                raise NetlistError(f"fault edit: {w[0]} has no node {net}")
            for i in hits:
                w[i] = new
            line = " ".join(w)
        if only is not None and line.split()[0] != only:
            return line
        return line + "\n" + extra
    return edit


# block -> fault -> (instance name or tuple of names, edit, what it should break)
FAULTS = {
    "bandgap": {
        "ratio1": ("XQ2", lambda l: re.sub(r"\bm=8\b", "m=1", re.sub(r"\bmult=8\b", "mult=1", l)),
                   "emitter ratio collapsed to 1:1 -> Vref window"),
        "nostart": ("XMS1", lambda l: "* start-up follower removed by fault 'nostart'",
                    "start-up device deleted -> start-up time"),
        # since the sigma study each leg is two devices in series (M3 over M3S, W6/L20 m3 each):
        # both halved, so the leg is a half-width copy of M1/M2 (halving one alone leaves the
        # other to carry the leg's Vsd: a different fault)
        "m3half": (("XM3", "XM3S"), _scale(W=0.5),
                   "output mirror leg M3 (M3 and M3S in series) at half width -> Vref window and TC"),
        # Issue 11 asked for CC halved; since v2 (pair bodies on the tail) the loop has 73 deg and
        # half of CC leaves 63.9 deg (tt 27 C, measured): a quarter is the fault that fails the row.
        # (sigma study: CC 36 -> 9 units leaves 44.5 / 43.6 deg at tt 27 C 2.5 / 5.5 V; v3's 28 -> 7: 47.0 / 46.3)
        "cc_quarter": ("XCC", lambda l: re.sub(r"\bm=(\d+)\b", lambda k: f"m={int(k.group(1)) // 4}",
                                               re.sub(r"\bMF=(\d+)\b", lambda k: f"MF={int(k.group(1)) // 4}", l)),
                       "compensation capacitor CC at a quarter of its value -> loop phase margin"),
        # v2 needed x8 (x4 left 10.15 dB); v3's loop (CC 28, M4 W 8) is closer to the nd pole: x8 and
        # more make it unstable (PM < 0, no phase crossing, GM 'inf'), x4 leaves 1.4-3.3 dB at tt 27 C.
        # Since the sigma study (CC 36, M4 W 1.25) x4 leaves 8.3 / 9.0 dB at tt 27 C 2.5 / 5.5 V (PM 22 / 25
        # deg): still under the 10-dB row, with less room; x6 gives 4.2 / 5.0 dB, x8 1.6 / 2.2 dB
        "load_x4": (("XMN1A", "XMN1B", "XMN2A", "XMN2B"), _set(m=8),
                    "amplifier load mirror four times larger: its pole at nd falls -> loop gain margin"),
        # the ratio of v1-v3 (W 21.6 -> 240, x11.1) kept since the sigma study (W 3.78 -> 42): the
        # same absolute W 240 would now be x63
        "m0_wide": ("XM0", _scale(W=240 / 21.6), "mirror diode M0 eleven times wider: its branch draws about "
                    "ten times more -> quiescent current"),
        "q3_quad": ("XQ3", _set(m=4), "three more PNP units in parallel with Q3: VBE3 loses Vt ln 4, a PTAT "
                    "term of -0.12 mV/K, so VREF tilts -> TC (one extra unit, -0.06 mV/K, stays under 50 ppm/C "
                    "since v2 centred the TC at 25 ppm/C)"),
        # v3: one unit of 67 moves VREF by 5.5 mV (inside the +-10 mV row), three move it by about 16 mV
        "r2_unit_short": (("XR2[0]", "XR2[1]", "XR2[2]"), _set(L=0.5),
                          "three of the 67 R2 units nearly shorted -> nominal VREF"),
        "cc_to_vdd": ("XCC", _node(1, "VDD"), "compensation capacitor on VDD instead of VSS: the supply "
                      "couples into o1 -> PSRR"),
        "startup_stuck": ("XMS3", _set(W=1), "start-up release MS3 at W=1 (20x weaker): the chain wins at "
                          "high supply and keeps injecting -> VREF at 5.5 V"),
        # W=3 (v2's value) starts cleanly on v3; W=2.5 oscillates by 1.7 V p-p at ff -40 C, 5.5 V
        "startup_relax": ("XMS3", _set(W=2.5), "start-up release MS3 at W=2.5: at 5.5 V cold the start-up "
                          "re-triggers, a relaxation oscillation -> VREF ringing at the end of start-up"),
        "pair_small": (("XMP1", "XMP2"), _set(W=4, L=2), "input pair W4/L2 instead of W25/L20 (150x less "
                       "area) -> MC sigma"),
        "pair_narrow": (("XMP1", "XMP2"), _set(W=1), "input pair W=1 instead of 25: offset and headroom at "
                        "2.5 V, -40 C -> yield"),
        # Issue 11: the last two rows without a fault.  Each adds one element to the netlist (a
        # defect, not a device of the block), so it can fail a row that no resizing fails alone.
        "vdd_feed_diode": (("xstart", "xea", "xmir", "xtrim"),
                           _feed_through("VDD", "vddf", "XMFEED vddf vddf VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 "
                                         "W=8 nf=1 mult=1 m=1", only="xmir"),
                           "the block fed through a diode-connected PMOS (W 8 / L 1, as a polarity guard drawn "
                           "by mistake): about one Vsg (1 V) of headroom lost at every supply -> VDD min"),
        "vref_leak": ("xcore", _feed_through(None, None, "RLEAK VDD VREF 200Meg"),
                      "a 200-MOhm leak from VDD onto VREF (a defect, written as a plain R): VREF's own "
                      "impedance (R2 + re3, about 0.6 MOhm) turns its supply-proportional current into about "
                      "3 mV/V -> line regulation"),
        # the trim (issue 14); tests/test_trim.py runs each on the trim benches
        "trim_stuck_open": ("XMSW1", lambda l: "* trim switch MSW1 removed by fault 'trim_stuck_open'",
                            "switch MSW1 stuck open: the 1-unit segment is always in, codes 000 and 001 give "
                            "the same VREF -> trim monotonic"),
        "trim_stuck_closed": ("XMSW2", _node(1, "VDD"), "switch MSW2 stuck closed (gate on VDD): the 2-unit "
                              "segment is always out, code 010 falls below 001 -> trim monotonic"),
        "trim_unit_short": ("XRT0", _set(L=0.5), "the 1-unit segment nearly shorted (L 0.5 um): the TRIM[0] "
                            "step collapses -> trim step"),
        "trim_msb_closed": ("XMSW4", _node(1, "VDD"), "switch MSW4 always closed (gate on VDD): the 4-unit "
                            "segment never enters, code 100 equals 000 -> trim range down"),
        # v3: the trim units are res_high_po_0p69 of L 51.5 um (about 24.8 kOhm: 471 Ohm/um and 525 Ohm
        # of heads); half and twice their resistance are L 25.2 and L 104.1 um
        "trim_units_half": (tuple(f"XRT{i}" for i in range(7)), _set(L=25.2), "trim units at L 25.2 instead of "
                            "51.5 (half the resistance): half the step -> trim range up, and the far samples are "
                            "out of reach -> yield after trim"),
        "trim_units_double": (tuple(f"XRT{i}" for i in range(7)), _set(L=104.1), "trim units at L 104.1 instead "
                              "of 51.5 (twice the resistance): twice the step -> sigma after trim"),
    },
    "ldo": {
        # one per row of spec/ldo.csv; tests/test_ldo.py runs each on the bench its row needs
        "comp_ccn_double": ("XCCN", _set(m=24, MF=24),
                            "dip-path current-buffer capacitor CCN doubled (24 units): the local loop's crossover "
                            "rises to the cascode pole -> phase margin (pass-drain break, 39.9 deg at ff -40 C)"),
        "pass_tenth": ("XMP", _set(W=5),
                       "pass device at a tenth of its width -> dropout and load current range"),
        "dip_path_off": ("XCCN", _set(m=1, MF=1),
                         "dip-path capacitor CCN at one unit of twelve -> dip and the load-step window"),
        "up_path_off": ("XCCP", _node(1, "VSS"),
                        "overshoot-path capacitor CCP returned to VSS instead of VOUT (the pass gate's fast "
                        "pull-up on a load release lost) -> overshoot"),
        "slow_ea": ("XMT", _set(W=1, m=1),
                    "error-amplifier tail at 1/24 -> settling after the load steps"),
        "gain_low": (("XMP3", "XMP4"), _set(W=1, L=0.5),
                     "folded-cascode current sources at L 0.5 (same W/L): their output resistance falls and the "
                     "amplifier's DC gain with it -> load regulation"),
        "cs_to_vin": ("XCS", _node(1, "VIN"),
                      "soft-start capacitor returned to VIN instead of VSS: supply ripple reaches the reference "
                      "input -> PSRR"),
        "cout_small": ("XCO", _set(m=40, MF=40),
                       "output capacitor at 40 of 56 units -> on-chip output capacitance"),
        "ratio": (("XR2[10]", "XR2[11]"), _set(L=0.3),
                  "two of the 22 lower divider units almost shorted (L 0.3 um) -> output voltage"),
        "div_low": (tuple(f"XR{k}[{i}]" for k, n in ((1, 10), (2, 22)) for i in range(n)), _set(L=3.55),
                    "every divider unit at a third of its length (same ratio, three times the current) -> "
                    "quiescent current"),
        "softstart_slow": ("XCS", _set(m=300, MF=300),
                           "soft-start capacitor a hundred times larger: VOUT creeps up -> start-up time"),
        "no_holdoff": ("XMXU", _node(1, "VIN"),
                       "hold-off device never on (gate on VIN): before the bias exists the pass gate floats and the "
                       "pass device conducts -> peak VOUT during start-up"),
        "pair_tiny": (("XMA1", "XMA2"), _set(W=1, L=0.5),
                      "input pair at W 1 / L 0.5 (1/640 of its area) -> Monte Carlo gain error"),
    },
}


def make_fault(block: str, name: str):
    try:
        inst, edit, _why = FAULTS[block][name]
    except KeyError:
        raise NetlistError(f"no fault '{name}' for block '{block}' (known: {', '.join(FAULTS.get(block, {}))})") from None
    lines = join_continuations(xschem_netlist(block).read_text())
    for one in (inst if isinstance(inst, tuple) else (inst,)):
        hits = [i for i, l in enumerate(lines) if l.split()[:1] == [one]]
        if len(hits) != 1:
            raise NetlistError(f"fault '{name}': instance {one} found {len(hits)} times in the {block} netlist")
        new = edit(lines[hits[0]])
        if new == lines[hits[0]]:
            raise NetlistError(f"fault '{name}': the edit did not change {one}")
        lines[hits[0]] = new
    out = BUILD / "dut" / f"{block}_fault_{name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
