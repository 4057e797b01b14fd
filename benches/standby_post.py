#!/usr/bin/env python3
"""Standby current and read-back of the standby bench."""

import os
import sys
from pathlib import Path

from krecalram import sequences
from krecalram.measure import average, slice_averages
from krecalram.readback import check_reads, q_names
from krecalram.spice import read_wrdata
from krecalram.stimulus import PERIOD, edge_time
from tools.gen_krecalram import SPLIT

SETTLE = sequences.STANDBY_SETTLE
WINDOW = sequences.STANDBY_WINDOW
# the current at the window's end: the mean over its last tenth
END = WINDOW / 10
# the tail in the log: 20 ns slices for the first 200 ns, then slices that double
FIRST_SLICES = 10
FIRST_SLICE = 20e-9


def slice_bounds(stop):
    """Slice bounds from the gap's first edge to `stop`, both relative to that edge."""
    bounds = [k * FIRST_SLICE for k in range(FIRST_SLICES + 1)]
    while bounds[-1] < stop:
        bounds.append(min(2 * bounds[-1], stop))
    return [b for b in bounds if b <= stop]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    supplies = {block: f"i(v{net.lower()})" for block, net in SPLIT.items()}
    waves = read_wrdata(folder / "waves.txt", ["clk"] + q_names() + list(supplies.values()))
    accesses, starts = sequences.standby(code=4)
    if SETTLE + WINDOW > (sequences.STANDBY_GAP + 1) * PERIOD:
        raise SystemExit("the standby window ends after the bias returns; lengthen the gap")

    # mean current of each block in each standby gap, and at the window's end
    time = waves["time"]
    # the macro's current and the slices of its tail, the same for every gap
    macro = -sum(waves[name] for name in supplies.values())
    bounds = slice_bounds(SETTLE + WINDOW)
    for gap, index in enumerate(starts):
        edge = edge_time(index)
        begin = edge + SETTLE
        stop = begin + WINDOW
        total = 0.0
        total_end = 0.0
        for block, name in supplies.items():
            current = -average(time, waves[name], begin, stop)
            current_end = -average(time, waves[name], stop - END, stop)
            total += current
            total_end += current_end
            print(f"gap {gap} {block} {current * 1e6:.4f} uA, at the end {current_end * 1e6:.4f} uA", file=sys.stderr)
            print(f"leak_{block}_ua = {current * 1e6:.5f}")
        print(f"leakage_ua = {total * 1e6:.5f}")
        print(f"leakage_end_ua = {total_end * 1e6:.5f}")

        # the tail: the macro's current in slices from the gap's first edge
        means = slice_averages(time, macro, [edge + b for b in bounds])
        slices = ", ".join(f"{a * 1e9:.0f}-{b * 1e9:.0f} ns {m * 1e9:.1f}"
                           for a, b, m in zip(bounds, bounds[1:], means))
        print(f"gap {gap} current in slices after the edge (nA): {slices}", file=sys.stderr)

    # pattern after wake-up
    result = check_reads(waves, accesses, vdd)
    print(f"read back {len(result['words'])} words", file=sys.stderr)
    print(f"bit_errors = {result['bit_errors']}")


if __name__ == "__main__":
    main()
