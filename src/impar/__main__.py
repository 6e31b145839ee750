"""Command line: python -m impar <command>.

  char     characterise blocks and check them against spec/ (main job of `make`);
           with --netlist FILE, a netlist nobody here wrote (impar.foreign):
           char --block bandgap|vthref --netlist FILE [--subckt NAME]
                [--pins VDD=...,VSS=...,VREF=...,EN=vdd] [--nominal 1.2]
           char --block ldo --netlist FILE [--pins VIN=...,VSS=...,VREF=...,VOUT=...] [--fb NET]
  check    re-print the spec tables from the last results
  hand     hand analysis (kit data measured by the runner) and port-note figures
  mc       Monte Carlo sigma of the bandgap (fixed seeds)
  yield    low-voltage yield against supply (make yield)
  bench-runner   in-process MC loop against one process per sample, where a sample's time
                 goes, the op-based sigma deck proven equal (writes docs/bench-runner.md)
  handover LEF, Verilog-A model, top-level bench, datasheets (make handover)
  datasheet      re-write the datasheets from the last results
  trim     the trim procedure (issue 14) on fixed-seed Monte Carlo samples: measure at
           27 C, 3.3 V, pick the code, report the trimmed VREF and the post-trim spread
  trim-ends  every bandgap row at the trim's range ends (codes -4 and +3), pre-layout and
           with --post also on the extracted layout (part of char; make trim-char)
"""
from __future__ import annotations

import argparse
import sys
import time

from .netlist import NetlistError
from .ngspice import NgspiceError
from .spec import SpecError


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="impar")
    sub = p.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("char", help="characterise and check")
    c.add_argument("--block", default="all", choices=["all", "bandgap", "ldo", "vthref"])
    c.add_argument("--full", action="store_true", help="all corners (sf fs hl lh, 3 temperatures)")
    c.add_argument("--dut", default="sch", help="sch, rtc, ext or fault:<name>")
    c.add_argument("--mc", type=int, default=40, help="Monte Carlo samples (0 skips)")
    c.add_argument("--plots", action="store_true", help="write plots and the results report")
    c.add_argument("--post", action="store_true", help="also the extracted layout (post-layout), side by side")
    c.add_argument("--netlist", help="characterise this netlist instead of the project's block")
    c.add_argument("--subckt", help="the cell in --netlist (default: its one top-level subckt)")
    c.add_argument("--pins", help="OURPIN=theirpin or theirpin=OURPIN items, e.g. VDD=avdd,VSS=gnd,VREF=vbg,EN=vdd")
    c.add_argument("--fb", help="--block ldo: the cell's feedback net (the divider tap on the error amplifier's input), "
                   "for the loop-gain probe")
    c.add_argument("--nominal", type=float, help="nominal VREF (default: the netlist's own settled VREF, tt 27 C 3.3 V)")
    k = sub.add_parser("check", help="print the spec tables of saved results")
    k.add_argument("--block", default="all", choices=["all", "bandgap", "ldo", "vthref"])
    k.add_argument("--dut", default="sch")
    sub.add_parser("hand", help="hand analysis")
    y = sub.add_parser("yield", help="yield against supply")
    y.add_argument("--samples", type=int, default=500)
    b = sub.add_parser("bench-runner", help="runner micro-benchmark")
    b.add_argument("--samples", type=int, default=16)
    sub.add_parser("handover", help="LEF, Verilog-A model, top-level bench, datasheets")
    sub.add_parser("datasheet", help="re-write docs/datasheet-<block>.md from the last results")
    tr = sub.add_parser("trim", help="trim procedure on Monte Carlo samples (issue 14)")
    tr.add_argument("--seeds", type=int, default=40, help="fixed MC seeds (200 as make full)")
    tr.add_argument("--dut", default="sch", help="sch, rtc, ext or fault:<name>")
    tr.add_argument("--no-plot", action="store_true", help="no histogram (docs/img/bandgap_trim_hist.png)")
    tr.add_argument("--all-corners", action="store_true", help="code sweep at every CI corner, not only tt 27 C")
    tr.add_argument("--tc", action="store_true", help="also the trimmed samples' box TC (-40/27/125 C)")
    te = sub.add_parser("trim-ends", help="every bandgap row at trim codes -4 and +3 (issue 14)")
    te.add_argument("--post", action="store_true", help="also on the extracted layout")
    args = p.parse_args(argv)
    t0 = time.time()
    try:
        if args.cmd == "char" and args.netlist:
            from .foreign import char

            if args.block == "all":
                raise NetlistError(f"{args.netlist}: give --block bandgap, vthref or ldo with --netlist")
            if args.dut != "sch" or args.post or args.plots:
                raise NetlistError(f"{args.netlist}: --dut, --post and --plots are for this project's blocks")
            ok = char(args.block, args.netlist, args.subckt, args.pins, args.nominal, mc=args.mc, full=args.full,
                      fb=args.fb)
        elif args.cmd == "char":
            from .flow import characterise

            ok = characterise(args.block, args.dut, full=args.full, mc=args.mc, plots=args.plots, post=args.post)
        elif args.cmd == "check":
            from .flow import check_saved

            ok = check_saved(args.block, args.dut)
        elif args.cmd == "hand":
            from .hand import main as hand_main

            ok = hand_main()
        elif args.cmd == "yield":
            from .flow import yield_sweep

            ok = yield_sweep(args.samples)
        elif args.cmd == "bench-runner":
            from .benchrunner import main as br

            ok = br(args.samples)
        elif args.cmd == "handover":
            from .handover import build_all

            ok = build_all()
        elif args.cmd == "trim":
            from .trim import main as trim_main

            ok = trim_main(args.seeds, args.dut, plot=not args.no_plot, all_corners=args.all_corners, tc=args.tc)
        elif args.cmd == "trim-ends":
            from . import bandgap
            from .flow import _trim_ends, ensure_extracted

            ok = True
            for stage in ("sch", "ext") if args.post else ("sch",):
                if stage == "ext":
                    ensure_extracted()
                ref = bandgap.characterise([("tt", 27)], dut=stage, tag=f"bg_ends_ref_{stage}", benches=("supply",))
                ok &= _trim_ends(stage, ref, False)
        elif args.cmd == "datasheet":
            from .datasheet import build

            for block in ("bandgap", "ldo", "vthref"):
                print(f"wrote {build(block)}")
            ok = True
        else:
            ok = False
    except (NgspiceError, NetlistError, SpecError, FileNotFoundError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"[{args.cmd}] {time.time() - t0:.0f} s", file=sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
