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


def _node(i: int, net: str):
    """An edit that moves node i (0 = first after the name) of an instance to `net`."""
    def edit(line: str) -> str:
        w = line.split()
        w[1 + i] = net
        return " ".join(w)
    return edit


# block -> fault -> (instance name or tuple of names, edit, what it should break)
FAULTS = {
    "bandgap": {
        "ratio1": ("XQ2", lambda l: re.sub(r"\bm=8\b", "m=1", re.sub(r"\bmult=8\b", "mult=1", l)),
                   "emitter ratio collapsed to 1:1 -> Vref window"),
        "nostart": ("XMS1", lambda l: "* start-up follower removed by fault 'nostart'",
                    "start-up device deleted -> start-up time"),
        "m3half": ("XM3", lambda l: re.sub(r"\bW=8\b", "W=4", l),
                   "output mirror M3 at half width -> Vref window and TC"),
        "cc_half": ("XCC", lambda l: re.sub(r"\bm=(\d+)\b", lambda k: f"m={int(k.group(1)) // 2}",
                                            re.sub(r"\bMF=(\d+)\b", lambda k: f"MF={int(k.group(1)) // 2}", l)),
                    "compensation capacitor CC at half its value -> loop phase margin"),
        "load_x4": (("XMN1A", "XMN1B", "XMN2A", "XMN2B"), _set(m=8),
                    "amplifier load mirror four times larger: its pole at nd falls -> loop gain margin"),
        "m0_wide": ("XM0", _set(W=240), "mirror diode M0 ten times wider: its branch draws ten times more "
                    "-> quiescent current"),
        "q3_double": ("XQ3", _set(m=2), "a second PNP unit in parallel with Q3: VBE3 loses Vt ln 2 of its "
                      "PTAT part -> TC"),
        "r2_unit_short": ("XR2[0]", _set(L=0.5), "one of the 40 R2 units nearly shorted -> nominal VREF"),
        "cc_to_vdd": ("XCC", _node(1, "VDD"), "compensation capacitor on VDD instead of VSS: the supply "
                      "couples into o1 -> PSRR"),
        "startup_stuck": ("XMS3", _set(W=1), "start-up release MS3 at W=1 (20x weaker): the chain wins at "
                          "high supply and keeps injecting -> VREF at 5.5 V"),
        "startup_relax": ("XMS3", _set(W=3), "start-up release MS3 at W=3: at 5.5 V cold the start-up "
                          "re-triggers, a relaxation oscillation -> VREF ringing at the end of start-up"),
        "pair_small": (("XMP1", "XMP2"), _set(W=4, L=2), "input pair W4/L2 instead of W25/L20 (150x less "
                       "area) -> MC sigma"),
        "pair_narrow": (("XMP1", "XMP2"), _set(W=1), "input pair W=1 instead of 25: offset and headroom at "
                        "2.5 V, -40 C -> yield"),
    },
    "ldo": {
        "cc_half": ("XCC", lambda l: re.sub(r"\bm=(\d+)\b", lambda k: f"m={int(k.group(1)) // 2}",
                                            re.sub(r"\bMF=(\d+)\b", lambda k: f"MF={int(k.group(1)) // 2}", l)),
                    "Miller compensation capacitor CC at half its value -> phase margin"),
        "pass_tenth": ("XMP", lambda l: re.sub(r"\bW=50\b", "W=5", l),
                       "pass device at a tenth of its width -> dropout"),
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
