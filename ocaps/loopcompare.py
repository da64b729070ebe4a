"""Loop gain of the loop bench at its tones against the AC loop gain of make loopgain, at every corner and load."""

import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from ocaps import loopgain
from ocaps.pumpreport import ReportError, read_figures

LOADS = {"1ma": "1mA", "10ma": "10mA"}
LIMIT_DB = 3.5
LIMIT_DEG = 10.0
# two injection amplitudes at one corner
AMPLITUDE_DB = 0.5
AMPLITUDE_DEG = 2.0
GAIN = re.compile(r"^\|T\| at (1|10) mA: (.*)$")
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
POINT = re.compile(rf"^({NUMBER}) MHz ({NUMBER}) dB$")


class CompareError(Exception):
    pass


class Row(NamedTuple):
    corner: str
    load: str
    pm_bench: float
    pm_ac: float
    ugf_bench_mhz: float
    ugf_ac_mhz: float
    worst_db: float
    worst_db_mhz: float
    passed: bool


def ac_at(data, frequencies):
    """T of the AC sweep at each frequency, interpolated on log frequency in dB and unwrapped phase."""
    logf = np.log10(data.frequency)
    targets = np.log10(np.asarray(frequencies, dtype=float))
    if targets.min() < logf[0] or targets.max() > logf[-1]:
        raise CompareError("a tone lies outside the AC sweep")
    level = np.interp(targets, logf, 20 * np.log10(np.abs(data.loop)))
    phase = np.interp(targets, logf, np.degrees(np.unwrap(np.angle(data.loop))))
    return level, phase


def bench_gains(log, key):
    """|T| in dB at each tone, from the post script's line for the load."""
    try:
        text = Path(log).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CompareError(f"{log}: not found") from None
    load = "1" if key == "1ma" else "10"
    for line in text.splitlines():
        match = GAIN.match(line)
        if match and match.group(1) == load:
            points = [POINT.match(item.strip()) for item in match.group(2).split(",")]
            if not all(points):
                raise CompareError(f"{log}: cannot parse {line!r}")
            return [float(point.group(1)) * 1e6 for point in points], [float(point.group(2)) for point in points]
    raise CompareError(f"{log}: no |T| line at {load} mA")


def compare(corner, key, log, data):
    try:
        figures = read_figures(log, names=(f"pm_{key}_deg", f"ugf_{key}_khz"))
    except ReportError as error:
        raise CompareError(str(error)) from None
    frequencies, levels = bench_gains(log, key)
    ac_levels, _ = ac_at(data, frequencies)
    found = loopgain.margins(data.frequency, data.loop)
    gaps = np.asarray(levels) - ac_levels
    worst = int(np.argmax(np.abs(gaps)))
    pm_gap = figures[f"pm_{key}_deg"] - found.pm
    passed = bool(abs(gaps[worst]) <= LIMIT_DB and abs(pm_gap) <= LIMIT_DEG)
    return Row(corner, key, figures[f"pm_{key}_deg"], found.pm, figures[f"ugf_{key}_khz"] / 1e3, found.ugf / 1e6,
               float(gaps[worst]), frequencies[worst] / 1e6, passed)


def amplitudes(log, other):
    """Largest gap of |T| at a tone and of the phase margin between two runs at different amplitudes, and whether
    both lie within their limits at both loads."""
    worst_db, worst_deg = 0.0, 0.0
    for key in LOADS:
        one_f, one = bench_gains(log, key)
        two_f, two = bench_gains(other, key)
        if one_f != two_f:
            raise CompareError(f"{log} and {other} hold different tones")
        worst_db = max([worst_db] + [abs(a - b) for a, b in zip(one, two)])
        try:
            margins = [read_figures(path, names=(f"pm_{key}_deg",))[f"pm_{key}_deg"] for path in (log, other)]
        except ReportError as error:
            raise CompareError(str(error)) from None
        worst_deg = max(worst_deg, abs(margins[0] - margins[1]))
    return worst_db, worst_deg, bool(worst_db <= AMPLITUDE_DB and worst_deg <= AMPLITUDE_DEG)


def table(rows):
    lines = [
        "| Corner | Load | Phase margin, bench and AC (°) | Unity-gain frequency, bench and AC (MHz) "
        "| Largest gap of abs(T) at a tone (dB) | Within 3.5 dB and 10° |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row.corner} | {row.load.replace('ma', ' mA')} | {row.pm_bench:.1f}, {row.pm_ac:.1f} | "
            f"{row.ugf_bench_mhz:.2f}, {row.ugf_ac_mhz:.2f} | {row.worst_db:+.2f} at {row.worst_db_mhz:g} MHz | "
            f"{'yes' if row.passed else 'no'} |"
        )
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ocaps.loopcompare", description=__doc__)
    parser.add_argument("sim", type=Path, help="output folder of signoff sim of the loop bench")
    parser.add_argument("loopgain", type=Path, help="output folder of make loopgain")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--amplitude", type=Path, nargs=2, metavar=("LOG", "OTHER"), help="post logs at two amplitudes")
    args = parser.parse_args(argv)
    args.out.unlink(missing_ok=True)
    rows = []
    try:
        corners = sorted(path.name for path in (args.sim / "spec" / "loop").glob("*") if path.is_dir())
        if not corners:
            raise CompareError(f"{args.sim}: no run of the loop bench")
        for corner in corners:
            for key, folder in LOADS.items():
                data = loopgain.read(args.loopgain / f"{corner}_{folder}" / loopgain.DATA)
                rows.append(compare(corner, key, args.sim / "spec" / "loop" / corner / "post.log", data))
    except (CompareError, loopgain.LoopError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    text = table(rows)
    passed = all(row.passed for row in rows)
    text += f"\nLoop bench against the AC loop gain with VCP held, within {LIMIT_DB:g} dB and {LIMIT_DEG:g}°: "
    text += "PASS\n" if passed else "FAIL\n"
    if args.amplitude:
        try:
            worst_db, worst_deg, within = amplitudes(*args.amplitude)
        except CompareError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        passed = passed and within
        text += (
            f"\nTwo amplitudes ({args.amplitude[0]} and {args.amplitude[1]}): abs(T) within {worst_db:.2f} dB and the "
            f"phase margin within {worst_deg:.2f}°, limits {AMPLITUDE_DB:g} dB and {AMPLITUDE_DEG:g}°: "
            f"{'PASS' if within else 'FAIL'}\n"
        )
    verdict = "PASS" if passed else "FAIL"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text, encoding="utf-8")
    print(text, end="")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
