#!/usr/bin/env python3
"""Top level netlist writer."""

import sys
from pathlib import Path

ROWS = 16
COLUMNS = 16
# WL on Metal3, 0.2 um wide across 16 columns of about 2.6 um: about 12 ohm in all,
# split into a near and a far half so that the far end is a distinct node
WL_HALF_OHM = 6


SPLIT = {"control": "VDD_CONTROL", "pulse_gen": "VDD_PULSE_GEN",
         "row_decoder": "VDD_DECODER", "sram_column": "VDD_COLUMNS"}


def top(split=False):
    """The macro; with split set, a testbench copy with one supply pin a block."""
    supply = {block: (net if split else "VDD") for block, net in SPLIT.items()}
    supplies = list(SPLIT.values()) if split else ["VDD"]
    name = "krecalram_supplies" if split else "krecalram"
    pins = (["CLK", "EN", "WE", "CAL", "BIAS_EN"] + [f"A{i}" for i in range(4)]
            + [f"CODE{i}" for i in range(3)] + [f"D{i}" for i in range(COLUMNS)]
            + [f"Q{i}" for i in range(COLUMNS)] + supplies + ["VSS"])
    title = "* krecalram with a supply pin for each block" if split else "* krecalram top level"
    out = [title,
           "* Written by tools/gen_krecalram.py; edit the script, not this file.",
           "",
           f".subckt {name} " + " ".join(pins)]

    out.append("")
    out.append("* registers and cycle timing")
    ctl = (["CLK", "EN", "WE", "CAL"] + [f"A{i}" for i in range(4)]
           + [f"CODE{i}" for i in range(3)] + [f"D{i}" for i in range(COLUMNS)] + ["PEND"]
           + [f"AR{i}" for i in range(4)] + [f"CR{i}" for i in range(3)]
           + [f"DR{i}" for i in range(COLUMNS)]
           + ["ACT", "START", "PRE_B", "WE_INT", "COLLAPSE", "SAE", "SKEW", supply["control"], "VSS"])
    out.append("xctl " + " ".join(ctl) + " control")

    out.append("")
    out.append("* pulse generator")
    out.append(f"xpg START ACT BIAS_EN CR0 CR1 CR2 PULSE PEND {supply['pulse_gen']} VSS pulse_gen")

    out.append("")
    out.append("* row decoder and WL drivers")
    dec = [f"AR{i}" for i in range(4)] + ["PULSE"] + [f"WL{r}" for r in range(ROWS)] + [supply["row_decoder"], "VSS"]
    out.append("xdec " + " ".join(dec) + " row_decoder")

    out.append("")
    out.append("* WL wire estimate, near half to far half")
    for r in range(ROWS):
        out.append(f"Rwl{r} WL{r} WL{r}_FAR {WL_HALF_OHM}")

    out.append("")
    out.append("* columns")
    for c in range(COLUMNS):
        wls = [f"WL{r}" if c < COLUMNS // 2 else f"WL{r}_FAR" for r in range(ROWS)]
        ports = wls + ["PRE_B", "WE_INT", "COLLAPSE", "SAE", "SKEW", f"DR{c}", f"Q{c}", supply["sram_column"], "VSS"]
        out.append(f"xcol{c} " + " ".join(ports) + " sram_column")

    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    for split, path in ((False, "spice/krecalram.sp"), (True, "benches/krecalram_supplies.sp")):
        (root / path).write_text(top(split))
        print(f"wrote {root / path}")


if __name__ == "__main__":
    main()
