import math
import os
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

MODEL_CARD = Path("sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8_lvt__tt.pm3.spice")
EPSILON_0 = 8.8541878128e-12
BIN_BOUNDS = ("lmin", "lmax", "wmin", "wmax")
GATE_PARAMETERS = ("toxe", "epsrox", "dlc", "dwc", "cgso", "cgdo", "cf")
POSITIVE = ("toxe", "epsrox")
NOT_NEGATIVE = ("cgso", "cgdo", "cf")
# BSIM4 geometry terms at the values that leave them out
UNUSED_GEOMETRY = {
    "xl": 0, "xw": 0, "llc": 0, "lwc": 0, "lwlc": 0, "wlc": 0, "wwc": 0, "wwlc": 0,
    "lcf": 0, "wcf": 0, "pcf": 0, "lmlt": 1, "wmlt": 1,
}

PARAMETER = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|\S+)")
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
PLAIN = re.compile(NUMBER)
BRACED = re.compile(rf"\{{\s*({NUMBER})\s*\}}")
# toxe, vth0, voff and nfactor carry the kit's mismatch term, which is zero outside Monte Carlo runs
MISMATCH = re.compile(
    rf"\{{(?P<nominal>{NUMBER})\+MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)\*"
    rf"\((?:(?P<scale>{NUMBER})\*\()?[A-Za-z]\w*__(?P<key>[A-Za-z]\w*?)_slope\d*/sqrt\(l\*w\*mult\)(?(scale)\))\)\}}"
)


class HandcalcError(Exception):
    pass


@dataclass(frozen=True)
class Bin:
    name: str
    parameters: dict
    source: Path

    def value(self, key):
        if key not in self.parameters:
            raise HandcalcError(f"{self.source}: {self.name}: missing parameter {key}")
        text = self.parameters[key]
        number = nominal(text, key)
        if number is None:
            raise HandcalcError(
                f"{self.source}: {self.name}: {key} = {text} is not a number, nor a number with its own mismatch term"
            )
        value = float(number)
        if not math.isfinite(value):
            raise HandcalcError(f"{self.source}: {self.name}: {key} = {text} is not finite")
        return value


def nominal(text, key):
    if PLAIN.fullmatch(text):
        return text
    braced = BRACED.fullmatch(text)
    if braced:
        return braced.group(1)
    term = MISMATCH.fullmatch(text)
    if not term or term.group("key").lower() != key:
        return None
    scale = term.group("scale")
    if scale is not None and float(scale) != float(term.group("nominal")):
        return None
    return term.group("nominal")


@dataclass(frozen=True)
class GateCapacitance:
    bin: str
    cox: float
    weff: float
    leff: float
    intrinsic: float
    overlap: float
    drain_overlap: float

    @property
    def total(self):
        return self.intrinsic + self.overlap


def model_card(pdk_root=None):
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise HandcalcError("PDK_ROOT is not set, cannot find the sky130 model card")
    return Path(pdk_root) / MODEL_CARD


def read_bins(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise HandcalcError(f"{path}: model card not found") from None
    except OSError as error:
        raise HandcalcError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise HandcalcError(f"{path}: not UTF-8 text") from None

    bins = []
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.lower().startswith(".model"):
            words = stripped.split(None, 3)
            if len(words) < 3:
                raise HandcalcError(f"{path}, line {number}: .model without a name and type")
            current = {}
            bins.append(Bin(words[1], current, path))
            rest = words[3] if len(words) > 3 else ""
        elif stripped.startswith("+") and current is not None:
            rest = stripped[1:]
        else:
            current = None
            continue

        for key, value in PARAMETER.findall(rest):
            key = key.lower()
            if key in current:
                raise HandcalcError(f"{path}, line {number}: {bins[-1].name}: {key} given twice")
            current[key] = value

    if not bins:
        raise HandcalcError(f"{path}: no .model found")
    return bins


def metres(micrometres):
    # go through the decimal text so 0.5 um lands on 5e-07 exactly as the card writes it
    return float(Decimal(str(micrometres)) * Decimal("1e-6"))


def find_bin(path, w, l):
    """Return the bin of the model card at path that holds W and L, given in um."""
    width, length = metres(w), metres(l)
    fits = []
    for candidate in read_bins(path):
        lmin, lmax, wmin, wmax = (candidate.value(key) for key in BIN_BOUNDS)
        if lmin <= length < lmax and wmin <= width < wmax:
            fits.append(candidate)

    if not fits:
        raise HandcalcError(f"{path}: no bin holds W {w} um, L {l} um")
    if len(fits) > 1:
        names = ", ".join(candidate.name for candidate in fits)
        raise HandcalcError(f"{path}: W {w} um, L {l} um fits more than one bin ({names})")
    return fits[0]


def gate_parameters(card):
    """Return GATE_PARAMETERS of a bin as floats, refusing signs and geometry terms that the calculation cannot take."""
    found = [
        f"{key} = {card.parameters[key]}"
        for key, neutral in UNUSED_GEOMETRY.items()
        if key in card.parameters and card.value(key) != neutral
    ]
    if found:
        zero = ", ".join(key for key, neutral in UNUSED_GEOMETRY.items() if neutral == 0)
        one = ", ".join(key for key, neutral in UNUSED_GEOMETRY.items() if neutral == 1)
        raise HandcalcError(
            f"{card.source}: {card.name}: {', '.join(found)} not handled, "
            f"the hand calculation takes {zero} as 0 and {one} as 1"
        )

    values = {key: card.value(key) for key in GATE_PARAMETERS}
    for key in POSITIVE:
        if values[key] <= 0:
            raise HandcalcError(f"{card.source}: {card.name}: {key} = {card.parameters[key]} is not positive")
    for key in NOT_NEGATIVE:
        if values[key] < 0:
            raise HandcalcError(f"{card.source}: {card.name}: {key} = {card.parameters[key]} is negative")
    return values


def gate_capacitance(w, l, fingers, path=None):
    """Gate capacitance in F of an nfet_01v8_lvt array in saturation, W and L of one finger in um.

    The figures hold for the tt corner only, because the card read is the kit's tt card. The
    continuous models that ngspice runs scale cgso and cgdo by the corner's oxide ratio.
    """
    if path is None:
        path = model_card()
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise HandcalcError(f"fingers must be a positive integer, got {fingers!r}")

    card = find_bin(path, w, l)
    parameters = gate_parameters(card)
    toxe, epsrox, dlc, dwc, cgso, cgdo, cf = (parameters[key] for key in GATE_PARAMETERS)

    cox = epsrox * EPSILON_0 / toxe
    leff = metres(l) - 2 * dlc
    weff = metres(w) - 2 * dwc
    if leff <= 0 or weff <= 0:
        raise HandcalcError(f"{path}: {card.name}: effective W or L is not positive")

    intrinsic = fingers * (2 / 3) * cox * weff * leff
    overlap = fingers * (cgso + cgdo + 2 * cf) * weff
    drain_overlap = fingers * (cgdo + cf) * weff
    return GateCapacitance(card.name, cox, weff, leff, intrinsic, overlap, drain_overlap)
