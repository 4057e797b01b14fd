"""Read-back checks of macro testbenches."""

import numpy

from .measure import MeasureError, access_time, crossing
from .stimulus import PERIOD, WORD_BITS, edge_time

SAMPLE_DELAY = 6e-9


def q_names(columns=range(WORD_BITS)):
    return [f"q{i}" for i in columns]


def word_at(waves, t, vdd, columns=range(WORD_BITS)):
    """The Q word at time t, each bit taken against half the supply."""
    time = waves["time"]
    if not time[0] <= t <= time[-1]:
        raise MeasureError(f"sample time {t:.6g} s lies outside the waveform")
    word = 0
    for i in columns:
        word |= int(numpy.interp(t, time, waves[f"q{i}"]) > 0.5 * vdd) << i
    return word


def check_reads(waves, accesses, vdd, start=None, period=PERIOD, sample_delay=SAMPLE_DELAY,
                columns=range(WORD_BITS)):
    """Bit errors and access times of every read in `accesses`.

    accesses[k] is clocked at edge_time(k). Q is sampled `sample_delay` after
    the CLK pin crosses half the supply (6 ns, the access time limit, unless
    given). Only the listed columns are compared. The access time of a read is
    taken over the bits that change, so a read that changes no bit gives none.
    Q must hold the last read through a write, so each bit of Q that differs
    between a write's edge and the same sample time counts as a bit error too.
    """
    errors = 0
    times = []
    words = []
    mask = sum(1 << i for i in columns)
    half = 0.5 * vdd
    write_moves = 0
    for k, access in enumerate(accesses):
        if not (access.is_read or access.is_write):
            continue
        source = edge_time(k, start, period)
        edge = crossing(waves["time"], waves["clk"], half, "rise", source - 0.1e-9)
        if edge > source + 1e-9:
            raise MeasureError(f"no CLK edge near {source:.6g} s")
        word = word_at(waves, edge + sample_delay, vdd, columns)
        before = word_at(waves, edge, vdd, columns)
        if access.is_write:
            moved = bin((word ^ before) & mask).count("1")
            write_moves += moved
            errors += moved
            continue
        words.append(word)
        errors += bin((word ^ access.expect) & mask).count("1")
        for i in columns:
            if (before ^ word) >> i & 1:
                times.append(access_time(waves["time"], waves["clk"], waves[f"q{i}"], vdd, source - 0.1e-9))
    return {"bit_errors": errors, "access_times": times, "words": words, "write_moves": write_moves}
