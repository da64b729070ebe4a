import argparse
import hashlib
import math
import re
import sys
from pathlib import Path

import numpy as np

from ocaps import limits as specification
from ocaps.measure import pump

DEFAULT_LIMITS = Path("signoff/cpldo.limits.toml")
DEFAULT_NETLIST = Path("build/netlist/cpldo.spice")
BENCH = "settle"
INSTANCE = "xdut."
OUTPUT = "vout"
HELD = "xdut.vcp"
HELD_WINDOW = 2e-6
NODE = re.compile(r"v\(([a-z0-9_.]+)\)")
DIGEST = re.compile(r"^\* netlist sha256 ([0-9a-f]{64})$", re.MULTILINE)
HELD_PARAMETER = "vcp_settled"
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
BRANCH = re.compile(rf"\(vdd < ({NUMBER}) \? ({NUMBER}) : (.+)\)")


class StateError(Exception):
    pass


def corners(limits):
    """Corner names and supplies of the specification, ordered by supply."""
    try:
        found = {name: corner.vdd for name, corner in specification.corners(limits).items()}
    except specification.LimitsError as error:
        raise StateError(str(error)) from None
    if len(found) < 2:
        raise StateError(f"{limits}: fewer than two corners")
    supplies = sorted(found.values())
    if any(b - a < 0.02 for a, b in zip(supplies, supplies[1:])):
        raise StateError(f"{limits}: two corners share a supply, so the supply cannot pick the state")
    return dict(sorted(found.items(), key=lambda item: item[1]))


def snapshot(raw):
    """Every node of the regulator and of its output at the last time point of a raw file."""
    from spicelib import RawRead

    raw = Path(raw)
    try:
        data = RawRead(str(raw), verbose=False)
        names = data.get_trace_names()
    except FileNotFoundError:
        raise StateError(f"{raw}: raw file not found") from None
    except Exception as error:
        raise StateError(f"{raw}: cannot be read ({' '.join(str(error).split())})") from None
    time = None
    values, held = {}, None
    for name in names:
        if name.lower() == "time":
            time = np.abs(np.real(np.asarray(data.get_wave(name), dtype=complex)))
            continue
        match = NODE.fullmatch(name.lower())
        if not match:
            continue
        node = match.group(1)
        # device-internal nodes carry a '#' and fail the pattern, and bench sources are not the regulator's
        if not (node.startswith(INSTANCE) or node == OUTPUT):
            continue
        try:
            wave = np.real(np.asarray(data.get_wave(name), dtype=complex))
        except Exception as error:
            raise StateError(f"{raw}: {name} cannot be read ({' '.join(str(error).split())})") from None
        if len(wave) == 0 or not math.isfinite(wave[-1]):
            raise StateError(f"{raw}: {name} has no finite last value")
        values[node] = float(wave[-1])
        if node == HELD:
            held = wave
    if OUTPUT not in values or held is None:
        raise StateError(f"{raw}: no v({OUTPUT}) or v({HELD})")
    return values, settled_mean(raw, time, held)


def settled_mean(raw, time, wave):
    """Time mean of a node over the last HELD_WINDOW of the run, which design benches hold VCP at."""
    if time is None:
        raise StateError(f"{raw}: no time vector")
    try:
        return pump.mean(time, wave, time[-1] - HELD_WINDOW, time[-1], name=f"v({HELD})")
    except pump.MeasureError as error:
        raise StateError(f"{raw}: the mean of the last {HELD_WINDOW * 1e6:g} us: {error}") from None


def choose(supplies, values):
    """A numparam expression that picks the value of the corner whose supply is nearest vdd."""
    names = list(supplies)
    text = f"{values[names[-1]]:.6g}"
    for low, high in reversed(list(zip(names, names[1:]))):
        split = round((supplies[low] + supplies[high]) / 2, 4)
        text = f"(vdd < {split:g} ? {values[low]:.6g} : {text})"
    return "{" + text + "}"


def pick(text):
    """Splits and values of an expression written by choose(), or None when it is not of that form."""
    if not (text.startswith("{") and text.endswith("}")):
        return None
    text = text[1:-1]
    splits, values = [], []
    while True:
        branch = BRANCH.fullmatch(text)
        if not branch:
            break
        splits.append(float(branch.group(1)))
        values.append(float(branch.group(2)))
        text = branch.group(3)
    if not re.fullmatch(NUMBER, text):
        return None
    return splits, values + [float(text)]


def held(path, limits):
    """vcp_settled of a state table at the supply of every corner, by corner name."""
    supplies = corners(limits)
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise StateError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StateError(f"{path}: cannot be read ({error})") from None

    found = re.findall(rf"^\.param {HELD_PARAMETER}=(.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise StateError(f"{path}: {len(found)} lines of .param {HELD_PARAMETER}, expected one")
    parsed = pick(found[0].strip())
    if parsed is None:
        raise StateError(f"{path}: cannot parse .param {HELD_PARAMETER}={found[0].strip()}")
    splits, values = parsed
    if any(b <= a for a, b in zip(splits, splits[1:])):
        raise StateError(f"{path}: the supplies that split .param {HELD_PARAMETER} do not rise")

    # each corner must fall between its own pair of splits, or the table was made for other corners
    slots = {name: sum(vdd >= split for split in splits) for name, vdd in supplies.items()}
    if len(values) != len(supplies) or len(set(slots.values())) != len(slots):
        raise StateError(
            f"{path}: .param {HELD_PARAMETER} gives {len(values)} values that the supplies of "
            f"{', '.join(supplies)} do not pick one each"
        )
    return {name: values[slot] for name, slot in slots.items()}


def table(folder, limits, netlist, bench=BENCH, load="1 mA"):
    supplies = corners(limits)
    netlist = Path(netlist)
    try:
        digest = hashlib.sha256(netlist.read_bytes()).hexdigest()
    except FileNotFoundError:
        raise StateError(f"{netlist}: file not found") from None

    snapshots = {name: snapshot(Path(folder) / "spec" / bench / name / f"{bench}.raw") for name in supplies}
    states = {name: values for name, (values, _) in snapshots.items()}
    nodes = sorted(set().union(*states.values()))
    for name, state in states.items():
        missing = [node for node in nodes if node not in state]
        if missing:
            raise StateError(f"corner {name} lacks {len(missing)} node(s), first {missing[0]}")

    lines = [
        f"* settled state of cpldo at {load}, every node at the end of the {bench} bench, picked by the corner's supply",
        f'* generated by "make state" (python -m ocaps.state {folder}{"" if bench == BENCH else f" --bench {bench}"}) '
        f"from {netlist}, do not edit",
        f"* netlist sha256 {digest}",
    ]
    for node in nodes:
        lines.append(f".ic v({node})={choose(supplies, {name: states[name][node] for name in supplies})}")
    held = {name: mean for name, (_, mean) in snapshots.items()}
    lines.append(f"* mean of v({HELD}) over the last {HELD_WINDOW * 1e6:g} us, for the design benches that hold it")
    lines.append(f".param vcp_settled={choose(supplies, held)}")
    return "\n".join(lines) + "\n"


def digest(path):
    """The netlist digest that a state table was made from."""
    path = Path(path)
    try:
        match = DIGEST.search(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise StateError(f"{path}: file not found") from None
    if not match:
        raise StateError(f"{path}: no netlist digest line")
    return match.group(1)


IC_LINE = re.compile(r"^\.ic v\(([a-z0-9_.]+)\)=\{(.+)\}$")


def ic_lines(path):
    """The expression of every .ic line of a state table by node, and its netlist digest."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise StateError(f"{path}: file not found") from None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith(".ic"):
            continue
        match = IC_LINE.fullmatch(line)
        if not match:
            raise StateError(f"{path}, line {number}: cannot parse {line!r}")
        if match.group(1) in found:
            raise StateError(f"{path}, line {number}: v({match.group(1)}) is given twice")
        found[match.group(1)] = match.group(2)
    if not found:
        raise StateError(f"{path}: no .ic lines")
    return found, digest(path)


def loads_table(light, heavy, split_ma):
    """One state table that picks the light or the heavy load's table by the parameter load, in amperes."""
    light_lines, light_digest = ic_lines(light)
    heavy_lines, heavy_digest = ic_lines(heavy)
    if light_digest != heavy_digest:
        raise StateError(f"{light} and {heavy} were made from different netlists")
    if set(light_lines) != set(heavy_lines):
        apart = sorted(set(light_lines) ^ set(heavy_lines))
        raise StateError(f"{light} and {heavy} hold different nodes, first {apart[0]}")
    lines = [
        f"* settled state of cpldo picked by the load, {light} below {split_ma:g} mA and {heavy} above it",
        f'* generated by "make state" (python -m ocaps.state --loads {light} {heavy}), do not edit',
        f"* netlist sha256 {light_digest}",
    ]
    for node in sorted(light_lines):
        lines.append(f".ic v({node})={{(load < {split_ma:g}m ? {light_lines[node]} : {heavy_lines[node]})}}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ocaps.state", description="State table of the regulator from the settle bench's runs."
    )
    parser.add_argument("folder", type=Path, nargs="?", help="output folder of signoff sim of the settle bench")
    parser.add_argument("--loads", nargs=2, type=Path, metavar=("LIGHT", "HEAVY"), help="combine two tables by the load")
    parser.add_argument("--split-ma", type=float, default=5.5, help="load between the two tables' loads, in mA")
    parser.add_argument("--limits", type=Path, default=DEFAULT_LIMITS)
    parser.add_argument("--netlist", type=Path, default=DEFAULT_NETLIST)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--bench", default=BENCH, help="settle bench whose runs give the state")
    parser.add_argument("--load", default="1 mA", help="load of that bench, for the table's first line")
    arguments = parser.parse_args(argv)
    if (arguments.folder is None) == (arguments.loads is None):
        print("error: give either a run folder or --loads", file=sys.stderr)
        return 2
    try:
        if arguments.loads:
            text = loads_table(*arguments.loads, arguments.split_ma)
        else:
            text = table(arguments.folder, arguments.limits, arguments.netlist, arguments.bench, arguments.load)
    except StateError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text, encoding="utf-8")
    print(f"{arguments.out}: {sum(line.startswith('.ic ') for line in text.splitlines())} nodes")
    return 0


if __name__ == "__main__":
    sys.exit(main())

