import json
import math
import tomllib
from dataclasses import MISSING, dataclass, fields
from pathlib import Path

KIT = "sky130"

MIN_LENGTH_UM = {
    "nfet_01v8": 0.15,
    "nfet_01v8_lvt": 0.15,
    "pfet_01v8": 0.15,
    "pfet_01v8_lvt": 0.35,
}
MIN_WIDTH_UM = dict.fromkeys(MIN_LENGTH_UM, 0.42)

RESISTOR = "res_xhigh_po"
RESISTOR_MIN_WIDTH_UM = 0.35
CAPACITOR = "cap_mim_m3_1"

# device of every section
SECTION_DEVICES = {
    "mp": "nfet_01v8_lvt",
    "cl": CAPACITOR,
    "rg": RESISTOR,
    "c2": CAPACITOR,
    "r_c2mid": RESISTOR,
    "cm": CAPACITOR,
    "rm": RESISTOR,
    "r1": RESISTOR,
    "r2": RESISTOR,
    "m1_m2": "pfet_01v8_lvt",
    "m3_m4": "nfet_01v8",
    "m5": "pfet_01v8_lvt",
    "m6_m7": "nfet_01v8",
    "mu": "pfet_01v8_lvt",
    "pump_switch": "pfet_01v8",
    "cfly": CAPACITOR,
    "cr": CAPACITOR,
    "mf1": "pfet_01v8_lvt",
    "mf_diode": "nfet_01v8_lvt",
    "rf3": RESISTOR,
    "mf2_mf3": "pfet_01v8_lvt",
    "selector": "pfet_01v8_lvt",
    "first_buffer_n": "nfet_01v8",
    "first_buffer_p": "pfet_01v8",
    "buffer_n": "nfet_01v8",
    "buffer_p": "pfet_01v8",
    "clock_driver_n": "nfet_01v8",
    "clock_driver_p": "pfet_01v8",
    "gate_driver_n": "nfet_01v8",
    "gate_driver_p": "pfet_01v8",
    "r_vlo_top": RESISTOR,
    "r_vlo_bottom": RESISTOR,
    "clo": CAPACITOR,
    "cco_n": "nfet_01v8_lvt",
    "cco_p": "pfet_01v8_lvt",
    "cco_starve_n": "nfet_01v8",
    "cco_starve_p": "pfet_01v8_lvt",
    "r_cco_bias": RESISTOR,
    "cco_bias": "pfet_01v8_lvt",
    "cco_share": "nfet_01v8",
    "cco_floor": "nfet_01v8",
    "cco_bias_mirror": "nfet_01v8",
    "cco_bias_reference": "pfet_01v8_lvt",
    "cco_sense_mirror": "nfet_01v8",
    "cco_share_mirror": "nfet_01v8",
    "cco_reference_p": "pfet_01v8_lvt",
    "cco_reference_n": "nfet_01v8",
    "prereg_pass": "pfet_01v8_lvt",
    "prereg_pair": "pfet_01v8_lvt",
    "r_pull_down": RESISTOR,
    "r_prereg_top": RESISTOR,
    "r_prereg_bottom": RESISTOR,
    "r_prereg_bias": RESISTOR,
    "cc_prereg": CAPACITOR,
    "prereg_bias_diode": "pfet_01v8_lvt",
    "prereg_tail": "pfet_01v8_lvt",
    "prereg_mirror_n": "nfet_01v8",
    "prereg_mirror_p": "pfet_01v8_lvt",
    "prereg_pull_up": "pfet_01v8_lvt",
    "decap": "nfet_01v8",
    "r_cmmid": RESISTOR,
    "cf": CAPACITOR,
    "r_bias": RESISTOR,
    "r_bias_tail": RESISTOR,
    "cb": CAPACITOR,
    "bias_pair": "pfet_01v8_lvt",
    "bias_mirror": "nfet_01v8",
    "bias_follower": "nfet_01v8_lvt",
    "bias_diode": "pfet_01v8_lvt",
    "bias_sink": "nfet_01v8",
    "drive_pair": "pfet_01v8_lvt",
    "drive_reference": "pfet_01v8_lvt",
    "drive_tail": "pfet_01v8_lvt",
    "drive_subtract": "nfet_01v8",
    "drive_diode": "nfet_01v8",
    "drive_mirror": "nfet_01v8",
    "mu_cascode": "nfet_01v8",
    "mu_diode": "pfet_01v8_lvt",
}

# cpldo_pump draws one stage of two branches
PUMP_STAGES = 1

# the pre-regulator divider compares VDDP with VREF
VREF_V = 0.6
VDDP_TOLERANCE_V = 0.01


class DesignError(Exception):
    def __init__(self, path, key, reason):
        self.path = Path(path)
        self.key = key
        self.reason = reason
        super().__init__(f"{path}: {key}: {reason}" if key else f"{path}: {reason}")


# schema of the design file


@dataclass(frozen=True)
class Mosfet:
    device: str
    w: float
    l: float


@dataclass(frozen=True)
class FingeredMosfet(Mosfet):
    fingers: int


@dataclass(frozen=True)
class RepeatedMosfet(Mosfet):
    units: int


@dataclass(frozen=True)
class Resistor:
    device: str
    r_kohm: float
    series: int = 1
    w: float = RESISTOR_MIN_WIDTH_UM


@dataclass(frozen=True)
class Capacitor:
    device: str
    c_pf: float
    series: int = 1


@dataclass(frozen=True)
class Choice:
    pump_stages: int
    string_diodes: int
    cco_stages: int
    cco_fmin_mhz: float
    cco_fmax_mhz: float
    cco_loop_mhz: float
    vddp_v: float


@dataclass(frozen=True)
class Design:
    source: Path
    kit: str
    choice: Choice
    mp: FingeredMosfet
    cl: Capacitor
    rg: Resistor
    c2: Capacitor
    r_c2mid: Resistor
    cm: Capacitor
    rm: Resistor
    r1: Resistor
    r2: Resistor
    m1_m2: Mosfet
    m3_m4: Mosfet
    m5: RepeatedMosfet
    m6_m7: Mosfet
    mu: RepeatedMosfet
    pump_switch: Mosfet
    cfly: Capacitor
    cr: Capacitor
    mf1: Mosfet
    mf_diode: Mosfet
    rf3: Resistor
    mf2_mf3: Mosfet
    selector: Mosfet
    first_buffer_n: Mosfet
    first_buffer_p: Mosfet
    buffer_n: Mosfet
    buffer_p: Mosfet
    clock_driver_n: Mosfet
    clock_driver_p: Mosfet
    gate_driver_n: Mosfet
    gate_driver_p: Mosfet
    r_vlo_top: Resistor
    r_vlo_bottom: Resistor
    clo: Capacitor
    cco_n: Mosfet
    cco_p: Mosfet
    cco_starve_n: Mosfet
    cco_starve_p: Mosfet
    r_cco_bias: Resistor
    cco_bias: Mosfet
    cco_share: Mosfet
    cco_floor: Mosfet
    cco_bias_mirror: Mosfet
    cco_bias_reference: Mosfet
    cco_sense_mirror: Mosfet
    cco_share_mirror: Mosfet
    cco_reference_p: Mosfet
    cco_reference_n: Mosfet
    prereg_pass: Mosfet
    prereg_pair: Mosfet
    r_pull_down: Resistor
    r_prereg_top: Resistor
    r_prereg_bottom: Resistor
    r_prereg_bias: Resistor
    cc_prereg: Capacitor
    prereg_bias_diode: Mosfet
    prereg_tail: Mosfet
    prereg_mirror_n: Mosfet
    prereg_mirror_p: Mosfet
    prereg_pull_up: Mosfet
    decap: RepeatedMosfet
    r_cmmid: Resistor
    cf: Capacitor
    r_bias: Resistor
    r_bias_tail: Resistor
    cb: Capacitor
    bias_pair: Mosfet
    bias_mirror: Mosfet
    bias_follower: Mosfet
    bias_diode: Mosfet
    bias_sink: Mosfet
    drive_pair: RepeatedMosfet
    drive_reference: RepeatedMosfet
    drive_tail: RepeatedMosfet
    drive_subtract: RepeatedMosfet
    drive_diode: Mosfet
    drive_mirror: RepeatedMosfet
    mu_cascode: Mosfet
    mu_diode: Mosfet

    def devices(self):
        return {name: getattr(self, name) for name in SECTION_DEVICES}


SECTION_KINDS = {field.name: field.type for field in fields(Design) if field.name in SECTION_DEVICES}


def load(path):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise DesignError(path, None, "file not found") from None
    except OSError as error:
        raise DesignError(path, None, f"cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise DesignError(path, None, "invalid TOML, not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(path, None, f"invalid TOML, {_one_line(error)}") from None
    return _design(path, data)


def _design(path, data):
    if "kit" not in data:
        raise DesignError(path, "kit", "missing key")
    if data["kit"] != KIT:
        raise DesignError(path, "kit", f"must be {_show(KIT)}, got {_show(data['kit'])}")

    known = ["kit", "choice", *SECTION_DEVICES]
    for key in data:
        if key not in known:
            raise DesignError(path, key, "unknown key")

    choice = Choice(**_read_table(path, data, "choice", Choice))
    _check_choice(path, choice)

    devices = {name: _device(path, data, name) for name in SECTION_DEVICES}

    top, bottom = devices["r_prereg_top"].r_kohm, devices["r_prereg_bottom"].r_kohm
    divided = VREF_V * (1 + top / bottom)
    if abs(divided - choice.vddp_v) > VDDP_TOLERANCE_V:
        raise DesignError(
            path,
            "choice.vddp_v",
            f"{choice.vddp_v} V is not what r_prereg_top and r_prereg_bottom make of {VREF_V} V "
            f"({divided:.4f} V, tolerance {VDDP_TOLERANCE_V} V)",
        )
    return Design(source=path, kit=KIT, choice=choice, **devices)


def _check_choice(path, choice):
    if choice.pump_stages != PUMP_STAGES:
        raise DesignError(
            path, "choice.pump_stages", f"must be {PUMP_STAGES}, the stages that cpldo_pump draws, got {choice.pump_stages}"
        )
    if choice.cco_stages < 3 or choice.cco_stages % 2 == 0:
        raise DesignError(
            path, "choice.cco_stages", f"a ring oscillates with an odd count of 3 or more, got {choice.cco_stages}"
        )
    if choice.cco_fmin_mhz >= choice.cco_fmax_mhz:
        raise DesignError(
            path,
            "choice.cco_fmax_mhz",
            f"{choice.cco_fmax_mhz} MHz is not above choice.cco_fmin_mhz ({choice.cco_fmin_mhz} MHz)",
        )
    if not choice.cco_fmin_mhz <= choice.cco_loop_mhz <= choice.cco_fmax_mhz:
        raise DesignError(
            path,
            "choice.cco_loop_mhz",
            f"{choice.cco_loop_mhz} MHz lies outside choice.cco_fmin_mhz to choice.cco_fmax_mhz "
            f"({choice.cco_fmin_mhz} to {choice.cco_fmax_mhz} MHz)",
        )


def _device(path, data, name):
    table = _table(path, data, name)
    expected = SECTION_DEVICES[name]
    if "device" not in table:
        raise DesignError(path, f"{name}.device", "missing key")
    if table["device"] != expected:
        raise DesignError(path, f"{name}.device", f"must be {expected}, got {_show(table['device'])}")

    kind = SECTION_KINDS[name]
    device = kind(**_read_table(path, data, name, kind))
    if kind is Resistor and device.w < RESISTOR_MIN_WIDTH_UM:
        raise DesignError(
            path, f"{name}.w", f"{device.w} um is below the kit minimum of {RESISTOR_MIN_WIDTH_UM} um for {expected}"
        )
    if isinstance(device, Mosfet):
        for key, value, minimum in (
            ("l", device.l, MIN_LENGTH_UM[expected]),
            ("w", device.w, MIN_WIDTH_UM[expected]),
        ):
            if value < minimum:
                raise DesignError(
                    path,
                    f"{name}.{key}",
                    f"{value} um is below the kit minimum of {minimum} um for {expected}",
                )
    return device


def _table(path, data, name):
    if name not in data:
        raise DesignError(path, name, "missing table")
    table = data[name]
    if not isinstance(table, dict):
        raise DesignError(path, name, f"expected a table, got {_show(table)}")
    return table


def _read_table(path, data, name, kind):
    table = _table(path, data, name)
    schema = fields(kind)
    names = [field.name for field in schema]
    for key in table:
        if key not in names:
            raise DesignError(path, f"{name}.{key}", f"unknown key, expected one of {', '.join(names)}")

    values = {}
    for field in schema:
        key = f"{name}.{field.name}"
        if field.name not in table:
            if field.default is MISSING:
                raise DesignError(path, key, "missing key")
            continue
        values[field.name] = _value(path, key, table[field.name], field.type)
    return values


def _value(path, key, value, kind):
    if kind is str:
        if not isinstance(value, str):
            raise DesignError(path, key, f"expected a string, got {_show(value)}")
        return value

    # bool is a subclass of int in Python, TOML keeps them apart
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise DesignError(path, key, f"expected an integer, got {_show(value)}")
    elif isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(path, key, f"expected a number, got {_show(value)}")
    elif not math.isfinite(value):
        raise DesignError(path, key, f"must be finite, got {_show(value)}")

    if value <= 0:
        raise DesignError(path, key, f"must be positive, got {_show(value)}")
    # A number keeps its TOML type, so that a size appears in the netlist as it is written (w = 1 as w=1).
    return value


def _show(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, dict):
        return "a table"
    if isinstance(value, list):
        return "an array"
    return _one_line(value)


def _one_line(value):
    return " ".join(str(value).split())
