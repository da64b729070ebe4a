import itertools
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest
from spicelib import RawRead

from conftest import CASES, ROOT
from ocaps import sim
from ocaps.measure import stress
from ocaps.measure.stress import StressError

STRESS = CASES / "stress"
EXTRACTED = CASES / "extracted"
TRANSIENT = "tran 10n 3u\nwrite out.raw"


def simulate(folder, body, control=TRANSIENT):
    deck = "* stress scan testbench\n" + sim.header("tt", 27) + body.strip() + "\n.control\n" + control.strip() + "\n.endc\n.end\n"
    sim.run(folder, deck)
    return folder / "out.raw", folder / "run.sp"


def write_raw(path, time, waves):
    """Write a binary ngspice raw file of a transient from time and a waveform per node."""
    names = ["time", *waves]
    lines = [
        "Title: * stress scan synthetic run",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(time)}",
        "Variables:",
        "\t0\ttime\ttime",
        *(f"\t{index}\tv({node})\tvoltage" for index, node in enumerate(waves, start=1)),
        "Binary:",
    ]
    data = np.column_stack([time, *waves.values()]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())


def write_deck(path, lines):
    path.write_text("* stress scan synthetic deck\n" + "\n".join(lines) + "\n.end\n")


def synthetic(folder, lines, time, waves):
    raw, netlist = folder / "out.raw", folder / "run.sp"
    write_raw(raw, np.asarray(time, dtype=float), {node: np.asarray(wave, dtype=float) for node, wave in waves.items()})
    write_deck(netlist, lines)
    return raw, netlist


def variables(raw):
    """Variable names of a binary raw file in their order, and the offset of its data."""
    data = raw.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    lines = data[:start].decode().splitlines()
    first = lines.index("Variables:") + 1
    return [line.split("\t")[2] for line in lines[first:-1]], start


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    return simulate(
        folder,
        """
XR1 top mid 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
XR2 mid 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
Vtop top 0 pwl(0 0 1u 1.8 3u 1.8)
""",
    )


# limits


@pytest.mark.parametrize("level, passed", [(1.8001, False), (1.8, True), (1.7999, True)])
def test_pair_limit(tmp_path, level, passed):
    raw, netlist = simulate(
        tmp_path,
        f"""
XC1 top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Vtop top 0 pwl(0 0 1u {level} 3u {level})
""",
    )
    report = stress.scan(raw, netlist)
    verdict = stress.check(report, max_pair=1.8, max_forward=None)

    assert report.max_pair.volts == pytest.approx(level, abs=1e-9)
    assert report.max_pair.device == "xc1"
    assert report.max_pair.terminals == "c0-c1"
    assert [limit.figure for limit in verdict.limits] == ["max_pair_v"]
    assert verdict.passed is passed


def test_forward_limit_without_mosfet_fails(bench):
    report = stress.scan(*bench)
    verdict = stress.check(report)

    assert report.max_forward is None
    assert {limit.figure: limit.passed for limit in verdict.limits} == {"max_pair_v": True, "max_forward_v": False}


# Each case holds one junction off the body by the offset and ties the other
# terminals to the body, so the figure is max(offset, 0) and a swapped sense
# reads 0 or the negated offset.
@pytest.mark.parametrize(
    "kind, terminal, offset, passed",
    [
        ("pfet", "d", 0.31, False),
        ("pfet", "d", 0.29, True),
        ("pfet", "s", -0.5, True),
        ("nfet", "s", 0.31, False),
        ("nfet", "s", 0.29, True),
        ("nfet", "d", -0.5, True),
    ],
)
def test_forward_limit(tmp_path, kind, terminal, offset, passed):
    junction = 1.0 + offset if kind == "pfet" else 1.0 - offset
    nodes = {"d": "well", "g": "well", "s": "well", "b": "well", terminal: "junction"}
    raw, netlist = simulate(
        tmp_path,
        f"""
XM1 {nodes['d']} {nodes['g']} {nodes['s']} {nodes['b']} sky130_fd_pr__{kind}_01v8 w=1 l=0.15
Vwell well 0 1.0
Vjunction junction 0 pwl(0 1.0 1u {junction} 3u {junction})
""",
    )
    report = stress.scan(raw, netlist)
    verdict = stress.check(report, max_pair=None, max_forward=0.3)

    assert report.max_forward.volts == pytest.approx(max(offset, 0.0), abs=1e-9)
    if offset > 0:
        assert report.max_forward.terminals == f"{terminal}-b"
    assert verdict.passed is passed


# An nfet and a pfet share the terminal and body nodes, and the junction
# figures are cached per node pair, so each must keep its own sense. The
# n-diffusion of the nfet 0.2 V below its p-body is forward, and the
# p-diffusion of the pfet 0.2 V below its n-well is reverse.
@pytest.mark.parametrize("order", ["nfet first", "pfet first"])
def test_shared_junction_nodes_keep_their_sense(tmp_path, order):
    lines = [
        "XN term body term body sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "XP term body term body sky130_fd_pr__pfet_01v8 w=1 l=0.15",
    ]
    if order == "pfet first":
        lines.reverse()
    raw, netlist = synthetic(tmp_path, lines, [0.0, 1e-6, 2e-6], {"term": [0.8] * 3, "body": [1.0] * 3})
    report = stress.scan(raw, netlist)
    pairs = {peak.device: peak.volts for peak in report.pairs}
    forward = {peak.device: peak for peak in report.forward}

    assert pairs == pytest.approx({"xn": 0.2, "xp": 0.2}, abs=1e-12)
    assert forward["xn"].volts == pytest.approx(0.2, abs=1e-12)
    assert forward["xn"].terminals == "s-b"
    assert forward["xp"].volts == pytest.approx(-0.2, abs=1e-12)
    assert report.max_forward.device == "xn"


# picking the worst

# The ports are listed here and not taken from stress.PAIRS, so that a pair
# missing from the table still has its case.
KIT_DEVICES = {
    "nfet": ("sky130_fd_pr__nfet_01v8 w=1 l=0.15", ("d", "g", "s", "b")),
    "pfet": ("sky130_fd_pr__pfet_01v8 w=1 l=0.15", ("d", "g", "s", "b")),
    "res": ("sky130_fd_pr__res_xhigh_po w=0.35 l=10", ("r0", "r1", "sub")),
    "cap": ("sky130_fd_pr__cap_mim_m3_1 w=10 l=10", ("c0", "c1")),
}
EVERY_PAIR = [
    (kind, high, low) for kind, (_, ports) in KIT_DEVICES.items() for high, low in itertools.combinations(ports, 2)
]


# The pair under test holds 2.0 V and every other pair of the device 1.2 V at
# most, while the decoy capacitor holds 1.5 V, so a pair left out of the table
# hands the worst pair to another pair or to the decoy.
@pytest.mark.parametrize("kind, high, low", EVERY_PAIR)
def test_every_pair_can_be_the_worst(tmp_path, kind, high, low):
    model, ports = KIT_DEVICES[kind]
    others = iter((0.8, 1.1))
    levels = {port: 2.0 if port == high else 0.0 if port == low else next(others) for port in ports}
    raw, netlist = synthetic(
        tmp_path,
        [f"XDUT {' '.join('n' + port for port in ports)} {model}", "XDECOY decoy 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10"],
        [0.0, 1e-6, 2e-6],
        {"decoy": [1.5] * 3} | {"n" + port: [level] * 3 for port, level in levels.items()},
    )
    report = stress.scan(raw, netlist)

    assert report.max_pair.device == "xdut"
    assert report.max_pair.kind == kind
    assert report.max_pair.terminals == f"{high}-{low}"
    assert report.max_pair.volts == pytest.approx(2.0, abs=1e-12)


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_larger_of_two_devices_in_either_order(tmp_path, order):
    lines = [
        "XRLOW low 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10",
        "XRHIGH high 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10",
        "XPS well well src well sky130_fd_pr__pfet_01v8 w=1 l=0.15",
        "XPD drn well well well sky130_fd_pr__pfet_01v8 w=1 l=0.15",
    ]
    if order == "reverse":
        lines.reverse()
    raw, netlist = simulate(
        tmp_path,
        "\n".join(lines)
        + """
Vlow low 0 pwl(0 0 1u 1.0 3u 1.0)
Vhigh high 0 pwl(0 0 1u 1.5 3u 1.5)
Vwell well 0 1.0
Vsrc src 0 1.2
Vdrn drn 0 1.1
""",
    )
    report = stress.scan(raw, netlist)
    forward = {peak.device: peak for peak in report.forward}

    assert report.max_pair.device == "xrhigh"
    assert report.max_pair.volts == pytest.approx(1.5, abs=1e-9)
    assert report.max_forward.device == "xps"
    assert report.max_forward.terminals == "s-b"
    assert report.max_forward.volts == pytest.approx(0.2, abs=1e-9)
    assert forward["xpd"].terminals == "d-b"
    assert forward["xpd"].volts == pytest.approx(0.1, abs=1e-9)


def test_peak_during_ramp(tmp_path):
    raw, netlist = simulate(
        tmp_path,
        """
XC1 top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Vtop top 0 pwl(0 0 0.5u 2.0 1u 1.0 3u 1.0)
""",
    )
    report = stress.scan(raw, netlist)

    assert report.max_pair.volts == pytest.approx(2.0, abs=1e-9)
    assert report.max_pair.time == pytest.approx(0.5e-6, rel=1e-6)
    assert report.end == pytest.approx(3e-6)


def forward_pulse(folder):
    return simulate(
        folder,
        """
XP1 drn well well well sky130_fd_pr__pfet_01v8 w=1 l=0.15
Vwell well 0 1.0
Vdrn drn 0 pwl(0 1.0 0.5u 1.25 1u 1.1 3u 1.1)
""",
    )


def test_window(tmp_path):
    raw, netlist = forward_pulse(tmp_path)
    report = stress.scan(raw, netlist, window=(1e-6, 3e-6))
    verdict = stress.check(report, max_pair=None, max_forward=0.2)

    assert report.max_forward.volts == pytest.approx(0.25, abs=1e-9)
    assert report.max_forward.time == pytest.approx(0.5e-6, rel=1e-6)
    assert report.max_forward_window.volts == pytest.approx(0.1, abs=1e-9)
    assert report.max_forward_window.time >= 1e-6
    assert {limit.figure: limit.passed for limit in verdict.limits} == {
        "max_forward_v": False,
        "max_forward_window_v": True,
    }


def test_window_peak_on_its_last_sample(tmp_path):
    # The run peaks at 2.0 V at 1 us, before the window. Inside 1.5 to 3.5 us
    # the sample at 3 us holds 1.5 V, above both interpolated ends (1.25 V
    # and 0.75 V).
    raw, netlist = synthetic(
        tmp_path,
        ["XP drn 0 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15"],
        [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6],
        {"drn": [0.0, 2.0, 0.5, 1.5, 0.0, 0.0]},
    )
    report = stress.scan(raw, netlist, window=(1.5e-6, 3.5e-6))

    assert report.max_pair.volts == pytest.approx(2.0, abs=1e-12)
    assert report.max_forward.volts == pytest.approx(2.0, abs=1e-12)
    for peak in (report.max_pair_window, report.max_forward_window):
        assert peak.volts == pytest.approx(1.5, abs=1e-12)
        assert peak.time == pytest.approx(3e-6, rel=1e-9)


def test_window_outside_the_run_fails(tmp_path):
    raw, netlist = forward_pulse(tmp_path)

    with pytest.raises(StressError, match="after the run"):
        stress.scan(raw, netlist, window=(1e-6, 4e-6))
    with pytest.raises(StressError, match="window"):
        stress.scan(raw, netlist, window=(2e-6, 1e-6))


# pair window

# The r0-sub pair of XR1 peaks at 2.0 V at 0.5 us, and from 1 us on r0-r1 is
# the largest pair at 1.7 V. The top node is driven negative, so a figure
# taken without the magnitude reads low.
RAMP_PAIR = """
XR1 top mid 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
Vtop top 0 pwl(0 0 0.5u -2.0 1u -1.0 3u -1.0)
Vmid mid 0 pwl(0 0 0.5u -1.5 1u 0.7 3u 0.7)
"""


@pytest.fixture(scope="module")
def ramp_pair(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("ramp_pair"), RAMP_PAIR)


@pytest.mark.parametrize(
    "window, terminals, volts, moment",
    [
        ((1.5e-6, 3e-6), "r0-r1", 1.7, None),
        ((0.25e-6, 0.75e-6), "r0-sub", 2.0, 0.5e-6),
        ((0.0, 0.25e-6), "r0-sub", 1.0, 0.25e-6),
    ],
)
def test_pair_window(ramp_pair, window, terminals, volts, moment):
    whole = stress.scan(*ramp_pair)
    report = stress.scan(*ramp_pair, window=window)
    inside = report.max_pair_window

    assert report.pairs == whole.pairs
    assert report.max_pair.terminals == "r0-sub"
    assert report.max_pair.volts == pytest.approx(2.0, abs=1e-9)
    assert report.max_pair.time == pytest.approx(0.5e-6, rel=1e-6)
    assert whole.pairs_window is None and whole.max_pair_window is None
    assert inside.device == "xr1"
    assert inside.terminals == terminals
    assert inside.volts == pytest.approx(volts, abs=1e-9)
    if moment is None:
        assert window[0] <= inside.time <= window[1]
    else:
        assert inside.time == pytest.approx(moment, rel=1e-6)


def test_pair_window_end_across_a_sign_change(tmp_path):
    # The window lies between the two time points on either side of the zero
    # crossing, where the interpolated magnitude reads above the ramp itself.
    raw, netlist = simulate(
        tmp_path,
        """
XC1 top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Vtop top 0 pwl(0 -1.0 3u 1.1)
""",
    )
    trace = RawRead(raw, dialect="ngspice", verbose=False)
    time = np.asarray(trace.get_trace("time").data, dtype=float)
    top = np.asarray(trace.get_trace("v(top)").data, dtype=float)
    point = int(np.flatnonzero((top[:-1] < 0) & (top[1:] > 0))[0])
    step = time[point + 1] - time[point]
    start, stop = time[point] + 0.25 * step, time[point] + 0.75 * step

    def ramp(moment):
        return abs(-1.0 + 2.1 * moment / 3e-6)

    report = stress.scan(raw, netlist, window=(start, stop))
    magnitude = max(float(np.interp(moment, time, np.abs(top))) for moment in (start, stop))

    assert report.max_pair_window.volts == pytest.approx(max(ramp(start), ramp(stop)), abs=1e-9)
    assert report.max_pair_window.volts < magnitude - 1e-4


@pytest.mark.parametrize("level, passed", [(1.8001, False), (1.8, True), (1.7999, True)])
def test_pair_window_limit(tmp_path, level, passed):
    raw, netlist = simulate(
        tmp_path,
        f"""
XC1 top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Vtop top 0 pwl(0 0 0.5u 2.5 1u {level} 3u {level})
""",
    )
    report = stress.scan(raw, netlist, window=(1.5e-6, 3e-6))
    verdict = stress.check(report, max_pair=1.8, max_forward=None)

    assert report.max_pair.volts == pytest.approx(2.5, abs=1e-9)
    assert report.max_pair_window.volts == pytest.approx(level, abs=1e-9)
    assert {limit.figure: limit.passed for limit in verdict.limits} == {
        "max_pair_v": False,
        "max_pair_window_v": passed,
    }
    assert [limit.figure for limit in stress.check(report, max_pair=None, max_forward=None).limits] == []


def two_capacitors(folder, reverse=False):
    # XCA is the worse over the run and XCB the worse inside 1.5 to 3 us
    lines = [
        "XCA a 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "XCB b 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
    ]
    if reverse:
        lines.reverse()
    return simulate(
        folder,
        "\n".join(lines)
        + """
Va a 0 pwl(0 0 0.5u 2.5 1u 1.0 3u 1.0)
Vb b 0 pwl(0 0 0.5u 1.5 1u 1.2 3u 1.2)
""",
    )


@pytest.mark.parametrize("reverse", [False, True])
def test_larger_window_pair_of_two_devices_in_either_order(tmp_path, reverse):
    raw, netlist = two_capacitors(tmp_path, reverse)
    report = stress.scan(raw, netlist, window=(1.5e-6, 3e-6))
    inside = {peak.device: peak.volts for peak in report.pairs_window}

    assert report.max_pair.device == "xca"
    assert report.max_pair.volts == pytest.approx(2.5, abs=1e-9)
    assert report.max_pair_window.device == "xcb"
    assert report.max_pair_window.volts == pytest.approx(1.2, abs=1e-9)
    assert inside == pytest.approx({"xca": 1.0, "xcb": 1.2}, abs=1e-9)


# device selection


@pytest.fixture(scope="module")
def twin(tmp_path_factory):
    folder = tmp_path_factory.mktemp("twin")
    return simulate(
        folder,
        f"""
.include {STRESS / "selection" / "cells.spice"}
XDUT in out 0 high TWIN
Vin in 0 pwl(0 0 1u 2.0 3u 2.0)
Vout out 0 1.0
Vhigh high 0 pwl(0 0 1u 2.5 3u 2.5)
""",
    )


PUMP = ["xdut.xpump.xina", "xdut.xpump.xinb", "xdut.xpump.xm1", "xdut.xpump.xcap"]


@pytest.mark.parametrize(
    "only, names",
    [
        ((), PUMP + ["xdut.xpumpx.xa"]),
        (("xdut.xpump",), PUMP),
        (("XDUT.XPump",), PUMP),
        (("xdut.xpumpx",), ["xdut.xpumpx.xa"]),
        (("xdut.xpump.xina",), ["xdut.xpump.xina"]),
    ],
)
def test_selection_on_whole_segments(twin, only, names):
    report = stress.scan(*twin, only=only)

    assert [device.path for device in report.devices] == names
    assert [peak.device for peak in report.pairs] == names
    assert report.selected == len(names)
    assert report.unselected == 5 - len(names)
    assert report.selection == only


@pytest.mark.parametrize("prefix", ["xdut.xpump.xin", "xdut.xpumpy", "xpump", "nokit"])
def test_selection_of_no_device_fails(twin, prefix):
    with pytest.raises(StressError, match=rf"run\.sp: selection {re.escape(prefix)} matches no device"):
        stress.scan(*twin, only=(prefix,))
    with pytest.raises(StressError, match=rf"selection {re.escape(prefix)} matches"):
        stress.scan(*twin, only=("xdut.xpump", prefix))


@pytest.mark.parametrize("prefix", ["", "xdut.", "xdut..xina", ".xdut"])
def test_garbled_selection_fails(twin, prefix):
    with pytest.raises(StressError, match=rf"selection {re.escape(repr(prefix))} is not an instance path"):
        stress.scan(*twin, only=(prefix,))


def test_selections_add_up(twin):
    report = stress.scan(*twin, only=("xdut.xpump.xina", "xdut.xpumpx", "xdut.xpump.xcap"))
    overlapping = stress.scan(*twin, only=("xdut", "xdut.xpump"))

    assert [device.path for device in report.devices] == ["xdut.xpump.xina", "xdut.xpump.xcap", "xdut.xpumpx.xa"]
    assert report.unselected == 2
    assert report.max_pair.device == "xdut.xpumpx.xa"
    assert report.max_pair.volts == pytest.approx(2.5, abs=1e-9)
    assert overlapping.selected == 5
    assert overlapping.unselected == 0


def test_selection_needs_only_its_own_nodes(tmp_path):
    raw, netlist = simulate(
        tmp_path,
        """
XC1 top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR1 top mid 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
XR2 mid 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
Vtop top 0 1.5
""",
        "save v(top)\n" + TRANSIENT,
    )

    assert stress.scan(raw, netlist, only=("xc1",)).max_pair.volts == pytest.approx(1.5, abs=1e-9)
    with pytest.raises(StressError, match=r"no v\(mid\), needed by xr1"):
        stress.scan(raw, netlist, only=("xc1", "xr1"))


# Measurements named like nodes. A control-block meas before write replaces the
# node vector by its one-point result, and ngspice writes that padded with
# zeros and marked dims=1. A .meas card or a meas after write leaves the node.


MEASURED = """
XC1 max_pair_v 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Vm max_pair_v 0 pwl(0 0 1u 1.5 2u 0.5 3u 0.5)
"""


def test_measurement_after_write_reads_the_waveform(tmp_path):
    raw, netlist = simulate(
        tmp_path, MEASURED, "tran 10n 3u\nwrite out.raw\nmeas tran max_pair_v max v(max_pair_v)\nprint max_pair_v"
    )
    report = stress.scan(raw, netlist)

    assert "max_pair_v          =  1.500000e+00" in (tmp_path / "run.out").read_text()
    assert report.max_pair.volts == pytest.approx(1.5, abs=1e-9)
    assert report.max_pair.time == pytest.approx(1e-6, rel=1e-6)


def test_measurement_card_reads_the_waveform(tmp_path):
    raw, netlist = simulate(tmp_path, MEASURED + ".meas tran max_pair_v max v(max_pair_v)\n")
    report = stress.scan(raw, netlist)

    assert report.max_pair.volts == pytest.approx(1.5, abs=1e-9)
    assert report.max_pair.time == pytest.approx(1e-6, rel=1e-6)


def test_measurement_before_write_fails(tmp_path):
    raw, netlist = simulate(tmp_path, MEASURED, "tran 10n 3u\nmeas tran max_pair_v max v(max_pair_v)\nwrite out.raw")
    circuit = tmp_path / "circuit.sp"
    circuit.write_text("* circuit without its control block\n" + MEASURED + ".end\n")
    _, start = variables(raw)
    padded = RawRead(raw, dialect="ngspice", verbose=False).get_trace("v(max_pair_v)").data

    assert "\tv(max_pair_v)\tvoltage dims=1\n" in raw.read_bytes()[:start].decode()
    assert padded[0] == pytest.approx(1.5) and not padded[1:].any()
    with pytest.raises(StressError, match=r"run\.sp:\d+: 'meas tran max_pair_v .*node max_pair_v \(needed by xc1\)"):
        stress.scan(raw, netlist)
    with pytest.raises(StressError, match=r"v\(max_pair_v\) \(dims=1\).*node max_pair_v \(needed by xc1\)"):
        stress.scan(raw, circuit)


def test_let_before_write_fails(bench):
    with pytest.raises(StressError, match=r"let_node\.sp:6: 'let vcp = .*node vcp \(needed by xc1\)"):
        stress.scan(bench[0], STRESS / "let_node.sp")


# hand calculation


def test_divider_and_forward_junction_against_hand_calculation(tmp_path):
    # XRA over the two parallel units XRB and XRC holds 2/3 of 2.5 V, and the
    # pfet drain sits on the divider tap 0.4 V above the n-well source. The
    # bodies of the resistors sit at mid-rail so that XRA r0-r1 is the worst
    # pair of the circuit.
    top = 2.5
    tap = top * (1 / 2) / (1 + 1 / 2)
    hand_pair = top - tap
    hand_forward = 0.4
    well = tap - hand_forward
    raw, netlist = simulate(
        tmp_path,
        f"""
XRA top tap sub sky130_fd_pr__res_xhigh_po w=0.35 l=10
XRB tap 0 sub sky130_fd_pr__res_xhigh_po w=0.35 l=10
XRC tap 0 sub sky130_fd_pr__res_xhigh_po w=0.35 l=10
XP tap well well well sky130_fd_pr__pfet_01v8 w=1 l=0.15
Vtop top 0 pwl(0 0 0.5u {top} 3u {top})
Vsub sub 0 pwl(0 0 0.5u {top / 2} 3u {top / 2})
Vwell well 0 pwl(0 0 0.5u {well:.9f} 3u {well:.9f})
""",
    )
    report = stress.scan(raw, netlist)

    # The voltage coefficients of res_xhigh_po and the junction current of XP
    # move the tap by well under 0.5 %, so 1 % on the pair and 5 mV on the
    # junction hold, while a factor of 2, a wrong pair or a swapped sense
    # misses by 0.4 V or more.
    assert report.max_pair.device == "xra"
    assert report.max_pair.terminals == "r0-r1"
    assert report.max_pair.volts == pytest.approx(hand_pair, rel=0.01)
    assert report.max_forward.device == "xp"
    assert report.max_forward.terminals == "d-b"
    assert report.max_forward.volts == pytest.approx(hand_forward, abs=0.005)


# netlists


def test_plain_deck(tmp_path):
    folder = tmp_path / "plain"
    shutil.copytree(STRESS / "plain", folder)
    (folder / "models.spice").write_text(sim.header("tt", 27))
    sim.run(folder, (folder / "deck.sp").read_text(), name="deck.sp")
    report = stress.scan(folder / "out.raw", folder / "deck.sp")
    kinds = {device.path: device.kind for device in report.devices}
    nodes = {device.path: device.nodes for device in report.devices}

    assert kinds == {"xdut.xpump.xina": "res", "xdut.xpump.xinb": "res", "xdut.xpump.xm1": "pfet", "xdut.xpump.xcap": "cap"}
    assert nodes["xdut.xpump.xina"] == {"r0": "in", "r1": "xdut.xpump.mid", "sub": "0"}
    assert nodes["xdut.xpump.xm1"] == {"d": "xdut.xpump.mid", "g": "in", "s": "out", "b": "out"}
    assert report.left_out == {"V": 2}
    assert report.max_pair.device == "xdut.xpump.xina"
    assert report.max_pair.terminals == "r0-sub"
    assert report.max_pair.volts == pytest.approx(2.0, abs=1e-9)
    assert report.max_pair.time == pytest.approx(1e-6, rel=1e-6)


@pytest.mark.parametrize(
    "cells, names, left_out",
    [
        ("layout.spice", ["xdut.x0", "xdut.x1"], {"C": 3, "R": 11, "V": 4}),
        ("schematic.spice", ["xdut.xmp_0", "xdut.xmp_1"], {"V": 4}),
    ],
)
def test_signoff_netlists(tmp_path, cells, names, left_out):
    shutil.copy(EXTRACTED / "run.sp", tmp_path / "run.sp")
    shutil.copy(EXTRACTED / cells, tmp_path / "cells.spice")
    (tmp_path / "models.spice").write_text(sim.header("tt", 27))
    netlist = stress.Netlist(tmp_path / "run.sp")
    devices, counted = stress.flatten(netlist)

    assert [device.path for device in devices] == names
    assert {device.model for device in devices} == {"sky130_fd_pr__nfet_01v8_lvt"}
    assert counted == left_out
    assert len(netlist.models) == 13
    assert netlist.replaced == {}


def test_extracted_netlist_node_names(tmp_path):
    shutil.copy(EXTRACTED / "layout.spice", tmp_path / "cells.spice")
    raw, netlist = simulate(
        tmp_path,
        """
.include cells.spice
Xdut vin ng vout vss cpldo_pass
Vin vin 0 pwl(0 0 1u 1.8 3u 1.8)
Vout vout 0 pwl(0 0 1u 1.2 3u 1.2)
Vss vss 0 0
Vg ng 0 pwl(0 0 1u 1.6 3u 1.6)
""",
    )
    report = stress.scan(raw, netlist)

    assert report.devices[0].nodes == {
        "d": "xdut.vin__label0xt12",
        "g": "xdut.ng__label2xt31",
        "s": "xdut.vout__label1xt8",
        "b": "xdut.vout__label1xt5",
    }
    assert len(report.devices) == 2
    assert report.left_out == {"C": 3, "R": 11, "V": 4}
    # VIN to VOUT less the drop of the wiring resistors, and the bodies sit on
    # VOUT, so a junction sees no more than the wiring drops of the ramp
    assert report.max_pair.volts == pytest.approx(0.6, abs=0.005)
    assert report.max_pair.terminals in ("d-s", "d-b", "s-b")
    assert report.max_forward.volts < 0.05


# broken inputs


@pytest.mark.parametrize(
    "name, pattern",
    [
        ("unparsed.sp", r"unparsed\.sp:3: 'stray' follows the parameters"),
        ("unbalanced.sp", r"unbalanced\.sp:2: unbalanced"),
        ("undefined.sp", r"undefined\.sp:3: x1 is an instance of subcircuit nokit_divider, which is not defined"),
        ("unknown_kit.sp", r"unknown_kit\.sp:3: xd1 is a sky130_fd_pr__diode_pw2nd_05v5"),
        ("kit_ports.sp", r"kit_ports\.sp:3: xm1 \(sky130_fd_pr__nfet_01v8\) has 3 nodes, a nfet has 4 ports"),
        ("cell_ports.sp", r"cell_ports\.sp:5: x1 has 1 nodes, subcircuit divider has 2 ports"),
        ("continuation.sp", r"continued\.spice:1: continuation line"),
        ("include_missing.sp", r"include_missing\.sp:2: included file .*absent\.spice not found"),
        ("element_kind.sp", r"element_kind\.sp:3: element D1"),
    ],
)
def test_broken_netlist(bench, name, pattern):
    with pytest.raises(StressError, match=pattern):
        stress.scan(bench[0], STRESS / name)


def test_missing_netlist(bench, tmp_path):
    with pytest.raises(StressError, match=r"absent\.sp: netlist not found"):
        stress.scan(bench[0], tmp_path / "absent.sp")


def test_missing_raw(bench, tmp_path):
    with pytest.raises(StressError, match=r"absent\.raw: raw file not found"):
        stress.scan(tmp_path / "absent.raw", bench[1])


def test_raw_without_a_node(tmp_path):
    raw, netlist = simulate(
        tmp_path,
        """
XR1 top mid 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
XR2 mid 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
Vtop top 0 1.8
""",
        "save v(top)\n" + TRANSIENT,
    )

    with pytest.raises(StressError, match=r"out\.raw: no v\(mid\), needed by xr1 at its r1 terminal"):
        stress.scan(raw, netlist)


def test_garbled_raw(bench, tmp_path):
    # kept as .txt, because raw files are never committed
    garbled = tmp_path / "garbled.raw"
    shutil.copy(STRESS / "garbled_raw.txt", garbled)
    noise = tmp_path / "noise.raw"
    noise.write_bytes(bytes(range(256)) * 8)
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")

    with pytest.raises(StressError, match=r"garbled\.raw: not a readable ngspice raw file"):
        stress.scan(garbled, bench[1])
    with pytest.raises(StressError, match=r"noise\.raw: not a readable ngspice raw file"):
        stress.scan(noise, bench[1])
    with pytest.raises(StressError, match=r"empty\.raw: raw file is empty"):
        stress.scan(empty, bench[1])


def test_truncated_raw(bench, tmp_path):
    truncated = tmp_path / "truncated.raw"
    data = bench[0].read_bytes()
    truncated.write_bytes(data[: len(data) - 100])

    with pytest.raises(StressError, match=r"truncated\.raw: truncated or garbled data"):
        stress.scan(truncated, bench[1])


def test_variable_count_mismatch(bench, tmp_path):
    names, _ = variables(bench[0])
    edited = tmp_path / "count.raw"
    edited.write_bytes(bench[0].read_bytes().replace(f"No. Variables: {len(names)}".encode(), f"No. Variables: {len(names) + 1}".encode(), 1))

    with pytest.raises(StressError, match=r"count\.raw: "):
        stress.scan(edited, bench[1])


def edit_value(source, target, name, point, value):
    names, start = variables(source)
    data = np.frombuffer(source.read_bytes()[start:], dtype="<f8").reshape(-1, len(names)).copy()
    data[point, names.index(name)] = value(data) if callable(value) else value
    target.write_bytes(source.read_bytes()[:start] + data.tobytes())


def test_nan_value(bench, tmp_path):
    edited = tmp_path / "nan.raw"
    edit_value(bench[0], edited, "v(mid)", 5, np.nan)

    with pytest.raises(StressError, match=r"nan\.raw: v\(mid\) is NaN"):
        stress.scan(edited, bench[1])


def test_time_not_starting_at_zero(tmp_path):
    raw, netlist = synthetic(
        tmp_path,
        ["XC1 top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10"],
        [1e-6, 2e-6, 3e-6],
        {"top": [1.0, 1.0, 1.0]},
    )

    with pytest.raises(StressError, match=r"out\.raw: time starts at 1\.0000 us, not at 0"):
        stress.scan(raw, netlist)


def test_time_not_increasing(bench, tmp_path):
    edited = tmp_path / "time.raw"
    edit_value(bench[0], edited, "time", 7, lambda data: data[5, 0])

    with pytest.raises(StressError, match=r"time\.raw: time does not increase at point 7"):
        stress.scan(edited, bench[1])


# command line


def test_command_line(tmp_path, capsys):
    raw, netlist = forward_pulse(tmp_path)
    table = tmp_path / "table.md"
    arguments = [str(raw), str(netlist), "--window", "1u", "3u", "--max-pair", "1.8", "--table", str(table)]

    assert stress.main(arguments + ["--max-forward", "0.3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert list(figures) == ["max_pair_v", "max_pair_window_v", "max_forward_v", "max_forward_window_v"]
    assert float(figures["max_pair_v"]) == pytest.approx(0.25, abs=1e-6)
    assert float(figures["max_pair_window_v"]) == pytest.approx(0.1, abs=1e-6)
    assert float(figures["max_forward_v"]) == pytest.approx(0.25, abs=1e-6)
    assert float(figures["max_forward_window_v"]) == pytest.approx(0.1, abs=1e-6)
    assert lines[lines.index("max_pair_window_v = 0.100000") + 1].startswith(
        "worst pair in window 1.0000 us to 3.0000 us: xp1 (sky130_fd_pr__pfet_01v8) d-g at "
    )
    assert lines[lines.index("max_forward_v = 0.250000") + 1] == "worst junction: xp1 (sky130_fd_pr__pfet_01v8) d-b at 0.5000 us"
    assert not any(line.startswith("devices selected") for line in lines)
    rows = table.read_text().splitlines()
    assert rows[0].split(" | ")[5:8] == ["worst pair in window", "V in window", "at us"]
    cells = rows[2].strip("| ").split(" | ")
    assert cells[:3] == ["xp1", "sky130_fd_pr__pfet_01v8", "d-g"]
    assert len(cells) == 14
    assert cells[5:7] == ["d-g", "0.100000"]
    assert cells[11:13] == ["d-b", "0.100000"]
    assert "Primitive elements left out: 2 (V 2)." in rows

    assert stress.main(arguments + ["--max-forward", "0.2"]) == 1
    assert "max_forward_v exceeds its limit of 0.2 V" in capsys.readouterr().out

    assert stress.main([str(tmp_path / "absent.raw"), str(netlist)]) == 2
    assert "absent.raw: raw file not found" in capsys.readouterr().err


@pytest.mark.parametrize("reverse", [False, True])
def test_command_line_selection_of_the_better_device(tmp_path, capsys, reverse):
    raw, netlist = two_capacitors(tmp_path, reverse)
    table = tmp_path / "table.md"
    arguments = [str(raw), str(netlist), "--window", "1.5u", "3u", "--max-pair", "1.6", "--table", str(table)]

    assert stress.main(arguments) == 1
    assert "max_pair_v = 2.500000" in capsys.readouterr().out

    assert stress.main(arguments + ["--only", "XCB"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["max_pair_v"]) == pytest.approx(1.5, abs=1e-6)
    assert float(figures["max_pair_window_v"]) == pytest.approx(1.2, abs=1e-6)
    assert "worst pair: xcb (sky130_fd_pr__cap_mim_m3_1) c0-c1 at 0.5000 us" in lines
    assert "devices judged: 1 (cap 1)" in lines
    assert "devices selected: 1 (by XCB)" in lines
    assert "devices left out by the selection: 1" in lines
    assert "max_pair_window_v within its limit of 1.6 V" in lines
    assert "| xca |" not in table.read_text()
    assert "Devices left out by the selection: 1." in table.read_text().splitlines()


def test_command_line_selections(twin, capsys):
    arguments = [str(twin[0]), str(twin[1]), "--max-pair", "2.2"]

    assert stress.main(arguments) == 1
    assert "worst pair: xdut.xpumpx.xa (sky130_fd_pr__res_xhigh_po) r0-sub at 1.0000 us" in capsys.readouterr().out

    assert stress.main(arguments + ["--only", "xdut.xpump"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "max_pair_v = 2.000000" in lines
    assert "devices selected: 4 (by xdut.xpump)" in lines
    assert "devices left out by the selection: 1" in lines

    assert stress.main(arguments + ["--only", "xdut.xpump.xina", "--only", "xdut.xpumpx"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "max_pair_v = 2.500000" in lines
    assert "devices selected: 2 (by xdut.xpump.xina, xdut.xpumpx)" in lines
    assert "devices left out by the selection: 3" in lines

    assert stress.main(arguments + ["--only", "xdut.xpump", "--only", "xdut.xpumpy"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "selection xdut.xpumpy matches no device" in captured.err
    assert "run.sp" in captured.err

    assert stress.main(arguments + ["--only", "xdut.xpump", "--max-forward", "0.3", "--only", "xdut.xpumpx"]) == 1
    assert stress.main(arguments + ["--only", "xdut.xpumpx", "--max-forward", "0.3"]) == 2
    assert "no MOSFET among the selected devices" in capsys.readouterr().err


def test_module_entry(bench):
    result = subprocess.run(
        [sys.executable, "-m", "ocaps.measure.stress", str(bench[0]), str(bench[1]), "--max-pair", "1.7"],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )

    assert result.returncode == 1
    assert "max_pair_v = 1.800000" in result.stdout
