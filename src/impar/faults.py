"""Planted faults, made from the schematic netlist (never hand-kept copies).

Each fault names the instance it edits and how; make_fault() applies it to the
fresh xschem netlist and fails loudly if the instance is not found, so a
renamed device cannot silently turn a fault into the good circuit.
"""
from __future__ import annotations

import re

from .ngspice import BUILD
from .netlist import NetlistError, join_continuations, xschem_netlist

# block -> fault -> (instance name, edit, what it should break)
FAULTS = {
    "bandgap": {
        "ratio1": ("XQ2", lambda l: re.sub(r"\bm=8\b", "m=1", re.sub(r"\bmult=8\b", "mult=1", l)),
                   "emitter ratio collapsed to 1:1 -> Vref window"),
        "nostart": ("XMS1", lambda l: "* start-up follower removed by fault 'nostart'",
                    "start-up device deleted -> start-up time"),
        "m3half": ("XM3", lambda l: re.sub(r"\bW=8\b", "W=4", l),
                   "output mirror M3 at half width -> Vref window and TC"),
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
    hits = [i for i, l in enumerate(lines) if l.split()[:1] == [inst]]
    if len(hits) != 1:
        raise NetlistError(f"fault '{name}': instance {inst} found {len(hits)} times in the {block} netlist")
    new = edit(lines[hits[0]])
    if new == lines[hits[0]]:
        raise NetlistError(f"fault '{name}': the edit did not change {inst}")
    lines[hits[0]] = new
    out = BUILD / "dut" / f"{block}_fault_{name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
