import math
from numbers import Integral, Real
from typing import NamedTuple

import numpy as np


class MeasureError(Exception):
    pass


class NotSettled(MeasureError):
    def __init__(self, message, drift):
        super().__init__(message)
        self.drift = drift


class Peak(NamedTuple):
    value: float
    time: float


class Periods(NamedTuple):
    first: float
    last: float
    cycles: int


def rising_edges(time, value, level, *, name="value"):
    """Times where value passes level upward, linearly interpolated between samples.

    An edge is a passage from strictly below level to strictly above it, so a
    waveform that only touches level gives no edge. Where samples sit exactly on
    level during the passage, the edge is placed at the first of them.
    """
    time, value = arrays(time, value, name)
    level = _number(level, "level")
    _finite(time, value, 0, len(time) - 1, name)
    return _edges(time, value, level)


def whole_periods(time, value, level, start, stop, min_cycles=1, *, name="value"):
    """First and last rising edge in [start, stop] and the whole periods between them."""
    time, value = arrays(time, value, name)
    level = _number(level, "level")
    min_cycles = _count(min_cycles, "min_cycles")
    low, high = _span(time, value, start, stop, name)
    # An edge through samples on level sits at the first of them, so a window
    # that starts on a sample keeps the sample before it to find such an edge there.
    if low > 0 and time[low] == start:
        low -= 1
        _finite(time, value, low, low, name)
    edges = _edges(time[low : high + 1], value[low : high + 1], level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) == 0:
        raise MeasureError(f"{name} never rises through {level:g} between {start:g} and {stop:g} s")
    cycles = len(edges) - 1
    if cycles < min_cycles:
        raise MeasureError(
            f"{name} has {cycles} whole period{'' if cycles == 1 else 's'} at level {level:g} "
            f"between {start:g} and {stop:g} s, fewer than the {min_cycles} required"
        )
    return Periods(float(edges[0]), float(edges[-1]), cycles)


def frequency(time, value, level, start, stop, min_cycles=3, *, name="value"):
    """Mean frequency over the whole periods between the rising edges in [start, stop]."""
    periods = whole_periods(time, value, level, start, stop, min_cycles, name=name)
    return periods.cycles / (periods.last - periods.first)


def mean(time, value, start, stop, *, name="value"):
    """Time-weighted mean over [start, stop], trapezoidal."""
    times, values = _window(time, value, start, stop, name)
    return _integral(times, values) / (times[-1] - times[0])


def peak(time, value, start, stop, *, name="value"):
    """Largest value in [start, stop] and its first time, window ends included."""
    times, values = _window(time, value, start, stop, name)
    index = int(np.argmax(values))
    return Peak(float(values[index]), float(times[index]))


def ripple(time, value, start, stop, *, name="value"):
    """Peak-to-peak value in [start, stop], window ends included."""
    times, values = _window(time, value, start, stop, name)
    return float(values.max() - values.min())


def reverse_charge(time, current, start, stop, cycles, *, name="current"):
    """Charge carried by the negative part of current in [start, stop], per cycle, as a positive number."""
    cycles = _count(cycles, "cycles")
    times, values = _window(time, current, start, stop, name)
    steps = np.diff(times)
    before = values[:-1]
    after = values[1:]
    charge = np.zeros_like(steps)

    # both ends at or below zero
    negative = (before <= 0) & (after <= 0)
    charge[negative] = -(before[negative] + after[negative]) / 2 * steps[negative]

    # sign change within the step, split at the zero crossing
    crossing = (before < 0) != (after < 0)
    crossing &= ~negative
    below = np.minimum(before, after)[crossing]
    swing = np.abs(after - before)[crossing]
    charge[crossing] = below * below * steps[crossing] / (2 * swing)

    return float(charge.sum()) / cycles


def settled(time, value, start, stop, period, tolerance, *, name="value"):
    """Mean over the last period minus that over the first period of [start, stop].

    The drift is returned when its magnitude is at most tolerance. Otherwise
    NotSettled is raised and carries the drift, so the bench can still print it.
    """
    period = _number(period, "period")
    tolerance = _number(tolerance, "tolerance")
    if period <= 0:
        raise MeasureError(f"period must be positive, got {period:g} s")
    if tolerance < 0:
        raise MeasureError(f"tolerance must not be negative, got {tolerance:g}")
    _window(time, value, start, stop, name)
    # a window from whole_periods spans two periods only to rounding, so a little slack is allowed
    if 2 * period > (stop - start) * (1 + 1e-9):
        raise MeasureError(
            f"window {start:g} to {stop:g} s is shorter than two periods of {period:g} s, "
            "so the first and last periods overlap"
        )
    first = mean(time, value, start, start + period, name=name)
    last = mean(time, value, stop - period, stop, name=name)
    drift = last - first
    if abs(drift) > tolerance:
        raise NotSettled(
            f"{name} is not settled between {start:g} and {stop:g} s, the mean drifts by "
            f"{drift:g} from the first to the last period, more than {tolerance:g}",
            drift,
        )
    return drift


def arrays(time, value, name):
    """time and value as float arrays of equal length, with time finite and strictly increasing."""
    time = _array(time, "time")
    value = _array(value, name)
    if len(time) == 0:
        raise MeasureError("time is empty")
    if len(value) != len(time):
        raise MeasureError(f"time and {name} differ in length ({len(time)} and {len(value)} samples)")
    bad = np.flatnonzero(~np.isfinite(time))
    if len(bad):
        raise MeasureError(f"time is {time[bad[0]]} at sample {bad[0]}")
    steps = np.flatnonzero(np.diff(time) <= 0)
    if len(steps):
        index = steps[0] + 1
        raise MeasureError(
            f"time is not strictly increasing at sample {index} "
            f"({time[index]:g} s after {time[index - 1]:g} s)"
        )
    return time, value


def _array(data, name):
    array = np.asarray(data)
    if array.dtype.kind not in "biuf":
        raise MeasureError(f"{name} is not an array of real numbers (dtype {array.dtype})")
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    return array.astype(float)


def _number(number, name):
    if isinstance(number, bool) or not isinstance(number, Real) or not math.isfinite(number):
        raise MeasureError(f"{name} must be a finite number, got {number!r}")
    return float(number)


def _count(number, name):
    if isinstance(number, bool) or not isinstance(number, Integral) or number < 1:
        raise MeasureError(f"{name} must be a whole number of at least 1, got {number!r}")
    return int(number)


def _span(time, value, start, stop, name):
    """Indices of the samples that bound [start, stop], after checking the window and the values there."""
    start = _number(start, "window start")
    stop = _number(stop, "window stop")
    if start >= stop:
        raise MeasureError(f"window start {start:g} s is not before its stop {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:g} to {stop:g} s lies outside the data, which runs from {time[0]:g} to {time[-1]:g} s"
        )
    low = int(np.searchsorted(time, start, side="right")) - 1
    high = int(np.searchsorted(time, stop, side="left"))
    inside = np.searchsorted(time, stop, side="right") - np.searchsorted(time, start, side="left")
    if inside == 0:
        raise MeasureError(f"no sample of {name} lies inside the window {start:g} to {stop:g} s")
    _finite(time, value, low, high, name)
    return low, high


def _finite(time, value, low, high, name):
    bad = np.flatnonzero(~np.isfinite(value[low : high + 1]))
    if len(bad):
        index = low + bad[0]
        raise MeasureError(f"{name} is {value[index]} at {time[index]:g} s (sample {index})")


def _window(time, value, start, stop, name):
    """Samples inside [start, stop] with the window ends interpolated and added."""
    time, value = arrays(time, value, name)
    low, high = _span(time, value, start, stop, name)
    times = time[low : high + 1]
    values = value[low : high + 1]
    inner = (times > start) & (times < stop)
    ends = np.interp([start, stop], times, values)
    return (
        np.concatenate(([start], times[inner], [stop])),
        np.concatenate(([ends[0]], values[inner], [ends[1]])),
    )


def _edges(time, value, level):
    sign = np.sign(value - level)
    off = np.flatnonzero(sign != 0)
    before = off[:-1]
    after = off[1:]
    rising = (sign[before] < 0) & (sign[after] > 0)
    before = before[rising]
    after = after[rising]

    # a passage through samples on level is placed at the first of them
    edges = time[before + 1].copy()
    adjacent = after == before + 1
    low = before[adjacent]
    high = after[adjacent]
    fraction = (level - value[low]) / (value[high] - value[low])
    edges[adjacent] = time[low] + fraction * (time[high] - time[low])
    return edges


def _integral(time, value):
    return float(np.sum((value[1:] + value[:-1]) / 2 * np.diff(time)))
