import csv
import math
import re
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    schematic: float
    extracted: float
    difference_mv: float
    passed: bool


@dataclass(frozen=True)
class Comparison:
    corners: list
    worst: Corner
    limit_mv: float

    @property
    def passed(self):
        return all(corner.passed for corner in self.corners)


def read_values(path, row, netlist, unit="V"):
    """Read the values of one row and netlist kind from a values.csv into {corner: value}."""
    path = Path(path)
    if netlist not in NETLISTS:
        raise CompareError(f"netlist kind must be one of {', '.join(NETLISTS)}, got {netlist!r}")
    try:
        with path.open(newline="", encoding="utf-8") as stream:
            lines = list(csv.reader(stream, strict=True))
    except FileNotFoundError:
        raise CompareError(f"{path}: file not found") from None
    except OSError as error:
        raise CompareError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise CompareError(f"{path}: not UTF-8 text") from None
    except csv.Error as error:
        raise CompareError(f"{path}: not a valid csv file ({error})") from None

    if not lines or lines[0] != HEADER:
        raise CompareError(f"{path}: header must be {','.join(HEADER)}")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise CompareError(f"{path}, line {number}: expected {len(HEADER)} fields, got {len(fields)}")
        name, corner, text, found_unit, kind = fields
        if not name or not corner or not kind:
            raise CompareError(f"{path}, line {number}: needs a row, a corner and a netlist kind")
        if name != row or kind != netlist:
            continue

        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise CompareError(f"{path}, line {number}: {row} at {corner} is not a finite number ({text!r})")
        if found_unit != unit:
            raise CompareError(
                f"{path}, line {number}: {row} at {corner} is in {found_unit!r}, expected {unit!r}"
            )
        if corner in values:
            raise CompareError(f"{path}, line {number}: {row} at {corner} given twice")
        values[corner] = float(text)

    if not values:
        raise CompareError(f"{path}: no {row} row for the {netlist} netlist")
    return values


def read_corners(path):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise CompareError(f"{path}: file not found") from None
    except OSError as error:
        raise CompareError(f"{path}: cannot be read ({error.strerror})") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"{path}: invalid TOML, {' '.join(str(error).split())}") from None

    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CompareError(f"{path}: no [[corner]] entries")
    names = []
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name:
            raise CompareError(f"{path}: a [[corner]] entry has no name")
        if name in names:
            raise CompareError(f"{path}: corner {name} given twice")
        names.append(name)
    return names


def compare(schematic, extracted, corners, limit_mv):
    if not corners:
        raise CompareError("no corners to compare")
    if isinstance(limit_mv, bool) or not isinstance(limit_mv, (int, float)) or not 0 <= limit_mv < math.inf:
        raise CompareError(f"limit must be a finite number of mV, at least 0, got {limit_mv!r}")

    for corner in corners:
        for kind, values in (("schematic", schematic), ("extracted", extracted)):
            if corner not in values:
                raise CompareError(f"corner {corner} missing from the {kind} values")
            value = values[corner]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CompareError(f"corner {corner}: {kind} value {value!r} is not a finite number")

    # Subtract the decimal text of the values, because binary floats put a
    # difference of exactly the limit a few ulp either side of it.
    limit = Decimal(str(limit_mv))
    results = []
    differences = []
    for corner in corners:
        difference = (Decimal(str(extracted[corner])) - Decimal(str(schematic[corner]))) * 1000
        differences.append(abs(difference))
        results.append(
            Corner(corner, schematic[corner], extracted[corner], float(difference), abs(difference) <= limit)
        )

    worst = results[differences.index(max(differences))]
    return Comparison(results, worst, limit_mv)


def table(comparison):
    lines = [
        "| Corner | Schematic (V) | Extracted (V) | Difference (mV) |",
        "|---|---:|---:|---:|",
    ]
    for corner in comparison.corners:
        cells = [
            corner.name,
            f"{corner.schematic:.6f}",
            f"{corner.extracted:.6f}",
            f"{corner.difference_mv:+.3f}",
        ]
        lines.append(f"| {' | '.join(cells)} |")

    worst = comparison.worst
    verdict = "PASS" if comparison.passed else "FAIL"
    lines.append("")
    limit = f"limit {comparison.limit_mv:g} mV"
    lines.append(f"Worst corner {worst.name} at {worst.difference_mv:+.3f} mV, {limit}: {verdict}")
    return "\n".join(lines) + "\n"
