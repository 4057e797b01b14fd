"""Tests of the read-back checks of the macro testbenches."""

import numpy
import pytest

from krecalram import sequences
from krecalram.measure import MeasureError
from krecalram.readback import check_reads
from krecalram.stimulus import PERIOD

VDD = 1.2
NS = 1e-9
COLUMNS = range(2)


def waves_for(q_steps, cycles, clock_delay=0.1 * NS, points_per_cycle=2001):
    """CLK pulses at every source edge, and Q bits that step at the given times.

    q_steps[i] is a list of (time, level) for bit i, starting from level 0.
    """
    stop = (cycles + 1) * PERIOD
    time = numpy.linspace(0, stop, (cycles + 1) * points_per_cycle)
    clk = numpy.zeros_like(time)
    for k in range(cycles):
        rise = PERIOD + k * PERIOD + clock_delay
        clk[(time >= rise) & (time < rise + PERIOD / 2)] = VDD
    waves = {"time": time, "clk": clk}
    for i, steps in enumerate(q_steps):
        q = numpy.zeros_like(time)
        for t, level in steps:
            q[time >= t] = level * VDD
        waves[f"q{i}"] = q
    return waves


def edge(k):
    return PERIOD + k * PERIOD + 0.1 * NS


def test_reads_that_move_q_give_their_access_times():
    accesses = [sequences.read(0, 0b01, 4), sequences.read(1, 0b10, 4)]
    waves = waves_for([[(edge(0) + 2 * NS, 1), (edge(1) + 3 * NS, 0)],
                       [(edge(1) + 3 * NS, 1)]], 2)
    result = check_reads(waves, accesses, VDD, columns=COLUMNS)
    assert result["bit_errors"] == 0
    assert result["words"] == [0b01, 0b10]
    assert max(result["access_times"]) == pytest.approx(3 * NS, abs=0.05 * NS)
    assert min(result["access_times"]) == pytest.approx(2 * NS, abs=0.05 * NS)


def test_wrong_read_counts_each_bit():
    accesses = [sequences.read(0, 0b11, 4)]
    waves = waves_for([[], []], 1)
    assert check_reads(waves, accesses, VDD, columns=COLUMNS)["bit_errors"] == 2


def test_q_held_through_a_write_passes():
    accesses = [sequences.read(0, 0b01, 4), sequences.write(1, 0b10, 4), sequences.read(0, 0b01, 4)]
    waves = waves_for([[(edge(0) + 2 * NS, 1)], []], 3)
    result = check_reads(waves, accesses, VDD, columns=COLUMNS)
    assert result["bit_errors"] == 0
    assert result["write_moves"] == 0


@pytest.mark.parametrize("order", ["write_then_read", "read_then_write"])
def test_q_that_moves_during_a_write_is_an_error(order):
    if order == "write_then_read":
        accesses = [sequences.write(1, 0b10, 4), sequences.read(0, 0b00, 4)]
        steps = [[], [(edge(0) + 2 * NS, 1), (edge(1) + 2 * NS, 0)]]
    else:
        accesses = [sequences.read(0, 0b00, 4), sequences.write(1, 0b11, 4)]
        steps = [[(edge(1) + 2 * NS, 1)], [(edge(1) + 2 * NS, 1)]]
    result = check_reads(waves_for(steps, 2), accesses, VDD, columns=COLUMNS)
    moved = 1 if order == "write_then_read" else 2
    assert result["write_moves"] == moved
    assert result["bit_errors"] == moved


def test_missing_clock_edge_fails():
    accesses = [sequences.read(0, 0, 4)]
    waves = waves_for([[], []], 1)
    waves["clk"] = numpy.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        check_reads(waves, accesses, VDD, columns=COLUMNS)
