"""signoff's RC extraction of cpldo_pass reduced to a few groups of fingers, for the project's own extraction."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

PORTS = ("VIN", "NG", "VOUT", "VSS")
DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
AREAS = ("ad", "as", "pd", "ps")
GROUPS = 4


class ReduceError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    areas: dict


@dataclass(frozen=True)
class Extraction:
    fingers: list
    resistors: list
    capacitors: list


def net(node):
    """The port whose net holds node: VOUT for VOUT and VOUT__piece."""
    name = node.split("__", 1)[0]
    if name not in PORTS:
        raise ReduceError(f"node {node} belongs to no port of cpldo_pass")
    return name


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReduceError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ReduceError(f"{where}: {text} is not a positive number")
    return value


def parse(text):
    """Fingers, resistors and capacitors of the subcircuit cpldo_pass; any other line in it is an error."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(r"\.subckt\s+cpldo_pass\b", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise ReduceError(f"{len(starts)} subcircuits cpldo_pass, not one")
    head = lines[starts[0]].split()
    if tuple(head[2:]) != PORTS:
        raise ReduceError(f"ports {' '.join(head[2:])}, not {' '.join(PORTS)}")
    fingers, resistors, capacitors = [], [], []
    for number_, line in enumerate(lines[starts[0] + 1 :], start=starts[0] + 2):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        where = f"line {number_}"
        if fields[0].lower().startswith(".ends"):
            break
        kind = fields[0][0].upper()
        if kind == "X":
            if len(fields) < 6 or fields[5] != DEVICE:
                raise ReduceError(f"{where}: not a {DEVICE}: {line.strip()}")
            params = {}
            for item in fields[6:]:
                key, _, value = item.partition("=")
                params[key.lower()] = number(value, where)
            missing = [key for key in ("w", "l", *AREAS) if key not in params]
            if missing or set(params) - {"w", "l", *AREAS}:
                raise ReduceError(f"{where}: parameters {' '.join(sorted(params))}, not w, l and the diffusion")
            fingers.append(Finger(fields[0], *fields[1:5], params["w"], params["l"], {k: params[k] for k in AREAS}))
        elif kind in "RC" and len(fields) == 4:
            value = number(fields[3], where)
            (resistors if kind == "R" else capacitors).append((fields[1], fields[2], value))
        else:
            raise ReduceError(f"{where}: cannot read {line.strip()}")
    else:
        raise ReduceError("the subcircuit cpldo_pass has no .ends")
    if not fingers:
        raise ReduceError("no finger")
    return Extraction(fingers, resistors, capacitors)


def terminals(finger):
    """Drain, gate, source and body of a finger by net, whichever way round the extraction wrote drain and source."""
    ends = {net(finger.drain): finger.drain, net(finger.source): finger.source}
    if set(ends) != {"VIN", "VOUT"}:
        raise ReduceError(f"{finger.name}: its channel joins {' and '.join(sorted(ends))}, not VIN and VOUT")
    if net(finger.gate) != "NG" or net(finger.body) != "VOUT":
        raise ReduceError(f"{finger.name}: gate on {net(finger.gate)} and body on {net(finger.body)}")
    return {"VIN": ends["VIN"], "NG": finger.gate, "VOUT": ends["VOUT"]}


def diffusion(finger):
    """Areas and perimeters of a finger with ad and pd on its VIN side."""
    if net(finger.drain) == "VIN":
        return finger.areas
    areas = finger.areas
    return {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}


def drops(extraction, port, nodes, probes=()):
    """Drop from port to each of nodes and probes, in volts, with 1/len(nodes) A drawn at each entry of nodes.

    A node that appears twice in nodes draws twice the current, as a diffusion stripe that two fingers share.
    """
    resistors = []
    for a, b, ohms in extraction.resistors:
        if net(a) != net(b):
            raise ReduceError(f"a resistor of {ohms} ohm joins {net(a)} and {net(b)}")
        if net(a) == port:
            resistors.append((a, b, ohms))
    names = sorted({port, *nodes, *probes, *(a for a, _, _ in resistors), *(b for _, b, _ in resistors)})
    index = {name: i for i, name in enumerate(names)}
    rows, cols, vals = [], [], []
    for a, b, ohms in resistors:
        i, j, g = index[a], index[b], 1.0 / ohms
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        vals += [g, g, -g, -g]
    size = len(names)
    matrix = coo_matrix((vals, (rows, cols)), shape=(size, size)).tocsr()
    _, labels = connected_components(matrix, directed=False)
    apart = sorted(node for node in {*nodes, *probes} if labels[index[node]] != labels[index[port]])
    if apart:
        raise ReduceError(f"{len(apart)} terminals on {port} reach no port through the resistors, first {apart[0]}")
    keep = [i for i in range(size) if labels[i] == labels[index[port]] and i != index[port]]
    wanted = {*nodes, *probes}
    if not keep:
        return {node: 0.0 for node in wanted}
    sub = matrix[keep][:, keep].tocsc()
    current = np.zeros(len(keep))
    position = {i: k for k, i in enumerate(keep)}
    for node in nodes:
        if node != port:
            current[position[index[node]]] += 1.0 / len(nodes)
    volts = np.atleast_1d(spsolve(sub, current))
    if not np.all(np.isfinite(volts)):
        raise ReduceError(f"the network of {port} cannot be solved")
    return {node: 0.0 if node == port else float(volts[position[index[node]]]) for node in wanted}


def reduce(extraction, groups=GROUPS):
    """Lines of the reduced subcircuit, and the mean source drop of each group per ampere of the array."""
    fingers = extraction.fingers
    if not 1 <= groups <= len(fingers):
        raise ReduceError(f"{groups} groups of {len(fingers)} fingers")
    ends = [terminals(finger) for finger in fingers]
    bodies = sorted({finger.body for finger in fingers})
    drop = {}
    for port in ("VIN", "NG", "VOUT"):
        nodes = [end[port] for end in ends]
        found = drops(extraction, port, nodes, bodies if port == "VOUT" else ())
        drop[port] = [found[node] for node in nodes]
    # the bodies draw no current but sit on the source network, so they share one node at their mean drop, which
    # the sources' current reaches VOUT through
    body = sum(found[finger.body] for finger in fingers) / len(fingers)
    count = len(fingers)
    order = sorted(range(count), key=lambda k: (drop["VOUT"][k], fingers[k].name))
    lines = [".subckt cpldo_pass " + " ".join(PORTS), f"RB VOUT VOUT__b {max(body, 1e-6 / count):.6g}"]
    means = []
    for g, members in enumerate(np.array_split(np.array(order), groups), start=1):
        members = list(members)
        n = len(members)
        lengths = {fingers[k].l for k in members}
        if len(lengths) != 1:
            raise ReduceError(f"group {g} holds fingers of lengths {sorted(lengths)}")
        widths = {fingers[k].w for k in members}
        if len(widths) != 1:
            raise ReduceError(f"group {g} holds fingers of widths {sorted(widths)}")
        # the kit's convention for n parallel fingers: m multiplies the device, mult scales its mismatch
        areas = " ".join(f"{key}={sum(diffusion(fingers[k])[key] for k in members) / n:.6g}" for key in AREAS)
        lines.append(
            f"XG{g} VIN__g{g} NG__g{g} VOUT__g{g} VOUT__b {DEVICE} {areas} "
            f"w={widths.pop():.6g} l={lengths.pop():.6g} mult={n} m={n}"
        )
        for port, label in (("VIN", "D"), ("NG", "G"), ("VOUT", "S")):
            mean = sum(drop[port][k] for k in members) / n
            start, left = (f"{port}__b", mean - body) if port == "VOUT" else (port, mean)
            if left < 0:
                raise ReduceError(f"group {g}: the mean drop of its sources lies below that of the bodies")
            lines.append(f"R{label}{g} {start} {port}__g{g} {max(left * count / n, 1e-6):.6g}")
        means.append(sum(drop["VOUT"][k] for k in members) / n)
    lumped = {}
    for a, b, farads in extraction.capacitors:
        pair = tuple(sorted((net(a), net(b))))
        if pair[0] == pair[1]:
            continue
        lumped[pair] = lumped.get(pair, 0.0) + farads
    for i, ((a, b), farads) in enumerate(sorted(lumped.items())):
        lines.append(f"C{i} {a} {b} {farads:.6g}")
    lines.append(".ends cpldo_pass")
    return lines, means


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ocaps.reduce", description=__doc__)
    parser.add_argument("extracted", help="signoff's extracted netlist of cpldo_pass")
    parser.add_argument("--out", required=True)
    parser.add_argument("--groups", type=int, default=GROUPS)
    args = parser.parse_args(argv)
    try:
        text = Path(args.extracted).read_text(encoding="utf-8")
        extraction = parse(text)
        lines, means = reduce(extraction, args.groups)
    except FileNotFoundError:
        print(f"error: {args.extracted}: not found", file=sys.stderr)
        return 2
    except ReduceError as error:
        print(f"error: {args.extracted}: {error}", file=sys.stderr)
        return 2
    head = [
        f"* cpldo_pass, generated by python -m ocaps.reduce from {args.extracted}, not to be edited",
        f"* {len(extraction.fingers)} fingers, {len(extraction.resistors)} resistors and "
        f"{len(extraction.capacitors)} capacitors reduced to {args.groups} groups",
    ]
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(head + lines) + "\n", encoding="utf-8")
    spread = ", ".join(f"{1e3 * 0.01 * mean:.3f}" for mean in means)
    print(f"wrote {args.out}: mean source drop of each group at 10 mA {spread} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
