import csv
import math
import re
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout")

# A resistive drop scales with the current, so the extracted-minus-schematic
# VGS at 1 mA must be a tenth of that at 10 mA. The hand figure counts the
# metal 2 straps and bus only, so it lies below the extracted drop, and
# contacts, local interconnect and via 1 are taken to add at most 1.5 times it.
RATIO_1MA = (Decimal("0.08"), Decimal("0.12"))
HAND_SHARE = (Decimal("0.4"), Decimal("1.0"))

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


@dataclass(frozen=True)
class Drop:
    name: str
    at_1ma_mv: float
    at_10ma_mv: float
    ratio: float | None
    share: float | None
    passed: bool


@dataclass(frozen=True)
class Drops:
    corners: list
    hand_mv: float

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

    limit = Decimal(str(limit_mv))
    differences = [_difference_mv(schematic, extracted, corner) for corner in corners]
    results = []
    for corner, difference in zip(corners, differences):
        results.append(
            Corner(corner, schematic[corner], extracted[corner], float(difference), abs(difference) <= limit)
        )

    magnitudes = [abs(difference) for difference in differences]
    worst = results[magnitudes.index(max(magnitudes))]
    return Comparison(results, worst, limit_mv)


def source_drop(schematic_1ma, extracted_1ma, schematic_10ma, extracted_10ma, corners, hand_mv):
    """Check the extracted source drop of MP against its hand figure at every corner."""
    if not corners:
        raise CompareError("no corners to compare")
    if isinstance(hand_mv, bool) or not isinstance(hand_mv, (int, float)) or not 0 < hand_mv < math.inf:
        raise CompareError(f"hand strap drop must be a finite number of mV above 0, got {hand_mv!r}")

    results = []
    for corner in corners:
        at_1ma = _difference_mv(schematic_1ma, extracted_1ma, corner, "1 mA")
        at_10ma = _difference_mv(schematic_10ma, extracted_10ma, corner, "10 mA")

        # no extracted drop at 10 mA leaves nothing to scale, which fails the corner
        if at_10ma <= 0:
            results.append(Drop(corner, float(at_1ma), float(at_10ma), None, None, False))
            continue
        ratio = at_1ma / at_10ma
        share = Decimal(str(hand_mv)) / at_10ma
        passed = RATIO_1MA[0] <= ratio <= RATIO_1MA[1] and HAND_SHARE[0] <= share <= HAND_SHARE[1]
        results.append(Drop(corner, float(at_1ma), float(at_10ma), float(ratio), float(share), passed))
    return Drops(results, hand_mv)


def _difference_mv(schematic, extracted, corner, load=None):
    at = f" at {load}" if load else ""
    for kind, values in (("schematic", schematic), ("extracted", extracted)):
        if corner not in values:
            raise CompareError(f"corner {corner} missing from the {kind} values{at}")
        value = values[corner]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CompareError(f"corner {corner}: {kind} value {value!r}{at} is not a finite number")

    # Subtract the decimal text of the values, because binary floats put a
    # difference of exactly the limit a few ulp either side of it.
    return (Decimal(str(extracted[corner])) - Decimal(str(schematic[corner]))) * 1000


def check_fresh(values, design, netlists=()):
    """Refuse figures written before the design point, or any of the netlists they come from, last changed."""
    design_time = _modified(design, "design point")
    for path in values:
        if _modified(path, "values file") < design_time:
            raise CompareError(f"{path}: older than {design}, so it holds figures of an earlier design point")
        for netlist in netlists:
            if _modified(path, "values file") < _modified(netlist, "netlist"):
                raise CompareError(f"{path}: older than {netlist}, so it holds figures of an earlier netlist")


def _modified(path, what):
    try:
        return Path(path).stat().st_mtime_ns
    except FileNotFoundError:
        raise CompareError(f"{path}: {what} not found") from None
    except OSError as error:
        raise CompareError(f"{path}: cannot be read ({error.strerror})") from None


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


def drop_table(drops):
    lines = [
        "| Corner | Extracted less schematic at 1 mA (mV) | At 10 mA (mV) | Ratio | Hand drop over the 10 mA figure |",
        "|---|---:|---:|---:|---:|",
    ]
    for corner in drops.corners:
        ratio = "-" if corner.ratio is None else f"{corner.ratio:.3f}"
        share = "-" if corner.share is None else f"{corner.share:.3f}"
        lines.append(f"| {corner.name} | {corner.at_1ma_mv:+.3f} | {corner.at_10ma_mv:+.3f} | {ratio} | {share} |")

    verdict = "PASS" if drops.passed else "FAIL"
    lines.append("")
    lines.append(
        f"Source drop, ratio within {RATIO_1MA[0]} to {RATIO_1MA[1]}, hand figure {drops.hand_mv:.3f} mV "
        f"within {HAND_SHARE[0]} to {HAND_SHARE[1]} of the 10 mA figure: {verdict}"
    )
    return "\n".join(lines) + "\n"


# the own extraction against signoff's: VGS within 0.5 mV at both currents, and the strap drop, its extracted less
# schematic VGS at 10 mA, within 10 %
REDUCED_VGS_MV = Decimal("0.5")
REDUCED_DROP_SHARE = (Decimal("0.9"), Decimal("1.1"))


@dataclass(frozen=True)
class Reduced:
    name: str
    at_1ma_mv: float
    at_10ma_mv: float
    drop_share: float | None
    passed: bool


def reduced(full_1ma, reduced_1ma, full_10ma, reduced_10ma, schematic_10ma, corners):
    """The reduced extraction of MP against signoff's own at every corner."""
    if not corners:
        raise CompareError("no corners to compare")
    results = []
    for corner in corners:
        at_1ma = _difference_mv(full_1ma, reduced_1ma, corner, "1 mA")
        at_10ma = _difference_mv(full_10ma, reduced_10ma, corner, "10 mA")
        full_drop = _difference_mv(schematic_10ma, full_10ma, corner, "10 mA")
        reduced_drop = _difference_mv(schematic_10ma, reduced_10ma, corner, "10 mA")
        near = abs(at_1ma) <= REDUCED_VGS_MV and abs(at_10ma) <= REDUCED_VGS_MV
        # no drop in signoff's extraction leaves nothing to hold the reduced drop to, which fails the corner
        if full_drop <= 0:
            results.append(Reduced(corner, float(at_1ma), float(at_10ma), None, False))
            continue
        share = reduced_drop / full_drop
        passed = near and REDUCED_DROP_SHARE[0] <= share <= REDUCED_DROP_SHARE[1]
        results.append(Reduced(corner, float(at_1ma), float(at_10ma), float(share), passed))
    return results


def reduced_table(results):
    lines = [
        "| Corner | Reduced less signoff's at 1 mA (mV) | At 10 mA (mV) | Strap drop, reduced over signoff's |",
        "|---|---:|---:|---:|",
    ]
    for corner in results:
        share = "none" if corner.drop_share is None else f"{corner.drop_share:.3f}"
        lines.append(f"| {corner.name} | {corner.at_1ma_mv:+.3f} | {corner.at_10ma_mv:+.3f} | {share} |")
    verdict = "PASS" if all(corner.passed for corner in results) else "FAIL"
    lines.append("")
    lines.append(
        f"Own extraction against signoff's, VGS within {REDUCED_VGS_MV} mV and strap drop within "
        f"{REDUCED_DROP_SHARE[0]} to {REDUCED_DROP_SHARE[1]} of it: {verdict}"
    )
    return "\n".join(lines) + "\n"
