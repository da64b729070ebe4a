import math

import numpy as np
import pytest

from ocaps.measure import pump, regulator
from ocaps.measure.pump import MeasureError, NotSettled, Periods

NANO = 1e-9
MICRO = 1e-6
FREQUENCY = 5e6
PERIOD = 1 / FREQUENCY
DELAY = 37 * NANO
EDGE = 10 * NANO
LEVEL = 0.9
SEED = 131


def near(expected, rel=1e-6, abs=0):
    return pytest.approx(expected, rel=rel, abs=abs)


def grid(stop, smallest=0.05 * NANO, largest=1 * NANO, seed=SEED):
    """Uneven time steps, as the adaptive step of ngspice gives, with every clock corner on the grid."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    starts = DELAY + np.arange(-1, stop / PERIOD + 1) * PERIOD
    corners = starts[:, None] + np.array([0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE])
    time = np.union1d(time, corners.ravel())
    time = time[(time >= 0) & (time < stop)]
    return np.append(time, stop)


def clock(time, low=0.0, high=1.8):
    phase = np.mod(time - DELAY, PERIOD)
    shape = np.interp(phase, [0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE, PERIOD], [0, 1, 1, 0, 0])
    return low + (high - low) * shape


def edge(index):
    """Rising edge number index of the clock through LEVEL."""
    return DELAY + index * PERIOD + EDGE / 2


def sine(time, amplitude, offset=0.0, phase=0.0):
    return offset + amplitude * np.sin(2 * np.pi * FREQUENCY * (time - edge(0)) + phase)


def periods_between(first, last):
    return Periods(edge(first), edge(last), last - first)


# window


# The window from 0.1 us cuts the period before edge 1 and ends just after
# edge 21 or edge 20, so it holds 20 or 19 whole periods.
@pytest.mark.parametrize("last, passed", [(21, True), (20, False)])
def test_window_min_cycles(last, passed):
    time = grid(5 * MICRO)
    stop = edge(last) + 20 * NANO

    if passed:
        periods = regulator.window(time, clock(time), LEVEL, 0.1 * MICRO, stop, 20, "v(xa)")
        assert periods.cycles == 20
        assert periods.first == near(edge(1), rel=1e-12)
        assert periods.last == near(edge(21), rel=1e-12)
        assert isinstance(periods, Periods)
    else:
        with pytest.raises(MeasureError, match=r"v\(xa\) has 19 whole periods .* fewer than the 20 required"):
            regulator.window(time, clock(time), LEVEL, 0.1 * MICRO, stop, 20, "v(xa)")


def test_window_with_partial_periods_averages_whole_periods():
    time = grid(5 * MICRO)
    start = 0.1 * MICRO
    stop = edge(21) + 0.7 * PERIOD
    periods = regulator.window(time, clock(time), LEVEL, start, stop, 20, "v(xa)")

    # A bump of 0.5 V sits in each cut period, so the whole window reads far above 1.2 V.
    value = sine(time, 0.05, offset=1.2)
    value += np.where((time > start + 10 * NANO) & (time < edge(1) - 10 * NANO), 0.5, 0.0)
    value += np.where((time > edge(21) + 10 * NANO) & (time < stop - 10 * NANO), 0.5, 0.0)
    assert pump.mean(time, value, start, stop) - 1.2 > 0.02

    means = regulator.averages(time, {"v(vout)": value, "v(vcp)": value + 1.0}, periods)

    assert means["v(vout)"] == near(1.2, abs=1e-6)
    assert means["v(vcp)"] == near(2.2, abs=1e-6)


def test_window_outside_the_run():
    time = grid(2 * MICRO)

    with pytest.raises(MeasureError, match=r"v\(xa\): window 1e-07 to 2\.1e-06 s lies outside the run"):
        regulator.window(time, clock(time), LEVEL, 0.1 * MICRO, 2.1 * MICRO, 1, "v(xa)")


def test_window_without_an_edge():
    time = grid(2 * MICRO)

    with pytest.raises(MeasureError, match=r"v\(xa\) never rises through 2\.5"):
        regulator.window(time, clock(time), 2.5, 0.1 * MICRO, 1.9 * MICRO, 1, "v(xa)")


# averages


def test_averages_of_constants_are_exact():
    time = grid(2 * MICRO)
    periods = periods_between(1, 8)

    means = regulator.averages(time, {"a": np.full_like(time, 1.234e-3), "b": np.full_like(time, -2.5)}, periods)

    assert means == {"a": near(1.234e-3, rel=1e-12), "b": near(-2.5, rel=1e-12)}


@pytest.mark.parametrize("periods", [(1e-7, 5e-7, 2), Periods(5e-7, 1e-7, 2), Periods(1e-7, 5e-7, 0)])
def test_averages_refuse_bad_periods(periods):
    time = grid(1 * MICRO)

    with pytest.raises(MeasureError, match="averages: "):
        regulator.averages(time, {"a": np.ones_like(time)}, periods)


def test_averages_outside_the_run():
    time = grid(1 * MICRO)

    with pytest.raises(MeasureError, match=r"i\(vin\): window .* lies outside the run"):
        regulator.averages(time, {"i(vin)": np.ones_like(time)}, Periods(0.5 * MICRO, 1.5 * MICRO, 5))


# larger


@pytest.mark.parametrize("light, heavy, which", [(41.0, 40.0, "1 mA"), (40.0, 41.0, "10 mA")])
def test_larger_in_both_orders(light, heavy, which):
    assert regulator.larger("1 mA", light, "10 mA", heavy) == (which, 41.0)


def test_larger_on_a_tie_is_the_first():
    assert regulator.larger("1 mA", 3.0, "10 mA", 3.0) == ("1 mA", 3.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "41", True])
@pytest.mark.parametrize("position", ["first", "second"])
def test_larger_refuses_what_is_not_a_finite_number(bad, position):
    values = (bad, 40.0) if position == "first" else (40.0, bad)
    which = "1 mA" if position == "first" else "10 mA"

    with pytest.raises(MeasureError, match=f"iq_ua at {which} is .*, not a finite number"):
        regulator.larger("1 mA", values[0], "10 mA", values[1], name="iq_ua")


# settle


@pytest.mark.parametrize("slope", [1e3, -1e3])
@pytest.mark.parametrize("margin, passed", [(1.001, True), (0.999, False)])
def test_settle_tolerance(slope, margin, passed):
    time = grid(6 * MICRO)
    value = sine(time, 0.02, offset=1.2) + slope * time
    periods = periods_between(1, 24)

    # 23 periods give quarters of 5, whose centres lie 18 periods apart
    drift = slope * 18 * PERIOD
    tolerance = abs(drift) * margin

    if passed:
        assert regulator.settle(time, value, periods, tolerance, "v(vout)") == near(drift, rel=1e-5)
    else:
        message = (
            r"v\(vout\) is not settled from .* its mean over the last 5 periods \(1\.\d+\) "
            rf"less that over the first 5 \(1\.\d+\) is -?0\.00(359|360)\d*, more than the tolerance of {tolerance:g}"
        )
        with pytest.raises(NotSettled, match=message) as error:
            regulator.settle(time, value, periods, tolerance, "v(vout)")
        assert error.value.drift == near(drift, rel=1e-5)


# Times in steps of 2^-30 s and levels of few bits keep every mean exact, so the
# drift equals the tolerance of 2^-10 V to the last bit or passes it by 2^-20 V.
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("excess, passed", [(0.0, True), (2.0**-20, False)])
def test_settle_drift_exactly_at_the_tolerance(sign, excess, passed):
    tick = 2.0**-30
    time = np.arange(2049) * tick
    tolerance = 2.0**-10
    drift = sign * (tolerance + excess)
    value = np.where(time < 700 * tick, 1.25, 1.25 + drift)
    periods = Periods(64 * tick, 1344 * tick, 20)

    if passed:
        assert regulator.settle(time, value, periods, tolerance, "v(vout)") == drift
    else:
        with pytest.raises(NotSettled, match=r"v\(vout\) is not settled") as error:
            regulator.settle(time, value, periods, tolerance, "v(vout)")
        assert error.value.drift == drift


def test_settle_ripple_over_whole_periods_is_no_drift():
    time = grid(6 * MICRO)
    value = sine(time, 0.05, offset=1.2, phase=0.7)

    assert abs(regulator.settle(time, value, periods_between(1, 21), 1e-5, "v(vout)")) < 1e-5


@pytest.mark.parametrize(
    "cycles, least, passed",
    [(20, 5, True), (19, 5, False), (8, 2, True), (7, 2, False)],
)
def test_settle_needs_four_quarters(cycles, least, passed):
    time = grid(6 * MICRO)
    value = np.full_like(time, 1.2)
    periods = periods_between(1, 1 + cycles)

    if passed:
        assert regulator.settle(time, value, periods, 1e-6, "v(vout)", least=least) == near(0, abs=1e-12)
    else:
        message = f"v\\(vout\\) has {cycles} whole periods .* fewer than the {4 * least} that the settling test needs"
        with pytest.raises(MeasureError, match=message):
            regulator.settle(time, value, periods, 1e-6, "v(vout)", least=least)


@pytest.mark.parametrize(
    "tolerance, least, message",
    [
        (-1e-3, 5, "tolerance must not be negative"),
        (math.nan, 5, "tolerance must be a finite number"),
        ("1m", 5, "tolerance must be a finite number"),
        (1e-3, 0, "a quarter must hold a whole number of at least 1 period"),
        (1e-3, 2.0, "a quarter must hold a whole number of at least 1 period"),
    ],
)
def test_settle_arguments(tolerance, least, message):
    time = grid(6 * MICRO)

    with pytest.raises(MeasureError, match=rf"v\(vcp\): {message}"):
        regulator.settle(time, np.ones_like(time), periods_between(1, 21), tolerance, "v(vcp)", least=least)


# startup

RAMP_END = 10 * MICRO
FINAL = 1.2
BAND = 0.024


def ramp(points, stop=20 * MICRO, step=1 * MICRO):
    """A piecewise-linear waveform through points (us, V), sampled every step and at every corner."""
    corners = np.array([point[0] for point in points]) * MICRO
    time = np.union1d(np.arange(0, stop + step / 2, step), corners)
    return time, np.interp(time, corners, [point[1] for point in points])


def test_startup_interpolates_the_entry():
    # VOUT rises to 1.2 V at 12 us and passes 1.176 V at 11.76 us, between the samples at 11 and 12 us
    time, value = ramp([(0, 0), (12, FINAL), (20, FINAL)])

    assert regulator.startup(time, value, RAMP_END, FINAL, BAND, "v(vout)") == near(1.76 * MICRO, rel=1e-9)


# VOUT reaches 1.2 V at 11 us, overshoots by the peak at 12 us and is back at 14 us
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("peak, expected", [(0.0239, 11 * 1.176 / 1.2), (0.0241, 12 + 2 * 0.1 / 24.1)])
def test_startup_band(sign, peak, expected):
    time, value = ramp([(0, 0), (11, FINAL), (12, FINAL + sign * peak), (14, FINAL), (20, FINAL)])

    result = regulator.startup(time, value, RAMP_END, FINAL, BAND, "v(vout)")

    assert result == near(expected * MICRO - RAMP_END, rel=1e-9)


def test_startup_in_the_band_from_the_ramp_end():
    # outside the band before the ramp end only
    time, value = ramp([(0, 0), (9.5, 1.19), (20, FINAL)])

    assert regulator.startup(time, value, RAMP_END, FINAL, BAND, "v(vout)") == 0.0


@pytest.mark.parametrize("last", [FINAL + 0.0241, FINAL - 0.0241, 0.0])
def test_startup_ending_outside_the_band(last):
    time, value = ramp([(0, 0), (12, FINAL), (19, FINAL), (20, last)])

    with pytest.raises(MeasureError, match=r"v\(vout\) ends at .* at 2e-05 s, outside the band 1\.2 \+/- 0\.024"):
        regulator.startup(time, value, RAMP_END, FINAL, BAND, "v(vout)")


def test_startup_that_never_enters_the_band():
    time, value = ramp([(0, 0), (12, 1.1), (20, 1.1)])

    with pytest.raises(MeasureError, match=r"v\(vout\) ends at 1\.1 .* outside the band"):
        regulator.startup(time, value, RAMP_END, FINAL, BAND, "v(vout)")


@pytest.mark.parametrize(
    "ramp_end, band, message",
    [
        (20 * MICRO, BAND, "ramp end 2e-05 s lies outside the run"),
        (-1 * MICRO, BAND, "ramp end -1e-06 s lies outside the run"),
        (math.nan, BAND, "ramp end must be a finite number"),
        (RAMP_END, 0.0, "band must be positive"),
        (RAMP_END, -BAND, "band must be positive"),
    ],
)
def test_startup_arguments(ramp_end, band, message):
    time, value = ramp([(0, 0), (12, FINAL), (20, FINAL)])

    with pytest.raises(MeasureError, match=rf"v\(vout\): {message}"):
        regulator.startup(time, value, ramp_end, FINAL, band, "v(vout)")


# validation

CALLS = {
    "window": lambda time, value: regulator.window(time, value, LEVEL, 0.1 * MICRO, 1.9 * MICRO, 1, "v(vout)"),
    "averages": lambda time, value: regulator.averages(time, {"v(vout)": value}, periods_between(1, 8)),
    "settle": lambda time, value: regulator.settle(time, value, periods_between(1, 9), 10.0, "v(vout)", least=2),
    "startup": lambda time, value: regulator.startup(time, value, 0.5 * MICRO, 0.9, 1.0, "v(vout)"),
}


@pytest.mark.parametrize("name", CALLS)
def test_good_input_passes(name):
    time = grid(2 * MICRO)

    CALLS[name](time, clock(time))


@pytest.mark.parametrize("name", CALLS)
@pytest.mark.parametrize(
    "case, message",
    [
        ("short", r"v\(vout\): time and v\(vout\) differ in length \(\d+ and \d+ samples\)"),
        ("one point", r"v\(vout\): 1 time points, too few for a waveform"),
        ("nan", r"v\(vout\) is nan at 1e-06 s"),
        ("inf", r"v\(vout\) is inf at 1e-06 s"),
        ("time nan", r"v\(vout\): time is nan at sample"),
        ("repeated", r"v\(vout\): time is not strictly increasing at sample"),
        ("reversed", r"v\(vout\): time is not strictly increasing at sample"),
        ("text", r"v\(vout\): time is not an array of real numbers"),
        ("complex", r"v\(vout\): v\(vout\) is not an array of real numbers"),
        ("matrix", r"v\(vout\): v\(vout\) must be one-dimensional, got shape \(2, \d+\)"),
    ],
)
def test_bad_waveform(name, case, message):
    time = grid(2 * MICRO)
    middle = int(np.searchsorted(time, 1 * MICRO))
    time[middle] = 1 * MICRO
    value = clock(time)
    if case == "short":
        value = value[:-1]
    elif case == "one point":
        time, value = time[:1], value[:1]
    elif case in ("nan", "inf"):
        value[middle] = float(case)
    elif case == "time nan":
        time[middle] = math.nan
    elif case == "repeated":
        time[middle] = time[middle - 1]
    elif case == "reversed":
        time[middle], time[middle + 1] = time[middle + 1], time[middle]
    elif case == "text":
        time = time.astype(str)
    elif case == "complex":
        value = value.astype(complex)
    elif case == "matrix":
        value = np.vstack((value, value))

    with pytest.raises(MeasureError, match=message):
        CALLS[name](time, value)
