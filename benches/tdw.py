"""Write time of the column, with and without cell-supply collapse, and the collapse floor.

With --floor-only the bench runs the timing run and the collapse floor's
held write alone, without the two bisections.

Two columns at the far end of row 0's WL are written on one WL, one 1 over 0
and one 0 over 1, so every trial writes both ways. The WL comes through the
macro's own pulse generator, former and row decoder, with the end detector's
timing node taken from a source edge (krecalram/timed_end.py), so that the
pulse can be bisected; the control's own timing block raises PRE_B, WE_INT
and COLLAPSE and ends the collapse from the generator's PEND. TDW is the
far-end WL width, at half VDD, of the shortest pulse that flips both cells.
"""

import resource
import sys

import numpy

from krecalram import loads
from krecalram.deck import TIMING_REGISTERS, column_flat_here, control_ic, flat_names, stdcells_path
from krecalram.measure import MeasureError, collapse_gain_pct, crossing, pulse_width
from krecalram.spice import SpiceError, read_wrdata, run_ngspice, signoff_environment as environment
from krecalram.timed_end import pulse_gen_timed_end

CLOCK_EDGE = 0.2e-9
EDGE = 30e-12
# START and PULSE rise before this after the clock edge at every corner
LATE_END = 2.5e-9
# the end edge's place after PULSE rises for the widest write, under the
# maximum width and over the longest TDW at every corner
HIGH_END = 0.6e-9
# each trial runs this long after the end edge
AFTER_END = 0.8e-9
# An end edge this long before the end path's own delay ahead of PULSE's
# rise leaves no WL pulse
NO_PULSE_GUARD = 20e-12
# The bisection stops when the passing and failing ends are this close, so
# the shortening is known within about 0.15 points
END_TOL = 0.2e-12
# the WL is a short pulse through slow edges at ss, so the time step stays short
MAX_STEP = 20e-12
# the macro has 16 columns, two of them here at the far end of the WL, 8 at its near end
OTHER_FAR = 6
NEAR = 8
# the WL wire, near half to far half, as in the macro
WL_WIRE = 6
# the control's nets that each other column loads, by probed net
LOADED = {"pre_b": "pre_b", "we_int": "we", "collapse": "collapse", "sae": "sae", "skew": "skew"}
# each mode's name and whether its write collapses the cell supply (CAL low)
MODES = (("collapse", 1), ("plain", 0))
# The collapse floor is read on a collapsed write whose WL is held this long,
# over the pulse generator's maximum width (2.7 ns at ss by its netlist's
# sizing note); that deck's generator has its maximum width held off
FLOOR_PULSE = 3e-9
PULSE_GEN = "pulse_gen_timed_end"
WL_PORTS = " ".join(["wl0_far"] + [f"wlu{row}" for row in range(1, 16)])


def netlist_lines(header, netlist, vdd, column, max_width=True):
    """Two columns written on one WL, timed by the control, with the other columns' probed loads."""
    # EN and WE high, row 0, code 0 (the end is set at the detector); CAL from its source
    ctl_ports = ("clk high high cal low low low low low low low pend ar0 ar1 ar2 ar3 cr0 cr1 cr2 ck ckb "
                 "act start pre_b we collapse sae skew vdd 0")
    lines = [
        "tdw: write time of one column",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells_path()}",
        "* KLU: without it the operating point with the pulse generator fails at ss",
        ".option method=gear reltol=1e-4 klu",
        "",
    ] + pulse_gen_timed_end(netlist, PULSE_GEN, max_width=max_width) + [
        "",
        f"vdd vdd 0 {vdd:g}",
        "",
        "* drive the inputs through kit buffers: EN, WE and BIAS_EN high, address and code low",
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
        "* the pulse generator, its end detector on a source edge",
        f"vxend xend_in 0 pwl(0 {vdd:g} 1n {vdd:g})",
        "xxend xend xend_in vdd 0 sg13g2_buf_1",
        f"xpg start act high cr0 cr1 cr2 xend pulse pend vdd 0 {PULSE_GEN}",
        "",
        "* the control's timing",
        f"xctl {ctl_ports} control_timing",
        "",
        "* row 0 selected by the registered address, its WL wire and the other columns' gates",
        f"xdec ar0 ar1 ar2 ar3 pulse wl0 {WL_PORTS.split(' ', 1)[1]} vdd 0 row_decoder",
        f"rwl0 wl0 wl0_far {WL_WIRE}",
        f"cwl_near wl0 0 {NEAR * column['wl']:.4g}",
        f"cwl_far wl0_far 0 {OTHER_FAR * column['wl']:.4g}",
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
        f"* the other {OTHER_FAR + NEAR} columns on the control lines, as probed, and the 16 data",
        "* registers on the clock",
    ]
    lines += loads.load_lines(column, OTHER_FAR + NEAR, LOADED)
    lines += [f"cload_{net} {net} 0 {16 * loads.CLOCK_LOAD_PER_REGISTER:.4g}" for net in ("ck", "ckb")]
    lines.append("")

    # Start every latch from a known state
    lines += cell_states("xone", 0, vdd) + cell_states("xzero", 1, vdd)
    lines += [".ic v(xone.xsense.ql)=0 v(xone.xsense.qlb)={0} v(xzero.xsense.ql)=0 v(xzero.xsense.qlb)={0}".format(f"{vdd:g}")]
    lines += control_ic("xctl", TIMING_REGISTERS)
    lines.append("")

    saved = ["pulse", "wl0", "wl0_far", "collapse", "start", "xone.vddc", "xzero.vddc"]
    for column_name in ("xone", "xzero"):
        saved += [f"{column_name}.xcell{row}.q" for row in range(16)] + [f"{column_name}.xcell0.qb"]
    lines += [".save " + " ".join(f"v({name})" for name in saved), ""]
    return [flat_names(line, column_flat_here()) for line in lines]


def cell_states(column, selected_q, vdd):
    """.ic lines holding cell 0 at selected_q and the other rows in a checkerboard."""
    lines = []
    for row in range(16):
        q = selected_q if row == 0 else row % 2
        lines.append(f".ic v({column}.xcell{row}.q)={q * vdd:g} v({column}.xcell{row}.qb)={(1 - q) * vdd:g}")
    return lines


def trial_lines(label):
    """Control lines that end the pulse `width` after PULSE rises, CAL at `cal_level`, and run one write.

    The control raises PRE_B, WE_INT and (with CAL low) COLLAPSE from the
    clock, and ends the collapse from the generator's PEND.
    """
    return [
        "  let t_end = t_pulse + width",
        "  let t_low = t_end + edge",
        f"  let stop = t_end + {AFTER_END}",
        "  alter @vxend[pwl] = [ 0 $&vdd $&t_end $&vdd $&t_low 0 ]",
        "  alter @vcal[pwl] = [ 0 $&cal_level 1n $&cal_level ]",
        f"  tran 20p $&stop 0 {MAX_STEP:g}",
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


def control_start(vdd, cal_level):
    """The control section's opening: wrdata's format, the supply, the edge and CAL's level."""
    return [".control", "set wr_singlescale", "set wr_vecnames", f"let vdd = {vdd:g}", f"let edge = {EDGE}",
            f"let cal_level = {cal_level}"]


def deck(lines, vdd, modes=None):
    """One session: the timing run, then a bisection of the pulse's end for each collapse setting in `modes`."""
    modes = MODES if modes is None else modes
    save = "wrdata {0}.txt v(pulse) v(wl0_far) v(collapse) v(xone.vddc) v(xone.xcell0.q) v(xzero.xcell0.q)"
    lines = list(lines) + control_start(vdd, "vdd") + [
        "let low = 0",
        "let high = 0",
        "let steps = 0",
        "",
        "* the timing run: a late end, which times PULSE's rise",
        "let t_pulse = 0",
        f"let width = {CLOCK_EDGE + LATE_END:g}",
    ] + trial_lines("timing") + [
        f"meas tran start_up when v(start)={vdd / 2:g} rise=1",
        f"meas tran pulse_up when v(pulse)={vdd / 2:g} rise=1",
        "echo result start_up $&start_up",
        "echo result pulse_up $&pulse_up",
        "let t_pulse = pulse_up",
        "destroy all",
        "",
    ]
    for label, collapse in modes:
        lines += [
            f"* bisect with collapse={collapse}: the widest write must flip both cells, and times the",
            "* end path, so that an end which leaves no pulse bounds the bisection from below",
            f"let cal_level = {1 - collapse} * vdd",
            f"let high = {HIGH_END:g}",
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
            f"    meas tran pulse_down when v(pulse)={vdd / 2:g} fall=1",
            f"    let low = t_end - pulse_down - {NO_PULSE_GUARD}",
            f"    echo result {label}_no_pulse $&low",
            "    let width = (low + high) / 2",
            "  else",
            "    if flipped = 1",
            "      let high = width",
            "      " + save.format(label),
        ]
        lines += disturbed_lines(vdd, "      ")
        lines += [
            f"      echo result {label}_disturbed $&disturbed",
            "    else",
            "      let low = width",
            "    end",
            f"    if high - low < {END_TOL}",
            f"      echo result {label}_end $&high",
            f"      echo result {label}_low $&low",
            "      break",
            "    end",
            "    let width = (low + high) / 2",
            "  end",
            "  let steps = steps + 1",
            "  destroy all",
            "end",
            f"echo result {label}_steps $&steps",
            "",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def floor_deck(lines, vdd, pulse_up):
    """A collapsed write whose pulse ends FLOOR_PULSE after PULSE rises, the generator's maximum width held off."""
    lines = list(lines) + control_start(vdd, 0) + [
        f"let t_pulse = {pulse_up:g}",
        f"let width = {FLOOR_PULSE:g}",
    ] + trial_lines("floor") + [
        "echo result floor_flipped $&flipped",
    ]
    lines += disturbed_lines(vdd, "")
    lines += [f"meas tran floor_wl trig v(wl0_far) val={vdd / 2:g} rise=1 targ v(wl0_far) val={vdd / 2:g} fall=1",
              "echo result floor_wl $&floor_wl",
              "echo result floor_disturbed $&disturbed",
              "wrdata floor.txt v(wl0_far) v(collapse) v(xone.vddc) v(xzero.vddc)",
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
    """Far-end WL width of the last passing trial, its peak, and how long COLLAPSE led the WL."""
    waves = read_wrdata(path, ["wl0_far", "collapse", "xone.vddc"])
    half = 0.5 * vdd
    width = pulse_width(waves["time"], waves["wl0_far"], half)
    rise = crossing(waves["time"], waves["wl0_far"], half, "rise")
    try:
        lead = rise - crossing(waves["time"], waves["collapse"], half, "rise")
        level = float(numpy.interp(rise, waves["time"], waves["xone.vddc"]))
    except MeasureError:
        lead, level = None, None
    return width, float(waves["wl0_far"].max()), lead, level


def run(path, text, folder):
    path.write_text(flat_names(text, column_flat_here()))
    return results(run_ngspice(path, folder))


def main():
    floor_only = "--floor-only" in sys.argv[1:]
    header, netlist, folder, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)
    print("tdw: probing one extracted column's loads", flush=True)
    probed = loads.probed([header, netlist], vdd, folder)
    print(f"tdw: loads of one column, rising/falling, fF: {loads.describe(probed)}", flush=True)
    column = loads.column_loads([header, netlist], vdd, folder)
    lines = netlist_lines(header, netlist, vdd, column)
    print("tdw: finding the starting state", flush=True)
    guesses = loads.start_guesses(lines, folder)
    if floor_only:
        # the timing run alone, which the held write's pulse is placed from
        print("tdw: timing PULSE's rise", flush=True)
        found = run(folder / "tdw.sp", deck(lines + guesses + [""], vdd, modes=()), folder)
    else:
        print("tdw: bisecting the pulse's end with and without collapse", flush=True)
        found = run(folder / "tdw.sp", deck(lines + guesses + [""], vdd), folder)

    if not 0 < found.get("start_up", 0) < found.get("pulse_up", 0) < CLOCK_EDGE + LATE_END:
        raise MeasureError(f"PULSE did not rise after START within {LATE_END * 1e9:g} ns of the clock")
    print(f"tdw: START rose {(found['start_up'] - CLOCK_EDGE) * 1e12:.0f} ps after the clock source's edge, "
          f"PULSE {(found['pulse_up'] - found['start_up']) * 1e12:.0f} ps after START", flush=True)
    for label in () if floor_only else ("collapse", "plain"):
        if found.get(f"{label}_top_fails"):
            raise MeasureError(f"no write with {label} even with the end {HIGH_END * 1e9:g} ns after PULSE rose")
        if f"{label}_end" not in found:
            raise MeasureError(f"the bisection with {label} did not converge")
        if found[f"{label}_low"] <= found[f"{label}_no_pulse"]:
            raise MeasureError(f"the write with {label} passed down to a pulse that the end edge left out")
        if found.get(f"{label}_disturbed", 0) > 0:
            raise MeasureError(f"{found[f'{label}_disturbed']:.0f} unselected cells lost their data with {label}")

    tdw = {}
    for label, collapse in () if floor_only else MODES:
        tdw[label], peak, lead, level = wl_width(folder / f"{label}.txt", vdd)
        print(f"tdw: {label}: end edge {found[f'{label}_end'] * 1e12:.2f} ps after PULSE rose "
              f"(fails {found[f'{label}_low'] * 1e12:.2f} ps, {found[f'{label}_steps']:.0f} trials), "
              f"far WL {tdw[label] * 1e12:.2f} ps at half VDD, peak {peak:.3f} V", flush=True)
        if collapse:
            if lead is None or lead < 150e-12:
                raise MeasureError("COLLAPSE did not rise at least 150 ps before the WL")
            print(f"tdw: COLLAPSE led the WL by {lead * 1e12:.0f} ps, VDDC at the WL rise {level:.3f} V", flush=True)

    # vddc_floor_v: the lowest VDDC of either column while COLLAPSE is above
    # 90% of VDD, in a collapsed write whose WL is held FLOOR_PULSE. The falling
    # edge of COLLAPSE couples VDDC lower for a moment before the header turns
    # on; that dip is printed apart.
    print(f"tdw: a collapsed write with the WL held {FLOOR_PULSE * 1e9:g} ns", flush=True)
    lines = netlist_lines(header, netlist, vdd, column, max_width=False)
    floor_found = run(folder / "floor.sp", floor_deck(lines + guesses + [""], vdd, found["pulse_up"]), folder)
    if floor_found.get("floor_flipped") != 1:
        raise MeasureError(f"the collapsed write with a {FLOOR_PULSE * 1e9:g} ns WL did not flip the cells")
    if floor_found.get("floor_disturbed", 1) > 0:
        raise MeasureError(f"{floor_found.get('floor_disturbed')} unselected cells lost their data in the "
                           f"{FLOOR_PULSE * 1e9:g} ns collapsed write")
    if not floor_found.get("floor_wl", 0) > 0.9 * FLOOR_PULSE:
        raise MeasureError(f"the held WL was {floor_found.get('floor_wl', 0) * 1e9:.2f} ns wide, not "
                           f"{FLOOR_PULSE * 1e9:g} ns")
    waves = read_wrdata(folder / "floor.txt", ["collapse", "xone.vddc", "xzero.vddc"])
    vddc = numpy.minimum(waves["xone.vddc"], waves["xzero.vddc"])
    high = ((waves["time"] >= crossing(waves["time"], waves["collapse"], 0.9 * vdd, "rise"))
            & (waves["time"] <= crossing(waves["time"], waves["collapse"], 0.9 * vdd, "fall")))
    floor = float(vddc[high].min())
    print(f"tdw: VDDC lowest {floor:.3f} V while COLLAPSE is high in the {floor_found['floor_wl'] * 1e9:.2f} ns "
          f"collapsed write, {float(vddc.min()):.3f} V as COLLAPSE falls", flush=True)

    if not floor_only:
        # the shortening's bracket: each TDW lies within its bisection's last step
        # (the end edge and the far-end width move together)
        step = {label: found[f"{label}_end"] - found[f"{label}_low"] for label, _ in MODES}
        least = collapse_gain_pct(tdw["collapse"], tdw["plain"] - step["plain"])
        most = collapse_gain_pct(tdw["collapse"] - step["collapse"], tdw["plain"])
        print(f"tdw: shortening by collapse between {least:.2f} and {most:.2f}%", flush=True)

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
