"""Step error of the stress bench's largest pair, from runs at its sign-off step and at a half and a quarter of it."""

import argparse
import math
import sys
from pathlib import Path

from ocaps import limits
from ocaps.pumpreport import ReportError, read_figures

FIGURE = "max_pair_v"
BENCHES = ("stress", "stress_half", "stress_quarter")
STEPS = {"stress": "sign-off step", "stress_half": "half step", "stress_quarter": "quarter step"}
ROW = "overstress"


class StepError(Exception):
    pass


def read_runs(sim):
    """max_pair_v and where it lies, by bench and corner, from each run's post.log under sim/spec."""
    spec = Path(sim) / "spec"
    found = {}
    for bench in BENCHES:
        folders = sorted(path for path in (spec / bench).glob("*") if path.is_dir())
        if not folders:
            raise StepError(f"{spec / bench}: no run folder")
        for folder in folders:
            log = folder / "post.log"
            try:
                value = read_figures(log, names=(FIGURE,))[FIGURE]
            except ReportError as error:
                raise StepError(str(error)) from None
            where = [line for line in log.read_text(encoding="utf-8").splitlines() if line.startswith(f"{FIGURE} is at ")]
            if len(where) != 1:
                raise StepError(f"{log}: {len(where)} lines that place {FIGURE}, not one")
            found.setdefault(bench, {})[folder.name] = (value, where[0][len(FIGURE) + 7 :])
    corners = [set(found[bench]) for bench in BENCHES]
    if any(names != corners[0] for names in corners):
        raise StepError(f"the benches ran at different corners: {', '.join(sorted(set.union(*corners)))}")
    return found


def step_errors(found):
    """By corner: the largest |change| of max_pair_v at a finer step, and the bench that gave it."""
    errors = {}
    for corner, (base, _) in found["stress"].items():
        changes = [(abs(found[bench][corner][0] - base), bench) for bench in BENCHES[1:]]
        for change, bench in changes:
            if not math.isfinite(change):
                raise StepError(f"{bench} at {corner}: {FIGURE} is not finite")
        errors[corner] = max(changes)
    return errors


def largest(errors):
    """The corner of the largest step error, and that error."""
    if not errors:
        raise StepError("no corner")
    corner = max(errors, key=lambda name: errors[name][0])
    return corner, errors[corner][0]


def tightened(limit, error):
    """The bar less the step error, rounded down to 0.1 mV."""
    return math.floor((limit - error) * 1e4 + 1e-9) / 1e4


def report(found, limit):
    errors = step_errors(found)
    corner, error = largest(errors)
    lines = [
        f"| Corner | {' | '.join(STEPS[bench].capitalize() + ' (V)' for bench in BENCHES)} | Step error (mV) |",
        "|---|---:|---:|---:|---:|",
    ]
    for name in sorted(errors):
        values = " | ".join(f"{found[bench][name][0]:.5f}" for bench in BENCHES)
        lines.append(f"| {name} | {values} | {1e3 * errors[name][0]:.2f} |")
    lines.append("")
    for name in sorted(errors):
        for bench in BENCHES:
            lines.append(f"- {name}, {STEPS[bench]}: {found[bench][name][1]}")
    lines.append("")
    lines.append(
        f"Largest step error {1e3 * error:.2f} mV at {corner}; the {ROW} bar of {limit:g} V less it is "
        f"{tightened(limit, error):.4f} V"
    )
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ocaps.stressstep", description=__doc__)
    parser.add_argument("sim", help="output folder of signoff sim of stress, stress_half and stress_quarter")
    parser.add_argument("--out", help="markdown report")
    parser.add_argument("--limits", default=str(limits.LIMITS))
    args = parser.parse_args(argv)
    try:
        text = report(read_runs(args.sim), limits.spec_max(ROW, args.limits))
    except (StepError, limits.LimitsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text, encoding="utf-8")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
