"""CPU a Newton iteration of the dc bench at tt with MP replaced by the extracted pass array, against the schematic."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ocaps import sim

# "OCAPS architecture", Budgets: the extracted netlist against the schematic
BUDGET = 2.0
MP_LINE = re.compile(r"^XMP VIN ng VOUT VOUT sky130_fd_pr__nfet_01v8_lvt .*$", re.MULTILINE)
MP_ARRAY = "XMP VIN ng VOUT VSS cpldo_pass"
PASS_SUBCKT = re.compile(r"^\.subckt cpldo_pass\b", re.MULTILINE | re.IGNORECASE)
ITERATIONS = re.compile(r"^Total iterations = (\d+)\s*$", re.MULTILINE)
CPU = re.compile(r"^cpu_s = (\S+)$")
DECK_FILES = ("run.sp", "cells.spice")


class RatioError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    folder: Path
    extracted: bool
    iterations: int
    cpu_s: float

    @property
    def per_iteration_ms(self):
        return 1e3 * self.cpu_s / self.iterations


def extracted_cells(cells, array):
    """cells.spice of the schematic run with MP replaced by an instance of the extracted array, which is appended."""
    if len(MP_LINE.findall(cells)) != 1:
        raise RatioError(f"{len(MP_LINE.findall(cells))} lines of MP in the cells, not one")
    if PASS_SUBCKT.search(cells):
        raise RatioError("the cells already hold a subcircuit cpldo_pass")
    if len(PASS_SUBCKT.findall(array)) != 1:
        raise RatioError("the extracted netlist does not hold exactly one subcircuit cpldo_pass")
    return MP_LINE.sub(MP_ARRAY, cells) + "\n" + array.rstrip() + "\n"


def prepare(run, array, out):
    """A schematic and an extracted copy of the run folder of signoff sim, under out."""
    try:
        folders = {name: sim.copy_run(run, Path(out) / name, DECK_FILES) for name in ("schematic", "extracted")}
    except sim.SimError as error:
        raise RatioError(str(error)) from None
    cells = folders["extracted"] / "cells.spice"
    cells.write_text(extracted_cells(cells.read_text(encoding="utf-8"), Path(array).read_text(encoding="utf-8")))
    return folders


def simulate(folder):
    """ngspice on the folder's deck, one thread, with the CPU time of the process written to cpu.txt."""
    try:
        cpu = sim.run_copy(folder)
    except sim.SimError as error:
        raise RatioError(str(error)) from None
    (Path(folder) / "cpu.txt").write_text(f"cpu_s = {cpu:.3f}\n", encoding="utf-8")


def read_run(folder):
    """Iterations from ngspice's log, CPU from cpu.txt, and whether the deck holds the extracted array."""
    folder = Path(folder)
    try:
        log = (folder / "run.log").read_text(encoding="utf-8", errors="replace")
        cpu = (folder / "cpu.txt").read_text(encoding="utf-8")
        cells = (folder / "cells.spice").read_text(encoding="utf-8")
    except FileNotFoundError as error:
        raise RatioError(f"{error.filename}: not found") from None
    counts = ITERATIONS.findall(log)
    if len(counts) != 1:
        raise RatioError(f"{folder / 'run.log'}: {len(counts)} lines of total iterations, not one")
    iterations = int(counts[0])
    if iterations <= 0:
        raise RatioError(f"{folder / 'run.log'}: {iterations} iterations")
    match = CPU.match(cpu.strip())
    try:
        cpu_s = float(match.group(1)) if match else None
    except ValueError:
        cpu_s = None
    if cpu_s is None or not cpu_s > 0 or cpu_s == float("inf"):
        raise RatioError(f"{folder / 'cpu.txt'}: no positive CPU time in {cpu.strip()!r}")
    return Run(folder, bool(PASS_SUBCKT.search(cells)), iterations, cpu_s)


def ratio(runs):
    """CPU a Newton iteration of the extracted run over the schematic run, in whatever order they come."""
    extracted = [run for run in runs if run.extracted]
    schematic = [run for run in runs if not run.extracted]
    if len(extracted) != 1 or len(schematic) != 1:
        raise RatioError(f"{len(schematic)} schematic and {len(extracted)} extracted runs, not one of each")
    return schematic[0], extracted[0], extracted[0].per_iteration_ms / schematic[0].per_iteration_ms


def report(runs):
    schematic, extracted, value = ratio(runs)
    lines = ["| Netlist of MP | Newton iterations | CPU (s) | CPU a Newton iteration (ms) |", "|---|---:|---:|---:|"]
    for label, run in (("schematic", schematic), ("extracted array", extracted)):
        lines.append(f"| {label} | {run.iterations} | {run.cpu_s:.2f} | {run.per_iteration_ms:.4f} |")
    verdict = "within" if value <= BUDGET else "over"
    lines.append("")
    lines.append(f"ratio {value:.3f}, {verdict} the budget of {BUDGET:g}")
    return "\n".join(lines) + "\n", value <= BUDGET


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ocaps.ratio", description=__doc__)
    parser.add_argument("run", help="run folder of signoff sim of the dc bench at tt on the schematic")
    parser.add_argument("array", help="extracted netlist of cpldo_pass")
    parser.add_argument("--out", default="build/ratio", help="folder of both runs and ratio.md")
    args = parser.parse_args(argv)
    try:
        folders = prepare(args.run, args.array, args.out)
        for folder in folders.values():
            simulate(folder)
        text, within = report([read_run(folder) for folder in folders.values()])
    except RatioError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    (Path(args.out) / "ratio.md").write_text(text, encoding="utf-8")
    print(text, end="")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
