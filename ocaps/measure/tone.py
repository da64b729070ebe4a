import cmath
import math
from numbers import Integral, Real
from typing import NamedTuple

import numpy as np

from ocaps.measure import pump

# trend terms and their power of (t - centre)
TREND = ("offset", "slope", "square")
POWERS = {"offset": 0, "slope": 1, "square": 2}
POINTS_PER_PERIOD = 20
PERIOD_TOLERANCE = 1e-6
# the columns are scaled to unit norm first, so the bound is on the shape of the basis and not on its units
CONDITION_LIMIT = 1e6


class ToneError(pump.MeasureError):
    pass


class Tone(NamedTuple):
    frequency: float
    amplitude: float
    phase: float

    @property
    def phasor(self):
        return cmath.rect(self.amplitude, math.radians(self.phase))


class Fit(NamedTuple):
    tones: dict
    offset: float | None
    slope: float | None
    square: float | None
    centre: float
    start: float
    stop: float
    residual: float


class Loop(NamedTuple):
    frequency: np.ndarray
    gain: np.ndarray


class Crossover(NamedTuple):
    frequency: float
    pm: float


def fit(time, wave, tones, start, stop, trend=TREND, period=None, name="wave"):
    """Amplitude and phase of every tone in wave over [start, stop], fitted by least squares with the named trend terms.

    Each sample is weighted by its share of the window (trapezoid rule), so the
    short steps that ngspice takes around clock edges carry no extra weight. The
    slope and square terms are in (t - centre), and the phase is that of
    A cos(2 pi f t + phase) in absolute time, so waves fitted over the same
    window have comparable phases. Every step in the window, and the gaps to
    its ends, must be at most 1/20 of the period of the highest tone. The
    residual is the weighted rms of what the fit leaves unexplained.
    """
    time, wave = _samples(time, wave, name)
    pairs = _tones(tones, name)
    terms = [term for term in TREND if term in _trend(trend, name)]
    start = _number(start, "window start", name)
    stop = _number(stop, "window stop", name)
    if not time[0] <= start < stop <= time[-1]:
        raise ToneError(
            f"{name}: window {start:g} to {stop:g} s is empty or lies outside the run ({time[0]:g} to {time[-1]:g} s)"
        )
    span = stop - start
    if period is not None:
        _whole(span, period, name)

    # tone spacing
    ordered = sorted(frequency for _, frequency in pairs)
    if ordered[0] * span < 1:
        raise ToneError(
            f"{name}: the tone at {ordered[0]:g} Hz makes {ordered[0] * span:.3g} cycles in the window, "
            "fewer than one, so it cannot be told from the trend"
        )
    for low, high in zip(ordered, ordered[1:]):
        if (high - low) * span < 1:
            raise ToneError(
                f"{name}: the tones at {low:g} and {high:g} Hz are closer than {1 / span:g} Hz, "
                "the resolution of the window"
            )

    # time steps against the highest tone
    inside = (time >= start) & (time <= stop)
    times = time[inside]
    values = wave[inside]
    edges = np.concatenate(([start], times, [stop]))
    widest = int(np.argmax(np.diff(edges)))
    step = edges[widest + 1] - edges[widest]
    if step * ordered[-1] * POINTS_PER_PERIOD > 1:
        raise ToneError(
            f"{name}: the time step of {step:g} s at {edges[widest]:g} s is longer than "
            f"1/{POINTS_PER_PERIOD} of the period of the tone at {ordered[-1]:g} Hz"
        )

    # trapezoid weights
    weights = np.zeros(len(times))
    weights[1:] += np.diff(times) / 2
    weights[:-1] += np.diff(times) / 2

    # basis
    centre = (start + stop) / 2
    half = span / 2
    basis = [((times - centre) / half) ** POWERS[term] for term in terms]
    for _, frequency in pairs:
        basis += [np.cos(2 * np.pi * frequency * times), np.sin(2 * np.pi * frequency * times)]
    matrix = np.column_stack(basis)

    # weighted solution
    root = np.sqrt(weights)
    weighted = matrix * root[:, None]
    norms = np.linalg.norm(weighted, axis=0)
    singular = np.linalg.svd(weighted / np.where(norms > 0, norms, 1), compute_uv=False)
    if len(times) < len(norms) or not norms.all() or singular[-1] <= 0 or singular[0] / singular[-1] > CONDITION_LIMIT:
        raise ToneError(f"{name}: the basis of the fit from {start:g} to {stop:g} s is singular or ill-conditioned")
    solution = np.linalg.lstsq(weighted / norms, values * root, rcond=None)[0] / norms
    residual = math.sqrt(float(np.sum(weights * (values - matrix @ solution) ** 2) / np.sum(weights)))

    coefficients = iter(solution.tolist())
    found = dict.fromkeys(TREND)
    for term in terms:
        found[term] = next(coefficients) / half ** POWERS[term]
    fitted = {}
    for key, frequency in pairs:
        cosine, sine = next(coefficients), next(coefficients)
        fitted[key] = Tone(frequency, math.hypot(cosine, sine), math.degrees(math.atan2(-sine, cosine)))
    return Fit(fitted, found["offset"], found["slope"], found["square"], centre, start, stop, residual)


def trend_volts(result, start, stop):
    """Largest departure of the fitted slope and square terms from their value at the centre, over [start, stop].

    The departure keeps its sign, and of two equal ones the later is taken. The
    window must lie within that of the fit.
    """
    _fit(result, "trend")
    if result.slope is None and result.square is None:
        raise ToneError("trend: the fit holds neither a slope nor a square term, so it has no trend to judge")
    start = _number(start, "window start", "trend")
    stop = _number(stop, "window stop", "trend")
    if not result.start <= start < stop <= result.stop:
        raise ToneError(
            f"trend: window {start:g} to {stop:g} s is empty or lies outside the fit "
            f"({result.start:g} to {result.stop:g} s)"
        )

    slope = 0.0 if result.slope is None else _number(result.slope, "slope", "trend")
    square = 0.0 if result.square is None else _number(result.square, "square term", "trend")
    centre = _number(result.centre, "centre", "trend")
    offsets = [start - centre, stop - centre]
    if square and offsets[0] < -slope / (2 * square) < offsets[1]:
        offsets.insert(1, -slope / (2 * square))
    largest = 0.0
    for offset in offsets:
        value = slope * offset + square * offset * offset
        if abs(value) >= abs(largest):
            largest = value
    return float(largest)


def check_trend(value, bound, name):
    """value, when its magnitude is at most bound."""
    value = _number(value, "trend", name)
    bound = _number(bound, "trend bound", name)
    if bound < 0:
        raise ToneError(f"{name}: the trend bound must not be negative, got {bound:g} V")
    if abs(value) > bound:
        raise ToneError(f"{name}: the trend over the window is {value:.4g} V, more than the bound of {bound:g} V")
    return value


def rejection_db(vin_fit, vout_fit, tone):
    """20 log10 of the amplitude of tone at the output over that at the input."""
    source, output = _pair(vin_fit, vout_fit, tone, ("input", "output"))
    if not math.isfinite(output.amplitude) or output.amplitude <= 0:
        raise ToneError(f"rejection: the output amplitude of tone {tone!r} is {output.amplitude!r}, not positive")
    return 20 * math.log10(output.amplitude / source.amplitude)


def loop_gain(vx_fit, vy_fit, tones):
    """Loop gain T = -Vy/Vx at each named tone, in order of rising frequency.

    vx is fitted on the sense side of the injection source and vy on its VOUT side.
    """
    _fit(vx_fit, "vx")
    _fit(vy_fit, "vy")
    if (vx_fit.start, vx_fit.stop) != (vy_fit.start, vy_fit.stop):
        raise ToneError("loop gain: vx and vy are fitted over different windows, so their phases are not comparable")
    keys = [] if isinstance(tones, str) or not hasattr(tones, "__iter__") else list(tones)
    if not keys:
        raise ToneError(f"loop gain: tones must be a sequence of names, got {tones!r}")
    points = sorted((x.frequency, -y.phasor / x.phasor) for x, y in (_pair(vx_fit, vy_fit, key) for key in keys))
    bad = [f for f, t in points if not cmath.isfinite(t)]
    if bad:
        raise ToneError(f"loop gain: T is not finite at {bad[0]:g} Hz")
    return Loop(np.array([f for f, _ in points]), np.array([t for _, t in points], dtype=complex))


def phase_margin(frequencies, gains):
    """Smallest phase margin over every crossing of |T| = 1 between adjacent tones, with its frequency.

    Magnitude is interpolated on log frequency and log magnitude, and the
    unwrapped phase linearly on log frequency. The unwrapping takes the shorter
    way between adjacent tones, so the phase of T must move by less than 180
    degrees from one tone to the next. Of equal margins the lower crossover is
    taken.
    """
    frequency, gain = _loop_arrays(frequencies, gains)
    order = np.argsort(frequency)
    frequency = frequency[order]
    gain = gain[order]
    logf = np.log10(frequency)
    level = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    crossings = np.flatnonzero((level[:-1] > 0) != (level[1:] > 0))
    if len(crossings) == 0:
        raise ToneError(f"phase margin: |T| does not cross 1 between {frequency[0]:g} and {frequency[-1]:g} Hz")
    best = None
    for i in crossings:
        fraction = level[i] / (level[i] - level[i + 1])
        margin = 180 + phase[i] + fraction * (phase[i + 1] - phase[i])
        margin = 180 - (180 - margin) % 360
        if best is None or margin < best.pm:
            best = Crossover(float(10 ** (logf[i] + fraction * (logf[i + 1] - logf[i]))), float(margin))
    return best


def clear_of_harmonics(tones, f_cco, distance, count=3):
    """Smallest distance in Hz from any tone to harmonics 1 to count of f_cco, which must be at least distance."""
    pairs = _tones(tones, "harmonics")
    f_cco = _number(f_cco, "CCO frequency", "harmonics")
    distance = _number(distance, "distance", "harmonics")
    if f_cco <= 0 or distance <= 0:
        raise ToneError(f"harmonics: CCO frequency and distance must be positive, got {f_cco:g} and {distance:g} Hz")
    if isinstance(count, bool) or not isinstance(count, Integral) or count < 1:
        raise ToneError(f"harmonics: count must be a whole number of at least 1, got {count!r}")

    gap, frequency, k = min(
        (abs(frequency - k * f_cco), frequency, k) for _, frequency in pairs for k in range(1, count + 1)
    )
    if gap < distance:
        raise ToneError(
            f"harmonics: the tone at {frequency:g} Hz lies {gap:g} Hz from harmonic {k} of the CCO "
            f"({k * f_cco:g} Hz), closer than {distance:g} Hz"
        )
    return gap


def _samples(time, wave, name):
    try:
        time, wave = pump.arrays(time, wave, name)
    except pump.MeasureError as error:
        raise ToneError(f"{name}: {error}") from None
    bad = np.flatnonzero(~np.isfinite(wave))
    if len(bad):
        raise ToneError(f"{name} is {wave[bad[0]]} at {time[bad[0]]:g} s (sample {bad[0]})")
    return time, wave


def _tones(tones, name):
    """(key, frequency) of each tone, keyed by name for a mapping and by frequency for a sequence."""
    if isinstance(tones, dict):
        pairs = list(tones.items())
    elif isinstance(tones, str) or not hasattr(tones, "__iter__"):
        raise ToneError(f"{name}: tones must be a mapping of names to frequencies or a sequence of frequencies")
    else:
        pairs = [(None, frequency) for frequency in tones]
    if not pairs:
        raise ToneError(f"{name}: no tones given")
    checked = []
    for key, frequency in pairs:
        frequency = _number(frequency, f"frequency of tone {key!r}", name)
        if frequency <= 0:
            raise ToneError(f"{name}: the frequency of tone {key!r} must be positive, got {frequency:g} Hz")
        checked.append((frequency if key is None else key, frequency))
    return checked


def _trend(trend, name):
    if isinstance(trend, str) or not hasattr(trend, "__iter__"):
        raise ToneError(f"{name}: trend must be a sequence of terms, got {trend!r}")
    unknown = [term for term in trend if term not in TREND]
    if unknown:
        raise ToneError(f"{name}: unknown trend terms {unknown}, the terms are {', '.join(TREND)}")
    return set(trend)


def _whole(span, period, name):
    period = _number(period, "period", name)
    if period <= 0:
        raise ToneError(f"{name}: period must be positive, got {period:g} s")
    cycles = round(span / period)
    if cycles < 1 or abs(span - cycles * period) > PERIOD_TOLERANCE * span:
        raise ToneError(f"{name}: the window holds {span / period:.7g} periods of {period:g} s, not a whole number")


def _number(number, what, name):
    if isinstance(number, bool) or not isinstance(number, Real) or not math.isfinite(number):
        raise ToneError(f"{name}: {what} must be a finite number, got {number!r}")
    return float(number)


def _fit(result, which):
    if not isinstance(result, Fit):
        raise ToneError(f"{which}: the fit must come from fit(), got {type(result).__name__}")


def _pair(one, other, key, which=("vx", "vy")):
    """The tone key in two fits, which must agree in frequency, with a positive finite amplitude in the first."""
    found = []
    for result, label in zip((one, other), which):
        _fit(result, label)
        if key not in result.tones:
            raise ToneError(f"{label} fit holds no tone {key!r}, only {', '.join(map(repr, result.tones))}")
        found.append(result.tones[key])
    first, second = found
    if not math.isclose(first.frequency, second.frequency, rel_tol=1e-9):
        raise ToneError(
            f"tone {key!r} is at {first.frequency:g} and {second.frequency:g} Hz in the {which[0]} and {which[1]} fits"
        )
    if not math.isfinite(first.amplitude) or first.amplitude <= 0:
        raise ToneError(f"the {which[0]} amplitude of tone {key!r} is {first.amplitude!r}, not positive")
    return first, second


def _loop_arrays(frequencies, gains):
    frequency = np.asarray(frequencies)
    gain = np.asarray(gains)
    if frequency.dtype.kind not in "biuf" or gain.dtype.kind not in "biufc":
        raise ToneError(f"phase margin: frequencies and gains must be numbers (dtypes {frequency.dtype}, {gain.dtype})")
    if frequency.ndim != 1 or frequency.shape != gain.shape:
        raise ToneError(f"phase margin: frequencies and gains differ in shape ({frequency.shape} and {gain.shape})")
    if len(frequency) < 2:
        raise ToneError(f"phase margin: {len(frequency)} tones, too few to find a crossover")
    frequency = frequency.astype(float)
    gain = gain.astype(complex)
    if not np.isfinite(frequency).all() or not np.isfinite(gain).all():
        raise ToneError("phase margin: frequencies and gains must be finite")
    if (frequency <= 0).any() or len(np.unique(frequency)) < len(frequency):
        raise ToneError(f"phase margin: frequencies must be positive and distinct, got {frequency.tolist()}")
    if (gain == 0).any():
        raise ToneError("phase margin: T is 0 at a tone, so its phase is undefined")
    return frequency, gain
