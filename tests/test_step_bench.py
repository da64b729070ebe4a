import math
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest
from spicelib import RawWrite, Trace

from conftest import CASES, ROOT
from ocaps import regbench, sim
from ocaps.measure import regulator
from ocaps.measure.pump import MeasureError
from ocaps.pumpbench import BenchError
from ocaps.regbench import LOAD, M7_CURRENT, NG, PHASE, RG_CURRENT, S6, VCP, VDDP, VOUT, Window
from test_regbench import check_printed, run_main

NANO = 1e-9
MICRO = 1e-6
SAMPLE = 5 * NANO
FREQUENCY = 7.3e6
EDGE = 10 * NANO
DELAY = 10 * NANO
VDDP_LEVEL = 1.6
VOUT_LEVEL = 1.2
VCP_LEVEL = 2.5
NG_LEVEL = 2.0
S6_LEVEL = 0.5
UNITS = 5
UNIT_CURRENT = 10e-6
RG_LEVEL = 20e-6
M7_LEVEL = 25e-6
INTO_NG = UNITS * UNIT_CURRENT + RG_LEVEL - M7_LEVEL

# the load leaves 1 mA by 1 % of the 9 mA swing 1 ns into its rise of 100 ns
STEP_AT = 1.5 * MICRO
RISE = 100 * NANO
LEAVES = 1 * NANO
STEP = STEP_AT + LEAVES
BEFORE = 1 * MICRO
AFTER = 2 * MICRO
FINAL = Window("final", 4 * MICRO, 5 * MICRO)

# the load falls back to 1 mA after the final window, and VOUT overshoots by RISE_DEPTH 50 ns later
RELEASE_AT = 5.2 * MICRO
FALL = 100 * NANO
RELEASE = RELEASE_AT + LEAVES
RELEASE_AFTER = 1 * MICRO
RISE_DEPTH = 0.03
HIGHEST_AFTER = 50 * NANO
STOP = RELEASE + RELEASE_AFTER + 10 * NANO

# VOUT falls from the step start to its lowest 100 ns later and is back 500 ns after that
DEPTH = 0.05
LOWEST_AFTER = 100 * NANO
BACK_AFTER = 600 * NANO

STEP_FIGURES = [
    "undershoot_mv", "undershoot_at_ns", "noload_mv", "vout_final_v", "recovery_us", "q_ng_pc", "vcp_drop_mv",
    "mu_peak_ua", "overshoot_mv", "overshoot_at_ns",
]
LIMITS = ROOT / "signoff" / "cpldo.limits.toml"
GARBLED = CASES / "regbench" / "garbled_raw.txt"

AMPLIFIER = """* cells of a synthetic step run
.subckt cpldo_amp VIN VCP NG VOUT SENSE VREF VSS
XM7 NG VOUT s6 s6 sky130_fd_pr__nfet_01v8 w=20.0 l=0.5
XMUC gu VOUT su su sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
XMUD gu gu VCP VCP sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.5
{units}
XRG VCP NG VOUT sky130_fd_pr__res_xhigh_po w=0.35 l=2.74
.ends cpldo_amp
{other}"""


# NG is held at 1.7 V through a sense source, so the current that the devices
# deliver into NG is known apart from their reading. For 100 ns each within
# the recovery, VCP falls 0.3 V below NG with the gate of MU lowered, and s6
# rises 0.3 V above NG with the gate of M7 raised, so both channels conduct
# backwards while their junctions stay off.
KIT_CELLS = """* cells of the step run with kit devices
.subckt cpldo_amp VCP NG VOUT
XM7 NG g s6 s6 sky130_fd_pr__nfet_01v8 w=20.0 l=0.5
{units}
XRG VCP NG VOUT sky130_fd_pr__res_xhigh_po w=0.35 l=2.74
Vgu gu 0 pwl(0 1.6 {mu_from} 1.6 {mu_on} 0.8 {mu_off} 0.8 {mu_to} 1.6)
Vg g 0 pwl(0 1.2 {m7_from} 1.2 {m7_on} 3.0 {m7_off} 3.0 {m7_to} 1.2)
Vs6 s6 0 pwl(0 0.5 {m7_from} 0.5 {m7_on} 2.0 {m7_off} 2.0 {m7_to} 0.5)
.ends cpldo_amp
"""
KIT_DECK = """.include cells.spice
.param after=10m depth=0.05
.subckt kit_cco
Vxa xa 0 {clock}
.ends
.subckt kit_pump
Vddp vddp 0 1.6
Xcco kit_cco
.ends
.subckt kit_core vcp vout
Xamp vcp ng vout cpldo_amp
Vsense held ng 0
Vng held 0 1.7
.ends
.subckt kit_dut vout
Vcp vcp 0 pwl(0 2.5 {mu_from} 2.5 {mu_on} 1.4 {mu_off} 1.4 {mu_to} 2.5)
Xcore vcp vout kit_core
Xpump kit_pump
.ends
Xdut vout kit_dut
Vvout vout 0 pwl(0 1.2 {step} 1.2 {lowest} {{1.2-depth}} {back} 1.2)
Vload vout load 0
Iload load 0 pwl(0 1m {step_at} 1m {step_top} {{after}} {release_at} {{after}} {release_bottom} 1m)
.control
save v(vout) v(xdut.vcp) v(xdut.xcore.ng) v(xdut.xcore.xamp.s6) v(xdut.xpump.vddp) v(xdut.xpump.xcco.xa) i(vload)
+ i(v.xdut.xcore.vsense) @r.xdut.xcore.xamp.xrg.rend2[i] @m.xdut.xcore.xamp.xm7.msky130_fd_pr__nfet_01v8[id]
+ {saved}
tran 1n {stop} 0 1n
write step.raw
alterparam after=1m
alterparam depth=0.002
reset
tran 1n 5u 0 1n
write step_noload.raw
.endc
.end
"""


def number(value):
    return f"{value:.12g}"


def mu(unit):
    return regbench.MU_CURRENT.format(unit=f"xmu_{unit}")


STEP_VECTORS = [VOUT, VCP, NG, S6, VDDP, PHASE, LOAD, RG_CURRENT, M7_CURRENT, mu(0), mu(UNITS - 1)]


def dip(step, depth=DEPTH, lowest=LOWEST_AFTER, back=BACK_AFTER, level=VOUT_LEVEL):
    return [(0, level), (step, level), (step + lowest, level - depth), (step + back, level)]


def rise(release=RELEASE, depth=RISE_DEPTH, highest=HIGHEST_AFTER, level=VOUT_LEVEL):
    return [(release, level), (release + highest, level + depth), (release + 5 * highest, level)]


def load_corners(top=10e-3, step_at=STEP_AT, release_at=RELEASE_AT, fall=FALL, start=1e-3):
    """Corners of a load from start that rises to top at step_at and falls back to 1 mA at release_at."""
    return [(0, start), (step_at, start), (step_at + RISE, top), (release_at, top), (release_at + fall, 1e-3)]


def recovery(depth=DEPTH, lowest=LOWEST_AFTER, back=BACK_AFTER, band=regbench.BAND_V):
    """Time from the step start until a dip() enters the band for the last time."""
    return lowest + (back - lowest) * (depth - band) / depth


def grid(stop, corners=(), dense=()):
    """Samples every SAMPLE with every corner and dense point added, near duplicates left out."""
    extra = [moment for moment in (*corners, *dense) if 0 <= moment <= stop]
    time = np.union1d(np.linspace(0, stop, round(stop / SAMPLE) + 1), extra)
    return time[np.concatenate(([True], np.diff(time) > 1e-15))]


def clock(time):
    period = 1 / FREQUENCY
    phase = np.mod(time - DELAY, period)
    return VDDP_LEVEL * np.interp(phase, [0, EDGE, period / 2, period / 2 + EDGE, period], [0, 1, 1, 0, 0])


def clock_edge(index):
    return DELAY + EDGE / 2 + index / FREQUENCY


def write_raw(path, time, traces):
    raw = RawWrite(plot_name="Transient Analysis", numtype="double")
    raw.add_trace(Trace("time", time, whattype="time", numerical_type="double"))
    for name, values in traces.items():
        kind = "current" if name.startswith("i(") else "voltage"
        raw.add_trace(Trace(name, np.asarray(values, dtype=float), whattype=kind, numerical_type="double"))
    raw.save(str(path))


def sampled(points, stop, dense=()):
    """Every waveform of points (name to (time, value) corners) on one grid, flat past its last corner."""
    time = grid(stop, [moment for corners in points.values() for moment, _ in corners], dense)
    return time, {name: np.interp(time, *zip(*corners)) for name, corners in points.items()}


def cells(folder, units=range(UNITS), other="", name="cells.spice"):
    lines = "\n".join(f"XMU_{unit} NG gu VCP VCP sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.5" for unit in units)
    path = folder / name
    path.write_text(AMPLIFIER.format(units=lines, other=other))
    return path


def step_run(
    folder,
    step_at=STEP_AT,
    stop=STOP,
    vout=None,
    vcp=None,
    s6=None,
    load=None,
    currents=None,
    dense=(),
    leave=(),
    noload_vout=None,
    noload_load=None,
    noload_stop=None,
    noload_leave=(),
    release_at=RELEASE_AT,
    fall=FALL,
):
    """step.raw, step_noload.raw and cells.spice of a run whose load rises at step_at.

    VOUT dips by DEPTH after the step and rises by RISE_DEPTH after the
    release, every other waveform is flat unless given as corners, and
    currents maps a vector to the corners of its current.
    """
    step = step_at + LEAVES
    points = {
        VOUT: vout or dip(step) + rise(release_at + LEAVES),
        VCP: vcp or [(0, VCP_LEVEL)],
        NG: [(0, NG_LEVEL)],
        S6: s6 or [(0, S6_LEVEL)],
        VDDP: [(0, VDDP_LEVEL)],
        LOAD: load or load_corners(step_at=step_at, release_at=release_at, fall=fall),
        RG_CURRENT: [(0, RG_LEVEL)],
        M7_CURRENT: [(0, M7_LEVEL)],
        **{mu(unit): [(0, UNIT_CURRENT)] for unit in range(UNITS)},
        **(currents or {}),
    }
    time, traces = sampled(points, stop, dense)
    traces[PHASE] = clock(time)
    kept = {name: wave for name, wave in traces.items() if name not in leave}
    write_raw(folder / "step.raw", time, kept)
    (folder / "run.log").write_text("* synthetic run\n")

    # a dip of 2 mV without the step stands for the ripple of VOUT
    quiet = {VOUT: noload_vout or dip(step, depth=0.002), LOAD: noload_load or [(0, 1e-3)]}
    time, traces = sampled(quiet, noload_stop or stop)
    kept = {name: wave for name, wave in traces.items() if name not in noload_leave}
    write_raw(folder / "step_noload.raw", time, kept)

    cells(folder)
    return folder


def figures(folder, **arguments):
    windows = {"before": BEFORE, "after": AFTER, "final": FINAL, "release_after": RELEASE_AFTER}
    return regbench.step_figures(folder, **{**windows, **arguments})


@pytest.fixture
def windows(monkeypatch):
    """The windows of these runs for the command line."""
    monkeypatch.setattr(regbench, "STEP_BEFORE", BEFORE)
    monkeypatch.setattr(regbench, "STEP_AFTER", AFTER)
    monkeypatch.setattr(regbench, "STEP_FINAL", FINAL)
    monkeypatch.setattr(regbench, "RELEASE_AFTER", RELEASE_AFTER)


def undershoot_limit():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row for row in rows if row["name"] == "undershoot")["max"]


# figures against hand values


def test_step_figures_against_hand_values(tmp_path):
    out, lines = figures(step_run(tmp_path))

    assert list(out) == STEP_FIGURES
    assert out["undershoot_mv"] == pytest.approx(50.0, abs=1e-6)
    assert out["undershoot_at_ns"] == pytest.approx(100.0, rel=1e-9)
    assert out["noload_mv"] == pytest.approx(2.0, abs=1e-6)
    assert out["vout_final_v"] == pytest.approx(VOUT_LEVEL, abs=1e-12)
    assert out["recovery_us"] == pytest.approx(0.36, rel=1e-9)
    assert out["q_ng_pc"] == pytest.approx(1e12 * INTO_NG * 0.36 * MICRO, rel=1e-9)
    assert out["vcp_drop_mv"] == pytest.approx(0.0, abs=1e-9)
    assert out["mu_peak_ua"] == pytest.approx(50.0, rel=1e-12)
    assert out["overshoot_mv"] == pytest.approx(30.0, abs=1e-6)
    assert out["overshoot_at_ns"] == pytest.approx(50.0, rel=1e-9)
    assert lines == [
        "the load step starts at 1.5010 us",
        "undershoot_mv is at 1.6010 us, where v(vout) is 1.150000 V",
        "the load release starts at 5.2010 us",
        "overshoot_mv is at 5.2510 us, where v(vout) is 1.230000 V",
    ]


@pytest.mark.parametrize("depth", [0.0801, 0.0799])
def test_undershoot_against_the_limit(tmp_path, depth):
    limit = undershoot_limit()
    out, _ = figures(step_run(tmp_path, vout=dip(STEP, depth)))

    assert abs(out["undershoot_mv"] - 1e3 * depth) < 1e-3
    if depth > 0.08:
        assert out["undershoot_mv"] > limit
    else:
        assert out["undershoot_mv"] < limit


@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03)])
def test_undershoot_takes_the_deeper_of_two_dips(tmp_path, first, second):
    vout = [(0, VOUT_LEVEL), (STEP, VOUT_LEVEL), (STEP + 100 * NANO, VOUT_LEVEL - first)]
    vout += [(STEP + 300 * NANO, VOUT_LEVEL), (STEP + 500 * NANO, VOUT_LEVEL - second), (STEP + 900 * NANO, VOUT_LEVEL)]
    out, lines = figures(step_run(tmp_path, vout=vout))

    deeper = 100 if first > second else 500
    assert out["undershoot_mv"] == pytest.approx(50.0, abs=1e-6)
    assert out["undershoot_at_ns"] == pytest.approx(deeper, rel=1e-9)
    assert lines[1] == f"undershoot_mv is at {(STEP + deeper * NANO) / MICRO:.4f} us, where v(vout) is 1.150000 V"


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_vcp_drop_takes_the_deeper_of_two_dips(tmp_path, first, second):
    vcp = [(0, VCP_LEVEL), (STEP, VCP_LEVEL), (STEP + 200 * NANO, VCP_LEVEL - first), (STEP + 400 * NANO, VCP_LEVEL)]
    vcp += [(STEP + 1 * MICRO, VCP_LEVEL - second), (STEP + 1.2 * MICRO, VCP_LEVEL)]
    out, _ = figures(step_run(tmp_path, vcp=vcp))

    assert out["vcp_drop_mv"] == pytest.approx(200.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(30e-6, 45e-6), (45e-6, 30e-6)])
def test_mu_peak_takes_the_higher_of_two_peaks(tmp_path, first, second):
    unit = [(0, UNIT_CURRENT), (STEP, UNIT_CURRENT), (STEP + 200 * NANO, UNIT_CURRENT + first)]
    unit += [(STEP + 400 * NANO, UNIT_CURRENT), (STEP + 1 * MICRO, UNIT_CURRENT + second)]
    unit += [(STEP + 1.2 * MICRO, UNIT_CURRENT)]
    out, _ = figures(step_run(tmp_path, currents={mu(2): unit}))

    assert out["mu_peak_ua"] == pytest.approx(95.0, rel=1e-9)


# A level of 1.21 V sampled every nanosecond for the first 0.2 us of the
# 1 us mean, then 1.2 V sampled every 5 ns, so the plain mean of the samples
# lies near 1.206 V and the mean over time near 1.202 V.
def test_mean_before_the_step_is_weighted_by_time(tmp_path):
    start, fall = STEP - BEFORE, STEP - 0.8 * MICRO
    vout = [(0, 1.21), (fall, 1.21), (fall + 1 * NANO, VOUT_LEVEL)] + dip(STEP)[1:]
    step_run(tmp_path, vout=vout, dense=np.arange(start, fall, 1 * NANO))
    time, wave = regbench.read(tmp_path / "step.raw")
    inside = (time >= start) & (time <= STEP)
    level = (0.2 * MICRO * 1.21 + 1 * NANO * 1.205 + (0.8 * MICRO - 1 * NANO) * VOUT_LEVEL) / BEFORE
    assert abs(wave(VOUT)[inside].mean() - level) > 3e-3

    out, _ = figures(tmp_path)

    assert out["undershoot_mv"] == pytest.approx(1e3 * (level - (VOUT_LEVEL - DEPTH)), abs=1e-6)


# the release


@pytest.mark.parametrize("first, second", [(0.02, 0.04), (0.04, 0.02)])
def test_overshoot_takes_the_higher_of_two_peaks(tmp_path, first, second):
    vout = dip(STEP) + [(RELEASE, VOUT_LEVEL), (RELEASE + 100 * NANO, VOUT_LEVEL + first)]
    vout += [(RELEASE + 300 * NANO, VOUT_LEVEL), (RELEASE + 500 * NANO, VOUT_LEVEL + second)]
    vout += [(RELEASE + 700 * NANO, VOUT_LEVEL)]
    out, lines = figures(step_run(tmp_path, vout=vout))

    higher = 100 if first > second else 500
    assert out["overshoot_mv"] == pytest.approx(40.0, abs=1e-6)
    assert out["overshoot_at_ns"] == pytest.approx(higher, rel=1e-9)
    assert lines[3] == f"overshoot_mv is at {(RELEASE + higher * NANO) / MICRO:.4f} us, where v(vout) is 1.240000 V"


# a dip after the release is no overshoot, while a swapped sense would read it as 20 mV
def test_dip_after_the_release_is_no_overshoot(tmp_path):
    vout = dip(STEP) + [(RELEASE, VOUT_LEVEL), (RELEASE + 100 * NANO, VOUT_LEVEL - 0.02), (RELEASE + 300 * NANO, VOUT_LEVEL)]
    out, _ = figures(step_run(tmp_path, vout=vout))

    assert out["overshoot_mv"] == pytest.approx(0.0, abs=1e-9)
    assert out["undershoot_mv"] == pytest.approx(50.0, abs=1e-6)


def test_no_release_found(tmp_path):
    step_run(tmp_path, load=[(0, 1e-3), (STEP_AT, 1e-3), (STEP_AT + RISE, 10e-3)])

    message = r"step\.raw: overshoot_mv: i\(vload\): no step found, the load comes no closer to its level after"
    with pytest.raises(BenchError, match=message):
        figures(tmp_path)


# The release falls inside the final window, so none is left after it.
def test_release_before_the_final_window_ends(tmp_path):
    step_run(tmp_path, release_at=FINAL.stop - 500 * NANO)

    with pytest.raises(BenchError, match=r"step\.raw: overshoot_mv: i\(vload\): no step found, the load starts at"):
        figures(tmp_path)


# The run ends 10 ns before or after the window after the release.
@pytest.mark.parametrize("offset", [-10 * NANO, 10 * NANO])
def test_run_ending_in_the_window_after_the_release(tmp_path, offset):
    step_run(tmp_path, stop=RELEASE + RELEASE_AFTER + offset)

    if offset > 0:
        assert figures(tmp_path)[0]["overshoot_mv"] == pytest.approx(30.0, abs=1e-6)
    else:
        message = r"step\.raw: overshoot_mv: v\(vout\): window 5\.201e-06 to 6\.201e-06 s lies outside the run"
        with pytest.raises(BenchError, match=message):
            figures(tmp_path)


# recovery and the charge into NG


# VOUT is back at 1.2 V 600 ns after the step, then rings up by the peak at 800 ns and is back at 1 us
@pytest.mark.parametrize("peak, entry", [(0.0239, 0.36), (0.0241, 0.8 + 0.2 * 0.1 / 24.1)])
def test_recovery_band(tmp_path, peak, entry):
    vout = dip(STEP) + [(STEP + 800 * NANO, VOUT_LEVEL + peak), (STEP + 1 * MICRO, VOUT_LEVEL)]
    out, _ = figures(step_run(tmp_path, vout=vout))

    assert out["recovery_us"] == pytest.approx(entry, rel=1e-9)
    assert out["q_ng_pc"] == pytest.approx(1e12 * INTO_NG * entry * MICRO, rel=1e-9)


@pytest.mark.parametrize("depth", [0.05, 0.08])
def test_charge_of_constant_currents_is_exact(tmp_path, depth):
    out, _ = figures(step_run(tmp_path, vout=dip(STEP, depth)))

    # 5 units of 10 uA and 20 uA through RG flow into NG, 25 uA through M7 out of it
    assert out["recovery_us"] == pytest.approx(recovery(depth) / MICRO, rel=1e-9)
    assert out["q_ng_pc"] == pytest.approx(45e-6 * recovery(depth) * 1e12, rel=1e-9)


def test_no_charge_when_vout_stays_in_the_band(tmp_path):
    out, _ = figures(step_run(tmp_path, vout=dip(STEP, 0.02)))

    assert out["recovery_us"] == 0.0
    assert out["q_ng_pc"] == 0.0
    assert out["undershoot_mv"] == pytest.approx(20.0, abs=1e-6)


# For 100 ns within the recovery, VCP falls 0.5 V below NG (the current of MU
# then flows out of NG) or s6 rises 1.5 V above it (M7 then feeds NG). Each
# crossing lies midway between two samples, so the trapezoids are exact.
@pytest.mark.parametrize("device", ["mu", "m7"])
def test_reversed_current_is_counted_with_its_sign(tmp_path, device):
    reversal = STEP + 101.5 * NANO
    span = 100 * NANO
    low, high = (VCP_LEVEL, 1.5) if device == "mu" else (S6_LEVEL, 3.5)
    corners = [(0, low), (reversal - 0.5 * NANO, low), (reversal + 0.5 * NANO, high)]
    corners += [(reversal + span - 0.5 * NANO, high), (reversal + span + 0.5 * NANO, low)]
    run = step_run(tmp_path, vcp=corners) if device == "mu" else step_run(tmp_path, s6=corners)
    out, _ = figures(run)

    held = recovery()
    if device == "mu":
        charge = INTO_NG * held - 2 * UNITS * UNIT_CURRENT * span
        assert out["vcp_drop_mv"] == pytest.approx(1000.0, abs=1e-6)
    else:
        charge = INTO_NG * held + 2 * M7_LEVEL * span
    assert out["q_ng_pc"] == pytest.approx(1e12 * charge, rel=1e-9)
    assert out["mu_peak_ua"] == pytest.approx(50.0, rel=1e-12)


# the step


@pytest.mark.parametrize(
    "load",
    [
        pytest.param([(0, 1e-3)], id="flat"),
        pytest.param(load_corners(top=5.5e-3), id="half_way"),
        pytest.param(load_corners(top=9.909e-3), id="short_of_the_band"),
    ],
)
def test_no_step_found(tmp_path, load):
    step_run(tmp_path, load=load)

    message = r"step\.raw: undershoot_mv: i\(vload\): no step found, the load comes no closer to its level after"
    with pytest.raises(BenchError, match=message):
        figures(tmp_path)


def test_step_just_inside_the_band_of_the_level_after(tmp_path):
    step_run(tmp_path, load=load_corners(top=9.911e-3))

    assert figures(tmp_path)[0]["undershoot_mv"] == pytest.approx(50.0, abs=1e-3)


@pytest.mark.parametrize("first, passed", [(1.089e-3, True), (1.091e-3, False), (0.909e-3, False)])
def test_load_starting_away_from_the_level_before(tmp_path, first, passed):
    step_run(tmp_path, load=load_corners(start=first))

    if passed:
        assert figures(tmp_path)[0]["undershoot_mv"] == pytest.approx(50.0, abs=0.1)
    else:
        message = r"step\.raw: undershoot_mv: i\(vload\): no step found, the load starts at 0\.00\d+ at 0 s"
        with pytest.raises(BenchError, match=message):
            figures(tmp_path)


@pytest.mark.parametrize(
    "level, passed",
    [(10e-3, False), (1.089e-3, True), (1.091e-3, False), (0.911e-3, True), (0.909e-3, False)],
)
def test_noload_run_holding_a_step(tmp_path, level, passed):
    step_run(tmp_path, noload_load=[(0, 1e-3), (STEP_AT, 1e-3), (STEP_AT + RISE, level)])

    if passed:
        assert figures(tmp_path)[0]["noload_mv"] == pytest.approx(2.0, abs=1e-6)
    else:
        with pytest.raises(BenchError, match=r"step_noload\.raw: noload_mv: i\(vload\) holds a step, the load is"):
            figures(tmp_path)


# windows


# The step starts 10 ns before or after the mean window of 1 us fits.
@pytest.mark.parametrize("offset", [-10 * NANO, 10 * NANO])
def test_step_early_for_the_mean_before_it(tmp_path, offset):
    step_at = BEFORE - LEAVES + offset
    step_run(tmp_path, step_at=step_at, vout=dip(step_at + LEAVES))

    if offset > 0:
        assert figures(tmp_path)[0]["undershoot_mv"] == pytest.approx(50.0, abs=1e-6)
    else:
        message = r"step\.raw: undershoot_mv: v\(vout\): window -1e-08 to 9\.9e-07 s lies outside the run"
        with pytest.raises(BenchError, match=message):
            figures(tmp_path)


# The run ends 10 ns before or after the window of 2 us after the step.
@pytest.mark.parametrize("offset", [-10 * NANO, 10 * NANO])
def test_run_ending_in_the_window_after_the_step(tmp_path, offset):
    final = Window("final", 2.4 * MICRO, 3.4 * MICRO)
    step_run(tmp_path, stop=STEP + AFTER + offset, release_at=3.42 * MICRO, fall=50 * NANO)

    if offset > 0:
        out = figures(tmp_path, final=final, release_after=30 * NANO)[0]
        assert out["undershoot_mv"] == pytest.approx(50.0, abs=1e-6)
    else:
        message = r"step\.raw: undershoot_mv: v\(vout\): window 1\.501e-06 to 3\.501e-06 s lies outside the run"
        with pytest.raises(BenchError, match=message):
            figures(tmp_path, final=final)


def test_noload_run_ending_in_the_window_after_the_step(tmp_path):
    step_run(tmp_path, noload_stop=STEP + AFTER - 10 * NANO)

    message = r"step_noload\.raw: noload_mv: v\(vout\): window 1\.501e-06 to 3\.501e-06 s lies outside the run"
    with pytest.raises(BenchError, match=message):
        figures(tmp_path)


def test_run_ending_before_the_final_window(tmp_path):
    step_run(tmp_path, stop=FINAL.stop - 10 * NANO)

    message = r"step\.raw: the run ends at 4\.990 us, before the final window ends at 5\.000 us"
    with pytest.raises(BenchError, match=message):
        figures(tmp_path)


def test_final_window_before_the_step(tmp_path):
    step_run(tmp_path)

    message = r"step\.raw: vout_final_v: the final window starts at 1\.400 us, before the step at 1\.501 us"
    with pytest.raises(BenchError, match=message):
        figures(tmp_path, final=Window("final", 1.4 * MICRO, 2.4 * MICRO))


# The final window from 4 us ends 20 ns after the fourth or the third whole period.
@pytest.mark.parametrize("cycles", [4, 3])
def test_final_window_min_periods(tmp_path, cycles):
    step_run(tmp_path)
    first = math.ceil((FINAL.start - clock_edge(0)) * FREQUENCY)
    final = Window("final", FINAL.start, clock_edge(first + cycles) + 20 * NANO)

    if cycles >= regbench.STEP_MIN_CYCLES:
        assert figures(tmp_path, final=final)[0]["vout_final_v"] == pytest.approx(VOUT_LEVEL, abs=1e-12)
    else:
        message = r"step\.raw: vout_final_v: .* has 3 whole periods .* fewer than the 4 required"
        with pytest.raises(BenchError, match=message):
            figures(tmp_path, final=final)


# missing and garbled input


@pytest.mark.parametrize("vector", STEP_VECTORS)
def test_missing_vector(tmp_path, vector):
    step_run(tmp_path, leave=(vector,))

    with pytest.raises(BenchError, match=rf"step\.raw: no vector {re.escape(vector)}$"):
        figures(tmp_path)


@pytest.mark.parametrize("vector", [VOUT, LOAD])
def test_noload_missing_vector(tmp_path, vector):
    step_run(tmp_path, noload_leave=(vector,))

    with pytest.raises(BenchError, match=rf"step_noload\.raw: no vector {re.escape(vector)}$"):
        figures(tmp_path)


@pytest.mark.parametrize("raw", ["step.raw", "step_noload.raw"])
def test_garbled_raw(tmp_path, capsys, windows, raw):
    step_run(tmp_path)
    # kept as .txt because the repository ignores *.raw
    shutil.copy(GARBLED, tmp_path / raw)
    status, out, err = run_main(capsys, "step", "--folder", tmp_path)

    assert status == 2
    assert re.search(rf"{re.escape(raw)}: (cannot be read|not a readable ngspice raw file)", err)
    assert out == ""


@pytest.mark.parametrize("raw", ["step.raw", "step_noload.raw"])
def test_missing_raw(tmp_path, capsys, windows, raw):
    step_run(tmp_path)
    (tmp_path / raw).unlink()
    status, out, err = run_main(capsys, "step", "--folder", tmp_path)

    assert status == 2
    assert re.search(rf"{re.escape(raw)}: raw file not found", err)
    assert out == ""


# units of MU


def test_netlist_without_mu_units(tmp_path):
    step_run(tmp_path)
    cells(tmp_path, units=())

    message = r"cells\.spice: q_ng_pc and mu_peak_ua: no unit of MU \(XMU_<k>\) in \.subckt cpldo_amp"
    with pytest.raises(BenchError, match=message):
        figures(tmp_path)


def test_netlist_without_the_amplifier(tmp_path):
    step_run(tmp_path)
    path = cells(tmp_path)
    path.write_text(path.read_text().replace("cpldo_amp", "cpldo_other"))

    with pytest.raises(BenchError, match=r"cells\.spice: q_ng_pc and mu_peak_ua: no \.subckt cpldo_amp"):
        figures(tmp_path)


def test_missing_netlist(tmp_path):
    step_run(tmp_path)
    (tmp_path / "cells.spice").unlink()

    with pytest.raises(BenchError, match=r"cells\.spice: netlist not found"):
        figures(tmp_path)


def test_save_list_short_of_the_netlist(tmp_path):
    step_run(tmp_path)
    cells(tmp_path, units=range(UNITS + 1))

    with pytest.raises(BenchError, match=rf"step\.raw: no vector {re.escape(mu(UNITS))}$"):
        figures(tmp_path)


# XMUC, XMUD and a unit in another subcircuit are no units of MU, and a
# netlist given on the command line sets the count.
def test_mu_units_come_from_the_amplifier_only(tmp_path, capsys, windows):
    step_run(tmp_path)
    spare = "XMU_7 NG NG VCP VCP sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.5"
    other = f".subckt cpldo_spare VCP NG\n{spare}\n.ends cpldo_spare\n"
    cells(tmp_path, other=other)
    netlist = cells(tmp_path, units=range(3), name="three.spice")

    assert figures(tmp_path)[0]["mu_peak_ua"] == pytest.approx(50.0, rel=1e-12)
    assert figures(tmp_path, netlist=netlist)[0]["mu_peak_ua"] == pytest.approx(30.0, rel=1e-12)
    status, out, err = run_main(capsys, "step", "--folder", tmp_path, "--netlist", netlist)
    assert status == 0, err
    assert "mu_peak_ua = 30\n" in out


# the command line as signoff runs it


def test_cli_prints_what_signoff_reads(tmp_path):
    step_at = 2.5 * MICRO
    release_at = regbench.STEP_FINAL.stop
    stop = release_at + LEAVES + regbench.RELEASE_AFTER + 10 * NANO
    vout = dip(step_at + LEAVES) + rise(release_at + LEAVES)
    folder = step_run(tmp_path, step_at=step_at, stop=stop, vout=vout, release_at=release_at)
    command = [sys.executable, "-m", "ocaps.regbench", "step", "--folder", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    printed, located = check_printed(result.stdout, STEP_FIGURES)
    assert located == [
        "the load step starts at 2.5010 us",
        "undershoot_mv is at 2.6010 us, where v(vout) is 1.150000 V",
        "the load release starts at 8.0010 us",
        "overshoot_mv is at 8.0510 us, where v(vout) is 1.230000 V",
    ]
    assert printed["undershoot_mv"] == pytest.approx(50.0, abs=1e-4)
    assert printed["recovery_us"] == pytest.approx(0.36, rel=1e-5)
    assert printed["q_ng_pc"] == pytest.approx(16.2, rel=1e-5)

    (folder / "step.raw").unlink()
    failed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert failed.returncode == 2
    assert failed.stdout == ""
    assert re.fullmatch(r"error: .*step\.raw: raw file not found\n", failed.stderr)


# kit devices


def reversal(start):
    """Corners of a change that ramps in over 20 ns about start and out over 20 ns about start + 100 ns."""
    moments = (start - 10 * NANO, start + 10 * NANO, start + 90 * NANO, start + 110 * NANO)
    return {key: number(moment) for key, moment in zip(("from", "on", "off", "to"), moments)}


def test_charge_into_ng_against_a_sense_source(tmp_path):
    pull_up, sink = reversal(STEP + 50 * NANO), reversal(STEP + 200 * NANO)
    units = "\n".join(f"XMU_{unit} NG gu VCP VCP sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.5" for unit in range(UNITS))
    corners = {f"mu_{key}": value for key, value in pull_up.items()}
    (tmp_path / "cells.spice").write_text(
        KIT_CELLS.format(units=units, **corners, **{f"m7_{key}": value for key, value in sink.items()})
    )
    period = 1 / FREQUENCY
    clock_fields = (0, VDDP_LEVEL, DELAY, EDGE, EDGE, period / 2 - EDGE, period)
    deck = KIT_DECK.format(
        clock="pulse(" + " ".join(number(field) for field in clock_fields) + ")",
        step=number(STEP),
        lowest=number(STEP + LOWEST_AFTER),
        back=number(STEP + BACK_AFTER),
        step_at=number(STEP_AT),
        step_top=number(STEP_AT + RISE),
        release_at=number(RELEASE_AT),
        release_bottom=number(RELEASE_AT + FALL),
        stop=number(STOP),
        saved=" ".join(f"@m.xdut.xcore.xamp.xmu_{unit}.msky130_fd_pr__pfet_01v8_lvt[id]" for unit in range(UNITS)),
        **corners,
    )
    sim.run(tmp_path, "* step bench with kit devices\n" + sim.header("tt", 27) + deck)
    time, wave = regbench.read(tmp_path / "step.raw")
    # the sense source carries what the devices draw from the held node, so its negative flows into NG
    into_ng = -wave("i(v.xdut.xcore.vsense)")

    # both channels conduct backwards in the middle of their reversals
    backwards = np.searchsorted(time, [STEP + 100 * NANO, STEP + 250 * NANO])
    assert into_ng[backwards[0]] < -100e-6 and wave(mu(0))[backwards[0]] > 10e-6
    assert wave(M7_CURRENT)[backwards[1]] > 1e-3

    out, _ = figures(tmp_path)

    sensed = regulator.charge(time, into_ng, STEP, STEP + out["recovery_us"] * MICRO, "sensed current")
    assert out["recovery_us"] == pytest.approx(0.36, rel=1e-3)
    assert out["undershoot_mv"] == pytest.approx(50.0, abs=1e-3)
    assert out["noload_mv"] == pytest.approx(2.0, abs=1e-3)
    assert out["q_ng_pc"] == pytest.approx(1e12 * sensed, rel=1e-3)


# measures


def test_step_start_interpolates_between_samples():
    time = np.array([0, 1, 2, 3, 4]) * MICRO
    load = np.array([1, 1, 5.5, 10, 10]) * 1e-3

    # 1.09 mA lies a fiftieth of the way from the sample at 1 us to that at 2 us
    assert regulator.step_start(time, load, 1e-3, 10e-3, "i(vload)") == pytest.approx(1.02 * MICRO, rel=1e-12)


def test_step_start_of_a_falling_load():
    time = np.array([0, 1, 2, 3, 4]) * MICRO
    load = np.array([10, 10, 5.5, 1, 1]) * 1e-3

    assert regulator.step_start(time, load, 10e-3, 1e-3, "i(vload)") == pytest.approx(1.02 * MICRO, rel=1e-12)


def test_no_step_returns_the_largest_departure():
    time = np.array([0, 1, 2, 3]) * MICRO
    load = np.array([1, 1.05, 0.93, 1]) * 1e-3

    assert regulator.no_step(time, load, 1e-3, 10e-3, "i(vload)") == pytest.approx(70e-6, rel=1e-9)


@pytest.mark.parametrize("function", [regulator.step_start, regulator.no_step])
def test_step_levels_must_differ(function):
    time = np.array([0, 1]) * MICRO

    with pytest.raises(MeasureError, match=r"i\(vload\): the levels before and after the step are both 0\.001"):
        function(time, np.full(2, 1e-3), 1e-3, 1e-3, "i(vload)")


# A linear current is integrated exactly by trapezoids, so the ends between samples must be interpolated.
def test_charge_of_a_ramp_between_samples():
    time = np.linspace(0, 4 * MICRO, 5)
    current = 1e-6 + 2.0 * time

    charge = regulator.charge(time, current, 0.5 * MICRO, 2.5 * MICRO, "current into NG")

    assert charge == pytest.approx(1e-6 * 2 * MICRO + (2.5**2 - 0.5**2) * MICRO**2, rel=1e-12)


def test_charge_outside_the_run():
    time = np.linspace(0, 4 * MICRO, 5)

    with pytest.raises(MeasureError, match=r"current into NG: window 1e-06 to 5e-06 s lies outside the run"):
        regulator.charge(time, np.ones(5), 1 * MICRO, 5 * MICRO, "current into NG")


@pytest.mark.parametrize("before, after", [(0.0, 1e-6), (1e-6, -1e-6)])
def test_undershoot_spans_must_be_positive(before, after):
    time = np.linspace(0, 4 * MICRO, 5)

    with pytest.raises(MeasureError, match=r"v\(vout\): the spans before and after the step must be positive"):
        regulator.undershoot(time, np.ones(5), 2 * MICRO, before, after, "v(vout)")


CALLS = {
    "step_start": lambda time, value: regulator.step_start(time, value, 0.0, 1.0, "v(vout)"),
    "no_step": lambda time, value: regulator.no_step(time, value, 0.0, 100.0, "v(vout)"),
    "undershoot": lambda time, value: regulator.undershoot(time, value, 2 * MICRO, 1 * MICRO, 1 * MICRO, "v(vout)"),
    "charge": lambda time, value: regulator.charge(time, value, 1 * MICRO, 3 * MICRO, "v(vout)"),
}


@pytest.mark.parametrize("name", CALLS)
@pytest.mark.parametrize(
    "case, message",
    [
        ("short", r"v\(vout\): time and v\(vout\) differ in length"),
        ("nan", r"v\(vout\) is nan at 2e-06 s"),
        ("text", r"v\(vout\): v\(vout\) is not an array of real numbers"),
        ("repeated", r"v\(vout\): time is not strictly increasing at sample"),
    ],
)
def test_bad_waveform(name, case, message):
    time = np.linspace(0, 4 * MICRO, 41)
    value = np.where(time < 1.5 * MICRO, 0.0, 1.0)
    if case == "short":
        value = value[:-1]
    elif case == "nan":
        value[20] = math.nan
    elif case == "text":
        value = value.astype(str)
    elif case == "repeated":
        time[21] = time[20]

    with pytest.raises(MeasureError, match=message):
        CALLS[name](time, value)
