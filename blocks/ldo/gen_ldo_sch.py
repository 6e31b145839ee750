#!/usr/bin/env python3
"""Writes blocks/ldo/ldo.sch (and ldo.sym) from the device table below.

The schematic is drawn with net labels on every pin (as blocks/bandgap/bandgap.sch
is), so the table here is the design: edit it, run this script, commit both.
Every device is a SKY130 kit primitive (g5v0d10v5 MOS, res_xhigh_po, cap_mim_m3_1);
no ideal element is inside the block.

Topology (see docs/ldo-results.md and src/impar/ldo_hand.py for the numbers):
  * pass device MP: pfet_g5v0d10v5, source VIN, drain VOUT, gate X;
  * error amplifier: NMOS pair (MA1 on FB, MA2 on VREF), PMOS mirror load, output = X
    (one gain stage; its output node is the pass gate);
  * adaptive tail: MSN copies a small fraction of the pass current into the tail;
  * Miller compensation CC from X to VOUT (the planted fault halves it);
  * transient enhancement, class B and idle in small signal: CD1 couples a fast fall of
    VOUT into the common-gate MD1, which turns MPX and the mirror MQ1/MQ2 on to pull X
    down; CD2, MU1, MUX and MW1/MW2 mirror this for an overshoot and lift X;
  * power-up hold-off MSW/MXU/MTU: X stays at VIN until the bias current exists;
  * bias: VREF on a source follower MB0 over RB sets about 1 uA, mirrored;
  * divider: res_xhigh_po_5p73 units, 11 above FB and 23 below (VOUT = 34/23 VREF);
  * output capacitor: cap_mim_m3_1, 56 x (30 um x 30 um) = 101.8 pF by 2.0 fF/um^2.
"""
from __future__ import annotations

from pathlib import Path

HERE = Path(__file__).resolve().parent

# ------------------------------------------------------------------ design table
# MOS: (name, type, d, g, s, b, W, L, mult)
MOS = [
    # bias: I = (VREF - Vgs(MB0)) / RB ~ 1 uA, then mirrored
    ("MB0", "n", "pb", "vrf", "rb", "VSS", 2, 4, 1),
    ("MB1", "p", "pb", "pb", "VIN", "VIN", 4, 8, 1),
    ("MB2", "p", "nb", "pb", "VIN", "VIN", 4, 8, 1),
    ("MB3", "n", "nb", "nb", "VSS", "VSS", 2, 8, 1),
    # error amplifier: one stage, output on the pass gate X
    ("MT", "n", "tail", "nb", "VSS", "VSS", 1, 8, 2),
    # adaptive bias: MSN copies the pass current / 600 into the tail (gm1 grows with load)
    ("MSN", "p", "ab", "X", "VIN", "VIN", 1, 0.5, 2),
    ("MAB1", "n", "ab", "ab", "VSS", "VSS", 2, 2, 1),
    ("MAB2", "n", "tail", "ab", "VSS", "VSS", 2, 2, 1),
    ("MA1", "n", "d1", "FB", "tail", "VSS", 10, 2, 2),
    ("MA2", "n", "X", "vrf", "tail", "VSS", 10, 2, 2),
    ("ML1", "p", "d1", "d1", "VIN", "VIN", 4, 8, 2),
    ("ML2", "p", "X", "d1", "VIN", "VIN", 4, 8, 2),
    # power-up hold-off: until the bias current exists (pb pulled below VIN by MB1),
    # RSW keeps m low and MXU / MTU hold the pass gate and the dip detector at VIN, so
    # the pass device cannot conduct while the loop is dead (seen: VOUT = VIN at power-up)
    ("MSW", "p", "m", "pb", "VIN", "VIN", 4, 8, 4),
    ("MXU", "p", "X", "m", "VIN", "VIN", 1, 1, 1),
    ("MTU", "p", "T", "m", "VIN", "VIN", 1, 0.5, 1),
    # pass device
    ("MP", "p", "VOUT", "X", "VIN", "VIN", 50, 0.5, 12),
    # transient enhancement, dip: VOUT -> CD1 -> D (common-gate MD1) -> T over RT;
    # at rest RT drops 0.3 V and MPX is off; a fast fall of VOUT turns MPX on and
    # MQ1/MQ2 pull the pass gate down.
    ("MBN1", "p", "vbn", "pb", "VIN", "VIN", 4, 8, 1),
    ("MBN2", "n", "vbn", "vbn", "rbn", "VSS", 4, 0.5, 1),
    ("MSD", "n", "D", "nb", "VSS", "VSS", 2, 8, 2),
    ("MD1", "n", "T", "vbn", "D", "VSS", 4, 0.5, 1),
    ("MTL", "p", "T", "pb", "VIN", "VIN", 1, 2, 3),     # load > I(MD1); the excess leaves through MCL
    # translinear clamp: T rests at a1 + kT/q*ln(8), a little above the gate of MTR1,
    # so MPX (a copy of MTR1) idles at ~1/8 of its current and turns on as soon as
    # MD1 takes the excess; below the clamp T swings freely (current-source load).
    ("MTR1", "p", "a1", "a1", "VIN", "VIN", 2, 1, 1),
    ("MTR2", "p", "a2", "a2", "a1", "VIN", 4, 1, 1),
    ("MTRS", "n", "a2", "nb", "VSS", "VSS", 2, 8, 2),
    ("MCL", "p", "VSS", "a2", "T", "VIN", 0.5, 1, 1),
    ("MPX", "p", "Q", "T", "VIN", "VIN", 2, 1, 1),
    ("MQ1", "n", "Q", "Q", "VSS", "VSS", 2, 0.5, 1),
    ("MQS", "n", "Q", "nb", "VSS", "VSS", 2, 8, 1),     # keeps MQ1/MQ2 off at rest
    ("MQ2", "n", "X", "Q", "VSS", "VSS", 2, 0.5, 4),
    # transient enhancement, overshoot: VOUT -> CD2 -> E (common-gate MU1) -> U over RU;
    # a fast rise of VOUT turns MUX on and MW1/MW2 pull the pass gate up.
    ("MBP1", "n", "vbp", "nb", "VSS", "VSS", 2, 8, 1),
    ("MBP2", "p", "vbp", "vbp", "rbp", "VIN", 4, 0.5, 1),
    ("MSU", "p", "E", "pb", "VIN", "VIN", 4, 8, 2),
    ("MU1", "p", "U", "vbp", "E", "VIN", 4, 0.5, 1),
    ("MUL", "n", "U", "nb", "VSS", "VSS", 1, 4, 16),     # load 1.5x MSU: U rests at VSS
    ("MUX", "n", "W", "U", "VSS", "VSS", 2, 1, 1),
    ("MW1", "p", "W", "W", "VIN", "VIN", 2, 0.5, 1),
    ("MWS", "p", "W", "pb", "VIN", "VIN", 4, 8, 2),     # keeps MW1/MW2 off at rest
    ("MW2", "p", "X", "W", "VIN", "VIN", 2, 0.5, 2),
]
# res_xhigh_po: (name prefix, width code, chain from, chain to, L, units in series)
RES = [
    ("RB", "0p35", "rb", "VSS", 62, 1),
    ("RS", "0p35", "VREF", "vrf", 100, 2),    # soft start: VREF -> vrf, with CS
    ("RBN", "0p35", "rbn", "VSS", 73, 1),
    ("RBP", "0p35", "VIN", "rbp", 44, 1),
    ("RSW", "0p35", "m", "VSS", 105, 7),
    # divider units 5.73 um wide (L 7.1 gives the 1p41 L 1.7 unit's 2.6 kOhm): 17x the
    # area of the first 1p41 units, since their mismatch set 0.34 % of the 0.36 % MC
    # sigma of VOUT/VREF (mc_ratio_sigma_pct)
    ("R1", "5p73", "VOUT", "FB", 7.1, 11),
    ("R2", "5p73", "FB", "VSS", 7.1, 23),
]
# cap_mim_m3_1: (name, top c0, bottom c1, W, L, MF)
CAPS = [
    ("CS", "vrf", "VSS", 20, 20, 3),    # soft start, tau = RS * CS ~ 3 us
    ("CC", "X", "VOUT", 20, 20, 4),     # Miller compensation (the planted fault halves it)
    ("CBN", "vbn", "VSS", 20, 20, 2),   # holds the common-gate biases still
    ("CTR", "VIN", "a2", 20, 20, 1),
    ("CBP", "VIN", "vbp", 20, 20, 2),
    ("CD1", "VOUT", "D", 20, 20, 4),
    ("CD2", "VOUT", "E", 20, 20, 2),
    ("CO", "VOUT", "VSS", 30, 30, 56),  # on-chip output capacitor
]
PORTS = [("VIN", "iopin"), ("VSS", "iopin"), ("VREF", "ipin"), ("VOUT", "iopin")]
# ------------------------------------------------------------------------------

MOS_ATTR = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
            'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
            'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


def _g(v) -> str:
    return f"{v:g}"


def schematic() -> str:
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    y = -400
    for i, (p, kind) in enumerate(PORTS):
        out.append(f"C {{devices/{kind}.sym}} -600 {y + 40 * i} 0 0 {{name=p{i + 1} lab={p}}}")
    lab = [0]

    def pin(x, y, net, flip=False):
        lab[0] += 1
        out.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if flip else 0} "
                   f"{{name=l{lab[0]} sig_type=std_logic lab={net}}}")

    for i, (name, t, d, g, s, b, w, l, m) in enumerate(MOS):
        x, y = 200 * (i % 8), 200 * (i // 8)
        model = "nfet_g5v0d10v5" if t == "n" else "pfet_g5v0d10v5"
        out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={_g(l)} W={_g(w)} nf=1 "
                   f"mult={m} {MOS_ATTR} model={model} spiceprefix=X}}")
        dy = 30 if t == "p" else -30        # drain below for pfet, above for nfet
        pin(x + 20, y + dy, d, True)
        pin(x - 20, y, g)
        pin(x + 20, y - dy, s, True)
        pin(x + 20, y, b, True)
    y0 = 200 * (len(MOS) // 8 + 1) + 200
    k = 0
    for pre, wc, a, b, L, n in RES:
        nodes = [a] + [f"{pre.lower()}_{j}" for j in range(1, n)] + [b]
        for j in range(n):
            x, y = 100 * (k % 12), y0 + 200 * (k // 12)
            k += 1
            name = pre if n == 1 else f"{pre}_{j}"
            out.append(f"C {{sky130_fd_pr/res_xhigh_po_{wc}.sym}} {x} {y} 0 0 {{name={name} L={_g(L)} "
                       f"model=res_xhigh_po_{wc} spiceprefix=X mult=1}}")
            pin(x, y - 30, nodes[j])
            pin(x, y + 30, nodes[j + 1])
            pin(x - 20, y, "VSS")
    y0 += 200 * (k // 12 + 1) + 200
    for i, (name, a, b, w, l, mf) in enumerate(CAPS):
        x = 200 * i
        out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y0} 0 0 {{name={name} model=cap_mim_m3_1 "
                   f"W={_g(w)} L={_g(l)} MF={mf} spiceprefix=X}}")
        pin(x, y0 - 30, a)
        pin(x, y0 + 30, b)
    return "\n".join(out) + "\n"


def symbol() -> str:
    return """v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VIN dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREF dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VOUT dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VIN} -75 -45 0 0 0.2 0.2 {}
T {VREF} -75 -5 0 0 0.2 0.2 {}
T {VOUT} 40 -5 0 0 0.2 0.2 {}
T {VSS} -12 40 0 0 0.2 0.2 {}
T {ldo 1.8 V} -40 -55 0 0 0.25 0.25 {}
T {@name} -80 -80 0 0 0.2 0.2 {}
"""


if __name__ == "__main__":
    (HERE / "ldo.sch").write_text(schematic())
    (HERE / "ldo.sym").write_text(symbol())
    print(f"wrote {HERE / 'ldo.sch'} and ldo.sym")
