"""Waveform measurements for krecalram benches."""

import math

import numpy


class MeasureError(ValueError):
    """A waveform or a set of figures that does not give the measurement asked for."""


def _trace(time, value, what="value"):
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise MeasureError(f"time and {what} must be one-dimensional")
    if len(time) != len(value):
        raise MeasureError(f"time has {len(time)} points but {what} has {len(value)}")
    if len(time) < 2:
        raise MeasureError(f"{what} has fewer than two points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise MeasureError(f"time or {what} holds NaN or infinity")
    steps = numpy.diff(time)
    if numpy.any(steps <= 0):
        index = int(numpy.argmax(steps <= 0))
        raise MeasureError(f"time does not increase at point {index + 1} ({time[index]:.6g} then {time[index + 1]:.6g})")
    return time, value


def _number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite")
    return value


def _crossings(time, value, level, edge):
    """Interpolated times of every crossing of level in the given direction."""
    below = value[:-1] - level
    above = value[1:] - level
    rising = (below < 0) & (above >= 0)
    falling = (below > 0) & (above <= 0)
    if edge == "rise":
        chosen = rising
    elif edge == "fall":
        chosen = falling
    elif edge == "either":
        chosen = rising | falling
    else:
        raise MeasureError(f"edge must be 'rise', 'fall' or 'either', not {edge!r}")
    index = numpy.nonzero(chosen)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossing(time, value, level, edge="rise", after=None):
    """Time of the first crossing of level in the given direction at or after `after`."""
    time, value = _trace(time, value)
    level = _number(level, "level")
    times = _crossings(time, value, level, edge)
    if after is not None:
        times = times[times >= _number(after, "after")]
    if len(times) == 0:
        start = "" if after is None else f" after {after:.6g} s"
        raise MeasureError(f"no {edge} crossing of {level:.6g}{start} (signal spans {value.min():.6g} to {value.max():.6g})")
    return float(times[0])


def pulse_width(time, value, level, after=None):
    """Width of the first high pulse that rises through level at or after `after`."""
    start = crossing(time, value, level, "rise", after)
    try:
        end = crossing(time, value, level, "fall", start)
    except MeasureError:
        raise MeasureError(f"pulse rising at {start:.6g} s never falls through {level:.6g}") from None
    return end - start


def split_at(time, bl, blb, t):
    """BL minus BLB at time t, interpolated."""
    time, bl = _trace(time, bl, "BL")
    _, blb = _trace(time, blb, "BLB")
    t = _number(t, "time of the split")
    if not time[0] <= t <= time[-1]:
        raise MeasureError(f"time {t:.6g} s lies outside the waveform ({time[0]:.6g} to {time[-1]:.6g} s)")
    return float(numpy.interp(t, time, bl - blb))


def split_at_sae(time, bl, blb, sae, vdd, after=None):
    """BL minus BLB at the 50% rising crossing of SAE."""
    edge = crossing(time, sae, 0.5 * _number(vdd, "vdd"), "rise", after)
    return split_at(time, bl, blb, edge)


def tdr_from_read(time, wl, bl, blb, vdd, stored, split=0.1, after=None):
    """Time from the WL 50% rise to the first moment the expected split reaches `split` volts.

    stored=1 expects BL above BLB, stored=0 expects BLB above BL.
    """
    if stored not in (0, 1):
        raise MeasureError(f"stored must be 0 or 1, not {stored!r}")
    split = _number(split, "split")
    if split <= 0:
        raise MeasureError("split must be positive")
    time, wl = _trace(time, wl, "WL")
    _, bl = _trace(time, bl, "BL")
    _, blb = _trace(time, blb, "BLB")
    start = crossing(time, wl, 0.5 * _number(vdd, "vdd"), "rise", after)

    expected = (bl - blb) if stored == 1 else (blb - bl)
    initial = float(numpy.interp(start, time, expected))
    if abs(initial) >= split:
        raise MeasureError(f"bitlines already {initial * 1e3:.1f} mV apart when the WL rises; precharge did not equalise them")

    # Compare the first crossing each way
    try:
        right = crossing(time, expected, split, "rise", start)
    except MeasureError:
        right = math.inf
    try:
        wrong = crossing(time, -expected, split, "rise", start)
    except MeasureError:
        wrong = math.inf
    if wrong < right:
        raise MeasureError(f"bitlines swapped: the split reached {split * 1e3:.0f} mV against stored={stored} first")
    if math.isinf(right):
        raise MeasureError(f"the split never reaches {split * 1e3:.0f} mV after the WL rises")
    return right - start


def access_time(time, clk, q, vdd, after=None):
    """CLK 50% rising edge to the next 50% crossing of Q either way."""
    half = 0.5 * _number(vdd, "vdd")
    edge = crossing(time, clk, half, "rise", after)
    try:
        output = crossing(time, q, half, "either", edge)
    except MeasureError:
        raise MeasureError(f"Q does not cross {half:.3g} V after the clock edge at {edge:.6g} s") from None
    return output - edge


def bisect_shortest(passes, low, high, rel_tol=0.005, max_steps=40, accept_low=False, report=None):
    """Shortest x in [low, high] for which the monotonic predicate passes(x) is true.

    passes(high) must be true. If passes(low) is true as well, MeasureError is raised,
    because the answer then lies below the range, unless accept_low is set, when low
    is returned. The result is a passing x within rel_tol of the boundary.
    report, if given, is called with (x, passed) after each evaluation.
    """
    low = _number(low, "low")
    high = _number(high, "high")
    if not low < high:
        raise MeasureError(f"low ({low:.6g}) must be below high ({high:.6g})")
    if not 0 < rel_tol < 1:
        raise MeasureError("rel_tol must lie between 0 and 1")

    def check(x):
        passed = bool(passes(x))
        if report:
            report(x, passed)
        return passed

    if not check(high):
        raise MeasureError(f"the predicate fails at the top of the range ({high:.6g}), so it never flips")
    if check(low):
        if accept_low:
            return low
        raise MeasureError(f"the predicate already passes at the bottom of the range ({low:.6g})")

    failing, passing = low, high
    for _ in range(max_steps):
        if passing - failing <= rel_tol * abs(passing):
            return passing
        middle = 0.5 * (failing + passing)
        if check(middle):
            passing = middle
        else:
            failing = middle
    if passing - failing <= rel_tol * abs(passing):
        return passing
    raise MeasureError(f"bisection did not reach {rel_tol:.3g} relative in {max_steps} steps ({failing:.6g} to {passing:.6g})")


def _values(values, what):
    values = [_number(value, what) for value in values]
    if not values:
        raise MeasureError(f"no {what} given")
    return values


def worst(values, key=max):
    """The worst of a set of figures, picked by key (max or min)."""
    return float(key(_values(values, "values")))


def pulse_ratio(pulse, tdw_values, tdr_values):
    """Calibrated pulse over the larger of the worst TDW and the worst TDR."""
    pulse = _number(pulse, "pulse")
    needed = max(max(_values(tdw_values, "TDW values")), max(_values(tdr_values, "TDR values")))
    if pulse <= 0 or needed <= 0:
        raise MeasureError("pulse, TDW and TDR must be positive")
    return pulse / needed


def collapse_gain_pct(tdw_collapse, tdw_plain):
    """How much shorter TDW with collapse is than without, in percent."""
    collapse = _number(tdw_collapse, "TDW with collapse")
    plain = _number(tdw_plain, "TDW without collapse")
    if collapse <= 0 or plain <= 0:
        raise MeasureError("TDW values must be positive")
    return 100.0 * (1.0 - collapse / plain)


def amplifier_offset(bl_side, blb_side):
    """A sense amplifier's own input offset, referred to BL minus BLB, from its two skew sides.

    The BL side's split beats the step plus the offset, the BLB side's the
    step less it, so the offset is half their difference.
    """
    bl_side = _number(bl_side, "BL side's split")
    blb_side = _number(blb_side, "BLB side's split")
    if bl_side <= 0 or blb_side <= 0:
        raise MeasureError("each side's split must be positive")
    return 0.5 * (bl_side - blb_side)


def step_ratios(widths):
    """Ratio of each pulse width to the one of the code below it."""
    widths = _values(widths, "widths")
    if len(widths) < 2:
        raise MeasureError("step ratios need at least two widths")
    if min(widths) <= 0:
        raise MeasureError("pulse widths must be positive")
    return [upper / lower for lower, upper in zip(widths, widths[1:])]


def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop (charge from a current)."""
    time, value = _trace(time, value)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s does not lie inside the waveform ({time[0]:.6g} to {time[-1]:.6g} s)")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.interp(points, time, value)
    return float(numpy.sum(0.5 * (samples[1:] + samples[:-1]) * numpy.diff(points)))


def average(time, value, start, stop):
    """Time-weighted mean of value from start to stop (mean supply current)."""
    return integral(time, value, start, stop) / (_number(stop, "stop") - _number(start, "start"))


def slice_averages(time, value, bounds):
    """Time-weighted mean of value between each pair of neighbouring bounds (a current's tail in slices)."""
    bounds = _values(bounds, "bounds")
    if len(bounds) < 2:
        raise MeasureError("slices need at least two bounds")
    if any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise MeasureError("slice bounds must increase")
    return [average(time, value, start, stop) for start, stop in zip(bounds, bounds[1:])]
