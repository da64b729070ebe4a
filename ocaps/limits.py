import tomllib
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "cpldo.limits.toml"


class LimitsError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: int | float
    vdd: float


def _load(path):
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise LimitsError(f"{path}: file not found") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise LimitsError(f"{path}: invalid TOML, {' '.join(str(error).split())}") from None


def corners(path=LIMITS):
    """The corners of the specification by name, in the order of the limits file."""
    path = Path(path)
    data = _load(path)

    found = {}
    for entry in data.get("corner", []):
        name, process = entry.get("name"), entry.get("process")
        numbers = [entry.get("temp"), entry.get("vdd")]
        if (
            not isinstance(name, str)
            or not isinstance(process, str)
            or any(isinstance(value, bool) or not isinstance(value, Real) for value in numbers)
        ):
            raise LimitsError(f"{path}: a [[corner]] entry lacks a name, a process, a temperature or a supply")
        if name in found:
            raise LimitsError(f"{path}: corner {name} given twice")
        found[name] = Corner(name, process, numbers[0], float(numbers[1]))
    if not found:
        raise LimitsError(f"{path}: no [[corner]] entries")
    return found


def spec_max(name, path=LIMITS):
    """The max of the specification row name."""
    path = Path(path)
    data = _load(path)
    rows = [entry for entry in data.get("spec", []) if entry.get("name") == name]
    if len(rows) != 1:
        raise LimitsError(f"{path}: {len(rows)} [[spec]] rows named {name}, not one")
    value = rows[0].get("max")
    if isinstance(value, bool) or not isinstance(value, Real):
        raise LimitsError(f"{path}: row {name} has no numeric max")
    return float(value)
