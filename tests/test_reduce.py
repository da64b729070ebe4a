import shutil
import subprocess
import sys

import pytest

from conftest import DESIGN, ROOT
from ocaps import design, reduce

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
    assert resistors["RS1"].split()[1:3] == ["VOUT__b", "VOUT__g1"] and float(resistors["RS1"].split()[3]) == pytest.approx(2.0)
    assert float(resistors["RS2"].split()[3]) == pytest.approx(3.0)
    assert float(resistors["RD1"].split()[3]) == pytest.approx(0.5)
    assert float(resistors["RG1"].split()[3]) == pytest.approx(1e-6)


def test_one_group_gives_the_mean_drop():
    lines, means = reduce.reduce(reduce.parse(LADDER), groups=1)
    assert means == pytest.approx([1.25])
    device = values(lines, "XG")["XG1"].split()
    assert device[1:5] == ["VIN__g1", "NG__g1", "VOUT__g1", "VOUT__b"]
    assert "m=2" in device and "mult=2" in device and "w=10" in device and "ad=1.45" in device
    assert float(values(lines, "R")["RS1"].split()[3]) == pytest.approx(1.25)
    assert float(values(lines, "R")["RD1"].split()[3]) == pytest.approx(0.25)


def test_shared_terminal_draws_the_current_of_each_finger_on_it():
    shared = netlist(
        finger("X0", "VIN", "NG", "VOUT__a"),
        finger("X1", "VIN", "NG", "VOUT__a"),
        finger("X2", "VIN", "NG", "VOUT__b"),
        "R0 VOUT VOUT__a 1",
        "R1 VOUT VOUT__b 1",
    )
    # a third of an ampere a finger: two on one node drop 2/3 V through 1 ohm, the third 1/3 V
    lines, _ = reduce.reduce(reduce.parse(shared), groups=3)
    resistors = values(lines, "RS")
    assert sorted(float(line.split()[3]) for line in resistors.values()) == pytest.approx([1.0, 2.0, 2.0])
    lines, means = reduce.reduce(reduce.parse(shared), groups=1)
    assert means == pytest.approx([5 / 9])
    assert float(values(lines, "RS")["RS1"].split()[3]) == pytest.approx(5 / 9)


def test_bodies_sit_at_their_mean_drop_and_the_sources_hang_below_them():
    tied = LADDER.replace("NG VOUT__a VOUT ", "NG VOUT__a VOUT__a ").replace("NG VIN__d1 VOUT ", "NG VIN__d1 VOUT__a ")
    assert tied.count("VOUT__a sky130") == 2
    lines, _ = reduce.reduce(reduce.parse(tied), groups=2)
    resistors = values(lines, "R")
    # the bodies sit at the near source, 1 V at 1 A, so the near group's source joins them and the far one 0.5 V below
    assert resistors["RB"].split()[1:3] == ["VOUT", "VOUT__b"] and float(resistors["RB"].split()[3]) == pytest.approx(1.0)
    assert float(resistors["RS1"].split()[3]) == pytest.approx(1e-6)
    assert float(resistors["RS2"].split()[3]) == pytest.approx(1.0)


def test_bodies_beyond_the_sources_fail():
    far = LADDER.replace("NG VOUT__a VOUT ", "NG VOUT__a VOUT__b ").replace("NG VIN__d1 VOUT ", "NG VIN__d1 VOUT__b ")
    with pytest.raises(reduce.ReduceError, match="group 1: the mean drop of its sources lies below that of the bodies"):
        reduce.reduce(reduce.parse(far), groups=2)


def test_diffusion_follows_the_net_when_drain_and_source_are_swapped():
    swapped = netlist(
        finger("X0", "VIN", "NG", "VOUT", area=1.0, perimeter=5.0).replace("as=1.0 ps=5.0", "as=3.0 ps=7.0"),
        finger("X1", "VOUT", "NG", "VIN", area=1.0, perimeter=5.0).replace("as=1.0 ps=5.0", "as=3.0 ps=7.0"),
    )
    lines, _ = reduce.reduce(reduce.parse(swapped), groups=1)
    device = values(lines, "XG")["XG1"].split()
    # X0 has 1.0 on VIN, X1 has 3.0 on VIN because its drain is written on VOUT
    assert "ad=2" in device and "as=2" in device and "pd=6" in device and "ps=6" in device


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


@pytest.fixture
def project(tmp_path):
    return copy_project(tmp_path / "project")


def test_reduced_array_matches_the_schematic(project):
    run = build(project)
    extract = run("signoff", "extract", "signoff/passrc.toml", "cpldo_pass")
    assert extract.returncode == 0, extract.stdout + extract.stderr
    reduced = run(sys.executable, "-m", "ocaps.reduce", "build/extracted/cpldo_pass.spice", "--out", "build/reduced/cpldo_pass.spice")
    assert reduced.returncode == 0, reduced.stderr
    text = (project / "build/reduced/cpldo_pass.spice").read_text()
    devices = [line for line in text.splitlines() if line.startswith("XG")]
    assert len(devices) == reduce.GROUPS
    fingers = sum(line.startswith("X") for line in (project / "build/extracted/cpldo_pass.spice").read_text().splitlines())
    assert fingers == design.load(DESIGN).mp.fingers
    assert sum(int(line.split(" m=")[1].split()[0]) for line in devices) == fingers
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
