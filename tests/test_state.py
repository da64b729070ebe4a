import hashlib
import math
import re
import shutil
import struct

import pytest

from conftest import CASES, DESIGN, ROOT
from ocaps import design, netlist, sim, state
from ocaps.state import StateError

STATE = CASES / "state"
TABLE = ROOT / "benches" / "state" / "cpldo.ic"
LIMITS = ROOT / "signoff" / "cpldo.limits.toml"
SUPPLIES = {"ss_cold": 1.62, "tt": 1.8, "ff_hot": 1.98}

# a raw file per corner whose nodes end at known values
SETTLE = """settle case
Xdut vin vout sub
Vin vin 0 {vdd}
.subckt sub vin vout
R1 vin vcp 1k
R2 vcp vout 1k
R3 vout 0 1k
.ends
.control
tran 10n 3u
write settle.raw
.endc
.end
"""


def settle_runs(tmp_path, supplies=SUPPLIES, deck=SETTLE, bench="settle"):
    for name, vdd in supplies.items():
        folder = tmp_path / "spec" / bench / name
        sim.run(folder, deck.replace("{vdd}", str(vdd)).replace("write settle.raw", f"write {bench}.raw"))
    return tmp_path


def evaluate(text, vdd, node, tmp_path):
    """The value ngspice gives the .ic line of node at supply vdd."""
    line = next(line for line in text.splitlines() if line.startswith(f".ic v({node})="))
    expression = line.split("=", 1)[1]
    deck = f"evaluate\n.param vdd={vdd}\nV1 a 0 {expression}\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    out = sim.run(tmp_path / f"evaluate_{vdd}", deck)
    return float(re.search(r"v\(a\) = (\S+)", out).group(1))


def test_corners_are_ordered_by_supply():
    assert state.corners(LIMITS) == SUPPLIES


def test_corners_refuse_a_shared_supply(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(
        '[[corner]]\nname = "a"\nprocess = "tt"\ntemp = 27\nvdd = 1.8\n'
        '[[corner]]\nname = "b"\nprocess = "tt"\ntemp = 27\nvdd = 1.81\n'
    )
    with pytest.raises(StateError, match="share a supply"):
        state.corners(limits)


def test_corners_refuse_a_missing_supply(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "a"\nprocess = "tt"\ntemp = 27\nvdd = 1.8\n[[corner]]\nname = "b"\n')
    with pytest.raises(StateError, match="lacks a name, a process, a temperature or a supply"):
        state.corners(limits)


def test_each_supply_picks_its_own_corner(tmp_path):
    values = {"ss_cold": 2.3, "tt": 2.2, "ff_hot": 1.9}
    text = f".ic v(xdut.vcp)={state.choose(SUPPLIES, values)}\n"
    for name, vdd in SUPPLIES.items():
        assert evaluate(text, vdd, "xdut.vcp", tmp_path) == pytest.approx(values[name])
    # just either side of the split between two corners
    assert evaluate(text, 1.709, "xdut.vcp", tmp_path) == pytest.approx(2.3)
    assert evaluate(text, 1.711, "xdut.vcp", tmp_path) == pytest.approx(2.2)


# VIN ramps from 0 over the whole run, so every node ends at a value other than its first
RISING = SETTLE.replace("Vin vin 0 {vdd}", "Vin vin 0 pwl(0 0 3u {vdd})")


def test_table_holds_the_last_values_of_every_node(tmp_path):
    folder = settle_runs(tmp_path, deck=RISING)
    net = tmp_path / "cpldo.spice"
    net.write_text("* netlist\n")
    text = state.table(folder, LIMITS, net)
    assert f"* netlist sha256 {hashlib.sha256(net.read_bytes()).hexdigest()}" in text
    nodes = re.findall(r"^\.ic v\(([^)]+)\)", text, re.MULTILINE)
    assert nodes == ["vout", "xdut.vcp"]
    assert "v(vin)" not in text
    for name, vdd in SUPPLIES.items():
        assert first_value(folder / "spec" / "settle" / name / "settle.raw", "v(vout)") == 0
        assert evaluate(text, vdd, "vout", tmp_path) == pytest.approx(vdd / 3, rel=1e-5)
        assert evaluate(text, vdd, "xdut.vcp", tmp_path) == pytest.approx(2 * vdd / 3, rel=1e-5)


def raw_layout(raw):
    """Variable names, point count and offset of the data of a binary ngspice raw file of real values."""
    data = raw.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    header = data[:start].decode()
    points = int(re.search(r"^No\. Points: (\d+)$", header, re.MULTILINE).group(1))
    names = re.findall(r"^\t\d+\t(\S+)\t", header, re.MULTILINE)
    assert "Flags: real" in header and len(data) == start + 8 * points * len(names)
    return names, points, start


def first_value(raw, name):
    names, _, start = raw_layout(raw)
    return struct.unpack_from("<d", raw.read_bytes(), start + 8 * names.index(name))[0]


def set_value(raw, name, point, value):
    """Overwrite the value of variable name at a point of a binary raw file."""
    names, points, start = raw_layout(raw)
    point %= points
    data = bytearray(raw.read_bytes())
    struct.pack_into("<d", data, start + 8 * (point * len(names) + names.index(name)), value)
    raw.write_bytes(bytes(data))


def test_table_of_the_settle_bench_at_10ma(tmp_path):
    folder = settle_runs(tmp_path, bench="settle_10ma")
    net = tmp_path / "cpldo.spice"
    net.write_text("* netlist\n")
    text = state.table(folder, LIMITS, net, bench="settle_10ma", load="10 mA")
    first, generated = text.splitlines()[:2]
    assert first == "* settled state of cpldo at 10 mA, every node at the end of the settle_10ma bench, picked by the corner's supply"
    assert f"--bench settle_10ma) from {net}" in generated
    assert evaluate(text, SUPPLIES["tt"], "vout", tmp_path) == pytest.approx(SUPPLIES["tt"] / 3, rel=1e-5)
    # the runs of the 1 mA bench are not those of the 10 mA bench
    with pytest.raises(StateError, match="raw file not found"):
        state.table(folder, LIMITS, net)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("name", ["v(vout)", "v(xdut.vcp)"])
def test_non_finite_last_value_fails(tmp_path, name, value):
    folder = settle_runs(tmp_path, deck=RISING)
    raw = folder / "spec" / "settle" / "ff_hot" / "settle.raw"
    set_value(raw, name, -1, value)
    net = tmp_path / "cpldo.spice"
    net.write_text("* netlist\n")
    with pytest.raises(StateError, match=rf"ff_hot/settle\.raw: {re.escape(name)} has no finite last value"):
        state.table(folder, LIMITS, net)


def test_non_finite_value_before_the_last_is_not_the_state(tmp_path):
    folder = settle_runs(tmp_path, deck=RISING)
    set_value(folder / "spec" / "settle" / "tt" / "settle.raw", "v(vout)", 0, math.nan)
    values, _ = state.snapshot(folder / "spec" / "settle" / "tt" / "settle.raw")
    assert values["vout"] == pytest.approx(1.8 / 3, rel=1e-5)


# VCP rises by 0.3 V over the last 2 us, so its mean there lies 0.15 V below its last value
RAMPED = SETTLE.replace("R1 vin vcp 1k", "Vramp vin vcp pwl(0 0.5 1u 0.5 3u 0.2)")


def test_settled_vcp_is_the_mean_of_the_last_two_microseconds(tmp_path):
    folder = settle_runs(tmp_path, deck=RAMPED)
    net = tmp_path / "cpldo.spice"
    net.write_text("* netlist\n")
    text = state.table(folder, LIMITS, net)
    line = next(line for line in text.splitlines() if line.startswith(".param vcp_settled="))
    held = ".ic v(probe)=" + line.split("=", 1)[1]
    for vdd in SUPPLIES.values():
        last = evaluate(text, vdd, "xdut.vcp", tmp_path)
        assert evaluate(held, vdd, "probe", tmp_path) == pytest.approx(last - 0.15, abs=2e-4)


def test_settle_run_shorter_than_the_held_window_fails(tmp_path):
    folder = settle_runs(tmp_path, deck=SETTLE.replace("tran 10n 3u", "tran 10n 1u"))
    net = tmp_path / "cpldo.spice"
    net.write_text("* netlist\n")
    with pytest.raises(StateError, match="the mean of the last 2 us"):
        state.table(folder, LIMITS, net)


def test_missing_corner_run_fails(tmp_path):
    folder = settle_runs(tmp_path, {"ss_cold": 1.62, "tt": 1.8})
    net = tmp_path / "cpldo.spice"
    net.write_text("* netlist\n")
    with pytest.raises(StateError, match="ff_hot/settle.raw: raw file not found"):
        state.table(folder, LIMITS, net)


def test_node_missing_at_one_corner_fails(tmp_path):
    folder = settle_runs(tmp_path)
    shutil.rmtree(folder / "spec" / "settle" / "tt")
    sim.run(folder / "spec" / "settle" / "tt", SETTLE.replace("{vdd}", "1.8").replace("R2 vcp vout", "R2 vcp vmid 1\nR4 vmid vout"))
    net = tmp_path / "cpldo.spice"
    net.write_text("* netlist\n")
    with pytest.raises(StateError, match="lacks 1 node"):
        state.table(folder, LIMITS, net)


def test_raw_without_the_pump_output_fails(tmp_path):
    folder = settle_runs(tmp_path, deck=SETTLE.replace("vcp", "vx"))
    net = tmp_path / "cpldo.spice"
    net.write_text("* netlist\n")
    with pytest.raises(StateError, match=r"no v\(vout\) or v\(xdut.vcp\)"):
        state.table(folder, LIMITS, net)


def test_garbled_raw_fails(tmp_path):
    folder = settle_runs(tmp_path)
    shutil.copy(CASES / "regbench" / "garbled_raw.txt", folder / "spec" / "settle" / "tt" / "settle.raw")
    net = tmp_path / "cpldo.spice"
    net.write_text("* netlist\n")
    with pytest.raises(StateError, match="tt/settle.raw"):
        state.table(folder, LIMITS, net)


# the held VCP of the state table, read back by supply

HELD = {"ss_cold": 2.31, "tt": 2.22, "ff_hot": 1.93}


def limits_file(tmp_path, supplies):
    path = tmp_path / "limits.toml"
    path.write_text(
        "".join(f'[[corner]]\nname = "{name}"\nprocess = "tt"\ntemp = 27\nvdd = {vdd}\n' for name, vdd in supplies.items())
    )
    return path


def held_table(tmp_path, values):
    path = tmp_path / "cpldo.ic"
    path.write_text(f"* state\n.ic v(vout)=1.2\n.param vcp_settled={state.choose(state.corners(LIMITS), values)}\n")
    return path


@pytest.mark.parametrize("order", ["rising", "falling"])
@pytest.mark.parametrize("values", [HELD, {"ss_cold": 1.93, "tt": 2.22, "ff_hot": 2.31}])
def test_held_vcp_of_each_corner(tmp_path, order, values):
    supplies = dict(sorted(SUPPLIES.items(), key=lambda item: item[1], reverse=order == "falling"))
    limits = limits_file(tmp_path, supplies)
    assert state.held(held_table(tmp_path, values), limits) == values


def test_held_vcp_of_the_committed_table_agrees_with_ngspice(tmp_path):
    held = state.held(TABLE, LIMITS)
    line = next(line for line in TABLE.read_text().splitlines() if line.startswith(".param vcp_settled="))
    probe = ".ic v(probe)=" + line.split("=", 1)[1]
    for name, vdd in SUPPLIES.items():
        assert held[name] == pytest.approx(evaluate(probe, vdd, "probe", tmp_path), abs=1e-9)
    assert len(set(held.values())) == 3


@pytest.mark.parametrize(
    "text, message",
    [
        ("* state\n.ic v(vout)=1.2\n", r"0 lines of \.param vcp_settled, expected one"),
        (".param vcp_settled=2.2\n.param vcp_settled=2.3\n", r"2 lines of \.param vcp_settled, expected one"),
        (".param vcp_settled={(vdd < 1.71 ? 2.31 : (vdd < 1.89 ? 2.22 : nan))}\n", "cannot parse"),
        (".param vcp_settled={(vdd < 1.71 ? 2.31 : (vdd < 1.89 ? 2.22 : 1.93)}\n", "cannot parse"),
        (".param vcp_settled=(vdd < 1.71 ? 2.31 : (vdd < 1.89 ? 2.22 : 1.93))\n", "cannot parse"),
        (".param vcp_settled={(vdd <= 1.71 ? 2.31 : (vdd < 1.89 ? 2.22 : 1.93))}\n", "cannot parse"),
        (".param vcp_settled={(vdd < 1.89 ? 2.31 : (vdd < 1.71 ? 2.22 : 1.93))}\n", "do not rise"),
        (".param vcp_settled={(vdd < 1.71 ? 2.31 : 1.93)}\n", "gives 2 values"),
        (".param vcp_settled={(vdd < 1.6 ? 2.4 : (vdd < 1.71 ? 2.31 : (vdd < 1.89 ? 2.22 : 1.93)))}\n", "gives 4 values"),
        (".param vcp_settled={(vdd < 1.71 ? 2.31 : (vdd < 1.99 ? 2.22 : 1.93))}\n", "gives 3 values"),
        # ngspice takes a supply equal to a split as above it, so ss_cold and tt would share a value
        (".param vcp_settled={(vdd < 1.62 ? 2.31 : (vdd < 1.8 ? 2.22 : 1.93))}\n", "gives 3 values"),
    ],
)
def test_garbled_held_vcp_fails(tmp_path, text, message):
    path = tmp_path / "cpldo.ic"
    path.write_text(text)
    with pytest.raises(StateError, match=rf"^{re.escape(str(path))}: .*{message}"):
        state.held(path, LIMITS)


def test_held_vcp_with_splits_just_above_the_supplies(tmp_path):
    path = tmp_path / "cpldo.ic"
    path.write_text(".param vcp_settled={(vdd < 1.6201 ? 2.31 : (vdd < 1.8001 ? 2.22 : 1.93))}\n")
    assert state.held(path, LIMITS) == HELD


def test_held_vcp_of_a_missing_table_fails(tmp_path):
    with pytest.raises(StateError, match="absent.ic: file not found"):
        state.held(tmp_path / "absent.ic", LIMITS)


def test_table_without_digest_fails(tmp_path):
    table = tmp_path / "cpldo.ic"
    table.write_text(".ic v(vout)=1.2\n")
    with pytest.raises(StateError, match="no netlist digest"):
        state.digest(table)


@pytest.mark.parametrize("table", [TABLE, TABLE.with_name("cpldo_10ma.ic"), TABLE.with_name("cpldo_loads.ic")])
def test_committed_table_belongs_to_the_design(tmp_path, monkeypatch, table):
    """A state table made from another netlist must be regenerated with make state."""
    # the netlist names its design file, so it is rendered from the same relative path as make netlist does
    monkeypatch.chdir(ROOT)
    netlist.write(design.load(DESIGN.relative_to(ROOT)), tmp_path, cells=("cpldo",))
    digest = hashlib.sha256((tmp_path / "cpldo.spice").read_bytes()).hexdigest()
    assert state.digest(table) == digest


def loads_tables(tmp_path, light_nodes=("vout", "xdut.vcp"), heavy_digest="a" * 64):
    light = tmp_path / "light.ic"
    heavy = tmp_path / "heavy.ic"
    light.write_text("* light\n* netlist sha256 " + "a" * 64 + "\n" + "".join(
        f".ic v({node})={{(vdd < 1.71 ? 1.0 : (vdd < 1.89 ? 1.1 : 1.2))}}\n" for node in light_nodes))
    heavy.write_text("* heavy\n* netlist sha256 " + heavy_digest + "\n" + "".join(
        f".ic v({node})={{(vdd < 1.71 ? 2.0 : (vdd < 1.89 ? 2.1 : 2.2))}}\n" for node in ("vout", "xdut.vcp")))
    return light, heavy


def test_loads_table_picks_each_table_by_the_load(tmp_path):
    light, heavy = loads_tables(tmp_path)
    text = state.loads_table(light, heavy, 5.5)
    line = next(line for line in text.splitlines() if line.startswith(".ic v(vout)="))
    expression = line.split("=", 1)[1]
    for load, expected in (("1m", 1.1), ("5.4m", 1.1), ("5.6m", 2.1), ("10m", 2.1)):
        deck = f"pick\n.param load={load} vdd=1.8\nV1 a 0 {expression}\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
        out = sim.run(tmp_path / f"load_{load}", deck)
        assert float(re.search(r"v\(a\) = (\S+)", out).group(1)) == pytest.approx(expected)
    assert f"* netlist sha256 {'a' * 64}" in text


def test_loads_table_refuses_other_netlists_or_nodes(tmp_path):
    light, heavy = loads_tables(tmp_path, heavy_digest="b" * 64)
    with pytest.raises(StateError, match="different netlists"):
        state.loads_table(light, heavy, 5.5)
    light, heavy = loads_tables(tmp_path, light_nodes=("vout",))
    with pytest.raises(StateError, match="different nodes, first xdut.vcp"):
        state.loads_table(light, heavy, 5.5)


def test_loads_table_refuses_a_garbled_line(tmp_path):
    light, heavy = loads_tables(tmp_path)
    light.write_text(light.read_text() + ".ic v(vout)=1.0\n")
    with pytest.raises(StateError, match="cannot parse"):
        state.loads_table(light, heavy, 5.5)
