import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from conftest import CASES, ROOT
from ocaps import regbench, sim
from ocaps.measure import pump
from ocaps.pumpbench import BenchError
from ocaps.regbench import StressRun, Window
from test_pumpbench import PRINTED, SIGNOFF_FIGURE

REGBENCH = CASES / "regbench"
NANO = 1e-9
MICRO = 1e-6
FREQUENCY = 7.3e6
VDDP = 1.6
EDGE = 1 * NANO
DELAY = 10 * NANO
STEP = 1 * NANO
VOUT_LIGHT = 1.2
VOUT_HEAVY = 1.19
VCP = 2.5
LEVEL = VDDP / 2

WINDOWS = {"1ma": Window("1 mA", 0.5 * MICRO, 3.5 * MICRO), "10ma": Window("10 mA", 4.5 * MICRO, 7.5 * MICRO)}
STOP = 7.5 * MICRO

DC_FIGURES = [
    "vout_1ma", "vout_10ma", "iq_1ma_ua", "iq_10ma_ua", "iq_ua", "load_reg_mv_ma", "ripple_vcp_mv",
    "ripple_vout_mv", "f_cco_1ma_mhz", "f_cco_10ma_mhz", "f_cco_mhz", "vcp_1ma_v", "vcp_10ma_v",
    "drift_vout_1ma_mv", "drift_vout_10ma_mv",
]
DC_VECTORS = {
    "v(vout)": "v(vout)",
    "v(xdut.vcp)": "v(xdut.vcp)",
    "v(xdut.xpump.vddp)": "v(xdut.xpump.vddp)",
    "v(xdut.xpump.xcco.xa)": "v(xdut.xpump.xcco.xa)",
    "i(vin)": "vin#branch",
    "i(vload)": "vload#branch",
}

# The clock, the ripple of VOUT and that of VCP change at the switch from their
# light to their heavy form, each a B source that picks one of two sources.
DC = """
.subckt reg_cco vss
Vlight light vss {clock_light}
Vheavy heavy vss {clock_heavy}
Bxa xa vss v=time < {switch} ? v(light) : v(heavy)
.ends
.subckt reg_pump vss
Vddp vddp vss {vddp}
Xcco vss reg_cco
.ends
.subckt reg_dut vss
Vlevel level vss {vcp}
Vlight light vss {vcp_light}
Vheavy heavy vss {vcp_heavy}
Bcp vcp vss v=v(level) + (time < {switch} ? v(light) : v(heavy))
Xpump vss reg_pump
.ends
Xdut 0 reg_dut
Vin vin 0 1.8
Iin vin 0 {iin}
Vlevel level 0 {vout}
Vlight light 0 {vout_light}
Vheavy heavy 0 {vout_heavy}
Bout vout 0 v=v(level) + (time < {switch} ? v(light) : v(heavy))
Vload vout load 0
Iload load 0 {iload}
"""

START = """
.subckt reg_cco vss
Vxa xa vss {clock}
.ends
.subckt reg_pump vss
Vddp vddp vss {vddp}
Xcco vss reg_cco
.ends
.subckt reg_dut vss
Xpump vss reg_pump
.ends
Xdut 0 reg_dut
Vin vin 0 {vin}
Vlevel level 0 {vout}
Vsquare vout level {square}
"""
START_RAMP = 2 * MICRO
START_STOP = 6 * MICRO
FINAL = Window("final", 4 * MICRO, 6 * MICRO)
# VOUT reaches 1.2 V at 3 us and stays there
SETTLED = [(0, 0), (3 * MICRO, 1.2), (START_STOP, 1.2)]
START_VECTORS = {name: name for name in ("v(vin)", "v(vout)", "v(xdut.xpump.vddp)", "v(xdut.xpump.xcco.xa)")}

# XR1 sees the pair, the drain junction of XM1 the forward voltage: an early
# plateau of the given width that ends at the given time, then a steady level
STRESS = """
.param pair=1.5 early=0.3 steady=0.1 ends=1.5u ngstart=0
.subckt reg_core vss
Vng ng vss pwl(0 {ngstart} 0.1u 0.3)
.ends
.subckt reg_pump vss
Vddp vddp vss pwl(0 0 1u 1.6)
.ends
.subckt reg_dut vss
Vcp vcp vss pwl(0 0 1u 2.2)
Xcore vss reg_core
Xpump vss reg_pump
XR1 top vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
XM1 junction well well well sky130_fd_pr__pfet_01v8 w=1 l=0.15
Vwell well vss 1.0
Vtop top vss pwl(0 0 0.5u {pair} 1u 1.0 3u 1.0)
Vjunction junction vss pwl(0 1.0 {ends-0.1u} 1.0 {ends-0.09u} {1+early} {ends-0.01u} {1+early} {ends} 1.0
+ 2.5u 1.0 2.6u {1+steady} 3u {1+steady})
.ends
Xdut 0 reg_dut
Vin vin 0 pwl(0 0 1u 1.8)
Vref vref 0 0.6
Vout vout 0 pwl(0 0 1u 1.2)
"""
STRESS_RUNS = {
    "1ma": StressRun("stress_1ma.raw", "1 mA start", 2 * MICRO, 3 * MICRO),
    "10ma": StressRun("stress_10ma.raw", "10 mA start", 2 * MICRO, 3 * MICRO),
}


@dataclass(frozen=True)
class Side:
    """What the synthetic dc deck shows in the window of one load."""

    frequency: float = FREQUENCY
    iq: float = 40e-6
    ripple_vout: float = 0.004
    ripple_vcp: float = 0.02


HEAVY = Side(iq=35e-6)


def number(value):
    return f"{value:.12g}"


def pwl(points):
    return "pwl(" + " ".join(f"{number(moment)} {number(value)}" for moment, value in points) + ")"


def clock(frequency, high=VDDP):
    period = 1 / frequency
    fields = (0, high, DELAY, EDGE, EDGE, period / 2 - EDGE, period)
    return "pulse(" + " ".join(number(field) for field in fields) + ")"


def sine(amplitude, frequency):
    return f"sin(0 {number(amplitude)} {number(frequency)} 0 0 30)"


def edges(frequency, start, stop):
    """First and last rising edge of clock() through half its height in [start, stop], and the periods between."""
    period = 1 / frequency
    offset = DELAY + EDGE / 2
    first = math.ceil((start - offset) / period)
    last = math.floor((stop - offset) / period)
    return offset + first * period, offset + last * period, last - first


def simulate(folder, name, body, stop, save=None, control=None):
    saving = f"save {' '.join(save)}\n" if save else ""
    control = control or f"{saving}tran {number(STEP)} {number(stop)} 0 {number(STEP)}\nwrite {name}.raw\n"
    sim.run(folder, f"* regbench synthetic {name}\n{body}.control\n{control}.endc\n.end\n")
    (folder / "run.log").write_text((folder / "run.out").read_text())
    return folder


def dc(
    folder,
    light=Side(),
    heavy=HEAVY,
    windows=WINDOWS,
    stop=STOP,
    vout=None,
    vcp=None,
    extra_iin=(),
    save=None,
    phase=None,
):
    """The dc deck with the load stepped from 1 mA to 10 mA between the windows, and VOUT from 1.2 V to 1.19 V.

    phase, a source that replaces the clock of both loads, sets the oscillator phase.
    """
    switch = (windows["1ma"].stop + windows["10ma"].start) / 2
    step = (switch - 0.1 * MICRO, switch + 0.1 * MICRO)
    iload = [(0, 1e-3), (step[0], 1e-3), (step[1], 10e-3), (stop, 10e-3)]
    iin = [(0, 1e-3 + light.iq), (step[0], 1e-3 + light.iq), (step[1], 10e-3 + heavy.iq), (stop, 10e-3 + heavy.iq)]
    iin = sorted(list(iin) + list(extra_iin))
    vout = vout or [(0, VOUT_LIGHT), (step[0], VOUT_LIGHT), (step[1], VOUT_HEAVY), (stop, VOUT_HEAVY)]
    vcp = vcp or [(0, VCP), (stop, VCP)]
    body = DC.format(
        clock_light=phase or clock(light.frequency),
        clock_heavy=phase or clock(heavy.frequency),
        switch=number(switch),
        vddp=number(VDDP),
        vcp=pwl(vcp),
        vcp_light=sine(light.ripple_vcp, light.frequency),
        vcp_heavy=sine(heavy.ripple_vcp, heavy.frequency),
        iin=pwl(iin),
        vout=pwl(vout),
        vout_light=sine(light.ripple_vout, light.frequency),
        vout_heavy=sine(heavy.ripple_vout, heavy.frequency),
        iload=pwl(iload),
    )
    return simulate(folder, "dc", body, stop, save)


def start(folder, vout, vin=((0, 0), (START_RAMP, 1.8), (START_STOP, 1.8)), square="0", stop=START_STOP, save=None):
    body = START.format(clock=clock(FREQUENCY), vddp=number(VDDP), vin=pwl(vin), vout=pwl(vout), square=square)
    return simulate(folder, "start", body, stop, save)


def stress(folder, light, heavy, save=None):
    """The two transients of one stress deck, with the parameters of each (pair, early, steady, ends)."""
    lines = []
    for raw, values in (("stress_1ma.raw", light), ("stress_10ma.raw", heavy)):
        lines += [f"alterparam {key}={number(value)}" for key, value in values.items()]
        lines += ["reset"] + ([f"save {' '.join(save)}"] if save else []) + ["tran 10n 3u", f"write {raw}"]
    control = ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    sim.run(folder, "* regbench synthetic stress\n" + sim.header("tt", 27) + STRESS + control)
    (folder / "run.log").write_text((folder / "run.out").read_text())
    return folder


def waves(folder, name):
    data = RawRead(str(folder / f"{name}.raw"), verbose=False)
    names = {trace.lower(): trace for trace in data.get_trace_names()}
    return np.abs(np.real(data.get_wave(names["time"]))), lambda trace: np.real(data.get_wave(names[trace]))


def run_main(capsys, *arguments):
    """The post script on a run folder, with a clean ngspice log where the test wrote none."""
    if "--folder" in arguments:
        log = Path(arguments[arguments.index("--folder") + 1]) / "run.log"
        if not log.exists():
            log.write_text("* synthetic run\n")
    status = regbench.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def check_printed(out, expected):
    """Every line is a figure in signoff's reading or a located line that signoff leaves alone."""
    printed = {}
    located = []
    for line in out.splitlines():
        match = PRINTED.fullmatch(line)
        if match:
            assert SIGNOFF_FIGURE.match(line)
            assert match[1] not in printed, f"{match[1]} is printed twice"
            printed[match[1]] = float(match[2])
        else:
            assert "=" not in line and not SIGNOFF_FIGURE.match(line), f"signoff would read {line!r} as a figure"
            located.append(line)
    assert list(printed) == expected
    assert all(math.isfinite(value) for value in printed.values())
    return printed, located


@pytest.fixture(scope="module")
def dc_run(tmp_path_factory):
    return dc(tmp_path_factory.mktemp("dc"))


@pytest.fixture(scope="module")
def stress_run(tmp_path_factory):
    light = {"pair": 1.5, "early": 0.3, "steady": 0.1, "ends": 1.5 * MICRO}
    heavy = {"pair": 1.6, "early": 0.35, "steady": 0.2, "ends": 1.5 * MICRO}
    return stress(tmp_path_factory.mktemp("stress"), light, heavy)


# dc: hand values


def test_dc_figures_against_hand_values(dc_run):
    out, lines = regbench.dc_figures(dc_run, WINDOWS)

    assert list(out) == DC_FIGURES
    assert out["f_cco_1ma_mhz"] == pytest.approx(7.3, rel=1e-3)
    assert out["f_cco_10ma_mhz"] == pytest.approx(7.3, rel=1e-3)
    assert out["f_cco_mhz"] == pytest.approx(7.3, rel=1e-3)
    assert out["iq_1ma_ua"] == pytest.approx(40.0, rel=1e-9)
    assert out["iq_10ma_ua"] == pytest.approx(35.0, rel=1e-9)
    assert out["iq_ua"] == pytest.approx(40.0, rel=1e-9)
    assert out["vout_1ma"] == pytest.approx(VOUT_LIGHT, abs=2e-6)
    assert out["vout_10ma"] == pytest.approx(VOUT_HEAVY, abs=2e-6)
    assert out["load_reg_mv_ma"] == pytest.approx(10 / 9, rel=1e-3)
    assert out["vcp_1ma_v"] == pytest.approx(VCP, abs=1e-5)
    assert out["vcp_10ma_v"] == pytest.approx(VCP, abs=1e-5)
    assert out["ripple_vout_mv"] == pytest.approx(8.0, rel=1e-3)
    assert out["ripple_vcp_mv"] == pytest.approx(40.0, rel=1e-3)
    assert abs(out["drift_vout_1ma_mv"]) < 2e-3
    assert abs(out["drift_vout_10ma_mv"]) < 2e-3
    assert lines == ["iq_ua is at 1 mA"]


def test_f_cco_of_a_known_clock_within_a_tenth_of_a_percent(dc_run):
    out, _ = regbench.dc_figures(dc_run, WINDOWS)

    # 21 whole periods in each window of 3 us, which over the window length would read 7.0 MHz
    for window in WINDOWS.values():
        assert edges(FREQUENCY, window.start, window.stop)[2] == 21
    assert out["f_cco_1ma_mhz"] == pytest.approx(7.3, rel=1e-3)
    assert out["f_cco_10ma_mhz"] == pytest.approx(7.3, rel=1e-3)
    assert out["f_cco_mhz"] == pytest.approx(7.3, rel=1e-3)


def test_iq_of_known_constant_currents_is_exact(tmp_path):
    folder = dc(tmp_path, Side(iq=37.5e-6), Side(iq=123.25e-6))
    out, _ = regbench.dc_figures(folder, WINDOWS)

    # VIN delivers 1.0375 mA and 10.12325 mA, of which 1 mA and 10 mA go to the load
    assert out["iq_1ma_ua"] == pytest.approx(37.5, rel=1e-9)
    assert out["iq_10ma_ua"] == pytest.approx(123.25, rel=1e-9)
    assert out["iq_ua"] == pytest.approx(123.25, rel=1e-9)


# The larger load gives the larger figure in one case and the smaller in the
# other, for every figure that takes the larger of the two windows.
@pytest.mark.parametrize("larger", ["1ma", "10ma"])
def test_larger_of_two_loads_in_both_orders(tmp_path, larger):
    big = Side(frequency=8.1e6, iq=55e-6, ripple_vout=0.006, ripple_vcp=0.03)
    small = Side(frequency=FREQUENCY, iq=40e-6, ripple_vout=0.004, ripple_vcp=0.02)
    light, heavy = (big, small) if larger == "1ma" else (small, big)
    out, lines = regbench.dc_figures(dc(tmp_path, light, heavy), WINDOWS)

    assert out[f"f_cco_{larger}_mhz"] == pytest.approx(8.1, rel=1e-3)
    assert out["f_cco_mhz"] == pytest.approx(8.1, rel=1e-3)
    assert out[f"iq_{larger}_ua"] == pytest.approx(55.0, rel=1e-9)
    assert out["iq_ua"] == pytest.approx(55.0, rel=1e-9)
    assert out["ripple_vout_mv"] == pytest.approx(12.0, rel=1e-3)
    assert out["ripple_vcp_mv"] == pytest.approx(60.0, rel=1e-3)
    assert lines == [f"iq_ua is at {'1 mA' if larger == '1ma' else '10 mA'}"]


# A bump of 0.1 V on VOUT and of 1 mA on the VIN current sits in the cut
# period at each end of the 1 mA window, so means, ripple and settling over the
# whole window would all be off.
def test_window_with_partial_periods(tmp_path):
    window = WINDOWS["1ma"]
    first, last, _ = edges(FREQUENCY, window.start, window.stop)
    bumps = [(window.start + 10 * NANO, first - 10 * NANO), (last + 10 * NANO, window.stop - 10 * NANO)]
    vout = [(0, VOUT_LIGHT)]
    iin = []
    for low, high in bumps:
        vout += [(low, VOUT_LIGHT), (low + 1 * NANO, 1.3), (high - 1 * NANO, 1.3), (high, VOUT_LIGHT)]
        iin += [(low, 1.04e-3), (low + 1 * NANO, 2.04e-3), (high - 1 * NANO, 2.04e-3), (high, 1.04e-3)]
    vout += [(3.9 * MICRO, VOUT_LIGHT), (4.1 * MICRO, VOUT_HEAVY), (STOP, VOUT_HEAVY)]
    folder = dc(tmp_path, vout=vout, extra_iin=iin)
    time, wave = waves(folder, "dc")

    whole_vout = pump.mean(time, wave("v(vout)"), window.start, window.stop)
    whole_iq = -pump.mean(time, wave("i(vin)") + wave("i(vload)"), window.start, window.stop)
    assert whole_vout - VOUT_LIGHT > 1e-3
    assert whole_iq - 40e-6 > 10e-6

    out, _ = regbench.dc_figures(folder, WINDOWS)

    assert out["vout_1ma"] == pytest.approx(VOUT_LIGHT, abs=2e-6)
    assert out["iq_1ma_ua"] == pytest.approx(40.0, rel=1e-9)
    assert out["ripple_vout_mv"] == pytest.approx(8.0, rel=1e-3)
    assert abs(out["drift_vout_1ma_mv"]) < 2e-3


# The phase (points in ns and V) rises to VDDP with a dip to 0.85 V while high
# and a bump to 0.7 V while low, so a level of 0.9 V or of the mean of the
# phase (about 0.52 V) finds two edges a period and VDDP itself finds none.
KICKED = [
    (0, 0), (10, 0), (11, VDDP), (25, VDDP), (26, 0.85), (35, 0.85), (36, VDDP), (50, VDDP), (51, 0), (80, 0),
    (81, 0.7), (100, 0.7), (101, 0),
]


def test_clock_level_is_half_the_mean_vddp(tmp_path):
    points = [(moment * NANO, value) for moment, value in KICKED] + [(1 / FREQUENCY, 0)]
    folder = dc(tmp_path, phase=pwl(points) + " r=0")
    time, wave = waves(folder, "dc")
    phase = wave("v(xdut.xpump.xcco.xa)")
    window = WINDOWS["1ma"]

    def periods(level):
        return pump.whole_periods(time, phase, level, window.start, window.stop).cycles

    assert periods(0.5 * pump.mean(time, wave("v(xdut.xpump.vddp)"), window.start, window.stop)) == 21
    assert periods(0.9) > 40
    assert periods(pump.mean(time, phase, window.start, window.stop)) > 40
    with pytest.raises(pump.MeasureError, match="never rises through 1.6"):
        periods(VDDP)

    out, _ = regbench.dc_figures(folder, WINDOWS)

    assert out["f_cco_1ma_mhz"] == pytest.approx(7.3, rel=1e-3)
    assert out["f_cco_10ma_mhz"] == pytest.approx(7.3, rel=1e-3)


# dc: limits


# The windows hold 21 whole periods each, and the 1 mA window is cut to 20 or 19.
@pytest.mark.parametrize("cycles", [20, 19])
def test_dc_min_periods(dc_run, cycles):
    first, _, _ = edges(FREQUENCY, *[getattr(WINDOWS["1ma"], end) for end in ("start", "stop")])
    stop = first + cycles / FREQUENCY + 20 * NANO
    windows = {**WINDOWS, "1ma": replace(WINDOWS["1ma"], stop=stop)}

    if cycles >= 20:
        assert regbench.dc_figures(dc_run, windows)[0]["f_cco_1ma_mhz"] == pytest.approx(7.3, rel=1e-3)
    else:
        message = r"dc\.raw: f_cco_1ma_mhz: v\(xdut\.xpump\.xcco\.xa\) has 19 whole periods .* than the 20 required"
        with pytest.raises(BenchError, match=message):
            regbench.dc_figures(dc_run, windows)


def drifting(level, slope, window, stop):
    """Points of a level that ramps by slope (V/s) over window and is flat elsewhere."""
    end = level + slope * (window.stop - window.start)
    return [(0, level), (window.start, level), (window.stop, end), (stop, end)]


def settling_slope(tolerance, margin):
    """The slope whose drift over the 1 mA window is margin times tolerance."""
    _, _, cycles = edges(FREQUENCY, WINDOWS["1ma"].start, WINDOWS["1ma"].stop)
    quarter = cycles // 4
    return tolerance * margin / ((cycles - quarter) / FREQUENCY)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("margin", [0.99, 1.01])
def test_vout_settling_tolerance(tmp_path, monkeypatch, capsys, sign, margin):
    slope = sign * settling_slope(1e-3, margin)
    window = WINDOWS["1ma"]
    vout = drifting(VOUT_LIGHT, slope, window, 3.9 * MICRO) + [(4.1 * MICRO, VOUT_HEAVY), (STOP, VOUT_HEAVY)]
    dc(tmp_path, vout=vout)
    monkeypatch.setattr(regbench, "DC_WINDOWS", WINDOWS)
    status, out, err = run_main(capsys, "dc", "--folder", tmp_path)

    if margin < 1:
        assert status == 0, err
        printed, _ = check_printed(out, DC_FIGURES)
        assert printed["drift_vout_1ma_mv"] == pytest.approx(sign * 0.99, rel=1e-3)
    else:
        assert status == 2
        assert re.fullmatch(r"drift_vout_1ma_mv = (\S+)\n", out)
        assert float(out.split("=")[1]) == pytest.approx(sign * 1.01, rel=1e-3)
        assert re.search(r"error: .*dc\.raw: drift_vout_1ma_mv: v\(vout\) is not settled .* tolerance of 0\.001", err)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("margin", [0.99, 1.01])
def test_vcp_settling_tolerance(tmp_path, sign, margin):
    slope = sign * settling_slope(10e-3, margin)
    folder = dc(tmp_path, vcp=drifting(VCP, slope, WINDOWS["1ma"], STOP))

    if margin < 1:
        assert regbench.dc_figures(folder, WINDOWS)[0]["vcp_10ma_v"] == pytest.approx(VCP + slope * 3 * MICRO, abs=1e-5)
    else:
        with pytest.raises(regbench.FigureNotSettled, match=r"drift_vcp_1ma_mv: v\(xdut\.vcp\) is not settled") as error:
            regbench.dc_figures(folder, WINDOWS)
        assert error.value.figure == "drift_vcp_1ma_mv"
        assert error.value.drift_mv == pytest.approx(sign * 10.1, rel=1e-3)


def test_dc_run_that_never_settles(tmp_path, monkeypatch, capsys):
    # VOUT falls by 10 mV/us through the whole run
    dc(tmp_path, vout=[(0, 1.25), (STOP, 1.25 - 0.01 * STOP / MICRO)])
    monkeypatch.setattr(regbench, "DC_WINDOWS", WINDOWS)
    status, out, err = run_main(capsys, "dc", "--folder", tmp_path)

    drift = -0.01 / MICRO * 16 / FREQUENCY * 1e3
    assert status == 2
    assert float(re.fullmatch(r"drift_vout_1ma_mv = (\S+)\n", out)[1]) == pytest.approx(drift, rel=1e-4)
    assert re.search(r"drift_vout_1ma_mv: v\(vout\) is not settled", err)


# dc: failures


@pytest.mark.parametrize("vector", DC_VECTORS)
def test_dc_missing_vector(tmp_path, vector):
    dc(tmp_path, save=[saved for name, saved in DC_VECTORS.items() if name != vector])

    with pytest.raises(BenchError, match=rf"dc\.raw: no vector {re.escape(vector)}$"):
        regbench.dc_figures(tmp_path, WINDOWS)


@pytest.mark.parametrize("stop, passed", [(STOP, True), (STOP - 10 * NANO, False)])
def test_dc_run_ending_before_the_window(tmp_path, stop, passed):
    dc(tmp_path, stop=stop)

    if passed:
        assert list(regbench.dc_figures(tmp_path, WINDOWS)[0]) == DC_FIGURES
    else:
        message = r"dc\.raw: the run ends at 7\.490 us, before the 10 mA window ends at 7\.500 us"
        with pytest.raises(BenchError, match=message):
            regbench.dc_figures(tmp_path, WINDOWS)


@pytest.mark.parametrize("bench, raw", [("dc", "dc.raw"), ("start", "start.raw"), ("stress", "stress_1ma.raw")])
def test_garbled_raw(tmp_path, capsys, bench, raw):
    # kept as .txt because the repository ignores *.raw
    shutil.copy(REGBENCH / "garbled_raw.txt", tmp_path / raw)
    (tmp_path / "run.sp").write_text(
        "* netlist\nXR1 a 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10\n"
        "XM1 a a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.end\n"
    )
    status, out, err = run_main(capsys, bench, "--folder", tmp_path)

    assert status == 2
    assert re.search(rf"{re.escape(raw)}: (cannot be read|not a readable ngspice raw file)", err)
    assert out == ""


def test_missing_raw(tmp_path, capsys):
    status, out, err = run_main(capsys, "dc", "--folder", tmp_path)

    assert status == 2
    assert re.search(r"dc\.raw: raw file not found", err)
    assert out == ""


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, out, err = run_main(capsys, "dc")

    assert status == 2
    assert "no run folder" in err
    assert out == ""


# dc: the command line as signoff runs it


def test_cli_prints_what_signoff_reads(tmp_path_factory):
    windows = regbench.DC_WINDOWS
    folder = dc(tmp_path_factory.mktemp("cli"), windows=windows, stop=windows["10ma"].stop, vout=None)
    command = [sys.executable, "-m", "ocaps.regbench", "dc", "--folder", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    printed, located = check_printed(result.stdout, DC_FIGURES)
    assert located == ["iq_ua is at 1 mA"]
    assert printed["f_cco_mhz"] == pytest.approx(7.3, rel=1e-3)
    assert printed["iq_ua"] == 40.0

    (folder / "dc.raw").unlink()
    failed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert failed.returncode == 2
    assert failed.stdout == ""
    assert re.fullmatch(r"error: .*dc\.raw: raw file not found\n", failed.stderr)


# start


def test_start_figures_against_hand_values(tmp_path):
    # VOUT reaches 1.2 V at 3 us, and passes 1.176 V at 2.94 us, 0.94 us after the ramp
    start(tmp_path, vout=SETTLED)
    out, lines = regbench.start_figures(tmp_path, START_RAMP, FINAL)

    assert list(out) == ["startup_us", "vout_final_v", "vout_peak_v"]
    assert out["startup_us"] == pytest.approx(0.94, rel=1e-6)
    assert out["vout_final_v"] == pytest.approx(1.2, abs=1e-9)
    assert out["vout_peak_v"] == pytest.approx(1.2, abs=1e-9)
    assert len(lines) == 1 and lines[0].startswith("vout_peak_v is at ")


# VOUT reaches 1.2 V at 2.5 us, overshoots by the peak at 3 us and is back at 3.5 us
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("peak, entry", [(0.0239, 2.5 * 1.176 / 1.2), (0.0241, 3 + 0.5 * 0.1 / 24.1)])
def test_startup_band(tmp_path, sign, peak, entry):
    vout = [(0, 0), (2.5 * MICRO, 1.2), (3 * MICRO, 1.2 + sign * peak), (3.5 * MICRO, 1.2), (START_STOP, 1.2)]
    start(tmp_path, vout=vout)

    out, lines = regbench.start_figures(tmp_path, START_RAMP, FINAL)

    assert out["startup_us"] == pytest.approx(entry - 2, rel=1e-6)
    # the overshoot is the peak, the undershoot leaves the settled value as the highest
    assert out["vout_peak_v"] == pytest.approx(1.2 + max(sign * peak, 0), abs=1e-6)
    if sign > 0:
        assert lines == ["vout_peak_v is at 3.0000 us"]


def test_startup_in_the_band_at_the_ramp_end(tmp_path):
    start(tmp_path, vout=[(0, 0), (1.9 * MICRO, 1.19), (2.5 * MICRO, 1.2), (START_STOP, 1.2)])

    assert regbench.start_figures(tmp_path, START_RAMP, FINAL)[0]["startup_us"] == 0.0


def test_startup_that_never_enters_the_band(tmp_path, monkeypatch, capsys):
    # a square wave of +/- 40 mV around 1.2 V settles in the mean but ends outside the band
    period = 1 / FREQUENCY
    square = f"pulse(-0.04 0.04 {number(DELAY)} 1n 1n {number(period / 2 - EDGE)} {number(period)})"
    start(tmp_path, vout=SETTLED, square=square)
    time, wave = waves(tmp_path, "start")
    assert abs(wave("v(vout)")[-1] - 1.2) == pytest.approx(0.04, abs=1e-9)
    monkeypatch.setattr(regbench, "RAMP_END", START_RAMP)
    monkeypatch.setattr(regbench, "FINAL_WINDOW", FINAL)
    status, out, err = run_main(capsys, "start", "--folder", tmp_path)

    assert status == 2
    message = r"start\.raw: startup_us: v\(vout\) ends at 1\.16 at 6e-06 s, outside the band 1\.2\d* \+/- 0\.024"
    assert re.search(message, err)
    assert out == ""


def test_vout_peak_before_the_ramp_end(tmp_path):
    # VOUT overshoots to 1.3 V at 1.5 us and is back at 1.2 V when the ramp ends at 2 us
    start(tmp_path, vout=[(0, 0), (1.5 * MICRO, 1.3), (START_RAMP, 1.2), (START_STOP, 1.2)])

    out, lines = regbench.start_figures(tmp_path, START_RAMP, FINAL)

    assert out["vout_peak_v"] == pytest.approx(1.3, abs=1e-9)
    assert out["startup_us"] == 0.0
    assert lines == ["vout_peak_v is at 1.5000 us"]


# VIN reaches 1.8 V at the ramp end and moves by the given step at 3 us, between
# the ramp end and the final window.
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("move", [9.9e-3, 10.1e-3])
def test_vin_steady_limit(tmp_path, sign, move):
    moved = 1.8 + sign * move
    vin = [(0, 0), (START_RAMP, 1.8), (2.9 * MICRO, 1.8), (3 * MICRO, moved), (START_STOP, moved)]
    start(tmp_path, vout=SETTLED, vin=vin)

    if move < 10e-3:
        assert regbench.start_figures(tmp_path, START_RAMP, FINAL)[0]["startup_us"] == pytest.approx(0.94, rel=1e-6)
    else:
        message = r"start\.raw: startup_us: v\(vin\) still moves by 10\.100 mV after the ramp end at 2\.000 us"
        with pytest.raises(BenchError, match=message):
            regbench.start_figures(tmp_path, START_RAMP, FINAL)


# The final window holds 13 whole periods, and is cut to 10 or 9.
@pytest.mark.parametrize("cycles", [10, 9])
def test_final_window_min_periods(tmp_path, cycles):
    start(tmp_path, vout=SETTLED)
    first, _, _ = edges(FREQUENCY, FINAL.start, FINAL.stop)
    final = replace(FINAL, stop=first + cycles / FREQUENCY + 20 * NANO)

    if cycles >= 10:
        assert regbench.start_figures(tmp_path, START_RAMP, final)[0]["vout_final_v"] == pytest.approx(1.2, abs=1e-9)
    else:
        with pytest.raises(BenchError, match=r"start\.raw: vout_final_v: .* has 9 whole periods .* fewer than the 10"):
            regbench.start_figures(tmp_path, START_RAMP, final)


@pytest.mark.parametrize("margin", [0.99, 1.01])
def test_final_settling_tolerance(tmp_path, monkeypatch, capsys, margin):
    _, _, cycles = edges(FREQUENCY, FINAL.start, FINAL.stop)
    assert (cycles, cycles // 4) == (13, 3)
    slope = 1e-3 * margin / ((cycles - 3) / FREQUENCY)
    start(tmp_path, vout=[(0, 0), (3 * MICRO, 1.2), (FINAL.start, 1.2), (START_STOP, 1.2 + slope * 2 * MICRO)])
    monkeypatch.setattr(regbench, "RAMP_END", START_RAMP)
    monkeypatch.setattr(regbench, "FINAL_WINDOW", FINAL)
    status, out, err = run_main(capsys, "start", "--folder", tmp_path)

    if margin < 1:
        assert status == 0, err
        printed, _ = check_printed(out, ["startup_us", "vout_final_v", "vout_peak_v"])
        assert printed["vout_final_v"] == pytest.approx(1.2, abs=1e-3)
        assert printed["startup_us"] == pytest.approx(0.94, abs=0.005)
    else:
        assert status == 2
        assert float(re.fullmatch(r"drift_vout_final_mv = (\S+)\n", out)[1]) == pytest.approx(1.01, rel=1e-3)
        assert re.search(r"start\.raw: drift_vout_final_mv: v\(vout\) is not settled", err)


def test_final_quarter_is_a_parameter(tmp_path):
    start(tmp_path, vout=SETTLED)

    # 13 periods hold quarters of 3, short of 4
    with pytest.raises(BenchError, match="fewer than the 16 that the settling test needs for quarters of 4"):
        regbench.start_figures(tmp_path, START_RAMP, FINAL, quarter=4)
    assert regbench.start_figures(tmp_path, START_RAMP, FINAL, quarter=3)[0]["startup_us"] == pytest.approx(0.94)


@pytest.mark.parametrize("vector", START_VECTORS)
def test_start_missing_vector(tmp_path, vector):
    start(tmp_path, vout=SETTLED, save=[name for name in START_VECTORS if name != vector])

    with pytest.raises(BenchError, match=rf"start\.raw: no vector {re.escape(vector)}$"):
        regbench.start_figures(tmp_path, START_RAMP, FINAL)


def test_start_run_ending_before_the_final_window(tmp_path):
    start(tmp_path, vout=SETTLED, stop=START_STOP - 10 * NANO)

    message = r"start\.raw: the run ends at 5\.990 us, before the final window ends at 6\.000 us"
    with pytest.raises(BenchError, match=message):
        regbench.start_figures(tmp_path, START_RAMP, FINAL)


def test_start_vin_ramping_past_the_ramp_end(tmp_path):
    start(tmp_path, vout=SETTLED, vin=[(0, 0), (3 * MICRO, 1.8), (START_STOP, 1.8)])

    message = r"start\.raw: startup_us: v\(vin\) still moves by 59\d\.\d+ mV after the ramp end"
    with pytest.raises(BenchError, match=message):
        regbench.start_figures(tmp_path, START_RAMP, FINAL)


# stress


def test_stress_figures(stress_run, monkeypatch, capsys):
    monkeypatch.setattr(regbench, "STRESS_RUNS", STRESS_RUNS)
    status, out, err = run_main(capsys, "stress", "--folder", stress_run)

    assert status == 0, err
    printed, located = check_printed(out, ["max_pair_v", "max_forward_v", "max_forward_start_v"])
    assert printed == {
        "max_pair_v": pytest.approx(1.6, abs=1e-6),
        "max_forward_v": pytest.approx(0.2, abs=1e-6),
        "max_forward_start_v": pytest.approx(0.35, abs=1e-6),
    }
    heavy = r" us in the 10 mA start \(stress_10ma\.raw\)"
    assert re.fullmatch(r"max_pair_v is at xdut\.xr1 \(sky130_fd_pr__res_xhigh_po\) r0-r1 at 0\.5000" + heavy, located[0])
    assert re.fullmatch(r"max_forward_v is at xdut\.xm1 \(sky130_fd_pr__pfet_01v8\) d-b at 2\.6000" + heavy, located[1])
    assert re.fullmatch(r"max_forward_start_v is at xdut\.xm1 \(sky130_fd_pr__pfet_01v8\) d-b at 1\.4100" + heavy, located[2])


# Each figure is larger in the 1 mA run in one case and in the 10 mA run in
# the other, and the mixed case takes them from different runs.
@pytest.mark.parametrize(
    "pairs, steady, early, expected",
    [
        ((1.6, 1.5), (0.2, 0.1), (0.35, 0.3), ("1 mA", "1 mA", "1 mA")),
        ((1.5, 1.6), (0.1, 0.2), (0.3, 0.35), ("10 mA", "10 mA", "10 mA")),
        ((1.6, 1.5), (0.1, 0.2), (0.35, 0.3), ("1 mA", "10 mA", "1 mA")),
    ],
)
def test_stress_larger_of_two_runs_in_both_orders(tmp_path, pairs, steady, early, expected):
    runs = [{"pair": pairs[i], "steady": steady[i], "early": early[i], "ends": 1.5 * MICRO} for i in (0, 1)]
    out, lines = regbench.stress_figures(stress(tmp_path, *runs), runs=STRESS_RUNS)

    assert out == {
        "max_pair_v": pytest.approx(max(pairs), abs=1e-6),
        "max_forward_v": pytest.approx(max(steady), abs=1e-6),
        "max_forward_start_v": pytest.approx(max(early), abs=1e-6),
    }
    for line, load in zip(lines, expected):
        assert line.endswith(f"in the {load} start (stress_{load.replace(' ', '').lower()}.raw)")


# The early plateau of 0.35 V ends 10 ns before the steady window or 10 ns into it.
@pytest.mark.parametrize("ends, inside", [(1.99 * MICRO, False), (2.01 * MICRO, True)])
def test_stress_window_edge(tmp_path, ends, inside):
    run = {"pair": 1.5, "early": 0.35, "steady": 0.1, "ends": ends}
    out, _ = regbench.stress_figures(stress(tmp_path, run, run), runs=STRESS_RUNS)

    assert out["max_forward_v"] == pytest.approx(0.35 if inside else 0.1, abs=1e-6)
    assert out["max_forward_start_v"] == pytest.approx(0.35, abs=1e-6)


# NG starts 10 mV inside or outside the band that VREF and VIN allow at t = 0
@pytest.mark.parametrize("ngstart, physical", [(0.69, True), (0.71, False), (-0.09, True), (-0.11, False)])
def test_stress_start_outside_the_sources(tmp_path, ngstart, physical):
    run = {"pair": 1.5, "early": 0.3, "steady": 0.1, "ends": 1.5 * MICRO}
    stress(tmp_path, run, {**run, "ngstart": ngstart})

    if physical:
        assert regbench.stress_figures(tmp_path, runs=STRESS_RUNS)[0]["max_pair_v"] == pytest.approx(1.5, abs=1e-6)
    else:
        message = (
            rf"stress_10ma\.raw: max_pair_v of the 10 mA start: v\(xdut\.xcore\.ng\) starts at {ngstart:g} V, "
            r"outside -0\.1 to 0\.7 V that the sources allow at t = 0"
        )
        with pytest.raises(BenchError, match=message):
            regbench.stress_figures(tmp_path, runs=STRESS_RUNS)


def test_stress_start_without_a_source(tmp_path):
    run = {"pair": 1.5, "early": 0.3, "steady": 0.1, "ends": 1.5 * MICRO}
    stress(tmp_path, run, run, save=["v(xdut.top)", "v(xdut.well)", "v(xdut.junction)", "v(vout)", "v(vin)"])

    with pytest.raises(BenchError, match=r"max_pair_v of the 1 mA start: .*stress_1ma\.raw: no v\(vref\)"):
        regbench.stress_figures(tmp_path, runs=STRESS_RUNS)


def test_stress_missing_node(tmp_path):
    run = {"pair": 1.5, "early": 0.3, "steady": 0.1, "ends": 1.5 * MICRO}
    stress(tmp_path, run, run, save=["v(xdut.top)", "v(xdut.well)"])

    message = r"of the 1 mA start: .*stress_1ma\.raw: no v\(xdut\.junction\), needed by xdut\.xm1"
    with pytest.raises(BenchError, match=message):
        regbench.stress_figures(tmp_path, runs=STRESS_RUNS)


def test_stress_run_ending_before_the_window(stress_run):
    runs = {**STRESS_RUNS, "10ma": replace(STRESS_RUNS["10ma"], stop=3.01 * MICRO)}

    with pytest.raises(BenchError, match=r"10 mA start: .*stress_10ma\.raw: window ends at 3\.0100 us, after the run"):
        regbench.stress_figures(stress_run, runs=runs)


def test_stress_missing_netlist(stress_run, tmp_path):
    with pytest.raises(BenchError, match=r"absent\.sp: netlist not found"):
        regbench.stress_figures(stress_run, tmp_path / "absent.sp", runs=STRESS_RUNS)


def test_stress_without_a_mosfet(stress_run, tmp_path):
    netlist = tmp_path / "run.sp"
    netlist.write_text(
        "* no mosfet\n.subckt reg_dut vss\nXR1 top vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=10\n.ends\n"
        "Xdut 0 reg_dut\n.end\n"
    )

    with pytest.raises(BenchError, match="max_forward_v: no MOSFET"):
        regbench.stress_figures(stress_run, netlist, runs=STRESS_RUNS)


@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03)])
def test_vout_peak_takes_the_higher_of_two_overshoots(tmp_path, first, second):
    vout = [(0, 0), (2.4 * MICRO, 1.2), (2.8 * MICRO, 1.2 + first), (3.2 * MICRO, 1.2), (3.6 * MICRO, 1.2 + second)]
    start(tmp_path, vout=vout + [(3.9 * MICRO, 1.2), (START_STOP, 1.2)])

    out, lines = regbench.start_figures(tmp_path, START_RAMP, FINAL)

    assert out["vout_peak_v"] == pytest.approx(1.25, abs=1e-6)
    assert lines == [f"vout_peak_v is at {2.8 if first > second else 3.6:.4f} us"]
