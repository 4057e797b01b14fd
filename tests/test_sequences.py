"""Tests of the access sequences of the macro testbenches."""

import dataclasses
import sys
from pathlib import Path

from krecalram import calibration, sequences
from krecalram.stimulus import ROWS, checkerboard, inverse

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import column_margin  # noqa: E402


def moving_reads(accesses, latch, mask=0xFFFF):
    """Reads whose expected word differs from the word Q holds before them, and all reads."""
    moved = total = 0
    for access in accesses:
        if access.is_read:
            total += 1
            moved += bool((access.expect ^ latch) & mask)
            latch = access.expect
    return moved, total


def test_every_calibration_read_moves_q():
    for code in (0, 3, 7):
        moved, total = moving_reads(calibration.code_accesses(code), sequences.CALIBRATION_LATCH)
        assert total == 4
        assert moved == 4


def test_calibration_second_pair_reads_row_15_first():
    reads = [a.address for a in sequences.calibration_code(2) if a.is_read]
    assert reads == [0, 15, 15, 0]


def test_checkerboard_reads_all_move_q():
    moved, total = moving_reads(sequences.macro_rw(code=4), inverse(checkerboard(0)))
    assert (moved, total) == (ROWS, ROWS)


def test_margin_reads_all_move_q():
    for seed in range(1, 7):
        accesses = column_margin.margin_accesses(1, seed)
        first = column_margin.margin_rows(seed)[0]
        latch = sequences.inverse(column_margin.margin_word(first, seed)) & 1
        moved, total = moving_reads(accesses, latch, mask=1)
        assert total >= 3
        assert moved == total


def test_margin_writes_all_flip_their_cell_once():
    for seed in range(1, 7):
        contents = column_margin.margin_contents(seed)
        flips = writes = 0
        for access in column_margin.margin_accesses(1, seed):
            if access.is_write:
                writes += 1
                flips += contents[access.address] != access.data & 1
                contents[access.address] = access.data & 1
        assert writes == len(column_margin.margin_rows(seed))
        assert flips == writes


def test_margin_rows_cover_rows_1_to_14_both_ways_over_20_seeds():
    written = {}
    for seed in range(1, 21):
        for access in column_margin.margin_accesses(1, seed):
            if access.is_write:
                written.setdefault(access.address, set()).add(access.data & 1)
    assert sorted(written) == list(range(1, ROWS - 1))
    assert all(values == {0, 1} for values in written.values())


def test_need_values_cover_every_cell_both_ways_over_two_seeds():
    for row in range(ROWS):
        assert {column_margin.need_value(row, 1), column_margin.need_value(row, 2)} == {0, 1}
    assert {column_margin.need_value(r, 1) for r in range(ROWS)} == {0, 1}


def test_preset_contents_are_the_inverse_of_the_first_calibration_writes():
    after = calibration.preset_contents([0] * ROWS)
    first_writes = {a.address: a.data for a in sequences.calibration_code(0)[:2]}
    for row, word in first_writes.items():
        assert after[row] == inverse(word)
    assert calibration.code_accesses(0, preset=False) == calibration.code_accesses(1, preset=False)[:1] + \
        sequences.calibration_code(0) + [sequences.IDLE]


def test_margin_targets_alternate_between_seeds():
    """Two seeds of other parity write every row of 1 to 14 both ways."""
    for row in range(1, ROWS - 1):
        assert {column_margin.margin_word(row, 1) & 1, column_margin.margin_word(row, 2) & 1} == {0, 1}


def test_margin_idle_cycles_hold_the_code_and_cal():
    accesses = column_margin.margin_accesses(3, 1)
    assert {(a.code, a.cal) for a in accesses} == {(3, 0)}


def test_held_idles_take_the_next_access_code():
    accesses = column_margin.held_idles(calibration.code_accesses(0))
    assert (accesses[0].code, accesses[0].cal) == (7, 0)
    assert (accesses[-1].code, accesses[-1].cal) == (0, 1)
    accesses = column_margin.held_idles(calibration.code_accesses(2))
    assert {(a.code, a.cal) for a in accesses} == {(2, 1)}
    rows, constant = column_margin.slice_forms(accesses)
    assert rows == [0, 15]
    assert constant == {"xrcal": 1, "xrc0": 0, "xrc1": 1, "xrc2": 0}
    # without the preset, code 0 holds its code and CAL too
    accesses = column_margin.held_idles(calibration.code_accesses(0, preset=False))
    assert column_margin.slice_forms(accesses)[1] == {"xrcal": 1, "xrc0": 0, "xrc1": 0, "xrc2": 0}


def test_energy_read_moves_every_q():
    from krecalram.stimulus import ROWS, checkerboard
    from krecalram.sequences import checkerboard_pass, energy_pair
    last_read = [a for a in checkerboard_pass(4) if a.is_read][-1]
    assert last_read.address == ROWS - 1
    energy_read = energy_pair(4)[1]
    assert energy_read.is_read
    assert energy_read.expect ^ last_read.expect == 0xFFFF


def test_the_pulse_generator_holds_a_code_only_where_the_code_and_bias_hold():
    accesses = column_margin.margin_accesses(3, 1)
    _, constant = column_margin.slice_forms(accesses)
    assert column_margin.held_code(accesses, constant) == 3
    searched = column_margin.held_idles(calibration.code_accesses(0))
    _, constant = column_margin.slice_forms(searched)
    assert column_margin.held_code(searched, constant) is None
    searched = column_margin.held_idles(calibration.code_accesses(0, preset=False))
    _, constant = column_margin.slice_forms(searched)
    assert column_margin.held_code(searched, constant) == 0
    dropped = [dataclasses.replace(a, bias=0) if k == 0 else a for k, a in enumerate(accesses)]
    assert column_margin.held_code(dropped, column_margin.slice_forms(dropped)[1]) is None
