import math
import re

import numpy as np
import pytest
from spicelib import RawRead

from conftest import CASES
from ocaps import sim
from ocaps.measure import pump
from ocaps.measure.pump import MeasureError, NotSettled

DECK = CASES / "pump_measure" / "rc_pulse.sp"
NANO = 1e-9
MICRO = 1e-6
FREQUENCY = 5e6
PERIOD = 1 / FREQUENCY
SEED = 130


def near(expected, rel=1e-6, abs=0):
    """pytest.approx with no absolute floor, which would swallow charges and times in SI units."""
    return pytest.approx(expected, rel=rel, abs=abs)


def grid(stop, smallest=0.05 * NANO, largest=1 * NANO, seed=SEED):
    """Time steps drawn between smallest and largest, as the adaptive step of ngspice gives."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def clock(time, delay=37 * NANO, edge=10 * NANO, low=0.0, high=1.8):
    """A trapezoid clock at FREQUENCY whose rising edge starts at delay."""
    phase = np.mod(time - delay, PERIOD)
    flat = PERIOD / 2 - edge
    shape = np.interp(phase, [0, edge, edge + flat, 2 * edge + flat, PERIOD], [0, 1, 1, 0, 0])
    return low + (high - low) * shape


def sine(time, amplitude, offset=0.0):
    return offset + amplitude * np.sin(2 * np.pi * FREQUENCY * time)


# rising edges


def test_rising_edges_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * NANO
    value = np.array([0.0, 2.0, 0.0, 0.5, 1.5, 0.0])

    edges = pump.rising_edges(time, value, 1.0)

    assert edges == near([0.5 * NANO, 3.5 * NANO], rel=1e-12)


def test_rising_edges_touching_level_is_no_edge():
    time = np.arange(6) * NANO

    assert len(pump.rising_edges(time, np.array([0.0, 1.0, 0.0, 1.0, 0.0, 0.0]), 1.0)) == 0
    assert len(pump.rising_edges(time, np.array([2.0, 1.0, 2.0, 1.0, 2.0, 2.0]), 1.0)) == 0


def test_rising_edge_through_samples_on_level():
    time = np.arange(5) * NANO
    value = np.array([0.0, 1.0, 1.0, 2.0, 2.0])

    assert pump.rising_edges(time, value, 1.0) == near([1 * NANO], rel=1e-12)


# frequency and whole periods


def test_frequency_on_uneven_steps():
    time = grid(4.2 * MICRO)

    # the window ends off the edges, so 19 periods over the window length would give 4.87 MHz
    result = pump.frequency(time, clock(time), 0.9, 0.1 * MICRO, 4.0 * MICRO)

    assert result == near(FREQUENCY, rel=1e-6)


@pytest.mark.parametrize("stop, cycles", [(0.65 * MICRO, 2), (0.85 * MICRO, 3)])
def test_frequency_needs_min_cycles(stop, cycles):
    time = grid(1 * MICRO)
    value = clock(time)

    assert pump.whole_periods(time, value, 0.9, 0.2 * MICRO, stop).cycles == cycles
    if cycles < 3:
        with pytest.raises(MeasureError, match="has 2 whole periods at level 0.9 .* fewer than the 3 required"):
            pump.frequency(time, value, 0.9, 0.2 * MICRO, stop, min_cycles=3)
    else:
        assert pump.frequency(time, value, 0.9, 0.2 * MICRO, stop, min_cycles=3) == near(FREQUENCY)


def test_frequency_of_a_single_edge():
    time = grid(1 * MICRO)
    value = np.where(time < 0.5 * MICRO, 0.0, 1.8)

    with pytest.raises(MeasureError, match="has 0 whole periods"):
        pump.frequency(time, value, 0.9, 0.1 * MICRO, 0.9 * MICRO, min_cycles=1)


@pytest.mark.parametrize("level", [1.8, 2.0, -0.1])
def test_frequency_never_crossing(level):
    time = grid(1 * MICRO)

    with pytest.raises(MeasureError, match=f"voltage never rises through {level:g} between"):
        pump.frequency(time, clock(time), level, 0.1 * MICRO, 0.9 * MICRO, name="voltage")


def test_whole_periods_lie_on_rising_edges():
    time = grid(2 * MICRO)
    value = clock(time)
    edges = pump.rising_edges(time, value, 0.9)

    first, last, cycles = pump.whole_periods(time, value, 0.9, 0.1 * MICRO, 1.7 * MICRO)

    assert first == near(242 * NANO, rel=1e-9)
    assert last == near(1642 * NANO, rel=1e-9)
    assert cycles == 7
    assert (last - first) / PERIOD == near(cycles, rel=1e-9)
    assert np.min(np.abs(edges - first)) == 0
    assert np.min(np.abs(edges - last)) == 0


def stepped():
    """A clock of 10 ns on a 1 ns grid whose rising edges pass 0.9 V on a sample at 3 ns plus whole periods."""
    time = np.arange(41) * NANO
    return time, np.tile([0.0, 0.0, 0.0, 0.9, 1.8, 1.8, 1.8, 1.8, 0.9, 0.0], 5)[:41]


# An edge exactly on a window end is counted. At level 1.0 V the edges are
# interpolated, at 0.9 V they sit on samples at the level.
@pytest.mark.parametrize("level, end", [(1.0, "start"), (1.0, "stop"), (0.9, "start")])
def test_whole_periods_count_an_edge_exactly_on_a_window_end(level, end):
    time, value = stepped()
    edges = pump.rising_edges(time, value, level)
    start, stop = (edges[0], time[-1]) if end == "start" else (time[0], edges[-1])

    assert pump.whole_periods(time, value, level, start, stop) == (edges[0], edges[-1], 3)


def test_bad_value_before_a_window_that_starts_on_a_sample():
    time, value = stepped()
    value[2] = math.nan

    with pytest.raises(MeasureError, match=r"value is nan at 2e-09 s \(sample 2\)"):
        pump.whole_periods(time, value, 0.9, time[3], time[-1])


# mean


def test_mean_of_a_ramp_is_its_mid_value():
    time = grid(1 * MICRO)
    value = 0.3 + 2e6 * time
    start = 0.1234 * MICRO
    stop = 0.8765 * MICRO

    assert pump.mean(time, value, start, stop) == near(0.3 + 2e6 * (start + stop) / 2, rel=1e-12)


def test_mean_of_a_sine_over_whole_periods_is_its_offset():
    time = grid(2.2 * MICRO)

    result = pump.mean(time, sine(time, 0.05, 1.2), 0.1 * MICRO, 2.1 * MICRO)

    assert result == near(1.2, abs=1e-6)


# peak


def bumps(heights, times=(100 * NANO, 300 * NANO)):
    time = np.linspace(0, 400 * NANO, 401)
    value = np.zeros_like(time)
    for height, centre in zip(heights, times):
        value += height * np.clip(1 - np.abs(time - centre) / (20 * NANO), 0, None)
    return time, value


@pytest.mark.parametrize("heights, when", [((1.0, 1.3), 300 * NANO), ((1.3, 1.0), 100 * NANO)])
def test_peak_picks_the_larger(heights, when):
    time, value = bumps(heights)

    result = pump.peak(time, value, 10 * NANO, 390 * NANO)

    assert result.value == near(1.3, rel=1e-12)
    assert result.time == near(when, rel=1e-12)


def test_peak_just_outside_the_window_is_not_counted():
    time, value = bumps((1.0, 1.3))
    value[351] = 5.0

    assert pump.peak(time, value, 10 * NANO, time[350]) == near((1.3, 300 * NANO), rel=1e-12)
    assert pump.peak(time, value, 10 * NANO, time[351]) == near((5.0, 351 * NANO), rel=1e-12)


@pytest.mark.parametrize("slope", [1e7, -1e7])
def test_peak_at_the_window_edge_is_interpolated(slope):
    time = np.arange(0, 11) * 10 * NANO
    value = 1.0 + slope * time
    start = 23.4 * NANO
    stop = 76.5 * NANO
    edge = stop if slope > 0 else start

    result = pump.peak(time, value, start, stop)

    assert result.value == near(1.0 + slope * edge, rel=1e-12)
    assert result.time == edge


# ripple


def test_ripple_of_a_sine():
    time = grid(2.2 * MICRO)

    # steps of at most 1 ns miss each extreme by at most A (1 - cos(pi f dt)), 1.2e-4 A
    result = pump.ripple(time, sine(time, 0.05, 1.2), 0.1 * MICRO, 2.1 * MICRO)

    assert result == near(0.1, rel=2e-4)


def test_ripple_of_a_square_wave():
    time = grid(2.2 * MICRO)

    result = pump.ripple(time, clock(time, edge=0.2 * NANO, low=0.3, high=1.5), 0.1 * MICRO, 2.1 * MICRO)

    assert result == near(1.2, rel=1e-12)


@pytest.mark.parametrize("heights", [(1.3, -0.4), (-0.4, 1.3)])
def test_ripple_in_either_order(heights):
    time, value = bumps(heights)

    assert pump.ripple(time, value, 10 * NANO, 390 * NANO) == near(1.7, rel=1e-12)


def test_ripple_of_a_ramp_takes_the_window_ends():
    time = np.arange(0, 11) * 10 * NANO

    assert pump.ripple(time, 1e7 * time, 23.4 * NANO, 76.5 * NANO) == near(0.531, rel=1e-12)


# reverse charge


def test_reverse_charge_of_a_sine():
    time = grid(2 * MICRO)
    amplitude = 1e-3

    # the trapezoid rule errs by about (2 pi f dt)^2 / 12, under 1e-4 here
    result = pump.reverse_charge(time, sine(time, amplitude), 0, 2 * MICRO, 10)

    assert result == near(amplitude / (math.pi * FREQUENCY), rel=5e-4)


def test_reverse_charge_of_a_positive_current_is_zero():
    time = grid(2 * MICRO)

    assert pump.reverse_charge(time, sine(time, 1e-3, 1.5e-3), 0, 2 * MICRO, 10) == 0.0


def test_reverse_charge_split_at_zero_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NANO
    current = np.array([1.0, -3.0, 1.0, -1.0]) * MICRO

    # each step that changes sign contributes b^2 dt / (2 (a + b)) for a current from a to -b
    whole = (9 / 8 + 9 / 8 + 1 / 4) * MICRO * NANO
    clipped = (3 / 2 + 3 / 2 + 1 / 2) * MICRO * NANO
    ends = (1.0 + 9 / 8) * MICRO * NANO

    assert pump.reverse_charge(time, current, 0, 3 * NANO, 1) == near(whole, rel=1e-12)
    assert pump.reverse_charge(time, current, 0, 3 * NANO, 2) == near(whole / 2, rel=1e-12)
    assert pump.reverse_charge(time, current, 0, 3 * NANO, 1) != near(clipped, rel=0.1)
    assert pump.reverse_charge(time, current, 0.5 * NANO, 2.5 * NANO, 1) == near(ends, rel=1e-12)


def test_reverse_charge_sense():
    time = grid(2 * MICRO)
    amplitude = 1e-3
    wave = sine(time, amplitude)
    rectified = np.maximum(wave, 0)
    expected = amplitude / (math.pi * FREQUENCY)

    assert pump.reverse_charge(time, wave, 0, 2 * MICRO, 10) == near(
        pump.reverse_charge(time, -wave, 0, 2 * MICRO, 10), rel=1e-4
    )
    assert pump.reverse_charge(time, rectified, 0, 2 * MICRO, 10) == 0.0
    assert pump.reverse_charge(time, -rectified, 0, 2 * MICRO, 10) == near(expected, rel=5e-4)


# settling


def test_settled_flat():
    time = grid(2.2 * MICRO)

    drift = pump.settled(time, np.full_like(time, 1.2), 0.1 * MICRO, 2.1 * MICRO, PERIOD, 1e-6)

    assert abs(drift) < 1e-12


@pytest.mark.parametrize("slope", [1e3, -1e3])
@pytest.mark.parametrize("margin, passed", [(1.001, True), (0.999, False)])
def test_settled_limit(slope, margin, passed):
    time = grid(2.2 * MICRO)
    value = 1.2 + slope * time
    drift = slope * (2 * MICRO - PERIOD)
    tolerance = abs(drift) * margin

    if passed:
        assert pump.settled(time, value, 0.1 * MICRO, 2.1 * MICRO, PERIOD, tolerance) == near(drift)
    else:
        with pytest.raises(NotSettled, match=r"value is not settled .* drifts by -?0\.0018 ") as error:
            pump.settled(time, value, 0.1 * MICRO, 2.1 * MICRO, PERIOD, tolerance)
        assert isinstance(error.value, MeasureError)
        assert error.value.drift == near(drift)


@pytest.mark.parametrize(
    "period, tolerance, message",
    [
        (1.01 * MICRO, 1e-3, "shorter than two periods"),
        (0.0, 1e-3, "period must be positive"),
        (-PERIOD, 1e-3, "period must be positive"),
        (PERIOD, -1e-3, "tolerance must not be negative"),
        (PERIOD, math.nan, "tolerance must be a finite number"),
    ],
)
def test_settled_arguments(period, tolerance, message):
    time = grid(2.2 * MICRO)

    with pytest.raises(MeasureError, match=message):
        pump.settled(time, np.full_like(time, 1.2), 0.1 * MICRO, 2.1 * MICRO, period, tolerance)


def test_settled_at_two_periods():
    time = grid(2.2 * MICRO)

    assert abs(pump.settled(time, np.full_like(time, 1.2), 0.1 * MICRO, 0.5 * MICRO, 0.2 * MICRO, 1e-12)) < 1e-12


# validation

START = 0.1 * MICRO
STOP = 1.9 * MICRO

WINDOWED = {
    "whole_periods": lambda time, value, start, stop: pump.whole_periods(time, value, 0.9, start, stop),
    "frequency": lambda time, value, start, stop: pump.frequency(time, value, 0.9, start, stop),
    "mean": pump.mean,
    "peak": pump.peak,
    "ripple": pump.ripple,
    "reverse_charge": lambda time, value, start, stop: pump.reverse_charge(time, value, start, stop, 1, name="value"),
    "settled": lambda time, value, start, stop: pump.settled(time, value, start, stop, PERIOD, 10.0),
}
EVERY = {"rising_edges": lambda time, value, start, stop: pump.rising_edges(time, value, 0.9), **WINDOWED}


def waveform():
    time = grid(2 * MICRO)
    return time, clock(time)


@pytest.mark.parametrize("name", EVERY)
def test_good_input_passes(name):
    EVERY[name](*waveform(), START, STOP)


@pytest.mark.parametrize("name", EVERY)
@pytest.mark.parametrize(
    "case, message",
    [
        ("empty", "time is empty"),
        ("empty value", "time and value differ in length"),
        ("short", r"time and value differ in length \(\d+ and \d+ samples\)"),
        ("nan", "value is nan at 1e-06 s"),
        ("inf", "value is inf at 1e-06 s"),
        ("-inf", "value is -inf at 1e-06 s"),
        ("time nan", "time is nan at sample"),
        ("repeated", "time is not strictly increasing at sample"),
        ("reversed", "time is not strictly increasing at sample"),
        ("text", r"time is not an array of real numbers \(dtype <U"),
        ("complex", r"value is not an array of real numbers \(dtype complex"),
        ("matrix", r"value must be one-dimensional, got shape \(2, \d+\)"),
    ],
)
def test_bad_waveform(name, case, message):
    time = grid(2 * MICRO)
    mid = int(np.searchsorted(time, 1 * MICRO))
    time[mid] = 1 * MICRO
    value = clock(time)
    if case == "empty":
        time, value = np.array([]), np.array([])
    elif case == "empty value":
        value = np.array([])
    elif case == "short":
        value = value[:-1]
    elif case in ("nan", "inf", "-inf"):
        value[mid] = float(case)
    elif case == "time nan":
        time[mid] = math.nan
    elif case == "repeated":
        time[mid] = time[mid - 1]
    elif case == "reversed":
        time[mid], time[mid + 1] = time[mid + 1], time[mid]
    elif case == "text":
        time = time.astype(str)
    elif case == "complex":
        value = value.astype(complex)
    elif case == "matrix":
        value = np.vstack((value, value))

    with pytest.raises(MeasureError, match=message):
        EVERY[name](time, value, START, STOP)


@pytest.mark.parametrize("name", WINDOWED)
@pytest.mark.parametrize(
    "start, stop, message",
    [
        (STOP, STOP, "window start 1.9e-06 s is not before its stop 1.9e-06 s"),
        (STOP, START, "window start 1.9e-06 s is not before its stop 1e-07 s"),
        (-1 * NANO, STOP, "window -1e-09 to 1.9e-06 s lies outside the data, which runs from 0 to 2e-06 s"),
        (START, 2.001 * MICRO, "window 1e-07 to 2.001e-06 s lies outside the data"),
        (math.nan, STOP, "window start must be a finite number"),
        (START, math.inf, "window stop must be a finite number"),
        (START, "1.9e-6", "window stop must be a finite number"),
    ],
)
def test_bad_window(name, start, stop, message):
    with pytest.raises(MeasureError, match=message):
        WINDOWED[name](*waveform(), start, stop)


@pytest.mark.parametrize("name", WINDOWED)
def test_window_over_the_whole_data_passes(name):
    time, value = waveform()

    WINDOWED[name](time, value, time[0], time[-1])


@pytest.mark.parametrize("name", ["mean", "peak", "ripple", "reverse_charge"])
def test_window_without_a_sample(name):
    time = np.arange(0, 11) * 10 * NANO
    value = 1e7 * time

    with pytest.raises(MeasureError, match="no sample of value lies inside the window 2.1e-08 to 2.9e-08 s"):
        WINDOWED[name](time, value, 21 * NANO, 29 * NANO)
    WINDOWED[name](time, value, 21 * NANO, 30 * NANO)
    WINDOWED[name](time, value, 20 * NANO, 29 * NANO)


@pytest.mark.parametrize("name", WINDOWED)
def test_bad_value_next_to_the_window(name):
    time, value = waveform()
    before = int(np.searchsorted(time, START)) - 1

    # the sample before the window is used to interpolate its start, the one before that is not
    value[before - 1] = math.nan
    WINDOWED[name](time, value, START, STOP)

    value[before] = math.nan
    with pytest.raises(MeasureError, match=f"value is nan at .* s \\(sample {before}\\)"):
        WINDOWED[name](time, value, START, STOP)


@pytest.mark.parametrize("level", [math.nan, math.inf, "0.9", None])
def test_bad_level(level):
    time, value = waveform()

    with pytest.raises(MeasureError, match="level must be a finite number"):
        pump.rising_edges(time, value, level)
    with pytest.raises(MeasureError, match="level must be a finite number"):
        pump.frequency(time, value, level, START, STOP)


@pytest.mark.parametrize("count", [0, -1, 2.0, True, None])
def test_bad_counts(count):
    time, value = waveform()

    with pytest.raises(MeasureError, match="cycles must be a whole number of at least 1"):
        pump.reverse_charge(time, value, START, STOP, count)
    with pytest.raises(MeasureError, match="min_cycles must be a whole number of at least 1"):
        pump.frequency(time, value, 0.9, START, STOP, min_cycles=count)


def test_name_in_messages():
    time, value = waveform()
    value[1000] = math.nan

    with pytest.raises(MeasureError, match=r"i\(vsense\) is nan at"):
        pump.reverse_charge(time, value, 0, 2 * MICRO, 1, name="i(vsense)")
    with pytest.raises(MeasureError, match="current is nan at"):
        pump.reverse_charge(time, value, 0, 2 * MICRO, 1)
    with pytest.raises(MeasureError, match=r"v\(clk\) is nan at"):
        pump.frequency(time, value, 0.9, 0, 2 * MICRO, name="v(clk)")


# against ngspice


def figure(output, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    if not found:
        pytest.fail(f"{DECK.name}: ngspice printed no value for {name}")
    return float(found.group(1))


def trace(raw, path, name):
    if name not in raw.get_trace_names():
        pytest.fail(f"{path}: no trace {name}")
    return np.asarray(raw.get_trace(name).get_wave())


def test_against_ngspice_meas(tmp_path):
    title, _, body = DECK.read_text().partition("\n")
    output = sim.run(tmp_path, f"{title}\n{sim.header('tt', 27)}{body}")
    path = tmp_path / "out.raw"
    raw = RawRead(path, verbose=False)
    time = trace(raw, path, "time")
    cap = trace(raw, path, "v(cap)")
    current = trace(raw, path, "i(vsense)")
    start = 1.05 * MICRO
    stop = 3.05 * MICRO

    # ngspice integrates the clipped current with the trapezoid rule, which differs
    # from the split at zero crossings by 1.5e-5 here, so reverse charge gets 1e-3
    assert pump.frequency(time, cap, 0.9, start, stop) == near(10 / figure(output, "tper_meas"), rel=1e-6)
    assert pump.ripple(time, cap, start, stop) == near(figure(output, "vpp_meas"), rel=1e-6)
    charge = pump.reverse_charge(time, current, start, stop, 10)
    assert charge == near(-figure(output, "qneg_meas") / 10, rel=1e-3)

    # the current is negative over every low phase, so it carries back C times the swing
    assert charge == near(4e-12 * pump.ripple(time, cap, start, stop), rel=1e-3)
    assert pump.settled(time, cap, start, stop, PERIOD, 1e-4) == near(0, abs=1e-4)
