#!/usr/bin/env python3
"""One die's column under mismatch: calibration, write and read margins."""

import argparse
import dataclasses
import os
import resource
import sys
from pathlib import Path

from krecalram import calibration, loads, sequences
from krecalram.deck import (OPTIONS, TIMING_REGISTERS, bench_deck, cell_ic, column_is_flat, column_net, control_ic,
                            idle_row_loads, latch_ic, pin_waves, run_deck, stdcells_path)
from krecalram.light import light_control_timing, light_pulse_gen, light_row_decoder
from krecalram.measure import (MeasureError, crossing, pulse_ratio, pulse_width, split_at_sae,
                               tdr_from_read, worst)
from krecalram.readback import check_reads
from krecalram.spice import parse_figures, read_wrdata
from krecalram.stimulus import EDGE, ROWS, WORD_BITS, Access, format_pwl, pin_levels

ROOT = Path.cwd()
# The access is self-timed and ends within 3 ns at every corner, so a 10 ns
# cycle shows the same margins as 20 ns at half the simulation time.
PERIOD = 10e-9
CAL_SAMPLE = PERIOD - 0.2e-9
COLUMN = "xcol"
TDW_ROWS = (0, 7, 15)

# Loads of the 15 other columns on the rows and the control lines, probed from
# the extracted column at each phase's supply and temperature, and the clock
# load of their data registers
OTHER_COLUMNS = 15
CONTROL_LOADS = {"pre_b": "PRE_B", "sae": "SAE", "we_int": "WE_INT", "collapse": "COLLAPSE", "skew": "SKEW"}
CLOCK_LOAD_PER_REGISTER = loads.CLOCK_LOAD_PER_REGISTER
UNUSED_PINS = [f"D{bit}" for bit in range(1, WORD_BITS)]
# the registers of control_timing whose pins may hold one level through a deck
HOLDING_REGISTERS = {"CAL": "xrcal", "CODE0": "xrc0", "CODE1": "xrc1", "CODE2": "xrc2"}
# every part in its full form, for the check of the lighter forms against it
FULL_SLICE = [False]


def log(message):
    print(message, file=sys.stderr, flush=True)


def run_timed(deck, folder):
    """run_deck, logging the ngspice run's CPU time (the note on the sign-off's CPU profile reads it)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = run_deck(deck, folder, log)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    log(f"{Path(deck).name}: {used:.1f} s of CPU")
    return text


# supply and temperature of each phase, None for the corner's own
CONDITIONS = {"calibrate": None, "operate": None}
PHASE = ["calibrate"]


def includes():
    """Header, cells and, where a phase runs away from the corner, its supply and temperature."""
    paths = [os.environ["SIGNOFF_HEADER"]]
    condition = CONDITIONS[PHASE[0]]
    if condition:
        vdd, temp = condition
        path = Path(os.environ["SIGNOFF_DIR"]) / f"{PHASE[0]}_conditions.spice"
        path.write_text(f".temp {temp:g}\n.param vdd={vdd:g}\n")
        paths.append(str(path))
    return paths + [os.environ["SIGNOFF_NETLIST"]]


def phase_vdd():
    condition = CONDITIONS[PHASE[0]]
    return condition[0] if condition else float(os.environ["SIGNOFF_VDD"])


def condition(text):
    vdd, temp = (float(part) for part in text.split(","))
    return vdd, temp


def column_and_rows(selected=None):
    """The column and its WL drivers, always first so that their mismatch draws agree in every deck.

    With `selected`, a row number, the decoder's predecode is left out: that
    row's driver is there with its select inputs tied on, and each of the other
    15 rows keeps only the off pass devices that it hangs on PULSE (deck's
    idle_row_loads), so PULSE keeps every row's load while the idle rows'
    select logic is not simulated. Their WLs are held low. The column's controls then
    come from the static nets STATIC0 and STATIC1 where the deck does not drive
    them (names that the bisection's vectors do not take).
    """
    out = column_line()
    if selected is None:
        out.append("xdec AR0 AR1 AR2 AR3 PULSE " + " ".join(f"WL{r}" for r in range(ROWS)) + " VDD 0 row_decoder")
    else:
        out.append(f"xrow{selected} STATIC0 STATIC0 PULSE WL{selected} VDD 0 decoder_row")
        out += ["* the other rows: their off pass devices on PULSE, their WLs held low"]
        out += idle_row_loads(os.environ["SIGNOFF_NETLIST"], {r: f"WL{r}" for r in range(ROWS) if r != selected},
                              {"pulse": "PULSE", "vdd": "VDD", "vss": "0"}, "STATIC0", "STATIC1")
        out += [f"Rhold_wl{r} WL{r} STATIC0 1" for r in range(ROWS) if r != selected]
    return out + wl_loads()


def column_line():
    return ["* column under test at the far end of the row",
            f"{COLUMN} " + " ".join(f"WL{r}_FAR" for r in range(ROWS))
            + " PRE_B WE_INT COLLAPSE SAE SKEW DR0 Q0 VDD 0 sram_column"]


def wl_loads():
    out = ["", "* WL wire and the gates of the other 15 columns"]
    wl_load = loads.column_loads(includes(), phase_vdd())["wl"]
    for r in range(ROWS):
        out.append(f"Rwl{r} WL{r} WL{r}_FAR 6")
        out.append(f"Cwl_near{r} WL{r} 0 {8 * wl_load:.4g}")
        out.append(f"Cwl_far{r} WL{r}_FAR 0 {7 * wl_load:.4g}")
    return out


def other_column_loads(data=True):
    """Loads of the other columns on the control lines, and on the control's data outputs where it is present."""
    column = loads.column_loads(includes(), phase_vdd())
    out = ["", "* control lines to the other 15 columns"]
    out += loads.load_lines(column, OTHER_COLUMNS, CONTROL_LOADS, prefix="Cload")
    if data:
        out += [f"Cload_DR{c} DR{c} 0 {column['dr']:.4g}" for c in range(1, WORD_BITS)]
    return out


def slice_forms(accesses):
    """Rows that the accesses select, and the holding registers whose pin keeps one level through them."""
    rows = sorted({a.address for a in accesses if a.en})
    levels = [pin_levels(a) for a in accesses]
    constant = {register: levels[0][pin] for pin, register in HOLDING_REGISTERS.items()
                if all(level[pin] == levels[0][pin] for level in levels)}
    return rows, constant


def held_code(accesses, constant):
    """The code that the pulse generator holds through the accesses, or None.

    The code holds where all three code registers hold their pins and
    BIAS_EN stays high through the deck.
    """
    registers = [HOLDING_REGISTERS[f"CODE{bit}"] for bit in range(3)]
    if not all(r in constant for r in registers) or not all(a.bias for a in accesses):
        return None
    return sum(constant[r] << bit for bit, r in enumerate(registers))


def slice_body(rows, constant, code=None):
    """Column, pulse generator, decoder, the control's timing and one data register: one column of a die.

    The column and the pulse generator come first, so that their mismatch
    draws are the same in every slice deck of a die whatever lighter forms
    follow. Rows that no access selects, and registers whose pin holds one
    level, are in their lighter forms (krecalram/light.py) unless FULL_SLICE,
    and so is the pulse generator where BIAS_EN and the code hold (`code`):
    its kick timer and code decoder are left out.
    """
    netlist = os.environ["SIGNOFF_NETLIST"]
    ctl = (["CLK", "EN", "WE", "CAL"] + [f"A{i}" for i in range(4)] + [f"CODE{i}" for i in range(3)]
           + ["PEND"] + [f"AR{i}" for i in range(4)] + [f"CR{i}" for i in range(3)]
           + ["CK", "CKB", "ACT", "START", "PRE_B", "WE_INT", "COLLAPSE", "SAE", "SKEW", "VDD", "0"])
    generator = "pulse_gen"
    out = column_line() + ["", "* pulse generator"]
    if not FULL_SLICE[0] and code is not None:
        generator = "pulse_gen_holding"
        out += light_pulse_gen(netlist, code, generator)
    out += [f"xpg START ACT BIAS_EN CR0 CR1 CR2 PULSE PEND VDD 0 {generator}"]
    decoder, control = "row_decoder", "control_timing"
    if not FULL_SLICE[0] and len(rows) < ROWS:
        decoder = "row_decoder_idle_rows"
        out += ["", f"* the decoder with rows {', '.join(str(r) for r in rows)} selectable, the others idle"]
        out += light_row_decoder(netlist, rows, decoder)
    if not FULL_SLICE[0] and constant:
        control = "control_timing_holding"
        out += ["", "* the control's timing with " + ", ".join(f"{r} at {v}" for r, v in sorted(constant.items()))]
        out += light_control_timing(netlist, constant, control)
    out += ["", "xdec AR0 AR1 AR2 AR3 PULSE " + " ".join(f"WL{r}" for r in range(ROWS)) + f" VDD 0 {decoder}"]
    out += wl_loads()
    out += ["", "* the control's timing and this column's data register",
            "xctl " + " ".join(ctl) + f" {control}",
            "xrd0 D0 DR0 CK CKB VDD 0 ctl_dff",
            "", "* clock load of the other 15 data registers, four gates of 0.3u and 0.45u each",
            f"Cload_CK CK 0 {15 * CLOCK_LOAD_PER_REGISTER:.4g}",
            f"Cload_CKB CKB 0 {15 * CLOCK_LOAD_PER_REGISTER:.4g}"]
    return out + other_column_loads(data=False)


def slice_registers(constant):
    """The slave latches that the start state clears: every register in its full form."""
    held = () if FULL_SLICE[0] else constant
    return [f"xctl.{name}" for name in TIMING_REGISTERS if name not in held] + ["xrd0"]


def alias(waves, saves):
    waves.update({name[2:-1]: waves[name] for name in saves if name.startswith("v(")})
    return waves


def run_slice(name, accesses, contents, saves, folder, latch=0):
    """Simulate accesses on the slice from the given row contents (bit 0 of each word) and output latch."""
    rows, constant = slice_forms(accesses)
    code = held_code(accesses, constant)
    start_state = (cell_ic(contents, COLUMN, columns=[0]) + latch_ic(latch, COLUMN, columns=[0])
                   + control_ic("", slice_registers(constant)))
    deck = folder / f"{name}.sp"
    deck.write_text(bench_deck(f"column margin, {name}", includes(), slice_body(rows, constant, code), accesses,
                               start_state, saves, period=PERIOD, q_columns=[0],
                               stdcells=stdcells_path(), unused_pins=UNUSED_PINS,
                               light_q_load=not FULL_SLICE[0], profile=True))
    run_timed(deck, folder)
    waves = alias(read_wrdata(folder / "waves.txt", saves), saves)
    (folder / "waves.txt").rename(folder / f"{name}.waves.txt")
    log(f"{name}: {len(accesses)} cycles simulated")
    return waves


def calibrate(folder, vdd, contents, preset=False):
    cal_nodes = [f"v({column_net(COLUMN, f'xcell{r}.q', column_is_flat())})" for r in (0, 15)]

    def run_code(code, accesses, contents):
        accesses = held_idles(accesses)
        waves = run_slice(f"search_code{code}", accesses, contents, pin_waves([0]) + cal_nodes, folder)
        result = check_reads(waves, accesses, vdd, period=PERIOD, sample_delay=CAL_SAMPLE, columns=[0])
        after = list(contents)
        for r in (0, 15):
            after[r] = int(waves[cal_nodes[(0, 15).index(r)]][-1] > 0.5 * vdd)
        return result["bit_errors"], after

    # Without `preset` the die starts from the contents that the preset writes
    # leave, set by .ic, and the preset's two writes at code 7 are not simulated
    return calibration.search(run_code, contents,
                              lambda code, errors: log(f"code {code}: {errors} calibration read errors"),
                              preset=preset)


def held_idles(accesses):
    """The accesses with each idle cycle's CODE and CAL held at those of the access next to it.

    An idle cycle starts nothing, so its CODE and CAL pins are free; holding
    them lets a deck whose accesses share one code and one CAL level keep
    those registers in their lighter form.
    """
    active = [a for a in accesses if a.en]
    if not active:
        return list(accesses)
    out = []
    for k, access in enumerate(accesses):
        if not access.en:
            near = next((a for a in accesses[k:] if a.en), active[-1])
            access = dataclasses.replace(access, code=near.code, cal=near.cal)
        out.append(access)
    return out


def seed():
    """The sample's mismatch seed, 0 where signoff runs the bench without one."""
    return int(os.environ.get("SIGNOFF_SEED") or 0)


# Rows 1 to 14 fall in MARGIN_GROUPS groups of rows four apart; a sample
# writes and reads one group, the group turning over every second seed
MARGIN_GROUPS = 4


def margin_word(row, sample_seed):
    """Target word of a row in the margins: alternating between blocks of four rows and between seeds.

    Rows 1 to 4 form the first block, 5 to 8 the second, and so on; a
    sample's rows (margin_rows) take one row of each block, so their targets
    alternate.
    """
    return 0xFFFF if ((row - 1) // MARGIN_GROUPS + sample_seed) % 2 else 0x0000


def margin_rows(sample_seed):
    """Rows of rows 1 to 14 that the sample writes and reads: one group of rows four apart.

    Seeds 1 and 2 take the group of row 1 (1, 5, 9, 13), seeds 3 and 4 that of
    row 2, seeds 5 and 6 that of row 3 (3, 7, 11), seeds 7 and 8 that of row
    4, and so on round, so the two seeds of a pair, of other parity, write
    each of their rows both ways, and the 20 seeds of a corner write every
    row of 1 to 14 both ways two or three times.
    """
    group = ((sample_seed - 1) // 2) % MARGIN_GROUPS
    return [r for r in range(1, ROWS - 1) if (r - 1) % MARGIN_GROUPS == group]


def margin_accesses(code, sample_seed):
    """The sample's rows of 1 to 14 each written once with collapse and read once with the skew off.

    Every cell starts at the inverse of its target (margin_contents), so each
    write flips it; its rows, one in each block of four, hold alternating targets, so each read
    moves Q. A seed of the other parity writes every row the other way, so
    each row is written both ways at every corner of the sign-off.
    """
    rows = margin_rows(sample_seed)
    words = {r: margin_word(r, sample_seed) for r in rows}
    cycles = [sequences.write(r, words[r], code) for r in rows]
    cycles += [sequences.read(r, words[r], code) for r in rows]
    idle = Access(en=0, code=code)
    return [idle] + cycles + [idle]


def margin_contents(sample_seed):
    """Start state of the margins: every cell at the inverse of its row's target (rows 0 and 15 too)."""
    return [sequences.inverse(margin_word(r, sample_seed)) & 1 for r in range(ROWS)]


def margins(folder, vdd, code):
    """Failed accesses, the smallest split at SAE, the WL width at the kept code and each read's TDR.

    The TDR of a read is the time from its far-end WL's 50% rise to a 100 mV
    split between BL and BLB, taken in the read itself: the kept pulse is
    longer than that time, and SAE fires after the WL falls, so until then
    the bitlines move as in a long read. A read whose split reaches 100 mV
    only after its WL falls gives None, and the die's TDR then comes from the
    long reads (tdr_all).
    """
    sample_seed = seed()
    accesses = margin_accesses(code, sample_seed)
    rows = margin_rows(sample_seed)
    saves = (pin_waves([0]) + [f"v({COLUMN}.bl)", f"v({COLUMN}.blb)", "v(sae)"]
             + [f"v(wl{r}_far)" for r in rows])
    # the latch starts at the inverse of the first read's target, so that read moves Q too
    latch = sequences.inverse(margin_word(rows[0], sample_seed)) & 1
    waves = run_slice("margins", accesses, margin_contents(sample_seed), saves, folder, latch=latch)
    result = check_reads(waves, accesses, vdd, period=PERIOD, columns=[0])
    splits = []
    tdr = {}
    for k, access in enumerate(accesses):
        if access.is_read:
            edge = (k + 1) * PERIOD
            bl, blb = waves[f"{COLUMN}.bl"], waves[f"{COLUMN}.blb"]
            split = split_at_sae(waves["time"], bl, blb, waves["sae"], vdd, edge)
            splits.append(split if access.expect & 1 else -split)
            tdr[access.address] = read_tdr(waves["time"], waves[f"wl{access.address}_far"], bl, blb, vdd,
                                           access.expect & 1, edge)
    pulse = pulse_width(waves["time"], waves[f"wl{rows[0]}_far"], 0.5 * vdd, 1.5 * PERIOD)
    return result["bit_errors"], min(splits), pulse, tdr


def read_tdr(time, wl, bl, blb, vdd, stored, edge):
    """TDR of one read at the kept code, or None (with its reason logged) where the read gives none.

    A read gives none where the split reaches 100 mV only after the WL
    falls, or where tdr_from_read finds no such split at all.
    """
    try:
        value = tdr_from_read(time, wl, bl, blb, vdd, stored, after=edge)
    except MeasureError as error:
        log(f"no TDR in the read after {edge * 1e9:g} ns: {error}")
        return None
    rise = crossing(time, wl, 0.5 * vdd, "rise", edge)
    fall = crossing(time, wl, 0.5 * vdd, "fall", rise)
    if rise + value > fall:
        log(f"no TDR in the read after {edge * 1e9:g} ns: the split reaches 100 mV after the WL falls")
        return None
    return value


def driven_lines(sources, vdd_net="VDDIO"):
    """Nets of the column and decoder driven from PWL sources through kit buffers.

    A source resistance in place of these buffers moved TDW by up to 2.5% and
    TDR by up to 1.1% (the note on the sign-off's CPU profile), so they stay.
    """
    out = ["", "* column inputs from sources through kit buffers"]
    for net, points in sources.items():
        out.append(f"Vsrc_{net} src_{net} 0 {format_pwl(points)}")
        out.append(f"Xbuf_{net} {net} src_{net} {vdd_net} 0 sg13g2_buf_4")
    return out


def step(points, t, value):
    """Append a 0/1 level change at time t to a PWL point list."""
    points += [(t, points[-1][1]), (t + EDGE, value)]


def need_value(row, sample_seed):
    """The value whose TDR and TDW a sample takes for a cell: alternating down the column and between seeds."""
    return (row + sample_seed) % 2


def tdr_deck(stored, vdd):
    """One long read of every cell of the column, row r holding stored[r]."""
    slot = 4e-9
    begin = 2e-9
    sources = {net: [(0.0, 0)] for net in ("XRB", "WE_INT", "COLLAPSE", "SAE", "SKEW", "DR0",
                                           "AR0", "AR1", "AR2", "AR3")}
    sources["XD"] = [(0.0, 1)]
    sources["PRE_B"] = [(0.0, 0)]
    for r in range(ROWS):
        t = begin + r * slot
        for bit in range(4):
            if ((r >> bit) & 1) != sources[f"AR{bit}"][-1][1]:
                step(sources[f"AR{bit}"], t, (r >> bit) & 1)
        step(sources["PRE_B"], t + 0.4e-9, 1)
        step(sources["XRB"], t + 0.7e-9, 1)
        step(sources["XD"], t + 2.2e-9, 0)
        step(sources["XRB"], t + 2.4e-9, 0)
        step(sources["XD"], t + 2.6e-9, 1)
        step(sources["PRE_B"], t + 2.8e-9, 0)
    stop = begin + ROWS * slot
    saves = [f"v({COLUMN}.bl)", f"v({COLUMN}.blb)"] + [f"v(wl{r}_far)" for r in range(ROWS)]
    contents = [0xFFFF if value else 0 for value in stored]
    out = ["column long reads, rows at " + "".join(str(value) for value in stored)] + [f".include {p}" for p in includes()]
    out += [f".include {stdcells_path()}", OPTIONS, "", "VVDD VDD 0 {vdd}", "VDDIO VDDIO 0 {vdd}", ""]
    out += column_and_rows() + other_column_loads(data=False) + driven_lines(sources)
    out += ["", "* the pulse generator's own former and PULSE driver", "xformer XD XRB PULSE VDD 0 pulse_former"]
    out += ["", "* cells and the output latch"] + cell_ic(contents, COLUMN, columns=[0]) + latch_ic(0, COLUMN, columns=[0])
    out += ["", ".control", "save " + " ".join(saves), f"tran 20p {stop * 1e9:.1f}n 0 0.2n",
            "set wr_singlescale", "set wr_vecnames", "wrdata waves.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(out) + "\n", saves, begin, slot


def tdr_all(folder, vdd):
    """TDR of every cell of the column from long reads, each cell holding the value that need_value gives it.

    One deck reads the 16 cells, each one way: a seed of the other parity
    reads each cell the other way. The cells of the sample's margin rows hold
    their margin targets, so that their long reads compare with the reads of
    the margins deck.
    """
    sample_seed = seed()
    stored = [need_value(r, sample_seed) for r in range(ROWS)]
    for r in margin_rows(sample_seed):
        stored[r] = margin_word(r, sample_seed) & 1
    text, saves, begin, slot = tdr_deck(stored, vdd)
    deck = folder / "tdr.sp"
    deck.write_text(text)
    run_timed(deck, folder)
    waves = alias(read_wrdata(folder / "waves.txt", saves), saves)
    values = [tdr_from_read(waves["time"], waves[f"wl{r}_far"], waves[f"{COLUMN}.bl"], waves[f"{COLUMN}.blb"],
                            vdd, stored[r], after=begin + r * slot) for r in range(ROWS)]
    for value in (1, 0):
        worst_value = max(v for r, v in enumerate(values) if stored[r] == value)
        log(f"TDR, cells at {value}: worst {worst_value * 1e12:.1f} ps")
    return values


# Full bisection range of the edge separation, and the bracket around an earlier
# result of the same die
TDW_LOW = 5e-12
TDW_HIGH = 2e-9
TDW_BRACKET = 1.15
# The first bisection of a die is bracketed around its kept pulse over
# KEPT_OVER_TDW, within KEPT_BRACKET either way: kept pulses of 1.54 to 2.6
# times the die's TDW (the sign-off's dies lie within 1.61 to 2.42), where the
# edge separation and the far-end WL width agree within about 1 ps; a die
# outside it widens the bracket to the full range
KEPT_OVER_TDW = 2.0
KEPT_BRACKET = 1.3


def tdw_deck(row, value, vdd, guess=None, bracket=TDW_BRACKET):
    """A write of `value` into `row` without collapse, the PULSE width bisected in ngspice.

    Each trial alters the delay of the end edge's pulse source and runs again
    from the same .ic state.

    With a guess (the edge separation found for another cell of the die, or
    one from the die's kept pulse) the bisection starts from guess / bracket
    to guess * bracket, and widens to the full range wherever that bracket
    does not hold the threshold.
    """
    begin = 1e-9
    sources = {net: [(0.0, 0)] for net in ("PRE_B", "WE_INT")}
    step(sources["PRE_B"], begin, 1)
    step(sources["WE_INT"], begin, 1)
    stop = begin + 3.5e-9
    # WE_INT and precharge stay until well after the widest pulse
    out = [f"column write time, row {row}, value {value}"] + [f".include {p}" for p in includes()]
    out += [f".include {stdcells_path()}", OPTIONS, "",
            "VVDD VDD 0 {vdd}", "VDDIO VDDIO 0 {vdd}", ""]
    # Only the written row's driver is selected; the predecode's inputs would not move
    out += column_and_rows(selected=row) + other_column_loads(data=False) + driven_lines(sources)
    out += ["", "* static levels through kit buffers: no collapse, sense or skew; the data to write",
            "Vsrc_STATIC0 src_STATIC0 0 0", "Xbuf_STATIC0 STATIC0 src_STATIC0 VDDIO 0 sg13g2_buf_4",
            "Vsrc_STATIC1 src_STATIC1 0 {vdd}", "Xbuf_STATIC1 STATIC1 src_STATIC1 VDDIO 0 sg13g2_buf_4",
            "Rtie_COLLAPSE COLLAPSE STATIC0 1", "Rtie_SAE SAE STATIC0 1", "Rtie_SKEW SKEW STATIC0 1",
            f"Rtie_DR0 DR0 {'STATIC1' if value else 'STATIC0'} 1"]
    # The width sets the overlap of the two edges into the pulse generator's own former and
    # PULSE driver, so the WL pulse has the shape that a code gives it.
    rise = begin + 0.4e-9
    out += ["", "* start and end edges into the pulse former",
            f"Vsrc_START src_START 0 pwl(0 0 {rise:.4g} 0 {rise + EDGE:.4g} {{vdd}})",
            "Xbuf_START XRB src_START VDDIO 0 sg13g2_buf_4",
            f"Vsrc_END src_END 0 pulse({{vdd}} 0 {rise + 1e-9:.4g} {EDGE:.4g} {EDGE:.4g} 100n 200n)",
            "Xbuf_END XD src_END VDDIO 0 sg13g2_buf_4",
            "xformer XD XRB PULSE VDD 0 pulse_former"]
    contents = [0] * ROWS
    contents[row] = 0 if value else 0xFFFF
    out += ["", "* the cell under test starts at the other value"] + cell_ic(contents, COLUMN, columns=[0])
    out += latch_ic(0, COLUMN, columns=[0])

    node = f"v({column_net(COLUMN, f'xcell{row}.q', column_is_flat())})"
    flipped = f"qend > {0.5 * vdd:.4f}" if value else f"qend < {0.5 * vdd:.4f}"
    half = 0.5 * vdd
    def trial(value):
        """Lines that run one write with the edge separation in vector `value`."""
        # Altering the source's delay needs no reset, which would read the whole netlist again
        return [f"  let delay = {rise:.6g} + {value}",
                f"  alter @vsrc_end[pulse] = [ {vdd:.6g} 0 $&delay {EDGE:.4g} {EDGE:.4g} 100n 200n ]",
                f"  tran 20p {stop * 1e9:.2f}n 0 0.1n",
                f"  meas tran qend find {node} at={stop * 1e9 - 0.05:.2f}n"]

    if guess is None:
        low, high = TDW_LOW, TDW_HIGH
    else:
        low, high = max(guess / bracket, TDW_LOW), min(guess * bracket, TDW_HIGH)
    out += ["", ".control", f"save {node} v(wl{row}_far)",
            f"let low = {low:.6g}", f"let high = {high:.6g}", "let count = 0",
            # Vectors made before the first run live in the const plot, which every later run still sees
            "let middle = 0", "let good = 0", "let widened = 0",
            "", "* the top of the bracket must flip the cell, else the full range's top must",
            ] + trial("high") + [
            f"if {flipped}", "  let good = 1", "else", "  let good = 0", "end",
            f"if good = 0 and high < {TDW_HIGH:.6g}",
            "  let low = high", f"  let high = {TDW_HIGH:.6g}", "  let widened = 1",
            ] + trial("high") + [
            f"  if {flipped}", "    let good = 1", "  end",
            "end",
            "echo \"top_flips = $&good\"",
            "", "* the bottom of a bracket must not flip it, else the range starts lower",
            f"if good = 1 and widened = 0 and low > {TDW_LOW:.6g}",
            ] + trial("low") + [
            f"  if {flipped}", "    let high = low", f"    let low = {TDW_LOW:.6g}", "  end",
            "end",
            "",
            "while count < 30",
            "  if (high - low) < 0.005 * high", "    break", "  end",
            "  let middle = (low + high) / 2",
            ] + trial("middle") + [
            f"  if {flipped}", "    let high = middle", "  else", "    let low = middle", "  end",
            "  let count = count + 1",
            "end",
            ] + [line.strip() for line in trial("high")] + [
            f"meas tran wl_width trig v(wl{row}_far) val={half:.4f} rise=1 targ v(wl{row}_far) val={half:.4f} fall=1",
            "echo \"steps = $&count\"",
            "echo \"width_s = $&high\"",
            "echo \"tdw_s = $&wl_width\"",
            ".endc", ".end"]
    return "\n".join(out) + "\n"


def tdw_all(folder, vdd, pulse):
    """TDW of each cell in TDW_ROWS to the value that need_value gives it.

    The first bisection is bracketed around the die's kept pulse `pulse`, and
    the others around the first result. A seed of the other parity writes
    each of these cells the other way, so every one is written both ways at
    every corner of the sign-off.
    """
    values = []
    guess, bracket = pulse / KEPT_OVER_TDW, KEPT_BRACKET
    for index, row in enumerate(TDW_ROWS):
        value = need_value(row, seed())
        deck = folder / f"tdw_row{row}_{value}.sp"
        deck.write_text(tdw_deck(row, value, vdd, guess, bracket))
        figures = parse_figures(run_timed(deck, folder))
        if figures.get("top_flips") != [1.0]:
            raise MeasureError(f"row {row} never takes {value} even at a 2 ns pulse")
        if index == 0:
            guess, bracket = figures["width_s"][-1], TDW_BRACKET
        values.append(figures["tdw_s"][-1])
        log(f"TDW row {row} to {value}: {values[-1] * 1e12:.1f} ps in {figures['steps'][-1]:.0f} steps")
    return values


def main():
    parser = argparse.ArgumentParser(description="One die's column under mismatch.")
    parser.add_argument("--calibrate-at", type=condition, help="supply and temperature of the calibration, as 1.32,85")
    parser.add_argument("--operate-at", type=condition, help="supply and temperature after calibration, as 1.08,-40")
    parser.add_argument("--power-up", type=int, choices=(0, 1),
                        help="the value that every cell holds at power-up; with it the search simulates the preset "
                             "writes from those contents, without it the die starts from the preset's contents")
    parser.add_argument("--full-slice", action="store_true",
                        help="every part of the slice decks in its full form, for the check of the lighter forms")
    parser.add_argument("--long-reads", action="store_true",
                        help="also take TDR from long reads of every cell, for the check of the TDR taken in the "
                             "margin reads against them")
    parser.add_argument("--margins-only", action="store_true",
                        help="leave out the die's need (TDR and TDW), and so pulse_ratio, for a run that judges only "
                             "the writes and reads")
    arguments = parser.parse_args()
    CONDITIONS.update(calibrate=arguments.calibrate_at, operate=arguments.operate_at)
    FULL_SLICE[0] = arguments.full_slice
    folder = Path(os.environ["SIGNOFF_DIR"])

    # calibration of this die on rows 0 and 15
    contents = [0xFFFF * (arguments.power_up or 0)] * ROWS
    first_pass, _ = calibrate(folder, phase_vdd(), contents, preset=arguments.power_up is not None)
    code, fail, guard_lost = sequences.keep_code(first_pass)
    log(f"kept code {code}")

    # rows 1 to 14, skew off, collapse on, and the need, all where the die operates
    PHASE[0] = "operate"
    vdd = phase_vdd()
    failures, split, pulse, tdr_reads = margins(folder, vdd, code)

    print(f"rw_fail = {failures}")
    if not arguments.margins_only:
        # the need: TDR from the margin reads (from long reads where a read's
        # split comes after its WL falls, or with --long-reads), TDW without
        # collapse by bisection
        for row, value in sorted(tdr_reads.items()):
            log(f"TDR row {row} in the margins: " + ("none" if value is None else f"{value * 1e12:.1f} ps"))
        tdr = list(tdr_reads.values())
        if arguments.long_reads or None in tdr:
            long_reads = tdr_all(folder, vdd)
            for row, value in sorted(tdr_reads.items()):
                log(f"TDR row {row}: long read {long_reads[row] * 1e12:.1f} ps")
            print(f"tdr_long_ps = {worst(long_reads) * 1e12:.2f}")
            if None in tdr:
                tdr = long_reads
        tdw = tdw_all(folder, vdd, pulse)
        print(f"pulse_ratio = {pulse_ratio(pulse, tdw, tdr):.4f}")
        print(f"tdw_ps = {worst(tdw) * 1e12:.2f}")
        print(f"tdr_ps = {worst(tdr) * 1e12:.2f}")
    print(f"first_pass_code = {8 if first_pass is None else first_pass}")
    print(f"cal_fail = {fail}")
    print(f"guard_lost = {guard_lost}")
    print(f"cal_code = {code}")
    print(f"split_mv = {split * 1e3:.2f}")
    print(f"pulse_ps = {pulse * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        log(f"measurement failed: {error}")
        sys.exit(1)
