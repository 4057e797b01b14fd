"""Pulse generator steps on one row, codes 0 to 7 by pin, with the columns' probed loads."""

import resource
import re
import sys

from krecalram import loads
from krecalram.spice import SpiceError, run_ngspice, signoff_environment as environment
from krecalram.deck import stdcells_path

COLUMNS = 16
CODES = 8
PERIOD = 20e-9
# the first access's clock edge; BIAS_EN and EN rise one cycle before it
FIRST_ACCESS = 30e-9
RAMP = 0.06e-9
# pins change this long after CLK rises
PIN_DELAY = 0.3e-9
FIGURES = {"bias_ua": 1, "pulse_ps": CODES, "step_ratio": CODES - 1}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def ns(seconds):
    return f"{seconds * 1e9:.6g}n"


def pwl(changes):
    """A PWL from 0 V through each (time, high) change, ramping over RAMP."""
    points = ["0 0"]
    level = False
    for time, high in changes:
        if high == level:
            continue
        points += [f"{ns(time)} {'{vdd}' if level else 0}", f"{ns(time + RAMP)} {'{vdd}' if high else 0}"]
        level = high
    return "pwl(" + " ".join(points) + ")"


def pin_lines():
    """The pins: CLK, EN, the code of each access and BIAS_EN; everything else low."""
    clock = [(2e-9, True), (4e-9, False)]
    for edge in range(CODES + 1):
        rise = FIRST_ACCESS - PERIOD + edge * PERIOD
        clock += [(rise, True), (rise + PERIOD / 2, False)]
    enable = [(FIRST_ACCESS - PERIOD + PIN_DELAY, True)]
    lines = [f"Vsrc_CLK src_CLK 0 {pwl(clock)}", "Xbuf_CLK CLK src_CLK VDDIO 0 sg13g2_buf_8",
             f"Vsrc_EN src_EN 0 {pwl(enable)}", "Xbuf_EN EN src_EN VDDIO 0 sg13g2_buf_2"]
    for bit in range(3):
        changes = [(FIRST_ACCESS + (code - 1) * PERIOD + PIN_DELAY, bool(code >> bit & 1)) for code in range(1, CODES)]
        lines += [f"Vsrc_CODE{bit} src_CODE{bit} 0 {pwl(changes)}",
                  f"Xbuf_CODE{bit} CODE{bit} src_CODE{bit} VDDIO 0 sg13g2_buf_2"]
    lines += [f"Vsrc_BIAS_EN src_BIAS_EN 0 {pwl(enable)}", "Xbuf_BIAS_EN BIAS_EN src_BIAS_EN VDDIO 0 sg13g2_buf_2",
              "* reads of row 0: WE, CAL, address and data low",
              "Vsrc_LOW src_LOW 0 0", "Xbuf_LOW LOW src_LOW VDDIO 0 sg13g2_buf_2",
              "Rwe WE LOW 1", "Rcal CAL LOW 1"]
    lines += [f"Ra{bit} A{bit} LOW 1" for bit in range(4)]
    lines += [f"Rd{bit} D{bit} LOW 1" for bit in range(COLUMNS)]
    return lines


def load_lines(column):
    """Row 0 and the control lines loaded by the 16 columns as probed."""
    half = COLUMNS // 2
    lines = ["* row 0: half the columns' WL load before the wire's midpoint, half after",
             "Rwl WL0 WL0_FAR 6",
             f"Cwl_near WL0 0 {half * column['wl']:.4g}",
             f"Cwl_far WL0_FAR 0 {(COLUMNS - half) * column['wl']:.4g}",
             "",
             f"* the {COLUMNS} columns on the control lines and each on its data output"]
    lines += loads.load_lines(column, COLUMNS, {"pre_b": "PRE_B", "we_int": "WE_INT", "collapse": "COLLAPSE",
                                                "sae": "SAE", "skew": "SKEW"}, prefix="Cload")
    lines += [f"Cload_DR{bit} DR{bit} 0 {column['dr']:.4g}" for bit in range(COLUMNS)]
    return lines


def deck(header, netlist, column):
    data = " ".join(f"D{bit}" for bit in range(COLUMNS))
    outputs = " ".join(f"DR{bit}" for bit in range(COLUMNS))
    rows = " ".join(f"WL{row}" for row in range(16))
    lines = [
        "pulse generator steps, one loaded row, codes 0 to 7 by pin",
        "",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells_path()}",
        ".option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-5 klu",
        "",
        "* supplies, pulse_gen on its own for the bias current",
        "VVDD VDD 0 {vdd}",
        "VPG VDD_PG 0 {vdd}",
        "VDDIO VDDIO 0 {vdd}",
        "",
        "* control, pulse generator, decoder",
        f"Xctl CLK EN WE CAL A0 A1 A2 A3 CODE0 CODE1 CODE2 {data} PEND",
        f"+ AR0 AR1 AR2 AR3 CR0 CR1 CR2 {outputs}",
        "+ ACT START PRE_B WE_INT COLLAPSE SAE SKEW VDD 0 control",
        "Xpg START ACT BIAS_EN CR0 CR1 CR2 PULSE PEND VDD_PG 0 pulse_gen",
        f"Xdec AR0 AR1 AR2 AR3 PULSE {rows} VDD 0 row_decoder",
        "",
    ] + load_lines(column) + [
        "",
        "* pins through kit buffers, 50 MHz, changing 0.3 ns after CLK",
        "* BIAS_EN and EN rise together, one cycle ahead of the first access at 30 ns",
        "* An early edge with EN low clears the access flag, which can power up near",
        "* mid-rail and turn the bias on before BIAS_EN.",
    ] + pin_lines() + [
        "",
        "* control registers cleared, so that the operating point has no metastable latch to solve",
    ]
    registers = ["xract", "xrwe", "xrcal"] + [f"xra{bit}" for bit in range(4)] + [f"xrc{bit}" for bit in range(3)]
    lines += [f".ic v(xctl.xtiming.{name}.si)={{vdd}}" for name in registers]
    lines += [f".ic v(xctl.xrd{bit}.si)={{vdd}}" for bit in range(COLUMNS)]
    # the last access has settled 6 ns after its edge
    stop = FIRST_ACCESS + (CODES - 1) * PERIOD + 6e-9
    lines += [
        "",
        ".control",
        "save v(wl0_far) v(vdd) i(vpg)",
        'echo "pulse_steps: eight reads of row 0, codes 0 to 7, one every 20 ns"',
        f"tran 5p {ns(stop)} 0 40p",
        "let half = 0.5*v(vdd)[0]",
        "",
        "* far-end WL width of each access, zero where no pulse was found",
        f"let width = vector({CODES})",
        "let k = 0",
        f"while k < {CODES}",
        f"  let t1 = {ns(FIRST_ACCESS)} + {ns(PERIOD)}*k",
        f"  let t2 = t1 + {ns(PERIOD / 2)}",
        "  let w = 0",
        "  meas tran w trig v(wl0_far) val=$&half rise=1 from=$&t1 to=$&t2 targ v(wl0_far) val=$&half fall=1 "
        "from=$&t1 to=$&t2 > /dev/null",
        "  let width[k] = w*1e12",
        "  let k = k + 1",
        "end",
        "",
        "* static bias current, between the first two accesses",
        "let ibias = 0",
        f"meas tran ibias avg i(vpg) from={ns(FIRST_ACCESS + PERIOD / 2)} to={ns(FIRST_ACCESS + PERIOD - 1e-9)} "
        "> /dev/null",
        "let ibias = -ibias*1e6",
        "",
        "* stop before any figure is printed if a code gave no pulse",
        "if vecmin(width) <= 0",
        '  echo "pulse_steps: a code gave no WL pulse at the far end, widths in ps $&width"',
        "  quit 1",
        "end",
        "if ibias <= 0",
        '  echo "pulse_steps: no bias current measured"',
        "  quit 1",
        "end",
        "",
        'echo "bias_ua = $&ibias"',
        "let k = 0",
        f"while k < {CODES}",
        "  let w = width[k]",
        '  echo "pulse_ps = $&w"',
        "  let k = k + 1",
        "end",
        "let k = 1",
        f"while k < {CODES}",
        "  let ratio = width[k]/width[k-1]",
        '  echo "step_ratio = $&ratio"',
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def figures(log):
    """The deck's figure lines, checked for their count and values."""
    found = {name: [] for name in FIGURES}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in found:
            try:
                found[match[1]].append(float(match[2]))
            except ValueError:
                raise SpiceError(f"figure line does not parse: {line.strip()}") from None
    for name, count in FIGURES.items():
        if len(found[name]) != count:
            raise SpiceError(f"the run printed {len(found[name])} values of {name}, not {count}")
        if not all(value > 0 for value in found[name]):
            raise SpiceError(f"{name} holds a value that is not positive: {found[name]}")
    return found


def main():
    header, netlist, folder, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)
    print("pulse_steps: probing one extracted column's loads", flush=True)
    probed = loads.probed([header, netlist], vdd, folder)
    print(f"pulse_steps: loads of one column, rising/falling, fF: {loads.describe(probed)}", flush=True)
    column = loads.column_loads([header, netlist], vdd, folder)
    path = folder / "pulse_steps.sp"
    path.write_text(deck(header, netlist, column))
    print("pulse_steps: eight reads of row 0, codes 0 to 7, one every 20 ns", flush=True)
    found = figures(run_ngspice(path, folder))
    for name in FIGURES:
        for value in found[name]:
            print(f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"pulse_steps: ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, OSError, KeyError) as error:
        print(f"pulse_steps failed: {error}", file=sys.stderr)
        sys.exit(1)
