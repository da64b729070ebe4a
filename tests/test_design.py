import dataclasses

import pytest

from conftest import CASES, DESIGN
from ocaps import cli, design, netlist
from ocaps.design import DesignError, load


def run_netlist(path, out, capsys):
    status = cli.main(["netlist", str(path), "--out", str(out)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_real_design_loads():
    point = load(DESIGN)

    assert point.source == DESIGN
    assert point.kit == "sky130"
    assert point.choice.pump_stages == 1
    assert point.choice.cco_stages == 5
    assert point.choice.cco_fmax_mhz == 12.0
    assert point.mp == design.FingeredMosfet("nfet_01v8_lvt", 10.0, 0.3, 200)
    assert point.mu == design.RepeatedMosfet("pfet_01v8_lvt", 4.0, 0.5, 5)
    assert point.buffer_n == design.Mosfet("nfet_01v8", 1, 0.15)
    assert point.mf1.l == 0.35
    assert point.c2.series == 2
    assert point.cl.series == 1
    assert point.r_c2mid.r_kohm == 2000.0


def test_design_is_frozen():
    point = load(DESIGN)
    with pytest.raises(dataclasses.FrozenInstanceError):
        point.mp.w = 1.0


def test_sections_match_design_fields():
    names = [field.name for field in dataclasses.fields(design.Design)]
    assert names[3:] == list(design.SECTION_DEVICES)

    for field in dataclasses.fields(design.Design)[3:]:
        device = design.SECTION_DEVICES[field.name]
        assert design.SECTION_KINDS[field.name] is field.type
        if device == design.RESISTOR:
            assert field.type is design.Resistor
        elif device == design.CAPACITOR:
            assert field.type is design.Capacitor
        else:
            assert device in design.MIN_LENGTH_UM
            assert field.type in (design.Mosfet, design.FingeredMosfet, design.RepeatedMosfet)


def test_check_command(capsys):
    assert cli.main(["check", str(DESIGN)]) == 0
    assert capsys.readouterr().out == f"{DESIGN}: ok\n"


# section (None for the top level), key, new value as TOML text or None to remove
BAD_EDITS = {
    "kit missing": ((None, "kit", None), "kit", "missing key"),
    "kit nokit": ((None, "kit", '"nokit"'), "kit", 'must be "sky130", got "nokit"'),
    "kit not a string": ((None, "kit", "3"), "kit", 'must be "sky130", got 3'),
    "top-level unknown key": ((None, "owner", '"analog"'), "owner", "unknown key"),
    "choice key missing": (("choice", "vddp_v", None), "choice.vddp_v", "missing key"),
    "choice unknown key": (
        ("choice", "pump_phases", "2"),
        "choice.pump_phases",
        "unknown key, expected one of pump_stages, string_diodes, cco_stages, "
        "cco_fmin_mhz, cco_fmax_mhz, cco_loop_mhz, vddp_v",
    ),
    "choice boolean integer": (
        ("choice", "pump_stages", "true"),
        "choice.pump_stages",
        "expected an integer, got true",
    ),
    "choice zero stages": (("choice", "cco_stages", "0"), "choice.cco_stages", "must be positive, got 0"),
    "choice two pump stages": (
        ("choice", "pump_stages", "2"),
        "choice.pump_stages",
        "must be 1, the stages that cpldo_pump draws, got 2",
    ),
    "choice even ring": (
        ("choice", "cco_stages", "4"),
        "choice.cco_stages",
        "a ring oscillates with an odd count of 3 or more, got 4",
    ),
    "choice ring of one": (
        ("choice", "cco_stages", "1"),
        "choice.cco_stages",
        "a ring oscillates with an odd count of 3 or more, got 1",
    ),
    "choice loop frequency missing": (("choice", "cco_loop_mhz", None), "choice.cco_loop_mhz", "missing key"),
    "choice loop below the range": (
        ("choice", "cco_loop_mhz", "1.999"),
        "choice.cco_loop_mhz",
        "1.999 MHz lies outside choice.cco_fmin_mhz to choice.cco_fmax_mhz (2.0 to 12.0 MHz)",
    ),
    "choice loop above the range": (
        ("choice", "cco_loop_mhz", "12.001"),
        "choice.cco_loop_mhz",
        "12.001 MHz lies outside choice.cco_fmin_mhz to choice.cco_fmax_mhz (2.0 to 12.0 MHz)",
    ),
    "choice fmin above fmax": (
        ("choice", "cco_fmin_mhz", "20.0"),
        "choice.cco_fmax_mhz",
        "12.0 MHz is not above choice.cco_fmin_mhz (20.0 MHz)",
    ),
    "choice fmin equal to fmax": (
        ("choice", "cco_fmin_mhz", "12"),
        "choice.cco_fmax_mhz",
        "12.0 MHz is not above choice.cco_fmin_mhz (12 MHz)",
    ),
    "mosfet key missing": (("mp", "fingers", None), "mp.fingers", "missing key"),
    "mosfet unknown key": (("mp", "nf", "2"), "mp.nf", "unknown key, expected one of device, w, l, fingers"),
    "units of the pass device": (("mp", "units", "2"), "mp.units", "unknown key, expected one of device, w, l, fingers"),
    "units of a single device": (
        ("pump_switch", "units", "2"),
        "pump_switch.units",
        "unknown key, expected one of device, w, l",
    ),
    "fingers of a single device": (
        ("cco_bias", "fingers", "1"),
        "cco_bias.fingers",
        "unknown key, expected one of device, w, l",
    ),
    "fingers of repeated units": (
        ("mu", "fingers", "5"),
        "mu.fingers",
        "unknown key, expected one of device, w, l, units",
    ),
    "units missing": (("drive_tail", "units", None), "drive_tail.units", "missing key"),
    "units zero": (("decap", "units", "0"), "decap.units", "must be positive, got 0"),
    "units fractional": (("m5", "units", "4.0"), "m5.units", "expected an integer, got 4.0"),
    "device missing": (("mp", "device", None), "mp.device", "missing key"),
    "device of another section": (
        ("mp", "device", '"pfet_01v8_lvt"'),
        "mp.device",
        'must be nfet_01v8_lvt, got "pfet_01v8_lvt"',
    ),
    "device unknown": (("cl", "device", '"cap_var"'), "cl.device", 'must be cap_mim_m3_1, got "cap_var"'),
    "zero width": (("mp", "w", "0"), "mp.w", "must be positive, got 0"),
    "zero length": (("m5", "l", "0.0"), "m5.l", "must be positive, got 0.0"),
    "negative width": (("mp", "w", "-10.0"), "mp.w", "must be positive, got -10.0"),
    "negative resistor": (("rg", "r_kohm", "-20.0"), "rg.r_kohm", "must be positive, got -20.0"),
    "zero capacitor": (("cl", "c_pf", "0"), "cl.c_pf", "must be positive, got 0"),
    "zero series": (("c2", "series", "0"), "c2.series", "must be positive, got 0"),
    "infinite width": (("mp", "w", "inf"), "mp.w", "must be finite, got inf"),
    "not a number": (("mp", "w", "nan"), "mp.w", "must be finite, got nan"),
    "width as string": (("mp", "w", '"10"'), "mp.w", 'expected a number, got "10"'),
    "width as boolean": (("mp", "w", "true"), "mp.w", "expected a number, got true"),
    "resistor unknown key": (("r1", "l", "1.0"), "r1.l", "unknown key, expected one of device, r_kohm, series, w"),
    "resistor too narrow": (("r1", "w", "0.34"), "r1.w", "0.34 um is below the kit minimum of 0.35 um for res_xhigh_po"),
    "capacitor key missing": (("cfly", "c_pf", None), "cfly.c_pf", "missing key"),
    "fingers fractional": (("mp", "fingers", "2.5"), "mp.fingers", "expected an integer, got 2.5"),
    "fingers float": (("mp", "fingers", "200.0"), "mp.fingers", "expected an integer, got 200.0"),
    "fingers string": (("mp", "fingers", '"200"'), "mp.fingers", 'expected an integer, got "200"'),
    "length below nfet_01v8_lvt minimum": (
        ("mp", "l", "0.149"),
        "mp.l",
        "0.149 um is below the kit minimum of 0.15 um for nfet_01v8_lvt",
    ),
    "length below pfet_01v8_lvt minimum": (
        ("mf1", "l", "0.349"),
        "mf1.l",
        "0.349 um is below the kit minimum of 0.35 um for pfet_01v8_lvt",
    ),
    "length below pfet_01v8 minimum": (
        ("pump_switch", "l", "0.1"),
        "pump_switch.l",
        "0.1 um is below the kit minimum of 0.15 um for pfet_01v8",
    ),
    "width below minimum": (
        ("m3_m4", "w", "0.41"),
        "m3_m4.w",
        "0.41 um is below the kit minimum of 0.42 um for nfet_01v8",
    ),
}


@pytest.mark.parametrize("case", BAD_EDITS.values(), ids=BAD_EDITS.keys())
def test_bad_design_fails_on_one_line(case, design_copy, out, capsys):
    change, key, reason = case
    path = design_copy(change)

    with pytest.raises(DesignError) as raised:
        load(path)
    assert raised.value.key == key

    status, stdout, stderr = run_netlist(path, out, capsys)
    assert status == 1
    assert stdout == ""
    assert stderr == f"{path}: {key}: {reason}\n"
    assert list(out.iterdir()) == []


BAD_FILES = {
    "choice_not_table": ("choice", "expected a table, got 3"),
    "section_missing": ("mp", "missing table"),
    "nokit": ("kit", 'must be "sky130", got "nokit"'),
}


@pytest.mark.parametrize("name", BAD_FILES)
def test_bad_case_file(name, out, capsys):
    path = CASES / "design" / f"{name}.toml"
    key, reason = BAD_FILES[name]

    status, stdout, stderr = run_netlist(path, out, capsys)
    assert status == 1
    assert stderr == f"{path}: {key}: {reason}\n"
    assert list(out.iterdir()) == []


def test_garbled_file(out, capsys):
    path = CASES / "design" / "garbled.toml"

    status, stdout, stderr = run_netlist(path, out, capsys)
    assert status == 1
    assert stderr.startswith(f"{path}: invalid TOML, ")
    assert "line 3" in stderr
    assert stderr.count("\n") == 1
    assert list(out.iterdir()) == []


def test_missing_file(tmp_path, out, capsys):
    path = tmp_path / "absent.toml"

    status, stdout, stderr = run_netlist(path, out, capsys)
    assert status == 1
    assert stderr == f"{path}: file not found\n"
    assert list(out.iterdir()) == []

    assert cli.main(["check", str(path)]) == 1
    assert capsys.readouterr().err == f"{path}: file not found\n"


def test_example_message(design_copy):
    path = design_copy(("mp", "l", "0.1"))
    with pytest.raises(DesignError) as raised:
        load(path)
    assert str(raised.value) == f"{path}: mp.l: 0.1 um is below the kit minimum of 0.15 um for nfet_01v8_lvt"


@pytest.mark.parametrize(
    "section, key, value",
    [
        ("mp", "l", 0.15),
        ("mf1", "l", 0.35),
        ("pump_switch", "l", 0.15),
        ("m6_m7", "l", 0.15),
        ("mp", "w", 0.42),
        ("m1_m2", "w", 0.42),
    ],
)
def test_size_at_kit_minimum_passes(section, key, value, design_copy):
    point = load(design_copy((section, key, repr(value))))
    assert getattr(getattr(point, section), key) == value


def test_optional_series_and_integer_sizes(design_copy):
    point = load(design_copy(("c2", "series", None), ("mp", "w", "10"), ("rg", "r_kohm", "20.0")))
    assert point.c2.series == 1
    assert point.mp.w == 10 and isinstance(point.mp.w, int)
    assert point.rg.r_kohm == 20.0 and isinstance(point.rg.r_kohm, float)


@pytest.mark.parametrize(("written", "rendered"), [("1", "w=1 "), ("1.0", "w=1.0 "), ("1.25", "w=1.25 ")])
def test_size_renders_as_written(written, rendered, design_copy):
    text = netlist.render(load(design_copy(("buffer_n", "w", written))), "cpldo_cco")
    lines = [line for line in text.splitlines() if line.startswith("XB2N ")]
    assert len(lines) == 1 and rendered in lines[0]


@pytest.mark.parametrize(("stages", "passes"), [(3, True), (5, True), (7, True), (2, False), (6, False)])
def test_ring_stages(stages, passes, design_copy):
    path = design_copy(("choice", "cco_stages", str(stages)))
    if passes:
        text = netlist.render(load(path), "cpldo_cco")
        assert len([line for line in text.splitlines() if line.startswith("XMRN_")]) == stages
    else:
        with pytest.raises(DesignError, match="choice.cco_stages: a ring oscillates with an odd count"):
            load(path)


# the loop frequency lies within the CCO's range, its ends included
@pytest.mark.parametrize(("loop", "passes"), [(2.0, True), (12.0, True), (1.999, False), (12.001, False)])
def test_loop_frequency_within_the_range(loop, passes, design_copy):
    path = design_copy(("choice", "cco_loop_mhz", str(loop)))
    if passes:
        assert load(path).choice.cco_loop_mhz == loop
    else:
        with pytest.raises(DesignError, match="choice.cco_loop_mhz: .* lies outside"):
            load(path)


# VDDP that the pre-regulator divider makes of VREF: 0.6 * (1 + 900/600) = 1.50 V
@pytest.mark.parametrize(("vddp", "passes"), [(1.509, True), (1.491, True), (1.511, False), (1.489, False)])
def test_vddp_matches_divider(vddp, passes, design_copy):
    path = design_copy(("choice", "vddp_v", str(vddp)))
    if passes:
        assert load(path).choice.vddp_v == vddp
    else:
        with pytest.raises(DesignError, match="choice.vddp_v: .* is not what r_prereg_top and r_prereg_bottom make"):
            load(path)


@pytest.mark.parametrize(("section", "value"), [("r_prereg_top", "950.0"), ("r_prereg_bottom", "560.0")])
def test_divider_edit_needs_vddp(section, value, design_copy):
    with pytest.raises(DesignError, match="choice.vddp_v"):
        load(design_copy((section, "r_kohm", value)))
