"""Hierarchical SPICE netlists flattened, and ngspice raw files read.

xschem writes a hierarchical design as one file with a .subckt per sheet.  The
benches need a few facts about the flattened circuit: every internal node (for
.nodeset), the net on the pass device's gate, the capacitors between two nets.
`flatten` expands the subcircuits into instance records with hierarchical names in
ngspice's own form (x1.xmp, node x1.net3), so a bench can name any node as
v(xldo.<node>).

`read_raw` reads a binary or ASCII raw file written by ngspice's `write`.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .netlist import NetlistError, join_continuations


@dataclass
class Subckt:
    name: str
    ports: list[str]
    body: list[str] = field(default_factory=list)


@dataclass
class Inst:
    name: str           # hierarchical, lower case, e.g. x3.xmp
    nodes: list[str]    # hierarchical node names (ports of the top keep their own names)
    model: str          # kit device name (sky130_fd_pr__...)
    params: dict        # W, L, m, ... as text


def subckts(text: str) -> dict[str, Subckt]:
    out: dict[str, Subckt] = {}
    cur = None
    for line in join_continuations(text):
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = Subckt(t[1].lower(), [p.lower() for p in t[2:] if "=" not in p])
            out[cur.name] = cur
        elif t[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            cur.body.append(line)
    return out


def _split(line: str, known: dict[str, Subckt]) -> tuple[str, list[str], str, dict]:
    """(name, nodes, model, params) of an instance line: the model is the first word
    that names a subcircuit of the file or a kit device."""
    t = line.split()
    params = dict(w.split("=", 1) for w in t[1:] if "=" in w)
    words = [w for w in t[1:] if "=" not in w]
    for i, w in enumerate(words):
        if w.lower() in known or w.lower().startswith("sky130_fd_pr__"):
            return t[0].lower(), [n.lower() for n in words[:i]], w.lower(), params
    if t[0][0] in "RrCcLlVvIiEeGgBb" and len(words) >= 2:     # plain element: two nodes, then a value
        return t[0].lower(), [n.lower() for n in words[:2]], t[0][0].lower(), params
    raise NetlistError(f"cannot read the instance line '{line[:60]}'")


def flatten(text: str, top: str) -> list[Inst]:
    """Every primitive of subckt `top`, subcircuits expanded (names as ngspice prints them)."""
    known = subckts(text)
    if top.lower() not in known:
        raise NetlistError(f"subckt {top} not in the netlist")
    out: list[Inst] = []

    def walk(sub: Subckt, prefix: str, nodemap: dict[str, str], depth: int):
        if depth > 20:
            raise NetlistError(f"subckt {sub.name}: hierarchy deeper than 20 (recursive?)")
        for line in sub.body:
            if line.split()[0][0] in ".*+":
                continue
            name, nodes, model, params = _split(line, known)
            hier = [nodemap.get(n, n if n in ("0", "gnd") else f"{prefix}{n}") for n in nodes]
            if model in known:
                child = known[model]
                if len(child.ports) != len(hier):
                    raise NetlistError(f"{prefix}{name}: {len(hier)} nodes for subckt {model} "
                                       f"with {len(child.ports)} ports")
                walk(child, f"{prefix}{name}.", dict(zip(child.ports, hier)), depth + 1)
            else:
                out.append(Inst(f"{prefix}{name}", hier, model, params))

    root = known[top.lower()]
    walk(root, "", {p: p for p in root.ports}, 0)
    return out


def internal_nodes(text: str, top: str) -> list[str]:
    """Every node of the flattened `top` that is not one of its ports."""
    ports = set(subckts(text)[top.lower()].ports)
    nodes = {n for i in flatten(text, top) for n in i.nodes}
    return sorted(nodes - ports - {"0", "gnd"})


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of the first plot of an ngspice raw file (binary or ASCII, real data)."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: raw file not written")
    blob = path.read_bytes()
    for marker, binary in ((b"Binary:\n", True), (b"Values:\n", False)):
        k = blob.find(marker)
        if k >= 0:
            break
    else:
        raise NetlistError(f"{path}: not an ngspice raw file")
    head = blob[:k].decode(errors="replace")
    if "complex" in head.split("Flags:", 1)[-1].splitlines()[0]:
        raise NetlistError(f"{path}: complex data (an AC plot) is not read here")
    nv = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
    npt = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", head.split("Variables:", 2)[-1], re.M)[:nv]
    if binary:
        data = np.frombuffer(blob[k + len(marker):], dtype="<f8", count=nv * npt).reshape(npt, nv)
    else:
        vals = blob[k + len(marker):].split()
        data = np.array([float(v) for i, v in enumerate(vals) if i % (nv + 1)], dtype=float)
        data = data[:nv * npt].reshape(npt, nv)
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def node_values(raw: dict[str, np.ndarray], at: float, prefix: str = "") -> dict[str, float]:
    """Every node voltage v(...) of a transient raw dict at time `at` (linear interpolation)."""
    t = raw["time"]
    if not t[0] <= at <= t[-1]:
        raise NetlistError(f"time {at:g} outside the simulated {t[0]:g}..{t[-1]:g} s")
    out = {}
    for name, v in raw.items():
        m = re.fullmatch(r"v\((.+)\)", name)     # node voltages only (not currents, not meas results)
        node = m.group(1) if m else None
        if node and "#" not in node and node.startswith(prefix):
            out[node] = float(np.interp(at, t, v))
    return out
