#!/usr/bin/env python3
"""Standby current and read-back of the standby bench."""

import os
import sys
from pathlib import Path

from krecalram import sequences
from krecalram.measure import average
from krecalram.readback import check_reads, q_names
from krecalram.spice import read_wrdata
from krecalram.stimulus import edge_time
from tools.gen_krecalram import SPLIT

SETTLE = 20e-9
WINDOW = 200e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    supplies = {block: f"i(v{net.lower()})" for block, net in SPLIT.items()}
    waves = read_wrdata(folder / "waves.txt", ["clk"] + q_names() + list(supplies.values()))
    accesses, starts = sequences.standby(code=4)

    # mean current of each block in each standby gap
    for gap, index in enumerate(starts):
        begin = edge_time(index) + SETTLE
        total = 0.0
        for block, name in supplies.items():
            current = -average(waves["time"], waves[name], begin, begin + WINDOW)
            total += current
            print(f"gap {gap} {block} {current * 1e6:.4f} uA", file=sys.stderr)
            print(f"leak_{block}_ua = {current * 1e6:.5f}")
        print(f"leakage_ua = {total * 1e6:.5f}")

    # pattern after wake-up
    result = check_reads(waves, accesses, vdd)
    print(f"read back {len(result['words'])} words", file=sys.stderr)
    print(f"bit_errors = {result['bit_errors']}")


if __name__ == "__main__":
    main()
