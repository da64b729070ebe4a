import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from conftest import CASES
from ocaps import pumpbench, sim
from ocaps.pumpbench import BenchError

PUMPBENCH = CASES / "pumpbench"
NANO = 1e-9
MICRO = 1e-6
VDDP = 1.55
FREQUENCY = 7.3e6
EDGE = 1 * NANO
DELAY = 10 * NANO
LOW = 1.35
VCP = 2.5
AMPLITUDE = 0.05
PHASE = 30
WINDOW = (6 * MICRO, 8 * MICRO)

# the reading rule of signoff for post output, a name at the start of a line followed by "="
SIGNOFF_FIGURE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=")
PRINTED = re.compile(r"([a-z_]\w*) = (\S+)")

FIGURES = {
    "pump_alone": [
        "f_cco_mhz", "vcp_v", "ripple_vcp_mv", "vddp_v", "vddp_peak_v", "flying_peak_v", "reverse_pc",
        "max_pair_v", "max_forward_v", "max_forward_run_v",
    ],
    "pump_loop": [
        "f_cco_mhz", "vcp_v", "ripple_vcp_mv", "vddp_v", "vddp_peak_v", "vcp_vout_v", "string_ua", "vin_ua",
        "max_pair_v", "max_forward_v", "max_forward_run_v",
    ],
    "pump_start": [
        "f_cco_mhz", "vcp_v", "ripple_vcp_mv", "vddp_v", "vddp_peak_v", "vcp_vout_v", "string_ua", "vin_ua",
        "vddp_max_v", "vddp_at_vin_pass_v", "vin_less_vddp_v", "vcp_vout_max_v",
        "max_pair_v", "max_forward_v", "max_forward_run_v",
    ],
}

# Each input switch has a 0 V source in its VDDP lead, so i(v.xpump.vsense) is
# the signed current from VDDP into switch A, the reference for the sense rule.
PUMP = """
.subckt cpldo_pump vddp cka gka gkb vcp
Vsense vddp da 0
Vsenseb vddp db 0
XMINA da gka fa wia sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMINB db gkb fb wib sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vfa fa 0 {fa}
Vfb fb 0 {fb}
Vwia wia 0 2.1
Vwib wib 0 2.1
.ends
"""

# XA is the phase ahead of the clock drivers, and a kick in series with CKA
# stands for the charge that the flying capacitors push back at each edge.
CCO = """
.subckt cpldo_cco vddp cka gka gkb
Vxa xa 0 {xa}
Vcka cka kick {cka}
Vkick kick 0 {kick}
Vgka gka 0 0
Vgkb gkb 0 0
{outside}.ends
"""

ALONE = """
Xcco vddp cka gka gkb cpldo_cco
Xpump vddp cka gka gkb vcp cpldo_pump
Vddp vddp 0 {vddp}
Vcp vcp 0 {vcp}
"""

HALF = """
.subckt cpldo_string vcp vout
XMF1 mf mf vcp vcp sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.0
Rf mf vout 100k
.ends
.subckt cpldo_pump_half vin vcp vout
* draws exactly 100 uA from 1.98 V
Rvin vin 0 19.8k
Vddp vddp 0 {vddp}
Xcco vddp cka gka gkb cpldo_cco
Xpump vddp cka gka gkb vcp cpldo_pump
Xstring vcp vout cpldo_string
.ends
Xdut vin vcp vout cpldo_pump_half
Vin vin 0 {vin}
Vout vout 0 {vout}
Vcp vcp 0 {vcp}
"""

ALONE_SAVE = "save all @m.xpump.xmina.msky130_fd_pr__pfet_01v8[id] @m.xpump.xminb.msky130_fd_pr__pfet_01v8[id]"
HALF_SAVE = "save all @m.xdut.xstring.xmf1.msky130_fd_pr__pfet_01v8_lvt[id]"

# high level of fa, of fb and the low level of both
ALONE_CASES = {
    "fa_higher": (1.85, 1.70, LOW),
    "fb_higher": (1.75, 1.90, LOW),
    "below_vddp": (1.45, 1.40, 1.20),
}

LOOP_VDDP = 1.7
LOOP_VCP = 2.6
LOOP_VOUT = 1.2

START_VIN = "pwl(0 0 10u 1.98 14u 1.98 16u 1.4 18u 1.98 30u 1.98)"
START_VDDP = "pwl(0 0 6u 1.0 9u 1.6 12u 1.74 20u 1.7 30u 1.7)"
START_VOUT = "pwl(0 0 10u 1.2 30u 1.2)"
START_VCP = "pwl(0 0 6u 2.0 8u 2.3 10u 2.5 30u 2.5)"


def number(value):
    return f"{value:.12g}"


def pulse(low, high, frequency, delay=DELAY, gap=0.0):
    """A clock whose high part, edges included, lasts half a period less gap."""
    period = 1 / frequency
    fields = (low, high, delay, EDGE, EDGE, period / 2 - EDGE - gap, period)
    return "pulse(" + " ".join(number(field) for field in fields) + ")"


def sine(offset, amplitude, frequency):
    return f"sin({number(offset)} {number(amplitude)} {number(frequency)} 0 0 {PHASE})"


def pump(fa_high, fb_high, low, frequency):
    """Flying nodes that swing in phase with CKA (fa) and against it (fb)."""
    # Every edge keeps 1 ns from the clock edges, because breakpoints that
    # coincide only to rounding stop ngspice with a timestep too small.
    half = 0.5 / frequency
    return PUMP.format(
        fa=pulse(low, fa_high, frequency, delay=DELAY + 2 * NANO, gap=4 * NANO),
        fb=pulse(low, fb_high, frequency, delay=DELAY + half + 2 * NANO, gap=4 * NANO),
    )


def cco(high, frequency, kick=False, outside=""):
    """XA leads CKA by 5 ns. A kick pulls CKA to 0.2 of its high level for 2 ns, 20 ns after each rise.

    outside holds further elements of the oscillator, which lie outside the pump.
    """
    period = 1 / frequency
    if kick:
        dip = f"pulse(0 {number(-0.8 * high)} {number(DELAY + 20 * NANO)} 0.5n 0.5n 2n {number(period)})"
    else:
        dip = "0"
    return CCO.format(
        xa=pulse(0, high, frequency, delay=DELAY - 5 * NANO), cka=pulse(0, high, frequency), kick=dip, outside=outside
    )


def simulate(folder, bench, body, stop, save, step):
    control = f".control\n{save}\ntran {number(step)} {number(stop)} 0 {number(step)}\nwrite {bench}.raw\n.endc\n.end\n"
    sim.run(folder, f"* pumpbench synthetic {bench}\n" + sim.header("tt", 27) + body + control)
    (folder / "run.log").write_text((folder / "run.out").read_text())
    return folder


def alone(
    folder, case="fa_higher", frequency=FREQUENCY, stop=WINDOW[1], save=ALONE_SAVE, kick=False, vddp=None, outside=""
):
    body = (
        pump(*ALONE_CASES[case], frequency)
        + cco(VDDP, frequency, kick, outside)
        + ALONE.format(vddp=vddp or number(VDDP), vcp=sine(VCP, AMPLITUDE, frequency))
    )
    return simulate(folder, "pump_alone", body, stop, save, 1 * NANO)


def loop(folder, save=HALF_SAVE):
    body = (
        pump(*ALONE_CASES["fa_higher"], FREQUENCY)
        + cco(LOOP_VDDP, FREQUENCY)
        + HALF.format(vddp=number(LOOP_VDDP), vin="1.98", vout=number(LOOP_VOUT), vcp=sine(LOOP_VCP, 0.03, FREQUENCY))
    )
    return simulate(folder, "pump_loop", body, 14 * MICRO, save, 2 * NANO)


def start(folder, vin=START_VIN, vcp=START_VCP):
    body = (
        pump(*ALONE_CASES["fa_higher"], FREQUENCY)
        + cco(1.7, FREQUENCY)
        + HALF.format(vddp=START_VDDP, vin=vin, vout=START_VOUT, vcp=vcp)
    )
    return simulate(folder, "pump_start", body, 30 * MICRO, HALF_SAVE, 2 * NANO)


def figures(bench, folder):
    out, _ = pumpbench.figures(bench, folder, folder / "run.sp")
    return out


def waves(folder, bench):
    data = RawRead(str(folder / f"{bench}.raw"), verbose=False)
    names = {name.lower(): name for name in data.get_trace_names()}

    def wave(name):
        assert name in names, f"{folder / bench}.raw holds no {name}"
        return np.real(np.asarray(data.get_wave(names[name]), dtype=complex))

    return np.abs(wave("time")), wave


def edges(time, value, level, start, stop):
    """Rising passages of level inside [start, stop], interpolated between samples."""
    index = np.flatnonzero((value[:-1] <= level) & (value[1:] > level))
    moments = time[index] + (level - value[index]) / (value[index + 1] - value[index]) * (time[index + 1] - time[index])
    return moments[(moments >= start) & (moments <= stop)]


def reverse_per_cycle(time, current, first, last, cycles):
    """Charge of the negative part of current from first to last, per cycle, on a 5 ps grid."""
    grid = np.linspace(first, last, int(round((last - first) / 5e-12)) + 1)
    negative = np.minimum(np.interp(grid, time, current), 0.0)
    return -float(np.trapezoid(negative, grid)) / cycles


def forward_per_cycle(time, current, first, last, cycles):
    return reverse_per_cycle(time, -current, first, last, cycles)


@pytest.fixture(scope="module")
def alone_runs(tmp_path_factory):
    made = {}

    def get(case):
        if case not in made:
            made[case] = alone(tmp_path_factory.mktemp(case), case)
        return made[case]

    return get


@pytest.fixture(scope="module")
def loop_run(tmp_path_factory):
    return loop(tmp_path_factory.mktemp("loop"))


@pytest.fixture(scope="module")
def start_run(tmp_path_factory):
    return start(tmp_path_factory.mktemp("start"))


# frequency and windows


def test_frequency(alone_runs):
    out = figures("pump_alone", alone_runs("fa_higher"))

    assert out["f_cco_mhz"] == pytest.approx(FREQUENCY / 1e6, rel=1e-4)


def test_frequency_with_kicked_clock(tmp_path):
    folder = alone(tmp_path, kick=True)
    time, wave = waves(folder, "pump_alone")
    out = figures("pump_alone", folder)

    # CKA itself rises through half VDDP twice per period
    kicked = edges(time, wave("v(cka)"), VDDP / 2, *WINDOW)
    clean = edges(time, wave("v(xcco.xa)"), VDDP / 2, *WINDOW)
    assert len(kicked) > 1.8 * len(clean)
    assert out["f_cco_mhz"] == pytest.approx(FREQUENCY / 1e6, rel=1e-4)


def test_vcp_mean_over_whole_periods_and_ripple(alone_runs):
    folder = alone_runs("fa_higher")
    out = figures("pump_alone", folder)

    # The mean of the sine over the fixed window misses VCP by far more than the
    # tolerance, so a mean that is not taken over whole periods is caught.
    omega = 2 * math.pi * FREQUENCY
    phase = math.radians(PHASE)
    start, stop = WINDOW
    skew = AMPLITUDE / (omega * (stop - start)) * (math.cos(omega * start + phase) - math.cos(omega * stop + phase))
    assert abs(skew) > 5e-4

    assert out["vcp_v"] == pytest.approx(VCP, abs=1e-4)
    assert out["ripple_vcp_mv"] == pytest.approx(2 * AMPLITUDE * 1e3, rel=0.02)
    assert out["vddp_v"] == pytest.approx(VDDP, abs=1e-6)
    assert out["vddp_peak_v"] == pytest.approx(VDDP, abs=1e-6)


def test_loop_figures(loop_run):
    out = figures("pump_loop", loop_run)
    time, wave = waves(loop_run, "pump_loop")
    level = LOOP_VDDP / 2
    moments = edges(time, wave("v(xdut.cka)"), level, 12 * MICRO, 14 * MICRO)
    inside = (time >= moments[0]) & (time <= moments[-1])
    sensed = (wave("v(xdut.xstring.mf)") - wave("v(vout)")) / 100e3

    assert out["f_cco_mhz"] == pytest.approx(FREQUENCY / 1e6, rel=1e-4)
    assert out["vcp_v"] == pytest.approx(LOOP_VCP, abs=1e-4)
    assert out["vcp_vout_v"] == pytest.approx(LOOP_VCP - LOOP_VOUT, abs=1e-4)
    assert out["ripple_vcp_mv"] == pytest.approx(60, rel=0.02)
    assert out["string_ua"] == pytest.approx(1e6 * sensed[inside].mean(), rel=0.01)
    assert out["string_ua"] > 1


# XA rises through half VDDP at 6.0329 us and 6.1699 us, and VDDP rises by 0.2 V
# from 6.08 to 6.12 us, inside the first whole period of the window.
def test_vddp_peak_in_the_first_whole_period(tmp_path):
    vddp = "pwl(0 1.55 6.08u 1.55 6.081u 1.75 6.119u 1.75 6.12u 1.55 8u 1.55)"
    out = figures("pump_alone", alone(tmp_path, vddp=vddp))

    assert out["vddp_peak_v"] == pytest.approx(1.75, abs=1e-6)


# sign of the switch current


@pytest.mark.parametrize("case", ["fa_higher", "fb_higher"])
def test_reverse_charge_against_sensed_current(alone_runs, case):
    folder = alone_runs(case)
    out = figures("pump_alone", folder)
    time, wave = waves(folder, "pump_alone")
    moments = edges(time, wave("v(cka)"), VDDP / 2, *WINDOW)
    first, last, cycles = moments[0], moments[-1], len(moments) - 1
    sensed = {"a": wave("i(v.xpump.vsense)"), "b": wave("i(v.xpump.vsenseb)")}
    sides = {side: reverse_per_cycle(time, current, first, last, cycles) for side, current in sensed.items()}
    worst = "a" if case == "fa_higher" else "b"
    forward = forward_per_cycle(time, sensed[worst], first, last, cycles)

    # the case must tell the sides apart, and the reverse from the forward charge
    assert max(sides, key=sides.get) == worst
    assert abs(sides["a"] - sides["b"]) > 0.2 * sides[worst]
    assert abs(forward - sides[worst]) > 0.2 * sides[worst]

    assert out["reverse_pc"] == pytest.approx(1e12 * max(sides.values()), rel=0.02)
    assert out["reverse_pc"] > 1


# The switch conducts forward all the time, so the sensed current never turns
# negative. A swapped sense would report the forward charge, more than 10 pC per
# cycle, against the bound of 1 fC per cycle for leakage and displacement.
def test_no_reverse_charge_below_vddp(alone_runs):
    folder = alone_runs("below_vddp")
    out = figures("pump_alone", folder)
    time, wave = waves(folder, "pump_alone")
    moments = edges(time, wave("v(cka)"), VDDP / 2, *WINDOW)
    first, last, cycles = moments[0], moments[-1], len(moments) - 1
    sensed = wave("i(v.xpump.vsense)")

    assert 1e12 * forward_per_cycle(time, sensed, first, last, cycles) > 10
    assert 1e12 * reverse_per_cycle(time, sensed, first, last, cycles) <= 1e-3
    assert 0 <= out["reverse_pc"] <= 1e-3


# flying peak


@pytest.mark.parametrize("case", ["fa_higher", "fb_higher"])
def test_flying_peak_is_the_larger_node(alone_runs, case):
    fa_high, fb_high, _ = ALONE_CASES[case]
    out = figures("pump_alone", alone_runs(case))

    assert out["flying_peak_v"] == pytest.approx(max(fa_high, fb_high), abs=1e-6)


# forward junctions


# A pfet in the oscillator has its drain and source at 2.0 V and its well at
# VDDP (1.55 V), forward by 0.45 V, while the pump's switches stay 0.25 V short
# of forward (fa at 1.85 V against a well at 2.1 V).
def test_forward_figures_leave_out_devices_outside_the_pump(tmp_path):
    outside = "XMF fwd 0 fwd vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15\nVfwd fwd 0 2.0\n"
    out, worst = pumpbench.figures("pump_alone", alone(tmp_path, outside=outside), tmp_path / "run.sp")

    assert out["max_forward_v"] == pytest.approx(1.85 - 2.1, abs=1e-6)
    assert out["max_forward_run_v"] == pytest.approx(1.85 - 2.1, abs=1e-6)
    assert worst["max_forward_v"].device == "xpump.xmina"


# pump_start


def test_start_figures_against_hand_values(start_run):
    out = figures("pump_start", start_run)

    # VIN first passes 1.5 V and 1.75 V on its ramp to 1.98 V in 10 us, where VDDP
    # ramps from 1.0 V at 6 us to 1.6 V at 9 us. The second passages after the dip
    # at 16 us would give other values.
    pass_15 = 1.5 / 1.98 * 10
    pass_175 = 1.75 / 1.98 * 10

    def vddp(moment):
        return 1.0 + (moment - 6) / 3 * 0.6

    assert out["vddp_max_v"] == pytest.approx(1.74, abs=1e-6)
    assert out["vddp_at_vin_pass_v"] == pytest.approx(vddp(pass_175), abs=1e-4)
    assert out["vin_less_vddp_v"] == pytest.approx(1.5 - vddp(pass_15), abs=1e-4)
    # VCP - VOUT is largest at 8 us (2.3 V - 0.96 V), above its final 1.3 V
    assert out["vcp_vout_max_v"] == pytest.approx(1.34, abs=1e-6)
    assert out["vcp_vout_v"] == pytest.approx(1.3, abs=1e-6)
    assert out["f_cco_mhz"] == pytest.approx(FREQUENCY / 1e6, rel=1e-4)


def test_vcp_vout_max_ignores_the_run_after_the_window(tmp_path):
    # VCP spikes to 3.5 V from 29.71 to 29.79 us, after the window ends at 29.5 us
    vcp = "pwl(0 0 6u 2.0 8u 2.3 10u 2.5 29.7u 2.5 29.71u 3.5 29.79u 3.5 29.8u 2.5 30u 2.5)"
    out = figures("pump_start", start(tmp_path, vcp=vcp))

    assert out["vcp_vout_max_v"] == pytest.approx(1.34, abs=1e-6)


def test_start_vin_just_past_the_level(tmp_path):
    out = figures("pump_start", start(tmp_path, vin="pwl(0 0 10u 1.751 30u 1.751)"))

    # VDDP ramps from 1.6 V at 9 us to 1.74 V at 12 us
    vddp = np.interp(1.75 / 1.751 * 10, [6, 9, 12], [1.0, 1.6, 1.74])
    assert out["vddp_at_vin_pass_v"] == pytest.approx(vddp, abs=1e-4)


def test_start_vin_below_the_level_leaves_the_figure_out(tmp_path):
    # a supply that never reaches 1.75 V (ss_cold ends at 1.62 V) gives that rule no case to judge
    out = figures("pump_start", start(tmp_path, vin="pwl(0 0 10u 1.749 30u 1.749)"))

    assert "vddp_at_vin_pass_v" not in out
    assert {"vddp_max_v", "vin_less_vddp_v", "vcp_vout_max_v"} <= set(out)


# VIN overshoots to 1.8 V and settles at 1.7 V, so it passes 1.75 V at 9.72 us
def test_start_vin_overshoot_is_judged(tmp_path):
    out = figures("pump_start", start(tmp_path, vin="pwl(0 0 10u 1.8 12u 1.7 30u 1.7)"))

    moment = 1.75 / 1.8 * 10
    assert out["vddp_at_vin_pass_v"] == pytest.approx(np.interp(moment, [6, 9, 12], [1.0, 1.6, 1.74]), abs=1e-4)


def test_start_vin_never_rising_through_the_level_fails(tmp_path):
    folder = start(tmp_path, vin="pwl(0 1.8 10u 1.98 30u 1.98)")

    with pytest.raises(BenchError, match=r"pump_start\.raw: VIN .*never rises past 1\.75 V"):
        figures("pump_start", folder)


# failures


def run_main(capsys, *arguments):
    """The post script on a run folder, with a clean ngspice log where the test wrote none."""
    if "--folder" in arguments:
        log = Path(arguments[arguments.index("--folder") + 1]) / "run.log"
        if not log.exists():
            log.write_text("* synthetic run\n")
    status = pumpbench.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_missing_raw(tmp_path, capsys):
    status, out, err = run_main(capsys, "pump_alone", "--folder", tmp_path)

    assert status == 2
    assert re.search(r"pump_alone\.raw: raw file not found", err)
    assert out == ""


def test_garbled_raw(tmp_path, capsys):
    # kept as .txt because the repository ignores *.raw
    shutil.copy(PUMPBENCH / "garbled_raw.txt", tmp_path / "pump_alone.raw")
    status, out, err = run_main(capsys, "pump_alone", "--folder", tmp_path)

    assert status == 2
    assert re.search(r"pump_alone\.raw: cannot be read", err)
    assert out == ""


def test_truncated_raw(alone_runs, tmp_path, capsys):
    data = (alone_runs("fa_higher") / "pump_alone.raw").read_bytes()
    (tmp_path / "pump_alone.raw").write_bytes(data[: len(data) - 1000])
    shutil.copy(alone_runs("fa_higher") / "run.sp", tmp_path / "run.sp")
    status, out, err = run_main(capsys, "pump_alone", "--folder", tmp_path)

    assert status == 2
    assert "pump_alone.raw" in err
    assert out == ""


@pytest.mark.parametrize(
    "bench, node",
    [("pump_alone", "v(vddp)"), ("pump_loop", "v(xdut.vddp)")],
)
def test_raw_without_vddp(tmp_path, capsys, bench, node):
    if bench == "pump_alone":
        alone(tmp_path, save="save v(cka) v(xcco.xa) v(vcp) v(xpump.fa) v(xpump.fb)")
    else:
        loop(tmp_path, save="save v(vin) v(vout) v(vcp) v(xdut.cka) v(xdut.xcco.xa)")
    status, out, err = run_main(capsys, bench, "--folder", tmp_path)

    assert status == 2
    assert re.search(rf"{bench}\.raw: no vector {re.escape(node)}", err)
    assert out == ""


@pytest.mark.parametrize("stop, status", [(7.99 * MICRO, 2), (8 * MICRO, 0)])
def test_run_ending_before_the_window(tmp_path, capsys, stop, status):
    alone(tmp_path, stop=stop)
    result, out, err = run_main(capsys, "pump_alone", "--folder", tmp_path)

    assert result == status
    if status:
        assert re.search(r"pump_alone\.raw: the run ends at 7\.990 us, before the window ends at 8\.000 us", err)
        assert out == ""
    else:
        assert err == ""


# XA rises at 5.5 ns plus whole periods, so a period of 600 ns puts four
# rising edges in the window (three periods) and one of 650 ns puts three (two).
@pytest.mark.parametrize("period, cycles", [(600 * NANO, 3), (650 * NANO, 2)])
def test_too_few_clock_periods(tmp_path, capsys, period, cycles):
    alone(tmp_path, frequency=1 / period)
    time, wave = waves(tmp_path, "pump_alone")
    assert len(edges(time, wave("v(xcco.xa)"), VDDP / 2, *WINDOW)) - 1 == cycles
    status, out, err = run_main(capsys, "pump_alone", "--folder", tmp_path)

    if cycles >= 3:
        assert status == 0
        assert f"f_cco_mhz = {1e-6 / period:.6g}\n" in out
    else:
        assert status == 2
        assert re.search(r"xcco\.xa has 2 whole periods .* fewer than the 3 required", err)
        assert out == ""


def test_missing_netlist(alone_runs, tmp_path, capsys):
    netlist = tmp_path / "absent.sp"
    status, out, err = run_main(capsys, "pump_alone", "--folder", alone_runs("fa_higher"), "--netlist", netlist)

    assert status == 2
    assert re.search(r"absent\.sp: netlist not found", err)
    assert out == ""


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, out, err = run_main(capsys, "pump_alone")

    assert status == 2
    assert "no run folder" in err
    assert out == ""


# printed figures


@pytest.mark.parametrize("bench", ["pump_alone", "pump_loop", "pump_start"])
def test_printed_figures(request, monkeypatch, capsys, bench):
    if bench == "pump_alone":
        folder = request.getfixturevalue("alone_runs")("fa_higher")
    else:
        folder = request.getfixturevalue("loop_run" if bench == "pump_loop" else "start_run")
    expected = figures(bench, folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status, out, err = run_main(capsys, bench)

    assert status == 0
    assert err == ""
    assert list(expected) == FIGURES[bench]
    printed = {}
    for line in out.splitlines():
        match = PRINTED.fullmatch(line)
        if match:
            assert match[1] not in printed, f"{match[1]} is printed twice"
            printed[match[1]] = float(match[2])
        else:
            assert "=" not in line and not SIGNOFF_FIGURE.match(line), f"signoff would read {line!r} as a figure"
    assert list(printed) == FIGURES[bench]
    for name, value in expected.items():
        assert math.isfinite(printed[name])
        assert printed[name] == pytest.approx(value, rel=1e-5, abs=1e-12), name
    located = {line.split(" is at ")[0] for line in out.splitlines() if " is at " in line}
    assert located == {"max_pair_v", "max_forward_v"}


def test_vin_current_is_drawn_current(loop_run):
    # the synthetic pump half loads VIN (1.98 V) with 19.8 kOhm, a positive 100 uA drawn from the source
    assert figures("pump_loop", loop_run)["vin_ua"] == pytest.approx(100.0, rel=1e-3, abs=0)
