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

    check_pass_cell(text, fingers=200, w=10.0, l=0.3)
    assert f"from {DESIGN}" in text.splitlines()[1]
    assert text.endswith(".ends cpldo_pass\n")


def test_pass_cell_three_fingers(design_copy, out, capsys):
    path = design_copy(("mp", "fingers", "3"), ("mp", "l", "0.3"))

    assert cli.main(["netlist", str(path), "--out", str(out)]) == 0
    assert capsys.readouterr().out == "".join(f"{out / cell}.spice\n" for cell in netlist.CELLS)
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
    check_pass_cell(text, fingers=200, w=10.0, l=0.3)
    assert "from designs/cpldo.toml" in text


def test_module_rejects_bad_design(design_copy, out):
    path = design_copy(("mp", "l", "0.149"))
    result = run_module("netlist", str(path), "--out", str(out))

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == f"{path}: mp.l: 0.149 um is below the kit minimum of 0.15 um for nfet_01v8_lvt\n"
    assert os.listdir(out) == []


# the pump half


def instances(text):
    """Kit and cell instances of every subcircuit of a rendered netlist, by subcircuit."""
    cells, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0] == ".subckt":
            current = cells.setdefault(fields[1], {"ports": fields[2:], "devices": {}})
        elif fields[0] == ".ends":
            current = None
        else:
            nodes = [field for field in fields[1:] if "=" not in field]
            values = dict(field.split("=") for field in fields[1:] if "=" in field)
            current["devices"][fields[0]] = {"nodes": nodes[:-1], "model": nodes[-1], **values}
    return cells


def test_pump_half_cells():
    cells = instances(netlist.render(load(DESIGN), "cpldo_pump_half"))

    assert cells["cpldo_pump_half"]["ports"] == ["VIN", "VREF", "VCP", "VOUT", "VSS"]
    assert [device["model"] for device in cells["cpldo_pump_half"]["devices"].values()] == [
        "cpldo_prereg",
        "cpldo_cco",
        "cpldo_pump",
        "cpldo_string",
    ]
    for name in ("cpldo_prereg", "cpldo_cco", "cpldo_pump", "cpldo_string"):
        alone = instances(netlist.render(load(DESIGN), name))
        assert alone == {name: cells[name]}


def test_pump_switches_sit_in_their_own_wells():
    pump = instances(netlist.render(load(DESIGN), "cpldo_pump"))["cpldo_pump"]["devices"]
    switches = {name: pump[name]["nodes"] for name in ("XMINA", "XMINB", "XMOUTA", "XMOUTB")}

    assert switches == {
        "XMINA": ["VDDP", "GKA", "fa", "wia"],
        "XMINB": ["VDDP", "GKB", "fb", "wib"],
        "XMOUTA": ["VCP", "fb", "fa", "woa"],
        "XMOUTB": ["VCP", "fa", "fb", "wob"],
    }
    for drain, gate, source, well in switches.values():
        assert pump[f"XMS1_{well}"]["nodes"] == [drain, source, well, well]
        assert pump[f"XMS2_{well}"]["nodes"] == [source, drain, well, well]
        for selector in (f"XMS1_{well}", f"XMS2_{well}"):
            assert pump[selector]["model"] == "sky130_fd_pr__pfet_01v8_lvt"
            assert (pump[selector]["w"], pump[selector]["l"]) == ("3.0", "0.35")
    assert len({well for *_, well in switches.values()}) == 4
    assert pump["XCR"]["nodes"] == ["VCP", "VOUT"]


def test_string_returns_to_vout():
    string = instances(netlist.render(load(DESIGN), "cpldo_string"))["cpldo_string"]["devices"]

    assert string["XMF1"]["nodes"] == ["s0", "s0", "VCP", "VCP"]
    assert string["XMFD_0"]["nodes"] == ["s0", "s0", "s1", "s1"]
    assert string["XRF3"]["nodes"] == ["s1", "VOUT", "VOUT"]
    assert string["XMF3"]["nodes"] == ["NS", "VOUT", "sm", "sm"]


def test_two_string_diodes(design_copy):
    text = netlist.render(load(design_copy(("choice", "string_diodes", "2"))), "cpldo_string")
    string = instances(text)["cpldo_string"]["devices"]

    assert string["XMFD_1"]["nodes"] == ["s1", "s1", "s2", "s2"]
    assert string["XRF3"]["nodes"] == ["s2", "VOUT", "VOUT"]


def test_decap_is_repeated_not_multiplied():
    prereg = instances(netlist.render(load(DESIGN), "cpldo_prereg"))["cpldo_prereg"]["devices"]
    decaps = [name for name in prereg if name.startswith("XMCD_")]

    assert len(decaps) == 18
    assert not any(key in device for device in prereg.values() for key in ("m", "mult"))


def test_diffusion_of_a_finger():
    assert netlist.diffusion(10.0) == "ad=2.9 as=2.9 pd=20.58 ps=20.58"


@pytest.mark.parametrize(("c_pf", "side"), [(4.0, 44.571), (20.0, 99.85), (2.0, 31.473)])
def test_mim_side(c_pf, side):
    assert netlist.mim_side(c_pf) == pytest.approx(side, abs=0.0005)
    assert 2.0 * (side + 0.15) ** 2 == pytest.approx(c_pf * 1e3, rel=2e-4, abs=0)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf")])
def test_bad_sizes_fail(value):
    with pytest.raises(NetlistError):
        netlist.mim_side(value)
    with pytest.raises(NetlistError):
        netlist.resistor_length(value)


def test_resistor_below_its_heads():
    with pytest.raises(NetlistError, match="below the two heads"):
        netlist.resistor_length(0.2)
    assert netlist.resistor_length(0.3) > 0.0592


def test_bad_resistance_names_template(design_copy, out):
    path = design_copy(("rf3", "r_kohm", "0.1"))
    with pytest.raises(NetlistError, match=r"cpldo_string\.spice\.j2: 0\.1 kOhm is below the two heads"):
        netlist.write(load(path), out)


RESISTOR_DECK = """\
res_xhigh_po lengths against ngspice
{header}
{lines}
.control
op
{prints}
.endc
.end
"""


def test_resistor_length_against_ngspice(tmp_path):
    """The drawn length for a given resistance and width, simulated at tt and 25 C with 0.1 V across."""
    from ocaps import sim

    values = ((100.0, 0.35), (150.0, 0.35), (752.0, 0.35), (2360.0, 0.35), (600.0, 0.7), (120.0, 1.5))
    lines, prints = [], []
    for index, (r_kohm, w) in enumerate(values):
        lines.append(f"v{index} a{index} 0 0.1")
        lines.append(f"x{index} a{index} 0 0 sky130_fd_pr__res_xhigh_po w={w} l={netlist.resistor_length(r_kohm, w)}")
        prints.append(f"print r{index}_kohm")
        lines.append("")
    control = "\n".join(f"let r{index}_kohm = -0.1 / i(v{index}) / 1e3" for index in range(len(values)))
    deck = RESISTOR_DECK.format(
        header=sim.header("tt", 25), lines="\n".join(lines), prints=control + "\n" + "\n".join(prints)
    )
    output = sim.run(tmp_path, deck)
    for index, (r_kohm, w) in enumerate(values):
        found = [line for line in output.splitlines() if line.startswith(f"r{index}_kohm = ")]
        assert len(found) == 1, output
        assert float(found[0].split("=")[1]) == pytest.approx(r_kohm, rel=0.01, abs=0)


@pytest.mark.parametrize(("section", "cell"), [("pump_switch", "cpldo_pump"), ("mf1", "cpldo_string"), ("cco_bias", "cpldo_cco")])
def test_fingers_of_a_single_instance_fail(section, cell, design_copy):
    with pytest.raises(NetlistError, match=rf"{cell}\.spice\.j2: .* drawn as one instance, but its section asks for 2 fingers"):
        netlist.render(load(design_copy((section, "fingers", "2"))), cell)


def test_decap_fingers_are_repeated(design_copy):
    text = netlist.render(load(design_copy(("decap", "fingers", "3"))), "cpldo_prereg")
    assert [line.split()[0] for line in text.splitlines() if line.startswith("XMCD_")] == ["XMCD_0", "XMCD_1", "XMCD_2"]


# the whole regulator

OWN_CELLS = {"cpldo", "cpldo_core", "cpldo_amp", "cpldo_pump_half", "cpldo_prereg", "cpldo_cco", "cpldo_pump", "cpldo_string"}


def test_regulator_holds_kit_devices_only():
    text = netlist.render(load(DESIGN), "cpldo")
    cells = instances(text)

    assert cells["cpldo"]["ports"] == ["VIN", "VOUT", "SENSE", "VREF", "VSS"]
    assert set(cells) == OWN_CELLS
    for cell in cells.values():
        for name, device in cell["devices"].items():
            assert name.startswith("X"), name
            assert device["model"].startswith("sky130_fd_pr__") or device["model"] in OWN_CELLS, name
    for line in text.splitlines():
        assert not line.lower().startswith((".include", ".lib", ".model", ".param")), line


def test_pass_device_is_one_instance_of_all_its_fingers():
    core = instances(netlist.render(load(DESIGN), "cpldo_core"))["cpldo_core"]["devices"]

    assert core["XMP"]["nodes"] == ["VIN", "ng", "VOUT", "VOUT"]
    assert core["XMP"]["model"] == "sky130_fd_pr__nfet_01v8_lvt"
    assert (float(core["XMP"]["w"]), core["XMP"]["l"], core["XMP"]["nf"]) == (2000.0, "0.3", "200")
    assert "m" not in core["XMP"]


def test_amplifier_keeps_every_pair_within_its_wells():
    amp = instances(netlist.render(load(DESIGN), "cpldo_amp"))["cpldo_amp"]["devices"]

    # cascodes in their own p-wells, pull-up devices in n-wells at VCP
    assert amp["XM7"]["nodes"] == ["NG", "VOUT", "s6", "s6"]
    assert amp["XMUC"]["nodes"] == ["gu", "VOUT", "su", "su"]
    assert [amp[f"XMU_{i}"]["nodes"] for i in range(5)] == [["NG", "gu", "VCP", "VCP"]] * 5
    assert "XMU_5" not in amp
    assert amp["XMUD"]["nodes"] == ["gu", "gu", "VCP", "VCP"]

    # input pairs in n-wells at their tails, so a drain near VSS never holds VIN across its junction
    for name in ("XM1", "XM2"):
        assert amp[name]["nodes"][2:] == ["tail", "tail"], name
    assert [amp[f"XM8_{i}"]["nodes"] for i in range(2)] == [["d8", "fb", "t8", "t8"]] * 2
    assert [amp[f"XM9_{i}"]["nodes"] for i in range(5)] == [["d9", "VREF", "t8", "t8"]] * 5
    assert "XM8" not in amp and "XM8_2" not in amp and "XM9_5" not in amp
    assert amp["XRG"]["nodes"] == ["VCP", "NG", "VOUT"]
    assert amp["XRBT"]["nodes"] == ["VIN", "bt", "VIN"]

    # C2 and CM as two MIMs in series with the midpoint held at VOUT
    assert amp["XC2_0"]["nodes"] == ["NG", "c2m_1"]
    assert amp["XC2_1"]["nodes"] == ["c2m_1", "VSS"]
    assert amp["XRC2M_1"]["nodes"][:2] == ["c2m_1", "VOUT"]
    assert amp["XCM_0"]["nodes"] == ["NG", "cmm_1"]
    assert amp["XCM_1"]["nodes"] == ["cmm_1", "xm"]
    assert amp["XRCMM_1"]["nodes"][:2] == ["cmm_1", "VOUT"]
    assert amp["XRM"]["nodes"][:2] == ["xm", "x"]
    assert load(DESIGN).r_cmmid.r_kohm >= 2000.0


def test_no_device_ties_vcp_or_ng_to_ground():
    amp = instances(netlist.render(load(DESIGN), "cpldo_amp"))["cpldo_amp"]["devices"]
    for name, device in amp.items():
        nodes = device["nodes"]
        if "VSS" in nodes[:2] or (len(nodes) == 4 and nodes[2] == "VSS"):
            assert not {"VCP", "NG"} & set(nodes), name


def test_ratios_of_the_drive_are_repeated_units(design_copy):
    text = netlist.render(load(design_copy(("drive_mirror", "fingers", "3"), ("mu", "fingers", "7"))), "cpldo_amp")
    amp = instances(text)["cpldo_amp"]["devices"]

    assert sorted(name for name in amp if name.startswith("XM12_")) == ["XM12_0", "XM12_1", "XM12_2"]
    assert len([name for name in amp if name.startswith("XMU_")]) == 7
    assert all(" m=" not in line for line in text.splitlines())
