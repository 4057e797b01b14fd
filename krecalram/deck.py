"""ngspice deck text for macro testbenches."""

from .spice import SpiceError, run_ngspice
from .stimulus import PERIOD, WORD_BITS, edge_time, pin_list, q_load_lines, source_lines

import functools
import os
import re
from pathlib import Path

# an inner net of a column instance, e.g. xone.xsense.ql or xcol.xcell3.qb
INNER_NET = re.compile(r"\b(x\w*)\.(xcell\d+|xsense|xpre|xwrite)\.(\w+)", re.IGNORECASE)

OPTIONS = ".option method=gear maxord=2 reltol=1e-3 abstol=1e-10 vntol=1e-4 klu"
# tighter settings for a run that stopped on a too small time step
STRICT_OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 klu"
STDCELLS = "sg13g2_stdcell.spice"
MACRO_COLUMN = "xmac.xcol{column}"
# Step limit of a transient: the default limit is the print step, which makes
# idle stretches as slow as edges
MAX_STEP = 0.5e-9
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


@functools.lru_cache(maxsize=None)
def _column_is_flat(path):
    return column_is_flat(path)


def column_flat_here():
    """column_is_flat() for the cells that signoff gave this bench, read once."""
    return _column_is_flat(os.environ.get("SIGNOFF_NETLIST", ""))


def flat_names(text, flat):
    """Text (a deck, a line or a net name) with the column's inner nets named as the extraction names them."""
    return INNER_NET.sub(r"\1.\2_\3", text) if flat else text


def column_is_flat(netlist=None):
    """True when the netlist's sram_column is the extracted, flat one.

    The schematic column holds instances (xcell0, xsense, ...), so an inner net
    is xcol.xcell0.q; the extracted column is flat, and the same net is
    xcol.xcell0_q. `netlist` defaults to the cells that signoff gives a bench.
    """
    path = Path(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    if not path.is_file():
        raise FileNotFoundError(f"cell netlist {path} not found; cannot tell how the column's inner nets are named")
    inside = False
    instances = False
    for line in path.read_text().lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == "sram_column":
            inside = True
        elif inside and words[0] == ".ends":
            break
        elif inside and words[0] in ("xcell0", "xsense"):
            instances = True
    if not inside:
        raise ValueError(f"no sram_column subcircuit in {path}")
    return not instances


def column_net(column_path, inner, flat):
    """Name of a net inside a column instance, e.g. inner 'xcell3.q'."""
    return f"{column_path}.{inner.replace('.', '_') if flat else inner}"


def cell_ic(contents, column_path=MACRO_COLUMN, columns=range(WORD_BITS), flat=None):
    """.ic lines that start each cell as the row words in `contents` say."""
    flat = column_is_flat() if flat is None else flat
    lines = []
    for row, word in enumerate(contents):
        for column in columns:
            path = column_path.format(column=column)
            high, low = ("q", "qb") if (word >> column) & 1 else ("qb", "q")
            lines.append(f".ic v({column_net(path, f'xcell{row}.{high}', flat)})={{vdd}} "
                         f"v({column_net(path, f'xcell{row}.{low}', flat)})=0")
    return lines


def latch_ic(word, column_path=MACRO_COLUMN, columns=range(WORD_BITS), flat=None):
    """.ic lines for the sense amplifiers' output latches."""
    flat = column_is_flat() if flat is None else flat
    lines = []
    for column in columns:
        path = column_path.format(column=column)
        high, low = ("ql", "qlb") if (word >> column) & 1 else ("qlb", "ql")
        lines.append(f".ic v({column_net(path, f'xsense.{high}', flat)})={{vdd}} "
                     f"v({column_net(path, f'xsense.{low}', flat)})=0")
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
               stdcells=STDCELLS, unused_pins=(), max_step=MAX_STEP, profile=False, light_q_load=False,
               options=OPTIONS):
    """A testbench around `body`: supplies, pin sources, Q loads, start state and a transient.

    `max_step` limits the transient's time step; `options` are the solver's;
    `profile` has ngspice print
    its time and step counts (rusage) into the log; `light_q_load` loads each
    Q with its flop's D capacitance in place of the held flop.
    """
    stop = edge_time(len(accesses), period=period) + 2e-9
    out = [title]
    if header_comment:
        out.append(header_comment)
    out += [""] + [f".include {path}" for path in includes] + [f".include {stdcells}", options, ""]

    out.append("* supplies, the input buffers on their own")
    out += [f"V{net} {net} 0 {{vdd}}" for net in supplies]
    out += ["VDDIO VDDIO 0 {vdd}", ""] + list(body) + [""]

    out.append("* input pins from sources through 1 kohm, CLK through a kit buffer, changing 0.3 ns after CLK")
    out += source_lines(accesses, period=period, skip=unused_pins)
    out += ["", "* Q loads"] + q_load_lines(q_columns, light=light_q_load)

    out += ["", "* start state"] + list(start_state)

    out += ["", ".control", "save " + " ".join(saves),
            f"tran 20p {stop * 1e9:.1f}n 0 {max_step * 1e9:g}n"]
    out += ["rusage all"] if profile else []
    out += ["set wr_singlescale", "set wr_vecnames",
            "wrdata waves.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(out) + "\n"


def macro_deck(title, includes, accesses, contents, latch_word, saves,
               top="krecalram", supplies=("VDD",), header_comment=None, stdcells=STDCELLS, flat=None,
               max_step=MAX_STEP, profile=False, light_q_load=True, options=OPTIONS):
    """A whole-macro testbench.

    Each Q is loaded with its flop's D capacitance and 10 fF of wire: the load
    flops' clocks are held, so their 544 devices would only hold a constant
    (the note on the sign-off's CPU profile has the check against them).
    """
    body = ["* macro", macro_instance(top=top, supplies=supplies)]
    start_state = cell_ic(contents, flat=flat) + latch_ic(latch_word, flat=flat) + control_ic()
    return bench_deck(title, includes, body, accesses, start_state, saves,
                      supplies=supplies, header_comment=header_comment, stdcells=stdcells,
                      max_step=max_step, profile=profile, light_q_load=light_q_load, options=options)



def subckt_lines(netlist, name):
    """Ports and device lines of one subcircuit in a netlist file, continuation lines joined."""
    text = Path(netlist).read_text().replace("\n+", " ")
    ports, body, inside = None, [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = [w.lower() for w in words[2:] if "=" not in w], True
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(words)
    raise ValueError(f"no subcircuit {name} in {netlist}")


def idle_row_loads(netlist, rows, nets, off_low, off_high, row="decoder_row", drive_port="pulse", wl_port="wl"):
    """The devices that unselected rows hang on their shared drive net, without the rows' select logic.

    In an unselected row every device that touches the drive port is off: an
    NMOS gate low, a PMOS gate high, its far side on the row's WL, which the
    row holds low. Each such device of `row` is repeated for every row in
    `rows` (a dict from the row's number to its WL net), with its own sizes and
    junctions, so the drive net sees what the idle rows put on it. `nets` maps
    the row's drive and supply ports to the deck's nets; `off_low` and
    `off_high` hold the gates off.
    """
    ports, body = subckt_lines(netlist, row)
    devices = []
    for words in body:
        if words[0][0].lower() != "x" or len(words) < 6:
            continue
        model = next((w for w in words[5:] if "=" not in w), "").lower()
        if "nmos" in model:
            gate = off_low
        elif "pmos" in model:
            gate = off_high
        else:
            continue
        drain, _, source, bulk = (w.lower() for w in words[1:5])
        if drive_port not in (drain, source):
            continue
        far = source if drain == drive_port else drain
        if far != wl_port:
            raise ValueError(f"{words[0]} of {row} joins {drive_port} to {far}, not to the WL; it cannot stand idle")
        if bulk not in nets:
            raise ValueError(f"{words[0]} of {row} has its bulk on {bulk}, which is not mapped")
        devices.append((words[0], drain == drive_port, gate, nets[bulk], words[5:]))
    if not devices:
        raise ValueError(f"no device of {row} touches {drive_port}")
    lines = []
    for number, wl in rows.items():
        for name, drain_on_drive, gate, bulk, rest in devices:
            drain, source = (nets[drive_port], wl) if drain_on_drive else (wl, nets[drive_port])
            lines.append(" ".join([f"{name}_row{number}", drain, gate, source, bulk] + rest))
    return lines
