"""Write time of the column, with and without cell-supply collapse, and the collapse floor."""

import resource
import sys

import numpy

from krecalram import loads
from krecalram.deck import TIMING_REGISTERS, column_flat_here, control_ic, flat_names, stdcells_path
from krecalram.measure import MeasureError, collapse_gain_pct, crossing, pulse_width
from krecalram.spice import SpiceError, read_wrdata, run_ngspice, signoff_environment as environment

CLOCK_EDGE = 0.2e-9
# START rises before this at every corner; a pulse at this time then gives the
# PULSE source's own delay
START_BY = 2.0e-9
# In the macro the pulse generator raises PULSE well after START (about 0.4 ns
# at tt, from its replica leg), and COLLAPSE leads the WL by that much more. A
# run of the control and the pulse generator, whose bias settles over its first
# cycle, gives that delay at the corner, and every trial's PULSE source is set
# to rise that long after START.
BIAS_CYCLE = 20e-9
# each trial runs this long after the WL falls
AFTER_WL = 0.53e-9
EDGE = 30e-12
LOW_PULSE = 40e-12
HIGH_PULSE = 0.8e-9
REL_TOL = 0.005
# the macro has 16 columns, two of them here
OTHER_COLUMNS = 14
# the row's and the control's nets that each column loads, by probed net
LOADED = {"wl": "wl0", "pre_b": "pre_b", "we_int": "we", "collapse": "collapse", "sae": "sae", "skew": "skew"}
# each mode's name and whether its write collapses the cell supply (CAL low)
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
        "* row 0 selected by the registered address",
        f"xdec ar0 ar1 ar2 ar3 pulse {WL_PORTS} vdd 0 row_decoder",
    ]
    control = ["  alter @vpulse[pwl] = [ 0 0 $&pstart 0 $&t_rise $&vdd $&t_fall $&vdd $&t_low 0 ]"]
    return netlist, control, "pulse"


def pulse_start_deck(header, netlist, vdd, column):
    """The control and the pulse generator in a collapsed write at code 0, the row and control lines loaded."""
    ctl_ports = ("clk high high low low low low low low low low pend ar0 ar1 ar2 ar3 cr0 cr1 cr2 ck ckb "
                 "act start pre_b we collapse sae skew vdd 0")
    lines = [
        "tdw: the pulse generator's delay from START to PULSE",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells_path()}",
        "* pulse_steps' settings: reltol 1e-4 without KLU loses the operating point at ss",
        ".option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-5 klu",
        "",
        f"vdd vdd 0 {vdd:g}",
        "vzero zero 0 0",
        "xlow low zero vdd 0 sg13g2_buf_1",
        f"vone one 0 {vdd:g}",
        "xhigh high one vdd 0 sg13g2_buf_1",
        "* the access one cycle after BIAS_EN rises, which it does after the operating point",
        f"vbias bias_in 0 pwl(0 0 {EDGE:g} 0 {2 * EDGE:g} {vdd:g})",
        "xbias bias_en bias_in vdd 0 sg13g2_buf_2",
        f"vclk clk_in 0 pwl(0 0 {BIAS_CYCLE:g} 0 {BIAS_CYCLE + EDGE:g} {vdd:g})",
        "xclk clk clk_in vdd 0 sg13g2_buf_8",
        f"xctl {ctl_ports} control_timing",
        "xpg start act bias_en cr0 cr1 cr2 pulse pend vdd 0 pulse_gen",
        f"xdec ar0 ar1 ar2 ar3 pulse {WL_PORTS} vdd 0 row_decoder",
        "",
        "* the 16 columns on the row and the control lines, as probed, and their data registers on the clock",
    ]
    lines += loads.load_lines(column, 16, LOADED)
    lines += [f"cload_{net} {net} 0 {16 * loads.CLOCK_LOAD_PER_REGISTER:.4g}" for net in ("ck", "ckb")]
    lines += control_ic("xctl", TIMING_REGISTERS)
    lines += [
        "",
        ".control",
        "save v(start) v(pulse)",
        f"tran 20p {BIAS_CYCLE + 3e-9:g} 0 0.5n",
        f"meas tran start_up when v(start)={vdd / 2:g} rise=1 from={BIAS_CYCLE:g}",
        f"meas tran pulse_up when v(pulse)={vdd / 2:g} rise=1 from={BIAS_CYCLE:g}",
        "let delay = pulse_up - start_up",
        "echo result pulse_start $&delay",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pulse_start(header, netlist, vdd, column, folder):
    """The pulse generator's delay from START's rise to PULSE's, each at half VDD."""
    path = folder / "pulse_start.sp"
    path.write_text(pulse_start_deck(header, netlist, vdd, column))
    found = results(run_ngspice(path, folder))
    if not 0 < found.get("pulse_start", -1) < 2e-9:
        raise MeasureError(f"the pulse generator's start delay came out as {found.get('pulse_start')}")
    return found["pulse_start"]


def cell_states(column, selected_q, vdd):
    """.ic lines holding cell 0 at selected_q and the other rows in a checkerboard."""
    lines = []
    for row in range(16):
        q = selected_q if row == 0 else row % 2
        lines.append(f".ic v({column}.xcell{row}.q)={q * vdd:g} v({column}.xcell{row}.qb)={(1 - q) * vdd:g}")
    return lines


def netlist_lines(header, netlist, vdd, column):
    """Two columns written on one WL, timed by the control, with the other columns' probed loads."""
    ctl_ports = ("clk high high cal low low low low low low low pend ar0 ar1 ar2 ar3 cr0 cr1 cr2 ck ckb "
                 "act start pre_b we collapse sae skew vdd 0")
    lines = [
        "tdw: write time of one column",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells_path()}",
        ".option method=gear reltol=1e-4",
        "",
        f"vdd vdd 0 {vdd:g}",
        "",
        "* drive the inputs through kit buffers: EN and WE high, address and code low",
        "vzero zero 0 0",
        "xlow low zero vdd 0 sg13g2_buf_1",
        f"vone one 0 {vdd:g}",
        "xhigh high one vdd 0 sg13g2_buf_1",
        f"vclk clk_in 0 pwl(0 0 {CLOCK_EDGE:g} 0 {CLOCK_EDGE + EDGE:g} {vdd:g})",
        "xclk clk clk_in vdd 0 sg13g2_buf_8",
        "* CAL low for a write with collapse, high for one without",
        "vcal cal_in 0 pwl(0 0 1n 0)",
        "xcal cal cal_in vdd 0 sg13g2_buf_2",
        "",
        "* the pulse end into the control, from a source edge at the end of the WL pulse's source",
        "vpend pend_in 0 pwl(0 0 1n 0)",
        "xpend pend pend_in vdd 0 sg13g2_buf_1",
        "",
        "* the control's timing",
        f"xctl {ctl_ports} control_timing",
    ] + wl_drive()[0] + [
        "",
        "* write 1 over 0 and 0 over 1 on the same WL",
        f"xone {WL_PORTS} pre_b we collapse sae skew high q_one vdd 0 sram_column",
        f"xzero {WL_PORTS} pre_b we collapse sae skew low q_zero vdd 0 sram_column",
        "",
        "* load Q with a flop input and its wire",
        "xflop_one nc_one ncb_one low q_one high vdd 0 sg13g2_dfrbp_1",
        "cq_one q_one 0 10f",
        "xflop_zero nc_zero ncb_zero low q_zero high vdd 0 sg13g2_dfrbp_1",
        "cq_zero q_zero 0 10f",
        "",
        f"* the other {OTHER_COLUMNS} columns on the row and the control lines, as probed, and the",
        "* 16 data registers on the clock",
    ]
    lines += loads.load_lines(column, OTHER_COLUMNS, LOADED)
    lines += [f"cload_{net} {net} 0 {16 * loads.CLOCK_LOAD_PER_REGISTER:.4g}" for net in ("ck", "ckb")]
    lines.append("")

    # Start every latch from a known state
    lines += cell_states("xone", 0, vdd) + cell_states("xzero", 1, vdd)
    lines += [".ic v(xone.xsense.ql)=0 v(xone.xsense.qlb)={0} v(xzero.xsense.ql)=0 v(xzero.xsense.qlb)={0}".format(f"{vdd:g}")]
    lines += control_ic("xctl", TIMING_REGISTERS)
    lines.append("")

    saved = [wl_drive()[2], "wl0", "collapse", "start", "xone.vddc", "xzero.vddc"]
    for column_name in ("xone", "xzero"):
        saved += [f"{column_name}.xcell{row}.q" for row in range(16)] + [f"{column_name}.xcell0.qb"]
    lines += [".save " + " ".join(f"v({name})" for name in saved), ""]
    return [flat_names(line, column_flat_here()) for line in lines]


def trial_lines(label):
    """Control lines that set the sources for the PULSE width in `width`, CAL at `cal_level`, and run one write.

    The control raises PRE_B, WE_INT and (with CAL low) COLLAPSE from the
    clock, and ends the collapse from PEND, which rises where the PULSE
    source falls.
    """
    return [
        "  let t_rise = pstart + edge",
        "  let t_fall = pstart + width",
        "  let t_low = t_fall + edge",
        f"  let stop = t_fall + fall_delay + {AFTER_WL}",
    ] + wl_drive()[1] + [
        "  alter @vpend[pwl] = [ 0 0 $&t_fall 0 $&t_low $&vdd ]",
        "  alter @vcal[pwl] = [ 0 $&cal_level 1n $&cal_level ]",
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


def deck(header, netlist, vdd, column, guesses, generator_delay):
    """One session: a bisection of the PULSE width for each collapse setting.

    Each trial's PULSE rises `generator_delay` after the control's START, as
    the pulse generator raises it in the macro.
    """
    lines = netlist_lines(header, netlist, vdd, column) + guesses + [""]
    edge = wl_drive()[2]
    save = f"wrdata {{0}}.txt v({edge}) v(wl0) v(collapse) v(xone.vddc) v(xone.xcell0.q) v(xzero.xcell0.q)"
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"let vdd = {vdd:g}",
        f"let edge = {EDGE}",
        "let fall_delay = 100p",
        "let pstart = 0",
        "let cal_level = 0",
        "",
        "* START, and the PULSE source's delay from a pulse at START_BY, time every trial's pulse",
        f"let pstart = {START_BY}",
        f"let width = {HIGH_PULSE}",
    ] + trial_lines("timing")[:4] + wl_drive()[1] + [
        f"tran 20p {START_BY + 0.5e-9}",
        f"meas tran start_up when v(start)={vdd / 2:g} rise=1",
        f"meas tran pulse_up when v({wl_drive()[2]})={vdd / 2:g} rise=1",
        "let source_delay = pulse_up - pstart",
        "echo result start_up $&start_up",
        "echo result source_delay $&source_delay",
        f"let pstart = start_up + {generator_delay} - source_delay",
        "echo result pstart $&pstart",
        "destroy all",
        "",
    ]
    for label, collapse in MODES:
        lines += [
            f"* bisect with collapse={collapse}",
            f"let cal_level = {1 - collapse} * vdd",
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
        "let cal_level = 0",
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
    print("tdw: probing one extracted column's loads", flush=True)
    probed = loads.probed([header, netlist], vdd, folder)
    print(f"tdw: loads of one column, rising/falling, fF: {loads.describe(probed)}", flush=True)
    column = loads.column_loads([header, netlist], vdd, folder)
    print("tdw: the pulse generator's delay from START to PULSE", flush=True)
    generator_delay = pulse_start(header, netlist, vdd, column, folder)
    print(f"tdw: PULSE rises {generator_delay * 1e12:.0f} ps after START at code 0", flush=True)
    path = folder / "tdw.sp"
    print("tdw: finding the starting state", flush=True)
    guesses = loads.start_guesses(netlist_lines(header, netlist, vdd, column), folder)
    path.write_text(flat_names(deck(header, netlist, vdd, column, guesses, generator_delay), column_flat_here()))
    print("tdw: bisecting the PULSE width with and without collapse", flush=True)
    log = run_ngspice(path, folder)
    found = results(log)

    if not 0 < found.get("start_up", START_BY) < START_BY:
        raise MeasureError(f"the control's START did not rise before {START_BY * 1e9:g} ns")
    if not 0 < found.get("pstart", -1) < START_BY:
        raise MeasureError(f"the PULSE source's start came out as {found.get('pstart')}")
    print(f"tdw: START rose {(found['start_up'] - CLOCK_EDGE) * 1e12:.0f} ps after the clock source's edge, "
          f"the PULSE source {found['source_delay'] * 1e12:.0f} ps before PULSE", flush=True)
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
