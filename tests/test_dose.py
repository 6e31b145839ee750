"""Dose-sensitivity bench (issue 6), CI short form: the netlist transform, the
zero-model identity, a start-up device that must not matter, and short sweeps at
tt 27 / ss 125 / ff -40 (schematic) plus tt 27 of the extracted netlist when present.
The full sweeps and the report are `make dose`."""
import hashlib
import math
import time

import pytest

from impar import dose
from impar.netlist import instances, xschem_netlist


def _inst(text):
    # netlist.instances() also returns empty lines ('' is in any string): drop them
    return [l for l in instances(text) if l.strip()]


def _mos_lines(text):
    return [l for l in _inst(text) if len(l.split()) > 5 and dose._MOS.match(l.split()[5])]


def _pnp_lines(text):
    return [l for l in _inst(text) if len(l.split()) > 4 and dose._PNP.match(l.split()[4])]


def _sources():
    from impar.flow import ensure_extracted

    ensure_extracted()          # post-layout too, on a clean clone (the layout tests run later)
    if not dose.EXT.is_file():
        pytest.fail(f"{dose.EXT.relative_to(dose.ROOT)} missing after extraction: the dose bench needs the "
                    "extracted bandgap (make extract)", pytrace=False)
    if not dose.LDO_SCH.is_file():
        pytest.fail(f"{dose.LDO_SCH.relative_to(dose.ROOT)} missing: the dose bench needs the LDO schematic",
                    pytrace=False)
    return {"sch": xschem_netlist("bandgap"), "ext": dose.EXT, "ldo": xschem_netlist("ldo")}


@pytest.mark.parametrize("variant", ["sch", "ext", "ldo"])
def test_transform_inserts_one_source_per_gate(variant):
    src = _sources()[variant]
    text = src.read_text()
    digest = hashlib.sha256(text.encode()).hexdigest()
    new, devs = dose.transform(text, per_device=variant != "ext")
    mos = _mos_lines(text)
    assert len(mos) == len(dose.mos(devs)) > 0
    lines = new.splitlines()
    vtid = [l for l in lines if l.startswith("VTID_")]
    assert len(vtid) == len(mos), "exactly one gate source per MOS instance"
    # each MOS instance's gate is now its own internal node, driven by exactly its source
    for l in mos:
        name, _, gate = l.split()[:3]
        moved = next(x for x in _mos_lines(new) if x.split()[0] == name)
        assert moved.split()[2] == f"tidg_{name}"
        own = [v for v in vtid if v.split()[1] == f"tidg_{name}"]
        assert len(own) == 1 and own[0].split()[2] == gate
    assert sum(l.startswith("BTIDL_") for l in lines) == len(mos)
    assert sum(l.startswith("BTIDQ_") for l in lines) == len(_pnp_lines(text))
    # everything that is not a MOS is passed through unchanged, in order
    keep = [l for l in _inst(text) if l not in mos]
    assert [l for l in _inst(new) if l.split()[0] in {k.split()[0] for k in keep}
            and not l.startswith(("VTID_", "BTID", "RTIDC_"))] == keep
    assert hashlib.sha256(src.read_text().encode()).hexdigest() == digest, "source netlist must stay untouched"


@pytest.fixture(scope="module")
def short():
    _sources()
    t0 = time.time()
    only = {"ext": [("tt", 27)]}
    sets = dose.characterise(full=False, variants=("sch", "ext"), only=only, progress=False, tag="dose_ci")
    plain = {v: dose.plain_vref("tt", 27, variant=v) for v in ("sch", "ext") if any(s.variant == v for s in sets)}
    print(f"dose short form: {sum(len(s.rows) for s in sets)} points + {len(plain)} plain decks "
          f"in {time.time() - t0:.0f} s")
    return sets, plain


def _set(sets, variant, corner="tt", temp=27):
    return next(s for s in sets if (s.variant, s.corner, s.temp) == (variant, corner, temp))


@pytest.mark.parametrize("variant", ["sch", "ext"])
def test_zero_model_reproduces_nominal_vref(short, variant):
    sets, plain = short
    assert variant in plain, f"the short dose sweeps ran no {variant} set"
    v0 = _set(sets, variant).nominal()
    print(f"{variant}: transformed (all 0) {v0:.9f} V, untransformed {plain[variant]:.9f} V")
    assert abs(v0 - plain[variant]) < 1e-6


def test_startup_device_shift_leaves_vref(short):
    s = _set(short[0], "sch")
    for x, dv, ok in s.group("dev:XMS2A"):
        assert ok
        # v2 read 0.2 uV; v3 reads 19 uV at -100 mV (its start-up chain's node s, and with it the
        # off injector MS1 into o1, moves a little more): held at 50 uV, 40 ppm of VREF
        assert abs(dv) < 50e-6, f"XMS2A shifted {x * 1e3:+.0f} mV moved VREF by {dv * 1e6:.1f} uV"


def test_model_is_live(short):
    """Guards against a transform that does nothing: a signal-path device and the
    leakage sources must move VREF."""
    s = _set(short[0], "sch")
    assert max(abs(dv) for _, dv, _ in s.group("dev:XMN1A")) > 1e-3
    leak = dict((x, dv) for x, dv, _ in s.group("leak_n"))
    assert abs(leak[1e-8]) > 10 * abs(leak[1e-10]) > 0


def test_short_sweeps_complete_and_settled(short):
    sets, _ = short
    assert {(s.corner, s.temp) for s in sets if s.variant == "sch"} == set(dose.CONDITIONS)
    for s in sets:
        assert 1.0 < s.nominal() < 1.4, s.label
        for g, x, _, vals, early in s.rows:
            for k, v in vals.items():
                assert math.isfinite(v), (s.label, g, x)
                if g.startswith("leak") and x >= dose.LEAK_FAIL:
                    continue    # past the stated failure level: reported as lost regulation
                assert abs(v - early[k]) <= dose.SETTLE_V, f"{s.label} {g} {x}: not settled"
        print(s.label, f"n: {-dose.slope_per_100mv(s, 'n'):+.4f} mV per -100 mV,",
              f"p: {dose.slope_per_100mv(s, 'p'):+.4f} mV per +100 mV")


def test_pairs_name_whole_mirror_legs():
    """The report's matched-pair table shifts whole groups: every name in dose.PAIRS is a MOS of
    the schematic, and the mirror groups hold every device of the legs on the gate pg (since the
    sigma study two in series per leg), so no half of a stack is left out."""
    from impar import flat

    insts = flat.flatten(xschem_netlist("bandgap").read_text(), "bandgap")
    mos = {i.name.rsplit(".", 1)[-1].upper(): i for i in insts if dose._MOS.match(i.model)}
    named = {n for a, b in dose.PAIRS for n in (*a, *b)}
    assert named <= set(mos), sorted(named - set(mos))
    legs = {n for n, i in mos.items() if i.nodes[1] == "pg" and n not in ("XM0", "XM4")}
    assert legs == {n for n in named if n.startswith("XM") and n[2:3].isdigit()}, legs
    d = {n: 1.0 for n in named}
    assert dose.pair_difference(d, ("XM1", "XM1S"), ("XM2",)) == pytest.approx(5e-3)
