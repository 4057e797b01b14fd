"""Access sequences of the macro testbenches."""

import math

from .stimulus import PERIOD, Access, ROWS, checkerboard, inverse

IDLE = Access(en=0, label="idle")


def write(row, word, code, cal=0, label="write"):
    return Access(en=1, we=1, address=row, data=word, code=code, cal=cal, label=label)


def read(row, word, code, cal=0, label="read"):
    """A read; on a calibration read D carries the expected word."""
    data = word if cal else 0
    return Access(en=1, we=0, address=row, data=data, code=code, cal=cal, label=label, expect=word)


def checkerboard_pass(code):
    """Every row written with the 2-D checkerboard, then every row read back."""
    cycles = [write(r, checkerboard(r), code) for r in range(ROWS)]
    cycles += [read(r, checkerboard(r), code) for r in range(ROWS)]
    return cycles


def macro_rw(code=4):
    return [IDLE] + checkerboard_pass(code) + [IDLE]


def calibration_preset():
    """Inverse of the first search patterns at code 7 with collapse, so every search write flips."""
    return [write(0, 0xAAAA, 7, label="preset"), write(15, 0x5555, 7, label="preset")]


def calibration_code(code):
    """The eight calibration accesses of one code.

    The second pair reads row 15 before row 0, so that every read moves Q.
    """
    return [
        write(0, 0x5555, code, cal=1, label="cal"),
        write(15, 0xAAAA, code, cal=1, label="cal"),
        read(0, 0x5555, code, cal=1, label="cal"),
        read(15, 0xAAAA, code, cal=1, label="cal"),
        write(0, 0xAAAA, code, cal=1, label="cal"),
        write(15, 0x5555, code, cal=1, label="cal"),
        read(15, 0x5555, code, cal=1, label="cal"),
        read(0, 0xAAAA, code, cal=1, label="cal"),
    ]


# output latches before a search step: the inverse of its first expected word
CALIBRATION_LATCH = 0xAAAA


def keep_code(first_pass):
    """Code kept after the search, with the FAIL and GUARD_LOST flags."""
    if first_pass is None:
        return 7, 1, 0
    if first_pass >= 7:
        return 7, 0, 1
    return first_pass + 1, 0, 0


# After the checkerboard pass Q holds row 15's word; row 2 holds its inverse, so
# the energy read moves every Q
ENERGY_ROW = 2


def energy_pair(code):
    """One write and one read of a checkerboard word for the energy figure."""
    return [write(ENERGY_ROW, checkerboard(ENERGY_ROW), code, label="energy_write"),
            read(ENERGY_ROW, checkerboard(ENERGY_ROW), code, label="energy_read")]


# The standby current is averaged over STANDBY_WINDOW from STANDBY_SETTLE after
# the clock edge of the access that starts a gap; the gap's stopped-clock cycles
# cover both, and the bias returns one cycle later. After the last access the
# inner nodes of series stacks relax through off devices for microseconds; from
# 2.8 us the window's mean is within 1% of the current at the end of a 5 us gap.
STANDBY_SETTLE = 2800e-9
STANDBY_WINDOW = 200e-9
STANDBY_GAP = math.ceil(round((STANDBY_SETTLE + STANDBY_WINDOW) / PERIOD, 6))


def standby(code=4):
    """Two standby gaps, after a write and after a read, then every row read back.

    BIAS_EN falls 0.2 ns after the last access's edge and the clock stops; the
    bias returns one cycle before the next access. Returns the cycles and the
    indices of the two accesses that start a gap.
    """
    gap = [Access(en=0, bias=0, clock=0, label="standby") for _ in range(STANDBY_GAP)]
    wake = Access(en=0, bias=1, clock=0, label="wake")
    last_write = write(5, checkerboard(5), code)
    last_write.bias = 0
    last_read = read(6, checkerboard(6), code)
    last_read.bias = 0
    cycles = [IDLE, last_write] + gap + [wake, last_read] + gap + [wake]
    starts = [1, 2 + STANDBY_GAP + 1]
    cycles += [read(r, checkerboard(r), code) for r in range(ROWS)] + [IDLE]
    return cycles, starts


def initial_contents(kind):
    """Power-up array contents for a bench, one word per row."""
    if kind == "inverse_checkerboard":
        return [inverse(checkerboard(r)) for r in range(ROWS)]
    if kind == "checkerboard":
        return [checkerboard(r) for r in range(ROWS)]
    raise ValueError(f"unknown contents {kind}")
