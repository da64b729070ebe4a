import argparse
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

KIT_PREFIX = "sky130_fd_pr__"
FAMILIES = {"nfet_": "nfet", "pfet_": "pfet", "res_": "res", "cap_": "cap"}
PORTS = {
    "nfet": ("d", "g", "s", "b"),
    "pfet": ("d", "g", "s", "b"),
    "res": ("r0", "r1", "sub"),
    "cap": ("c0", "c1"),
}
PAIRS = {
    "nfet": (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b")),
    "pfet": (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b")),
    "res": (("r0", "r1"), ("r0", "sub"), ("r1", "sub")),
    "cap": (("c0", "c1"),),
}
GROUND = ("0", "gnd")

# bench parts and extraction parasitics, counted and left out
PRIMITIVES = frozenset("rclkvibefghswm")
MINIMUM_FIELDS = {"m": 6}

# dot commands that place nothing the scan judges
IGNORED = frozenset(
    (
        ".param", ".option", ".options", ".opt", ".temp", ".model", ".tran", ".dc", ".ac", ".op",
        ".save", ".meas", ".measure", ".ic", ".nodeset", ".func", ".csparam", ".title", ".print",
        ".plot", ".probe", ".four", ".noise", ".tf", ".sens", ".pz", ".disto", ".width",
    )
)

NAME = re.compile(r"[^\s{}()'\"=]+")
PARAMETER = re.compile(r"[A-Za-z_][\w.]*=.+")
TIME = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([fpnum]?)s?")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class StressError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    path: str
    kind: str
    model: str
    nodes: dict
    where: str


@dataclass(frozen=True)
class Peak:
    device: str
    kind: str
    model: str
    terminals: str
    volts: float
    time: float


@dataclass(frozen=True)
class Report:
    raw: Path
    netlist: Path
    devices: tuple
    pairs: tuple
    pairs_window: tuple | None
    forward: tuple
    forward_window: tuple | None
    window: tuple | None
    left_out: dict
    models: tuple
    points: int
    end: float
    selection: tuple
    unselected: int

    @property
    def max_pair(self):
        return worst(self.pairs)

    @property
    def max_pair_window(self):
        return None if self.pairs_window is None else worst(self.pairs_window)

    @property
    def selected(self):
        return len(self.devices)

    @property
    def max_forward(self):
        return worst(self.forward)

    @property
    def max_forward_window(self):
        return None if self.forward_window is None else worst(self.forward_window)

    @property
    def left_out_count(self):
        return sum(self.left_out.values())


@dataclass(frozen=True)
class Limit:
    figure: str
    value: float | None
    limit: float
    worst: Peak | None
    passed: bool


@dataclass(frozen=True)
class Verdict:
    limits: tuple

    @property
    def passed(self):
        return all(limit.passed for limit in self.limits)


def worst(peaks):
    largest = None
    for peak in peaks:
        if largest is None or peak.volts > largest.volts:
            largest = peak
    return largest


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    elements: list
    where: str


class Netlist:
    def __init__(self, path):
        self.path = Path(path)
        self.top = []
        self.subcircuits = {}
        self.globals = set()
        self.models = []
        self.replaced = {}
        self.pending = {}
        self.open = []
        self.in_control = None
        if not self.path.is_file():
            raise StressError(f"{self.path}: netlist not found")
        self.read(self.path, top=True, chain=())
        if self.in_control is not None:
            raise StressError(f"{self.in_control}: .control without .endc")
        if self.open:
            raise StressError(f"{self.open[-1].where}: .subckt {self.open[-1].name} without .ends")

    def read(self, path, top, chain):
        try:
            text = path.read_text(encoding="utf-8")
        except UnicodeDecodeError:
            raise StressError(f"{path}: not UTF-8 text") from None
        except OSError as error:
            raise StressError(f"{path}: cannot be read ({error.strerror})") from None

        lines = []
        block = False
        for number, physical in enumerate(text.splitlines(), start=1):
            if top and number == 1:
                continue
            stripped = physical.strip()
            if not stripped or stripped.startswith("*"):
                continue
            keyword = stripped.split(None, 1)[0].lower()
            if block or keyword == ".control":
                block = keyword != ".endc"
                lines.append([number, stripped, True])
                continue
            stripped = re.sub(r"(^|\s)\$.*", "", stripped.split(";", 1)[0]).strip()
            if not stripped:
                continue
            if stripped.startswith("+"):
                if not lines or lines[-1][2]:
                    raise StressError(f"{path}:{number}: continuation line without a line to continue")
                lines[-1][1] += " " + stripped[1:]
                continue
            lines.append([number, stripped, False])

        for number, line, in_block in lines:
            where = f"{path}:{number}"
            if in_block:
                self.control(line, where)
            elif line.startswith("."):
                if self.command(line, where, path, chain) == "end":
                    return
            else:
                self.element(line, where)

    def command(self, line, where, path, chain):
        keyword = line.split(None, 1)[0].lower()
        if keyword in IGNORED:
            return None
        if keyword == ".end":
            return "end"
        if keyword == ".endc":
            raise StressError(f"{where}: .endc without .control")
        fields = split_fields(line, where)
        if keyword in (".include", ".inc"):
            if len(fields) != 2:
                raise StressError(f"{where}: cannot parse {line!r}")
            self.include(fields[1].strip("'\""), where, path, chain)
            return None
        if keyword == ".lib":
            if len(fields) != 3:
                raise StressError(f"{where}: cannot parse {line!r}, only .lib FILE SECTION is read")
            self.models.append(fields[1].strip("'\""))
            return None
        if keyword == ".global":
            self.globals.update(name.lower() for name in fields[1:])
            return None
        if keyword == ".subckt":
            positional, _ = parameters(fields[1:], where, line)
            if not positional:
                raise StressError(f"{where}: .subckt without a name")
            name = positional[0].lower()
            if name in self.subcircuits:
                raise StressError(f"{where}: subcircuit {name} is defined again, first at {self.subcircuits[name].where}")
            subcircuit = Subcircuit(name, tuple(port.lower() for port in positional[1:]), [], where)
            self.subcircuits[name] = subcircuit
            self.open.append(subcircuit)
            return None
        if keyword == ".ends":
            if not self.open:
                raise StressError(f"{where}: .ends without .subckt")
            closed = self.open.pop()
            if len(fields) > 1 and fields[1].lower() != closed.name:
                raise StressError(f"{where}: .ends {fields[1]} closes .subckt {closed.name}")
            return None
        raise StressError(f"{where}: cannot parse {line!r}")

    def include(self, name, where, path, chain):
        target = Path(name).expanduser()
        if not target.is_absolute():
            target = path.parent / target
        if model_library(target):
            self.models.append(str(target))
            return
        if not target.is_file():
            raise StressError(f"{where}: included file {target} not found")
        resolved = target.resolve()
        if resolved in chain:
            raise StressError(f"{where}: {target} includes itself")
        self.read(target, top=False, chain=chain + (resolved,))

    def control(self, line, where):
        words = line.split()
        verb = words[0].lower()
        if verb == ".control":
            self.in_control = where
        elif verb == ".endc":
            self.in_control = None
        elif verb == "let" and "=" in line:
            name = line[3:].split("=", 1)[0].strip().lower()
            self.pending.setdefault(name, (where, line))
        elif verb in ("meas", "measure") and len(words) > 2:
            self.pending.setdefault(words[2].lower(), (where, line))
        elif verb == "compose" and len(words) > 1:
            self.pending.setdefault(words[1].lower(), (where, line))
        elif verb == "write":
            for name, origin in self.pending.items():
                self.replaced.setdefault(name, origin)

    def element(self, line, where):
        letter = line[0].lower()
        fields = split_fields(line, where)
        if letter == "x":
            positional, _ = parameters(fields, where, line)
            if len(positional) < 2:
                raise StressError(f"{where}: cannot parse {line!r}")
            for name in positional:
                if not NAME.fullmatch(name):
                    raise StressError(f"{where}: cannot parse {line!r}")
            element = ("x", positional[0].lower(), tuple(node.lower() for node in positional[1:-1]), positional[-1].lower(), where)
        elif letter in PRIMITIVES:
            if len(fields) < MINIMUM_FIELDS.get(letter, 3):
                raise StressError(f"{where}: cannot parse {line!r}")
            element = (letter, fields[0].lower(), (), "", where)
        elif letter.isalpha():
            raise StressError(f"{where}: element {fields[0]} is of a kind the scan neither judges nor leaves out")
        else:
            raise StressError(f"{where}: cannot parse {line!r}")
        (self.open[-1].elements if self.open else self.top).append(element)


def model_library(path):
    if {"libs.tech", "libs.ref"} & set(path.parts):
        return True
    root = os.environ.get("PDK_ROOT")
    if root:
        try:
            path.resolve().relative_to(Path(root).resolve())
            return True
        except ValueError:
            pass
    return False


def split_fields(line, where):
    line = re.sub(r"\s*=\s*", "=", line)
    fields = []
    current = ""
    depth = 0
    quote = None
    for character in line:
        if quote:
            current += character
            if character == quote:
                quote = None
            continue
        if character in "'\"":
            quote = character
        elif character in "{(":
            depth += 1
        elif character in "})":
            depth -= 1
            if depth < 0:
                raise StressError(f"{where}: unbalanced brackets in {line!r}")
        if character.isspace() and depth == 0:
            if current:
                fields.append(current)
            current = ""
            continue
        current += character
    if depth or quote:
        raise StressError(f"{where}: unbalanced brackets or quotes in {line!r}")
    if current:
        fields.append(current)
    return fields


def parameters(fields, where, line):
    positional = []
    named = []
    for field in fields:
        if field.lower() == "params:":
            named.append(field)
        elif "=" in field:
            if not PARAMETER.fullmatch(field):
                raise StressError(f"{where}: cannot parse {field!r} in {line!r}")
            named.append(field)
        elif named:
            raise StressError(f"{where}: {field!r} follows the parameters in {line!r}")
        else:
            positional.append(field)
    return positional, named


def flatten(netlist):
    devices = []
    left_out = Counter()

    def node(name, path, ports):
        if name in GROUND:
            return "0"
        if name in ports:
            return ports[name]
        if name in netlist.globals or not path:
            return name
        return f"{path}.{name}"

    def walk(elements, path, ports, stack):
        for letter, name, nodes, target, where in elements:
            if letter != "x":
                left_out[letter.upper()] += 1
                continue
            instance = f"{path}.{name}" if path else name
            flat = [node(item, path, ports) for item in nodes]
            if target.startswith(KIT_PREFIX):
                family = target[len(KIT_PREFIX):]
                kind = next((kind for prefix, kind in FAMILIES.items() if family.startswith(prefix)), None)
                if kind is None:
                    raise StressError(f"{where}: {instance} is a {target}, a kit model the scan does not judge")
                if len(flat) != len(PORTS[kind]):
                    raise StressError(
                        f"{where}: {instance} ({target}) has {len(flat)} nodes, a {kind} has {len(PORTS[kind])} ports"
                    )
                devices.append(Device(instance, kind, target, dict(zip(PORTS[kind], flat)), where))
                continue
            subcircuit = netlist.subcircuits.get(target)
            if subcircuit is None:
                raise StressError(f"{where}: {instance} is an instance of subcircuit {target}, which is not defined")
            if len(flat) != len(subcircuit.ports):
                raise StressError(
                    f"{where}: {instance} has {len(flat)} nodes, subcircuit {target} has {len(subcircuit.ports)} ports"
                )
            if target in stack:
                raise StressError(f"{where}: subcircuit {target} instantiates itself")
            walk(subcircuit.elements, instance, dict(zip(subcircuit.ports, flat)), stack + (target,))

    walk(netlist.top, "", {}, ())
    return devices, dict(sorted(left_out.items()))


def select(devices, prefixes, where):
    """Keep the devices whose instance path starts with one of prefixes, compared on whole segments."""
    wanted = []
    for prefix in prefixes:
        segments = prefix.strip().lower().split(".")
        if not all(segments):
            raise StressError(f"selection {prefix!r} is not an instance path such as xdut.xpump")
        wanted.append((prefix, segments))

    chosen = []
    used = set()
    for device in devices:
        path = device.path.split(".")
        matches = [prefix for prefix, segments in wanted if path[: len(segments)] == segments]
        used.update(matches)
        if matches:
            chosen.append(device)

    # Every prefix must match a device, because a mistyped one would otherwise
    # pass on an empty selection.
    unmatched = [prefix for prefix, _ in wanted if prefix not in used]
    if unmatched:
        names = ", ".join(unmatched)
        raise StressError(
            f"{where}: selection {names} matches no device (prefixes are compared on whole instance path segments, "
            f"such as xdut.xpump)"
        )
    return chosen


def read_raw(path, needed):
    """Read the time axis and a row per needed node into an array, ground first as row 0."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: raw file not found")
    if path.stat().st_size == 0:
        raise StressError(f"{path}: raw file is empty")
    # spicelib raises assorted exception types on a malformed file, so every
    # one of them is turned into a StressError that names the file
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
    except Exception as error:
        raise StressError(f"{path}: not a readable ngspice raw file ({error})") from None

    plots = [plot for plot in raw.plots if plot.get_plot_name().lower() == "transient analysis"]
    if len(plots) != 1:
        names = ", ".join(plot.get_plot_name() for plot in raw.plots) or "none"
        raise StressError(f"{path}: needs exactly one transient plot, holds {names}")
    plot = plots[0]

    flags = [flag.lower() for flag in plot.flags]
    if "complex" in flags:
        raise StressError(f"{path}: complex data, not a transient")
    header = plot.header
    start = next((i for i, line in enumerate(header) if line.strip().lower() == "variables:"), None)
    if start is None:
        raise StressError(f"{path}: no Variables section")
    variables = []
    for line in header[start + 1 : -1]:
        fields = line.split()
        if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(variables):
            raise StressError(f"{path}: garbled variable line {line.strip()!r}")
        variables.append((fields[1], fields[2].lower(), fields[3:]))
    if len(variables) != plot.nVariables:
        raise StressError(f"{path}: lists {len(variables)} variables, the header gives {plot.nVariables}")
    if not variables or variables[0][0].lower() != "time":
        raise StressError(f"{path}: first variable is not time")

    traces = {}
    twice = set()
    for name, kind, options in variables[1:]:
        if kind != "voltage":
            continue
        match = re.fullmatch(r"v\((.+)\)", name, re.IGNORECASE)
        node = (match.group(1) if match else name).lower()
        if node in traces:
            twice.add(node)
        traces[node] = (name, options)
    for node in twice & set(needed):
        raise StressError(f"{path}: node {node} appears twice, needed by {needed[node][0]}")

    missing = [node for node in needed if node not in traces]
    if missing:
        node = missing[0]
        device, port = needed[node]
        more = f" ({len(missing) - 1} more nodes missing)" if len(missing) > 1 else ""
        raise StressError(f"{path}: no v({node}), needed by {device} at its {port} terminal{more}")
    for node in needed:
        name, options = traces[node]
        dims = [option for option in options if option.lower().startswith("dims=")]
        if dims:
            device, port = needed[node]
            raise StressError(
                f"{path}: {name} ({dims[0]}) is shorter than the {plot.nPoints} time points and is not the waveform of "
                f"node {node} (needed by {device}), because a let or meas of the same name in the control block "
                f"replaced it before write"
            )
    if "unpadded" in flags and any(any(option.lower().startswith("dims=") for option in options) for *_, options in variables):
        raise StressError(f"{path}: unpadded data with short vectors cannot be read")

    names = [traces[node][0] for node in needed]
    try:
        plot.read_trace_data(names)
        time = np.array(plot.get_trace(0).data, dtype=float)
        values = np.zeros((len(needed) + 1, len(time)))
        for row, name in enumerate(names, start=1):
            data = plot.get_trace(name).data
            if len(data) != len(time):
                raise StressError(f"{path}: {name} has {len(data)} points, time has {len(time)}")
            values[row] = data
    except StressError:
        raise
    except Exception as error:
        raise StressError(f"{path}: truncated or garbled data ({error})") from None

    if len(time) < 2:
        raise StressError(f"{path}: {len(time)} time point, not a transient")
    if not np.isfinite(time).all():
        raise StressError(f"{path}: time is NaN or infinite at point {int(np.argmin(np.isfinite(time)))}")
    if time[0] != 0.0:
        raise StressError(f"{path}: time starts at {time[0] * 1e6:.4f} us, not at 0")
    steps = np.diff(time)
    if not (steps > 0).all():
        point = int(np.argmin(steps > 0)) + 1
        raise StressError(f"{path}: time does not increase at point {point} ({time[point] * 1e6:.6f} us)")
    finite = np.isfinite(values).all(axis=1)
    if not finite.all():
        row = int(np.argmin(finite))
        point = int(np.argmin(np.isfinite(values[row])))
        raise StressError(f"{path}: {names[row - 1]} is NaN or infinite at {time[point] * 1e6:.4f} us")
    return time, values


def scan(raw, netlist, window=None, only=()):
    """Scan the devices of netlist over the transient in raw, and inside window (t0, t1) in s as well when given.

    only lists instance path prefixes (xdut.xpump) matched on whole segments, and without any every device is judged.
    """
    deck = Netlist(netlist)
    devices, left_out = flatten(deck)
    if not devices:
        raise StressError(f"{deck.path}: no device to judge (only {sum(left_out.values())} primitive elements)")

    selection = (only,) if isinstance(only, str) else tuple(only)
    found = len(devices)
    if selection:
        devices = select(devices, selection, deck.path)

    needed = {}
    for device in devices:
        for port, node in device.nodes.items():
            if node != "0":
                needed.setdefault(node, (device.path, port))
    for node, (device, port) in needed.items():
        if node in deck.replaced:
            where, line = deck.replaced[node]
            raise StressError(
                f"{where}: {line.strip()!r} replaces the vector of node {node} (needed by {device}) before write, "
                f"so the raw file holds that instead of the node's waveform"
            )

    time, values = read_raw(raw, needed)
    row = {node: index for index, node in enumerate(needed, start=1)}
    row["0"] = 0

    if window is not None:
        start, stop = (float(value) for value in window)
        if not (0 <= start < stop):
            raise StressError(f"window {start} to {stop} s must start at or after 0 and end after its start")
        if stop > time[-1] * (1 + 1e-9):
            raise StressError(f"{raw}: window ends at {stop * 1e6:.4f} us, after the run ({time[-1] * 1e6:.4f} us)")
        first = int(np.searchsorted(time, start, side="left"))
        last = int(np.searchsorted(time, stop, side="right"))

    def window_peak(wave, ends):
        """Largest of wave from start to stop, given its values interpolated at both ends."""
        largest = max(zip(ends, (start, stop)), key=lambda peak: peak[0])
        if last > first:
            point = first + int(wave[first:last].argmax())
            if wave[point] >= largest[0]:
                largest = (float(wave[point]), float(time[point]))
        return largest

    buffer = np.empty(len(time))
    pair_peaks = {}

    def pair_peak(top, bottom):
        if top == bottom:
            return (0.0, float(time[0])), None if window is None else (0.0, start)
        key = (min(top, bottom), max(top, bottom))
        if key not in pair_peaks:
            np.subtract(values[top], values[bottom], out=buffer)
            # The ends are interpolated on the signed difference, because the
            # interpolated magnitude overstates a pair that changes sign
            # between two time points.
            ends = None
            if window is not None:
                ends = [abs(float(np.interp(moment, time, buffer))) for moment in (start, stop)]
            np.abs(buffer, out=buffer)
            point = int(buffer.argmax())
            whole = (float(buffer[point]), float(time[point]))
            pair_peaks[key] = (whole, None if ends is None else window_peak(buffer, ends))
        return pair_peaks[key]

    junction_peaks = {}

    def junction_peak(sign, terminal, body):
        key = (sign, terminal, body)
        if key not in junction_peaks:
            wave = sign * (values[terminal] - values[body])
            point = int(wave.argmax())
            whole = (float(wave[point]), float(time[point]))
            inside = None
            if window is not None:
                inside = window_peak(wave, [float(np.interp(moment, time, wave)) for moment in (start, stop)])
            junction_peaks[key] = (whole, inside)
        return junction_peaks[key]

    pairs = []
    pairs_window = [] if window is not None else None
    forward = []
    forward_window = [] if window is not None else None
    for device in devices:
        whole_largest = inside_largest = None
        for high, low in PAIRS[device.kind]:
            whole, inside = pair_peak(row[device.nodes[high]], row[device.nodes[low]])
            if whole_largest is None or whole[0] > whole_largest[0]:
                whole_largest = (*whole, f"{high}-{low}")
            if inside is not None and (inside_largest is None or inside[0] > inside_largest[0]):
                inside_largest = (*inside, f"{high}-{low}")
        pairs.append(Peak(device.path, device.kind, device.model, whole_largest[2], whole_largest[0], whole_largest[1]))
        if pairs_window is not None:
            pairs_window.append(
                Peak(device.path, device.kind, device.model, inside_largest[2], inside_largest[0], inside_largest[1])
            )

        if device.kind not in ("nfet", "pfet"):
            continue
        sign = 1.0 if device.kind == "pfet" else -1.0
        body = row[device.nodes["b"]]
        whole_largest = inside_largest = None
        for terminal in ("s", "d"):
            whole, inside = junction_peak(sign, row[device.nodes[terminal]], body)
            if whole_largest is None or whole[0] > whole_largest[0]:
                whole_largest = (*whole, f"{terminal}-b")
            if inside is not None and (inside_largest is None or inside[0] > inside_largest[0]):
                inside_largest = (*inside, f"{terminal}-b")
        forward.append(Peak(device.path, device.kind, device.model, whole_largest[2], whole_largest[0], whole_largest[1]))
        if forward_window is not None:
            forward_window.append(
                Peak(device.path, device.kind, device.model, inside_largest[2], inside_largest[0], inside_largest[1])
            )

    return Report(
        raw=Path(raw),
        netlist=deck.path,
        devices=tuple(devices),
        pairs=tuple(pairs),
        pairs_window=None if pairs_window is None else tuple(pairs_window),
        forward=tuple(forward),
        forward_window=None if forward_window is None else tuple(forward_window),
        window=None if window is None else (start, stop),
        left_out=left_out,
        models=tuple(deck.models),
        points=len(time),
        end=float(time[-1]),
        selection=selection,
        unselected=found - len(devices),
    )


def check(report, max_pair=1.8, max_forward=0.3):
    """Judge the figures of report against the limits in V; None leaves a limit out, and the limit itself passes."""
    figures = []
    if max_pair is not None:
        figures.append(("max_pair_v", report.max_pair, max_pair))
        if report.window is not None:
            figures.append(("max_pair_window_v", report.max_pair_window, max_pair))
    if max_forward is not None:
        figures.append(("max_forward_v", report.max_forward, max_forward))
        if report.window is not None:
            figures.append(("max_forward_window_v", report.max_forward_window, max_forward))
    limits = []
    for figure, peak, limit in figures:
        if peak is None:
            limits.append(Limit(figure, None, limit, None, False))
        else:
            limits.append(Limit(figure, peak.volts, limit, peak, peak.volts <= limit))
    return Verdict(tuple(limits))


def microseconds(seconds):
    return f"{seconds * 1e6:.4f} us"


def describe(peak):
    return f"{peak.device} ({peak.model}) {peak.terminals} at {microseconds(peak.time)}"


def table(report):
    window = report.window is not None
    heading = ["device", "model", "worst pair", "V", "at us"]
    if window:
        heading += ["worst pair in window", "V in window", "at us"]
    heading += ["junction", "forward V", "at us"]
    if window:
        heading += ["junction in window", "forward V in window", "at us"]
    lines = [
        "| " + " | ".join(heading) + " |",
        "|" + "---|" * len(heading),
    ]
    columns = [
        ({peak.device: peak for peak in report.pairs_window or ()}, window),
        ({peak.device: peak for peak in report.forward}, True),
        ({peak.device: peak for peak in report.forward_window or ()}, window),
    ]
    for pair in report.pairs:
        cells = [pair.device, pair.model, pair.terminals, f"{pair.volts:.6f}", f"{pair.time * 1e6:.4f}"]
        for peaks, wanted in columns:
            if not wanted:
                continue
            peak = peaks.get(pair.device)
            cells += ["", "", ""] if peak is None else [peak.terminals, f"{peak.volts:.6f}", f"{peak.time * 1e6:.4f}"]
        lines.append("| " + " | ".join(cells) + " |")
    counts = ", ".join(f"{letter} {count}" for letter, count in report.left_out.items()) or "none"
    lines += ["", f"Primitive elements left out: {report.left_out_count} ({counts})."]
    if report.selection:
        lines.append(f"Devices selected: {report.selected} (by {', '.join(report.selection)}).")
        lines.append(f"Devices left out by the selection: {report.unselected}.")
    return "\n".join(lines) + "\n"


def seconds(text):
    match = TIME.fullmatch(text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a time: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ocaps.measure.stress",
        description="Largest terminal-pair and junction forward voltages of every kit device over a transient.",
    )
    parser.add_argument("raw", type=Path, help="ngspice raw file of the transient")
    parser.add_argument("netlist", type=Path, help="SPICE netlist that made it")
    parser.add_argument(
        "--window", nargs=2, type=seconds, metavar=("T0", "T1"), help="pair and forward window in s (2u allowed)"
    )
    parser.add_argument(
        "--only",
        action="append",
        default=[],
        metavar="PREFIX",
        help="judge only devices under this instance path (xdut.xpump), repeatable",
    )
    parser.add_argument("--max-pair", type=float, metavar="V", help="limit of max_pair_v and max_pair_window_v")
    parser.add_argument("--max-forward", type=float, metavar="V", help="limit of max_forward_v and max_forward_window_v")
    parser.add_argument("--table", type=Path, metavar="FILE", help="write a per-device table in markdown")
    arguments = parser.parse_args(argv)

    try:
        report = scan(arguments.raw, arguments.netlist, arguments.window, arguments.only)
        if report.max_forward is None and arguments.max_forward is not None:
            among = " among the selected devices" if report.selection else ""
            raise StressError(f"{report.netlist}: no MOSFET{among}, so the forward limit cannot be judged")
        if arguments.table:
            try:
                arguments.table.write_text(table(report))
            except OSError as error:
                raise StressError(f"{arguments.table}: cannot be written ({error.strerror})") from None
    except StressError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"max_pair_v = {report.max_pair.volts:.6f}")
    print(f"worst pair: {describe(report.max_pair)}")
    if report.window is not None:
        start, stop = report.window
        print(f"max_pair_window_v = {report.max_pair_window.volts:.6f}")
        print(f"worst pair in window {microseconds(start)} to {microseconds(stop)}: {describe(report.max_pair_window)}")
    if report.max_forward is None:
        print("no MOSFET, so no forward figure")
    else:
        print(f"max_forward_v = {report.max_forward.volts:.6f}")
        print(f"worst junction: {describe(report.max_forward)}")
        if report.window is not None:
            start, stop = report.window
            print(f"max_forward_window_v = {report.max_forward_window.volts:.6f}")
            print(f"worst junction from {microseconds(start)} to {microseconds(stop)}: {describe(report.max_forward_window)}")
    kinds = Counter(device.kind for device in report.devices)
    counts = ", ".join(f"{kind} {count}" for kind, count in sorted(kinds.items()))
    left = ", ".join(f"{letter} {count}" for letter, count in report.left_out.items()) or "none"
    print(f"devices judged: {len(report.devices)} ({counts})")
    if report.selection:
        print(f"devices selected: {report.selected} (by {', '.join(report.selection)})")
        print(f"devices left out by the selection: {report.unselected}")
    print(f"primitive elements left out: {report.left_out_count} ({left})")

    verdict = check(report, arguments.max_pair, arguments.max_forward)
    for limit in verdict.limits:
        state = "within" if limit.passed else "exceeds"
        print(f"{limit.figure} {state} its limit of {limit.limit:g} V")
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
