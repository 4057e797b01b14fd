"""Bitline capacitance of one column, BL and BLB, at the state before a read.

All WLs low, precharge off (PRE_B high), write and collapse off, SAE and SKEW
low, D high. An AC source holds the probed bitline at VDD and the other one is
held at VDD, so each figure is everything that the bitline's charge sees:
the 16 access devices, the precharge and write drivers, the sense amplifier's
input gates and skew device, and the wiring as extracted. The column's pins
are tied to static levels; nothing switches.

The figures take the extracted netlist as it is. Magic's ext2spice gives a
device whose source and drain are one net that net's Metal1 area and perimeter
as its source junction, so each skew device carries its bitline's Metal1 as a
junction: 1.4 to 1.7 fF of each figure on the second drawn column (the note
"Column layout: the bitlines over their budget (second attempt)").
"""

import sys

from krecalram.measure import MeasureError
from krecalram.spice import SpiceError, run_ngspice, signoff_environment as environment

PROBE_FREQUENCY = 1e9
LINES = (("bl", "blb"), ("blb", "bl"))


def deck(header, netlist, vdd, probed, held):
    wl = " ".join(["0"] * 16)
    return "\n".join([
        f"column_bitline: capacitance of {probed}",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vdd vdd 0 {vdd:g}",
        f"xcol {wl} vdd 0 0 0 0 vdd q vdd 0 sram_column",
        f"vprobe xcol.{probed} 0 dc {vdd:g} ac 1",
        f"vheld xcol.{held} 0 dc {vdd:g}",
        ".control",
        f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
        f"let c = -imag(i(vprobe)) / (2 * pi * {PROBE_FREQUENCY:g})",
        "echo result c $&c",
        ".endc",
        ".end",
        "",
    ])


def capacitance(log):
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[:2] == ["result", "c"]:
            return float(fields[2])
    raise MeasureError("the AC probe printed no capacitance")


def main():
    header, netlist, folder, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)
    for probed, held in LINES:
        path = folder / f"{probed}_cap.sp"
        path.write_text(deck(header, netlist, vdd, probed, held))
        value = capacitance(run_ngspice(path, folder))
        if not 0 < value < 100e-15:
            raise MeasureError(f"the capacitance of {probed} came out as {value}")
        print(f"{probed}_ff = {value * 1e15:.3f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, MeasureError) as error:
        print(f"column_bitline: {error}", file=sys.stderr)
        sys.exit(1)
