"""Designed offset of the sense amplifier with each calibration skew device on.

Two columns read row 0 on one WL: one holds 1 and expects 1, so the skew device
on its BL steps, the other holds 0 and expects 0, so the one on its BLB steps.
The control's own timing block (control_timing) raises SKEW and SAE from the
pulse end, with its registers clocked by CLK through a kit buffer, CAL and a
read registered, each column's D from its own data register, and the loads of
the other 14 columns, probed from the extracted column, on the row and the
control lines. The split that flips each latch
against its step is bisected over the WL pulse width; the offset is the split
at SAE of a read at that width with CAL low, so with no step.
"""

import argparse
import resource
import sys

from krecalram import loads
from krecalram.deck import TIMING_REGISTERS, column_flat_here, control_ic, flat_names, stdcells_path
from krecalram.measure import MeasureError, crossing, split_at_sae
from krecalram.spice import SpiceError, read_wrdata, run_ngspice, signoff_environment as environment

CLOCK_EDGE = 0.2e-9
# The first read starts its WL pulse this late, after START at every corner;
# the others start it where START rises
TOP_PULSE_START = 2.0e-9
EDGE = 30e-12
LOW_PULSE = 35e-12
HIGH_PULSE = 0.3e-9
# the first read runs this long after the pulse end, to time the cycle's end
FIRST_TAIL = 2.5e-9
# the reads without the step stop this long after SAE rises
AFTER_SAE = 50e-12
SPLIT_TOL = 0.5e-3
# the designed offset, 50 mV at 1.2 V, and how many reads may aim at it
EXPECTED_OFFSET_PER_VOLT = 0.050 / 1.2
AIMED = 8
AIM_STEP = 0.001
# the macro has 16 columns, two of them here
COLUMNS_HERE = 2
OTHER_HERE = 16 - COLUMNS_HERE
# the row's and the control's nets that each other column loads, by probed net
LOADED = {"wl": "wl0", "pre_b": "pre_b", "we_int": "we_int", "collapse": "collapse", "sae": "sae", "skew": "skew"}
# an AC probe of the bitline at this frequency, for its capacitance
PROBE_FREQUENCY = 1e9

# Each side: column, the data that its cell stores and D expects, and the sign of BL - BLB
SIDES = (("one", 1, 1), ("zero", 0, -1))
WL_PORTS = " ".join(["wl0"] + [f"wlu{row}" for row in range(1, 16)])


def wl_drive(address):
    """The row decoder on row 0 and the WL pulse source.

    Returns the netlist lines and the control lines that set the pulse from
    `pstart` for `width`. The pulse reaches the decoder through a kit buffer
    that drives the 16 row gates.
    """
    netlist = [
        "* WL pulse, through a kit buffer into the 16 row gates",
        "vpulse pulse_in 0 pwl(0 0 1n 0)",
        "xpulse pulse pulse_in vdd 0 sg13g2_buf_16",
        f"xdec {address} pulse {WL_PORTS} vdd 0 row_decoder",
    ]
    control = ["  alter @vpulse[pwl] = [ 0 0 $&pstart 0 $&t_rise $&vdd $&t_fall $&vdd $&t_low 0 ]"]
    return netlist, control


def netlist_lines(header, netlist, vdd, column, bl_extra=0.0):
    ctl_ports = ("clk high low cal low low low low low low low pend ar0 ar1 ar2 ar3 cr0 cr1 cr2 ck ckb "
                 "act start pre_b we_int collapse sae skew vdd 0")
    wl_lines, _ = wl_drive("ar0 ar1 ar2 ar3")
    lines = [
        "sa_skew: sense amplifier offset with the skew on, timed by the control",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells_path()}",
        ".option method=gear reltol=1e-4",
        "",
        f"vdd vdd 0 {vdd:g}",
        f"vddio vddio 0 {vdd:g}",
        "",
        "* pins through kit buffers: EN high, WE, address and code low",
        "vzero zero 0 0",
        "xlow low zero vddio 0 sg13g2_buf_2",
        f"vone one 0 {vdd:g}",
        "xhigh high one vddio 0 sg13g2_buf_2",
        f"vclk clk_in 0 pwl(0 0 {CLOCK_EDGE:g} 0 {CLOCK_EDGE + EDGE:g} {vdd:g})",
        "xclk clk clk_in vddio 0 sg13g2_buf_8",
        "* CAL, high for the reads with the step, low for those without",
        f"vcal cal_in 0 pwl(0 {vdd:g} 1n {vdd:g})",
        "xcal cal cal_in vddio 0 sg13g2_buf_2",
        "",
        "* the pulse end into the control, from a source edge at the end of the WL pulse's source",
        "vpend pend_in 0 pwl(0 0 1n 0)",
        "xpend pend pend_in vdd 0 sg13g2_buf_1",
        "",
        "* the control's timing and the two columns' data registers",
        f"xctl {ctl_ports} control_timing",
        "xrd_one high dr_one ck ckb vdd 0 ctl_dff",
        "xrd_zero low dr_zero ck ckb vdd 0 ctl_dff",
        "",
    ]
    lines += wl_lines
    lines += [
        "",
        "* read a stored 1 with D=1 and a stored 0 with D=0 on the same WL",
        f"xone {WL_PORTS} pre_b we_int collapse sae skew dr_one q_one vdd 0 sram_column",
        f"xzero {WL_PORTS} pre_b we_int collapse sae skew dr_zero q_zero vdd 0 sram_column",
        "",
        "* load Q with a flop input and its wire",
        "xflop_one nc_one ncb_one low q_one high vdd 0 sg13g2_dfrbp_1",
        "cq_one q_one 0 10f",
        "xflop_zero nc_zero ncb_zero low q_zero high vdd 0 sg13g2_dfrbp_1",
        "cq_zero q_zero 0 10f",
        "",
        f"* the other {OTHER_HERE} columns on the row and the control lines, as probed, and their data",
        "* registers on the clock",
    ]
    lines += loads.load_lines(column, OTHER_HERE, LOADED)
    lines += [f"cload_ck ck 0 {OTHER_HERE * loads.CLOCK_LOAD_PER_REGISTER:.4g}",
              f"cload_ckb ckb 0 {OTHER_HERE * loads.CLOCK_LOAD_PER_REGISTER:.4g}", ""]
    if bl_extra:
        # A lighter bitline takes a negative capacitor here: the column's own
        # wire cannot be thinned from the bench.
        lines.append(f"* each bitline {bl_extra * 1e15:+.3f} fF from its own capacitance")
        for name, _, _ in SIDES:
            for line in ("bl", "blb"):
                lines.append(f"cscale_{name}_{line} x{name}.{line} 0 {bl_extra:.4g}")
        lines.append("")

    # Start the cells from the read data, each output latch from the wrong value and the registers cleared
    for name, data, _ in SIDES:
        for row in range(16):
            q = data if row == 0 else row % 2
            lines.append(f".ic v(x{name}.xcell{row}.q)={q * vdd:g} v(x{name}.xcell{row}.qb)={(1 - q) * vdd:g}")
        lines.append(f".ic v(x{name}.xsense.ql)={(1 - data) * vdd:g} v(x{name}.xsense.qlb)={data * vdd:g}")
    lines += control_ic("xctl", TIMING_REGISTERS) + control_ic("", ["xrd_one", "xrd_zero"])
    lines.append("")

    saved = ["pulse", "wl0", "pend", "pre_b", "start", "skew", "sae", "q_one", "q_zero", "xone.xsense.ql",
             "xone.xsense.qlb", "xzero.xsense.ql", "xzero.xsense.qlb", "xone.xsense.step0",
             "xzero.xsense.step1", "xone.bl", "xone.blb", "xzero.bl", "xzero.blb"]
    lines += [".save " + " ".join(f"v({name})" for name in saved), ""]
    return [flat_names(line, column_flat_here()) for line in lines]


def trial_lines(vdd, split=True):
    """Control lines that read with the WL pulse width in `width`, CAL at `cal_level`.

    The run stops `tail` after the pulse end; on the reads with the step that
    is where SAE falls at the cycle's end, and a side passes when its output
    latch then holds the stored value. With split set, the split of each
    column is taken where SKEW rises through 10%, before its step reaches the
    bitline.
    """
    _, pulse = wl_drive("")
    lines = [
        "  let t_rise = pstart + edge",
        "  let t_fall = pstart + width",
        "  let t_low = t_fall + edge",
        "  let stop = t_fall + tail",
    ] + pulse + [
        "  alter @vpend[pwl] = [ 0 0 $&t_fall 0 $&t_low $&vdd ]",
        "  alter @vcal[pwl] = [ 0 $&cal_level 1n $&cal_level ]",
        "  tran 20p $&stop 0 0.1n",
        "  let last = length(time) - 1",
        "  let one_ok = 0",
        "  if v(xone.xsense.ql)[last] > v(xone.xsense.qlb)[last]",
        "    let one_ok = 1",
        "  end",
        "  let zero_ok = 0",
        "  if v(xzero.xsense.ql)[last] < v(xzero.xsense.qlb)[last]",
        "    let zero_ok = 1",
        "  end",
    ]
    if split:
        lines += [
            f"  meas tran t_skew when v(skew)={0.1 * vdd:g} rise=1",
            "  meas tran bl_one find v(xone.bl) at=$&t_skew",
            "  meas tran blb_one find v(xone.blb) at=$&t_skew",
            "  meas tran bl_zero find v(xzero.bl) at=$&t_skew",
            "  meas tran blb_zero find v(xzero.blb) at=$&t_skew",
            "  let split_one = bl_one - blb_one",
            "  let split_zero = blb_zero - bl_zero",
            "  echo trial $&width one $&one_ok $&split_one zero $&zero_ok $&split_zero",
        ]
    return lines


def update_lines(name, on_pass=None):
    """Narrow one side's interval with the trial just run, and run on_pass on a new shortest pass."""
    return [
        f"  if width > low_{name}",
        f"    if width < high_{name}",
        f"      if {name}_ok = 1",
        f"        let high_{name} = width",
        f"        let shigh_{name} = split_{name}",
    ] + ([f"        {on_pass}"] if on_pass else []) + [
        "      else",
        f"        let low_{name} = width",
        f"        let slow_{name} = split_{name}",
        "      end",
        "    end",
        "  end",
    ]


def choose_lines(vdd):
    """Pick the next width for the side whose split interval is wider.

    The first AIMED reads aim at a split: the designed offset while it lies
    inside the side's split interval, else a split beyond the interval's end
    nearest to it by AIM_STEP or by that end's distance from it, whichever is
    more, so that the steps double. The width for that split is found on the
    line through the last two reads. Other reads, and aims that fall outside
    the interval, halve the width interval. At tt_1p20V_27C, with a 0.3 mV
    tolerance, a plain bisection of the width from 35 to 400 ps took 15 reads
    and the aimed one 6.
    """
    expected = f"{EXPECTED_OFFSET_PER_VOLT * vdd:.4g}"
    lines = []
    for name in ("one", "zero"):
        compare = ">" if name == "one" else "<="
        lines += [
            f"  if shigh_one - slow_one {compare} shigh_zero - slow_zero",
            f"    let width = (low_{name} + high_{name}) / 2",
            "    let target = -1",
            f"    if steps < {AIMED}",
            f"      if slow_{name} + {SPLIT_TOL / 2} < {expected}",
            f"        if {expected} < shigh_{name} - {SPLIT_TOL / 2}",
            f"          let target = {expected}",
            "        end",
            "      end",
            "      if target < 0",
            f"        if slow_{name} > {expected} - {SPLIT_TOL}",
            f"          let reach = slow_{name} - {expected}",
            f"          if reach < {AIM_STEP}",
            f"            let reach = {AIM_STEP}",
            "          end",
            f"          let target = slow_{name} + reach",
            "        else",
            f"          let reach = {expected} - shigh_{name}",
            f"          if reach < {AIM_STEP}",
            f"            let reach = {AIM_STEP}",
            "          end",
            f"          let target = shigh_{name} - reach",
            "        end",
            "      end",
            f"      if target < slow_{name} + {SPLIT_TOL / 2}",
            "        let target = -1",
            "      end",
            f"      if target > shigh_{name} - {SPLIT_TOL / 2}",
            "        let target = -1",
            "      end",
            "      if target > 0",
            f"        if (s_a_{name} - s_b_{name}) * (w_a - w_b) > 0",
            f"          let width = w_a + (target - s_a_{name}) * (w_a - w_b) / (s_a_{name} - s_b_{name})",
            "        end",
            "      end",
            "    end",
            f"    let margin = 0.001 * (high_{name} - low_{name})",
            f"    if width < low_{name} + margin",
            f"      let width = low_{name} + margin",
            "    end",
            f"    if width > high_{name} - margin",
            f"      let width = high_{name} - margin",
            "    end",
            "  end",
        ]
    return lines


def deck(lines, vdd):
    """One session: a joint bisection of the WL pulse width for both sides, then reads without the step."""
    lines = list(lines)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"let vdd = {vdd:g}",
        f"let pstart = {TOP_PULSE_START}",
        f"let edge = {EDGE}",
        f"let tail = {FIRST_TAIL}",
        "let cal_level = vdd",
        "let width = 0",
        "let steps = 0",
        "let top_ok = 0",
        "let high_one = 0",
        "let high_zero = 0",
        "let shigh_one = 0",
        "let shigh_zero = 0",
        "let spread = 0",
        "let reach = 0",
        "let tail_plain = 0",
        "let target = 0",
        "let margin = 0",
        f"let w_a = {HIGH_PULSE}",
        "let s_a_one = 0",
        "let s_a_zero = 0",
        f"let w_b = {LOW_PULSE}",
        "let s_b_one = 0",
        "let s_b_zero = 0",
        "",
        "* the widest read, late, which times the control's START and the fall of SAE",
        "* at the cycle's end; later reads stop there",
        f"let width = {HIGH_PULSE}",
    ]
    lines += trial_lines(vdd)
    lines += [
        f"meas tran start_up when v(start)={0.5 * vdd:g} rise=1",
        f"meas tran sae_up when v(sae)={0.5 * vdd:g} rise=1",
        f"meas tran sae_down when v(sae)={0.5 * vdd:g} fall=1",
        f"let tail_plain = sae_up - t_fall + {AFTER_SAE}",
        "let tail = sae_down - t_fall",
        "echo result tail $&tail",
        "echo result start_up $&start_up",
        "let top_ok = one_ok * zero_ok",
        "echo result top_ok $&top_ok",
        "let high_one = width",
        "let high_zero = width",
        "let shigh_one = split_one",
        "let shigh_zero = split_zero",
        "let s_a_one = split_one",
        "let s_a_zero = split_zero",
        "* later reads start their pulse where the control's START rises",
        "let pstart = start_up",
        "destroy all",
        "",
        "* the narrowest read counts as failing with no split",
        f"let low_one = {LOW_PULSE}",
        f"let low_zero = {LOW_PULSE}",
        "let slow_one = 0",
        "let slow_zero = 0",
        "",
        "* reads aimed at the designed offset, then halving the width interval of the side",
        "* whose split interval is wider; every read narrows both sides",
        "let steps = 0",
        "while steps < 40",
        f"  if shigh_one - slow_one < {SPLIT_TOL}",
        f"    if shigh_zero - slow_zero < {SPLIT_TOL}",
        "      break",
        "    end",
        "  end",
    ]
    lines += choose_lines(vdd)
    lines += trial_lines(vdd)
    lines += update_lines("one", "wrdata step.txt v(sae) v(wl0) v(pre_b) v(xone.xsense.step0) v(xzero.xsense.step1)")
    lines += update_lines("zero")
    lines += [
        "  let w_b = w_a",
        "  let s_b_one = s_a_one",
        "  let s_b_zero = s_a_zero",
        "  let w_a = width",
        "  let s_a_one = split_one",
        "  let s_a_zero = split_zero",
        "  let steps = steps + 1",
        "  destroy all",
        "end",
        "echo result steps $&steps",
        "echo result one_pulse $&high_one",
        "echo result zero_pulse $&high_zero",
        "echo result one_low $&low_one",
        "echo result zero_low $&low_zero",
        "let spread = shigh_one - slow_one",
        "echo result one_spread $&spread",
        "let spread = shigh_zero - slow_zero",
        "echo result zero_spread $&spread",
        "",
        "* read at each side's shortest passing pulse with CAL low, so without the step,",
        "* until just after SAE rises",
        "let cal_level = 0",
        "let tail = tail_plain",
    ]
    for name, _, _ in SIDES:
        lines += [f"let width = high_{name}"]
        lines += trial_lines(vdd, split=False)
        lines += [f"wrdata plain_{name}.txt v(sae) v(skew) v(x{name}.bl) v(x{name}.blb)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capacitance_deck(header, netlist, vdd):
    """One column at its state before the step: WL low, precharge off, D high, SAE and SKEW low.

    An AC source on BL, with BLB held at VDD, gives the bitline's capacitance
    from the imaginary part of its current.
    """
    wl = " ".join(["0"] * 16)
    lines = [
        "sa_skew: bitline capacitance",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vdd vdd 0 {vdd:g}",
        f"xcol {wl} vdd 0 0 0 0 vdd q vdd 0 sram_column",
        f"vbl xcol.bl 0 dc {vdd:g} ac 1",
        f"vblb xcol.blb 0 dc {vdd:g}",
    ]
    for row in range(16):
        q = row % 2
        lines.append(f".nodeset v(xcol.xcell{row}.q)={q * vdd:g} v(xcol.xcell{row}.qb)={(1 - q) * vdd:g}")
    lines += [
        f".nodeset v(xcol.xsense.ql)={vdd:g} v(xcol.xsense.qlb)=0",
        ".control",
        f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
        f"let cbl = -imag(i(vbl)) / (2 * pi * {PROBE_FREQUENCY:g})",
        "echo result cbl $&cbl",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def results(log):
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "result":
            found[fields[1]] = float(fields[2])
    return found


def bitline_capacitance(header, netlist, vdd, folder):
    path = folder / "bl_cap.sp"
    path.write_text(flat_names(capacitance_deck(header, netlist, vdd), column_flat_here()))
    found = results(run_ngspice(path, folder))
    if not 0 < found.get("cbl", -1) < 100e-15:
        raise MeasureError(f"the bitline capacitance came out as {found.get('cbl')}")
    return found["cbl"]


def main():
    parser = argparse.ArgumentParser(description="Designed sense-amplifier offset, timed by the control.")
    parser.add_argument("--bl-scale", type=float, default=1.0,
                        help="bitline capacitance as a multiple of the column's own, e.g. 0.75")
    arguments = parser.parse_args()
    if not 0.5 <= arguments.bl_scale <= 2:
        raise MeasureError("--bl-scale must lie between 0.5 and 2")

    header, netlist, folder, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)
    cbl = bitline_capacitance(header, netlist, vdd, folder)
    extra = (arguments.bl_scale - 1) * cbl
    print(f"sa_skew: bitline capacitance {cbl * 1e15:.2f} fF, read at {arguments.bl_scale:g} times that", flush=True)

    print("sa_skew: probing one extracted column's loads", flush=True)
    probed = loads.probed([header, netlist], vdd, folder)
    print(f"sa_skew: loads of one column, rising/falling, fF: {loads.describe(probed)}", flush=True)
    column = loads.column_loads([header, netlist], vdd, folder)
    lines = netlist_lines(header, netlist, vdd, column, extra)
    print("sa_skew: finding the starting state", flush=True)
    guesses = loads.start_guesses(lines, folder)
    path = folder / "sa_skew.sp"
    path.write_text(flat_names(deck(lines + guesses + [""], vdd), column_flat_here()))
    print("sa_skew: bisecting the read pulse for both skew sides", flush=True)
    log = run_ngspice(path, folder)
    found = results(log)

    if not found.get("start_up", TOP_PULSE_START) < TOP_PULSE_START:
        raise MeasureError(f"START rose after the first read's pulse start, {TOP_PULSE_START * 1e9:g} ns")
    if found.get("top_ok") != 1:
        raise MeasureError(f"a {HIGH_PULSE * 1e12:.0f} ps read does not beat the skew")
    for name, _, _ in SIDES:
        if f"{name}_pulse" not in found or f"{name}_spread" not in found:
            raise MeasureError(f"the bisection of side {name} did not finish")
        if found[f"{name}_low"] <= LOW_PULSE:
            # no read failed: the latch beats the step on a split within SPLIT_TOL of none,
            # and the offset printed below is an upper bound
            print(f"sa_skew: side {name}: every read beat the step, down to a split under "
                  f"{SPLIT_TOL * 1e3:g} mV", flush=True)
        if found[f"{name}_spread"] > 4 * SPLIT_TOL:
            raise MeasureError(f"side {name} ended {found[f'{name}_spread'] * 1e3:.2f} mV wide, the latch decides erratically")
    print(f"sa_skew: {found['steps']:.0f} bisection reads", flush=True)

    # skew_lead_ps, the lead of the step over the sense enable: from the
    # stepped node's fall through 10% of VDD (90% of the step done) to SAE's
    # rise through 50%, on the last read with the step that flipped side one
    steps = ["xone.xsense.step0", "xzero.xsense.step1"]
    waves = read_wrdata(folder / "step.txt", ["sae", "wl0", "pre_b"] + [flat_names(n, column_flat_here()) for n in steps])
    waves.update({n: waves[flat_names(n, column_flat_here())] for n in steps})
    wl_up = crossing(waves["time"], waves["wl0"], 0.5 * vdd, "rise")
    if crossing(waves["time"], waves["pre_b"], 0.9 * vdd, "rise") > wl_up:
        raise MeasureError("the WL rose before the precharge was off")
    sae_edge = crossing(waves["time"], waves["sae"], 0.5 * vdd, "rise")
    wl_down = crossing(waves["time"], waves["wl0"], 0.5 * vdd, "fall")
    print(f"sa_skew: WL 50% fall to SAE 50% rise {(sae_edge - wl_down) * 1e12:.0f} ps", flush=True)
    for node in ("xone.xsense.step0", "xzero.xsense.step1"):
        lead = sae_edge - crossing(waves["time"], waves[node], 0.1 * vdd, "fall")
        print(f"sa_skew: {node} at 10% {lead * 1e12:.1f} ps before SAE at 50%", flush=True)
        print(f"skew_lead_ps = {lead * 1e12:.2f}")

    # Split at SAE from the reads without the step
    for name, data, sign in SIDES:
        waves = read_wrdata(folder / f"plain_{name}.txt", ["sae", "skew", f"x{name}.bl", f"x{name}.blb"])
        if waves["skew"].max() > 0.1 * vdd:
            raise MeasureError("SKEW rose on a read with CAL low")
        split = sign * split_at_sae(waves["time"], waves[f"x{name}.bl"], waves[f"x{name}.blb"], waves["sae"], vdd)
        side = "BL" if data else "BLB"
        print(f"sa_skew: {side} side (D={data}): WL pulse {found[f'{name}_pulse'] * 1e12:.2f} ps at the source, "
              f"split {split * 1e3:.2f} mV", flush=True)
        print(f"offset_mv = {split * 1e3:.2f}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sa_skew: ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, MeasureError, OSError) as error:
        print(f"sa_skew failed: {error}", file=sys.stderr)
        sys.exit(1)
