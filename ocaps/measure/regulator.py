import math
from numbers import Real
from typing import NamedTuple

import numpy as np

from ocaps.measure import pump
from ocaps.measure.pump import MeasureError, NotSettled, Periods

QUARTERS = 4
STEP_FRACTION = 0.01


class Dip(NamedTuple):
    depth: float
    time: float
    lowest: float


def window(time, phase, level, start, stop, min_cycles, name):
    """Whole periods of the clock phase between its first and last rising edge through level in [start, stop].

    A period cut by either end of the window is left out, so every average
    taken over the result covers whole periods only.
    """
    time, phase = _samples(time, phase, name)
    _inside(time, start, stop, name)
    return pump.whole_periods(time, phase, level, start, stop, min_cycles, name=name)


def averages(time, waves, periods):
    """Mean of each waveform in waves (name to samples) from the first to the last edge of periods."""
    first, last, _ = _periods(periods, "averages")
    means = {}
    for name, value in waves.items():
        samples, value = _samples(time, value, name)
        _inside(samples, first, last, name)
        means[name] = pump.mean(samples, value, first, last, name=name)
    return means


def larger(name_a, value_a, name_b, value_b, *, name="value"):
    """The larger of two values and the name of the one it is, the first on a tie."""
    for which, value in ((name_a, value_a), (name_b, value_b)):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise MeasureError(f"{name} at {which} is {value!r}, not a finite number")
    if value_b > value_a:
        return name_b, float(value_b)
    return name_a, float(value_a)


def settle(time, value, periods, tolerance, name, least=5):
    """Mean over the last quarter of the whole periods less that over the first quarter.

    The drift is returned when its magnitude is at most tolerance, and
    otherwise NotSettled carries it. Both quarters are whole multiples of the
    mean period, so they end on clock edges while the clock runs steadily.
    """
    time, value = _samples(time, value, name)
    tolerance = _number(tolerance, "tolerance", name)
    if tolerance < 0:
        raise MeasureError(f"{name}: tolerance must not be negative, got {tolerance:g}")
    if isinstance(least, bool) or not isinstance(least, int) or least < 1:
        raise MeasureError(f"{name}: a quarter must hold a whole number of at least 1 period, got {least!r}")
    first, last, cycles = _periods(periods, name)
    _inside(time, first, last, name)

    quarter = cycles // QUARTERS
    if quarter < least:
        raise MeasureError(
            f"{name} has {cycles} whole periods from {first:g} to {last:g} s, fewer than the "
            f"{QUARTERS * least} that the settling test needs for quarters of {least}"
        )
    span = quarter * (last - first) / cycles
    early = pump.mean(time, value, first, first + span, name=name)
    late = pump.mean(time, value, last - span, last, name=name)
    drift = late - early
    if abs(drift) > tolerance:
        raise NotSettled(
            f"{name} is not settled from {first:g} to {last:g} s, its mean over the last {quarter} periods "
            f"({late:.6g}) less that over the first {quarter} ({early:.6g}) is {drift:.6g}, "
            f"more than the tolerance of {tolerance:g}",
            drift,
        )
    return drift


def startup(time, value, ramp_end, final, band, name):
    """Time from ramp_end until value enters final +/- band for the last time, to stay there to the end of the run."""
    time, value = _samples(time, value, name)
    ramp_end = _number(ramp_end, "ramp end", name)
    final = _number(final, "final value", name)
    band = _number(band, "band", name)
    if band <= 0:
        raise MeasureError(f"{name}: band must be positive, got {band:g}")
    if not time[0] <= ramp_end < time[-1]:
        raise MeasureError(
            f"{name}: ramp end {ramp_end:g} s lies outside the run, which runs from {time[0]:g} to {time[-1]:g} s"
        )
    if abs(value[-1] - final) > band:
        raise MeasureError(
            f"{name} ends at {value[-1]:.6g} at {time[-1]:g} s, outside the band {final:.6g} +/- {band:g}"
        )

    # samples after the ramp end, with the value at the ramp end interpolated in front
    after = time > ramp_end
    times = np.concatenate(([ramp_end], time[after]))
    values = np.concatenate(([np.interp(ramp_end, time, value)], value[after]))

    outside = np.flatnonzero(np.abs(values - final) > band)
    if len(outside) == 0:
        return 0.0
    index = outside[-1]
    edge = final + math.copysign(band, values[index] - final)
    fraction = (edge - values[index]) / (values[index + 1] - values[index])
    return float(times[index] + fraction * (times[index + 1] - times[index]) - ramp_end)


def step_start(time, load, before, after, name):
    """Time at which load first leaves its level before the step by more than 1 % of the swing, interpolated.

    The load must start within that band of before and come within it of
    after somewhere in the run, or no step is found.
    """
    time, load = _samples(time, load, name)
    band = _band(before, after, name)
    if abs(load[0] - before) > band:
        raise MeasureError(
            f"{name}: no step found, the load starts at {load[0]:.6g} at {time[0]:g} s, "
            f"more than {band:g} from its level before the step ({before:g})"
        )
    closest = int(np.argmin(np.abs(load - after)))
    if abs(load[closest] - after) > band:
        raise MeasureError(
            f"{name}: no step found, the load comes no closer to its level after the step ({after:g}) "
            f"than {load[closest]:.6g} at {time[closest]:g} s, more than {band:g} away"
        )

    index = int(np.flatnonzero(np.abs(load - before) > band)[0])
    edge = before + math.copysign(band, load[index] - before)
    fraction = (edge - load[index - 1]) / (load[index] - load[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def no_step(time, load, before, after, name):
    """Largest departure of load from before, which must stay within 1 % of the swing to after over the whole run."""
    time, load = _samples(time, load, name)
    band = _band(before, after, name)
    departure = np.abs(load - before)
    index = int(np.argmax(departure))
    if departure[index] > band:
        raise MeasureError(
            f"{name} holds a step, the load is {load[index]:.6g} at {time[index]:g} s, "
            f"more than {band:g} from its level {before:g}"
        )
    return float(departure[index])


def undershoot(time, value, step, before, after, name):
    """Mean of value over [step - before, step] less its lowest value in [step, step + after].

    The mean is weighted by time. The time and value of the lowest point,
    the first on a tie, are returned with the depth.
    """
    time, value = _samples(time, value, name)
    step = _number(step, "step", name)
    before = _number(before, "span before the step", name)
    after = _number(after, "span after the step", name)
    if before <= 0 or after <= 0:
        raise MeasureError(
            f"{name}: the spans before and after the step must be positive, got {before:g} and {after:g} s"
        )
    _inside(time, step - before, step, name)
    _inside(time, step, step + after, name)

    level = pump.mean(time, value, step - before, step, name=name)
    lowest = pump.peak(time, -value, step, step + after, name=name)
    return Dip(level + lowest.value, lowest.time, -lowest.value)


def charge(time, current, start, stop, name):
    """Trapezoidal integral of current from start to stop, with the current interpolated at both ends."""
    time, current = _samples(time, current, name)
    _inside(time, start, stop, name)
    return pump.mean(time, current, start, stop, name=name) * (stop - start)


def _samples(time, value, name):
    try:
        time, value = pump.arrays(time, value, name)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None
    if len(time) < 2:
        raise MeasureError(f"{name}: {len(time)} time points, too few for a waveform")
    bad = np.flatnonzero(~np.isfinite(value))
    if len(bad):
        raise MeasureError(f"{name} is {value[bad[0]]} at {time[bad[0]]:g} s (sample {bad[0]})")
    return time, value


def _number(number, what, name):
    if isinstance(number, bool) or not isinstance(number, Real) or not math.isfinite(number):
        raise MeasureError(f"{name}: {what} must be a finite number, got {number!r}")
    return float(number)


def _band(before, after, name):
    before = _number(before, "level before the step", name)
    after = _number(after, "level after the step", name)
    if before == after:
        raise MeasureError(f"{name}: the levels before and after the step are both {before:g}, so there is no swing")
    return STEP_FRACTION * abs(after - before)


def _inside(time, start, stop, name):
    start = _number(start, "window start", name)
    stop = _number(stop, "window stop", name)
    if start >= stop:
        raise MeasureError(f"{name}: window start {start:g} s is not before its stop {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"{name}: window {start:g} to {stop:g} s lies outside the run, "
            f"which runs from {time[0]:g} to {time[-1]:g} s"
        )


def _periods(periods, name):
    if not isinstance(periods, Periods):
        raise MeasureError(f"{name}: periods must come from window(), got {type(periods).__name__}")
    first = _number(periods.first, "first edge", name)
    last = _number(periods.last, "last edge", name)
    cycles = periods.cycles
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1 or first >= last:
        raise MeasureError(f"{name}: {cycles!r} periods from {first:g} to {last:g} s are no whole periods")
    return first, last, cycles
