"""Loads of the other columns, probed from the column that a bench is given."""

import math
import os
from pathlib import Path

import numpy

from .deck import column_is_flat, flat_names
from .spice import SpiceError, read_wrdata, run_ngspice

# Nets that a column puts on the row and on the control, by the column's port
# that each one drives. Every net idles low during the probe.
PORTS = {"wl": "WL0", "pre_b": "PRE_B", "we_int": "WE", "collapse": "COLLAPSE",
         "sae": "SAE", "skew": "SKEW", "dr": "D"}
CONTROL_NETS = ("pre_b", "we_int", "collapse", "sae", "skew")
ROWS = 16

# A register's clock load, four gates of 0.3u and 0.45u a phase
CLOCK_LOAD_PER_REGISTER = 3e-15

# Probe timing: each net in turn rises, holds, falls and rests, the others idle.
# Both windows run long enough for VDDC to settle behind COLLAPSE.
FIRST_EDGE = 0.2e-9
SLOT = 1.2e-9
HOLD = 0.6e-9
EDGE = 30e-12
GUARD = 10e-12
PRINT_STEP = 10e-12
MAX_STEP = 20e-12
# Each source's current charges this capacitor, so its voltage is the charge
# in units of the capacitor (volts for femtocoulombs); the solver integrates
# it as it integrates the devices' charges. The resistor gives it a DC path.
CHARGE_SCALE = 1e-15
CHARGE_LEAK = 1e12
# a probed load outside this range is taken as a broken run, not a load
SANE = (0.1e-15, 200e-15)


def edges(nets=tuple(PORTS)):
    """{net: (rise, fall)}: the start of each net's rising and falling ramp."""
    return {net: (FIRST_EDGE + k * SLOT, FIRST_EDGE + k * SLOT + HOLD) for k, net in enumerate(nets)}


def charge_over_swing(time, charge, start, stop, swing):
    """Charge delivered between start and stop over the swing made there.

    `charge` is the running integral of the charge that a source has
    delivered into its net. A rising swing delivers charge and a falling one
    takes it back, so a load comes out positive either way.
    """
    time = numpy.asarray(time, dtype=float)
    charge = numpy.asarray(charge, dtype=float)
    if time.ndim != 1 or time.shape != charge.shape:
        raise SpiceError("the probe's time and charge vectors differ in shape")
    if not math.isfinite(swing) or abs(swing) < 1e-3:
        raise SpiceError(f"the probed net swung {swing} V, too little to give a load")
    if not time[0] <= start < stop <= time[-1]:
        raise SpiceError(f"the window {start:g} to {stop:g} s lies outside the probe's run "
                         f"({time[0]:g} to {time[-1]:g} s)")
    inside = int(((time > start) & (time < stop)).sum())
    if inside < 10:
        raise SpiceError(f"only {inside} points in the window {start:g} to {stop:g} s")
    delivered = float(numpy.interp(stop, time, charge) - numpy.interp(start, time, charge))
    return delivered / swing


def loads_from_waves(waves, vdd, schedule=None):
    """{net: {"rise": C, "fall": C, "load": C}} from the probe's waves.

    `waves` holds time, each net's voltage (v_NET) and the charge that its
    source has delivered (q_NET). A net that did not swing within 2% of both
    rails in its window voids the probe, as does a load outside SANE. The load
    that benches use is the larger of the rising and the falling charge over
    swing.
    """
    schedule = schedule or edges()
    time = waves.get("time")
    if time is None:
        raise SpiceError("the probe's waves hold no time vector")
    found = {}
    for net, (rise, fall) in schedule.items():
        if f"v_{net}" not in waves or f"q_{net}" not in waves:
            raise SpiceError(f"the probe's waves hold no voltage or charge of {net}")
        voltage, charge = waves[f"v_{net}"], waves[f"q_{net}"]
        windows = {"rise": (rise - GUARD, fall - GUARD), "fall": (fall - GUARD, rise + SLOT - GUARD)}
        result = {}
        for direction, (start, stop) in windows.items():
            before = float(numpy.interp(start, time, voltage))
            after = float(numpy.interp(stop, time, voltage))
            low, high = (before, after) if direction == "rise" else (after, before)
            if low > 0.02 * vdd or high < 0.98 * vdd:
                raise SpiceError(f"{net} went from {before:.3f} V to {after:.3f} V on its {direction}, "
                                 f"not rail to rail at {vdd:g} V")
            load = charge_over_swing(time, charge, start, stop, after - before)
            if not SANE[0] <= load <= SANE[1]:
                raise SpiceError(f"{net} probed at {load * 1e15:.3f} fF on its {direction}, "
                                 f"outside {SANE[0] * 1e15:g} to {SANE[1] * 1e15:g} fF")
            result[direction] = load
        result["load"] = max(result["rise"], result["fall"])
        found[net] = result
    return found


def probe_deck(includes, vdd, flat, name="loads"):
    """One column, each of its nets driven by its own source in turn, the rest at rest."""
    schedule = edges()
    stop = FIRST_EDGE + len(schedule) * SLOT
    inputs = [f"WL{row}" for row in range(ROWS)] + ["PRE_B", "WE", "COLLAPSE", "SAE", "SKEW", "D"]
    nets = {port: f"n_{net}" for net, port in PORTS.items()}
    connected = [nets.get(port, "idle") for port in inputs] + ["q", "vdd", "0"]
    lines = [
        "loads: one column's load on each row and control net",
    ] + [f".include {path}" for path in includes] + [
        ".option method=gear reltol=1e-4",
        "",
        f"vdd vdd 0 {vdd:g}",
        "vidle idle 0 0",
        "cq q 0 10f",
        "",
        "* one ramp up and one down a net, each source's delivered charge integrated on its own capacitor",
    ]
    for net, (rise, fall) in schedule.items():
        points = [0, 0, rise, 0, rise + EDGE, vdd, fall, vdd, fall + EDGE, 0]
        lines.append(f"v_{net} n_{net} 0 pwl(" + " ".join(f"{value:g}" for value in points) + ")")
        lines += [f"f_{net} 0 q_{net} v_{net} -1", f"c_{net} q_{net} 0 {CHARGE_SCALE:g}",
                  f"r_{net} q_{net} 0 {CHARGE_LEAK:g}"]
    lines += ["", "xcol " + " ".join(connected) + " sram_column", ""]

    # Start the cells in a checkerboard and the output latch at 0
    for row in range(ROWS):
        high, low = ("q", "qb") if row % 2 else ("qb", "q")
        lines.append(f".ic v(xcol.xcell{row}.{high})={vdd:g} v(xcol.xcell{row}.{low})=0")
    lines += [f".ic v(xcol.xsense.qlb)={vdd:g} v(xcol.xsense.ql)=0", ""]

    vectors = []
    for net in schedule:
        vectors += [f"v(n_{net})", f"v(q_{net})"]
    lines += [
        ".control",
        "save " + " ".join(vectors),
        f"tran {PRINT_STEP:g} {stop:g} 0 {MAX_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]
    return flat_names("\n".join(lines), flat)


def read_probe(path, nets=tuple(PORTS)):
    """The probe's wrdata file as time, v_NET and q_NET (coulombs) vectors."""
    names = []
    for net in nets:
        names += [f"v(n_{net})", f"v(q_{net})"]
    raw = read_wrdata(path, names)
    waves = {"time": raw["time"]}
    for net in nets:
        waves[f"v_{net}"] = raw[f"v(n_{net})"]
        waves[f"q_{net}"] = raw[f"v(q_{net})"] * CHARGE_SCALE
    return waves


def probe(includes, vdd, folder, name="loads"):
    """Run the probe as NAME.sp in `folder` and return loads_from_waves of it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(probe_deck(includes, vdd, column_is_flat(includes[-1]), name))
    run_ngspice(deck, folder)
    return loads_from_waves(read_probe(folder / f"{name}.txt"), vdd)


# probes of this process, by includes and supply
_PROBED = {}


def probed(includes=None, vdd=None, folder=None):
    """{net: {"rise", "fall", "load"}} of one column, probed once a process for each set of includes and supply.

    The includes default to what signoff gives a command bench (header, then
    cells; the cells come last), the supply to SIGNOFF_VDD and the folder to
    the run folder.
    """
    if includes is None:
        includes = [os.environ.get("SIGNOFF_HEADER", ""), os.environ.get("SIGNOFF_NETLIST", "")]
    if vdd is None:
        if not os.environ.get("SIGNOFF_VDD"):
            raise SpiceError("SIGNOFF_VDD is unset, so the loads cannot be probed at the run's supply")
        vdd = float(os.environ["SIGNOFF_VDD"])
    if folder is None:
        if not os.environ.get("SIGNOFF_DIR"):
            raise SpiceError("SIGNOFF_DIR is unset, so the loads have no run folder")
        folder = os.environ["SIGNOFF_DIR"]
    missing = [str(path) for path in includes if not str(path) or not Path(path).is_file()]
    if missing or not includes:
        raise SpiceError(f"cannot probe the loads: include {' '.join(missing)} not found")

    key = (tuple(str(path) for path in includes), float(vdd))
    if key not in _PROBED:
        name = "loads" if not _PROBED else f"loads_{len(_PROBED)}"
        _PROBED[key] = probe(list(key[0]), key[1], folder, name)
    return _PROBED[key]


def column_loads(includes=None, vdd=None, folder=None):
    """{net: load in farads} of one column: the larger of its rising and falling charge over swing."""
    return {net: values["load"] for net, values in probed(includes, vdd, folder).items()}


def describe(found):
    """One line of the probed loads in fF, rising/falling, for a bench's log."""
    return ", ".join(f"{net} {values['rise'] * 1e15:.2f}/{values['fall'] * 1e15:.2f}" for net, values in found.items())


def load_lines(loads, columns, nets, prefix="cload"):
    """Capacitors that stand for `columns` columns on the bench's nets.

    `nets` maps a probed net (a key of PORTS) to the bench's net name; a load
    missing from `loads` is an error, not a zero.
    """
    if columns < 0:
        raise ValueError(f"{columns} columns cannot load a net")
    lines = []
    for probed_net, bench_net in nets.items():
        if probed_net not in loads:
            raise KeyError(f"no probed load for {probed_net}")
        lines.append(f"{prefix}_{bench_net} {bench_net} 0 {columns * loads[probed_net]:.4g}")
    return lines


def start_guesses(lines, folder):
    """.nodeset lines for every circuit node, from the starting state of one short transient.

    Every trial of a bisection starts from the same state, and these guesses
    cut its operating point from about 300 Newton iterations to about 100.
    """
    path = Path(folder) / "start.sp"
    lines = [line for line in lines if not line.startswith(".save")]
    lines += [".control", "tran 1p 1p", "set filetype=ascii", "write start.raw all", ".endc", ".end", ""]
    path.write_text("\n".join(lines))
    run_ngspice(path, folder)
    raw = (Path(folder) / "start.raw").read_text()
    head, _, values = raw.partition("Values:")
    names = [line.split()[1] for line in head.splitlines() if line.startswith("\t")]
    numbers = values.split()
    if len(numbers) < len(names) + 1:
        raise SpiceError("start.raw holds no complete point")
    first = numbers[1:len(names) + 1]
    return [f".nodeset {name}={float(value):.6g}" for name, value in zip(names, first)
            if name.startswith("v(") and "#" not in name]
