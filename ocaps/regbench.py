import argparse
import math
import os
import re
import sys
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ocaps import runlog
from ocaps.measure import pump, regulator, stress, tone
from ocaps.pumpbench import BenchError, read


class FigureNotSettled(BenchError):
    def __init__(self, message, figure, drift_mv):
        super().__init__(message)
        self.figure = figure
        self.drift_mv = drift_mv


@dataclass(frozen=True)
class Window:
    label: str
    start: float
    stop: float


@dataclass(frozen=True)
class StressRun:
    raw: str
    label: str
    start: float
    stop: float


@dataclass(frozen=True)
class PsrRun:
    raw: str
    figure: str
    tone: float
    start: float
    periods: int


BENCHES = ("dc", "dc_crossing", "start", "stress", "step", "psr_lf", "psr_hf", "loop")

VOUT = "v(vout)"
VCP = "v(xdut.vcp)"
VDDP = "v(xdut.xpump.vddp)"
PHASE = "v(xdut.xpump.xcco.xa)"
NG = "v(xdut.xcore.ng)"
S6 = "v(xdut.xcore.xamp.s6)"
LOAD = "i(vload)"
RG_CURRENT = "i(@r.xdut.xcore.xamp.xrg.rend2[i])"
M7_CURRENT = "i(@m.xdut.xcore.xamp.xm7.msky130_fd_pr__nfet_01v8[id])"
MU_CURRENT = "i(@m.xdut.xcore.xamp.{unit}.msky130_fd_pr__pfet_01v8_lvt[id])"
AMP_CELL = "cpldo_amp"
MU_UNIT = re.compile(r"xmu_\d+")

# steady windows of the dc bench at each load
DC_WINDOWS = {
    "1ma": Window("1 mA", 0.5e-6, 4e-6),
    "10ma": Window("10 mA", 4.6e-6, 8.8e-6),
}
# the same windows after a start and 40 us of settling, for the crossings of the specification's ranges
DC_CROSSING_WINDOWS = {
    "1ma": Window("1 mA", 40.5e-6, 45e-6),
    "10ma": Window("10 mA", 53e-6, 59e-6),
}
LOAD_STEP_MA = 9.0
DC_MIN_CYCLES = 20
VOUT_TOLERANCE_V = 1e-3
VCP_TOLERANCE_V = 10e-3

RAMP_END = 10e-6
FINAL_WINDOW = Window("final", 14e-6, 16e-6)
FINAL_MIN_CYCLES = 10
FINAL_QUARTER = 2
BAND_V = 0.024
VIN_STEADY_V = 0.01

# load levels of the step bench, and its windows about the step start
LOAD_BEFORE_A = 1e-3
LOAD_AFTER_A = 10e-3
STEP_BEFORE = 2e-6
STEP_AFTER = 5e-6
STEP_FINAL = Window("final", 7e-6, 8e-6)
STEP_MIN_CYCLES = 4
# the release back to 1 mA is searched for after the final window
RELEASE_AFTER = 1.5e-6

# supply-rejection benches: the tone on VIN, the start of the fit and its whole periods, and the CCO harmonics
# fitted beside the tone where the window holds many clock periods
PSR_INPUT = "v(vin)"
PSR_RUNS = {
    "psr_lf": PsrRun("psr_lf.raw", "psr_10k_db", 10e3, 2e-6, 1),
    "psr_hf": PsrRun("psr_hf.raw", "psr_1m_db", 1e6, 2e-6, 10),
}
PSR_HARMONICS = {"psr_lf": 0, "psr_hf": 3}
TREND_BOUND = re.compile(r"^\.param\s+trend_bound_uv\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)

# loop bench: both loads' raw files, the fitted window, the least distance of a tone from the CCO's first three
# harmonics, and the injection sources whose tones the deck sets
SENSE = "v(sense)"
LOOP_RAWS = {"1ma": "loop_1ma.raw", "10ma": "loop_10ma.raw"}
LOOP_WINDOW = Window("loop", 1e-6, 7e-6)
LOOP_DISTANCE_HZ = 0.5e6
LOOP_HARMONICS = 3
INJECTION = re.compile(r"^vinj\d+\s+\S+\s+\S+\s+sin\(\s*0\s+\S+\s+(\S+)\s+0\s*\)\s*$", re.MULTILINE | re.IGNORECASE)
SUFFIX = {"meg": 1e6, "k": 1e3, "g": 1e9, "m": 1e-3, "u": 1e-6, "n": 1e-9}

# nodes of the stress deck that must start at rest, within the sources at t = 0
START_NODES = ("vout", "xdut.vcp", "xdut.xcore.ng", "xdut.xpump.vddp")
START_SOURCES = ("vin", "vref")
START_MARGIN_V = 0.1

# steady window of each transient of the stress deck
STRESS_RUNS = {
    "1ma": StressRun("stress_1ma.raw", "1 mA start", 13e-6, 15e-6),
    "10ma": StressRun("stress_10ma.raw", "10 mA start", 13e-6, 15e-6),
}


@contextmanager
def measuring(raw, figure):
    """Name the raw file and figure in a failed measure, and keep the drift of a failed settling test."""
    try:
        yield
    except pump.NotSettled as error:
        raise FigureNotSettled(f"{raw}: {figure}: {error}", figure, 1e3 * error.drift) from None
    except pump.MeasureError as error:
        raise BenchError(f"{raw}: {figure}: {error}") from None


def window_end(raw, time, window):
    """Stop of window, checked against the end of the run."""
    # the last time point can fall short of the stop time by rounding
    if time[-1] < window.stop * (1 - 1e-9):
        raise BenchError(
            f"{raw}: the run ends at {time[-1] * 1e6:.3f} us, "
            f"before the {window.label} window ends at {window.stop * 1e6:.3f} us"
        )
    return min(window.stop, float(time[-1]))


def clock_periods(raw, time, wave, window, stop, min_cycles, figure):
    with measuring(raw, figure):
        level = 0.5 * pump.mean(time, wave(VDDP), window.start, stop, name=VDDP)
        return regulator.window(time, wave(PHASE), level, window.start, stop, min_cycles, PHASE)


def dc_window(raw, time, wave, key, window):
    stop = window_end(raw, time, window)
    periods = clock_periods(raw, time, wave, window, stop, DC_MIN_CYCLES, f"f_cco_{key}_mhz")
    first, last, cycles = periods
    vout, vcp = wave(VOUT), wave(VCP)

    with measuring(raw, f"drift_vout_{key}_mv"):
        drift = regulator.settle(time, vout, periods, VOUT_TOLERANCE_V, VOUT)
    with measuring(raw, f"drift_vcp_{key}_mv"):
        regulator.settle(time, vcp, periods, VCP_TOLERANCE_V, VCP)

    # VIN delivers the load and the quiescent current, and ngspice gives a delivering source a negative current
    quiescent = -wave("i(vin)") - wave("i(vload)")
    with measuring(raw, f"iq_{key}_ua"):
        means = regulator.averages(time, {VOUT: vout, VCP: vcp, "quiescent current": quiescent}, periods)
    with measuring(raw, "ripple_vout_mv"):
        ripple_vout = pump.ripple(time, vout, first, last, name=VOUT)
    with measuring(raw, "ripple_vcp_mv"):
        ripple_vcp = pump.ripple(time, vcp, first, last, name=VCP)

    return {
        "vout": means[VOUT],
        "vcp": means[VCP],
        "iq_ua": 1e6 * means["quiescent current"],
        "f_cco_mhz": cycles / (last - first) / 1e6,
        "ripple_vout_mv": 1e3 * ripple_vout,
        "ripple_vcp_mv": 1e3 * ripple_vcp,
        "drift_vout_mv": 1e3 * drift,
    }


def dc_figures(folder, windows=None):
    raw = Path(folder) / "dc.raw"
    time, wave = read(raw)
    return dc_run_figures(raw, time, wave, windows or DC_WINDOWS)


def dc_run_figures(raw, time, wave, windows):
    light = dc_window(raw, time, wave, "1ma", windows["1ma"])
    heavy = dc_window(raw, time, wave, "10ma", windows["10ma"])

    def largest(figure):
        with measuring(raw, figure):
            return regulator.larger("1 mA", light[figure], "10 mA", heavy[figure], name=figure)

    iq_load, iq = largest("iq_ua")
    out = {
        "vout_1ma": light["vout"],
        "vout_10ma": heavy["vout"],
        "iq_1ma_ua": light["iq_ua"],
        "iq_10ma_ua": heavy["iq_ua"],
        "iq_ua": iq,
        "load_reg_mv_ma": 1e3 * (light["vout"] - heavy["vout"]) / LOAD_STEP_MA,
        "ripple_vcp_mv": largest("ripple_vcp_mv")[1],
        "ripple_vout_mv": largest("ripple_vout_mv")[1],
        "f_cco_1ma_mhz": light["f_cco_mhz"],
        "f_cco_10ma_mhz": heavy["f_cco_mhz"],
        "f_cco_mhz": largest("f_cco_mhz")[1],
        "vcp_1ma_v": light["vcp"],
        "vcp_10ma_v": heavy["vcp"],
        "drift_vout_1ma_mv": light["drift_vout_mv"],
        "drift_vout_10ma_mv": heavy["drift_vout_mv"],
    }
    return out, [f"iq_ua is at {iq_load}"]


def release_figures(raw, time, wave, since, before, after):
    """Overshoot of VOUT about the first fall of the load from 10 mA to 1 mA after since."""
    later = time >= since
    vout = wave(VOUT)
    # the overshoot is the undershoot of the negated VOUT about the release
    with measuring(raw, "overshoot_mv"):
        release = regulator.step_start(time[later], wave(LOAD)[later], LOAD_AFTER_A, LOAD_BEFORE_A, LOAD)
        rise = regulator.undershoot(time, -vout, release, before, after, VOUT)
    out = {"overshoot_mv": 1e3 * rise.depth, "overshoot_at_ns": 1e9 * (rise.time - release)}
    lines = [
        f"the load release starts at {release * 1e6:.4f} us",
        f"overshoot_mv is at {rise.time * 1e6:.4f} us, where v(vout) is {-rise.lowest:.6f} V",
    ]
    return out, lines


def crossing_figures(folder, windows=None, before=None, after=None):
    windows = windows or DC_CROSSING_WINDOWS
    before = STEP_BEFORE if before is None else before
    after = RELEASE_AFTER if after is None else after
    raw = Path(folder) / "dc.raw"
    time, wave = read(raw)
    out, lines = dc_run_figures(raw, time, wave, windows)
    release, located = release_figures(raw, time, wave, windows["10ma"].stop, before, after)
    return {**out, **release}, lines + located


def start_figures(folder, ramp_end=None, final=None, quarter=None):
    ramp_end = RAMP_END if ramp_end is None else ramp_end
    final = final or FINAL_WINDOW
    quarter = quarter or FINAL_QUARTER
    raw = Path(folder) / "start.raw"
    time, wave = read(raw)
    vin, vout = wave("v(vin)"), wave(VOUT)
    stop = window_end(raw, time, final)
    if final.start < ramp_end:
        raise BenchError(
            f"{raw}: vout_final_v: the final window starts at {final.start * 1e6:.3f} us, "
            f"before the ramp ends at {ramp_end * 1e6:.3f} us"
        )

    # startup is counted from ramp_end, so a deck whose ramp runs longer would be judged too early
    after = time >= ramp_end
    swing = float(vin[after].max() - vin[after].min())
    if swing > VIN_STEADY_V:
        raise BenchError(
            f"{raw}: startup_us: v(vin) still moves by {swing * 1e3:.3f} mV after the ramp end at "
            f"{ramp_end * 1e6:.3f} us, more than {VIN_STEADY_V * 1e3:g} mV"
        )

    periods = clock_periods(raw, time, wave, final, stop, FINAL_MIN_CYCLES, "vout_final_v")
    with measuring(raw, "drift_vout_final_mv"):
        regulator.settle(time, vout, periods, VOUT_TOLERANCE_V, VOUT, least=quarter)
    with measuring(raw, "vout_final_v"):
        settled = regulator.averages(time, {VOUT: vout}, periods)[VOUT]
    with measuring(raw, "startup_us"):
        startup = regulator.startup(time, vout, ramp_end, settled, BAND_V, VOUT)
    # the bias and the loop take over only part way up the ramp, so VOUT can overshoot before the ramp ends
    highest = int(vout.argmax())
    peak = {"startup_us": 1e6 * startup, "vout_final_v": settled, "vout_peak_v": float(vout[highest])}
    return peak, [f"vout_peak_v is at {time[highest] * 1e6:.4f} us"]


def at_rest(raw, label, nodes=None, sources=None, margin=None):
    """Fail when a node of nodes starts outside the sources' voltages at t = 0, widened by margin.

    ngspice can converge to an operating point that no source supports,
    and a stress figure taken from it means nothing.
    """
    nodes = START_NODES if nodes is None else nodes
    sources = START_SOURCES if sources is None else sources
    margin = START_MARGIN_V if margin is None else margin
    needed = {node: ("the start check", "node") for node in (*sources, *nodes)}
    try:
        _, values = stress.read_raw(raw, needed)
    except stress.StressError as error:
        raise BenchError(f"max_pair_v of the {label}: {error}") from None
    first = dict(zip(needed, values[1:, 0]))
    low = min(0.0, *(first[source] for source in sources)) - margin
    high = max(0.0, *(first[source] for source in sources)) + margin
    for node in nodes:
        if not low <= first[node] <= high:
            raise BenchError(
                f"{raw}: max_pair_v of the {label}: v({node}) starts at {first[node]:.4g} V, outside "
                f"{low:.4g} to {high:.4g} V that the sources allow at t = 0, so the operating point is not physical"
            )


def stress_figures(folder, netlist=None, runs=None, start_nodes=None):
    runs = runs or STRESS_RUNS
    folder = Path(folder)
    netlist = Path(netlist) if netlist else folder / "run.sp"
    pairs, forward, forward_start = [], [], []
    for run in runs.values():
        try:
            report = stress.scan(folder / run.raw, netlist, window=(run.start, run.stop))
        except stress.StressError as error:
            raise BenchError(f"max_pair_v, max_forward_v and max_forward_start_v of the {run.label}: {error}") from None
        at_rest(folder / run.raw, run.label, start_nodes)
        if report.max_forward is None:
            raise BenchError(f"{netlist}: max_forward_v: no MOSFET in the deck, so no junction to judge")
        pairs.append((report.max_pair, run))
        forward.append((report.max_forward_window, run))
        forward_start.append((report.max_forward, run))

    out, lines = {}, []
    for figure, found in (("max_pair_v", pairs), ("max_forward_v", forward), ("max_forward_start_v", forward_start)):
        peak, run = worst(found)
        out[figure] = peak.volts
        lines.append(f"{figure} is at {stress.describe(peak)} in the {run.label} ({run.raw})")
    return out, lines


def worst(found):
    """The largest peak of (peak, run) pairs and its run, the first on a tie."""
    largest = found[0]
    for peak, run in found[1:]:
        if peak.volts > largest[0].volts:
            largest = (peak, run)
    return largest


def pull_up_units(netlist):
    """Instance names of the units of MU in the amplifier's subcircuit, in lower case and in netlist order."""
    try:
        cells = stress.Netlist(netlist)
    except stress.StressError as error:
        raise BenchError(f"q_ng_pc and mu_peak_ua: {error}") from None
    amplifier = cells.subcircuits.get(AMP_CELL)
    if amplifier is None:
        raise BenchError(f"{netlist}: q_ng_pc and mu_peak_ua: no .subckt {AMP_CELL}")
    units = [name for letter, name, *_ in amplifier.elements if letter == "x" and MU_UNIT.fullmatch(name)]
    if not units:
        raise BenchError(f"{netlist}: q_ng_pc and mu_peak_ua: no unit of MU (XMU_<k>) in .subckt {AMP_CELL}")
    return units


def step_figures(folder, netlist=None, before=None, after=None, final=None, release_after=None):
    before = STEP_BEFORE if before is None else before
    after = STEP_AFTER if after is None else after
    final = final or STEP_FINAL
    release_after = RELEASE_AFTER if release_after is None else release_after
    folder = Path(folder)
    units = pull_up_units(Path(netlist) if netlist else folder / "cells.spice")

    raw = folder / "step.raw"
    time, wave = read(raw)
    vout, vcp, ng = wave(VOUT), wave(VCP), wave(NG)
    with measuring(raw, "undershoot_mv"):
        step = regulator.step_start(time, wave(LOAD), LOAD_BEFORE_A, LOAD_AFTER_A, LOAD)
        dip = regulator.undershoot(time, vout, step, before, after, VOUT)

    noload = folder / "step_noload.raw"
    quiet_time, quiet_wave = read(noload)
    with measuring(noload, "noload_mv"):
        regulator.no_step(quiet_time, quiet_wave(LOAD), LOAD_BEFORE_A, LOAD_AFTER_A, LOAD)
        quiet = regulator.undershoot(quiet_time, quiet_wave(VOUT), step, before, after, VOUT)

    stop = window_end(raw, time, final)
    if final.start <= step:
        raise BenchError(
            f"{raw}: vout_final_v: the final window starts at {final.start * 1e6:.3f} us, "
            f"before the step at {step * 1e6:.3f} us"
        )
    periods = clock_periods(raw, time, wave, final, stop, STEP_MIN_CYCLES, "vout_final_v")
    with measuring(raw, "vout_final_v"):
        settled = regulator.averages(time, {VOUT: vout}, periods)[VOUT]
    # the recovery ends by the final window, ahead of the release
    held = time <= stop
    with measuring(raw, "recovery_us"):
        recovery = regulator.startup(time[held], vout[held], step, settled, BAND_V, VOUT)

    # ngspice gives the BSIM4 drain current whichever terminal acts as the drain, so the sense comes from the nodes
    pull_up = sum(wave(MU_CURRENT.format(unit=unit)) for unit in units) * np.sign(vcp - ng)
    sink = wave(M7_CURRENT) * np.sign(ng - wave(S6))
    into_ng = pull_up + wave(RG_CURRENT) - sink
    # VOUT that never leaves the band recovers at the step, and an empty span holds no charge
    charge = 0.0
    if recovery > 0:
        with measuring(raw, "q_ng_pc"):
            charge = regulator.charge(time, into_ng, step, step + recovery, "current into NG")
    with measuring(raw, "vcp_drop_mv"):
        drop = regulator.undershoot(time, vcp, step, before, after, VCP)
    with measuring(raw, "mu_peak_ua"):
        peak = pump.peak(time, pull_up, step, step + after, name="current of MU into NG")

    release, located = release_figures(raw, time, wave, final.stop, before, release_after)

    out = {
        "undershoot_mv": 1e3 * dip.depth,
        "undershoot_at_ns": 1e9 * (dip.time - step),
        "noload_mv": 1e3 * quiet.depth,
        "vout_final_v": settled,
        "recovery_us": 1e6 * recovery,
        "q_ng_pc": 1e12 * charge,
        "vcp_drop_mv": 1e3 * drop.depth,
        "mu_peak_ua": 1e6 * peak.value,
        **release,
    }
    lines = [
        f"the load step starts at {step * 1e6:.4f} us",
        f"undershoot_mv is at {dip.time * 1e6:.4f} us, where v(vout) is {dip.lowest:.6f} V",
        *located,
    ]
    return out, lines


def netlist_text(netlist):
    try:
        return Path(netlist).read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise BenchError(f"{netlist}: netlist not found") from None


def trend_bound(netlist):
    """The bound on the fitted drift of VOUT that the deck writes as .param trend_bound_uv, in volts."""
    netlist = Path(netlist)
    text = netlist_text(netlist)
    found = TREND_BOUND.findall(text)
    if len(found) != 1:
        raise BenchError(f"{netlist}: trend_uv: {len(found)} lines of .param trend_bound_uv, not one")
    try:
        bound = float(found[0])
    except ValueError:
        raise BenchError(f"{netlist}: trend_uv: the bound {found[0]!r} is not a number") from None
    if not math.isfinite(bound) or bound <= 0:
        raise BenchError(f"{netlist}: trend_uv: the bound {found[0]} is not a positive number")
    return bound * 1e-6


def psr_figures(bench, folder, netlist=None, runs=None, harmonics=None):
    run = (runs or PSR_RUNS)[bench]
    count = (PSR_HARMONICS if harmonics is None else harmonics)[bench]
    folder = Path(folder)
    raw = folder / run.raw
    time, wave = read(raw)
    window = Window("fit", run.start, run.start + run.periods / run.tone)
    stop = window_end(raw, time, window)

    out, lines = {}, []
    tones = {"tone": run.tone}
    if count:
        first, last, cycles = clock_periods(raw, time, wave, window, stop, DC_MIN_CYCLES, "f_cco_mhz")
        clock = cycles / (last - first)
        tones.update({f"harmonic {k}": k * clock for k in range(1, count + 1)})
        out["f_cco_mhz"] = clock / 1e6

    with measuring(raw, run.figure):
        source = tone.fit(time, wave(PSR_INPUT), tones, window.start, stop, period=1 / run.tone, name=PSR_INPUT)
        output = tone.fit(time, wave(VOUT), tones, window.start, stop, period=1 / run.tone, name=VOUT)
        out[run.figure] = tone.rejection_db(source, output, "tone")
    phase = (output.tones["tone"].phase - source.tones["tone"].phase + 180) % 360 - 180
    out[run.figure.removesuffix("_db") + "_deg"] = phase
    out[run.figure.removesuffix("_db") + "_residual_uv"] = 1e6 * output.residual

    if bench == "psr_lf":
        bound = trend_bound(netlist or folder / "run.sp")
        with measuring(raw, "trend_uv"):
            drift = tone.trend_volts(output, window.start, stop)
        out["trend_uv"] = 1e6 * drift
        with measuring(raw, "trend_uv"):
            tone.check_trend(drift, bound, VOUT)
    lines.append(f"{run.figure} is fitted from {window.start * 1e6:g} to {stop * 1e6:g} us")
    return out, lines


def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|k|g|m|u|n)?", text.lower())
    if not match:
        raise BenchError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def injection_tones(netlist):
    """The frequencies of the deck's injection sources, each once."""
    netlist = Path(netlist)
    text = netlist_text(netlist)
    tones = [spice_number(found) for found in INJECTION.findall(text)]
    if len(tones) < 2:
        raise BenchError(f"{netlist}: {len(tones)} injection sources, at least two are needed for a crossover")
    if len(set(tones)) != len(tones):
        raise BenchError(f"{netlist}: two injection sources share a frequency")
    return sorted(tones)


def loop_figures(folder, netlist=None, window=None, distance=None):
    folder = Path(folder)
    window = window or LOOP_WINDOW
    distance = LOOP_DISTANCE_HZ if distance is None else distance
    tones = injection_tones(netlist or folder / "run.sp")
    out, lines = {}, []
    for key, name in LOOP_RAWS.items():
        raw = folder / name
        time, wave = read(raw)
        stop = window_end(raw, time, window)
        first, last, cycles = clock_periods(raw, time, wave, window, stop, DC_MIN_CYCLES, f"f_cco_{key}_mhz")
        clock = cycles / (last - first)
        named = {f"tone {k}": f for k, f in enumerate(tones)}
        with measuring(raw, f"pm_{key}_deg"):
            tone.clear_of_harmonics(named, clock, distance, LOOP_HARMONICS)
            fitted = {**named, **{f"harmonic {k}": k * clock for k in range(1, LOOP_HARMONICS + 1)}}
            sense = tone.fit(time, wave(SENSE), fitted, window.start, stop, name=SENSE)
            output = tone.fit(time, wave(VOUT), fitted, window.start, stop, name=VOUT)
            loop = tone.loop_gain(sense, output, list(named))
            crossover = tone.phase_margin(loop.frequency, loop.gain)
        out[f"pm_{key}_deg"] = crossover.pm
        out[f"ugf_{key}_khz"] = crossover.frequency / 1e3
        out[f"f_cco_{key}_mhz"] = clock / 1e6
        gains = ", ".join(f"{f / 1e6:g} MHz {20 * math.log10(abs(t)):.1f} dB" for f, t in zip(loop.frequency, loop.gain))
        lines.append(f"|T| at {key.replace('ma', ' mA')}: {gains}")
    return out, lines


def figures(bench, folder, netlist=None):
    if bench == "dc":
        return dc_figures(folder)
    if bench == "dc_crossing":
        return crossing_figures(folder)
    if bench == "start":
        return start_figures(folder)
    if bench == "stress":
        return stress_figures(folder, netlist)
    if bench == "step":
        return step_figures(folder, netlist)
    if bench in PSR_RUNS:
        return psr_figures(bench, folder, netlist)
    if bench == "loop":
        return loop_figures(folder, netlist)
    raise BenchError(f"no bench {bench!r}, the benches are {', '.join(BENCHES)}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ocaps.regbench", description="Figures of a regulator bench from its raw files and netlist."
    )
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument(
        "--netlist", type=Path, help="netlist of the run (default FOLDER/run.sp, for step FOLDER/cells.spice)"
    )
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder (--folder or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        runlog.check(folder)
        out, lines = figures(arguments.bench, folder, arguments.netlist)
    except FigureNotSettled as error:
        print(f"{error.figure} = {error.drift_mv:.6g}")
        print(f"error: {error}", file=sys.stderr)
        return 2
    except (BenchError, pump.MeasureError, stress.StressError, runlog.LogError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for key, value in out.items():
        print(f"{key} = {value:.6g}")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
