"""Designed offset of the sense amplifier with each calibration skew device on."""

import resource
import sys

from benches.tdw import environment, start_guesses
from krecalram.deck import stdcells_path
from krecalram.measure import MeasureError, crossing, split_at_sae
from krecalram.spice import SpiceError, read_wrdata, run_ngspice

PRECHARGE_OFF = 50e-12
PULSE_START = 0.25e-9
SKEW_AFTER_WL = 60e-12
SAE_AFTER_SKEW = 120e-12
SETTLE = 0.8e-9
EDGE = 30e-12
LOW_PULSE = 35e-12
HIGH_PULSE = 0.4e-9
SPLIT_TOL = 0.3e-3
OTHER_COLUMNS = 14
TIMING_SPLIT = 0.1

# Each side: column, the data that its cell stores and D expects, and the sign of BL - BLB
SIDES = (("one", 1, 1), ("zero", 0, -1))


def netlist_lines(header, netlist, vdd):
    wl_ports = " ".join(["wl0"] + [f"wlu{row}" for row in range(1, 16)])
    lines = [
        "sa_skew: sense amplifier offset with the skew on",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells_path()}",
        ".option method=gear reltol=1e-4",
        "",
        f"vdd vdd 0 {vdd:g}",
        "",
        "* drive the inputs through kit buffers",
        "vzero zero 0 0",
        "xlow low zero vdd 0 sg13g2_buf_1",
        f"vone one 0 {vdd:g}",
        "xhigh high one vdd 0 sg13g2_buf_1",
        f"vpre pre_in 0 pwl(0 0 {PRECHARGE_OFF:g} 0 {PRECHARGE_OFF + EDGE:g} {vdd:g})",
        "xpre pre_b pre_in vdd 0 sg13g2_buf_4",
        "vskew skew_in 0 pwl(0 0 1n 0)",
        "xskew skew skew_in vdd 0 sg13g2_buf_4",
        "vsae sae_in 0 pwl(0 0 1n 0)",
        "xsae sae sae_in vdd 0 sg13g2_buf_4",
        "vpulse pulse_in 0 pwl(0 0 1n 0)",
        "* PULSE fans out to 16 row gates",
        "xpulse pulse pulse_in vdd 0 sg13g2_buf_16",
        "",
        "* row 0 selected",
        f"xdec low low low low pulse {wl_ports} vdd 0 row_decoder",
        "",
        "* read a stored 1 with D=1 and a stored 0 with D=0 on the same WL",
        f"xone {wl_ports} pre_b low low sae skew high q_one vdd 0 sram_column",
        f"xzero {wl_ports} pre_b low low sae skew low q_zero vdd 0 sram_column",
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

    # Start the cells from the read data and each output latch from the wrong value
    for name, data, _ in SIDES:
        for row in range(16):
            q = data if row == 0 else row % 2
            lines.append(f".ic v(x{name}.xcell{row}.q)={q * vdd:g} v(x{name}.xcell{row}.qb)={(1 - q) * vdd:g}")
        lines.append(f".ic v(x{name}.xsense.ql)={(1 - data) * vdd:g} v(x{name}.xsense.qlb)={data * vdd:g}")
    for column in range(OTHER_COLUMNS):
        lines.append(f".ic v(xload{column}.q)={vdd:g} v(xload{column}.qb)=0")
    lines.append("")

    saved = ["pulse", "wl0", "skew", "sae", "q_one", "q_zero", "xone.xsense.step0", "xzero.xsense.step1",
             "xone.bl", "xone.blb", "xzero.bl", "xzero.blb"]
    lines += [".save " + " ".join(f"v({name})" for name in saved), ""]
    return lines


def trial_lines(vdd):
    """Control lines that read with the PULSE width in `width`, the step on when skew_level is VDD."""
    return [
        "  let t_rise = pstart + edge",
        "  let t_fall = pstart + width",
        "  let t_low = t_fall + edge",
        f"  let k_start = t_fall + fall_delay + {SKEW_AFTER_WL}",
        "  let k_high = k_start + edge",
        f"  let s_start = k_start + {SAE_AFTER_SKEW}",
        "  let s_high = s_start + edge",
        f"  let stop = s_high + {SETTLE}",
        "  alter @vpulse[pwl] = [ 0 0 $&pstart 0 $&t_rise $&vdd $&t_fall $&vdd $&t_low 0 ]",
        "  alter @vskew[pwl] = [ 0 0 $&k_start 0 $&k_high $&skew_level ]",
        "  alter @vsae[pwl] = [ 0 0 $&s_start 0 $&s_high $&vdd ]",
        "  tran 20p $&stop",
        "  let last = length(time) - 1",
        "  let one_ok = 0",
        f"  if v(q_one)[last] > {vdd / 2:g}",
        "    let one_ok = 1",
        "  end",
        "  let zero_ok = 0",
        f"  if v(q_zero)[last] < {vdd / 2:g}",
        "    let zero_ok = 1",
        "  end",
        "  meas tran bl_one find v(xone.bl) at=$&k_start",
        "  meas tran blb_one find v(xone.blb) at=$&k_start",
        "  meas tran bl_zero find v(xzero.bl) at=$&k_start",
        "  meas tran blb_zero find v(xzero.blb) at=$&k_start",
        "  let split_one = bl_one - blb_one",
        "  let split_zero = blb_zero - bl_zero",
        "  echo trial $&width one $&one_ok $&split_one zero $&zero_ok $&split_zero",
    ]


def update_lines(name):
    """Narrow one side's interval with the trial just run."""
    return [
        f"  if width > low_{name}",
        f"    if width < high_{name}",
        f"      if {name}_ok = 1",
        f"        let high_{name} = width",
        f"        let shigh_{name} = split_{name}",
        "      else",
        f"        let low_{name} = width",
        f"        let slow_{name} = split_{name}",
        "      end",
        "    end",
        "  end",
    ]


def deck(lines, vdd):
    """One session: a joint bisection of the PULSE width for both sides, then reads without the step."""
    lines = list(lines)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"let vdd = {vdd:g}",
        f"let pstart = {PULSE_START}",
        f"let edge = {EDGE}",
        "let fall_delay = 80p",
        "let skew_level = vdd",
        "let width = 0",
        "let steps = 0",
        "let top_ok = 0",
        "let bottom_ok = 0",
        "let low_one = 0",
        "let low_zero = 0",
        "let high_one = 0",
        "let high_zero = 0",
        "let slow_one = 0",
        "let slow_zero = 0",
        "let shigh_one = 0",
        "let shigh_zero = 0",
        "let spread = 0",
        "let wide_split = 0",
        "",
        "* check the ends of the range",
        f"let width = {HIGH_PULSE}",
    ]
    lines += trial_lines(vdd)
    lines += [
        f"meas tran pulse_fall when v(pulse)={vdd / 2:g} fall=1",
        f"meas tran wl_fall when v(wl0)={vdd / 2:g} fall=1",
        "let fall_delay = wl_fall - pulse_fall",
        "echo result fall_delay $&fall_delay",
        "let top_ok = one_ok * zero_ok",
        "echo result top_ok $&top_ok",
        "destroy all",
        f"let width = {LOW_PULSE}",
    ]
    lines += trial_lines(vdd)
    lines += [
        "let bottom_ok = one_ok + zero_ok",
        "echo result bottom_fails $&bottom_ok",
        "let low_one = width",
        "let low_zero = width",
        "let slow_one = split_one",
        "let slow_zero = split_zero",
        "destroy all",
        f"let high_one = {HIGH_PULSE}",
        f"let high_zero = {HIGH_PULSE}",
        "let shigh_one = 1",
        "let shigh_zero = 1",
        "",
        "* bisect the wider interval, and use each trial on both sides",
        "let steps = 0",
        "while steps < 40",
        f"  if shigh_one - slow_one < {SPLIT_TOL}",
        f"    if shigh_zero - slow_zero < {SPLIT_TOL}",
        "      break",
        "    end",
        "  end",
        "  if shigh_one - slow_one > shigh_zero - slow_zero",
        "    let width = (low_one + high_one) / 2",
        "  else",
        "    let width = (low_zero + high_zero) / 2",
        "  end",
    ]
    lines += trial_lines(vdd)
    lines += update_lines("one") + update_lines("zero")
    lines += [
        "  let steps = steps + 1",
        "  destroy all",
        "end",
        "echo result one_pulse $&high_one",
        "echo result zero_pulse $&high_zero",
        "let spread = shigh_one - slow_one",
        "echo result one_spread $&spread",
        "let spread = shigh_zero - slow_zero",
        "echo result zero_spread $&spread",
        "",
        "* keep the step timing of the last read with the skew on",
        "let width = high_one",
    ]
    lines += trial_lines(vdd)
    lines += [
        "wrdata step.txt v(sae) v(xone.xsense.step0) v(xzero.xsense.step1)",
        "destroy all",
        "",
        "* read at each side's shortest passing pulse without the step",
        "let skew_level = 0",
    ]
    for name, _, _ in SIDES:
        lines += [f"let width = high_{name}"]
        lines += trial_lines(vdd)
        lines += [f"wrdata plain_{name}.txt v(sae) v(xone.bl) v(xone.blb) v(xzero.bl) v(xzero.blb)", "destroy all"]
    lines += ["", "* read without the step at twice the pulse, then where the split is 100 mV", "let width = 2 * high_one"]
    lines += trial_lines(vdd)
    lines += [
        "let wide_split = split_one",
        "destroy all",
        f"let width = high_one + ({TIMING_SPLIT} - shigh_one) * high_one / (wide_split - shigh_one)",
    ]
    lines += trial_lines(vdd)
    lines += ["wrdata timing.txt v(sae) v(xone.bl) v(xone.blb) v(xzero.bl) v(xzero.blb) v(q_one) v(q_zero)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def results(log):
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "result":
            found[fields[1]] = float(fields[2])
    return found


def main():
    header, netlist, folder, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)
    lines = netlist_lines(header, netlist, vdd)
    print("sa_skew: finding the starting state", flush=True)
    guesses = start_guesses(lines, folder)
    path = folder / "sa_skew.sp"
    path.write_text(deck(lines + guesses + [""], vdd))
    print("sa_skew: bisecting the read pulse for both skew sides", flush=True)
    log = run_ngspice(path, folder)
    found = results(log)

    if found.get("top_ok") != 1:
        raise MeasureError(f"a {HIGH_PULSE * 1e12:.0f} ps read does not beat the skew")
    if found.get("bottom_fails") != 0:
        raise MeasureError(f"a {LOW_PULSE * 1e12:.0f} ps read already beats the skew")
    for name, _, _ in SIDES:
        if f"{name}_pulse" not in found or f"{name}_spread" not in found:
            raise MeasureError(f"the bisection of side {name} did not finish")
        if found[f"{name}_spread"] > 4 * SPLIT_TOL:
            raise MeasureError(f"side {name} ended {found[f'{name}_spread'] * 1e3:.2f} mV wide, the latch decides erratically")

    # Check that the step is over before SAE rises
    waves = read_wrdata(folder / "step.txt", ["sae", "xone.xsense.step0", "xzero.xsense.step1"])
    sae_start = crossing(waves["time"], waves["sae"], 0.1 * vdd, "rise")
    for node in ("xone.xsense.step0", "xzero.xsense.step1"):
        lead = sae_start - crossing(waves["time"], waves[node], 0.1 * vdd, "fall")
        if lead <= 0:
            raise MeasureError(f"{node} is still falling when SAE rises")
        print(f"sa_skew: {node} settled {lead * 1e12:.0f} ps before SAE", flush=True)

    # Split at SAE from the reads without the step
    for name, data, sign in SIDES:
        waves = read_wrdata(folder / f"plain_{name}.txt", ["sae", f"x{name}.bl", f"x{name}.blb"])
        split = sign * split_at_sae(waves["time"], waves[f"x{name}.bl"], waves[f"x{name}.blb"], waves["sae"], vdd)
        side = "BL" if data else "BLB"
        print(f"sa_skew: {side} side (D={data}): PULSE {found[f'{name}_pulse'] * 1e12:.2f} ps, split {split * 1e3:.2f} mV", flush=True)
        print(f"offset_mv = {split * 1e3:.2f}")

    # Time each output from SAE, both starting from the wrong value
    waves = read_wrdata(folder / "timing.txt", ["sae", "xone.bl", "xone.blb", "xzero.bl", "xzero.blb", "q_one", "q_zero"])
    sae_edge = crossing(waves["time"], waves["sae"], 0.5 * vdd, "rise")
    for name, data, sign in SIDES:
        split = sign * split_at_sae(waves["time"], waves[f"x{name}.bl"], waves[f"x{name}.blb"], waves["sae"], vdd)
        delay = crossing(waves["time"], waves[f"q_{name}"], 0.5 * vdd, "rise" if data else "fall", sae_edge) - sae_edge
        print(f"sa_skew: SAE to Q {delay * 1e12:.0f} ps for a {split * 1e3:.0f} mV split, Q going to {data}", flush=True)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sa_skew: ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, MeasureError, OSError) as error:
        print(f"sa_skew failed: {error}", file=sys.stderr)
        sys.exit(1)
