import math
import re
import shutil
import threading
import time
import tomllib

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import CASES, DESIGN, ROOT
from ocaps import cli, design, loopgain, sim, state
from ocaps.loopgain import LoopError

LOOPGAIN = CASES / "loopgain"
# the grid of the deck, 40 points a decade from 1 kHz to 1 GHz
FREQ = np.logspace(3, 9, 241)
GAIN = 1000
POLE1 = 2e3
VCP = ["--vcp", "tt=2.178", "--vcp", "ss_cold=2.366", "--vcp", "ff_hot=1.955"]
POINT = design.load(DESIGN)
TABLE = ROOT / "benches" / "state" / "cpldo.ic"


def loop(f, gain=GAIN, poles=(POLE1,), zeros=(), resonance=None):
    """Loop gain with real poles and zeros in Hz and an optional second-order section.

    The section (f0, q_pole, q_zero) has a pair of poles of quality q_pole at f0 over a
    pair of zeros of quality q_zero at f0, so it peaks where q_pole > q_zero and dips
    where q_pole < q_zero.
    """
    s = 1j * np.asarray(f, dtype=float)
    t = gain * np.ones_like(s)
    for pole in poles:
        t = t / (1 + s / pole)
    for zero in zeros:
        t = t * (1 + s / zero)
    if resonance:
        f0, q_pole, q_zero = resonance
        t = t * (1 + s / (q_zero * f0) + (s / f0) ** 2) / (1 + s / (q_pole * f0) + (s / f0) ** 2)
    return t


def exact(function, low=1e3, high=1e9):
    """Every crossing of |T| = 1 going down, solved on the function itself, with its phase margin."""
    fine = np.logspace(math.log10(low), math.log10(high), 200001)
    level = np.abs(function(fine)) - 1
    found = []
    for i in np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0)):
        ugf = brentq(lambda f: abs(function(f)) - 1, fine[i], fine[i + 1], xtol=1e-9, rtol=1e-15)
        phase = np.unwrap(np.angle(function(np.append(fine[fine < ugf], ugf))))
        found.append((ugf, 180 + math.degrees(phase[-1])))
    return found


def rotated(t, degrees):
    """t turned so that its first sample has the given phase."""
    return t * np.exp(1j * (math.radians(degrees) - np.angle(t[0])))


# margins of a two-pole loop


@pytest.mark.parametrize("pole2, above", [(3.00e6, True), (2.98e6, False)])
def test_two_pole_margins(pole2, above):
    def function(f):
        return loop(f, poles=(POLE1, pole2))

    [(ugf, pm)] = exact(function)
    assert (pm > 60) == above
    assert abs(pm - 60) < 0.2

    found = loopgain.margins(FREQ, function(FREQ))
    assert found.ugf == pytest.approx(ugf, rel=0.01)
    assert found.pm == pytest.approx(pm, abs=0.5)
    assert (found.pm > 60) == above
    assert found.dc_gain_db == pytest.approx(20 * math.log10(abs(function(FREQ[0]))), abs=1e-9)
    assert found.crossings == ((found.ugf, found.pm),)
    # two poles never take the phase to -180 degrees
    assert found.gain_margin_db is None and found.gain_margin_frequency is None


def test_three_pole_gain_margin():
    poles = (POLE1, 3e6, 20e6)

    def function(f):
        return loop(f, poles=poles)

    [(ugf, pm)] = exact(function)
    phase180 = brentq(lambda f: np.degrees(sum(np.arctan(f / pole) for pole in poles)) - 180, 1e6, 1e9, rtol=1e-14)
    gain_margin_db = -20 * math.log10(abs(function(phase180)))

    found = loopgain.margins(FREQ, function(FREQ))
    assert found.ugf == pytest.approx(ugf, rel=0.01)
    assert found.pm == pytest.approx(pm, abs=0.5)
    assert found.gain_margin_frequency == pytest.approx(phase180, rel=0.01)
    assert found.gain_margin_db == pytest.approx(gain_margin_db, abs=0.1)
    assert 0 < found.gain_margin_db < 30


def test_unstable_loop_reports_negative_margin():
    poles = (POLE1, 1e5, 3e5)
    found = loopgain.margins(FREQ, loop(FREQ, poles=poles))
    [(ugf, pm)] = exact(lambda f: loop(f, poles=poles))

    assert pm < 0
    assert found.pm == pytest.approx(pm, abs=0.5)
    # the phase is past -180 degrees at the crossing, so the gain margin is taken there
    assert found.gain_margin_db == 0.0
    assert found.gain_margin_frequency == found.ugf


# several crossings

# A notch below the crossing of the plain loop pulls |T| under 1 and back, and lags
# the phase at the first crossing, so the worse margin comes first. A peak above
# the plain crossing lifts |T| over 1 again and lags the phase at the second.
SHAPES = {
    "worse first": dict(poles=(POLE1, 50e6), resonance=(4e5, 0.3, 3)),
    "worse second": dict(poles=(POLE1, 50e6), resonance=(6e6, 3, 0.7)),
}


@pytest.mark.parametrize("shape, worse", [("worse first", 0), ("worse second", 1)])
def test_smallest_margin_of_two_crossings(shape, worse):
    def function(f):
        return loop(f, **SHAPES[shape])

    crossings = exact(function)
    assert len(crossings) == 2
    assert min(range(2), key=lambda k: crossings[k][1]) == worse
    assert abs(crossings[0][1] - crossings[1][1]) > 30

    found = loopgain.margins(FREQ, function(FREQ))
    assert len(found.crossings) == 2
    # a peak spans few samples of the grid, so the margins are held to 1 degree here
    for (ugf, pm), crossing in zip(crossings, found.crossings):
        assert crossing.frequency == pytest.approx(ugf, rel=0.01)
        assert crossing.pm == pytest.approx(pm, abs=1)
    assert found.pm == min(crossing.pm for crossing in found.crossings)
    assert (found.ugf, found.pm) == found.crossings[worse]


# limits of margins


@pytest.mark.parametrize("first, passed", [(1.001, True), (1.0, False), (0.999, False)])
def test_first_sample_above_one(first, passed):
    t = loop(FREQ, gain=1)
    t = t * first / abs(t[0])
    t[0] = first
    if passed:
        assert loopgain.margins(FREQ, t).ugf > FREQ[0]
    else:
        with pytest.raises(LoopError, match=rf"^run a: \|T\| is {first:g} at the first sample \(1000 Hz\), not above 1"):
            loopgain.margins(FREQ, t, name="run a")


@pytest.mark.parametrize("degrees, passed", [(89, True), (-89, True), (91, False), (-91, False)])
def test_phase_at_lowest_frequency(degrees, passed):
    t = rotated(loop(FREQ, poles=(POLE1, 3e6)), degrees)
    if passed:
        assert loopgain.margins(FREQ, t).dc_gain_db == pytest.approx(20 * math.log10(abs(t[0])))
    else:
        with pytest.raises(LoopError, match=rf"^run b: the phase of T is {degrees}\.0 degrees .* loop sense is wrong"):
            loopgain.margins(FREQ, t, name="run b")


def test_inverted_loop_sense_fails():
    with pytest.raises(LoopError, match=r"^tt, 1 mA: the phase of T is .*loop sense is wrong"):
        loopgain.margins(FREQ, -loop(FREQ, poles=(POLE1, 3e6)), name="tt, 1 mA")


def test_no_crossing_fails():
    t = 10 * np.exp(-1j * np.linspace(0, 2, len(FREQ)))
    with pytest.raises(LoopError, match=r"^run c: \|T\| never falls through 1 between 1000 and 1e\+09 Hz"):
        loopgain.margins(FREQ, t, name="run c")


@pytest.mark.parametrize("points, passed", [(10, True), (9, False)])
def test_fewest_points(points, passed):
    freq = np.logspace(3, 9, points)
    t = loop(freq, poles=(POLE1, 3e6))
    if passed:
        assert loopgain.margins(freq, t).ugf == pytest.approx(exact(lambda f: loop(f, poles=(POLE1, 3e6)))[0][0], rel=0.05)
    else:
        with pytest.raises(LoopError, match=r"^run d: 9 samples, fewer than the 10 required"):
            loopgain.margins(freq, t, name="run d")


def garble(kind):
    freq = FREQ.copy()
    t = loop(FREQ, poles=(POLE1, 3e6))
    if kind == "nan in T":
        t[50] = complex(np.nan, 0)
    elif kind == "infinite frequency":
        freq[-1] = np.inf
    elif kind == "unequal lengths":
        t = t[:-1]
    elif kind == "falling frequency":
        freq[[100, 101]] = freq[[101, 100]]
    elif kind == "repeated frequency":
        freq[101] = freq[100]
    elif kind == "zero frequency":
        freq[0] = 0
    elif kind == "zero T":
        t[200] = 0
    elif kind == "text":
        t = t.astype(str)
    return freq, t


@pytest.mark.parametrize(
    "kind, message",
    [
        ("nan in T", r"T is \(?nan\+0j\)? at sample 50"),
        ("infinite frequency", r"frequency is inf at sample 240"),
        ("unequal lengths", r"frequency and T differ in length \(241 and 240 samples\)"),
        ("falling frequency", r"frequency does not rise at sample 101"),
        ("repeated frequency", r"frequency does not rise at sample 101"),
        ("zero frequency", r"the first frequency is 0 Hz, not positive"),
        ("zero T", r"T is 0 at .* \(sample 200\), so its phase is undefined"),
        ("text", r"T is not an array of numbers"),
    ],
)
def test_garbled_arrays_fail(kind, message):
    freq, t = garble(kind)
    with pytest.raises(LoopError, match=rf"^run e: {message}"):
        loopgain.margins(freq, t, name="run e")


# data file


def test_read_recorded_run():
    data = loopgain.read(LOOPGAIN / "tt_1ma.txt")
    assert len(data.frequency) == 241
    assert data.frequency[0] == 1e3 and data.frequency[-1] == pytest.approx(1e9)
    assert data.vout == pytest.approx(1.20118858, abs=1e-8)

    found = loopgain.margins(data.frequency, data.loop)
    assert found.pm == pytest.approx(70.35, abs=0.01)
    assert found.ugf == pytest.approx(2.096e6, rel=1e-3)


@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled.txt", r"garbled\.txt, line 101: 3 fields, expected 6"),
        ("nan.txt", r"nan\.txt, line 61: a value is not finite"),
        ("header.txt", r"header\.txt: the first line names .*vout', expected frequency loop_re"),
        ("disagree.txt", r"disagree\.txt, line \d+: T and -v\(vout\)/v\(sense\) differ by"),
        ("absent.txt", r"absent\.txt: data file not found"),
    ],
)
def test_bad_data_file_fails(case, message):
    with pytest.raises(LoopError, match=message):
        loopgain.read(LOOPGAIN / case)


def test_empty_data_file_fails(tmp_path):
    path = tmp_path / loopgain.DATA
    path.write_text(" ".join(loopgain.COLUMNS) + "\n")
    with pytest.raises(LoopError, match=r"loopgain\.txt: no data rows"):
        loopgain.read(path)


# deck


def core_with_sense(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text((LOOPGAIN / "ports.spice").read_text().replace("VOUT VREF", "VOUT SENSE VREF"))
    return core


def element(lines, name):
    """The value of the two-terminal element name in a deck, in its own unit."""
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, name
    value = found[0][3]
    scale = {"k": 1e3, "p": 1e-12, "u": 1e-6}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def test_deck(tmp_path):
    core = core_with_sense(tmp_path)
    text = loopgain.deck(core, "ss_cold", 10, 2.366, POINT)
    lines = text.splitlines()

    assert lines[0] == "* loop gain of cpldo_core at ss_cold, 10 mA, VCP 2.366 V"
    assert ".temp -40" in lines
    assert any(line.startswith(".include") and line.endswith("corners/ss.spice") for line in lines)
    assert f".include {core.resolve()}" in lines
    for line in (
        "Xdut vin vcp vout sense vref 0 cpldo_core",
        "Vin vin 0 dc 1.62",
        "Vcp vcphold 0 dc 2.366",
        "Lhold vcphold vcp 1",
        "Vref vref 0 dc 0.6",
        "Vinj sense vout dc 0 ac 1",
        "Iload vout 0 dc 10m",
        "op",
        "ac dec 40 1k 1g",
        "wrdata loopgain.txt loop_re loop_im out_re out_im out_dc",
    ):
        assert line in lines
    assert lines[-1] == ".end"

    vectors = {match.group(1).lower() for match in re.finditer(r"^let (\S+) =", text, re.MULTILINE)}
    assert vectors and not vectors & {"vin", "vcp", "vout", "sense", "vref"}


def test_deck_pump_model_comes_from_the_design(tmp_path):
    point = tomllib.loads(DESIGN.read_text())
    lines = loopgain.deck(core_with_sense(tmp_path), "tt", 1, 2.2, POINT).splitlines()

    # the pump is 1/(2 f Cfly) at the CCO's loop frequency, and CR runs from VCP to VOUT
    resistance = 1 / (2 * point["choice"]["cco_loop_mhz"] * 1e6 * point["cfly"]["c_pf"] * 1e-12)
    assert element(lines, "Rpump") == pytest.approx(resistance, rel=1e-5)
    assert any(line.startswith("Rpump vcp pumpac ") for line in lines)
    assert element(lines, "Creservoir") == pytest.approx(point["cr"]["c_pf"] * 1e-12, rel=1e-9)
    assert any(line.startswith("Creservoir vcp vout ") for line in lines)

    # the capacitor under the pump's resistance is an AC ground from the first frequency of the sweep up
    reactance = 1 / (2 * math.pi * FREQ[0] * element(lines, "Cpump"))
    assert reactance < 0.01 * resistance
    assert any(line.startswith("Cpump pumpac 0 ") for line in lines)

    vout = 0.6 * (1 + point["r1"]["r_kohm"] / point["r2"]["r_kohm"])
    assert f".nodeset v(vout)={vout:g} v(xdut.ng)={vout + 0.6:g}" in lines


@pytest.mark.parametrize(
    "edits, ratio",
    [((("cfly", "c_pf", "2.0"),), 2), ((("choice", "cco_loop_mhz", "3.0"),), 2), ((("cfly", "c_pf", "8.0"),), 0.5)],
)
def test_deck_pump_resistance_follows_the_design(tmp_path, design_copy, edits, ratio):
    core = core_with_sense(tmp_path)
    plain = element(loopgain.deck(core, "tt", 1, 2.2, POINT).splitlines(), "Rpump")
    edited = element(loopgain.deck(core, "tt", 1, 2.2, design.load(design_copy(*edits))).splitlines(), "Rpump")
    assert edited == pytest.approx(ratio * plain, rel=1e-5)


# cpldo_core as an inverting unity gain from SENSE to VOUT, so T is 1 at every frequency
UNITY_CORE = """\
* unity loop
.subckt cpldo_core VIN VCP VOUT SENSE VREF VSS
E1 VOUT VSS SENSE VREF -1
Rng ng VSS 1k
.ends cpldo_core
"""


def test_deck_normalises_t_to_the_injection(tmp_path):
    core = tmp_path / "unity.spice"
    core.write_text(UNITY_CORE)
    sim.run(tmp_path / "run", loopgain.deck(core, "tt", 1, 2.2, POINT))
    data = loopgain.read(tmp_path / "run" / loopgain.DATA)

    assert data.frequency[0] == FREQ[0]
    assert abs(data.loop[0]) == pytest.approx(1, abs=1e-6)
    assert np.allclose(data.loop, 1, atol=1e-6)
    assert data.vout == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize(
    "case, corner, message",
    [
        ("ports.spice", "tt", r"ports\.spice: cpldo_core has ports VIN VCP VOUT VREF VSS, expected VIN VCP VOUT SENSE VREF VSS"),
        ("absent.spice", "tt", r"absent\.spice: netlist not found"),
        ("tt_1ma.txt", "tt", r"tt_1ma\.txt: no \.subckt cpldo_core"),
        ("ports.spice", "sf_cold", r"no corner 'sf_cold', the corners are tt, ss_cold, ff_hot"),
    ],
)
def test_deck_refuses(case, corner, message):
    with pytest.raises(LoopError, match=message):
        loopgain.deck(LOOPGAIN / case, corner, 1, 2.18, POINT)


@pytest.mark.parametrize("load, vcp", [(0, 2.18), (-1, 2.18), (1, math.nan), (1, True)])
def test_deck_refuses_numbers(load, vcp):
    with pytest.raises(LoopError, match=r"must be a positive number"):
        loopgain.deck(LOOPGAIN / "ports.spice", "tt", load, vcp, POINT)


# a second simulation with a loop known in closed form

GM1, R1, C1 = 1e-3, 100e3, 1 / (2 * math.pi * 100e3 * POLE1)
GM2, R2, C2 = 1e-3, 10e3, 1 / (2 * math.pi * 10e3 * 3e6)

# G1 drives current into N1 and G2 draws it out of N2, so the path from SENSE to
# VOUT inverts and T = -v(vout)/v(sense) is positive at DC.
LINEAR = f"""\
* linear two-stage loop with a unity follower
Vref ref 0 dc 0.6
G1 0 n1 sense ref {GM1:.12g}
R1 n1 0 {R1:.12g}
C1 n1 0 {C1:.12g}
G2 n2 0 n1 0 {GM2:.12g}
R2 n2 0 {R2:.12g}
C2 n2 0 {C2:.12g}
E1 vout 0 n2 0 1
Vinj sense vout dc 0 ac 1

"""


def test_linear_loop_against_closed_form(tmp_path):
    def closed(f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return GM1 * R1 / (1 + s * R1 * C1) * GM2 * R2 / (1 + s * R2 * C2)

    [(ugf, pm)] = exact(closed)
    found, data = loopgain.measure(tmp_path, LINEAR + loopgain.analysis() + ".end\n", "linear loop")

    assert found.ugf == pytest.approx(ugf, rel=0.01)
    assert found.pm == pytest.approx(pm, abs=1)
    assert found.dc_gain_db == pytest.approx(20 * math.log10(abs(closed(1e3))), abs=0.01)
    gain = GM1 * R1 * GM2 * R2
    assert data.vout == pytest.approx(0.6 * gain / (1 + gain), rel=1e-6)
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1\n")


def test_stale_data_file_is_not_read(tmp_path):
    shutil.copy(LOOPGAIN / "tt_1ma.txt", tmp_path / loopgain.DATA)
    with pytest.raises(LoopError, match=r"loopgain\.txt: data file not found"):
        loopgain.measure(tmp_path, LINEAR + ".control\nop\n.endc\n.end\n", "linear loop")


def test_failed_simulation_names_the_run(tmp_path):
    with pytest.raises(LoopError, match=r"^tt, 1 mA: .*run\.sp"):
        loopgain.run(LOOPGAIN / "broken_core.spice", "tt", 1, 2.18, tmp_path, POINT)


# one run of cpldo_core


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    assert cli.main(["netlist", str(DESIGN), "--out", str(folder)]) == 0
    return folder / "cpldo_core.spice"


def test_core_at_tt(core, tmp_path):
    result = loopgain.run(core, "tt", 1, 2.18, tmp_path / "tt_1mA", POINT)
    assert result.corner == "tt" and result.load_ma == 1
    assert math.isfinite(result.pm_deg) and 0 < result.pm_deg < 120
    assert abs(result.vout_v - 1.2) < 0.05
    assert result.ugf_mhz > 0 and result.dc_gain_db > 0


# command line


def test_cli_needs_vcp_at_every_corner(tmp_path, capsys):
    code = loopgain.main([str(LOOPGAIN / "broken_core.spice"), *VCP[:4], "--out", str(tmp_path)])
    assert code == 2
    assert capsys.readouterr().err == "error: no --vcp for ff_hot\n"
    assert not (tmp_path / "loopgain.md").exists()


@pytest.mark.parametrize(
    "vcp, message",
    [
        (["--vcp", "tt=2.1", "--vcp", "tt=2.2"], "--vcp gives tt twice"),
        (["--vcp", "nokit=2.1"], "--vcp names no corner 'nokit'"),
        (["--vcp", "tt:2.1"], "--vcp 'tt:2.1' is not CORNER=VOLTS"),
        (["--vcp", "tt=high"], "--vcp 'tt=high': 'high' is not a number"),
    ],
)
def test_cli_refuses_vcp(tmp_path, capsys, vcp, message):
    code = loopgain.main([str(LOOPGAIN / "broken_core.spice"), *vcp, *VCP, "--out", str(tmp_path)])
    assert code == 2
    assert capsys.readouterr().err.startswith(f"error: {message}")


def fake_run(case, active=None):
    """Stand-in for sim.run that leaves the recorded data file case in the run folder."""
    lock = threading.Lock()
    count = {"now": 0, "most": 0, "runs": 0}

    def run(folder, deck, name="run.sp", timeout=600):
        with lock:
            count["now"] += 1
            count["runs"] += 1
            count["most"] = max(count["most"], count["now"])
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(deck)
        shutil.copy(LOOPGAIN / case, folder / loopgain.DATA)
        time.sleep(0.05)
        with lock:
            count["now"] -= 1
        return ""

    return run, count


def test_cli_garbled_data_file_fails(tmp_path, capsys, monkeypatch):
    run, _ = fake_run("garbled.txt")
    monkeypatch.setattr(loopgain.sim, "run", run)
    (tmp_path / "loopgain.md").write_text("report of an earlier run\n")
    code = loopgain.main([str(LOOPGAIN / "broken_core.spice"), *VCP, "--load", "1", "--out", str(tmp_path)])

    assert code == 2
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 3
    for corner, error in zip(loopgain.corners(), errors):
        assert error == f"error: {tmp_path / f'{corner}_1mA' / 'loopgain.txt'}, line 101: 3 fields, expected 6"
    assert not (tmp_path / "loopgain.md").exists()


@pytest.mark.parametrize("jobs", [1, 2, 3])
def test_cli_table(tmp_path, capsys, monkeypatch, jobs):
    run, count = fake_run("tt_1ma.txt")
    monkeypatch.setattr(loopgain.sim, "run", run)
    argv = [str(LOOPGAIN / "broken_core.spice"), *VCP, "--out", str(tmp_path), "--jobs", str(jobs)]
    assert loopgain.main(argv) == 0

    assert count["runs"] == 6
    assert count["most"] == jobs
    for corner in loopgain.corners():
        for load in ("1mA", "10mA"):
            deck = (tmp_path / f"{corner}_{load}" / "run.sp").read_text()
            assert deck.startswith(f"* loop gain of cpldo_core at {corner}, {load[:-2]} mA")
    printed = capsys.readouterr().out
    text = (tmp_path / "loopgain.md").read_text()
    assert printed == text
    lines = text.splitlines()
    assert lines[0] == f"Generated by `python -m ocaps.loopgain {' '.join(argv)}`."
    rows = [line for line in lines if line.startswith("| ") and not line.startswith("| Corner")]
    assert [row.split(" | ")[:2] for row in rows] == [
        [f"| {corner}", load] for corner in loopgain.corners() for load in ("1", "10")
    ]
    assert rows[0] == "| tt | 1 | 2.1780 | 1.2012 | 44.2 | 2.096 | 70.3 | 19.9 |"
    assert "VCP is held at the values given by --vcp." in lines


def test_cli_refuses_jobs(tmp_path, capsys):
    code = loopgain.main([str(LOOPGAIN / "broken_core.spice"), *VCP, "--out", str(tmp_path), "--jobs", "0"])
    assert code == 2
    assert capsys.readouterr().err == "error: --jobs must be at least 1, got 0\n"


def test_deck_takes_its_corner_from_the_limits_file(tmp_path):
    core = core_with_sense(tmp_path)
    own = tmp_path / "limits.toml"
    own.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 50\nvdd = 1.7\n')

    lines = loopgain.deck(core, "tt", 1, 2.2, POINT, limits_file=own).splitlines()

    assert "Vin vin 0 dc 1.7" in lines
    assert ".temp 50" in lines
    with pytest.raises(loopgain.LoopError, match="no corner 'ff_hot', the corners are tt"):
        loopgain.deck(core, "ff_hot", 1, 2.2, POINT, limits_file=own)


def test_cli_takes_cr_from_the_design(tmp_path, monkeypatch, design_copy):
    run, _ = fake_run("tt_1ma.txt")
    monkeypatch.setattr(loopgain.sim, "run", run)
    point = design_copy(("cr", "c_pf", "33.0"))
    argv = [str(LOOPGAIN / "broken_core.spice"), *VCP, "--load", "1", "--out", str(tmp_path), "--design", str(point)]
    assert loopgain.main(argv) == 0
    for corner in loopgain.corners():
        assert "Creservoir vcp vout 33p" in (tmp_path / f"{corner}_1mA" / "run.sp").read_text().splitlines()


def test_cli_takes_the_pump_resistance_from_the_design(tmp_path, monkeypatch, design_copy):
    run, _ = fake_run("tt_1ma.txt")
    monkeypatch.setattr(loopgain.sim, "run", run)
    point = design_copy(("cfly", "c_pf", "2.0"), ("choice", "cco_loop_mhz", "5.0"))
    argv = [str(LOOPGAIN / "broken_core.spice"), *VCP, "--load", "1", "--out", str(tmp_path), "--design", str(point)]
    assert loopgain.main(argv) == 0
    for corner in loopgain.corners():
        lines = (tmp_path / f"{corner}_1mA" / "run.sp").read_text().splitlines()
        assert element(lines, "Rpump") == pytest.approx(1 / (2 * 5e6 * 2e-12), rel=1e-5)


def held_deck_values(folder):
    values = {}
    for corner in loopgain.corners():
        lines = (folder / f"{corner}_1mA" / "run.sp").read_text().splitlines()
        [line] = [line for line in lines if line.startswith("Vcp vcphold 0 dc ")]
        values[corner] = float(line.split()[-1])
    return values


def test_cli_holds_vcp_at_the_state_table(tmp_path, capsys, monkeypatch):
    run, _ = fake_run("tt_1ma.txt")
    monkeypatch.setattr(loopgain.sim, "run", run)
    monkeypatch.chdir(ROOT)
    argv = [str(LOOPGAIN / "broken_core.spice"), "--load", "1", "--out", str(tmp_path)]
    assert loopgain.main(argv) == 0

    values = held_deck_values(tmp_path)
    assert values == pytest.approx(state.held(TABLE, loopgain.limits.LIMITS), rel=1e-9)
    assert len(set(values.values())) == 3
    assert "VCP is held at vcp_settled of benches/state/cpldo.ic." in capsys.readouterr().out


def test_cli_holds_vcp_at_a_given_state_table(tmp_path, monkeypatch):
    run, _ = fake_run("tt_1ma.txt")
    monkeypatch.setattr(loopgain.sim, "run", run)
    table = tmp_path / "cpldo.ic"
    table.write_text(".param vcp_settled={(vdd < 1.71 ? 2.31 : (vdd < 1.89 ? 2.22 : 1.93))}\n")
    argv = [str(LOOPGAIN / "broken_core.spice"), "--load", "1", "--out", str(tmp_path / "out"), "--state", str(table)]
    assert loopgain.main(argv) == 0
    assert held_deck_values(tmp_path / "out") == {"ss_cold": 2.31, "tt": 2.22, "ff_hot": 1.93}


@pytest.mark.parametrize(
    "text, message",
    [
        ("* no parameter\n", r"0 lines of \.param vcp_settled, expected one"),
        (".param vcp_settled={(vdd < 1.71 ? 2.31 : (vdd < 1.89 ? 2.22 : high))}\n", "cannot parse"),
    ],
)
def test_cli_refuses_a_bad_state_table(tmp_path, capsys, text, message):
    table = tmp_path / "cpldo.ic"
    table.write_text(text)
    argv = [str(LOOPGAIN / "broken_core.spice"), "--out", str(tmp_path / "out"), "--state", str(table)]
    assert loopgain.main(argv) == 2
    assert re.match(rf"error: {re.escape(str(table))}: {message}", capsys.readouterr().err)
    assert not (tmp_path / "out" / "loopgain.md").exists()


def test_cli_refuses_a_missing_design(tmp_path, capsys):
    argv = [str(LOOPGAIN / "broken_core.spice"), *VCP, "--out", str(tmp_path), "--design", str(tmp_path / "absent.toml")]
    assert loopgain.main(argv) == 2
    assert "absent.toml" in capsys.readouterr().err
