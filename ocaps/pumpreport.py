import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ocaps import design

DESIGN = Path("designs/cpldo.toml")
CORNERS = ("tt", "ss_cold", "ff_hot")
BENCHES = ("pump_alone", "pump_loop", "pump_start")
CROSSING = "crossing"
CCO_FIGURES = ("f_0ua_mhz", "f_2ua_mhz", "f_4ua_mhz", "f_20ua_mhz")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Check:
    run: str
    figure: str
    value: float
    limit: float
    sense: str
    rule: str

    @property
    def met(self):
        if self.sense == "max":
            return self.value <= self.limit
        if self.sense == "less":
            return self.value < self.limit
        return self.value >= self.limit


def read_figures(path, names=None):
    """The name = number lines of a post script's log, where any other line with ' = ' is an error.

    With names, the log is ngspice's own, and only lines that begin with one of the names are read, each exactly once.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ReportError(f"{path}: not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot be read ({error})") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if " = " not in line:
            continue
        if names is not None and line.split(" ", 1)[0] not in names:
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise ReportError(f"{path}, line {number}: cannot parse {line.strip()!r}")
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise ReportError(f"{path}, line {number}: {value!r} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}, line {number}: {name} is {value}")
        if name in figures:
            raise ReportError(f"{path}, line {number}: {name} is printed twice")
        figures[name] = value
    if not figures:
        raise ReportError(f"{path}: no figure")
    missing = [name for name in names or () if name not in figures]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return figures


def collect(sim, crossing, cco):
    """Figures of every bench and corner under sim, of the oscillator under cco and of the crossing run, by run name."""
    runs = {}
    for bench in BENCHES:
        for corner in CORNERS:
            runs[f"{bench} {corner}"] = read_figures(Path(sim) / "spec" / bench / corner / "post.log")
    for corner in CORNERS:
        runs[f"cco {corner}"] = read_figures(Path(cco) / "spec" / "cco" / corner / "run.log", CCO_FIGURES)
    folders = sorted((Path(crossing) / "spec" / "pump_loop").glob("ss_cold*"))
    if len(folders) != 1:
        raise ReportError(f"{Path(crossing) / 'spec' / 'pump_loop'}: expected one ss_cold run, found {len(folders)}")
    runs[f"pump_loop {CROSSING}"] = read_figures(folders[0] / "post.log")
    return runs


def need(figures, run, name):
    if name not in figures:
        raise ReportError(f"{run}: no figure {name}")
    return figures[name]


def checks(runs, top_mhz):
    """Every check of the runs, with the CCO's top frequency top_mhz of the design point."""
    found = []

    def add(run, figure, limit, sense, rule):
        found.append(Check(run, figure, need(runs[run], run, figure), limit, sense, rule))

    add("pump_alone ss_cold", "vcp_v", 2.4, "min", "VCP with VDDP at 1.55 V, 20 uA and the CCO at its top frequency")
    for corner in CORNERS:
        add(f"pump_alone {corner}", "f_cco_mhz", top_mhz, "max", "top frequency of the CCO")
        add(f"cco {corner}", "f_0ua_mhz", top_mhz, "max", "top frequency of the CCO, no sensed current")
    for run in runs:
        if run.startswith("cco "):
            continue
        add(run, "max_pair_v", 1.8, "max", "largest terminal pair of any device")
        add(run, "max_forward_v", 0.3, "max", "largest forward junction of a pump switch in steady operation")
    for corner in CORNERS:
        top = need(runs[f"pump_alone {corner}"], f"pump_alone {corner}", "f_cco_mhz")
        for bench in ("pump_loop", "pump_start"):
            run = f"{bench} {corner}"
            value = need(runs[run], run, "f_cco_mhz")
            found.append(Check(run, "f_cco_mhz", value, top, "less", "CCO settles below its top frequency"))
        run = f"pump_start {corner}"
        if "vddp_at_vin_pass_v" in runs[run]:
            add(run, "vddp_at_vin_pass_v", 1.75, "max", "VDDP when VIN passes 1.75 V")
        add(run, "vddp_max_v", 1.75, "max", "VDDP throughout the start")
        add(run, "vin_less_vddp_v", 0.1, "max", "VDDP follows VIN (at VIN = 1.5 V)")
        add(run, "vcp_vout_max_v", 1.8, "max", "VCP - VOUT throughout the start")
        add(run, "vcp_vout_v", 0.5, "min", "the pump has started (VCP - VOUT at the end)")
    return found


def table(runs, found):
    names = sorted({name for figures in runs.values() for name in figures})
    lines = ["| Run | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for run, figures in runs.items():
        cells = [f"{figures[name]:.4g}" if name in figures else "" for name in names]
        lines.append(f"| {run} | " + " | ".join(cells) + " |")
    lines += ["", "| Run | Figure | Value | Limit | Rule | Status |", "|---|---|---|---|---|---|"]
    for check in found:
        bound = {"max": "at most ", "less": "below ", "min": "at least "}[check.sense] + f"{check.limit:.4g}"
        status = "met" if check.met else "MISSED"
        lines.append(f"| {check.run} | {check.figure} | {check.value:.4g} | {bound} | {check.rule} | {status} |")
    missed = sum(not check.met for check in found)
    lines += ["", f"{len(found) - missed} of {len(found)} checks met, {missed} missed."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ocaps.pumpreport", description="Table and checks of the pump benches.")
    parser.add_argument("sim", type=Path, help="--out folder of signoff sim of the three pump benches")
    parser.add_argument("crossing", type=Path, help="--out folder of the pump_loop run at ss_cold with 1.98 V in")
    parser.add_argument("cco", type=Path, help="--out folder of signoff sim of the cco bench")
    parser.add_argument("--out", type=Path, help="write the report here as well")
    parser.add_argument(
        "--design", type=Path, default=DESIGN, help=f"design point that gives the CCO's top frequency (default {DESIGN})"
    )
    arguments = parser.parse_args(argv)
    try:
        top_mhz = design.load(arguments.design).choice.cco_fmax_mhz
    except design.DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        runs = collect(arguments.sim, arguments.crossing, arguments.cco)
        text = table(runs, checks(runs, top_mhz))
        if arguments.out:
            arguments.out.parent.mkdir(parents=True, exist_ok=True)
            arguments.out.write_text(text, encoding="utf-8")
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
