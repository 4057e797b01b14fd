"""ngspice deck text for macro testbenches."""

from .spice import SpiceError, run_ngspice
from .stimulus import PERIOD, WORD_BITS, edge_time, pin_list, q_load_lines, source_lines

import os
from pathlib import Path

OPTIONS = ".option method=gear maxord=2 reltol=1e-3 abstol=1e-10 vntol=1e-4 klu"
# tighter settings for a run that stopped on a too small time step
STRICT_OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 klu"
STDCELLS = "sg13g2_stdcell.spice"
MACRO_COLUMN = "xmac.xcol{column}"
# slave latches of the control block's registers, all cleared at power-up
TIMING_REGISTERS = ["xract", "xrwe", "xrcal"] + [f"xra{bit}" for bit in range(4)] + [f"xrc{bit}" for bit in range(3)]
CONTROL_REGISTERS = ([f"xtiming.{name}" for name in TIMING_REGISTERS]
                     + [f"xrd{bit}" for bit in range(WORD_BITS)])


def run_deck(deck, folder, report=None):
    """Run a deck written with OPTIONS, once more with STRICT_OPTIONS if the time step collapsed."""
    try:
        return run_ngspice(deck, folder)
    except SpiceError as error:
        if "Timestep too small" not in str(error):
            raise
        if report:
            report(f"{Path(deck).name}: time step too small, running again with reltol 1e-4")
        text = Path(deck).read_text()
        if OPTIONS not in text:
            raise
        Path(deck).write_text(text.replace(OPTIONS, STRICT_OPTIONS))
        return run_ngspice(deck, folder)


def cell_ic(contents, column_path=MACRO_COLUMN, columns=range(WORD_BITS)):
    """.ic lines that start each cell as the row words in `contents` say."""
    lines = []
    for row, word in enumerate(contents):
        for column in columns:
            cell = column_path.format(column=column) + f".xcell{row}"
            high, low = ("q", "qb") if (word >> column) & 1 else ("qb", "q")
            lines.append(f".ic v({cell}.{high})={{vdd}} v({cell}.{low})=0")
    return lines


def latch_ic(word, column_path=MACRO_COLUMN, columns=range(WORD_BITS)):
    """.ic lines for the sense amplifiers' output latches."""
    lines = []
    for column in columns:
        latch = column_path.format(column=column) + ".xsense"
        high, low = ("ql", "qlb") if (word >> column) & 1 else ("qlb", "ql")
        lines.append(f".ic v({latch}.{high})={{vdd}} v({latch}.{low})=0")
    return lines


def control_ic(control_path="xmac.xctl", registers=CONTROL_REGISTERS):
    """.ic lines that clear the control's registers, so that no latch starts metastable."""
    prefix = f"{control_path}." if control_path else ""
    return [f".ic v({prefix}{register}.si)={{vdd}}" for register in registers]


def macro_instance(name="Xmac", top="krecalram", supplies=("VDD",)):
    pins = pin_list()[:-2] + list(supplies) + ["0"]
    return f"{name} " + " ".join(pins) + f" {top}"


def pin_waves(columns=range(WORD_BITS)):
    return ["v(clk)"] + [f"v(q{i})" for i in columns]


def stdcells_path():
    """The kit's standard cells by full path, for decks that a script runs itself."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice" / STDCELLS
    if not path.is_file():
        raise FileNotFoundError(f"kit standard cells not found at {path}")
    return str(path)


def bench_deck(title, includes, body, accesses, start_state, saves, period=PERIOD,
               supplies=("VDD",), q_columns=range(WORD_BITS), header_comment=None,
               stdcells=STDCELLS, unused_pins=()):
    """A testbench around `body`: supplies, pin sources, Q loads, start state and a transient."""
    stop = edge_time(len(accesses), period=period) + 2e-9
    out = [title]
    if header_comment:
        out.append(header_comment)
    out += [""] + [f".include {path}" for path in includes] + [f".include {stdcells}", OPTIONS, ""]

    out.append("* supplies, the input buffers on their own")
    out += [f"V{net} {net} 0 {{vdd}}" for net in supplies]
    out += ["VDDIO VDDIO 0 {vdd}", ""] + list(body) + [""]

    out.append("* input pins through kit buffers, changing 0.3 ns after CLK")
    out += source_lines(accesses, period=period, skip=unused_pins)
    out += ["", "* Q loads"] + q_load_lines(q_columns)

    out += ["", "* start state"] + list(start_state)

    # A step limit of 0.5 ns: the default limit is the print step, which makes idle
    # stretches as slow as edges.
    out += ["", ".control", "save " + " ".join(saves),
            f"tran 20p {stop * 1e9:.1f}n 0 0.5n",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata waves.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(out) + "\n"


def macro_deck(title, includes, accesses, contents, latch_word, saves,
               top="krecalram", supplies=("VDD",), header_comment=None, stdcells=STDCELLS):
    """A whole-macro testbench."""
    body = ["* macro", macro_instance(top=top, supplies=supplies)]
    start_state = cell_ic(contents) + latch_ic(latch_word) + control_ic()
    return bench_deck(title, includes, body, accesses, start_state, saves,
                      supplies=supplies, header_comment=header_comment, stdcells=stdcells)
