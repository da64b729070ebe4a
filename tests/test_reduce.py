import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from ocaps import reduce

DEV = "sky130_fd_pr__nfet_01v8_lvt"


def finger(name, drain, gate, source, body="VOUT", w=10, l=0.3, area=1.45, perimeter=10.29):
    return f"{name} {drain} {gate} {source} {body} {DEV} ad={area} pd={perimeter} as={area} ps={perimeter} w={w} l={l}"


def netlist(*lines):
    return "\n".join(["* test", ".subckt cpldo_pass VIN NG VOUT VSS", *lines, ".ends cpldo_pass"]) + "\n"


# VOUT reaches the first source through 1 ohm and the second through 2 ohm in series; VIN reaches both drains
# through 0.5 ohm each; the gates sit on NG itself
LADDER = netlist(
    finger("X0", "VIN__d0", "NG", "VOUT__a"),
    finger("X1", "VOUT__b", "NG", "VIN__d1"),
    "R0 VOUT VOUT__a 1",
    "R1 VOUT__a VOUT__b 1",
    "R2 VIN VIN__d0 0.5",
    "R3 VIN__d1 VIN 0.5",
    "C0 VIN__d0 VOUT__a 1e-13",
    "C1 VIN VSS 2e-13",
    "C2 VOUT__b VIN__d1 3e-13",
)


def values(lines, prefix):
    return {line.split()[0]: line for line in lines if line.startswith(prefix)}


def test_each_finger_alone_keeps_its_drop():
    lines, means = reduce.reduce(reduce.parse(LADDER), groups=2)
    # at 1 A in all, 0.5 A a finger: the near source drops 1 ohm x 1 A, the far one 1 V more 1 ohm x 0.5 A
    assert means == pytest.approx([1.0, 1.5])
    resistors = values(lines, "R")
    # a finger alone carries 0.5 A, so its resistor is its drop over 0.5 A
    assert resistors["RS1"].split()[1:3] == ["VOUT", "VOUT__g1"] and float(resistors["RS1"].split()[3]) == pytest.approx(2.0)
    assert float(resistors["RS2"].split()[3]) == pytest.approx(3.0)
    assert float(resistors["RD1"].split()[3]) == pytest.approx(0.5)
    assert float(resistors["RG1"].split()[3]) == pytest.approx(1e-6)


def test_one_group_gives_the_mean_drop():
    lines, means = reduce.reduce(reduce.parse(LADDER), groups=1)
    assert means == pytest.approx([1.25])
    device = values(lines, "XG")["XG1"].split()
    assert device[1:5] == ["VIN__g1", "NG__g1", "VOUT__g1", "VOUT"]
    assert "m=2" in device and "mult=2" in device and "w=10" in device and "ad=1.45" in device
    assert float(values(lines, "R")["RS1"].split()[3]) == pytest.approx(1.25)
    assert float(values(lines, "R")["RD1"].split()[3]) == pytest.approx(0.25)


def test_capacitors_keep_their_sum_between_ports():
    lines, _ = reduce.reduce(reduce.parse(LADDER), groups=1)
    caps = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("C")}
    assert caps == {("VIN", "VOUT"): pytest.approx(4e-13), ("VIN", "VSS"): pytest.approx(2e-13)}


def test_finger_order_does_not_change_the_groups():
    lines = LADDER.splitlines()
    swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n"
    assert reduce.reduce(reduce.parse(swapped), 2) == reduce.reduce(reduce.parse(LADDER), 2)


def test_resistor_between_nets_fails():
    with pytest.raises(reduce.ReduceError, match="joins VIN and VOUT"):
        reduce.reduce(reduce.parse(LADDER.replace("R2 VIN VIN__d0 0.5", "R2 VIN VIN__d0 0.5\nR9 VIN__d0 VOUT__a 1")), groups=1)


def test_unreached_terminal_fails():
    with pytest.raises(reduce.ReduceError, match="1 terminals on VOUT reach no port"):
        reduce.reduce(reduce.parse(LADDER.replace("R1 VOUT__a VOUT__b 1\n", "")), groups=1)


def test_channel_on_the_wrong_nets_fails():
    with pytest.raises(reduce.ReduceError, match="joins NG and VOUT"):
        reduce.reduce(reduce.parse(LADDER.replace("X0 VIN__d0 NG", "X0 NG NG")), groups=1)


def test_unknown_net_fails():
    with pytest.raises(reduce.ReduceError, match="belongs to no port"):
        reduce.reduce(reduce.parse(LADDER.replace("R3 VIN__d1 VIN 0.5", "R3 VIN__d1 NOKIT__x 0.5")), groups=1)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("R0 VOUT VOUT__a 1", "R0 VOUT VOUT__a 1x", "not a number"),
        ("R0 VOUT VOUT__a 1", "R0 VOUT VOUT__a -1", "not a positive number"),
        ("R0 VOUT VOUT__a 1", "R0 VOUT VOUT__a", "cannot read"),
        (f"NG VOUT__a VOUT {DEV}", "NG VOUT__a VOUT nokit_nfet", "not a sky130"),
        (".ends cpldo_pass", "", "has no .ends"),
        (".subckt cpldo_pass VIN NG VOUT VSS", ".subckt cpldo_pass VIN VOUT NG VSS", "ports"),
        (" w=10 l=0.3\nX1", " w=10 l=0.3 nf=2\nX1", "parameters"),
    ],
)
def test_garbled_netlist_fails(old, new, message):
    assert old in LADDER
    with pytest.raises(reduce.ReduceError, match=message):
        reduce.reduce(reduce.parse(LADDER.replace(old, new, 1)), groups=1)


def test_more_groups_than_fingers_fail():
    with pytest.raises(reduce.ReduceError, match="3 groups of 2 fingers"):
        reduce.reduce(reduce.parse(LADDER), groups=3)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert reduce.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")]) == 2
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


# the committed pass array, built in a copy of the project


def copy_project(path):
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    (path / ".venv").symlink_to(ROOT / ".venv")
    return path


def build(project):
    run = lambda *command: subprocess.run(command, cwd=project, capture_output=True, text=True)  # noqa: E731
    made = run("make", "netlist", "layout")
    assert made.returncode == 0, made.stdout + made.stderr
    return run


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    return copy_project(tmp_path_factory.mktemp("reduce"))


def test_reduced_array_matches_the_schematic(project):
    run = build(project)
    extract = run("signoff", "extract", "signoff/passrc.toml", "cpldo_pass")
    assert extract.returncode == 0, extract.stdout + extract.stderr
    reduced = run(sys.executable, "-m", "ocaps.reduce", "build/extracted/cpldo_pass.spice", "--out", "build/reduced/cpldo_pass.spice")
    assert reduced.returncode == 0, reduced.stderr
    text = (project / "build/reduced/cpldo_pass.spice").read_text()
    assert sum(line.startswith("XG") for line in text.splitlines()) == reduce.GROUPS
    check = run("signoff", "run", "signoff/cpldo.toml", "--only", "lvs,pex", "-v")
    assert check.returncode == 0, check.stdout
    assert "PASS  pex" in check.stdout and "PASS  lvs" in check.stdout
    assert "resistors of wiring in build/signoff/cpldo/netlists/cpldo_pass.spice" in check.stdout


def test_planted_short_is_found(project):
    patch = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/pass_short.patch")], cwd=project, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    run = build(project)
    check = run("signoff", "run", "signoff/cpldo.toml", "--only", "lvs")
    assert check.returncode != 0
    assert "FAIL  lvs" in check.stdout
    # signoff's extraction, which the reduction reads, refuses the layout too
    extract = run("signoff", "extract", "signoff/passrc.toml", "cpldo_pass")
    assert extract.returncode != 0
    assert "the ports VIN and VOUT are shorted" in extract.stdout
