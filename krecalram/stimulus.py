"""Pin stimulus for macro testbenches."""

from dataclasses import dataclass, field

PERIOD = 20e-9
INPUT_DELAY = 0.3e-9
BIAS_DELAY = 0.2e-9
EDGE = 60e-12
# Source resistance of every input pin but CLK. Kit buffers here took 17% of the
# CPU time of the one-column slice's search deck at tt, for edges that no
# register samples.
PIN_RESISTANCE = 1e3
WORD_BITS = 16
ROWS = 16
INPUT_PINS = (["EN", "WE", "CAL"] + [f"A{i}" for i in range(4)]
              + [f"CODE{i}" for i in range(3)] + [f"D{i}" for i in range(WORD_BITS)])


@dataclass
class Access:
    """One clock cycle at the macro pins."""

    en: int = 0
    we: int = 0
    address: int = 0
    data: int = 0
    code: int = 4
    cal: int = 0
    bias: int = 1
    clock: int = 1
    label: str = ""
    expect: int | None = field(default=None)

    @property
    def is_read(self):
        return bool(self.en and not self.we)

    @property
    def is_write(self):
        return bool(self.en and self.we)


def checkerboard(row):
    """Two-dimensional checkerboard word: bit c of row r is (r + c) mod 2."""
    return 0xAAAA if row % 2 == 0 else 0x5555


def inverse(word):
    return ~word & 0xFFFF


def pin_levels(access):
    levels = {"EN": access.en, "WE": access.we, "CAL": access.cal}
    for i in range(4):
        levels[f"A{i}"] = (access.address >> i) & 1
    for i in range(3):
        levels[f"CODE{i}"] = (access.code >> i) & 1
    for i in range(WORD_BITS):
        levels[f"D{i}"] = (access.data >> i) & 1
    return levels


def pwl_points(values, start, period, delay, edge, lead=1):
    """Corner points of a 0/1 PWL that moves `delay` after a clock edge.

    values[k] belongs to the edge of cycle k. With lead=1 it is applied after
    the edge before (registered inputs, set up a cycle ahead); with lead=0
    after its own edge (BIAS_EN).
    """
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = start + (k - lead) * period + delay
            points.append((t, values[k - 1]))
            points.append((t + edge, values[k]))
    points.append((start + len(values) * period, values[-1]))
    return points


def format_pwl(points, high="{vdd}"):
    """PWL text from points whose levels are 0 or 1, 1 standing for `high`."""
    body = " ".join(f"{t * 1e9:.4f}n {high if v else 0}" for t, v in points)
    return f"pwl({body})"


def clock_points(clocked, start, period, edge):
    """Clock pulses in the cycles whose flag is set; the clock rests low otherwise."""
    points = [(0.0, 0)]
    for k, on in enumerate(clocked):
        if on:
            rise = start + k * period
            points += [(rise, 0), (rise + edge, 1),
                       (rise + period / 2, 1), (rise + period / 2 + edge, 0)]
    return points


def source_lines(accesses, start=None, period=PERIOD, supply="VDDIO", skip=()):
    """PWL sources for every input pin.

    Each registered pin and BIAS_EN is driven from its source through
    PIN_RESISTANCE, which only rounds the 60 ps edge on the few fF of a
    register's input; these pins move far from the clock edge that samples
    them. CLK has a kit sg13g2_buf_8 from `supply`, so its edge has the shape
    of a real clock driver and the macro supply carries none of its current.
    A registered input takes its value for cycle k 0.3 ns after edge k - 1
    and holds it until 0.3 ns after edge k. BIAS_EN moves 0.2 ns after the
    edge of its own cycle. The clock pulses only in cycles whose `clock` flag
    is set. Pins in `skip` get no source.
    """
    if start is None:
        start = period
    lines = []
    levels = [pin_levels(a) for a in accesses]

    # registered pins
    for pin in INPUT_PINS:
        if pin in skip:
            continue
        values = [lv[pin] for lv in levels]
        points = pwl_points(values, start, period, INPUT_DELAY, EDGE)
        lines.append(f"Vsrc_{pin} src_{pin} 0 {format_pwl(points)}")
        lines.append(f"Rsrc_{pin} {pin} src_{pin} {PIN_RESISTANCE:g}")

    # pulse generator bias, not registered
    points = pwl_points([a.bias for a in accesses], start, period, BIAS_DELAY, EDGE, lead=0)
    lines.append(f"Vsrc_BIAS_EN src_BIAS_EN 0 {format_pwl(points)}")
    lines.append(f"Rsrc_BIAS_EN BIAS_EN src_BIAS_EN {PIN_RESISTANCE:g}")

    # clock
    points = clock_points([a.clock for a in accesses], start, period, EDGE)
    lines.append(f"Vsrc_CLK src_CLK 0 {format_pwl(points)}")
    lines.append(f"Xbuf_CLK CLK src_CLK {supply} 0 sg13g2_buf_8")
    return lines


def edge_time(index, start=None, period=PERIOD):
    """Time of the source edge of cycle `index` (the pin edge follows a buffer delay)."""
    if start is None:
        start = period
    return start + index * period


def pin_list():
    """Port order of the krecalram subcircuit."""
    return (["CLK", "EN", "WE", "CAL", "BIAS_EN"] + [f"A{i}" for i in range(4)]
            + [f"CODE{i}" for i in range(3)] + [f"D{i}" for i in range(WORD_BITS)]
            + [f"Q{i}" for i in range(WORD_BITS)] + ["VDD", "VSS"])


# D pin capacitance of sg13g2_dfrbp_1 in the kit's Liberty (sg13g2_stdcell_typ_1p20V_25C)
FLOP_D_CAPACITANCE = 1.55e-15


def q_load_lines(columns=range(WORD_BITS), supply="VDDIO", light=False):
    """Each Q pin loads a kit flip-flop's D input plus 10 fF of wire.

    The load flop's clock is held, so nothing but its D input moves in a
    deck; with `light` that input is its Liberty capacitance alone.
    """
    if light:
        return [f"Cload{i} Q{i} 0 {10e-15 + FLOP_D_CAPACITANCE:.4g}" for i in columns]
    lines = ["Vclk_load clk_load 0 0", "Vreset_load reset_load 0 {vdd}"]
    for i in columns:
        lines.append(f"Xload{i} load_q{i} load_qn{i} clk_load Q{i} reset_load {supply} 0 sg13g2_dfrbp_1")
        lines.append(f"Cload{i} Q{i} 0 10f")
    return lines
