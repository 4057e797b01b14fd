#!/usr/bin/env python3
"""Read-back of macro_rw."""

import os
import sys
from pathlib import Path

from krecalram import sequences
from krecalram.readback import check_reads, q_names
from krecalram.spice import read_wrdata


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_wrdata(folder / "waves.txt", ["clk"] + q_names())
    result = check_reads(waves, sequences.macro_rw(code=4), vdd)
    print(f"read {len(result['words'])} words: " + " ".join(f"{w:04x}" for w in result["words"]), file=sys.stderr)
    print(f"bit_errors = {result['bit_errors']}")
    print(f"access_ns = {max(result['access_times']) * 1e9:.4f}")


if __name__ == "__main__":
    main()
