#!/usr/bin/env python3
"""Macro testbench writer."""

import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from krecalram import sequences
from krecalram.deck import OPTIONS, macro_deck, pin_waves
from tools.gen_krecalram import SPLIT

HEADER = "* Written by tools/gen_benches.py; edit the script, not this file."
CONFIG = Path(__file__).resolve().parent.parent / "signoff/krecalram.toml"
# Step limit of the standby deck. ngspice 45 keeps one TMAX through a transient
# (resume after a stop reads it again from the same analysis), so the limit is
# the whole deck's: the idle gaps are crossed in 10 ns steps, and in the accesses
# the steps stay set by the pin edges' breakpoints and the truncation error.
IDLE_STEP = 10e-9
# Solver settings of the standby deck: OPTIONS with vntol 1e-6. With vntol 1e-4
# one 0.57 ns step at the end of the pulse generator's start-up kick, about
# 10 ns after BIAS_EN returns, took every cell of the array to its other
# state at ff_1p32V_85C while no WL, bitline or supply moved; a 2 ns step
# limit also kept the cells, at 40% more CPU where this costs 18%.
STANDBY_OPTIONS = OPTIONS.replace("vntol=1e-4", "vntol=1e-6")


def column_drawn(config=CONFIG):
    """True when the sign-off simulates the drawn column, whose extracted netlist is flat.

    The decks name the cells' and latches' inner nets for .ic, and those names
    differ between the schematic column and the extracted one.
    """
    data = tomllib.loads(Path(config).read_text())
    return any(cell.get("name") == "sram_column" and cell.get("layout") for cell in data.get("cell", []))


def macro_rw():
    return macro_deck(
        "krecalram writes and reads every row at code 4", ["../spice/krecalram.sp"],
        sequences.macro_rw(code=4), sequences.initial_contents("inverse_checkerboard"),
        0x5555, pin_waves(), header_comment=HEADER, flat=column_drawn())


def standby():
    accesses, _ = sequences.standby(code=4)
    supplies = list(SPLIT.values())
    saves = pin_waves() + [f"i(v{net.lower()})" for net in supplies]
    return macro_deck(
        "krecalram standby current and retention", ["krecalram_supplies.sp"],
        accesses, sequences.initial_contents("checkerboard"), 0xAAAA, saves,
        top="krecalram_supplies", supplies=supplies,
        header_comment=HEADER + "\n* The macro's connections with one supply pin a block split the current.",
        flat=column_drawn(), max_step=IDLE_STEP, profile=True, options=STANDBY_OPTIONS)


def main():
    for name, text in (("macro_rw", macro_rw()), ("standby", standby())):
        Path(f"benches/{name}.sp").write_text(text)
        print(f"wrote benches/{name}.sp")


if __name__ == "__main__":
    main()
