"""Write time of the column, with and without cell-supply collapse, and the collapse floor."""

import resource
import sys

import numpy

from krecalram.deck import column_flat_here, flat_names, row_load_includes, stdcells_path
from krecalram.measure import MeasureError, collapse_gain_pct, crossing, pulse_width
from krecalram.spice import SpiceError, read_wrdata, run_ngspice, signoff_environment as environment

PULSE_START = 0.4e-9
COLLAPSE_LEAD = 0.3e-9
WINDOW_START = 50e-12
WINDOW_END = 0.1e-9
SETTLE = 0.4e-9
EDGE = 30e-12
LOW_PULSE = 40e-12
HIGH_PULSE = 0.8e-9
REL_TOL = 0.005
OTHER_COLUMNS = 14
MODES = (("collapse", 1), ("plain", 0))
# The collapse floor is read on a collapsed write whose WL is held this long,
# over the pulse generator's maximum width (2.7 ns at ss by its netlist's sizing note)
FLOOR_PULSE = 3e-9
WL_PORTS = " ".join(["wl0"] + [f"wlu{row}" for row in range(1, 16)])


def wl_drive():
    """The row decoder on row 0 and the WL pulse source.

    Returns the netlist lines, the control lines that set the pulse from
    `pstart` for `width`, and the net whose fall ends the pulse at the decoder.
    The pulse reaches the decoder through a kit buffer that drives the 16 row
    gates.
    """
    netlist = [
        "vpulse pulse_in 0 pwl(0 0 1n 0)",
        "* PULSE fans out to 16 row gates",
        "xpulse pulse pulse_in vdd 0 sg13g2_buf_16",
        "",
        "* row 0 selected",
        f"xdec low low low low pulse {WL_PORTS} vdd 0 row_decoder",
    ]
    control = ["  alter @vpulse[pwl] = [ 0 0 $&pstart 0 $&t_rise $&vdd $&t_fall $&vdd $&t_low 0 ]"]
    return netlist, control, "pulse"


def cell_states(column, selected_q, vdd):
    """.ic lines holding cell 0 at selected_q and the other rows in a checkerboard."""
    lines = []
    for row in range(16):
        q = selected_q if row == 0 else row % 2
        lines.append(f".ic v({column}.xcell{row}.q)={q * vdd:g} v({column}.xcell{row}.qb)={(1 - q) * vdd:g}")
    return lines


def netlist_lines(header, netlist, vdd):
    lines = [
        "tdw: write time of one column",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells_path()}",
    ] + row_load_includes(column_flat_here()) + [
        ".option method=gear reltol=1e-4",
        "",
        f"vdd vdd 0 {vdd:g}",
        "",
        "* drive the inputs through kit buffers",
        "vzero zero 0 0",
        "xlow low zero vdd 0 sg13g2_buf_1",
        f"vone one 0 {vdd:g}",
        "xhigh high one vdd 0 sg13g2_buf_1",
        "vpre pre_in 0 pwl(0 0 1n 0)",
        "xpre pre_b pre_in vdd 0 sg13g2_buf_4",
        "vwe we_in 0 pwl(0 0 1n 0)",
        "xwe we we_in vdd 0 sg13g2_buf_4",
        "vcol col_in 0 pwl(0 0 1n 0)",
        "xcol collapse col_in vdd 0 sg13g2_buf_4",
    ] + wl_drive()[0] + [
        "",
        "* write 1 over 0 and 0 over 1 on the same WL",
        f"xone {WL_PORTS} pre_b we collapse low low high q_one vdd 0 sram_column",
        f"xzero {WL_PORTS} pre_b we collapse low low low q_zero vdd 0 sram_column",
        "",
        "* load Q with a flop input and its wire",
        "xflop_one nc_one ncb_one low q_one high vdd 0 sg13g2_dfrbp_1",
        "cq_one q_one 0 10f",
        "xflop_zero nc_zero ncb_zero low q_zero high vdd 0 sg13g2_dfrbp_1",
        "cq_zero q_zero 0 10f",
        "",
        "* rest of the row on WL0, with its wire",
    ]
    for column in range(OTHER_COLUMNS):
        lines.append(f"xload{column} vdd vdd wl0 vdd vdd 0 sram_cell")
        lines.append(f"cwire{column} wl0 0 0.25f")
    lines.append("")

    # Start every latch from a known state
    lines += cell_states("xone", 0, vdd) + cell_states("xzero", 1, vdd)
    for column in range(OTHER_COLUMNS):
        lines.append(f".ic v(xload{column}.q)={vdd:g} v(xload{column}.qb)=0")
    lines += [".ic v(xone.xsense.ql)=0 v(xone.xsense.qlb)={0} v(xzero.xsense.ql)=0 v(xzero.xsense.qlb)={0}".format(f"{vdd:g}"), ""]

    saved = [wl_drive()[2], "wl0", "collapse", "xone.vddc", "xzero.vddc"]
    for column in ("xone", "xzero"):
        saved += [f"{column}.xcell{row}.q" for row in range(16)] + [f"{column}.xcell0.qb"]
    lines += [".save " + " ".join(f"v({name})" for name in saved), ""]
    return [flat_names(line, column_flat_here()) for line in lines]


def start_guesses(lines, folder):
    """.nodeset lines for every circuit node, from the starting state of one short transient.

    Every trial starts from the same state, and these guesses cut its operating point
    from about 300 Newton iterations to about 100.
    """
    path = folder / "start.sp"
    lines = [line for line in lines if not line.startswith(".save")]
    lines += [".control", "tran 1p 1p", "set filetype=ascii", "write start.raw all", ".endc", ".end", ""]
    path.write_text("\n".join(lines))
    run_ngspice(path, folder)
    raw = (folder / "start.raw").read_text()
    head, _, values = raw.partition("Values:")
    names = [line.split()[1] for line in head.splitlines() if line.startswith("\t")]
    numbers = values.split()
    if len(numbers) < len(names) + 1:
        raise SpiceError("start.raw holds no complete point")
    first = numbers[1:len(names) + 1]
    return [f".nodeset {name}={float(value):.6g}" for name, value in zip(names, first)
            if name.startswith("v(") and "#" not in name]


def trial_lines(label):
    """Control lines that set the sources for the PULSE width in `width` and run one write."""
    return [
        "  let t_rise = pstart + edge",
        "  let t_fall = pstart + width",
        "  let t_low = t_fall + edge",
        "  let c_fall = t_fall + fall_delay",
        "  let c_low = c_fall + edge",
        f"  let w_fall = c_fall + {WINDOW_END}",
        "  let w_low = w_fall + edge",
        f"  let stop = w_low + {SETTLE}",
    ] + wl_drive()[1] + [
        "  alter @vcol[pwl] = [ 0 0 $&c_start 0 $&c_high $&c_level $&c_fall $&c_level $&c_low 0 ]",
        f"  alter @vpre[pwl] = [ 0 0 {WINDOW_START} 0 {WINDOW_START + EDGE} $&vdd $&w_fall $&vdd $&w_low 0 ]",
        f"  alter @vwe[pwl] = [ 0 0 {WINDOW_START} 0 {WINDOW_START + EDGE} $&vdd $&w_fall $&vdd $&w_low 0 ]",
        "  tran 20p $&stop",
        "  let last = length(time) - 1",
        "  let one_ok = v(xone.xcell0.q)[last] - v(xone.xcell0.qb)[last]",
        "  let zero_ok = v(xzero.xcell0.qb)[last] - v(xzero.xcell0.q)[last]",
        "  let flipped = 0",
        "  if one_ok > 0",
        "    if zero_ok > 0",
        "      let flipped = 1",
        "    end",
        "  end",
        f"  echo trial {label} $&width $&flipped",
    ]


def deck(header, netlist, vdd, guesses):
    """One session: a bisection of the PULSE width for each collapse setting."""
    lines = netlist_lines(header, netlist, vdd) + guesses + [""]
    edge = wl_drive()[2]
    save = f"wrdata {{0}}.txt v({edge}) v(wl0) v(collapse) v(xone.vddc) v(xone.xcell0.q) v(xzero.xcell0.q)"
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"let vdd = {vdd:g}",
        f"let pstart = {PULSE_START}",
        f"let edge = {EDGE}",
        f"let c_start = {PULSE_START - COLLAPSE_LEAD}",
        f"let c_high = {PULSE_START - COLLAPSE_LEAD + EDGE}",
        "let fall_delay = 100p",
        "",
    ]
    for label, collapse in MODES:
        lines += [
            f"* bisect with collapse={collapse}",
            f"let c_level = {collapse} * vdd",
            f"let low = {LOW_PULSE}",
            f"let high = {HIGH_PULSE}",
            "let width = high",
            "let steps = 0",
            "while steps < 40",
        ]
        lines += trial_lines(label)
        lines += [
            "  if steps = 0",
            "    if flipped = 0",
            f"      echo result {label}_top_fails 1",
            "      break",
            "    end",
            f"    meas tran pulse_fall when v({edge})={vdd / 2:g} fall=1",
            f"    meas tran wl_fall when v(wl0)={vdd / 2:g} fall=1",
            "    let fall_delay = wl_fall - pulse_fall",
            "    echo result fall_delay $&fall_delay",
            "    " + save.format(label),
            "    let width = low",
            "  else",
            "    if steps = 1",
            "      if flipped = 1",
            f"        echo result {label}_bottom_passes 1",
            "        break",
            "      end",
            "    else",
            "      if flipped = 1",
            "        let high = width",
            "        " + save.format(label),
        ]
        lines += disturbed_lines(vdd, "        ")
        lines += [
            f"        echo result {label}_disturbed $&disturbed",
            "      else",
            "        let low = width",
            "      end",
            "    end",
            f"    if high - low < {REL_TOL} * high",
            f"      echo result {label}_pulse $&high",
            "      break",
            "    end",
            "    let width = sqrt(low * high)",
            "  end",
            "  let steps = steps + 1",
            "  destroy all",
            "end",
            "",
        ]
    lines += [
        f"* the collapse floor: a collapsed write with the WL held {FLOOR_PULSE * 1e9:g} ns",
        "let c_level = vdd",
        f"let width = {FLOOR_PULSE}",
    ]
    lines += trial_lines("floor")
    lines += [
        "echo result floor_flipped $&flipped",
    ]
    lines += disturbed_lines(vdd, "")
    lines += ["echo result floor_disturbed $&disturbed",
              "wrdata floor.txt v(wl0) v(collapse) v(xone.vddc) v(xzero.vddc)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def disturbed_lines(vdd, indent):
    """Control lines that count the unselected cells of both columns that lost their data."""
    lines = [f"{indent}let disturbed = 0"]
    for row in range(1, 16):
        q = row % 2
        for column in ("xone", "xzero"):
            node = f"v({column}.xcell{row}.q)[last]"
            check = f"{node} < {vdd / 2:g}" if q else f"{node} > {vdd / 2:g}"
            lines += [f"{indent}if {check}", f"{indent}  let disturbed = disturbed + 1", f"{indent}end"]
    return lines


def results(log):
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "result":
            found[fields[1]] = float(fields[2])
    return found


def wl_width(path, vdd):
    """WL width at the far end of the last passing trial, and how long COLLAPSE led the WL."""
    waves = read_wrdata(path, ["wl0", "collapse", "xone.vddc"])
    half = 0.5 * vdd
    width = pulse_width(waves["time"], waves["wl0"], half)
    rise = crossing(waves["time"], waves["wl0"], half, "rise")
    try:
        lead = rise - crossing(waves["time"], waves["collapse"], half, "rise")
        level = float(numpy.interp(rise, waves["time"], waves["xone.vddc"]))
    except MeasureError:
        lead, level = None, None
    return width, lead, level


def main():
    header, netlist, folder, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "tdw.sp"
    print("tdw: finding the starting state", flush=True)
    guesses = start_guesses(netlist_lines(header, netlist, vdd), folder)
    path.write_text(flat_names(deck(header, netlist, vdd, guesses), column_flat_here()))
    print("tdw: bisecting the PULSE width with and without collapse", flush=True)
    log = run_ngspice(path, folder)
    found = results(log)

    for label in ("collapse", "plain"):
        if found.get(f"{label}_top_fails"):
            raise MeasureError(f"no write with {label} even at a {HIGH_PULSE * 1e12:.0f} ps PULSE")
        if found.get(f"{label}_bottom_passes"):
            raise MeasureError(f"the write with {label} already passes at a {LOW_PULSE * 1e12:.0f} ps PULSE")
        if f"{label}_pulse" not in found:
            raise MeasureError(f"the bisection with {label} did not converge")
        if found.get(f"{label}_disturbed", 0) > 0:
            raise MeasureError(f"{found[f'{label}_disturbed']:.0f} unselected cells lost their data with {label}")

    tdw = {}
    for label, collapse in MODES:
        tdw[label], lead, level = wl_width(folder / f"{label}.txt", vdd)
        print(f"tdw: {label}: PULSE {found[f'{label}_pulse'] * 1e12:.1f} ps, far WL {tdw[label] * 1e12:.1f} ps", flush=True)
        if collapse:
            if lead is None or lead < 150e-12:
                raise MeasureError("COLLAPSE did not rise at least 150 ps before the WL")
            print(f"tdw: COLLAPSE led the WL by {lead * 1e12:.0f} ps, VDDC at the WL rise {level:.3f} V", flush=True)

    # vddc_floor_v: the lowest VDDC of either column while COLLAPSE is above
    # 90% of VDD, in a collapsed write whose WL is held FLOOR_PULSE. The falling
    # edge of COLLAPSE couples VDDC lower for a moment before the header turns
    # on; that dip is printed apart.
    if found.get("floor_flipped") != 1:
        raise MeasureError(f"the collapsed write with a {FLOOR_PULSE * 1e9:g} ns WL did not flip the cells")
    if found.get("floor_disturbed", 1) > 0:
        raise MeasureError(f"{found.get('floor_disturbed')} unselected cells lost their data in the "
                           f"{FLOOR_PULSE * 1e9:g} ns collapsed write")
    waves = read_wrdata(folder / "floor.txt", ["collapse", "xone.vddc", "xzero.vddc"])
    vddc = numpy.minimum(waves["xone.vddc"], waves["xzero.vddc"])
    high = ((waves["time"] >= crossing(waves["time"], waves["collapse"], 0.9 * vdd, "rise"))
            & (waves["time"] <= crossing(waves["time"], waves["collapse"], 0.9 * vdd, "fall")))
    floor = float(vddc[high].min())
    print(f"tdw: VDDC lowest {floor:.3f} V while COLLAPSE is high in the {FLOOR_PULSE * 1e9:g} ns "
          f"collapsed write, {float(vddc.min()):.3f} V as COLLAPSE falls", flush=True)

    print(f"tdw_collapse_ps = {tdw['collapse'] * 1e12:.2f}")
    print(f"tdw_plain_ps = {tdw['plain'] * 1e12:.2f}")
    print(f"collapse_gain_pct = {collapse_gain_pct(tdw['collapse'], tdw['plain']):.2f}")
    print(f"vddc_floor_v = {floor:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"tdw: ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, MeasureError, OSError) as error:
        print(f"tdw failed: {error}", file=sys.stderr)
        sys.exit(1)
