import pytest

from conftest import CASES, ROOT
from ocaps import cli, compare
from ocaps.compare import CompareError

CORNERS = ["tt", "ss_cold", "ff_hot"]
SCHEMATIC = {"tt": 0.630706, "ss_cold": 0.686935, "ff_hot": 0.567578}
LIMITS = '[[corner]]\nname = "tt"\n\n[[corner]]\nname = "ss_cold"\n\n[[corner]]\nname = "ff_hot"\n'


def values_csv(path, values, netlist, row="pass_vgs_10ma", unit="V"):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{corner},{value},{unit},{netlist}" for corner, value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def shifted(millivolts):
    """Extracted values that sit the given mV above the schematic at every corner."""
    return {corner: float(f"{value + millivolts[corner] / 1000:.8f}") for corner, value in SCHEMATIC.items()}


@pytest.mark.parametrize(
    "difference, passed",
    [(10.01, False), (-10.01, False), (9.99, True), (10.0, True), (-10.0, True)],
)
def test_limit(difference, passed):
    extracted = shifted({"tt": 1.0, "ss_cold": difference, "ff_hot": -2.0})
    result = compare.compare(SCHEMATIC, extracted, CORNERS, 10)

    assert result.passed is passed
    assert result.worst.name == "ss_cold"
    assert result.worst.difference_mv == pytest.approx(difference)


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_worst_corner_in_either_order(order):
    rising = compare.compare(SCHEMATIC, shifted({"tt": 1.0, "ss_cold": 3.0, "ff_hot": 5.0}), order, 10)
    falling = compare.compare(SCHEMATIC, shifted({"tt": 5.0, "ss_cold": 3.0, "ff_hot": 1.0}), order, 10)
    negative = compare.compare(SCHEMATIC, shifted({"tt": 4.0, "ss_cold": -6.0, "ff_hot": 5.0}), order, 10)

    assert rising.worst.name == "ff_hot"
    assert falling.worst.name == "tt"
    assert negative.worst.name == "ss_cold"
    assert negative.worst.difference_mv == pytest.approx(-6.0)


@pytest.mark.parametrize("side", ["schematic", "extracted"])
def test_missing_corner(side):
    values = {"schematic": dict(SCHEMATIC), "extracted": shifted(dict.fromkeys(CORNERS, 1.0))}
    del values[side]["ss_cold"]

    with pytest.raises(CompareError, match=f"corner ss_cold missing from the {side} values"):
        compare.compare(values["schematic"], values["extracted"], CORNERS, 10)


@pytest.mark.parametrize("value", [float("nan"), None, "0.63"])
def test_value_not_a_number(value):
    extracted = {**SCHEMATIC, "ff_hot": value}
    with pytest.raises(CompareError, match="corner ff_hot: extracted value .* is not a finite number"):
        compare.compare(SCHEMATIC, extracted, CORNERS, 10)


def test_read_values_of_one_netlist(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(
        "row,where,value,unit,netlist\n"
        "pass_vgs_1ma,tt,0.500727,V,layout\n"
        "pass_vgs_10ma,tt,0.633858,V,layout\n"
        "pass_vgs_10ma,ss_cold,0.690106,V,layout\n"
        "pass_vgs_10ma,tt,0.630706,V,schematic\n"
        "vout_10ma,tt,,V,layout\n"
    )

    assert compare.read_values(path, "pass_vgs_10ma", "layout") == {"tt": 0.633858, "ss_cold": 0.690106}
    assert compare.read_values(path, "pass_vgs_10ma", "schematic") == {"tt": 0.630706}


@pytest.mark.parametrize(
    "body, reason",
    [
        ("pass_vgs_10ma,tt,0.63,V\n", "line 2: expected 5 fields, got 4"),
        ('pass_vgs_10ma,tt,"0.63,V,layout\n', "not a valid csv file"),
        ("pass_vgs_10ma,tt,n/a,V,layout\n", "line 2: pass_vgs_10ma at tt is not a finite number"),
        ("pass_vgs_10ma,tt,,V,layout\n", "is not a finite number"),
        ("pass_vgs_10ma,tt,nan,V,layout\n", "is not a finite number"),
        ("pass_vgs_10ma,tt,1e999,V,layout\n", "is not a finite number"),
        ("pass_vgs_10ma,tt,630.7,mV,layout\n", "is in 'mV', expected 'V'"),
        ("pass_vgs_10ma,tt,0.63,V,layout\npass_vgs_10ma,tt,0.64,V,layout\n", "line 3: .* at tt given twice"),
        ("pass_vgs_1ma,tt,0.50,V,layout\n", "no pass_vgs_10ma row for the layout netlist"),
        ("pass_vgs_10ma,tt,0.63,V,schematic\n", "no pass_vgs_10ma row for the layout netlist"),
        ("", "no pass_vgs_10ma row for the layout netlist"),
    ],
)
def test_bad_values_file(tmp_path, body, reason):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + body)

    with pytest.raises(CompareError, match=reason) as raised:
        compare.read_values(path, "pass_vgs_10ma", "layout")
    assert str(raised.value).startswith(str(path))
    assert "\n" not in str(raised.value)


@pytest.mark.parametrize("text", ["", "\n", "row,where,value,unit\npass_vgs_10ma,tt,0.63,V\n"])
def test_wrong_header(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)

    with pytest.raises(CompareError, match=f"{path}: header must be row,where,value,unit,netlist"):
        compare.read_values(path, "pass_vgs_10ma", "layout")


def test_garbled_case():
    path = CASES / "compare" / "garbled.csv"
    with pytest.raises(CompareError, match=f"{path}, line 3: expected 5 fields"):
        compare.read_values(path, "pass_vgs_10ma", "schematic")


def test_missing_file(tmp_path):
    with pytest.raises(CompareError, match=f"{tmp_path / 'values.csv'}: file not found"):
        compare.read_values(tmp_path / "values.csv", "pass_vgs_10ma", "layout")


def test_corners_of_project_limits():
    assert compare.read_corners(ROOT / "signoff" / "cpldo.limits.toml") == CORNERS


def test_table():
    result = compare.compare(SCHEMATIC, shifted({"tt": 3.152, "ss_cold": 3.171, "ff_hot": 10.5}), CORNERS, 10)

    assert compare.table(result).splitlines() == [
        "| Corner | Schematic (V) | Extracted (V) | Difference (mV) |",
        "|---|---:|---:|---:|",
        "| tt | 0.630706 | 0.633858 | +3.152 |",
        "| ss_cold | 0.686935 | 0.690106 | +3.171 |",
        "| ff_hot | 0.567578 | 0.578078 | +10.500 |",
        "",
        "Worst corner ff_hot at +10.500 mV, limit 10 mV: FAIL",
    ]


@pytest.fixture
def inputs(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    schematic = values_csv(tmp_path / "schematic.csv", SCHEMATIC, "schematic")

    def run(millivolts, capsys, extracted=None):
        if extracted is None:
            extracted = values_csv(tmp_path / "extracted.csv", shifted(millivolts), "layout")
        out = tmp_path / "report" / "compare.md"
        arguments = ["compare-pass", "--schematic", str(schematic), "--extracted", str(extracted)]
        status = cli.main([*arguments, "--limits", str(limits), "--out", str(out)])
        captured = capsys.readouterr()
        return status, captured.out, captured.err, out

    return run


def test_command_passes(inputs, capsys):
    status, out, err, report = inputs({"tt": 3.0, "ss_cold": -4.0, "ff_hot": 9.99}, capsys)

    assert status == 0
    assert err == ""
    assert report.read_text() == out
    assert out.splitlines()[-1] == "Worst corner ff_hot at +9.990 mV, limit 10 mV: PASS"


def test_command_fails(inputs, capsys):
    status, out, err, report = inputs({"tt": 3.0, "ss_cold": -10.01, "ff_hot": 9.99}, capsys)

    assert status == 1
    assert report.read_text() == out
    assert out.splitlines()[-1] == "Worst corner ss_cold at -10.010 mV, limit 10 mV: FAIL"


def test_command_missing_input_removes_old_report(inputs, capsys, tmp_path):
    status, _, _, report = inputs({"tt": 1.0, "ss_cold": 1.0, "ff_hot": 1.0}, capsys)
    assert status == 0 and report.exists()

    missing = tmp_path / "absent.csv"
    status, out, err, report = inputs(None, capsys, extracted=missing)
    assert status == 1
    assert out == ""
    assert err == f"{missing}: file not found\n"
    assert not report.exists()


def test_command_missing_corner(inputs, capsys, tmp_path):
    partial = {"tt": 0.633858, "ss_cold": 0.690105}
    extracted = values_csv(tmp_path / "partial.csv", partial, "layout")
    status, out, err, report = inputs(None, capsys, extracted=extracted)

    assert status == 1
    assert out == ""
    assert err == "corner ff_hot missing from the extracted values\n"
    assert not report.exists()
