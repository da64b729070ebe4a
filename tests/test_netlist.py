import os
import subprocess
import sys

import pytest

from conftest import DESIGN, ROOT
from ocaps import cli, netlist
from ocaps.design import load
from ocaps.netlist import NetlistError


def parse(text):
    """Split a rendered cell into its .subckt ports, MP instances and .ends line."""
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    subckt = lines[0].split()
    instances = []
    for line in lines[1:-1]:
        name, drain, gate, source, bulk, model, *parameters = line.split()
        values = dict(parameter.split("=") for parameter in parameters)
        instances.append(
            {
                "name": name,
                "nodes": (drain, gate, source, bulk),
                "model": model,
                "w": float(values["w"]),
                "l": float(values["l"]),
            }
        )
    return subckt, instances, lines[-1]


def check_pass_cell(text, fingers, w, l):
    subckt, instances, ends = parse(text)

    assert subckt == [".subckt", "cpldo_pass", "VIN", "NG", "VOUT", "VSS"]
    assert ends == ".ends cpldo_pass"
    assert [instance["name"] for instance in instances] == [f"XMP_{i}" for i in range(fingers)]
    for instance in instances:
        assert instance["nodes"] == ("VIN", "NG", "VOUT", "VOUT")
        assert instance["model"] == "sky130_fd_pr__nfet_01v8_lvt"
        assert instance["w"] == w
        assert instance["l"] == l


def test_pass_cell_of_real_design():
    text = netlist.render(load(DESIGN), "cpldo_pass")

    check_pass_cell(text, fingers=200, w=10.0, l=0.5)
    assert f"from {DESIGN}" in text.splitlines()[1]
    assert text.endswith(".ends cpldo_pass\n")


def test_pass_cell_three_fingers(design_copy, out, capsys):
    path = design_copy(("mp", "fingers", "3"), ("mp", "l", "0.3"))

    assert cli.main(["netlist", str(path), "--out", str(out)]) == 0
    assert capsys.readouterr().out == f"{out / 'cpldo_pass.spice'}\n"
    check_pass_cell((out / "cpldo_pass.spice").read_text(), fingers=3, w=10.0, l=0.3)


def test_write_every_cell(tmp_path):
    target = tmp_path / "new" / "netlist"
    written = netlist.write(load(DESIGN), target)

    assert written == [target / f"{cell}.spice" for cell in netlist.CELLS]
    assert sorted(os.listdir(target)) == sorted(f"{cell}.spice" for cell in netlist.CELLS)
    assert written[0].read_text() == netlist.render(load(DESIGN), "cpldo_pass")


def test_template_failure_keeps_old_netlist(tmp_path, out):
    templates = tmp_path / "templates"
    templates.mkdir()
    (templates / "cpldo_pass.spice.j2").write_text(".subckt cpldo_pass\n{{ mp.nf }}\n.ends cpldo_pass\n")
    old = out / "cpldo_pass.spice"
    old.write_text("* old netlist\n")

    with pytest.raises(NetlistError) as raised:
        netlist.write(load(DESIGN), out, templates=templates)
    assert str(raised.value).startswith(f"{templates / 'cpldo_pass.spice.j2'}")
    assert "nf" in str(raised.value)
    assert os.listdir(out) == ["cpldo_pass.spice"]
    assert old.read_text() == "* old netlist\n"


def test_interrupted_write_leaves_no_file(out, monkeypatch):
    def refuse(source, target):
        raise OSError("disk full")

    monkeypatch.setattr(netlist.os, "replace", refuse)
    with pytest.raises(OSError):
        netlist.write(load(DESIGN), out)
    assert os.listdir(out) == []


def test_missing_template(tmp_path, out):
    with pytest.raises(NetlistError) as raised:
        netlist.write(load(DESIGN), out, templates=tmp_path)
    assert str(raised.value) == f"{tmp_path / 'cpldo_pass.spice.j2'}: template not found"
    assert os.listdir(out) == []


def run_module(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "ocaps", *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_module_writes_netlist(tmp_path):
    result = run_module("netlist", "--out", str(tmp_path))

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    text = (tmp_path / "cpldo_pass.spice").read_text()
    check_pass_cell(text, fingers=200, w=10.0, l=0.5)
    assert "from designs/cpldo.toml" in text


def test_module_rejects_bad_design(design_copy, out):
    path = design_copy(("mp", "l", "0.149"))
    result = run_module("netlist", str(path), "--out", str(out))

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == f"{path}: mp.l: 0.149 um is below the kit minimum of 0.15 um for nfet_01v8_lvt\n"
    assert os.listdir(out) == []
