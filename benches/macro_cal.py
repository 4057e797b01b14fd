#!/usr/bin/env python3
"""Start-up calibration of the whole macro, stepped by pin."""

import os
import sys
from pathlib import Path

from krecalram import calibration, sequences
from krecalram.deck import column_is_flat, column_net, macro_deck, pin_waves, run_deck, stdcells_path
from krecalram.measure import MeasureError, integral, pulse_width
from krecalram.readback import check_reads, q_names
from krecalram.spice import read_wrdata
from krecalram.stimulus import PERIOD, ROWS, WORD_BITS, checkerboard, edge_time, inverse

ROOT = Path.cwd()
CAL_ROWS = (0, 15)
# Q is compared at the next rising edge, as the controller does
CAL_SAMPLE = PERIOD - 0.2e-9


def log(message):
    print(message, file=sys.stderr, flush=True)


def includes():
    return [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], str(ROOT / "spice/krecalram.sp")]


def cell_node(row, column):
    return f"v({column_net(f'xmac.xcol{column}', f'xcell{row}.q', column_is_flat())})"


def row_nodes():
    return [cell_node(r, c) for r in CAL_ROWS for c in range(WORD_BITS)]


def final_rows(waves, vdd):
    """Contents of the calibration rows at the end of a run."""
    words = {}
    for r in CAL_ROWS:
        word = 0
        for c in range(WORD_BITS):
            word |= (waves[cell_node(r, c)][-1] > 0.5 * vdd) << c
        words[r] = word
    return words


def simulate(name, accesses, contents, saves, folder, latch):
    deck = folder / f"{name}.sp"
    deck.write_text(macro_deck(f"krecalram calibration, {name}", includes(), accesses, contents, latch, saves,
                                    stdcells=stdcells_path()))
    run_deck(deck, folder, log)
    log(f"{name}: {len(accesses)} cycles simulated")
    waves = read_wrdata(folder / "waves.txt", saves)
    waves.update({name[2:-1]: waves[name] for name in saves if name.startswith("v(")})
    (folder / "waves.txt").rename(folder / f"{name}.waves.txt")
    return waves


def search_step(folder, vdd):
    """One code of the search, simulated from the contents left by the last."""
    def run_code(code, accesses, contents):
        waves = simulate(f"search_code{code}", accesses, contents, pin_waves() + row_nodes(), folder,
                         sequences.CALIBRATION_LATCH)
        result = check_reads(waves, accesses, vdd, sample_delay=CAL_SAMPLE)
        rows = final_rows(waves, vdd)
        return result["bit_errors"], [rows.get(r, word) for r, word in enumerate(contents)]
    return run_code


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    contents = sequences.initial_contents("inverse_checkerboard")

    first_pass, contents = calibration.search(
        search_step(folder, vdd), contents,
        lambda code, errors: log(f"code {code}: {errors} bit errors in the calibration reads"))
    code, fail, guard_lost = sequences.keep_code(first_pass)
    log(f"kept code {code}")

    # checkerboard at the kept code, then one write and one read for energy
    accesses = [sequences.IDLE] + sequences.checkerboard_pass(code) + sequences.energy_pair(code) + [sequences.IDLE]
    energy_row = accesses[-2].address
    saves = pin_waves() + ["i(vvdd)", f"v(xmac.wl{energy_row}_far)"]
    # the first read is row 0, so the latches start at its inverse
    waves = simulate("checkerboard", accesses, contents, saves, folder, inverse(checkerboard(0)))
    result = check_reads(waves, accesses[:1 + 2 * ROWS], vdd)

    # energy from the macro supply over each of the two cycles
    energies = []
    for index in (len(accesses) - 3, len(accesses) - 2):
        start = edge_time(index)
        charge = -integral(waves["time"], waves["i(vvdd)"], start, start + PERIOD)
        energies.append(charge * vdd)
    log(f"write {energies[0] * 1e12:.3f} pJ, read {energies[1] * 1e12:.3f} pJ")

    # WL width at the far end in the energy write
    wl = waves[f"v(xmac.wl{energy_row}_far)"]
    pulse = pulse_width(waves["time"], wl, 0.5 * vdd, edge_time(len(accesses) - 3))

    print(f"bit_errors = {result['bit_errors']}")
    print(f"access_ns = {max(result['access_times']) * 1e9:.4f}")
    print(f"energy_pj = {sum(energies) / 2 * 1e12:.4f}")
    print(f"cal_code = {code}")
    print(f"first_pass_code = {8 if first_pass is None else first_pass}")
    print(f"cal_fail = {fail}")
    print(f"guard_lost = {guard_lost}")
    print(f"pulse_ps = {pulse * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        log(f"measurement failed: {error}")
        sys.exit(1)
