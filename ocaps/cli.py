import argparse
import sys
from pathlib import Path

from ocaps import compare, design, netlist

DEFAULT_DESIGN = Path("designs/cpldo.toml")
DEFAULT_NETLIST = Path("build/netlist")
DEFAULT_SCHEMATIC_VALUES = Path("build/signoff/cpldo.sim.pass/spec/values.csv")
DEFAULT_EXTRACTED_VALUES = Path("build/signoff/cpldo/spec/values.csv")
DEFAULT_LIMITS = Path("signoff/cpldo.limits.toml")
DEFAULT_COMPARISON = Path("build/pass/compare.md")
DEFAULT_FULL_VALUES = Path("build/pass/rc/spec/values.csv")
DEFAULT_REDUCED_COMPARISON = Path("build/pass/reduced.md")


def check(arguments):
    design.load(arguments.design)
    print(f"{arguments.design}: ok")


def write_netlists(arguments):
    design_point = design.load(arguments.design)
    for path in netlist.write(design_point, arguments.out):
        print(path)


def compare_pass(arguments):
    out = arguments.out
    try:
        # a report left from an earlier run must not stand in for this one
        out.unlink(missing_ok=True)

        compare.check_fresh((arguments.schematic, arguments.extracted), arguments.design)
        corners = compare.read_corners(arguments.limits)
        schematic = compare.read_values(arguments.schematic, arguments.row, "schematic")
        extracted = compare.read_values(arguments.extracted, arguments.row, "layout")
        result = compare.compare(schematic, extracted, corners, arguments.limit_mv)

        if arguments.hand_drop_mv is None:
            raise compare.CompareError("no hand strap drop given (--hand-drop-mv)")
        drops = compare.source_drop(
            compare.read_values(arguments.schematic, arguments.row_1ma, "schematic"),
            compare.read_values(arguments.extracted, arguments.row_1ma, "layout"),
            schematic,
            extracted,
            corners,
            arguments.hand_drop_mv,
        )
        text = compare.table(result) + "\n" + compare.drop_table(drops)

        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text, encoding="utf-8")
    except OSError as error:
        raise compare.CompareError(f"{out}: cannot be written ({error.strerror})") from None

    print(text, end="")
    return 0 if result.passed and drops.passed else 1


def compare_reduced(arguments):
    out = arguments.out
    try:
        out.unlink(missing_ok=True)
        compare.check_fresh(
            (arguments.full, arguments.reduced), arguments.design, (arguments.reduced_netlist, arguments.full_netlist)
        )
        compare.check_fresh((arguments.schematic,), arguments.design)
        corners = compare.read_corners(arguments.limits)
        results = compare.reduced(
            compare.read_values(arguments.full, arguments.row_1ma, "layout"),
            compare.read_values(arguments.reduced, arguments.row_1ma, "layout"),
            compare.read_values(arguments.full, arguments.row, "layout"),
            compare.read_values(arguments.reduced, arguments.row, "layout"),
            compare.read_values(arguments.schematic, arguments.row, "schematic"),
            corners,
        )
        text = compare.reduced_table(results)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text, encoding="utf-8")
    except OSError as error:
        raise compare.CompareError(f"{out}: cannot be written ({error.strerror})") from None
    print(text, end="")
    return 0 if all(corner.passed for corner in results) else 1


def parser():
    top = argparse.ArgumentParser(prog="ocaps", description="Sizing tool for SKY130 analog blocks.")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    command = commands.add_parser("check", help="validate a design point")
    command.add_argument("design", type=Path, metavar="DESIGN")
    command.set_defaults(run=check)

    command = commands.add_parser("netlist", help="render the cell netlists of a design point")
    command.add_argument("design", type=Path, nargs="?", default=DEFAULT_DESIGN, metavar="DESIGN")
    command.add_argument("--out", type=Path, default=DEFAULT_NETLIST, metavar="DIR")
    command.set_defaults(run=write_netlists)

    command = commands.add_parser(
        "compare-pass", help="compare the extracted pass device VGS with the schematic at every corner"
    )
    command.add_argument("--schematic", type=Path, default=DEFAULT_SCHEMATIC_VALUES, metavar="PATH")
    command.add_argument("--extracted", type=Path, default=DEFAULT_EXTRACTED_VALUES, metavar="PATH")
    command.add_argument("--row", default="pass_vgs_10ma")
    command.add_argument("--row-1ma", default="pass_vgs_1ma")
    command.add_argument("--design", type=Path, default=DEFAULT_DESIGN, metavar="PATH")
    command.add_argument("--hand-drop-mv", type=float, metavar="MV")
    command.add_argument("--limits", type=Path, default=DEFAULT_LIMITS, metavar="PATH")
    command.add_argument("--limit-mv", type=float, default=10.0, metavar="MV")
    command.add_argument("--out", type=Path, default=DEFAULT_COMPARISON, metavar="PATH")
    command.set_defaults(run=compare_pass)

    command = commands.add_parser(
        "compare-reduced", help="compare the own extraction of the pass device with signoff's at every corner"
    )
    command.add_argument("--schematic", type=Path, default=DEFAULT_SCHEMATIC_VALUES, metavar="PATH")
    command.add_argument("--full", type=Path, default=DEFAULT_FULL_VALUES, metavar="PATH")
    command.add_argument("--reduced", type=Path, default=DEFAULT_EXTRACTED_VALUES, metavar="PATH")
    command.add_argument("--row", default="pass_vgs_10ma")
    command.add_argument("--row-1ma", default="pass_vgs_1ma")
    command.add_argument("--design", type=Path, default=DEFAULT_DESIGN, metavar="PATH")
    command.add_argument("--limits", type=Path, default=DEFAULT_LIMITS, metavar="PATH")
    command.add_argument("--reduced-netlist", type=Path, default=Path("build/reduced/cpldo_pass.spice"), metavar="PATH")
    command.add_argument("--full-netlist", type=Path, default=Path("build/extracted/cpldo_pass.spice"), metavar="PATH")
    command.add_argument("--out", type=Path, default=DEFAULT_REDUCED_COMPARISON, metavar="PATH")
    command.set_defaults(run=compare_reduced)

    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        status = arguments.run(arguments)
    except (design.DesignError, netlist.NetlistError, compare.CompareError) as error:
        print(error, file=sys.stderr)
        return 1
    return status or 0
