"""LDO characterisation: runs the benches of tests/cases/ldo_*.spice with the real
bandgap feeding the LDO and turns their waveforms into the figures of spec/ldo.csv.

Per condition (process corner, temperature):
  round 1, one ngspice process per bench and corner (loops over supply inside ngspice)
    ldo_power  power-up at each supply VIN of VINS; VOUT at 0 / 5 / 1 mA, supply
               currents, every node at 0 and 5 mA (binary raw file)
    ldo_dc     slow supply ramps: line regulation, quiescent current, dropout
    ldo_start  start-up on a 10-us supply ramp
  round 2, from the power-up's node values (.nodeset), one process per supply (and load)
    ldo_step   the 0 -> 5 -> 0 mA load steps (100-ns edges; 10 ns for the datasheet)
               with a stated maximum time step, converged (see converge())
    ldo_ac     loop gain by a Tian probe at two breaks (error-amplifier input, pass
               drain) and PSRR

Every bench carries a thermometer (a kit PNP at 1 uA): its VBE shows the temperature
the devices saw, so a `reset` that fell back to 27 C is caught (tests/test_ldo.py).

The one entry point flow.py uses is figures(dut, full, mc, plots) -> (figs, extra).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import flat
from .netlist import NetlistError, dut_file, join_continuations
from .ngspice import BUILD, CASES, NgspiceError, fill, nproc, run_many

CI_CONDITIONS = [("tt", 27), ("ss", 125), ("ff", -40)]
FULL_CONDITIONS = CI_CONDITIONS + [(p, t) for p in ("tt", "ss", "ff", "sf", "fs", "hl", "lh")
                                   for t in (-40, 27, 125) if (p, t) not in CI_CONDITIONS]

VINS = (2.5, 3.3, 5.5)   # the supply range: every bench runs at each
VIN_NOM = 3.3
LOADS_MA = (0.0, 5.0)

# power-up bench: read at 0 mA (t0), 5 mA (t1), 1 mA (t2)
T0, T1, T2 = 70e-6, 85e-6, 100e-6   # the soft start and the bandgap settle to < 0.5 mV by 70 us
POWER_TSTEP, POWER_TMAX = 100e-9, 100e-9   # DC values and node values only: no edge to resolve

# load-step bench: 0 -> 5 mA at STEP_UP, 5 -> 0 mA at STEP_DOWN, each window 5.1 us
# (the 5-us settling limit plus the edge) so a block that has not settled is seen.
T_EDGE = 100e-9          # spec/ldo.csv dip_mv, overshoot_mv
T_EDGE_FAST = 10e-9      # a fast digital load: a datasheet line, not a row
STEP_UP = 0.2e-6
STEP_WINDOW = 5.1e-6
STEP_DOWN = STEP_UP + STEP_WINDOW
STEP_STOP = STEP_DOWN + STEP_WINDOW
# The time step of the load-step bench: the load's PWL carries a breakpoint every STEP_GRID
# through each edge and for STEP_FINE after it (the dip, the ring), so ngspice steps at most
# STEP_GRID there; elsewhere at most STEP_TMAX.  converge() halves both.
STEP_GRID = 2e-9
# 1 us: the settling after the 0 -> 5 mA edge ends 0.4-0.8 us after it; read on the 2-ns grid
# it converges (at 400 ns it fell into the TMAX steps: 0.7403 -> 0.7191 us on halving).
STEP_FINE = 1e-6
# 25 ns: the settling times are read after the fine window and converge to first order in
# TMAX (ss 125 C 5.5 V settle_down: 2.213 / 2.181 / 2.166 us at 50 / 25 / 12.5 ns); at
# 50 ns a halving moved them 2.1-2.2 %, at 25 ns 0.6-0.7 %.
STEP_TMAX = 25e-9
CONVERGE_TOL = (0.02, 2e-3)   # 2 % or 2 mV (2 ns for times), whichever is larger

START_TRISE = 10e-6
START_TSTOP = 80e-6
START_TMAX = 50e-9
START_RUNS = [(5.5, 1e9), (2.5, 1.8 / 5e-3), (3.3, 1e9)]   # (VIN, load resistor)
DC_TMAX = 5e-6           # the supply ramps run at 1 V/ms: 5 us is 5 mV of supply
DC_UP = (20e-6, 3.02e-3)  # ldo_dc.spice: rising ramp 2.5 -> 5.5 V
DC_DOWN = 3.08e-3        # falling ramp 5.5 -> 1.8 V from here
OP_CHECK_V = 10e-3       # AC operating point within 10 mV of the power-up (a false DC solution is volts off; the power-up is within a few mV of DC at t0)
OSC_WINDOW = 5e-6        # power-up: VOUT's swing over the 5 us before each read ...
OSC_PTP_V = 0.05         # ... above 50 mV p-p the power-up has no operating point to read: it
                         # oscillates (VOUT both rises and falls by half that) or has not settled
SETTLE_BAND = 0.01       # settling: within 1 % of the final value
PROBE_PTS = 40
BREAKS = ("fb", "drain")

# Thermometer of every bench: VBE of pnp_05v5_W3p40L3p40 at 1 uA falls about 1.9 mV/K
# (kit notes); a bench at -40 or 125 C whose VBE equals the 27-C one ran at 27 C.
THERMO_MV_PER_K = -1.9


def label(corner: str, temp: float, extra: str = "") -> str:
    return f"{corner} {temp:g}C" + (f" {extra}" if extra else "")


def _vlab(v: float) -> str:
    return f"{v:g}V"


# ------------------------------------------------------------------ netlists
def ldo_path(dut) -> Path:
    """The LDO netlist of a DUT variant (sch, rtc, fault:<name>) or an explicit file."""
    return Path(dut).resolve() if isinstance(dut, Path) else dut_file("ldo", dut)


def internal_nodes(text: str, name: str = "ldo") -> list[str]:
    """Every node of subckt `name`, flattened, that is not a port (for .nodeset)."""
    return flat.internal_nodes(text, name)


def _is_mos(i: flat.Inst, kind: str = "") -> bool:
    return i.model.startswith(f"sky130_fd_pr__{kind}") and "fet" in i.model


def _wm(i: flat.Inst) -> float:
    return float(i.params.get("W", i.params.get("w", 0))) * float(i.params.get("m", 1))


def pass_device(text: str) -> flat.Inst:
    """The pass device: the widest PMOS with source VIN and drain VOUT."""
    cand = [i for i in flat.flatten(text, "ldo") if _is_mos(i, "pfet")
            and i.nodes[0] == "vout" and i.nodes[2] == "vin"]
    if not cand:
        raise NetlistError("no PMOS from VIN to VOUT (the pass device) in the LDO netlist")
    return max(cand, key=_wm)


def _nodes_span(words: list[str], known: set[str]) -> int:
    """Index of the model word in an instance line (nodes are words[1:index])."""
    for i, w in enumerate(words[1:], start=1):
        if "=" in w:
            break
        if w.lower() in known or w.lower().startswith("sky130_fd_pr__"):
            return i
    if words[0][0] in "RrCcLl" and len(words) >= 4:      # a plain element (benches' test circuits)
        return 3
    raise NetlistError(f"cannot find the model of '{' '.join(words)[:60]}'")


def probe_netlist(path: Path) -> Path:
    """The DUT netlist as subckt `ldo_probe VIN VREF VOUT VSS FB PFB PD`: the error
    amplifier's feedback input moved from the divider tap FB to PFB, and the pass
    device's drain from VOUT to PD, so a bench can break either loop (ldo_ac.spice).

    Made from the same netlist the other benches use (schematic, rtc, fault or
    extracted), so the loop measured is the loop signed off."""
    path = Path(path)
    text = path.read_text()
    known = set(flat.subckts(text))
    if "ldo" not in known:
        raise NetlistError(f"{path}: no subckt ldo")
    insts = flat.flatten(text, "ldo")
    # the error amplifier's input: every MOS gate on the top-level net fb
    gate_tops = {i.name.split(".")[0] for i in insts if _is_mos(i) and i.nodes[1] == "fb"}
    if not gate_tops:
        raise NetlistError(f"{path}: no MOS gate on net FB (the error amplifier's feedback input)")
    parts = pass_device(text).name.split(".")
    if len(parts) > 2:
        raise NetlistError(f"{path}: the pass device {'.'.join(parts)} is deeper than one level of hierarchy")
    lines = join_continuations(text)
    inner = _top_model(lines, parts[0], known) if len(parts) == 2 else None
    out, cur, copy = [], None, []
    for line in lines:
        w = line.split()
        head = w[0].lower() if w else ""
        if head == ".subckt":
            cur = w[1].lower()
            if cur == "ldo":
                line = ".subckt ldo_probe " + " ".join(w[2:]) + " FB PFB PD"
            elif inner and cur == inner:
                copy.append(f".subckt {inner}_probe " + " ".join(w[2:]) + " PD")
        elif head == ".ends":
            if inner and cur == inner:
                copy.append(line)
            cur = None
        elif head and head[0] not in "*+." and cur == "ldo":
            k = _nodes_span(w, known)
            if head in gate_tops:
                w[1:k] = ["PFB" if n.lower() == "fb" else n for n in w[1:k]]
            if len(parts) == 1 and head == parts[0]:
                w[1] = "PD"
            if len(parts) == 2 and head == parts[0]:
                w[k] = w[k] + "_probe"
                w.insert(k, "PD")
            line = " ".join(w)
        elif inner and cur == inner and head:
            if head == parts[1]:
                w[1] = "PD"
            copy.append(" ".join(w))
        out.append(line)
    text_out = "\n".join(out + copy) + "\n"
    # the break must have moved only the input gates and only the pass drain
    probe = flat.flatten(text_out, "ldo_probe")
    on_pfb = [i for i in probe if "pfb" in i.nodes]
    on_pd = [i for i in probe if "pd" in i.nodes]
    if (not on_pfb or any(not (_is_mos(i) and i.nodes.index("pfb") == 1) for i in on_pfb)
            or not any(i.model.startswith("sky130_fd_pr__res") for i in probe if "fb" in i.nodes)
            or len(on_pd) != 1):
        raise NetlistError(f"{path}: the probe breaks did not isolate the feedback gate and the pass drain")
    dst = BUILD / "dut" / f"{path.stem}_probe.spice"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text_out)
    return dst


def _top_model(lines, top_inst: str, known: set[str]) -> str:
    """Subckt name of the instance `top_inst` of subckt ldo."""
    cur = None
    for line in lines:
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            cur = w[1].lower()
        elif w[0].lower() == ".ends":
            cur = None
        elif cur == "ldo" and w[0].lower() == top_inst:
            return w[_nodes_span(w, known)].lower()
    raise NetlistError(f"instance {top_inst} not in subckt ldo")


def cout_pf(path: Path) -> float:
    """On-chip output capacitance from the netlist: cap_mim_m3_1 between VOUT and VSS,
    2.0 fF/um^2 on (W+0.15)(L+0.15) (kit rule, see the kit notes)."""
    total = 0.0
    for i in flat.flatten(Path(path).read_text(), "ldo"):
        if i.model == "sky130_fd_pr__cap_mim_m3_1" and set(i.nodes) == {"vout", "vss"}:
            p = {k.lower(): v for k, v in i.params.items()}
            total += 2.0e-3 * (float(p["w"]) + 0.15) * (float(p["l"]) + 0.15) * float(p.get("m", 1))
    return total


def probe_control(tag: str, brk: str, fstart: float = 1, fstop: float = 1e9, pts: int = PROBE_PTS) -> str:
    """Control lines of one Tian probe: break 'fb' (sources Vfb/Ifb, a = fbt, b = fbg),
    'drain' (Vpd/Ipd, a = pd, b = vout) or 'check' (the self-check deck: Vi/Ii, a, b)."""
    v, i, a, b = {"fb": ("Vfb", "Ifb", "fbt", "fbg"), "drain": ("Vpd", "Ipd", "pd", "vout"),
                  "check": ("Vi", "Ii", "a", "b")}[brk]
    text = (CASES / "ldo_probe.ctl").read_text()
    for k, val in (("{PTS}", str(pts)), ("{FSTART}", f"{fstart:g}"), ("{FSTOP}", f"{fstop:g}"),
                   ("{TAG}", tag), ("{V}", v), ("{I}", i), ("{A}", a), ("{B}", b)):
        text = text.replace(k, val)
    return text


def margins(f: np.ndarray, db: np.ndarray, ph: np.ndarray) -> dict:
    """Unity-gain frequency, phase margin and gain margin of a loop gain (dB, degrees).

    The phase is continuous from 0 (negative feedback, positive DC gain).  PM is taken
    at the last 0-dB crossing (conservative when the gain rises again); GM at the first
    -180-degree crossing above the UGF, +inf when there is none."""
    if db[0] <= 0:
        return {"ugf": 0.0, "pm": -math.inf, "gm": -math.inf, "dc_db": float(db[0])}
    down = np.where((db[:-1] > 0) & (db[1:] <= 0))[0]
    if not len(down):
        return {"ugf": math.inf, "pm": -math.inf, "gm": -math.inf, "dc_db": float(db[0])}
    i = down[-1]
    x = (0 - db[i]) / (db[i + 1] - db[i])
    ugf = float(f[i] * (f[i + 1] / f[i]) ** x)
    pm = float(180 + ph[i] + x * (ph[i + 1] - ph[i]))
    pm = (pm + 180) % 360 - 180          # the phase may have wrapped by whole turns
    cross = np.where((ph[:-1] > -180) & (ph[1:] <= -180))[0]
    gm = math.inf
    if len(cross):
        j = cross[0]
        y = (-180 - ph[j]) / (ph[j + 1] - ph[j])
        gm = float(-(db[j] + y * (db[j + 1] - db[j])))
    return {"ugf": ugf, "pm": pm, "gm": gm, "dc_db": float(db[0])}


# ------------------------------------------------------------------ waveform figures
def _settle(t: np.ndarray, v: np.ndarray, final: float, t_start: float) -> float:
    """Time after t_start from which v stays within SETTLE_BAND of final (inf if never)."""
    out = np.abs(v - final) > SETTLE_BAND * abs(final)
    if not out.any():
        return 0.0
    last = np.where(out)[0][-1]
    if last + 1 >= len(t):
        return math.inf
    return float(t[last + 1] - t_start)


def step_figures(t: np.ndarray, v: np.ndarray, v_settled: dict | None = None) -> dict:
    """Figures of one load-step waveform (0 -> 5 mA at STEP_UP, 5 -> 0 mA at STEP_DOWN).

    dip: VOUT before the step minus the lowest VOUT of the up window; overshoot: the
    highest VOUT of the down window minus VOUT before it; the extremes of either
    window; settling to +-1 % of the DC value (v_settled: {0: V at 0 mA, 5: V at 5 mA},
    from the power-up bench) after each edge."""
    pre = v[t <= STEP_UP]
    up = (t >= STEP_UP) & (t < STEP_DOWN)
    dn = t >= STEP_DOWN
    v0 = float(pre[-1])
    v5 = float(v[up][-1])
    final5 = (v_settled or {}).get(5.0, v5)
    final0 = (v_settled or {}).get(0.0, v0)
    return {"v0": v0, "v5": v5,
            "dip_mv": (v0 - float(v[up].min())) * 1e3,
            "overshoot_mv": (float(v[dn].max()) - v5) * 1e3,
            "ring_mv": max(0.0, float(v[up].max()) - v5) * 1e3,
            "undershoot_mv": max(0.0, v0 - float(v[dn].min())) * 1e3,
            "vmin": float(min(v[up].min(), v[dn].min())), "vmax": float(max(v[up].max(), v[dn].max())),
            "settle_up_us": _settle(t[up], v[up], final5, STEP_UP) * 1e6,
            "settle_down_us": _settle(t[dn], v[dn], final0, STEP_DOWN) * 1e6}


# ------------------------------------------------------------------ conditions
@dataclass
class Condition:
    corner: str
    temp: float
    power: dict = field(default_factory=dict)       # vin -> record of the power-up bench
    nodes: dict = field(default_factory=dict)       # (vin, load mA) -> {node: V}
    step: dict = field(default_factory=dict)        # (vin, edge) -> (t, vout)
    dc: dict = field(default_factory=dict)          # load mA -> (t, vin, vout, ivin, ibg)
    start: dict = field(default_factory=dict)       # (vin, load mA) -> (t, vout, vin, x)
    lg: dict = field(default_factory=dict)          # (vin, load, break) -> (f, db, ph)
    lgm: dict = field(default_factory=dict)         # (vin, load, break) -> margins()
    vop: dict = field(default_factory=dict)         # (vin, load) -> VOUT of the AC op
    psrr: dict = field(default_factory=dict)        # (vin, load) -> (f, dB)
    psrr_1k: dict = field(default_factory=dict)     # (vin, load) -> dB (positive = rejection)
    thermo: dict = field(default_factory=dict)      # bench -> thermometer VBE (V)
    osc: dict = field(default_factory=dict)         # (vin, load mA) -> VOUT peak-to-peak (V) before the read
    osc_kind: dict = field(default_factory=dict)    # (vin, load mA) -> swing_kind(): "rings or oscillates" / "has not settled"

    @property
    def label(self) -> str:
        return label(self.corner, self.temp)

    def vout(self, vin: float, load_ma: float) -> float:
        key = {0.0: "vout0", 5.0: "vout5", 1.0: "vout1"}[load_ma]
        return self.power[vin][key]

    def step_figures(self, vin: float = VIN_NOM, edge: float = T_EDGE) -> dict:
        t, v = self.step[(vin, edge)]
        settled = {0.0: self.vout(vin, 0.0), 5.0: self.vout(vin, 5.0)} if vin in self.power else None
        return step_figures(t, v, settled)

    # -- supply ramps
    def _ramp(self, load_ma: float, up: bool):
        t, vin, vout, ivin, ibg = self.dc[load_ma]
        sel = (t >= DC_UP[0]) & (t <= DC_UP[1]) if up else (t >= DC_DOWN)
        return vin[sel], vout[sel], ivin[sel], ibg[sel]

    def vout_at(self, vin_v: float, load_ma: float, up: bool = True) -> float:
        vin, vout, _, _ = self._ramp(load_ma, up)
        order = np.argsort(vin)
        return float(np.interp(vin_v, vin[order], vout[order]))

    def line_mv_per_v(self, load_ma: float) -> float:
        return (self.vout_at(5.5, load_ma) - self.vout_at(2.5, load_ma)) / 3.0 * 1e3

    def iq_ua(self, vin_v: float = 5.5) -> tuple[float, float]:
        """(LDO quiescent current incl. divider, bandgap current) at 0 mA, uA."""
        vin, _, ivin, ibg = self._ramp(0.0, True)
        order = np.argsort(vin)
        i_all = -float(np.interp(vin_v, vin[order], ivin[order]))
        i_bg = float(np.interp(vin_v, vin[order], ibg[order]))
        return (i_all - i_bg) * 1e6, i_bg * 1e6

    def dropout_mv(self, load_ma: float = 5.0) -> float:
        """VIN - VOUT where VOUT has fallen 1 % below its value at 3.3 V (falling ramp)."""
        vin, vout, _, _ = self._ramp(load_ma, False)
        ref = self.vout_at(3.3, load_ma, up=False)
        low = vout < 0.99 * ref
        if not low.any():
            return math.nan     # never dropped out within the ramp: not measured
        k = np.where(low)[0][0]
        if k == 0:
            return math.inf
        x = (0.99 * ref - vout[k - 1]) / (vout[k] - vout[k - 1])
        vi = vin[k - 1] + x * (vin[k] - vin[k - 1])
        return float((vi - 0.99 * ref) * 1e3)

    def ramp_agreement_mv(self, load_ma: float) -> float:
        """Largest up/down disagreement of VOUT between 2.6 and 5.4 V (a slow ramp is DC)."""
        grid = np.linspace(2.6, 5.4, 15)
        return float(max(abs(self.vout_at(v, load_ma, True) - self.vout_at(v, load_ma, False))
                         for v in grid) * 1e3)

    # -- start-up
    def start_figures(self, vin_v: float, load_ma: float) -> dict:
        """Settling is measured against the DC value from the power-up bench at the same supply
        and load (a VOUT still creeping at the end of the window is not 'settled' to itself);
        without that bench, against the last sample."""
        t, vout, vin, x = self.start[(vin_v, load_ma)]
        final = self.vout(vin_v, load_ma) if vin_v in self.power else float(vout[-1])
        return {"settle_us": _settle(t, vout, final, 0.0) * 1e6, "vout_final": final,
                "vout_peak": float(vout.max()),
                "vgs_peak": float(np.max(vin - x)), "vds_peak": float(np.max(vin - vout))}


def _name(tag: str, corner: str, temp: float) -> str:
    return f"{tag}_{corner}_{temp:g}".replace("-", "m")


def _nodeset(nodes: dict, rename: dict | None = None) -> str:
    items = [((rename or {}).get(n, n), v) for n, v in nodes.items() if n not in ("vin", "vbg", "th")]
    return "\n".join(".nodeset " + " ".join(f"v({n})={v:.6g}" for n, v in items[i:i + 6])
                     for i in range(0, len(items), 6))


def _power_jobs(conds, bg, ldo, tag, vins):
    jobs = []
    for c in conds:
        name = _name(tag, c.corner, c.temp) + "_power"
        jobs.append((fill("ldo_power.spice", corner=c.corner, temp=c.temp, bg=bg, dut=ldo, tag=name,
                          vins=" ".join(f"{v:g}" for v in vins), t0=f"{T0:g}", t1=f"{T1:g}", t2=f"{T2:g}",
                          tstep=f"{POWER_TSTEP:g}", tmax=f"{POWER_TMAX:g}"), name))
    return jobs


def _read_power(c, res, tag):
    name = _name(tag, c.corner, c.temp) + "_power"
    r = res[name]
    for rec in r.records:
        if "vout0" not in rec:
            continue
        vin = float(rec["vin"])
        c.power[vin] = rec
        c.thermo[f"power {vin:g}V"] = rec["vth"]
        raw = flat.read_raw(r.deck.with_name(f"{name}_{vin:g}"))
        c.nodes[(vin, 0.0)] = flat.node_values(raw, T0)
        c.nodes[(vin, 5.0)] = flat.node_values(raw, T1)
        # a loop that oscillates never settles: VOUT's swing over the 5 us before each read
        t, vo = raw["time"], raw["v(vout)"]
        for load, at in ((0.0, T0), (5.0, T1)):
            sel = (t >= at - OSC_WINDOW) & (t <= at)
            c.osc[(vin, load)] = float(np.ptp(vo[sel]))
            c.osc_kind[(vin, load)] = swing_kind(vo[sel])


def swing_kind(v: np.ndarray) -> str:
    """What a VOUT swing above OSC_PTP_V before a read is: "rings or oscillates" when VOUT both
    rises and falls by half of OSC_PTP_V within the window (one window cannot tell a ring that
    dies out later from one that does not), else "has not settled" (a one-way tail, e.g. an
    output capacitor left above regulation with no load to discharge it)."""
    v = np.asarray(v, float)
    if len(v) < 2:
        return "has not settled"
    rise = float(np.max(v - np.minimum.accumulate(v)))
    fall = float(np.max(np.maximum.accumulate(v) - v))
    return "rings or oscillates" if min(rise, fall) > OSC_PTP_V / 2 else "has not settled"


def load_pwl(edge: float, grid: float) -> str:
    """PWL of the load current source: 0 -> 5 mA at STEP_UP and back at STEP_DOWN, each edge
    `edge` long, with a breakpoint every `grid` through the edge and for STEP_FINE after it."""
    pts = [(0.0, 0.0)]
    for t0, a, b in ((STEP_UP, 0.0, 5e-3), (STEP_DOWN, 5e-3, 0.0)):
        n = max(1, round(edge / grid))
        pts += [(t0 + edge * k / n, a + (b - a) * k / n) for k in range(n + 1)]
        m = round(STEP_FINE / grid)
        pts += [(t0 + edge + grid * k, b) for k in range(1, m + 1)]
    words = [f"{t:.12g} {i:.6g}" for t, i in pts]
    lines = ["IL vout 0 pwl("]
    for w in words:
        if len(lines[-1]) > 100:
            lines.append("+")
        lines[-1] += " " + w
    lines[-1] += " )"
    return "\n".join(lines)


def _step_name(tag, c, vin, edge):
    return _name(tag, c.corner, c.temp) + f"_step{vin:g}_{edge * 1e9:g}ns".replace(".", "p")


def _step_job(c, bg, ldo, tag, vin, edge, grid=STEP_GRID, tmax=STEP_TMAX):
    ns = c.nodes.get((vin, 0.0))
    if not ns:
        raise NgspiceError(f"{c.label}: no node values from the power-up at {vin:g} V")
    name = _step_name(tag, c, vin, edge)
    return (fill("ldo_step.spice", corner=c.corner, temp=c.temp, bg=bg, dut=ldo, tag=name, vin=vin,
                 nodeset=_nodeset(ns), edge=f"{edge:g}", load=load_pwl(edge, min(grid, edge / 5)),
                 tup=f"{STEP_UP:g}", tdn=f"{STEP_DOWN:g}", grid=f"{grid:g}", tstop=f"{STEP_STOP:g}",
                 tmax=f"{tmax:g}"), name)


def _read_step(c, res, tag, vin, edges):
    for e in edges:
        name = _step_name(tag, c, vin, e)
        r = res[name]
        d = r.wrdata(f"{name}_step")
        c.step[(vin, e)] = (d[:, 0], d[:, 1])
        c.thermo[f"step {vin:g}V {e * 1e9:g}ns"] = r.one("vth")


def _ac_job(c, bg, probe, tag, vin, load):
    ns = c.nodes.get((vin, load))
    if not ns:
        raise NgspiceError(f"{c.label}: no node values from the power-up at {vin:g} V, {load:g} mA")
    name = _name(tag, c.corner, c.temp) + f"_ac{vin:g}_{load:g}".replace(".", "p")
    extra = {"xldo.fb": ns.get("xldo.fb")}
    nodeset = _nodeset(ns) + (f"\n.nodeset v(fbt)={extra['xldo.fb']:.6g} v(fbg)={extra['xldo.fb']:.6g}"
                              if extra["xldo.fb"] is not None else "")
    nodeset += f"\n.nodeset v(pd)={ns['vout']:.6g}"
    return (fill("ldo_ac.spice", corner=c.corner, temp=c.temp, bg=bg, dut=probe, vin=vin,
                 il=f"{load * 1e-3:g}", nodeset=nodeset, pts=PROBE_PTS, tag=name,
                 probe_fb=probe_control(name + "_fb", "fb"), probe_drain=probe_control(name + "_drain", "drain")),
            name)


def _dc_job(c, bg, ldo, tag, load_ma):
    ns = c.nodes.get((2.5, load_ma))
    if not ns:
        raise NgspiceError(f"{c.label}: no node values from the power-up at 2.5 V, {load_ma:g} mA")
    name = _name(tag, c.corner, c.temp) + f"_dc{load_ma:g}"
    return (fill("ldo_dc.spice", corner=c.corner, temp=c.temp, bg=bg, dut=ldo, tag=name, nodeset=_nodeset(ns),
                 il=f"{load_ma * 1e-3:g}", tmax=f"{DC_TMAX:g}"), name)


def _read_dc(c, res, tag, load_ma):
    name = _name(tag, c.corner, c.temp) + f"_dc{load_ma:g}"
    r = res[name]
    d = r.wrdata(f"{name}_dc")
    c.dc[load_ma] = (d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7])
    c.thermo[f"dc {load_ma:g}mA"] = r.one("vth")


def _ac_key(name: str) -> tuple[float, float]:
    """(VIN, load mA) from an AC deck name ..._ac<vin>_<load> (dots written as p)."""
    vin, load = name.rsplit("_ac", 1)[1].split("_")
    return float(vin.replace("p", ".")), float(load.replace("p", "."))


def _read_ac(c, res, tag, vin, load):
    name = _name(tag, c.corner, c.temp) + f"_ac{vin:g}_{load:g}".replace(".", "p")
    r = res[name]
    vop = r.one("vop")
    c.vop[(vin, load)] = vop
    ref = c.vout(vin, load)
    if c.osc.get((vin, load), 0.0) > OSC_PTP_V:
        # the loop oscillates or has not settled in the power-up bench: there is no operating point
        # to linearise about, so the margins are not measured and the stability row fails by name
        kind = c.osc_kind.get((vin, load), "rings or oscillates")
        for brk in BREAKS:
            c.lgm[(vin, load, brk)] = {"pm": float("nan"), "gm": float("nan"), "ugf": float("nan"),
                                       "why": f"{kind}: VOUT swings {c.osc[(vin, load)]:.2f} V p-p over the "
                                              f"{OSC_WINDOW * 1e6:g} us before the read at {vin:g} V {load:g} mA "
                                              "in the power-up bench"}
        c.psrr_1k[(vin, load)] = float("nan")
        return
    if abs(vop - ref) > OP_CHECK_V:
        raise NgspiceError(f"{r.deck.name}: AC operating point VOUT {vop:.4f} V differs from the "
                           f"power-up's {ref:.4f} V: false DC solution")
    for brk in BREAKS:
        w = r.wrdata(f"{name}_{brk}_lg")
        c.lg[(vin, load, brk)] = (w[:, 0], w[:, 1], w[:, 3])
        c.lgm[(vin, load, brk)] = margins(*c.lg[(vin, load, brk)])
    p = r.wrdata(f"{name}_psrr")
    c.psrr[(vin, load)] = (p[:, 0], p[:, 1])
    c.psrr_1k[(vin, load)] = -r.one("psrr_1k_db")


def characterise(conditions=CI_CONDITIONS, dut="sch", tag: str = "ldo", benches=("power", "step", "ac", "dc", "start"),
                 vins=VINS, edges=(T_EDGE,), step_tmax: float = STEP_TMAX, start_tmax: float = START_TMAX,
                 dc_loads=(0.0, 5e-3), progress: bool = True) -> list[Condition]:
    """Run the benches at each (corner, temperature) and every supply of `vins`.

    The step and AC benches start from the power-up's node values: they need 'power'."""
    benches = set(benches)
    if benches & {"step", "ac", "dc"} and "power" not in benches:
        raise ValueError("the step, AC and supply benches need the power-up bench's node values ('power')")
    if "dc" in benches and 2.5 not in vins:
        raise ValueError("the supply bench starts from the power-up's 2.5-V node values: 2.5 must be in vins")
    bg = dut_file("bandgap", "sch")
    ldo = ldo_path(dut)
    work = BUILD / "sim" / tag
    conds = [Condition(corner, temp) for corner, temp in conditions]
    gate = pass_device(ldo.read_text()).nodes[1]
    jobs = []
    if "power" in benches:
        jobs += _power_jobs(conds, bg, ldo, tag, vins)
    for c in conds:
        name = _name(tag, c.corner, c.temp)
        common = dict(corner=c.corner, temp=c.temp, bg=bg, dut=ldo, tag=name)
        if "start" in benches:
            jobs.append((fill("ldo_start.spice", **common, trise=f"{START_TRISE:g}",
                              runs=start_runs(name, c.temp, gate, start_tmax)), name + "_start"))
    res = {r.deck.stem: r for r in run_many(jobs, work, label=f"ldo {ldo.stem}", progress=progress)}
    for c in conds:
        name = _name(tag, c.corner, c.temp)
        if "power" in benches:
            _read_power(c, res, tag)
        if "start" in benches:
            r = res[name + "_start"]
            for (v, rl), th in zip(START_RUNS, r.all("vth")):
                d = r.wrdata(f"{name}_start_{v:g}_{rl:g}")
                load = 0.0 if rl > 1e6 else round(1.8 / rl * 1e3, 3)
                c.start[(v, load)] = (d[:, 0], d[:, 1], d[:, 3], d[:, 5])
                c.thermo[f"start {v:g}V"] = th
    # round 2: from the power-up's node values
    jobs = []
    probe = probe_netlist(ldo) if "ac" in benches else None
    for c in conds:
        for vin in vins:
            if "step" in benches:
                jobs += [_step_job(c, bg, ldo, tag, vin, e, tmax=step_tmax) for e in edges]
            if "ac" in benches:
                for load in LOADS_MA:
                    jobs.append(_ac_job(c, bg, probe, tag, vin, load))
        if "dc" in benches:
            for l in dc_loads:
                jobs.append(_dc_job(c, bg, ldo, tag, l * 1e3))
    if jobs:
        res = {r.deck.stem: r for r in run_many(jobs, work, label=f"ldo {ldo.stem} steps/ac", progress=progress)}
        # an AC operating point that landed on a false DC solution (VOUT far from the
        # power-up's) is solved once more with gmin stepping; if that fails too, _read_ac says so
        retry = []
        for deck, name in jobs:
            r = res[name]
            if "_ac" in name and "vop" in str(r.records):
                c = next(c for c in conds if name.startswith(_name(tag, c.corner, c.temp) + "_ac"))
                vin, load = _ac_key(name)
                if abs(r.one("vop") - c.vout(vin, load)) > OP_CHECK_V:
                    retry.append((deck.replace(".option rshunt=1e12", ".option rshunt=1e12 gminsteps=100", 1), name))
        if retry:
            res.update({r.deck.stem: r for r in run_many(retry, work, label="ldo ac op retried", progress=progress)})
        for c in conds:
            if "dc" in benches:
                for l in dc_loads:
                    _read_dc(c, res, tag, l * 1e3)
            for vin in vins:
                if "step" in benches:
                    _read_step(c, res, tag, vin, edges)
                if "ac" in benches:
                    for load in LOADS_MA:
                        _read_ac(c, res, tag, vin, load)
    return conds


def start_runs(name: str, temp: float, gate: str, tmax: float) -> str:
    """Control lines of the start-up bench: one run per (supply, load) of START_RUNS."""
    runs = []
    for v, rl in START_RUNS:
        runs += [f"alterparam vfin={v:g}", f"alterparam rl={rl:g}", "reset",
                 f"option temp={temp:g}",          # reset returns 27 C
                 f"tran 20n {START_TSTOP:g} 0 {tmax:g} uic",
                 f"meas tran vth find v(th) at={START_TSTOP / 2:g}",
                 'echo "@r vth=$&vth"',
                 f"wrdata {{WORK}}/{name}_start_{v:g}_{rl:g} v(vout) v(vin) v(xldo.{gate})"]
    return "\n".join(runs)


# ------------------------------------------------------------------ convergence
def converge(conds: list[Condition], dut="sch", tag: str = "ldo_conv", progress: bool = True) -> list[dict]:
    """Every load-step and start-up figure at its time step and at half of it.

    Re-runs the step benches (from the same node values) with STEP_GRID and STEP_TMAX halved and the start-up
    bench at START_TMAX/2; returns one row per figure: (condition, figure, value at the
    step, value at half the step, moved, allowed).  A figure moved by more than
    CONVERGE_TOL is not converged (tests/test_ldo.py fails on it)."""
    half = characterise([(c.corner, c.temp) for c in conds], dut=dut, tag=tag, benches=("start",),
                        start_tmax=START_TMAX / 2, progress=progress)
    for h, c in zip(half, conds):
        h.power, h.nodes = c.power, c.nodes
    bg, ldo = dut_file("bandgap", "sch"), ldo_path(dut)
    vins = sorted({v for c in conds for (v, e) in c.step})
    jobs = [_step_job(h, bg, ldo, tag, v, T_EDGE, STEP_GRID / 2, STEP_TMAX / 2) for h in half for v in vins]
    res = {r.deck.stem: r for r in run_many(jobs, BUILD / "sim" / tag, label="ldo steps at TMAX/2",
                                             progress=progress)}
    rows = []
    rel, absv = CONVERGE_TOL

    def add(lab, key, a, b, unit_abs):
        allowed = max(rel * abs(a), unit_abs)
        rows.append({"condition": lab, "figure": key, "value": a, "half": b, "moved": abs(a - b), "allowed": allowed})

    for h, c in zip(half, conds):
        for v in vins:
            _read_step(h, res, tag, v, (T_EDGE,))
            fa, fb = c.step_figures(v), h.step_figures(v)
            for key, unit in (("dip_mv", absv * 1e3), ("overshoot_mv", absv * 1e3), ("vmin", absv), ("vmax", absv),
                              ("settle_up_us", 2e-3), ("settle_down_us", 2e-3)):
                add(f"{c.label} {v:g}V", key, fa[key], fb[key], unit)
        for (v, load) in sorted(c.start):
            sa, sb = c.start_figures(v, load), h.start_figures(v, load)
            for key, unit in (("settle_us", 2e-3), ("vout_peak", absv), ("vout_final", absv)):
                add(f"{c.label} {v:g}V {load:g}mA start", key, sa[key], sb[key], unit)
    return rows


# ------------------------------------------------------------------ probe self-check
def probe_check(tag: str = "ldo_probe_check") -> dict:
    """The Tian probe on the ideal two-pole loop of ldo_hand.PROBE_LOOP: its phase margin
    against the closed-form one (the test holds them within 1 degree)."""
    from .ldo_hand import PROBE_LOOP, probe_loop_hand

    deck = fill("ldo_probe_check.spice", **{k: f"{v:.9g}" for k, v in PROBE_LOOP.items()},
                probe=probe_control(tag, "check", 1, 1e9, 100))
    r = run_many([(deck, tag)], BUILD / "sim" / tag, label="probe check", progress=False)[0]
    w = r.wrdata(f"{tag}_lg")
    m = margins(w[:, 0], w[:, 1], w[:, 3])
    hand = probe_loop_hand()
    return {"pm_probe": m["pm"], "ugf_probe": m["ugf"], "dc_db_probe": m["dc_db"],
            "pm_hand": hand["pm"], "ugf_hand": hand["ugf"], "dc_db_hand": 20 * math.log10(hand["a0"])}


# ------------------------------------------------------------------ Monte Carlo
MC_SANE = (1.6, 2.0)        # VOUT of a sample outside this is not trusted from an op


def monte_carlo(seeds, seed_nodes: dict, dut: str = "sch", temp: float = 27, vin: float = VIN_NOM,
                corner: str = "mc_mm", tag: str = "ldomc", progress: bool = True) -> np.ndarray:
    """VOUT of each seed (process + mismatch), unloaded, VIN 3.3 V: rows (seed, vout, fb, vref).

    One ngspice process per block of seeds, `setseed N` + `reset` per sample; the operating
    point starts from the tt transient's node values (.nodeset).  A sample whose VOUT or
    FB - VREF is implausible is re-run as a power-up transient (no false DC point is kept)."""
    bg, ldo = dut_file("bandgap", "sch"), ldo_path(dut)
    seeds = list(seeds)
    nodeset = _nodeset(seed_nodes)
    n = max(1, min(len(seeds), nproc()))
    size = math.ceil(len(seeds) / n)
    blocks = [seeds[i:i + size] for i in range(0, len(seeds), size)]
    jobs = []
    for b in blocks:
        body = []
        for s in b:
            body += [f"setseed {s}", "reset", f"option temp={temp:g}", "op", "let vo = v(vout)", "let vf = v(xldo.fb)", "let vr = v(vref)",
                     f'echo "@r seed={s} vout=$&vo fb=$&vf vref=$&vr"']
        name = f"{tag}_{b[0]}_{b[-1]}"
        jobs.append((fill("ldo_mc.spice", corner=corner, temp=temp, bg=bg, dut=ldo, vin=vin,
                          nodeset=nodeset, body="\n".join(body), tstop="60u", tran=""), name))
    res = run_many(jobs, BUILD / "sim" / tag, label=f"LDO MC {corner}", progress=progress)
    rows = {}
    for r in res:
        for rec in r.records:
            if "seed" in rec:
                rows[int(rec["seed"])] = (rec["vout"], rec["fb"], rec["vref"])
    bad = [s for s in seeds if s not in rows or not (MC_SANE[0] < rows[s][0] < MC_SANE[1])
           or abs(rows[s][1] - rows[s][2]) > 0.03]
    if bad:
        body = []
        for s in bad:
            body += [f"setseed {s}", "reset", f"option temp={temp:g}", "tran 50n 60u 0 50n uic",
                     "meas tran vo find v(vout) at=59u", "meas tran vf find v(xldo.fb) at=59u",
                     "meas tran vr find v(vref) at=59u", f'echo "@r seed={s} vout=$&vo fb=$&vf vref=$&vr"']
        deck = fill("ldo_mc.spice", corner=corner, temp=temp, bg=bg, dut=ldo, vin=vin, nodeset="",
                    body="\n".join(body), tstop="60u", tran="")
        r = run_many([(deck, f"{tag}_rerun")], BUILD / "sim" / tag, label="LDO MC re-run", progress=False)[0]
        for rec in r.records:
            if "seed" in rec:
                rows[int(rec["seed"])] = (rec["vout"], rec["fb"], rec["vref"])
    missing = [s for s in seeds if s not in rows]
    if missing:
        raise NgspiceError(f"LDO Monte Carlo: seeds {missing[:5]} reported nothing")
    return np.array([(s, *rows[s]) for s in seeds])


# ------------------------------------------------------------------ figures

# ------------------------------------------------------------------ figures
def _window():
    from . import spec
    row = {r.key: r for r in spec.load("ldo")}["vout_v"]
    return row.active_min, row.active_max


def condition_figures(conds: list[Condition]) -> dict:
    """Spec figures (key -> [(label, value)]) plus reported-only figures."""
    f: dict[str, list] = {}

    def add(key, lab, value):
        f.setdefault(key, []).append((lab, float(value)))

    lo, hi = _window()
    for c in conds:
        for vin in sorted(c.power):
            for load in (0.0, 1.0, 5.0):
                add("vout_v", f"{c.label} {load:g}mA {vin:g}V", c.vout(vin, load))
            add("load_reg_mv_per_ma", f"{c.label} {vin:g}V", (c.vout(vin, 0.0) - c.vout(vin, 5.0)) * 1e3 / 5.0)
            if vin == VIN_NOM:
                p = c.power[vin]
                add("iq_3v3_ua", f"{c.label} 3.3V 0mA", -(p["ivin0"] + p["ibg0"]) * 1e6)
            vref = c.nodes.get((vin, 0.0), {}).get("vref")
            if vref:
                add("vref_v", f"{c.label} {vin:g}V 0mA", vref)
                add("gain_vv", f"{c.label} {vin:g}V 0mA", c.vout(vin, 0.0) / vref)
        if c.dc:
            for load in sorted(c.dc):
                for v in (2.5, 5.5):
                    add("vout_v", f"{c.label} {load:g}mA {v:g}V ramp", c.vout_at(v, load))
                add("line_mv_per_v", f"{c.label} {load:g}mA", c.line_mv_per_v(load))
                add("ramp_agree_mv", f"{c.label} {load:g}mA", c.ramp_agreement_mv(load))
            if 5.0 in c.dc:
                add("dropout_mv", f"{c.label} 5mA", c.dropout_mv(5.0))
                at5 = [c.vout_at(2.5, 5.0), c.vout_at(5.5, 5.0)] + [c.vout(v, 5.0) for v in c.power]
                add("iload_max_ma", c.label, 5.0 if all(lo <= v <= hi for v in at5) else 0.0)
            if 0.0 in c.dc:
                iq, ibg = c.iq_ua(5.5)
                add("iq_ua", f"{c.label} 5.5V 0mA", iq)
                add("iq_bandgap_ua", f"{c.label} 5.5V", ibg)
        for (vin, load, brk), m in sorted(c.lgm.items()):
            lab = f"{c.label} {vin:g}V {load:g}mA {brk}" + (f" ({m['why']})" if "why" in m else "")
            add("pm_deg", lab, m["pm"])
            add("gm_db", lab, m["gm"])
            add("ugf_mhz", lab, m["ugf"] / 1e6)
        for (vin, load), v in sorted(c.psrr_1k.items()):
            add("psrr_1k_db", f"{c.label} {vin:g}V {load:g}mA", v)
        for (vin, edge) in sorted(c.step):
            s = c.step_figures(vin, edge)
            lab = f"{c.label} {vin:g}V"
            if edge == T_EDGE:
                add("dip_mv", lab, s["dip_mv"])
                add("overshoot_mv", f"{lab} 5->0mA", s["overshoot_mv"])
                add("vout_step_v", f"{lab} min", s["vmin"])
                add("vout_step_v", f"{lab} max", s["vmax"])
                add("settle_us", f"{lab} 0->5mA", s["settle_up_us"])
                add("settle_us", f"{lab} 5->0mA", s["settle_down_us"])
                add("ring_mv", f"{lab} 0->5mA", s["ring_mv"])
                add("undershoot_mv", f"{lab} 5->0mA", s["undershoot_mv"])
            else:
                add("dip_fast_mv", f"{lab} {edge * 1e9:g}ns", s["dip_mv"])
                add("overshoot_fast_mv", f"{lab} {edge * 1e9:g}ns", s["overshoot_mv"])
        for (v, load) in sorted(c.start):
            s = c.start_figures(v, load)
            lab = f"{c.label} {v:g}V {load:g}mA"
            add("start_settle_us", lab, s["settle_us"] - START_TRISE * 1e6)
            add("start_pass_peak_v", lab, max(s["vgs_peak"], s["vds_peak"]))
            add("start_vout_peak_v", lab, s["vout_peak"])
    return f


def mc_figures(data: np.ndarray) -> dict:
    v = data[:, 1]
    lab = f"mc_mm 27C 3.3V 0mA n={len(v)}"
    ratio = data[:, 1] / data[:, 3]
    return {"mc_ratio_sigma_pct": [(lab, float(np.std(ratio, ddof=1) / np.mean(ratio) * 100))],
            "mc_vout_sigma_pct": [(lab, float(np.std(v, ddof=1) / np.mean(v) * 100))],
            "mc_vout_mean_v": [(lab, float(np.mean(v)))]}


def figures(dut: str = "sch", full: bool = False, mc: int = 40, plots: bool = False):
    """Entry point of flow.py: (figs, extra) for spec/ldo.csv and the report."""
    tag = f"ldo_{str(dut).replace(':', '_')}"
    edges = (T_EDGE, T_EDGE_FAST) if plots else (T_EDGE,)
    conds = characterise(FULL_CONDITIONS if full else CI_CONDITIONS, dut=dut, tag=tag, edges=edges)
    figs = condition_figures(conds)
    figs["cout_pf"] = [("netlist", cout_pf(ldo_path(dut)))]
    extra: dict = {"conditions": [c.label for c in conds]}
    if mc:
        tt = next(c for c in conds if (c.corner, c.temp) == ("tt", 27))
        data = monte_carlo(range(1, 1 + mc), tt.nodes[(VIN_NOM, 0.0)], dut=dut, tag=tag + "_mc")
        figs.update(mc_figures(data))
        extra["mc"] = data.tolist()
    if plots:
        conv = converge([c for c in conds if (c.corner, c.temp) in CI_CONDITIONS], dut=dut, tag=tag + "_conv")
        extra["converge"] = conv
        from .ldo_hand import ldo_hand
        hand = ldo_hand()
        probe = probe_check()
        extra["probe_check"] = probe
        write_plots(conds, dut)
        write_report(conds, figs, hand, probe, extra, dut)
    return figs, extra


# ------------------------------------------------------------------ plots and report
def write_plots(conds: list[Condition], dut="sch"):
    from .plots import _save, plt

    sfx = "" if dut == "sch" else f"_{str(dut).replace(':', '_')}"
    # loop gain at both breaks, 3.3 V, 0 and 5 mA
    fig, axes = plt.subplots(2, 2, figsize=(11, 6.5), sharex=True)
    for j, load in enumerate(LOADS_MA):
        for c in conds:
            for brk, ls in (("fb", "-"), ("drain", "--")):
                key = (VIN_NOM, load, brk)
                if key not in c.lg:
                    continue
                f, db, ph = c.lg[key]
                m = c.lgm[key]
                l, = axes[0, j].semilogx(f, db, ls, lw=1, label=f"{c.label} {brk}: PM {m['pm']:.0f} deg @ {m['ugf'] / 1e6:.2g} MHz")
                axes[1, j].semilogx(f, ph, ls, lw=1, color=l.get_color())
        axes[0, j].axhline(0, color="k", lw=0.6)
        axes[1, j].axhline(-180, color="k", lw=0.6)
        axes[1, j].axhline(-180 + 45, color="r", ls=":", lw=0.8, label="PM 45 deg (spec)")
        axes[0, j].set(title=f"loop gain, {load:g} mA, VIN {VIN_NOM:g} V (solid: EA-input break, dashed: pass drain)",
                       ylabel="|T| (dB)", ylim=(-60, 120))
        axes[1, j].set(xlabel="frequency (Hz)", ylabel="phase of T (deg)", ylim=(-300, 10))
        axes[0, j].legend(fontsize=6)
        axes[1, j].legend(fontsize=6)
        for a in axes[:, j]:
            a.grid(True, which="both", alpha=0.3)
    _save(fig, f"ldo_loopgain{sfx}.png")
    # load steps, 100-ns edges, every supply
    for edge, name in ((T_EDGE, "ldo_loadstep"), (T_EDGE_FAST, "ldo_loadstep_10ns")):
        keys = [(c, v) for c in conds for v in VINS if (v, edge) in c.step]
        if not keys:
            continue
        fig, axes = plt.subplots(1, 2, figsize=(11, 4), sharey=True)
        for c, v in keys:
            t, vo = c.step[(v, edge)]
            for a, t0, what in ((axes[0], STEP_UP, "0 -> 5 mA"), (axes[1], STEP_DOWN, "5 -> 0 mA")):
                sel = (t >= t0 - 0.1e-6) & (t <= t0 + 1.5e-6)
                a.plot((t[sel] - t0) * 1e9, vo[sel], lw=0.9, label=f"{c.label} {v:g} V")
                a.set(title=f"load step {what}, {edge * 1e9:g}-ns edge", xlabel="time from the edge (ns)")
        axes[0].set_ylabel("VOUT (V)")
        for a in axes:
            a.axhline(1.65, color="r", ls="--", lw=0.8)
            a.axhline(1.95, color="r", ls="--", lw=0.8)
            a.grid(True, alpha=0.3)
        axes[1].legend(fontsize=6, ncol=2)
        _save(fig, f"{name}{sfx}.png")
    # dropout
    fig, ax = plt.subplots(figsize=(6, 4))
    for c in conds:
        if 5.0 not in c.dc:
            continue
        vin, vout, _, _ = c._ramp(5.0, False)
        sel = vin <= 2.6
        l, = ax.plot(vin[sel], vout[sel], lw=1, label=f"{c.label}: {c.dropout_mv():.0f} mV")
        ax.axhline(0.99 * c.vout_at(3.3, 5.0, up=False), color=l.get_color(), ls=":", lw=0.6)
    ax.axvline(1.8 + 0.3, color="r", ls="--", lw=0.8, label="1.8 V + 300 mV")
    ax.set(xlabel="VIN (V)", ylabel="VOUT (V)", title="Dropout at 5 mA (falling supply, 1 V/ms)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    _save(fig, f"ldo_dropout{sfx}.png")
    # PSRR
    fig, ax = plt.subplots(figsize=(6.5, 4))
    for c in conds:
        for (vin, load), (f, db) in sorted(c.psrr.items()):
            if load == 0.0:
                ax.semilogx(f, -db, lw=1, label=f"{c.label} {vin:g} V 0 mA")
    ax.axvline(1e3, color="k", ls=":", lw=0.8)
    ax.set(xlabel="frequency (Hz)", ylabel="PSRR (dB)", title="PSRR (bandgap and LDO on one supply), 0 mA")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    _save(fig, f"ldo_psrr{sfx}.png")
    # start-up
    fig, ax = plt.subplots(figsize=(6.5, 4))
    for c in conds:
        for (v, load), (t, vo, _, _) in sorted(c.start.items()):
            ax.plot(t * 1e6, vo, lw=0.9, label=f"{c.label} {v:g} V {load:g} mA")
    ax.axhline(1.95, color="r", ls="--", lw=0.8)
    ax.set(xlabel="time (us)", ylabel="VOUT (V)", title="Start-up, supply ramp 0 -> VIN in 10 us (with the bandgap)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    _save(fig, f"ldo_startup{sfx}.png")


def _f(v, nd=3):
    if v is None or (isinstance(v, float) and not math.isfinite(v)):
        return str(v)
    return f"{v:.{nd}g}"


def divider_text(hand: dict, figs: dict) -> list[str]:
    """The divider and the bias current against the bandgap's nominal VREF (hand beside simulation)."""
    from .ldo_hand import DIV_MAX_UNITS, DIV_TOL, V_OUT as V_OUT_NOM

    d, sz = hand["divider"], hand["sizes"]
    tt = next((c for k, c in hand["corners"].items() if k.startswith("tt")), None)
    n = d["n1"] + d["n2"]
    gain = {lab: v for lab, v in figs.get("gain_vv", [])}
    vref = {lab: v for lab, v in figs.get("vref_v", [])}
    vout = {lab: v for lab, v in figs.get("vout_v", [])}
    L = ["### Divider: VOUT = VREF (1 + R1/R2)\n",
         f"The bandgap's nominal VREF is {d['vref']:.4f} V (the centre of spec/bandgap.csv vref_nom_v, tt 27 C 3.3 V). "
         f"VOUT = {V_OUT_NOM:g} V needs R1/R2 = {V_OUT_NOM:g} / VREF - 1 = {d['ratio_need']:.4f}. The divider "
         f"(blocks/ldo/ldo_div.sch) is {d['n1']} upper and {d['n2']} lower identical units of "
         f"{sz['r_model'].replace('sky130_fd_pr__', '')} L = {sz['L_r']:g} um: R1/R2 = {d['ratio_have']:.4f}, ideal VOUT "
         f"{d['vout_have']:.4f} V ({d['err_have'] * 100:+.3f} %). Ratios of like units hold over process and "
         "temperature; the amplifier's offset and finite loop gain add to the ideal figure (simulated below).\n"]
    if d["within"] and tt:
        L.append(f"Strings of identical units within {DIV_TOL * 100:g} % of {V_OUT_NOM:g} V (at most "
                 f"{DIV_MAX_UNITS} units), with the divider current at {V_OUT_NOM:g} V scaled from the "
                 f"{n}-unit string's {tt['i_div'] * 1e6:.2f} uA (tt, kit deck):\n")
        L.append("| upper / lower units | R1/R2 | ideal VOUT | divider current |\n|---|---|---|---|")
        for c in d["within"]:
            mark = " (the schematic)" if (c["n1"], c["n2"]) == (d["n1"], d["n2"]) else ""
            L.append(f"| {c['n1']} / {c['n2']}{mark} | {c['n1'] / c['n2']:.4f} | {c['vout']:.4f} V | "
                     f"{tt['i_div'] * n / c['total'] * 1e6:.1f} uA |")
        L.append("")
        L.append("The fewest units give the most current (the divider is part of the quiescent current, iq_ua) "
                 "and the most units the most area and the least current through the pass device at no load.\n")
    rows = []
    for key in hand["corners"]:
        for v in VINS:
            lab = f"{key} {v:g}V 0mA"
            if lab in gain:
                rows.append(f"| {lab} | {vref[lab]:.4f} | {vout.get(f'{key} 0mA {v:g}V', float('nan')):.4f} | "
                            f"{gain[lab]:.4f} | {(gain[lab] / (1 + d['ratio_have']) - 1) * 100:+.3f} % |")
    if rows:
        L.append("Simulated (the bandgap feeding the LDO, power-up bench, 0 mA):\n")
        L.append("| condition | VREF (V) | VOUT (V) | VOUT / VREF | against 1 + n1/n2 |\n|---|---|---|---|---|")
        L += rows + [""]
    L.append("### Bias current from VREF\n")
    rb = hand["corners"]
    L.append(f"MB0 (W {sz['W_mb0']:g} / L {sz['L_mb0']:g}) follows VREF over RB "
             f"({sz['rb_model'].replace('sky130_fd_pr__', '')} L = {sz['L_rb']:g} um): I = (VREF - VGS) / RB is the "
             "unit current that MB1 mirrors into the amplifier (tail, folded branches), the hold-off and the cascode "
             "biases, so the quiescent current scales with it. Kit deck at the nominal VREF:\n")
    L.append("| corner | I unit | VGS | V(RB) | (dI/I) / (dVREF/VREF) sim | hand, VGS fixed: VREF / V(RB) |\n"
             "|---|---|---|---|---|---|")
    for key, c in rb.items():
        L.append(f"| {key} | {c['i_bias'] * 1e6:.3f} uA | {c['vgs_bias']:.3f} V | {c['v_rb'] * 1e3:.0f} mV | "
                 f"{c['bias_sens']:.2f} | {c['bias_sens_fixed_vgs']:.2f} |")
    L.append("")
    frac = [c["v_rb"] / d["vref"] * 100 for c in rb.values()]
    sens = [c["bias_sens"] for c in rb.values()]
    L.append(f"Only {min(frac):.0f}-{max(frac):.0f} % of VREF stands across RB, so a relative change of VREF reaches "
             f"the bias current {min(sens):.1f}-{max(sens):.1f} times enlarged: RB is sized for the bandgap's nominal "
             "VREF, and a new nominal needs RB scaled by (VREF_new - VGS) / (VREF_old - VGS) to keep the quiescent "
             "current (iq_ua).\n")
    return L


def write_report(conds, figs, hand, probe, extra, dut="sch"):
    """docs/ldo-results.md from measured numbers only (nothing typed)."""
    from . import spec
    from .dose import THESIS_PATH
    from .ngspice import ROOT
    from .report import write_keeping

    if dut != "sch":
        return None
    verdicts = spec.check(spec.load("ldo"), figs)
    sz = hand["sizes"]
    L = ["# LDO (issue 15, v2): results\n",
         "Written by `impar.ldo.write_report` from the last characterisation (`make char`); every number below is "
         "measured by a bench or by the kit-data decks of `impar.ldo_hand`.\n",
         "## Block\n",
         f"Capless 1.8-V LDO for a 2.5-5.5 V rail, fed by the bandgap's VREF (after the thesis's VREF_9 regulator, "
         f"`{THESIS_PATH}` lines 1709-1724). Hierarchical schematic `blocks/ldo/ldo.sch` with sub-blocks "
         "ldo_bias, ldo_holdoff, ldo_ea, ldo_pass, ldo_div; symbol `blocks/ldo/ldo.sym` (VIN VREF VOUT VSS).\n",
         f"- pass device pfet_g5v0d10v5 W = {sz['W_pass']:g} um, L = {sz['L_pass']:g} um; output capacitor "
         f"{sz['Cout'] * 1e12:.1f} pF of cap_mim_m3_1, damped by RSN (res_generic_po) and CSN ({sz['Csn'] * 1e12:.0f} pF of "
         "cap_mim_m3_2 stacked over it);",
         f"- error amplifier: NMOS pair W = {sz['W_in']:g} / L = {sz['L_in']:g} um on a {sz['tail_units']:g}-unit tail, "
         f"symmetric folded cascode ({sz['src_units'] - sz['tail_units'] / 2:g} units in each output branch), output on the pass gate X;",
         f"- compensation by current buffers: CCN ({sz['Ccn'] * 1e12:.1f} pF) from VOUT into the NMOS cascode's source "
         f"(the dip path: a fall of VOUT pulls X down through the cascode), CCP ({sz['Ccp'] * 1e12:.1f} pF) into the PMOS "
         f"cascode's source (the release path), and a Miller capacitor CM ({sz['Cm'] * 1e12:.2f} pF) from X to VOUT;",
         "- start-up: until the bias current exists the hold-off keeps the pass gate at VIN and the soft-start node at 0; "
         "after the release the reference ramps with RS x CS and VOUT follows;",
         f"- divider {sz['n_r1']}+{sz['n_r2']} units of {sz['r_model'].replace('sky130_fd_pr__', '')} "
         f"L = {sz['L_r']:g} um (beta = {hand['beta']:.4f}), with end dummies.\n"]
    L.append("Schematics:\n")
    for s in ("ldo", "ldo_bias", "ldo_holdoff", "ldo_ea", "ldo_pass", "ldo_div"):
        L.append(f"![{s}](img/{s}_sch.png)\n")
    L.append("## Spec table (spec/ldo.csv)\n")
    L.append(spec.markdown(verdicts) + "\n")
    L.append("## How the benches measure\n")
    L.append(f"- Supplies: every bench runs at VIN {', '.join(f'{v:g}' for v in VINS)} V and at each corner "
             "(tt 27 C, ss 125 C, ff -40 C in CI). The bandgap feeds the LDO in every bench.")
    L.append(f"- Load steps (tests/cases/ldo_step.spice): from the DC operating point; the load's PWL carries a "
             f"breakpoint every {STEP_GRID * 1e9:g} ns through each {T_EDGE * 1e9:g}-ns edge and for "
             f"{STEP_FINE * 1e9:g} ns after it, the maximum step elsewhere is {STEP_TMAX * 1e9:g} ns, trtol 1. "
             "Start-up: maximum step {0:g} ns.".format(START_TMAX * 1e9))
    L.append("- Temperature: every bench sets it after each `reset` and carries a thermometer (a kit PNP at 1 uA); "
             "the table below is its VBE per bench.")
    L.append("- Loop gain: Tian double injection at two breaks: the error amplifier's feedback gate (fb: the "
             "regulation loop with the local current-buffer loops closed) and the pass device's drain (drain: every "
             "loop opened). The limit holds on the worse.\n")
    conv = extra.get("converge") or []
    L.append("## Time step converged\n")
    if conv:
        L.append("Each figure at the bench's step and at half of it (impar.ldo.converge):\n")
        L.append("| condition | figure | step | half step | moved | allowed |\n|---|---|---|---|---|---|")
        for r in conv:
            L.append(f"| {r['condition']} | {r['figure']} | {_f(r['value'], 5)} | {_f(r['half'], 5)} | "
                     f"{_f(r['moved'], 2)} | {_f(r['allowed'], 2)} |")
        L.append("")
    else:
        L.append("_no convergence run in this characterisation_\n")
    L.append("## Temperature read back\n")
    L.append("| condition | " + " | ".join(sorted(conds[0].thermo)) + " |")
    L.append("|---|" + "---|" * len(conds[0].thermo))
    for c in conds:
        L.append(f"| {c.label} | " + " | ".join(f"{c.thermo.get(k, float('nan')):.4f}" for k in sorted(conds[0].thermo)) + " |")
    L.append("")
    L.append("## Reported figures (no limit)\n")
    rep = ["line_mv_per_v", "gm_db", "ugf_mhz", "ring_mv", "undershoot_mv", "dip_fast_mv", "overshoot_fast_mv",
           "iq_3v3_ua", "iq_bandgap_ua", "vref_v", "gain_vv", "start_pass_peak_v", "mc_vout_mean_v",
           "mc_vout_sigma_pct", "ramp_agree_mv"]
    L.append("| figure | condition: value |\n|---|---|")
    for k in rep:
        if k in figs:
            L.append(f"| {k} | " + "<br>".join(f"{lab}: {_f(v)}" for lab, v in figs[k]) + " |")
    L.append("")
    L.append("## Hand analysis beside simulation\n")
    L.append("Kit data from `impar.ldo_hand` (pass device in dropout and at 3.3/5.5 V, input device, output-branch "
             "cascode, divider). Outer loop (fb break): the current buffers make the pass gate the dominant pole, "
             "UGF = beta gm1 / (2 pi (CCN + CCP + CM)). Local loop (drain break): T = (CC/Cx) gm_p / (s Cout) up to "
             "the current buffer's pole gm_casc / CC, a double integrator above it: its crossover at 5 mA lies above "
             "that pole, which is why the drain break has the lower margin and why CM and the RSN-CSN damping are there.\n")
    sim_ugf = {lab: v for lab, v in figs.get("ugf_mhz", [])}
    sim_pm = {lab: v for lab, v in figs.get("pm_deg", [])}
    sim_dip = {lab: v for lab, v in figs.get("dip_mv", [])}
    sim_psrr = {lab: v for lab, v in figs.get("psrr_1k_db", [])}
    L.append("| corner | W for 5 mA in dropout (have) | dX 0->5 mA | gm_p 0 / 5 mA | gm1 | gm cascode | UGF fb hand / sim | "
             "PM fb / drain sim, 0 mA | CC pole hand | local UGF 5 mA hand | PSRR LDO alone hand / combined sim (5.5 V, 0 mA) | "
             "dip: charge-sharing hand / sim (3.3 V) |")
    L.append("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for key, c in hand["corners"].items():
        L.append(f"| {key} | {c['w_needed_um']:.0f} um ({sz['W_pass']:g}) | {c['dX_3.3'] * 1e3:.0f} mV | "
                 f"{c['gm_p0_3.3'] * 1e3:.2f} / {c['gm_p5_3.3'] * 1e3:.1f} mS | {c['gm1'] * 1e6:.0f} uS | "
                 f"{c['gm_casc'] * 1e6:.0f} uS | {c['ugf_fb'] / 1e6:.2f} / {_f(sim_ugf.get(f'{key} 3.3V 0mA fb'))} MHz | "
                 f"{_f(sim_pm.get(f'{key} 3.3V 0mA fb'))} / {_f(sim_pm.get(f'{key} 3.3V 0mA drain'))} deg | "
                 f"{c['ccn_pole_hz'] / 1e6:.2f} MHz | {c['local_ugf_5mA'] / 1e6:.0f} MHz | "
                 f"{c['psrr_ldo_1k_db']:.0f} / {_f(sim_psrr.get(f'{key} 5.5V 0mA'))} dB | "
                 f"{c['dip_charge_mv']:.0f} / {_f(sim_dip.get(f'{key} 3.3V'))} mV |")
    L.append("")
    L += divider_text(hand, figs)
    ic_tt = next((c["i_casc"] for k, c in hand["corners"].items() if k.startswith("tt")), float("nan"))
    L.append("Large-signal account of the load step (0 -> 5 mA in 100 ns, slope "
             f"{hand['slope']:.3g} A/s): with nothing responding VOUT falls S t^2 / (2 Cout), 100 mV after "
             f"{hand['t_free_100'] * 1e9:.1f} ns and 150 mV after {hand['t_free_150'] * 1e9:.1f} ns. What limits the dip is "
             "how fast the pass gate X falls by dX (table): a fall of VOUT drives CCN's displacement current through "
             "the NMOS cascode out of X (the cascode's VGS rises, so the path is class AB: far more than its "
             f"{ic_tt * 1e6:.0f}-uA bias (tt, hand) flows), i.e. charge sharing CCN dV = Cx dX; the hand column is "
             "dX Cx / CCN with Cx = CM + 1 pF. "
             "What stops the ring: the release path (CCP through the PMOS cascode) pulls X back up as soon as VOUT rises "
             "above its value, CM ties X to VOUT, and RSN-CSN damps the resonance of Cout with the inductive output "
             "impedance of the local loop (L = Cx / (gm_p gm_casc)). The 10-ns edge (a fast digital load) is a "
             "datasheet line: dip_fast_mv and overshoot_fast_mv above.\n")
    L.append("## Loop-gain probe self-check\n")
    L.append(f"Tian double injection (tests/cases/ldo_probe.ctl) on the ideal two-pole loop of "
             f"tests/cases/ldo_probe_check.spice: probe PM {probe['pm_probe']:.3f} deg at {probe['ugf_probe'] / 1e3:.1f} kHz, "
             f"DC {probe['dc_db_probe']:.2f} dB; closed form PM {probe['pm_hand']:.3f} deg at "
             f"{probe['ugf_hand'] / 1e3:.1f} kHz, DC {probe['dc_db_hand']:.2f} dB.\n")
    mc = extra.get("mc")
    L.append("## Monte Carlo\n")
    if mc:
        a = np.array(mc)
        v, ratio = a[:, 1], a[:, 1] / a[:, 3]
        L.append(f"{len(v)} fixed seeds (mc_mm: process and mismatch, bandgap included), 27 C, VIN 3.3 V, 0 mA: "
                 f"VOUT mean {v.mean():.4f} V, sigma {v.std(ddof=1) * 1e3:.2f} mV ({v.std(ddof=1) / v.mean() * 100:.3f} %); "
                 f"the LDO's own gain VOUT/VREF varies by {ratio.std(ddof=1) / ratio.mean() * 100:.3f} % (1 sigma).\n")
    else:
        L.append("_no Monte Carlo in this run_\n")
    L.append("## Plots\n")
    for name, what in (("ldo_loopgain.png", "loop gain at both breaks, 0 and 5 mA"),
                       ("ldo_loadstep.png", "load steps, 100-ns edges, every corner and supply"),
                       ("ldo_loadstep_10ns.png", "load steps, 10-ns edges"), ("ldo_dropout.png", "dropout"),
                       ("ldo_psrr.png", "PSRR"), ("ldo_startup.png", "start-up")):
        L.append(f"![{what}](img/{name})\n")
    path = ROOT / "docs" / "ldo-results.md"
    return write_keeping(path, "\n".join(L) + "\n")
