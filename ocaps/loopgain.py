import argparse
import math
import re
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from numbers import Real
from pathlib import Path
from typing import NamedTuple

import numpy as np

from ocaps import design, limits, sim, state

CELL = "cpldo_core"
PORTS = ("VIN", "VCP", "VOUT", "SENSE", "VREF", "VSS")
LOADS_MA = (1.0, 10.0)
JOBS = 2
DESIGN = Path("designs/cpldo.toml")
STATE = Path("benches/state/cpldo.ic")
# AC ground of the pump's output resistance, whose reactance at 1 kHz is below 1 % of that resistance
PUMP_GROUND_UF = 1.0
# the operating point starts with NG this far above VOUT, about the gate-source voltage of MP
NG_START_V = 0.6
MIN_POINTS = 10
DATA = "loopgain.txt"
COLUMNS = ("frequency", "loop_re", "loop_im", "out_re", "out_im", "out_dc")
# the file holds nine digits, so T recomputed from v(vout) near a large DC gain agrees only to about 1e-5
AGREEMENT = 1e-3


class LoopError(Exception):
    pass


class Crossing(NamedTuple):
    frequency: float
    pm: float


class Margins(NamedTuple):
    dc_gain_db: float
    ugf: float
    pm: float
    gain_margin_db: float | None
    gain_margin_frequency: float | None
    crossings: tuple


class Data(NamedTuple):
    frequency: np.ndarray
    loop: np.ndarray
    out: np.ndarray
    vout: float


class Result(NamedTuple):
    corner: str
    load_ma: float
    vcp_v: float
    vout_v: float
    dc_gain_db: float
    ugf_mhz: float
    pm_deg: float
    gain_margin_db: float | None
    crossings: tuple


def margins(freq, t, *, name="loop gain"):
    """Unity-gain frequency, phase margin, DC gain and gain margin of the complex loop gain t over a rising grid.

    Every crossing of |T| = 1 going down is returned, and the one with the smallest
    phase margin gives the figure. The gain margin is taken where the unwrapped
    phase first reaches -180 degrees above the highest crossing, because below it
    |T| can come back above 1, and is None when the phase never gets there. A
    phase already at or past -180 degrees at that crossing gives 0 dB there.
    """
    freq, t = _arrays(freq, t, name)
    magnitude = np.abs(t)
    if magnitude[0] <= 1:
        raise LoopError(f"{name}: |T| is {magnitude[0]:.4g} at the first sample ({freq[0]:g} Hz), not above 1")

    start = math.degrees(np.angle(t[0]))
    if abs(start) > 90:
        raise LoopError(
            f"{name}: the phase of T is {start:.1f} degrees at {freq[0]:g} Hz, more than 90 degrees from 0, "
            "so the loop sense is wrong"
        )

    logf = np.log10(freq)
    level = np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(t)))

    # crossings of |T| = 1 going down, on log frequency and log magnitude
    below = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
    if len(below) == 0:
        raise LoopError(
            f"{name}: |T| never falls through 1 between {freq[0]:g} and {freq[-1]:g} Hz "
            f"(smallest {magnitude.min():.4g} at {freq[int(np.argmin(magnitude))]:g} Hz)"
        )
    crossings = []
    for i in below:
        fraction = level[i] / (level[i] - level[i + 1])
        at = logf[i] + fraction * (logf[i + 1] - logf[i])
        crossings.append((at, phase[i] + fraction * (phase[i + 1] - phase[i]), i + 1))
    worst = min(range(len(crossings)), key=lambda k: 180 + crossings[k][1])

    # gain margin above the highest crossing
    at, reached, after = crossings[-1]
    gain_margin_db = gain_margin_frequency = None
    if reached <= -180:
        gain_margin_db, gain_margin_frequency = 0.0, 10**at
    else:
        points = [(at, reached, 0.0)] + [(logf[k], phase[k], level[k]) for k in range(after, len(freq))]
        for (x0, p0, m0), (x1, p1, m1) in zip(points, points[1:]):
            if p1 <= -180:
                fraction = (p0 + 180) / (p0 - p1)
                gain_margin_db = -20 * (m0 + fraction * (m1 - m0))
                gain_margin_frequency = 10 ** (x0 + fraction * (x1 - x0))
                break

    return Margins(
        dc_gain_db=20 * float(level[0]),
        ugf=float(10 ** crossings[worst][0]),
        pm=float(180 + crossings[worst][1]),
        gain_margin_db=None if gain_margin_db is None else float(gain_margin_db),
        gain_margin_frequency=None if gain_margin_frequency is None else float(gain_margin_frequency),
        crossings=tuple(Crossing(float(10**x), float(180 + p)) for x, p, _ in crossings),
    )


def _arrays(freq, t, name):
    freq = np.asarray(freq)
    t = np.asarray(t)
    if freq.dtype.kind not in "biuf":
        raise LoopError(f"{name}: frequency is not an array of real numbers (dtype {freq.dtype})")
    if t.dtype.kind not in "biufc":
        raise LoopError(f"{name}: T is not an array of numbers (dtype {t.dtype})")
    if freq.ndim != 1 or t.ndim != 1:
        raise LoopError(f"{name}: frequency and T must be one-dimensional, got shapes {freq.shape} and {t.shape}")
    if len(freq) != len(t):
        raise LoopError(f"{name}: frequency and T differ in length ({len(freq)} and {len(t)} samples)")
    if len(freq) < MIN_POINTS:
        raise LoopError(f"{name}: {len(freq)} samples, fewer than the {MIN_POINTS} required")
    freq = freq.astype(float)
    t = t.astype(complex)
    for label, values in (("frequency", freq), ("T", t)):
        bad = np.flatnonzero(~np.isfinite(values))
        if len(bad):
            raise LoopError(f"{name}: {label} is {values[bad[0]]} at sample {bad[0]}")
    if freq[0] <= 0:
        raise LoopError(f"{name}: the first frequency is {freq[0]:g} Hz, not positive")
    steps = np.flatnonzero(np.diff(freq) <= 0)
    if len(steps):
        index = steps[0] + 1
        raise LoopError(
            f"{name}: frequency does not rise at sample {index} ({freq[index]:g} Hz after {freq[index - 1]:g} Hz)"
        )
    zero = np.flatnonzero(t == 0)
    if len(zero):
        raise LoopError(f"{name}: T is 0 at {freq[zero[0]]:g} Hz (sample {zero[0]}), so its phase is undefined")
    return freq, t


def analysis(data=DATA):
    """Control block that runs the operating point and the AC sweep and writes T and v(vout) to data."""
    # an ngspice vector named after a node hides v(node) in later expressions, so no vector takes a node's name
    return f"""\
.control
op
let out_level = v(vout)
ac dec 40 1k 1g
let loop = -v(vout) / v(sense)
let loop_re = real(loop)
let loop_im = imag(loop)
let out_re = real(v(vout))
let out_im = imag(v(vout))
let out_dc = op1.out_level + 0 * loop_re
set wr_singlescale
set wr_vecnames
wrdata {data} {' '.join(COLUMNS[1:])}
.endc
"""


def pump_kohm(point):
    """Output resistance of the one-stage two-branch pump, 1/(2 f Cfly) with the CCO at its loop frequency."""
    return 1 / (2 * point.choice.cco_loop_mhz * 1e6 * point.cfly.c_pf * 1e-12) / 1e3


def deck(netlist, corner, load_ma, vcp_v, point, limits_file=limits.LIMITS, control=None, supply=False):
    """ngspice deck of the AC loop gain of cpldo_core with VCP held and the loop broken at SENSE.

    With supply, the AC source drives VIN instead and SENSE follows VOUT, for the supply rejection.
    """
    resistance = _positive(pump_kohm(point), "pump output resistance")
    reservoir = _positive(point.cr.c_pf, "CR")
    vout = design.VREF_V * (1 + point.r1.r_kohm / point.r2.r_kohm)
    netlist = Path(netlist).resolve()
    setting = _corner(corner, limits_file)
    load_ma = _positive(load_ma, "load")
    vcp_v = _positive(vcp_v, "VCP")
    _check_cell(netlist)
    return (
        f"* loop gain of {CELL} at {corner}, {load_ma:g} mA, VCP {vcp_v:g} V\n"
        + sim.header(setting.process, setting.temp)
        + f".include {netlist}\n\n"
        + f"Xdut vin vcp vout sense vref 0 {CELL}\n"
        + f"Vin vin 0 dc {setting.vdd:g}{' ac 1' if supply else ''}\n"
        # VCP's level comes through 1 H, so that at AC the pump is its output resistance and CR to VOUT
        + f"Vcp vcphold 0 dc {vcp_v:g}\n"
        + "Lhold vcphold vcp 1\n"
        + f"Rpump vcp pumpac {resistance:g}k\n"
        + f"Cpump pumpac 0 {PUMP_GROUND_UF:g}u\n"
        + f"Creservoir vcp vout {reservoir:g}p\n"
        + f"Vref vref 0 dc {design.VREF_V:g}\n"
        + f"Vinj sense vout dc 0{'' if supply else ' ac 1'}\n"
        + f"Iload vout 0 dc {load_ma:g}m\n"
        # at ss, -40 C and 10 mA the operating point needs a start near regulation, or gmin stepping overflows
        + f".nodeset v(vout)={vout:g} v(xdut.ng)={vout + NG_START_V:g}\n\n"
        + (control or analysis())
        + ".end\n"
    )


def corners(limits_file=limits.LIMITS):
    """The specification's corners, from its limits file."""
    try:
        return limits.corners(limits_file)
    except limits.LimitsError as error:
        raise LoopError(str(error)) from None


def _corner(corner, limits_file):
    found = corners(limits_file)
    if corner not in found:
        raise LoopError(f"no corner {corner!r}, the corners are {', '.join(found)}")
    return found[corner]


def _positive(number, label):
    if isinstance(number, bool) or not isinstance(number, Real) or not math.isfinite(number) or number <= 0:
        raise LoopError(f"{label} must be a positive number, got {number!r}")
    return float(number)


def _check_cell(netlist):
    try:
        text = netlist.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LoopError(f"{netlist}: netlist not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LoopError(f"{netlist}: cannot be read ({error})") from None
    match = re.search(rf"^\s*\.subckt\s+{CELL}\b([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise LoopError(f"{netlist}: no .subckt {CELL}")
    ports = tuple(port.upper() for port in match.group(1).split())
    if ports != PORTS:
        raise LoopError(f"{netlist}: {CELL} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")


def read(path):
    """T, v(vout) and the operating VOUT from the data file written by analysis()."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise LoopError(f"{path}: data file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LoopError(f"{path}: cannot be read ({error})") from None
    if not lines or tuple(lines[0].split()) != COLUMNS:
        found = " ".join(lines[0].split()) if lines else "nothing"
        raise LoopError(f"{path}: the first line names {found!r}, expected {' '.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise LoopError(f"{path}, line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path}, line {number}: cannot parse {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}, line {number}: a value is not finite ({line.strip()!r})")
        rows.append(values)
    if not rows:
        raise LoopError(f"{path}: no data rows")

    data = np.array(rows)
    frequency = data[:, 0]
    loop = data[:, 1] + 1j * data[:, 2]
    out = data[:, 3] + 1j * data[:, 4]
    level = data[:, 5]
    if np.any(level != level[0]):
        raise LoopError(f"{path}: out_dc is not one value in every row")

    # Vinj puts 1 V between SENSE and VOUT, so v(vout) alone gives T again
    sense = out + 1
    if np.any(sense == 0):
        raise LoopError(f"{path}: v(sense) is 0 at some frequency")
    again = -out / sense
    spread = np.abs(again - loop) / np.maximum(np.abs(loop), 1)
    if np.any(spread > AGREEMENT):
        index = int(np.argmax(spread))
        raise LoopError(
            f"{path}, line {index + 2}: T and -v(vout)/v(sense) differ by {spread[index]:.3g} "
            f"relative at {frequency[index]:g} Hz"
        )
    return Data(frequency, loop, out, float(level[0]))


def measure(folder, text, name):
    """Run deck text through ngspice in folder and read its data file, naming the run name in every failure."""
    folder = Path(folder)
    # a data file left by an earlier run would be read as this run's if ngspice wrote none
    (folder / DATA).unlink(missing_ok=True)
    try:
        sim.run(folder, text)
    except sim.SimError as error:
        raise LoopError(f"{name}: {error}") from None
    data = read(folder / DATA)
    return margins(data.frequency, data.loop, name=f"{folder / DATA} ({name})"), data


def run(netlist, corner, load_ma, vcp_v, folder, point, limits_file=limits.LIMITS):
    text = deck(netlist, corner, load_ma, vcp_v, point, limits_file=limits_file)
    found, data = measure(folder, text, f"{corner}, {load_ma:g} mA")
    return Result(
        corner=corner,
        load_ma=float(load_ma),
        vcp_v=float(vcp_v),
        vout_v=data.vout,
        dc_gain_db=found.dc_gain_db,
        ugf_mhz=found.ugf / 1e6,
        pm_deg=found.pm,
        gain_margin_db=found.gain_margin_db,
        crossings=found.crossings,
    )


def table(results, command, held):
    lines = [
        f"Generated by `{command}`.",
        "",
        "| Corner | Load (mA) | VCP (V) | VOUT (V) | DC gain (dB) | Unity-gain frequency (MHz) | Phase margin (°) "
        "| Gain margin (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        gain_margin = "not reached" if result.gain_margin_db is None else f"{result.gain_margin_db:.1f}"
        lines.append(
            f"| {result.corner} | {result.load_ma:g} | {result.vcp_v:.4f} | {result.vout_v:.4f} | "
            f"{result.dc_gain_db:.1f} | {result.ugf_mhz:.3f} | {result.pm_deg:.1f} | {gain_margin} |"
        )
    notes = [result for result in results if len(result.crossings) > 1]
    if notes:
        lines.append("")
    for result in notes:
        each = ", ".join(f"{crossing.frequency / 1e6:.3f} MHz ({crossing.pm:.1f}°)" for crossing in result.crossings)
        lines.append(
            f"At {result.corner} and {result.load_ma:g} mA, |T| falls through 1 at {each}, "
            "and the table gives the smallest phase margin."
        )
    lines += ["", f"VCP is held at {held}.", "", "The DC gain is the gain at 1 kHz, the lowest frequency of the sweep."]
    if any(result.gain_margin_db is None for result in results):
        lines += ["", "A gain margin that is not reached means that the phase stays above -180° up to 1 GHz."]
    return "\n".join(lines) + "\n"


def _vcp_values(entries, names):
    values = {}
    for entry in entries or ():
        corner, equals, value = entry.partition("=")
        if not equals:
            raise LoopError(f"--vcp {entry!r} is not CORNER=VOLTS")
        if corner not in names:
            raise LoopError(f"--vcp names no corner {corner!r}, the corners are {', '.join(names)}")
        if corner in values:
            raise LoopError(f"--vcp gives {corner} twice")
        try:
            volts = float(value)
        except ValueError:
            raise LoopError(f"--vcp {entry!r}: {value!r} is not a number") from None
        values[corner] = _positive(volts, f"--vcp of {corner}")
    missing = [corner for corner in names if corner not in values]
    if missing:
        raise LoopError(f"no --vcp for {', '.join(missing)}")
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(
        prog="python -m ocaps.loopgain",
        description=f"AC loop gain of {CELL} with VCP held, at every corner and load.",
    )
    parser.add_argument("netlist", type=Path, help=f"netlist that defines {CELL}")
    parser.add_argument(
        "--vcp",
        action="append",
        metavar="CORNER=VOLTS",
        help="VCP held at a corner, once per corner (default vcp_settled of the state table)",
    )
    parser.add_argument("--load", action="append", type=float, metavar="MA", help="load current in mA (default 1 and 10)")
    parser.add_argument("--out", type=Path, required=True, help="folder of the runs and of loopgain.md")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"runs at a time (default {JOBS})")
    parser.add_argument("--limits", type=Path, default=limits.LIMITS, help="limits file that holds the corners")
    parser.add_argument(
        "--design", type=Path, default=DESIGN, help=f"design point that gives the pump's AC model (default {DESIGN})"
    )
    parser.add_argument(
        "--state", type=Path, default=STATE, help="state table whose vcp_settled holds VCP when no --vcp is given"
    )
    arguments = parser.parse_args(argv)

    try:
        point = design.load(arguments.design)
    except design.DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        names = list(corners(arguments.limits))
        if arguments.vcp:
            vcp = _vcp_values(arguments.vcp, names)
            held = "the values given by --vcp"
        else:
            vcp = state.held(arguments.state, arguments.limits)
            held = f"vcp_settled of {arguments.state}"
        loads = [_positive(load, "--load") for load in arguments.load or LOADS_MA]
        if len(set(loads)) != len(loads):
            raise LoopError("--load gives a load twice")
        if arguments.jobs < 1:
            raise LoopError(f"--jobs must be at least 1, got {arguments.jobs}")
        _check_cell(arguments.netlist.resolve())
    except (LoopError, state.StateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # a report from an earlier run must not outlive a failed one
    report = arguments.out / "loopgain.md"
    try:
        report.unlink(missing_ok=True)
    except OSError as error:
        print(f"error: {report} cannot be removed ({error})", file=sys.stderr)
        return 2

    cases = [(corner, load) for corner in names for load in loads]

    def one(case):
        corner, load = case
        try:
            folder = arguments.out / f"{corner}_{load:g}mA"
            return run(arguments.netlist, corner, load, vcp[corner], folder, point, arguments.limits)
        except (LoopError, sim.SimError) as error:
            return error

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(one, cases))
    failed = [result for result in results if isinstance(result, Exception)]
    for error in failed:
        print(f"error: {error}", file=sys.stderr)
    if failed:
        return 2

    text = table(results, "python -m ocaps.loopgain " + shlex.join(argv), held)
    try:
        arguments.out.mkdir(parents=True, exist_ok=True)
        report.write_text(text, encoding="utf-8")
    except OSError as error:
        print(f"error: {report} cannot be written ({error})", file=sys.stderr)
        return 2
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
