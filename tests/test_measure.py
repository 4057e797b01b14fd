"""Tests of the waveform measurements."""

import math

import numpy
import pytest

from krecalram import measure
from krecalram.measure import MeasureError

VDD = 1.2
PS = 1e-12


def ramp_read(stored=1, slope=10e-6 / 15e-15, wl_half=1e-9, stop=2e-9, points=4001):
    """WL rising through 50% at wl_half, then the low-going bitline falling at slope."""
    time = numpy.linspace(0, stop, points)
    wl = numpy.clip((time - wl_half) / 20e-12 + 0.5, 0, 1) * VDD
    falling = VDD - slope * numpy.clip(time - wl_half, 0, None)
    high = numpy.full_like(time, VDD)
    bl, blb = (high, falling) if stored == 1 else (falling, high)
    return time, wl, bl, blb


def trapezoid(rise_at, fall_at, stop=2e-9, edge=10e-12, points=4001):
    """Pulse whose 50% points are at rise_at and fall_at."""
    time = numpy.linspace(0, stop, points)
    up = numpy.clip((time - rise_at) / edge + 0.5, 0, 1)
    down = numpy.clip((fall_at - time) / edge + 0.5, 0, 1)
    return time, numpy.minimum(up, down) * VDD


# crossing

def test_crossing_picks_the_right_edge():
    time, pulse = trapezoid(300 * PS, 700 * PS)
    assert measure.crossing(time, pulse, 0.6, "rise") == pytest.approx(300 * PS, rel=1e-3)
    assert measure.crossing(time, pulse, 0.6, "fall") == pytest.approx(700 * PS, rel=1e-3)
    assert measure.crossing(time, pulse, 0.6, "either") == pytest.approx(300 * PS, rel=1e-3)


def test_crossing_interpolates_between_points():
    assert measure.crossing([0, 1, 2], [0, 0, 1], 0.25) == pytest.approx(1.25)
    assert measure.crossing([0, 1, 2], [1, 1, 0], 0.25, "fall") == pytest.approx(1.75)


def test_crossing_after_skips_earlier_edges():
    time, first = trapezoid(300 * PS, 500 * PS)
    _, second = trapezoid(900 * PS, 1300 * PS)
    both = numpy.maximum(first, second)
    assert measure.crossing(time, both, 0.6, "rise", after=600 * PS) == pytest.approx(900 * PS, rel=1e-3)
    assert measure.crossing(time, both, 0.6, "either", after=600 * PS) == pytest.approx(900 * PS, rel=1e-3)


def test_crossing_without_an_edge_fails():
    time = numpy.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.crossing(time, numpy.zeros(11), 0.6)
    with pytest.raises(MeasureError, match="no fall crossing"):
        measure.crossing(time, numpy.linspace(0, 1.2, 11), 0.6, "fall")


@pytest.mark.parametrize(
    "time, value, message",
    [
        ([0, 1, 2], [0, 1], "time has 3 points but value has 2"),
        ([0, 2, 1], [0, 1, 1], "time does not increase"),
        ([0, 1, 1], [0, 1, 1], "time does not increase"),
        ([0, 1, 2], [0, math.nan, 1], "NaN"),
        ([0], [0], "fewer than two points"),
    ],
)
def test_crossing_rejects_bad_waveforms(time, value, message):
    with pytest.raises(MeasureError, match=message):
        measure.crossing(time, value, 0.5)


def test_crossing_rejects_an_unknown_edge():
    with pytest.raises(MeasureError, match="edge must be"):
        measure.crossing([0, 1], [0, 1], 0.5, "up")


# pulse_width

def test_pulse_width_of_a_known_pulse():
    time, pulse = trapezoid(250 * PS, 480 * PS)
    assert measure.pulse_width(time, pulse, 0.6) == pytest.approx(230 * PS, rel=1e-3)


def test_pulse_width_takes_the_first_pulse_after():
    time, first = trapezoid(100 * PS, 200 * PS)
    _, second = trapezoid(600 * PS, 850 * PS)
    both = numpy.maximum(first, second)
    assert measure.pulse_width(time, both, 0.6) == pytest.approx(100 * PS, rel=1e-3)
    assert measure.pulse_width(time, both, 0.6, after=300 * PS) == pytest.approx(250 * PS, rel=1e-3)


def test_pulse_that_never_ends_fails():
    time = numpy.linspace(0, 1e-9, 101)
    stuck = numpy.clip((time - 200 * PS) / 20e-12, 0, 1) * VDD
    with pytest.raises(MeasureError, match="never falls"):
        measure.pulse_width(time, stuck, 0.6)


def test_pulse_that_never_starts_fails():
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.pulse_width(numpy.linspace(0, 1e-9, 11), numpy.zeros(11), 0.6)


# split

def test_split_sign_and_value():
    time, _, bl, blb = ramp_read(stored=1)
    assert measure.split_at(time, bl, blb, 1.15e-9) == pytest.approx(0.1, rel=1e-3)
    assert measure.split_at(time, blb, bl, 1.15e-9) == pytest.approx(-0.1, rel=1e-3)


def test_split_outside_the_waveform_fails():
    time, _, bl, blb = ramp_read()
    with pytest.raises(MeasureError, match="outside"):
        measure.split_at(time, bl, blb, 3e-9)


def test_split_at_sae():
    time, _, bl, blb = ramp_read(stored=0)
    sae = numpy.clip((time - 1.3e-9) / 20e-12 + 0.5, 0, 1) * VDD
    expected = -(10e-6 / 15e-15) * 0.3e-9
    assert measure.split_at_sae(time, bl, blb, sae, VDD) == pytest.approx(expected, rel=1e-3)


def test_split_at_sae_without_sae_fails():
    time, _, bl, blb = ramp_read()
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.split_at_sae(time, bl, blb, numpy.zeros_like(time), VDD)


# tdr_from_read

@pytest.mark.parametrize("stored", [1, 0])
def test_tdr_of_a_constant_current_read(stored):
    time, wl, bl, blb = ramp_read(stored=stored)
    # 15 fF * 0.1 V / 10 uA
    assert measure.tdr_from_read(time, wl, bl, blb, VDD, stored) == pytest.approx(150 * PS, rel=0.01)


def test_tdr_scales_with_the_split():
    time, wl, bl, blb = ramp_read()
    assert measure.tdr_from_read(time, wl, bl, blb, VDD, 1, split=0.05) == pytest.approx(75 * PS, rel=0.01)


@pytest.mark.parametrize("stored", [1, 0])
def test_tdr_with_swapped_bitlines_fails(stored):
    time, wl, bl, blb = ramp_read(stored=stored)
    with pytest.raises(MeasureError, match="bitlines swapped"):
        measure.tdr_from_read(time, wl, blb, bl, VDD, stored)


def test_tdr_with_a_weak_cell_fails():
    time, wl, bl, blb = ramp_read(slope=0.01 / 1e-9)
    with pytest.raises(MeasureError, match="never reaches"):
        measure.tdr_from_read(time, wl, bl, blb, VDD, 1)


def test_tdr_with_unequal_bitlines_at_the_start_fails():
    time, wl, bl, blb = ramp_read()
    with pytest.raises(MeasureError, match="already"):
        measure.tdr_from_read(time, wl, bl, blb - 0.2, VDD, 1)


def test_tdr_rejects_a_stored_value_that_is_not_a_bit():
    time, wl, bl, blb = ramp_read()
    with pytest.raises(MeasureError, match="stored must be 0 or 1"):
        measure.tdr_from_read(time, wl, bl, blb, VDD, 2)


def test_tdr_rejects_bitlines_of_another_length():
    time, wl, bl, blb = ramp_read()
    with pytest.raises(MeasureError, match="BLB has"):
        measure.tdr_from_read(time, wl, bl, blb[:-1], VDD, 1)


# access_time

@pytest.mark.parametrize("rising", [True, False])
def test_access_time_either_way(rising):
    time, clk = trapezoid(1.0e-9, 11e-9, stop=20e-9, points=20001)
    step = numpy.clip((time - 2.3e-9) / 50e-12 + 0.5, 0, 1) * VDD
    q = step if rising else VDD - step
    assert measure.access_time(time, clk, q, VDD) == pytest.approx(1.3e-9, rel=0.005)


def test_access_time_uses_the_edge_after():
    time = numpy.linspace(0, 40e-9, 40001)
    clk = numpy.where((time % 20e-9) < 10e-9, VDD, 0.0)
    clk[time < 1e-9] = 0.0
    q = numpy.where(time > 23.5e-9, VDD, 0.0)
    assert measure.access_time(time, clk, q, VDD, after=15e-9) == pytest.approx(3.5e-9, rel=0.005)


def test_access_time_with_a_stuck_output_fails():
    time, clk = trapezoid(1e-9, 11e-9, stop=20e-9)
    with pytest.raises(MeasureError, match="Q does not cross"):
        measure.access_time(time, clk, numpy.zeros_like(time), VDD)


# bisect_shortest

def test_bisection_finds_the_threshold():
    calls = []

    def passes(width):
        calls.append(width)
        return width >= 83.7 * PS

    found = measure.bisect_shortest(passes, 10 * PS, 400 * PS)
    assert 83.7 * PS <= found <= 83.7 * PS * 1.005
    assert len(calls) <= 12


def test_bisection_reports_each_step():
    seen = []
    measure.bisect_shortest(lambda x: x >= 0.5, 0.0, 1.0, rel_tol=0.01, report=lambda x, ok: seen.append((x, ok)))
    assert seen[0] == (1.0, True) and seen[1] == (0.0, False)
    assert all(ok == (x >= 0.5) for x, ok in seen)


def test_bisection_that_never_flips_fails():
    with pytest.raises(MeasureError, match="never flips"):
        measure.bisect_shortest(lambda x: False, 1.0, 2.0)


def test_bisection_passing_at_the_bottom():
    with pytest.raises(MeasureError, match="already passes at the bottom"):
        measure.bisect_shortest(lambda x: True, 1.0, 2.0)
    assert measure.bisect_shortest(lambda x: True, 1.0, 2.0, accept_low=True) == 1.0


def test_bisection_is_limited_by_steps():
    with pytest.raises(MeasureError, match="in 3 steps"):
        measure.bisect_shortest(lambda x: x >= 0.123, 0.0, 1.0, max_steps=3)


def test_bisection_rejects_an_empty_range():
    with pytest.raises(MeasureError, match="must be below"):
        measure.bisect_shortest(lambda x: True, 2.0, 1.0)


# worst-case picks

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 2.0, 1.0], [1.0, 2.0, 3.0]])
def test_worst_in_any_order(values):
    assert measure.worst(values) == 3.0
    assert measure.worst(values, key=min) == 1.0


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError, match="no values"):
        measure.worst([])
    with pytest.raises(MeasureError, match="not finite"):
        measure.worst([1.0, math.nan])


@pytest.mark.parametrize(
    "tdw, tdr",
    [
        ([80 * PS, 100 * PS], [90 * PS]),
        ([100 * PS, 80 * PS], [90 * PS]),
        ([90 * PS], [100 * PS, 80 * PS]),
        ([90 * PS], [80 * PS, 100 * PS]),
    ],
)
def test_pulse_ratio_takes_the_larger_worst(tdw, tdr):
    assert measure.pulse_ratio(185 * PS, tdw, tdr) == pytest.approx(1.85)


def test_pulse_ratio_without_tdr_fails():
    with pytest.raises(MeasureError, match="no TDR values"):
        measure.pulse_ratio(185 * PS, [80 * PS], [])


def test_collapse_gain_sign():
    assert measure.collapse_gain_pct(80 * PS, 100 * PS) == pytest.approx(20.0)
    assert measure.collapse_gain_pct(100 * PS, 80 * PS) == pytest.approx(-25.0)


def test_collapse_gain_rejects_zero():
    with pytest.raises(MeasureError, match="positive"):
        measure.collapse_gain_pct(0.0, 100 * PS)


def test_amplifier_offset_is_half_the_sides_difference():
    assert measure.amplifier_offset(0.0455, 0.0615) == pytest.approx(-0.008)
    assert measure.amplifier_offset(0.0615, 0.0455) == pytest.approx(0.008)
    assert measure.amplifier_offset(0.050, 0.050) == pytest.approx(0.0)


def test_amplifier_offset_rejects_a_missing_or_negative_side():
    with pytest.raises(MeasureError, match="positive"):
        measure.amplifier_offset(-0.045, 0.050)
    with pytest.raises(MeasureError, match="not a number"):
        measure.amplifier_offset(None, 0.050)


def test_step_ratios():
    widths = [50 * PS * 1.33**code for code in range(8)]
    assert measure.step_ratios(widths) == pytest.approx([1.33] * 7)
    assert measure.step_ratios([100 * PS, 50 * PS]) == pytest.approx([0.5])


def test_step_ratios_reject_bad_widths():
    with pytest.raises(MeasureError, match="at least two"):
        measure.step_ratios([50 * PS])
    with pytest.raises(MeasureError, match="positive"):
        measure.step_ratios([50 * PS, 0.0])


# averages

def test_average_current_over_a_window():
    time = numpy.linspace(0, 10e-9, 1001)
    current = numpy.where(time < 5e-9, 1e-6, 3e-6)
    assert measure.average(time, current, 6e-9, 10e-9) == pytest.approx(3e-6, rel=1e-6)
    assert measure.average(time, current, 0, 10e-9) == pytest.approx(2e-6, rel=0.01)
    assert measure.integral(time, current, 6e-9, 8e-9) == pytest.approx(6e-15, rel=1e-6)


def test_slice_averages_follow_a_tail():
    time = numpy.linspace(0, 100e-9, 10001)
    tail = 50e-9 + 100e-9 * numpy.exp(-time / 20e-9)
    means = measure.slice_averages(time, tail, [0, 20e-9, 40e-9, 100e-9])
    assert len(means) == 3
    assert means[0] > means[1] > means[2] > 50e-9
    # mean of the exponential over 0 to 20 ns: 100 nA * (1 - 1/e)
    assert means[0] == pytest.approx(50e-9 + 100e-9 * (1 - numpy.exp(-1)), rel=1e-4)
    assert measure.slice_averages(time, tail, [60e-9, 100e-9])[0] == pytest.approx(
        measure.average(time, tail, 60e-9, 100e-9))


def test_slice_averages_reject_bad_bounds():
    time = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError, match="at least two"):
        measure.slice_averages(time, numpy.ones(11), [1e-9])
    with pytest.raises(MeasureError, match="increase"):
        measure.slice_averages(time, numpy.ones(11), [1e-9, 5e-9, 5e-9])
    with pytest.raises(MeasureError, match="does not lie inside"):
        measure.slice_averages(time, numpy.ones(11), [5e-9, 20e-9])


def test_average_outside_the_waveform_fails():
    time = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError, match="does not lie inside"):
        measure.average(time, numpy.ones(11), 5e-9, 20e-9)
