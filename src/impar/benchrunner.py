"""Runner micro-benchmark: Monte Carlo samples per second for the in-process
loop (one library load, setseed + reset per sample) against one ngspice process
per sample, measured in the same run on the same deck."""
from __future__ import annotations

import time

from .ngspice import fill, run
from .netlist import dut_file

DECK = "runner_bench.spice"


def samples_per_second(seeds: list[int], in_process: bool) -> float:
    dut = dut_file("bandgap")
    t0 = time.time()
    if in_process:
        r = run(fill(DECK, dut=dut, seed0=seeds[0], seed1=seeds[-1]), "bench_loop")
        n = len(r.all("vref"))
    else:
        n = 0
        for s in seeds:
            r = run(fill(DECK, dut=dut, seed0=s, seed1=s), f"bench_single_{s}")
            n += len(r.all("vref"))
    return n / (time.time() - t0)


def main(samples: int = 16) -> bool:
    seeds = list(range(1, samples + 1))
    loop = samples_per_second(seeds, True)
    single = samples_per_second(seeds, False)
    print(f"in-process loop : {loop:6.2f} samples/s ({samples} samples, one library load)")
    print(f"process/sample  : {single:6.2f} samples/s ({samples} processes)")
    print(f"ratio           : {loop / single:6.1f} x")
    return loop > single
