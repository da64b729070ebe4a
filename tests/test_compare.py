import math
import os

import pytest

from conftest import CASES, ROOT
from ocaps import cli, compare
from ocaps.compare import CompareError

CORNERS = ["tt", "ss_cold", "ff_hot"]
SCHEMATIC = {"tt": 0.630706, "ss_cold": 0.686935, "ff_hot": 0.567578}
LIMITS = '[[corner]]\nname = "tt"\n\n[[corner]]\nname = "ss_cold"\n\n[[corner]]\nname = "ff_hot"\n'


SCHEMATIC_1MA = {"tt": 0.500405, "ss_cold": 0.573469, "ff_hot": 0.411017}
HAND_MV = 1.7813


def values_csv(path, values, netlist, row="pass_vgs_10ma", unit="V", values_1ma=None):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{corner},{value},{unit},{netlist}" for corner, value in values.items()]
    if values_1ma:
        lines += [f"pass_vgs_1ma,{corner},{value},{unit},{netlist}" for corner, value in values_1ma.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def above(values, millivolts):
    return {corner: float(f"{value + millivolts[corner] / 1000:.8f}") for corner, value in values.items()}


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
    design = tmp_path / "cpldo.toml"
    design.write_text("kit = \"sky130\"\n")
    schematic = values_csv(tmp_path / "schematic.csv", SCHEMATIC, "schematic", values_1ma=SCHEMATIC_1MA)

    def run(millivolts, capsys, extracted=None, drop_1ma=None, options=("--hand-drop-mv", str(HAND_MV))):
        if extracted is None:
            drop_1ma = drop_1ma or {corner: value / 10 for corner, value in millivolts.items()}
            extracted = values_csv(
                tmp_path / "extracted.csv", shifted(millivolts), "layout", values_1ma=above(SCHEMATIC_1MA, drop_1ma)
            )
        out = tmp_path / "report" / "compare.md"
        arguments = ["compare-pass", "--schematic", str(schematic), "--extracted", str(extracted)]
        arguments += ["--design", str(design), "--limits", str(limits), "--out", str(out), *options]
        status = cli.main(arguments)
        captured = capsys.readouterr()
        return status, captured.out, captured.err, out

    run.design = design
    run.schematic = schematic
    return run


def test_command_passes(inputs, capsys):
    status, out, err, report = inputs({"tt": 3.0, "ss_cold": 4.0, "ff_hot": 2.5}, capsys)

    assert status == 0
    assert err == ""
    assert report.read_text() == out
    assert "Worst corner ss_cold at +4.000 mV, limit 10 mV: PASS" in out.splitlines()
    assert out.splitlines()[-1].endswith("hand figure 1.781 mV within 0.4 to 1.0 of the 10 mA figure: PASS")


def test_command_fails(inputs, capsys):
    status, out, err, report = inputs({"tt": 3.0, "ss_cold": 10.01, "ff_hot": 2.5}, capsys)

    assert status == 1
    assert report.read_text() == out
    assert "Worst corner ss_cold at +10.010 mV, limit 10 mV: FAIL" in out.splitlines()


def test_command_fails_on_the_drop_alone(inputs, capsys):
    status, out, _, _ = inputs({"tt": 3.0, "ss_cold": 3.0, "ff_hot": 3.0}, capsys, drop_1ma={"tt": 0.3, "ss_cold": 0.3, "ff_hot": 1.0})

    assert status == 1
    assert "Worst corner tt at +3.000 mV, limit 10 mV: PASS" in out.splitlines()
    assert "| ff_hot | +1.000 | +3.000 | 0.333 | 0.594 |" in out.splitlines()
    assert out.splitlines()[-1].endswith(": FAIL")


def test_command_needs_the_hand_drop(inputs, capsys):
    status, out, err, report = inputs({"tt": 3.0, "ss_cold": 3.0, "ff_hot": 3.0}, capsys, options=())

    assert status == 1
    assert out == ""
    assert err == "no hand strap drop given (--hand-drop-mv)\n"
    assert not report.exists()


@pytest.mark.parametrize("value", ["-1", "0", "nan", "inf"])
def test_command_bad_hand_drop(inputs, capsys, value):
    status, _, err, _ = inputs({"tt": 3.0, "ss_cold": 3.0, "ff_hot": 3.0}, capsys, options=("--hand-drop-mv", value))

    assert status == 1
    assert err.startswith("hand strap drop must be a finite number of mV above 0")


@pytest.mark.parametrize("value", ["-0.1", "nan", "inf"])
def test_command_bad_limit(inputs, capsys, value):
    options = ("--hand-drop-mv", str(HAND_MV), "--limit-mv", value)
    status, out, err, _ = inputs({"tt": 3.0, "ss_cold": 3.0, "ff_hot": 3.0}, capsys, options=options)

    assert status == 1
    assert out == ""
    assert err.startswith("limit must be a finite number of mV, at least 0")


@pytest.mark.parametrize("value", ["ten", ""])
def test_command_limit_not_a_number(inputs, capsys, value):
    with pytest.raises(SystemExit) as raised:
        inputs({"tt": 3.0, "ss_cold": 3.0, "ff_hot": 3.0}, capsys, options=("--limit-mv", value))
    assert raised.value.code == 2
    assert "--limit-mv: invalid float value" in capsys.readouterr().err


def test_command_refuses_stale_figures(inputs, capsys):
    status, _, _, report = inputs({"tt": 3.0, "ss_cold": 3.0, "ff_hot": 3.0}, capsys)
    assert status == 0 and report.exists()

    # the design point changes after the extracted figures were written
    extracted = inputs.schematic.with_name("extracted.csv")
    later = extracted.stat().st_mtime_ns + 1
    os.utime(inputs.design, ns=(later, later))
    os.utime(inputs.schematic, ns=(later + 1, later + 1))
    status, out, err, report = inputs(None, capsys, extracted=extracted)

    assert status == 1
    assert out == ""
    assert err == f"{extracted}: older than {inputs.design}, so it holds figures of an earlier design point\n"
    assert not report.exists()


def test_command_missing_input_removes_old_report(inputs, capsys, tmp_path):
    status, _, _, report = inputs({"tt": 3.0, "ss_cold": 3.0, "ff_hot": 3.0}, capsys)
    assert status == 0 and report.exists()

    missing = tmp_path / "absent.csv"
    status, out, err, report = inputs(None, capsys, extracted=missing)
    assert status == 1
    assert out == ""
    assert err == f"{missing}: values file not found\n"
    assert not report.exists()


def test_command_missing_corner(inputs, capsys, tmp_path):
    partial = {"tt": 0.633858, "ss_cold": 0.690105}
    extracted = values_csv(tmp_path / "partial.csv", partial, "layout", values_1ma=SCHEMATIC_1MA)
    status, out, err, report = inputs(None, capsys, extracted=extracted)

    assert status == 1
    assert out == ""
    assert err == "corner ff_hot missing from the extracted values\n"
    assert not report.exists()


def drop(at_10ma, at_1ma, hand_mv=HAND_MV, corners=CORNERS):
    extracted_10ma = shifted(dict.fromkeys(CORNERS, at_10ma))
    extracted_1ma = above(SCHEMATIC_1MA, dict.fromkeys(CORNERS, at_1ma))
    return compare.source_drop(SCHEMATIC_1MA, extracted_1ma, SCHEMATIC, extracted_10ma, corners, hand_mv)


@pytest.mark.parametrize(
    "at_1ma, passed",
    [(0.24, True), (0.36, True), (0.2399, False), (0.3601, False), (3.0, False), (-0.3, False)],
)
def test_drop_ratio_limits(at_1ma, passed):
    result = drop(3.0, at_1ma)

    assert result.passed is passed
    assert result.corners[0].ratio == pytest.approx(at_1ma / 3.0, rel=1e-9)


@pytest.mark.parametrize(
    "hand_mv, passed",
    [(1.2, True), (3.0, True), (1.1999, False), (3.0001, False), (6.0, False), (0.6, False)],
)
def test_drop_hand_share_limits(hand_mv, passed):
    result = drop(3.0, 0.3, hand_mv=hand_mv)

    assert result.passed is passed
    assert result.corners[0].share == pytest.approx(hand_mv / 3.0, rel=1e-9)


def test_drop_fails_one_corner_in_either_order():
    extracted_10ma = shifted({"tt": 3.0, "ss_cold": 3.0, "ff_hot": 6.5})
    extracted_1ma = above(SCHEMATIC_1MA, {"tt": 0.3, "ss_cold": 0.3, "ff_hot": 0.65})
    for order in (CORNERS, CORNERS[::-1]):
        result = compare.source_drop(SCHEMATIC_1MA, extracted_1ma, SCHEMATIC, extracted_10ma, order, HAND_MV)
        verdicts = {corner.name: corner.passed for corner in result.corners}
        assert verdicts == {"tt": True, "ss_cold": True, "ff_hot": False}
        assert not result.passed


@pytest.mark.parametrize("at_10ma", [0.0, -3.0])
def test_drop_without_extracted_drop_fails(at_10ma):
    result = drop(at_10ma, 0.0)

    assert not result.passed
    assert result.corners[0].ratio is None
    assert "| tt | +0.000 | " in compare.drop_table(result)


def test_drop_table():
    extracted_10ma = shifted({"tt": 3.152, "ss_cold": 3.170, "ff_hot": 3.139})
    extracted_1ma = above(SCHEMATIC_1MA, {"tt": 0.314, "ss_cold": 0.321, "ff_hot": 0.317})
    result = compare.source_drop(SCHEMATIC_1MA, extracted_1ma, SCHEMATIC, extracted_10ma, CORNERS, HAND_MV)

    assert compare.drop_table(result).splitlines() == [
        "| Corner | Extracted less schematic at 1 mA (mV) | At 10 mA (mV) | Ratio | Hand drop over the 10 mA figure |",
        "|---|---:|---:|---:|---:|",
        "| tt | +0.314 | +3.152 | 0.100 | 0.565 |",
        "| ss_cold | +0.321 | +3.170 | 0.101 | 0.562 |",
        "| ff_hot | +0.317 | +3.139 | 0.101 | 0.567 |",
        "",
        "Source drop, ratio within 0.08 to 0.12, hand figure 1.781 mV within 0.4 to 1.0 of the 10 mA figure: PASS",
    ]


@pytest.mark.parametrize("load", ["1 mA", "10 mA"])
def test_drop_missing_corner(load):
    extracted_10ma = shifted(dict.fromkeys(CORNERS, 3.0))
    extracted_1ma = above(SCHEMATIC_1MA, dict.fromkeys(CORNERS, 0.3))
    (extracted_1ma if load == "1 mA" else extracted_10ma).pop("ff_hot")

    with pytest.raises(CompareError, match=f"corner ff_hot missing from the extracted values at {load}"):
        compare.source_drop(SCHEMATIC_1MA, extracted_1ma, SCHEMATIC, extracted_10ma, CORNERS, HAND_MV)


@pytest.mark.parametrize("hand_mv", [0, -1.0, math.nan, math.inf, None, True])
def test_drop_bad_hand_figure(hand_mv):
    with pytest.raises(CompareError, match="hand strap drop must be a finite number of mV above 0"):
        drop(3.0, 0.3, hand_mv=hand_mv)


def test_fresh_figures(tmp_path):
    design = tmp_path / "cpldo.toml"
    values = tmp_path / "values.csv"
    design.write_text("")
    values.write_text("")
    os.utime(design, ns=(1_000_000_000, 1_000_000_000))

    os.utime(values, ns=(1_000_000_000, 1_000_000_000))
    compare.check_fresh([values], design)

    os.utime(values, ns=(999_999_999, 999_999_999))
    with pytest.raises(CompareError, match=f"{values}: older than {design}"):
        compare.check_fresh([values], design)


@pytest.mark.parametrize("absent", ["design", "values"])
def test_fresh_missing_file(tmp_path, absent):
    paths = {"design": tmp_path / "cpldo.toml", "values": tmp_path / "values.csv"}
    for name, path in paths.items():
        if name != absent:
            path.write_text("")

    with pytest.raises(CompareError, match=f"{paths[absent]}: .* not found"):
        compare.check_fresh([paths["values"]], paths["design"])


@pytest.mark.parametrize(
    "text, reason",
    [
        ('[[corner]]\nname = "tt"\n[[corner]\n', "invalid TOML"),
        ('kind = "analog"\n', "no \\[\\[corner\\]\\] entries"),
        ("corner = []\n", "no \\[\\[corner\\]\\] entries"),
        ('[[corner]]\nprocess = "tt"\n', "a \\[\\[corner\\]\\] entry has no name"),
        ('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "ss_cold"\n\n[[corner]]\nname = "tt"\n', "corner tt given twice"),
    ],
)
def test_bad_limits_file(tmp_path, text, reason):
    path = tmp_path / "limits.toml"
    path.write_text(text)

    with pytest.raises(CompareError, match=reason) as raised:
        compare.read_corners(path)
    assert str(raised.value).startswith(str(path))


def test_missing_limits_file(tmp_path):
    with pytest.raises(CompareError, match=f"{tmp_path / 'limits.toml'}: file not found"):
        compare.read_corners(tmp_path / "limits.toml")


# the own extraction against signoff's

FULL_DROP_MV = {"tt": 2.879, "ss_cold": 2.894, "ff_hot": 2.868}


def reduced_case(at_1ma=0.0, at_10ma=0.0, share=1.0, corner="ss_cold"):
    """Values where the reduced extraction lies at_1ma and at_10ma mV from signoff's at one corner, with its strap
    drop share times signoff's there; elsewhere the two agree."""
    full_10ma = above(SCHEMATIC, FULL_DROP_MV)
    full_1ma = above(SCHEMATIC_1MA, {name: drop / 10 for name, drop in FULL_DROP_MV.items()})
    reduced_10ma = dict(full_10ma)
    reduced_1ma = dict(full_1ma)
    reduced_1ma[corner] = float(f"{full_1ma[corner] + at_1ma / 1000:.8f}")
    reduced_10ma[corner] = float(f"{SCHEMATIC[corner] + share * FULL_DROP_MV[corner] / 1000 + at_10ma / 1000:.8f}")
    return full_1ma, reduced_1ma, full_10ma, reduced_10ma, SCHEMATIC


@pytest.mark.parametrize(
    "at_1ma, at_10ma, share, passed",
    [
        (0.5, 0.0, 1.0, True),
        (0.51, 0.0, 1.0, False),
        (-0.51, 0.0, 1.0, False),
        (0.0, 0.0, 1.1, True),
        (0.0, 0.0, 1.11, False),
        (0.0, 0.0, 0.89, False),
        (0.0, 0.0, 0.9, True),
    ],
)
def test_reduced_limits(at_1ma, at_10ma, share, passed):
    results = compare.reduced(*reduced_case(at_1ma, at_10ma, share), CORNERS)
    assert [corner.passed for corner in results] == [True, passed, True]


def test_reduced_10ma_just_past_half_a_millivolt_fails():
    # 0.51 mV more at 10 mA moves the drop share by 0.18, so the share is held at 1 by moving signoff's figure too
    full_1ma, reduced_1ma, full_10ma, reduced_10ma, schematic = reduced_case()
    full_10ma["tt"] = float(f"{full_10ma['tt'] - 0.00051:.8f}")
    results = compare.reduced(full_1ma, reduced_1ma, full_10ma, reduced_10ma, schematic, CORNERS)
    assert results[0].at_10ma_mv == pytest.approx(0.51)
    assert not results[0].passed


def test_reduced_fails_with_no_drop_in_signoffs_extraction():
    full_1ma, reduced_1ma, full_10ma, reduced_10ma, schematic = reduced_case()
    full_10ma["ff_hot"] = schematic["ff_hot"]
    reduced_10ma["ff_hot"] = schematic["ff_hot"]
    results = compare.reduced(full_1ma, reduced_1ma, full_10ma, reduced_10ma, schematic, CORNERS)
    assert results[2].drop_share is None and not results[2].passed


def test_reduced_refuses_a_missing_corner():
    full_1ma, reduced_1ma, full_10ma, reduced_10ma, schematic = reduced_case()
    del reduced_1ma["tt"]
    with pytest.raises(CompareError, match="corner tt missing from the extracted values at 1 mA"):
        compare.reduced(full_1ma, reduced_1ma, full_10ma, reduced_10ma, schematic, CORNERS)


def test_reduced_table_gives_the_verdict():
    text = compare.reduced_table(compare.reduced(*reduced_case(0.6), CORNERS))
    assert text.splitlines()[-1].endswith(": FAIL")
    assert "| ss_cold | +0.600 | +0.000 | 1.000 |" in text


def test_compare_reduced_command(tmp_path):
    full_1ma, reduced_1ma, full_10ma, reduced_10ma, schematic = reduced_case()
    design = tmp_path / "cpldo.toml"
    design.write_text("")
    os.utime(design, (1, 1))
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    schematic_csv = values_csv(tmp_path / "schematic.csv", schematic, "schematic")
    full_csv = values_csv(tmp_path / "full.csv", full_10ma, "layout", values_1ma=full_1ma)
    reduced_csv = values_csv(tmp_path / "reduced.csv", reduced_10ma, "layout", values_1ma=reduced_1ma)
    out = tmp_path / "reduced.md"
    netlists = {name: tmp_path / f"{name}.spice" for name in ("reduced", "full")}
    for path in netlists.values():
        path.write_text("* netlist\n")
        os.utime(path, (2, 2))
    arguments = [
        "compare-reduced", "--schematic", str(schematic_csv), "--full", str(full_csv), "--reduced", str(reduced_csv),
        "--design", str(design), "--limits", str(limits), "--out", str(out),
        "--reduced-netlist", str(netlists["reduced"]), "--full-netlist", str(netlists["full"]),
    ]
    assert cli.main(arguments) == 0
    assert out.read_text().splitlines()[-1].endswith(": PASS")
    values_csv(tmp_path / "reduced.csv", reduced_10ma, "layout", values_1ma=above(reduced_1ma, {"tt": 0, "ss_cold": 0, "ff_hot": 0.7}))
    assert cli.main(arguments) == 1
    (tmp_path / "full.csv").write_text("row,where\n")
    assert cli.main(arguments) == 1
    assert not out.exists()


def test_compare_reduced_refuses_figures_older_than_the_reduced_netlist(tmp_path, capsys):
    full_1ma, reduced_1ma, full_10ma, reduced_10ma, schematic = reduced_case()
    design = tmp_path / "cpldo.toml"
    design.write_text("")
    os.utime(design, (1, 1))
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    files = {
        "schematic": values_csv(tmp_path / "schematic.csv", schematic, "schematic"),
        "full": values_csv(tmp_path / "full.csv", full_10ma, "layout", values_1ma=full_1ma),
        "reduced": values_csv(tmp_path / "reduced.csv", reduced_10ma, "layout", values_1ma=reduced_1ma),
    }
    for path in files.values():
        os.utime(path, (10, 10))
    netlists = {name: tmp_path / f"{name}.spice" for name in ("reduced", "full")}
    for path in netlists.values():
        path.write_text("* netlist\n")
        os.utime(path, (5, 5))
    arguments = [
        "compare-reduced", "--schematic", str(files["schematic"]), "--full", str(files["full"]),
        "--reduced", str(files["reduced"]), "--design", str(design), "--limits", str(limits),
        "--out", str(tmp_path / "reduced.md"),
        "--reduced-netlist", str(netlists["reduced"]), "--full-netlist", str(netlists["full"]),
    ]
    assert cli.main(arguments) == 0
    os.utime(netlists["reduced"], (20, 20))
    assert cli.main(arguments) == 1
    assert "older than" in capsys.readouterr().err
    os.utime(netlists["reduced"], (5, 5))
    netlists["full"].unlink()
    assert cli.main(arguments) == 1
