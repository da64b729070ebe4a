import math

import numpy as np
import pytest

from ocaps.measure import tone
from ocaps.measure.pump import MeasureError
from ocaps.measure.tone import Fit, Tone, ToneError

SEED = 29
STEP = 2e-9
RUN = 12e-6
START = 1e-6
STOP = 11e-6
CENTRE = (START + STOP) / 2
FREQUENCY = 500e3
RIPPLE = 13.37e6
RIPPLE_PP = 10e-3
RISE = 0.2
TONES = {"supply": FREQUENCY, "pump": RIPPLE}
AMPLITUDE = 1e-3
PHASE = 40.0
OFFSET = 1.8
SLOPE = 500.0
SQUARE = 4e8


def grid(stop=RUN, step=STEP, jitter=0.3, seed=SEED):
    """Uniform steps moved by up to jitter of a step, as a stand-in for the uneven steps of ngspice."""
    rng = np.random.default_rng(seed)
    count = int(round(stop / step))
    time = np.arange(count + 1) * step
    time[1:-1] += rng.uniform(-jitter, jitter, count - 1) * step
    return time


def cosine(time, amplitude, phase, frequency=FREQUENCY):
    return amplitude * np.cos(2 * np.pi * frequency * time + math.radians(phase))


def supply(time, amplitude=AMPLITUDE, phase=PHASE, seed=SEED):
    """A tone on a drifting level with pump ripple and some noise."""
    rng = np.random.default_rng(seed + 1)
    drift = OFFSET + SLOPE * (time - CENTRE) + SQUARE * (time - CENTRE) ** 2
    return drift + pump(time) + cosine(time, amplitude, phase) + rng.normal(0, 2e-5, len(time))


def pump(time):
    """Ripple that rises for RISE of each pump period and falls for the rest, RIPPLE_PP peak to peak."""
    shape = np.interp(np.mod(time * RIPPLE, 1), [0, RISE, 1], [-0.5, 0.5, -0.5])
    return RIPPLE_PP * shape


def wrapped(degrees):
    return (degrees + 180) % 360 - 180


def made(tones=None, slope=None, square=None, start=-1.0, stop=1.0, centre=0.0):
    return Fit(tones or {}, 0.0, slope, square, centre, start, stop, 0.0)


# fit


def test_fit_reads_tone_under_trend_and_ripple():
    time = grid()
    result = tone.fit(time, supply(time), TONES, START, STOP)

    found = result.tones["supply"]
    assert isinstance(found, Tone)
    assert found.frequency == FREQUENCY
    assert abs(20 * math.log10(found.amplitude / AMPLITUDE)) < 0.1
    assert abs(wrapped(found.phase - PHASE)) < 1
    assert result.offset == pytest.approx(OFFSET, abs=1e-4)
    assert result.slope == pytest.approx(SLOPE, rel=0.05)
    assert result.square == pytest.approx(SQUARE, rel=0.05)
    assert result.centre == CENTRE
    fundamental = RIPPLE_PP * math.sin(math.pi * RISE) / (math.pi**2 * RISE * (1 - RISE))
    assert result.tones["pump"].amplitude == pytest.approx(fundamental, rel=1e-3)


def test_fit_of_tone_turned_over_reads_opposite_phase():
    time = grid()
    upright = tone.fit(time, supply(time), TONES, START, STOP).tones["supply"]
    turned = tone.fit(time, supply(time, phase=PHASE + 180), TONES, START, STOP).tones["supply"]

    assert abs(20 * math.log10(turned.amplitude / upright.amplitude)) < 0.1
    assert abs(wrapped(turned.phase - upright.phase - 180)) < 1


def test_fit_phase_is_in_absolute_time():
    time = grid()
    early = tone.fit(time, supply(time), TONES, START, START + 4e-6).tones["supply"]
    late = tone.fit(time, supply(time), TONES, STOP - 4e-6, STOP).tones["supply"]
    assert abs(wrapped(early.phase - late.phase)) < 1


def test_fit_of_sequence_keys_tones_by_frequency():
    time = grid()
    result = tone.fit(time, supply(time), [RIPPLE, FREQUENCY], START, STOP)
    assert set(result.tones) == {RIPPLE, FREQUENCY}
    assert result.tones[FREQUENCY].amplitude == pytest.approx(AMPLITUDE, rel=0.02)


def test_fit_without_trend_leaves_terms_unset():
    time = grid()
    wave = cosine(time, AMPLITUDE, PHASE)
    result = tone.fit(time, wave, TONES, START, STOP, trend=())
    assert (result.offset, result.slope, result.square) == (None, None, None)
    assert result.tones["supply"].amplitude == pytest.approx(AMPLITUDE, rel=1e-4)


@pytest.mark.parametrize("error, passed", [(0.5e-6, True), (1.5e-6, False), (-0.1, False)])
def test_fit_window_of_whole_periods(error, passed):
    time = grid()
    period = 1 / FREQUENCY
    stop = START + 5 * period * (1 + error)
    if passed:
        tone.fit(time, supply(time), TONES, START, stop, period=period)
    else:
        with pytest.raises(ToneError, match=r"v\(vin\): the window holds .* periods of 2e-06 s, not a whole number"):
            tone.fit(time, supply(time), TONES, START, stop, period=period, name="v(vin)")


@pytest.mark.parametrize("points, passed", [(20.1, True), (19.9, False)])
def test_fit_points_per_period_of_highest_tone(points, passed):
    time = np.arange(201) / (1e6 * points)
    wave = cosine(time, AMPLITUDE, PHASE, 1e6)
    tones = {"low": 0.2e6, "high": 1e6}
    if passed:
        result = tone.fit(time, wave, tones, time[0], time[-1])
        assert result.tones["high"].amplitude == pytest.approx(AMPLITUDE, rel=1e-6)
    else:
        with pytest.raises(ToneError, match=r"v\(vout\): the time step .* longer than 1/20 of the period .* 1e\+06 Hz"):
            tone.fit(time, wave, tones, time[0], time[-1], name="v(vout)")


@pytest.mark.parametrize("apart, passed", [(1.05, True), (0.95, False)])
def test_fit_tone_separation(apart, passed):
    time = grid()
    tones = {"supply": FREQUENCY, "near": FREQUENCY + apart / (STOP - START)}
    if passed:
        tone.fit(time, supply(time), tones, START, STOP)
    else:
        with pytest.raises(ToneError, match="are closer than 100000 Hz, the resolution of the window"):
            tone.fit(time, supply(time), tones, START, STOP)


@pytest.mark.parametrize("cycles, passed", [(1.05, True), (0.95, False)])
def test_fit_lowest_tone_makes_a_cycle(cycles, passed):
    time = grid()
    tones = {"slow": cycles / (STOP - START)}
    if passed:
        tone.fit(time, supply(time), tones, START, STOP)
    else:
        with pytest.raises(ToneError, match="fewer than one, so it cannot be told from the trend"):
            tone.fit(time, supply(time), tones, START, STOP)


def test_fit_ill_conditioned_basis_fails(monkeypatch):
    monkeypatch.setattr(tone, "CONDITION_LIMIT", 1.0)
    time = grid()
    with pytest.raises(ToneError, match="singular or ill-conditioned"):
        tone.fit(time, supply(time), TONES, START, STOP)


@pytest.mark.parametrize(
    "start, stop",
    [(-1e-9, STOP), (START, RUN + 1e-9), (STOP, START), (START, START)],
)
def test_fit_window_outside_run_fails(start, stop):
    time = grid()
    with pytest.raises(ToneError, match=r"v\(vin\): window"):
        tone.fit(time, supply(time), TONES, start, stop, name="v(vin)")


def test_fit_unequal_lengths_fail():
    time = grid()
    with pytest.raises(ToneError, match=r"v\(vin\): time and v\(vin\) differ in length"):
        tone.fit(time, supply(time)[:-1], TONES, START, STOP, name="v(vin)")


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_fit_non_finite_wave_fails(value):
    time = grid()
    wave = supply(time)
    wave[2000] = value
    with pytest.raises(ToneError, match=r"v\(vin\) is (nan|inf) at .* \(sample 2000\)"):
        tone.fit(time, wave, TONES, START, STOP, name="v(vin)")


def test_fit_time_not_rising_fails():
    time = grid()
    time[100] = time[99]
    with pytest.raises(ToneError, match="time is not strictly increasing at sample 100"):
        tone.fit(time, supply(time), TONES, START, STOP)


@pytest.mark.parametrize(
    "tones, message",
    [
        ({}, "no tones given"),
        ([], "no tones given"),
        ("500e3", "tones must be a mapping"),
        ({"supply": -FREQUENCY}, "must be positive"),
        ({"supply": math.nan}, "must be a finite number"),
        ({"supply": "500k"}, "must be a finite number"),
        ([FREQUENCY, FREQUENCY], "500000 and 500000 Hz are closer"),
    ],
)
def test_fit_garbled_tones_fail(tones, message):
    time = grid()
    with pytest.raises(ToneError, match=message):
        tone.fit(time, supply(time), tones, START, STOP)


@pytest.mark.parametrize(
    "trend, message",
    [("offset", "sequence of terms"), (None, "sequence of terms"), (("offset", "cubic"), "unknown trend terms")],
)
def test_fit_garbled_trend_fails(trend, message):
    time = grid()
    with pytest.raises(ToneError, match=message):
        tone.fit(time, supply(time), TONES, START, STOP, trend=trend)


@pytest.mark.parametrize("period", [0.0, -2e-6, math.nan, "2u"])
def test_fit_garbled_period_fails(period):
    time = grid()
    with pytest.raises(ToneError, match="period must be"):
        tone.fit(time, supply(time), TONES, START, STOP, period=period)


def test_tone_error_is_a_measure_error():
    assert issubclass(ToneError, MeasureError)


# trend


def test_trend_volts_of_fit():
    time = grid()
    result = tone.fit(time, supply(time), TONES, START, STOP)
    half = (STOP - START) / 2
    expected = result.slope * half + result.square * half**2
    assert tone.trend_volts(result, START, STOP) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(SLOPE * half + SQUARE * half**2, rel=0.05)


@pytest.mark.parametrize(
    "slope, square, start, stop, expected",
    [
        (-1.0, 1.0, -1.0, 1.0, 2.0),
        (1.0, 1.0, -1.0, 1.0, 2.0),
        (-1.0, -1.0, -1.0, 1.0, -2.0),
        (1.0, None, -1.0, 1.0, 1.0),
        (-1.0, None, -1.0, 1.0, -1.0),
        (None, 1.0, -1.0, 0.5, 1.0),
        (None, 1.0, -0.5, 1.0, 1.0),
        (-1.0, 1.0, 0.0, 0.75, -0.25),
    ],
)
def test_trend_volts_takes_largest_departure(slope, square, start, stop, expected):
    assert tone.trend_volts(made(slope=slope, square=square), start, stop) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("field", ["slope", "square", "centre"])
def test_trend_volts_of_garbled_fit_fails(field):
    result = made(slope=1.0, square=1.0)._replace(**{field: math.nan})
    with pytest.raises(ToneError, match="must be a finite number"):
        tone.trend_volts(result, -1.0, 1.0)


def test_trend_volts_of_offset_alone_fails():
    with pytest.raises(ToneError, match="neither a slope nor a square term"):
        tone.trend_volts(made(), -1.0, 1.0)


@pytest.mark.parametrize("start, stop", [(-1.1, 1.0), (-1.0, 1.1), (0.5, 0.5), (math.nan, 1.0)])
def test_trend_volts_window_outside_fit_fails(start, stop):
    with pytest.raises(ToneError, match="trend: window"):
        tone.trend_volts(made(slope=1.0), start, stop)


def test_trend_volts_needs_a_fit():
    with pytest.raises(ToneError, match="must come from fit"):
        tone.trend_volts((0.0, 1.0, 1.0), -1.0, 1.0)


@pytest.mark.parametrize(
    "value, bound, passed",
    [
        (2e-3, 2.001e-3, True),
        (2e-3, 2e-3, True),
        (-2e-3, 2e-3, True),
        (2e-3, 1.999e-3, False),
        (-2e-3, 1.999e-3, False),
    ],
)
def test_check_trend_bound(value, bound, passed):
    if passed:
        assert tone.check_trend(value, bound, "v(vout)") == value
    else:
        with pytest.raises(ToneError, match=r"v\(vout\): the trend over the window is .* more than the bound"):
            tone.check_trend(value, bound, "v(vout)")


@pytest.mark.parametrize("value, bound", [(math.nan, 1e-3), (1e-3, -1e-3), (None, 1e-3), (1e-3, math.inf)])
def test_check_trend_garbled_fails(value, bound):
    with pytest.raises(ToneError, match="trend"):
        tone.check_trend(value, bound, "v(vout)")


# rejection


def test_rejection_of_known_ratio():
    time = grid()
    vin = tone.fit(time, supply(time, amplitude=20e-3), TONES, START, STOP)
    vout = tone.fit(time, supply(time, amplitude=1e-3, phase=-75), TONES, START, STOP)
    assert tone.rejection_db(vin, vout, "supply") == pytest.approx(-26.02, abs=0.02)


@pytest.mark.parametrize("amplitude", [0.0, -1e-3, math.nan, math.inf])
def test_rejection_of_zero_input_fails(amplitude):
    vin = made({"supply": Tone(FREQUENCY, amplitude, 0.0)})
    vout = made({"supply": Tone(FREQUENCY, 1e-3, 0.0)})
    with pytest.raises(ToneError, match="input amplitude of tone 'supply'"):
        tone.rejection_db(vin, vout, "supply")


def test_rejection_of_zero_output_fails():
    vin = made({"supply": Tone(FREQUENCY, 20e-3, 0.0)})
    vout = made({"supply": Tone(FREQUENCY, 0.0, 0.0)})
    with pytest.raises(ToneError, match="output amplitude"):
        tone.rejection_db(vin, vout, "supply")


def test_rejection_of_missing_or_moved_tone_fails():
    vin = made({"supply": Tone(FREQUENCY, 20e-3, 0.0)})
    with pytest.raises(ToneError, match="output fit holds no tone 'supply'"):
        tone.rejection_db(vin, made({"other": Tone(FREQUENCY, 1e-3, 0.0)}), "supply")
    with pytest.raises(ToneError, match="is at 500000 and 600000 Hz in the input and output fits"):
        tone.rejection_db(vin, made({"supply": Tone(600e3, 1e-3, 0.0)}), "supply")
    with pytest.raises(ToneError, match="must come from fit"):
        tone.rejection_db({"supply": 20e-3}, vin, "supply")


# loop gain


def test_loop_gain_from_injected_tones():
    time = grid()
    tones = {"low": 300e3, "high": 2.1e6}
    expected = {"low": 8 * np.exp(-1j * math.radians(95)), "high": 0.4 * np.exp(-1j * math.radians(150))}
    x = 2e-3 * np.exp(1j * math.radians(20))
    vx = OFFSET + sum(cosine(time, abs(x), math.degrees(np.angle(x)), tones[key]) for key in tones)
    vy = OFFSET + sum(
        cosine(time, abs(-expected[key] * x), math.degrees(np.angle(-expected[key] * x)), tones[key]) for key in tones
    )
    x_fit = tone.fit(time, vx, tones, START, STOP)
    y_fit = tone.fit(time, vy, tones, START, STOP)

    loop = tone.loop_gain(x_fit, y_fit, ["high", "low"])
    assert loop.frequency.tolist() == [300e3, 2.1e6]
    assert loop.gain == pytest.approx([expected["low"], expected["high"]], rel=1e-6)
    assert tone.loop_gain(x_fit, y_fit, (key for key in tones)).gain == pytest.approx(loop.gain, rel=1e-12)


def test_loop_gain_of_unlike_fits_fails():
    x = made({"low": Tone(300e3, 1e-3, 0.0)})
    with pytest.raises(ToneError, match="phases are not comparable"):
        tone.loop_gain(x, made({"low": Tone(300e3, 1e-3, 0.0)}, start=-0.5), ["low"])
    with pytest.raises(ToneError, match="vy fit holds no tone 'low'"):
        tone.loop_gain(x, made({"high": Tone(2e6, 1e-3, 0.0)}), ["low"])
    with pytest.raises(ToneError, match="the vx amplitude of tone 'low' is 0.0, not positive"):
        tone.loop_gain(made({"low": Tone(300e3, 0.0, 0.0)}), x, ["low"])
    with pytest.raises(ToneError, match="T is not finite at 300000 Hz"):
        tone.loop_gain(x, made({"low": Tone(300e3, math.nan, 0.0)}), ["low"])
    with pytest.raises(ToneError, match="sequence of names"):
        tone.loop_gain(x, x, "low")
    with pytest.raises(ToneError, match="sequence of names"):
        tone.loop_gain(x, x, [])


# phase margin


def gains(magnitudes, phases):
    return np.array(magnitudes) * np.exp(1j * np.radians(phases))


def test_phase_margin_of_single_crossover():
    margin = tone.phase_margin([1e4, 1e5], gains([10, 0.1], [-100, -140]))
    assert margin.pm == pytest.approx(60, abs=1e-9)
    assert margin.frequency == pytest.approx(math.sqrt(1e9), rel=1e-12)


@pytest.mark.parametrize(
    "phases, expected, frequency",
    [([-100, -140, -170], 25, math.sqrt(1e11)), ([-170, -140, -100], 25, math.sqrt(1e9))],
)
def test_phase_margin_takes_smaller_of_two(phases, expected, frequency):
    margin = tone.phase_margin([1e4, 1e5, 1e6], gains([10, 0.1, 10], phases))
    assert margin.pm == pytest.approx(expected, abs=1e-9)
    assert margin.frequency == pytest.approx(frequency, rel=1e-12)


def test_phase_margin_sorts_tones():
    margin = tone.phase_margin([1e6, 1e4, 1e5], gains([10, 10, 0.1], [-170, -100, -140]))
    assert margin.pm == pytest.approx(25, abs=1e-9)


@pytest.mark.parametrize("turns", [1, -1, 2])
def test_phase_margin_ignores_whole_turns(turns):
    margin = tone.phase_margin([1e4, 1e5], gains([10, 0.1], [-100 + 360 * turns, -140 + 360 * turns]))
    assert margin.pm == pytest.approx(60, abs=1e-9)


def test_phase_margin_can_be_negative():
    margin = tone.phase_margin([1e4, 1e5], gains([10, 0.1], [-190, -210]))
    assert margin.pm == pytest.approx(-20, abs=1e-9)


@pytest.mark.parametrize("magnitudes", [[10, 5, 2], [0.5, 0.2, 0.1]])
def test_phase_margin_without_crossover_fails(magnitudes):
    with pytest.raises(ToneError, match="does not cross 1 between 10000 and 1e\\+06 Hz"):
        tone.phase_margin([1e4, 1e5, 1e6], gains(magnitudes, [-100, -140, -170]))


@pytest.mark.parametrize(
    "frequencies, values, message",
    [
        ([1e4, 1e5], [10], "differ in shape"),
        ([1e4], [10], "too few"),
        ([1e4, math.nan], [10, 0.1], "must be finite"),
        ([1e4, 1e5], [10, math.nan], "must be finite"),
        ([1e4, 1e4], [10, 0.1], "positive and distinct"),
        ([-1e4, 1e5], [10, 0.1], "positive and distinct"),
        ([1e4, 1e5], [10, 0], "T is 0"),
        (["1e4", "1e5"], [10, 0.1], "must be numbers"),
    ],
)
def test_phase_margin_garbled_fails(frequencies, values, message):
    with pytest.raises(ToneError, match=message):
        tone.phase_margin(frequencies, values)


# harmonics


@pytest.mark.parametrize("frequency, passed", [(40.6e6, True), (40.5e6, True), (40.4e6, False), (39.6e6, False)])
def test_clear_of_second_harmonic(frequency, passed):
    if passed:
        assert tone.clear_of_harmonics({"supply": frequency}, 20e6, 0.5e6) == pytest.approx(abs(frequency - 40e6))
    else:
        with pytest.raises(ToneError, match="lies .* Hz from harmonic 2 of the CCO"):
            tone.clear_of_harmonics({"supply": frequency}, 20e6, 0.5e6)


def test_clear_of_harmonics_up_to_count():
    assert tone.clear_of_harmonics([80.1e6], 20e6, 0.5e6) == pytest.approx(20.1e6)
    with pytest.raises(ToneError, match="harmonic 4"):
        tone.clear_of_harmonics([80.1e6], 20e6, 0.5e6, count=4)


@pytest.mark.parametrize("tones", [[40.6e6, 19.3e6], [19.3e6, 40.6e6]])
def test_clear_of_harmonics_gives_nearest(tones):
    assert tone.clear_of_harmonics(tones, 20e6, 0.5e6) == pytest.approx(0.6e6)


@pytest.mark.parametrize("tones", [[40.4e6, 19.3e6], [19.3e6, 40.4e6]])
def test_clear_of_harmonics_names_nearest(tones):
    with pytest.raises(ToneError, match=r"4\.04e\+07 Hz lies 400000 Hz from harmonic 2"):
        tone.clear_of_harmonics(tones, 20e6, 0.7e6)


@pytest.mark.parametrize(
    "tones, f_cco, distance, count, message",
    [
        ([], 20e6, 0.5e6, 3, "no tones given"),
        ([1e6], 0.0, 0.5e6, 3, "must be positive"),
        ([1e6], math.nan, 0.5e6, 3, "must be a finite number"),
        ([1e6], 20e6, -0.5e6, 3, "must be positive"),
        ([1e6], 20e6, 0.5e6, 0, "count must be"),
        ([1e6], 20e6, 0.5e6, 2.5, "count must be"),
    ],
)
def test_clear_of_harmonics_garbled_fails(tones, f_cco, distance, count, message):
    with pytest.raises(ToneError, match=message):
        tone.clear_of_harmonics(tones, f_cco, distance, count)
