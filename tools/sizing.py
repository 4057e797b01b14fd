#!/usr/bin/env python3
"""Device and cell sizing tables."""

import argparse
import csv
import resource
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from krecalram import measure, spice  # noqa: E402

OUTPUT = ROOT / "build" / "sizing"
DOC = ROOT / "doc"
LENGTHS = (0.13, 0.26, 0.5, 1.0)
SWEEP_WIDTH = 1.0
DRAIN_STEP = 0.05
DIFFUSION = 0.29
CELL_CORNERS = ("tt_1p20V_27C", "sf_1p08V_m40C", "ff_1p32V_85C", "ss_1p08V_m40C", "fs_1p32V_85C")


def mos(name, drain, gate, source, body, kind, width, length):
    """One kit MOS line with junction areas from a single-finger estimate."""
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return (
        f"X{name} {drain} {gate} {source} {body} sg13_lv_{kind} w={width:g}u l={length:g}u "
        f"ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u"
    )


def dimensions(text):
    """Parse W/L in micrometres, as 0.3/0.13."""
    try:
        width, length = (float(part) for part in text.split("/"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected W/L in um, as 0.3/0.13, not {text!r}") from None
    if width < 0.15 or length < 0.13:
        raise argparse.ArgumentTypeError(f"{text} is below the minimum W 0.15 um or L 0.13 um")
    return width, length


def run(name, corner, body):
    """Write one deck for a corner, run it in its own folder and return the folder and log."""
    folder = OUTPUT / f"{name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{name.replace('_', ' ')} at {corner}\n{spice.corner_header(corner)}{body}\n.end\n")
    return folder, spice.run_ngspice(deck, folder)


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


# Device sweeps

def sweep_devices(corner, lengths, step):
    """gm/ID, ID/W and intrinsic gain against VGS for NMOS and PMOS at VDS of half the supply."""
    vdd = spice.corner(corner).vdd
    drain = vdd / 2
    lines = ["Vg g 0 0", "Egate gp 0 g 0 -1", f"Vdn dn 0 {drain - DRAIN_STEP / 2:g}", "Edrain dp 0 dn 0 -1"]
    probes = []
    for index, length in enumerate(lengths):
        lines.append(f"Vmn{index} dn dn{index} 0")
        lines.append(mos(f"MN{index}", f"dn{index}", "g", "0", "0", "nmos", SWEEP_WIDTH, length))
        lines.append(f"Vmp{index} dp{index} dp 0")
        lines.append(mos(f"MP{index}", f"dp{index}", "gp", "0", "0", "pmos", SWEEP_WIDTH, length))
        probes += [f"i(vmn{index})", f"i(vmp{index})"]

    # Sweep VGS at two drain voltages for gds, then at VDS of the full supply for on-current
    control = ["set wr_singlescale", "set wr_vecnames"]
    for label, value in (("low", drain - DRAIN_STEP / 2), ("high", drain + DRAIN_STEP / 2), ("full", vdd)):
        control += [f"alter Vdn dc={value:g}", f"dc Vg 0 {vdd:g} {step:g}", f"wrdata sweep_{label}.txt {' '.join(probes)}"]
    body = "\n".join(lines) + "\n.option reltol=1e-6 abstol=1e-15 vntol=1e-9\n.control\n" + "\n".join(control) + "\n.endc"
    folder, _ = run("mos_sweep", corner, body)

    sweeps = {label: spice.read_wrdata(folder / f"sweep_{label}.txt", probes, scale="v-sweep") for label in ("low", "high", "full")}
    gate = sweeps["low"]["v-sweep"]
    tables = {}
    for index, length in enumerate(lengths):
        for kind, probe in (("nmos", f"i(vmn{index})"), ("pmos", f"i(vmp{index})")):
            low = numpy.abs(sweeps["low"][probe])
            high = numpy.abs(sweeps["high"][probe])
            current = 0.5 * (low + high)
            gm = numpy.gradient(current, gate)
            gds = (high - low) / DRAIN_STEP
            tables[kind, length] = {
                "vgs": gate,
                "id_per_um": current / SWEEP_WIDTH,
                "gm_id": gm / current,
                "gain": gm / numpy.maximum(gds, 1e-18),
                "id_full_per_um": numpy.abs(sweeps["full"][probe]) / SWEEP_WIDTH,
            }
    return tables


def save_devices(corner, tables):
    rows = []
    for (kind, length), table in sorted(tables.items()):
        for index in range(len(table["vgs"])):
            rows.append(
                [kind, length, f"{table['vgs'][index]:.4f}", f"{table['id_per_um'][index] * 1e6:.6g}",
                 f"{table['gm_id'][index]:.4g}", f"{table['gain'][index]:.4g}", f"{table['id_full_per_um'][index] * 1e6:.6g}"]
            )
    header = ["device", "l_um", "vgs_v", "id_ua_per_um", "gm_id_per_v", "gain", "id_vds_vdd_ua_per_um"]
    write_csv(OUTPUT / f"mos_{corner}.csv", header, rows)


def threshold(table, length):
    """VGS at 100 nA times W/L, the constant-current threshold."""
    target = 100e-9 * SWEEP_WIDTH / length
    return float(numpy.interp(numpy.log(target), numpy.log(table["id_per_um"] * SWEEP_WIDTH), table["vgs"]))


def at_gm_id(table, value, key):
    """A column at the given gm/ID, on the strong-inversion side of the peak."""
    peak = int(numpy.argmax(table["gm_id"]))
    gm_id = table["gm_id"][peak:]
    if not gm_id.min() <= value <= gm_id.max():
        return float("nan")
    return float(numpy.interp(value, gm_id[::-1], table[key][peak:][::-1]))


def report_devices(corner, tables, lengths):
    vdd = spice.corner(corner).vdd
    print(f"Devices at {corner}, W {SWEEP_WIDTH:g} um, VDS {vdd / 2:g} V (on-current at VGS and VDS of {vdd:g} V)")
    print("  device  L um   Vt V   gm/ID at VGS 0.4/0.6/0.8 V   uA/um at gm/ID 10   gain at gm/ID 10   on uA/um")
    for kind in ("nmos", "pmos"):
        for length in lengths:
            table = tables[kind, length]
            picks = [float(numpy.interp(vgs, table["vgs"], table["gm_id"])) for vgs in (0.4, 0.6, 0.8)]
            print(
                f"  {kind}  {length:5.2f}  {threshold(table, length):5.3f}   "
                f"{picks[0]:5.1f} {picks[1]:5.1f} {picks[2]:5.1f}                "
                f"{at_gm_id(table, 10, 'id_per_um') * 1e6:8.2f}           {at_gm_id(table, 10, 'gain'):6.1f}       "
                f"{table['id_full_per_um'][-1] * 1e6:7.1f}"
            )


# Inverter delay

def sweep_delay(corner, widths, fanouts):
    """Inverter delay against NMOS width (PMOS twice as wide) and fan-out of identical inverters."""
    vdd = spice.corner(corner).vdd
    lines = [f"Vdd vdd 0 {vdd:g}", f"Vin in 0 PWL(0 0 0.2n 0 0.25n {vdd:g} 1.2n {vdd:g} 1.25n 0)"]
    probes = []
    for width in widths:
        for fanout in fanouts:
            stage = f"w{width:g}_f{fanout}".replace(".", "p")
            inverters = [("in", f"a_{stage}", "s"), (f"a_{stage}", f"y_{stage}", "d")]
            inverters += [(f"y_{stage}", f"z_{stage}_{load}", f"l{load}") for load in range(fanout)]
            for source, sink, label in inverters:
                lines.append(mos(f"MN_{stage}_{label}", sink, source, "0", "0", "nmos", width, 0.13))
                lines.append(mos(f"MP_{stage}_{label}", sink, source, "vdd", "vdd", "pmos", 2 * width, 0.13))
            probes += [f"v(a_{stage})", f"v(y_{stage})"]
    control = ["tran 1p 2.4n", "set wr_singlescale", "set wr_vecnames", f"wrdata delay.txt {' '.join(probes)}"]
    body = "\n".join(lines) + "\n.option method=gear reltol=1e-4\n.control\n" + "\n".join(control) + "\n.endc"
    folder, _ = run("inverter_delay", corner, body)
    waves = spice.read_wrdata(folder / "delay.txt", probes)

    time = waves["time"]
    half = vdd / 2
    rows = []
    for width in widths:
        for fanout in fanouts:
            stage = f"w{width:g}_f{fanout}".replace(".", "p")
            driven, output = waves[f"v(a_{stage})"], waves[f"v(y_{stage})"]
            fall = measure.crossing(time, output, half, "fall") - measure.crossing(time, driven, half, "rise")
            rise = measure.crossing(time, output, half, "rise") - measure.crossing(time, driven, half, "fall")
            slew = measure.crossing(time, output, 0.8 * vdd, "rise") - measure.crossing(time, output, 0.2 * vdd, "rise")
            rows.append((width, 2 * width, fanout, fall * 1e12, rise * 1e12, 0.5 * (fall + rise) * 1e12, slew * 1e12))
    write_csv(
        OUTPUT / f"delay_{corner}.csv",
        ["wn_um", "wp_um", "fanout", "tphl_ps", "tplh_ps", "tp_ps", "rise_20_80_ps"],
        [[f"{value:.4g}" for value in row] for row in rows],
    )
    return rows


def report_delay(corner, rows):
    print(f"Inverter delay at {corner} (PMOS twice the NMOS width, L 0.13 um, fan-out of identical inverters)")
    print("  Wn um  fan-out  tpHL ps  tpLH ps  mean ps  rise 20-80 ps")
    for width, _, fanout, fall, rise, mean, slew in rows:
        print(f"  {width:5.2f}  {fanout:7d}  {fall:7.1f}  {rise:7.1f}  {mean:7.1f}  {slew:9.1f}")


# Cell ratios

def cell_figures(corner, access, pull_down, pull_up):
    """Drive currents, the two half-cell contests and the hold leakage of one 6T cell."""
    vdd = spice.corner(corner).vdd
    low = 0.1 * vdd
    lines = [f"Vdd vdd 0 {vdd:g}", f"Vlow bllow 0 {low:g}", "Voff off 0 0"]

    # Drive currents: both write devices carry 0.9 VDD with their gates fully on
    lines += ["Vaw vdd aw 0", mos("MAW", "aw", "vdd", "bllow", "0", "nmos", *access)]
    lines += ["Vpw pw bllow 0", mos("MPW", "pw", "off", "vdd", "vdd", "pmos", *pull_up)]
    lines += ["Var vdd ar 0", mos("MAR", "ar", "vdd", "0", "0", "nmos", *access)]
    lines += ["Vdr vdd dr 0", mos("MDR", "dr", "vdd", "0", "0", "nmos", *pull_down)]

    # Write contest: pull-up against access with BL at 0.1 VDD
    lines += [mos("MUQ", "qw", "off", "vdd", "vdd", "pmos", *pull_up), mos("MAQ", "qw", "vdd", "bllow", "0", "nmos", *access)]

    # Read contest: access from a precharged BL against the pull-down
    lines += [mos("MAB", "vdd", "vdd", "qr", "0", "nmos", *access), mos("MDB", "qr", "vdd", "0", "0", "nmos", *pull_down)]

    # Cell inverter trip point, input tied to output
    lines += [mos("MUT", "trip", "trip", "vdd", "vdd", "pmos", *pull_up), mos("MDT", "trip", "trip", "0", "0", "nmos", *pull_down)]

    # Hold leakage: a whole cell storing 1, WL low, both bitlines precharged
    lines += [f"Vcell vcell 0 {vdd:g}", f"Vbl bl 0 {vdd:g}", f"Vblb blb 0 {vdd:g}"]
    lines += [
        mos("MPL", "q", "qb", "vcell", "vcell", "pmos", *pull_up),
        mos("MNL", "q", "qb", "0", "0", "nmos", *pull_down),
        mos("MPR", "qb", "q", "vcell", "vcell", "pmos", *pull_up),
        mos("MNR", "qb", "q", "0", "0", "nmos", *pull_down),
        mos("MAL", "bl", "off", "q", "0", "nmos", *access),
        mos("MAR2", "blb", "off", "qb", "0", "nmos", *access),
        f".ic v(q)={vdd:g} v(qb)=0",
    ]

    # Take the latch from a transient, because a failed operating point would leave it undefined
    control = [
        "op",
        "let access_write = i(Vaw)", "let pullup_write = i(Vpw)", "let access_on = i(Var)", "let pulldown_on = i(Vdr)",
        'echo "access_write = $&access_write"', 'echo "pullup_write = $&pullup_write"',
        'echo "access_on = $&access_on"', 'echo "pulldown_on = $&pulldown_on"',
        "let write_q = v(qw)", "let read_q = v(qr)", "let trip = v(trip)",
        'echo "write_q = $&write_q"', 'echo "read_q = $&read_q"', 'echo "trip = $&trip"',
        "tran 10p 5n",
        "let supply = -i(Vcell) - i(Vbl) - i(Vblb)",
        "meas tran cell_current avg supply from=4n to=5n",
        "meas tran held_q find v(q) at=5n",
        "meas tran held_qb find v(qb) at=5n",
    ]
    body = "\n".join(lines) + "\n.option method=gear reltol=1e-4\n.control\n" + "\n".join(control) + "\n.endc"
    _, log = run("cell_ratios", corner, body)
    figures = spice.last_figures(log)
    missing = {"access_write", "pullup_write", "access_on", "pulldown_on", "write_q", "read_q", "trip",
               "cell_current", "held_q", "held_qb"} - set(figures)
    if missing:
        raise spice.SpiceError(f"cell deck at {corner} printed no {', '.join(sorted(missing))}")
    if not (figures["held_q"] > 0.9 * vdd and figures["held_qb"] < 0.1 * vdd):
        raise spice.SpiceError(f"cell at {corner} lost its data during the leakage run")
    return {
        "corner": corner,
        "write_ratio": abs(figures["access_write"] / figures["pullup_write"]),
        "read_ratio": abs(figures["pulldown_on"] / figures["access_on"]),
        "write_q": figures["write_q"],
        "read_q": figures["read_q"],
        "trip": figures["trip"],
        "leakage": abs(figures["cell_current"]),
        "vdd": vdd,
    }


def report_cell(cells, access, pull_down, pull_up):
    def size(pair):
        return f"{pair[0]:g}/{pair[1]:g} um"

    print(f"Cell with access {size(access)}, pull-down {size(pull_down)}, pull-up {size(pull_up)}")
    print("  corner          access/pull-up  pull-down/access  write Q V  trip V  read Q V  leakage nA")
    for cell in cells:
        print(
            f"  {cell['corner']:14s}  {cell['write_ratio']:14.2f}  {cell['read_ratio']:16.2f}  {cell['write_q']:9.3f}  "
            f"{cell['trip']:6.3f}  {cell['read_q']:8.3f}  {cell['leakage'] * 1e9:10.3f}"
        )
    picked = {cell["corner"]: cell for cell in cells}
    checks = [
        ("access over pull-up at sf_1p08V_m40C, BL at 0.1 VDD", picked["sf_1p08V_m40C"]["write_ratio"], "at least 2", lambda v: v >= 2),
        ("pull-down over access at tt_1p20V_27C", picked["tt_1p20V_27C"]["read_ratio"], "at least 1.5", lambda v: v >= 1.5),
        ("leakage at ff_1p32V_85C, nA", picked["ff_1p32V_85C"]["leakage"] * 1e9, "at most 7", lambda v: v <= 7),
    ]
    for label, value, bar, holds in checks:
        print(f"  {label}: {value:.3f} ({bar}, {'met' if holds(value) else 'NOT met'})")
    write_csv(
        OUTPUT / "cell_ratios.csv",
        ["corner", "access_over_pullup", "pulldown_over_access", "write_q_v", "trip_v", "read_q_v", "leakage_na"],
        [[cell["corner"], f"{cell['write_ratio']:.4g}", f"{cell['read_ratio']:.4g}", f"{cell['write_q']:.4g}",
          f"{cell['trip']:.4g}", f"{cell['read_q']:.4g}", f"{cell['leakage'] * 1e9:.4g}"] for cell in cells],
    )


# Plots

def plot_devices(tables, lengths):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, kind in zip(axes, ("nmos", "pmos")):
        for length in lengths:
            table = tables[kind, length]
            keep = (table["id_per_um"] > 1e-10) & (numpy.arange(len(table["vgs"])) > 1)
            axis.semilogx(table["id_per_um"][keep] * 1e6, table["gm_id"][keep], label=f"L {length:g} um")
        axis.set_title(f"sg13_lv_{kind}, tt_1p20V_27C, VDS 0.6 V", fontsize=9)
        axis.set_xlabel("ID/W (uA/um)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "sizing_gm_id.png", dpi=80)
    plt.close(figure)

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, kind in zip(axes, ("nmos", "pmos")):
        for length in lengths:
            table = tables[kind, length]
            # Skip weak inversion, where the gds difference is lost in the solver tolerance
            keep = table["id_per_um"] > 0.05e-6
            axis.plot(table["gm_id"][keep], table["gain"][keep], label=f"L {length:g} um")
        axis.set_title(f"sg13_lv_{kind}, tt_1p20V_27C, VDS 0.6 V", fontsize=9)
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_yscale("log")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gm/gds")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "sizing_gain.png", dpi=80)
    plt.close(figure)


def plot_delay(delays, widths):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    typical = delays["tt_1p20V_27C"]
    for width in widths:
        rows = [row for row in typical if row[0] == width]
        axes[0].plot([row[2] for row in rows], [row[5] for row in rows], marker="o", label=f"Wn {width:g} um")
    axes[0].set_title("tt_1p20V_27C by NMOS width", fontsize=9)
    middle = widths[len(widths) // 2]
    for corner, rows in delays.items():
        rows = [row for row in rows if row[0] == middle]
        axes[1].plot([row[2] for row in rows], [row[5] for row in rows], marker="o", label=corner)
    axes[1].set_title(f"Wn {middle:g} um by corner", fontsize=9)
    for axis in axes:
        axis.set_xlabel("fan-out")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    axes[0].set_ylabel("mean inverter delay (ps)")
    figure.tight_layout()
    figure.savefig(DOC / "sizing_delay.png", dpi=80)
    plt.close(figure)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Sweep sg13_lv devices, inverter delay and the 6T cell ratios.")
    parser.add_argument("--access", type=dimensions, default=(0.15, 0.2), help="access W/L in um (0.15/0.2, as in sram_cell)")
    parser.add_argument("--pull-down", type=dimensions, default=(0.3, 0.13), help="pull-down W/L in um (0.3/0.13)")
    parser.add_argument("--pull-up", type=dimensions, default=(0.15, 0.4), help="pull-up W/L in um (0.15/0.4)")
    parser.add_argument("--quick", action="store_true", help="fewer lengths, sizes, fan-outs and corners")
    parser.add_argument("--cell-only", action="store_true", help="print the cell ratios alone")
    options = parser.parse_args()

    OUTPUT.mkdir(parents=True, exist_ok=True)
    DOC.mkdir(exist_ok=True)
    lengths = (0.13, 0.5) if options.quick else LENGTHS
    step = 0.02 if options.quick else 0.005
    widths = (0.3, 1.2) if options.quick else (0.3, 0.6, 1.2, 2.4)
    fanouts = (1, 4) if options.quick else (1, 2, 4, 8)
    delay_corners = ("tt_1p20V_27C",) if options.quick else ("tt_1p20V_27C", "ss_1p08V_m40C", "ff_1p32V_85C")
    cell_corners = CELL_CORNERS[:3] if options.quick else CELL_CORNERS

    if not options.cell_only:
        # Sweep devices
        tables = {}
        for corner in ("tt_1p20V_27C", "sf_1p08V_m40C", "ff_1p32V_85C"):
            print(f"Sweeping NMOS and PMOS at {corner}", flush=True)
            tables[corner] = sweep_devices(corner, lengths, step)
            save_devices(corner, tables[corner])
        for corner, table in tables.items():
            report_devices(corner, table, lengths)

        # Time inverters
        delays = {}
        for corner in delay_corners:
            print(f"Timing inverters at {corner}", flush=True)
            delays[corner] = sweep_delay(corner, widths, fanouts)
            report_delay(corner, delays[corner])

        # Draw plots
        print("Writing plots to doc/", flush=True)
        plot_devices(tables["tt_1p20V_27C"], lengths)
        plot_delay(delays, widths)

    # Check the cell
    cells = []
    for corner in cell_corners:
        print(f"Simulating the cell at {corner}", flush=True)
        cells.append(cell_figures(corner, options.access, options.pull_down, options.pull_up))
    report_cell(cells, options.access, options.pull_down, options.pull_up)
    print(f"Tables in {OUTPUT.relative_to(ROOT)}, CPU time {cpu_seconds():.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError) as error:
        sys.exit(f"sizing failed: {error}")
