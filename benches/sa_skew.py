"""Designed offset of the sense amplifier with each calibration skew device on.

Two columns share row 15's WL: one is written 1 and reads 1 with D=1, so the
skew device on its BL steps, the other is written 0 and reads 0 with D=0, so
the one on its BLB steps. Each read follows a full write cycle of the same
row, as calibration reads do, so the bitlines come from the precharge: the
write cycle runs once, and every read starts from the state it left late in
its precharge. The control's own timing block (control_timing) registers
every pin from CLK through a kit buffer and raises PRE_B, SKEW and SAE; the WL
comes through the macro's own pulse generator, former and row decoder, with
the end detector's timing node taken from a source edge
(krecalram/timed_end.py), so that the pulse can be bisected. The loads of the
other 14 columns, probed from the extracted column, sit on the row and the
control lines. The split that flips each latch against its step is bisected
over the pulse's end; the offset is the split at SAE of a read at that end
with CAL low, so with no step.
"""

import argparse
import resource
import sys

from krecalram import loads
from krecalram.deck import TIMING_REGISTERS, column_flat_here, control_ic, flat_names, stdcells_path
from krecalram.measure import MeasureError, amplifier_offset, crossing, pulse_width, split_at_sae
from krecalram.spice import SpiceError, last_node_voltages, read_wrdata, run_ngspice, \
    signoff_environment as environment
from krecalram.timed_end import pulse_gen_timed_end

EDGE = 30e-12
# the write cycle: its clock edge, the late end of its pulse, and where the
# clock falls, WE falls and the end edge returns high
WRITE_EDGE = 0.2e-9
LATE_END = 2.5e-9
PIN_CHANGE = 5e-9
# The read's clock edge comes 10 ns after the write's. The access is
# self-timed and over within 3 ns at every corner, so the rest is precharge.
# Reads start from the write's state at SNAPSHOT, 1 ns before their edge;
# CAL takes its level for the read at CAL_CHANGE.
PERIOD = 10e-9
READ_EDGE = 1e-9
SNAPSHOT = WRITE_EDGE + PERIOD - READ_EDGE
CAL_CHANGE = 0.1e-9
# the largest time step: the read's WL is a short pulse, whose height a
# longer step misjudges
MAX_STEP = 25e-12
# the end edge's place after PULSE rises in the read, for the widest read
HIGH_END = 0.1e-9
# An end edge this long before the end path's own delay ahead of PULSE's
# rise leaves no WL pulse
NO_PULSE_GUARD = 20e-12
# the reads without the step stop this long after SAE rises
AFTER_SAE = 50e-12
SPLIT_TOL = 0.5e-3
# A side is also done when its end's interval is this narrow: there the split
# can step by up to about 1 mV between ends a few fs apart (the solver's time
# steps), and halving the interval further does not narrow it
END_TOL = 0.01e-12
# The designed offset, 50 mV at 1.2 V, and how many reads may aim at it. A
# side aims only once its failing end has a split above AIM_FLOOR: below
# that the WL pulse is too short to move the bitlines, whose split is then
# only what the precharge's release left (up to about 8 mV at fs), and it
# does not grow with the end's place.
EXPECTED_OFFSET_PER_VOLT = 0.050 / 1.2
AIMED = 8
AIM_STEP = 0.001
AIM_FLOOR = 0.015
# the macro has 16 columns, two of them here
COLUMNS_HERE = 2
OTHER_HERE = 16 - COLUMNS_HERE
ROW = 15
# the row's and the control's nets that each other column loads, by probed net
LOADED = {"wl": f"wl{ROW}", "pre_b": "pre_b", "we_int": "we_int", "collapse": "collapse", "sae": "sae",
          "skew": "skew"}
# an AC probe of the bitline at this frequency, for its capacitance
PROBE_FREQUENCY = 1e9
PULSE_GEN = "pulse_gen_timed_end"

# Each side: column, the data that its cell is written and D expects, and the sign of BL - BLB
SIDES = (("one", 1, 1), ("zero", 0, -1))
WL_PORTS = " ".join(f"wl{row}" for row in range(16))
SAVED = ["pulse", f"wl{ROW}", "pend", "pre_b", "start", "skew", "sae", "q_one", "q_zero", "xone.xsense.ql",
         "xone.xsense.qlb", "xzero.xsense.ql", "xzero.xsense.qlb", "xone.xsense.step0", "xzero.xsense.step1",
         "xone.bl", "xone.blb", "xzero.bl", "xzero.blb", f"xone.xcell{ROW}.q", f"xzero.xcell{ROW}.q"]


def pwl(points):
    return "pwl(" + " ".join(f"{t:g} {v:g}" for t, v in points) + ")"


def write_sources(vdd):
    """The pins' sources of the write cycle, up to the snapshot."""
    fall = WRITE_EDGE + PIN_CHANGE
    end = WRITE_EDGE + LATE_END
    return {
        "clk": pwl([(0, 0), (WRITE_EDGE, 0), (WRITE_EDGE + EDGE, vdd), (fall, vdd), (fall + EDGE, 0)]),
        "we": pwl([(0, vdd), (fall, vdd), (fall + EDGE, 0)]),
        "cal": pwl([(0, vdd), (1e-9, vdd)]),
        "xend": pwl([(0, vdd), (end, vdd), (end + EDGE, 0), (fall, 0), (fall + EDGE, vdd)]),
    }


def read_sources(vdd):
    """The pins' sources of the read, from the snapshot on; the trials alter CAL and the end edge."""
    return {
        "clk": pwl([(0, 0), (READ_EDGE, 0), (READ_EDGE + EDGE, vdd)]),
        "we": pwl([(0, 0), (1e-9, 0)]),
        "cal": pwl([(0, vdd), (1e-9, vdd)]),
        "xend": pwl([(0, vdd), (1e-9, vdd)]),
    }


def netlist_lines(header, netlist, vdd, column, sources, bl_extra=0.0):
    # EN high, row 15, code 0 (the end is set at the detector); WE and CAL from their sources
    ctl_ports = ("clk high we cal high high high high low low low pend ar0 ar1 ar2 ar3 cr0 cr1 cr2 ck ckb "
                 "act start pre_b we_int collapse sae skew vdd 0")
    lines = [
        "sa_skew: sense amplifier offset with the skew on, timed by the control",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells_path()}",
        "* KLU: without it the operating point with the pulse generator fails at ss",
        ".option method=gear reltol=1e-4 klu",
        "",
    ] + pulse_gen_timed_end(netlist, PULSE_GEN) + [
        "",
        f"vdd vdd 0 {vdd:g}",
        f"vddio vddio 0 {vdd:g}",
        "",
        "* pins through kit buffers: EN, the address and BIAS_EN high, the code low",
        "vzero zero 0 0",
        "xlow low zero vddio 0 sg13g2_buf_2",
        f"vone one 0 {vdd:g}",
        "xhigh high one vddio 0 sg13g2_buf_2",
        f"vclk clk_in 0 {sources['clk']}",
        "xclk clk clk_in vddio 0 sg13g2_buf_8",
        "* WE high for the write, low for the read",
        f"vwe we_in 0 {sources['we']}",
        "xwe we we_in vddio 0 sg13g2_buf_2",
        "* CAL high for the write; for the read, high with the step and low without",
        f"vcal cal_in 0 {sources['cal']}",
        "xcal cal cal_in vddio 0 sg13g2_buf_2",
        "",
        "* the pulse generator, its end detector on a source edge",
        f"vxend xend_in 0 {sources['xend']}",
        "xxend xend xend_in vdd 0 sg13g2_buf_1",
        f"xpg start act high cr0 cr1 cr2 xend pulse pend vdd 0 {PULSE_GEN}",
        "",
        "* the control's timing and the two columns' data registers",
        f"xctl {ctl_ports} control_timing",
        "xrd_one high dr_one ck ckb vdd 0 ctl_dff",
        "xrd_zero low dr_zero ck ckb vdd 0 ctl_dff",
        "",
        f"xdec ar0 ar1 ar2 ar3 pulse {WL_PORTS} vdd 0 row_decoder",
        "",
        f"* write row {ROW} with 1 and 0 on the same WL, then read it back",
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
    return [flat_names(line, column_flat_here()) for line in lines]


def start_lines(vdd):
    """The write cycle's start: written cells at the other value, each output latch wrong, registers cleared.

    The other rows hold a checkerboard.
    """
    lines = []
    for name, data, _ in SIDES:
        for row in range(16):
            q = 1 - data if row == ROW else row % 2
            lines.append(f".ic v(x{name}.xcell{row}.q)={q * vdd:g} v(x{name}.xcell{row}.qb)={(1 - q) * vdd:g}")
        lines.append(f".ic v(x{name}.xsense.ql)={(1 - data) * vdd:g} v(x{name}.xsense.qlb)={data * vdd:g}")
    lines += control_ic("xctl", TIMING_REGISTERS) + control_ic("", ["xrd_one", "xrd_zero"])
    return [flat_names(line, column_flat_here()) for line in lines]


def write_deck(lines, vdd):
    """The write cycle up to the snapshot, whose last point the reads start from."""
    lines = list(lines) + [
        ".control",
        f"tran 20p {SNAPSHOT:g} {SNAPSHOT - 20e-12:g} {MAX_STEP:g}",
        "set filetype=ascii",
        "write snapshot.raw all",
        ".endc",
        ".end",
        "",
    ]
    return flat_names("\n".join(lines), column_flat_here())


def trial_lines(vdd, split=True):
    """Control lines that read with the end edge `width` after PULSE rises, CAL at `cal_level`.

    The run stops `tail` after the end edge; on the reads with the step that
    is where SAE falls at the cycle's end, and a side passes when its output
    latch then holds the stored value. With split set, the split of each
    column is taken where SKEW rises through 10%, before its step reaches the
    bitline.
    """
    lines = [
        "  let t_end = t_pulse + width",
        "  let t_low = t_end + edge",
        "  let stop = t_end + tail",
        "  alter @vxend[pwl] = [ 0 $&vdd $&t_end $&vdd $&t_low 0 ]",
        f"  alter @vcal[pwl] = [ 0 $&vdd {CAL_CHANGE:g} $&vdd {CAL_CHANGE + EDGE:g} $&cal_level ]",
        f"  tran 20p $&stop 0 {MAX_STEP:g}",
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
    """Pick the next end for the side whose split interval is wider, `open_one` or `open_zero`.

    While the side's failing end has a split above AIM_FLOOR, the first AIMED
    reads aim at a split: the designed offset while it lies inside the
    side's split interval, else a split beyond the interval's end nearest to
    it by AIM_STEP or by that end's distance from it, whichever is more, so
    that the steps double. The end for that split is found on the line
    through the side's last two reads above AIM_FLOOR, or through the
    interval's two ends while there is only one. Other reads, and aims that
    fall outside the interval, halve the end's interval.
    """
    expected = f"{EXPECTED_OFFSET_PER_VOLT * vdd:.4g}"
    lines = []
    for name in ("one", "zero"):
        compare = ">" if name == "one" else "<="
        lines += [
            f"  if open_one {compare} open_zero",
            f"    let width = (low_{name} + high_{name}) / 2",
            "    let target = -1",
            f"    if aims < {AIMED}",
            f"      if slow_{name} > {AIM_FLOOR}",
            f"        if slow_{name} + {SPLIT_TOL / 2} < {expected}",
            f"          if {expected} < shigh_{name} - {SPLIT_TOL / 2}",
            f"            let target = {expected}",
            "          end",
            "        end",
            "        if target < 0",
            f"          if slow_{name} > {expected} - {SPLIT_TOL}",
            f"            let reach = slow_{name} - {expected}",
            f"            if reach < {AIM_STEP}",
            f"              let reach = {AIM_STEP}",
            "            end",
            f"            let target = slow_{name} + reach",
            "          else",
            f"            let reach = {expected} - shigh_{name}",
            f"            if reach < {AIM_STEP}",
            f"              let reach = {AIM_STEP}",
            "            end",
            f"            let target = shigh_{name} - reach",
            "          end",
            "        end",
            f"        if target < slow_{name} + {SPLIT_TOL / 2}",
            "          let target = -1",
            "        end",
            f"        if target > shigh_{name} - {SPLIT_TOL / 2}",
            "          let target = -1",
            "        end",
            "        if target > 0",
            f"          let width = low_{name} + (target - slow_{name}) * (high_{name} - low_{name}) "
            f"/ (shigh_{name} - slow_{name})",
            f"          if s_b_{name} > {AIM_FLOOR}",
            f"            if (s_a_{name} - s_b_{name}) * (w_a_{name} - w_b_{name}) > 0",
            f"              let width = w_a_{name} + (target - s_a_{name}) * (w_a_{name} - w_b_{name}) "
            f"/ (s_a_{name} - s_b_{name})",
            "            end",
            "          end",
            "          let aims = aims + 1",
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


def read_deck(lines, vdd):
    """One session: the timing run, a joint bisection of the read's end for both sides, then reads without the step."""
    lines = list(lines)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"let vdd = {vdd:g}",
        f"let edge = {EDGE}",
        "let cal_level = vdd",
        "let width = 0",
        "let steps = 0",
        "let aims = 0",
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
        "let no_pulse = 0",
        "let open_one = 0",
        "let open_zero = 0",
    ] + [f"let {vector}_{name} = 0" for name, _, _ in SIDES for vector in ("w_a", "s_a", "w_b", "s_b")] + [
        "",
        "* the timing run: the pulse ends late, which times START and PULSE",
        f"let t_pulse = {READ_EDGE:g}",
        f"let width = {LATE_END:g}",
        "let tail = 0",
    ]
    lines += trial_lines(vdd, split=False)
    lines += [
        f"meas tran start_read when v(start)={0.5 * vdd:g} rise=1",
        f"meas tran pulse_read when v(pulse)={0.5 * vdd:g} rise=1",
        "echo result start_read $&start_read",
        "echo result pulse_read $&pulse_read",
        "let t_pulse = pulse_read",
        "destroy all",
        "",
        "* the widest read, which times the fall of SAE at the cycle's end, where later",
        "* reads stop, and the end path's delay",
        f"let width = {HIGH_END}",
        f"let tail = {LATE_END}",
    ]
    lines += trial_lines(vdd)
    lines += [
        f"meas tran sae_up when v(sae)={0.5 * vdd:g} rise=1",
        f"meas tran sae_down when v(sae)={0.5 * vdd:g} fall=1",
        f"meas tran pulse_down when v(pulse)={0.5 * vdd:g} fall=1",
        f"let no_pulse = t_end - pulse_down - {NO_PULSE_GUARD}",
        f"let tail_plain = sae_up - t_end + {AFTER_SAE}",
        "let tail = sae_down - t_end",
        "echo result tail $&tail",
        "let top_ok = one_ok * zero_ok",
        "echo result top_ok $&top_ok",
        "let high_one = width",
        "let high_zero = width",
        "let shigh_one = split_one",
        "let shigh_zero = split_zero",
        "let w_a_one = width",
        "let s_a_one = split_one",
        "let w_a_zero = width",
        "let s_a_zero = split_zero",
        "destroy all",
        "",
        "* an end edge that ends PULSE where it rises leaves no WL pulse: it counts as",
        "* failing with no split",
        "let low_one = no_pulse",
        "let low_zero = no_pulse",
        "echo result no_pulse $&no_pulse",
        "let slow_one = 0",
        "let slow_zero = 0",
        "",
        "* reads aimed at the designed offset, then halving the end's interval of the side",
        "* whose split interval is wider; every read narrows both sides",
        "let steps = 0",
        "while steps < 40",
    ] + [line for name, _, _ in SIDES for line in (
        f"  let open_{name} = shigh_{name} - slow_{name}",
        f"  if high_{name} - low_{name} < {END_TOL}",
        f"    let open_{name} = 0",
        "  end")] + [
        f"  if open_one < {SPLIT_TOL}",
        f"    if open_zero < {SPLIT_TOL}",
        "      break",
        "    end",
        "  end",
    ]
    lines += choose_lines(vdd)
    lines += trial_lines(vdd)
    lines += update_lines("one", f"wrdata step.txt v(sae) v(wl{ROW}) v(pre_b) v(xone.xsense.step0) "
                                 "v(xzero.xsense.step1)")
    lines += update_lines("zero")
    for name, _, _ in SIDES:
        lines += [
            f"  if split_{name} > {AIM_FLOOR}",
            f"    let w_b_{name} = w_a_{name}",
            f"    let s_b_{name} = s_a_{name}",
            f"    let w_a_{name} = width",
            f"    let s_a_{name} = split_{name}",
            "  end",
        ]
    lines += [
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
        "* read at each side's shortest passing end with CAL low, so without the step,",
        "* until just after SAE rises",
        "let cal_level = 0",
        "let tail = tail_plain",
    ]
    for name, _, _ in SIDES:
        lines += [f"let width = high_{name}"]
        lines += trial_lines(vdd, split=False)
        lines += [f"wrdata plain_{name}.txt v(sae) v(skew) v(wl{ROW}) v(x{name}.bl) v(x{name}.blb)", "destroy all"]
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

    # the write cycle, once
    lines = netlist_lines(header, netlist, vdd, column, write_sources(vdd), extra) + start_lines(vdd)
    print("sa_skew: finding the starting state", flush=True)
    guesses = loads.start_guesses(lines, folder)
    path = folder / "sa_skew_write.sp"
    path.write_text(write_deck(lines + guesses + [""], vdd))
    print(f"sa_skew: writing row {ROW}, to {SNAPSHOT * 1e9:g} ns into the cycle", flush=True)
    run_ngspice(path, folder)
    state = last_node_voltages(folder / "snapshot.raw")
    if not (state.get(flat_names(f"xone.xcell{ROW}.q", column_flat_here()), 0) > 0.5 * vdd
            and state.get(flat_names(f"xzero.xcell{ROW}.q", column_flat_here()), vdd) < 0.5 * vdd):
        raise MeasureError(f"the write cycle did not flip the cells of row {ROW}")
    for name, _, _ in SIDES:
        bitlines = [state.get(flat_names(f"x{name}.{line}", column_flat_here())) for line in ("bl", "blb")]
        if None in bitlines:
            raise MeasureError(f"the write cycle's log has no bitline of column {name}")
        print(f"sa_skew: column {name} at {SNAPSHOT * 1e9:g} ns: BL {(bitlines[0] - vdd) * 1e3:+.2f} mV, "
              f"BLB {(bitlines[1] - vdd) * 1e3:+.2f} mV from VDD", flush=True)

    # every read from the write's state
    lines = netlist_lines(header, netlist, vdd, column, read_sources(vdd), extra)
    lines += [f".ic v({node})={value:.9g}" for node, value in state.items()]
    lines += [".save " + " ".join(f"v({name})" for name in SAVED), ""]
    path = folder / "sa_skew.sp"
    path.write_text(flat_names(read_deck(lines, vdd), column_flat_here()))
    print("sa_skew: bisecting the read pulse's end for both skew sides", flush=True)
    found = results(run_ngspice(path, folder))

    if not 0 < found.get("start_read", 0) < found.get("pulse_read", 0) < READ_EDGE + LATE_END:
        raise MeasureError(f"PULSE did not rise after START within {LATE_END * 1e9:g} ns of the read's clock")
    if found.get("top_ok") != 1:
        raise MeasureError(f"a read ended {HIGH_END * 1e12:.0f} ps after PULSE rose does not beat the skew")
    print(f"sa_skew: in the read, START rose {(found['start_read'] - READ_EDGE) * 1e12:.0f} ps after the clock "
          f"source's edge and PULSE {(found['pulse_read'] - found['start_read']) * 1e12:.0f} ps after START",
          flush=True)
    for name, _, _ in SIDES:
        if f"{name}_pulse" not in found or f"{name}_spread" not in found:
            raise MeasureError(f"the bisection of side {name} did not finish")
        if found[f"{name}_low"] <= found["no_pulse"]:
            # no read failed: the latch beats the step on a split within SPLIT_TOL of none,
            # and the offset printed below is an upper bound
            print(f"sa_skew: side {name}: every read beat the step, down to a split under "
                  f"{SPLIT_TOL * 1e3:g} mV", flush=True)
        if found[f"{name}_spread"] > 4 * SPLIT_TOL:
            raise MeasureError(f"side {name} ended {found[f'{name}_spread'] * 1e3:.2f} mV wide, the latch decides erratically")
        if found[f"{name}_spread"] > SPLIT_TOL:
            print(f"sa_skew: side {name}: the split steps by {found[f'{name}_spread'] * 1e3:.2f} mV between ends "
                  f"under {END_TOL * 1e15:g} fs apart; the offset is the passing end's", flush=True)
    print(f"sa_skew: {found['steps']:.0f} bisection reads", flush=True)

    # skew_lead_ps, the lead of the step over the sense enable: from the
    # stepped node's fall through 10% of VDD (90% of the step done) to SAE's
    # rise through 50%, on the last read with the step that flipped side one
    wl = f"wl{ROW}"
    steps = ["xone.xsense.step0", "xzero.xsense.step1"]
    waves = read_wrdata(folder / "step.txt", ["sae", wl, "pre_b"] + [flat_names(n, column_flat_here()) for n in steps])
    waves.update({n: waves[flat_names(n, column_flat_here())] for n in steps})
    wl_up = crossing(waves["time"], waves[wl], 0.1 * vdd, "rise")
    if crossing(waves["time"], waves["pre_b"], 0.9 * vdd, "rise") > wl_up:
        raise MeasureError("the WL rose before the precharge was off")
    sae_edge = crossing(waves["time"], waves["sae"], 0.5 * vdd, "rise")
    wl_down = crossing(waves["time"], waves[wl], 0.1 * vdd, "fall", wl_up)
    print(f"sa_skew: WL 10% fall to SAE 50% rise {(sae_edge - wl_down) * 1e12:.0f} ps", flush=True)
    for node in steps:
        lead = sae_edge - crossing(waves["time"], waves[node], 0.1 * vdd, "fall")
        print(f"sa_skew: {node} at 10% {lead * 1e12:.1f} ps before SAE at 50%", flush=True)
        print(f"skew_lead_ps = {lead * 1e12:.2f}")

    # Split at SAE from the reads without the step
    offsets = {}
    for name, data, sign in SIDES:
        waves = read_wrdata(folder / f"plain_{name}.txt", ["sae", "skew", wl, f"x{name}.bl", f"x{name}.blb"])
        if waves["skew"].max() > 0.1 * vdd:
            raise MeasureError("SKEW rose on a read with CAL low")
        split = sign * split_at_sae(waves["time"], waves[f"x{name}.bl"], waves[f"x{name}.blb"], waves["sae"], vdd)
        # the WL at the shortest passing end may be a pulse that never reaches half VDD
        try:
            shape = f"WL {pulse_width(waves['time'], waves[wl], 0.5 * vdd) * 1e12:.2f} ps at 50%"
        except MeasureError:
            shape = f"WL peak {float(waves[wl].max()):.3f} V, under half VDD"
        offsets[data] = split
        side = "BL" if data else "BLB"
        print(f"sa_skew: {side} side (D={data}): end edge {found[f'{name}_pulse'] * 1e12:.2f} ps after PULSE rose, "
              f"{shape}, split {split * 1e3:.2f} mV", flush=True)
        print(f"offset_mv = {split * 1e3:.2f}")

    # the amplifier's own offset, which moves the two sides apart
    own = amplifier_offset(offsets[1], offsets[0])
    print(f"sa_skew: the amplifier's own offset, half the BL side less the BLB side, {own * 1e3:.2f} mV", flush=True)
    print(f"own_offset_mv = {own * 1e3:.2f}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sa_skew: ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, MeasureError, OSError) as error:
        print(f"sa_skew failed: {error}", file=sys.stderr)
        sys.exit(1)
