import pytest

from conftest import DESIGN, ROOT
from ocaps import design, pumpreport
from ocaps.pumpreport import ReportError

TOP = design.load(DESIGN).choice.cco_fmax_mhz

# figures that meet every check, per bench
GOOD = {
    "pump_alone": {"f_cco_mhz": 11.0, "vcp_v": 2.5, "max_pair_v": 1.7, "max_forward_v": 0.2},
    "pump_loop": {"f_cco_mhz": 7.0, "vcp_v": 2.2, "max_pair_v": 1.7, "max_forward_v": 0.2},
    "pump_start": {
        "f_cco_mhz": 7.0,
        "vcp_v": 2.2,
        "max_pair_v": 1.7,
        "max_forward_v": 0.2,
        "vddp_max_v": 1.7,
        "vddp_at_vin_pass_v": 1.65,
        "vin_less_vddp_v": 0.02,
        "vcp_vout_max_v": 1.3,
        "vcp_vout_v": 1.0,
    },
}


CCO = {"f_0ua_mhz": 11.2, "f_2ua_mhz": 6.2, "f_4ua_mhz": 2.1, "f_20ua_mhz": 2.1}


def write_runs(root, changes=None, skip=()):
    """Post logs of every bench and corner under root/sim, the crossing under root/crossing, cco under root/cco."""
    changes = changes or {}
    for bench, figures in GOOD.items():
        for corner in pumpreport.CORNERS:
            run = f"{bench} {corner}"
            if run in skip:
                continue
            values = {**figures, **changes.get(run, {})}
            folder = root / "sim" / "spec" / bench / corner
            folder.mkdir(parents=True)
            lines = [f"{name} = {value}" for name, value in values.items() if value is not None]
            (folder / "post.log").write_text("\n".join(lines + ["max_pair_v is at xdut.x1 d-g at 1 us"]) + "\n")
    crossing = root / "crossing" / "spec" / "pump_loop" / "ss_cold"
    crossing.mkdir(parents=True)
    values = {**GOOD["pump_loop"], **changes.get("pump_loop crossing", {})}
    (crossing / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    for corner in pumpreport.CORNERS:
        if f"cco {corner}" in skip:
            continue
        folder = root / "cco" / "spec" / "cco" / corner
        folder.mkdir(parents=True)
        values = {**CCO, **changes.get(f"cco {corner}", {})}
        text = "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)
        (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + text)
    return root / "sim", root / "crossing", root / "cco"


def status(found, run, figure):
    matches = [check for check in found if check.run == run and check.figure == figure]
    assert len(matches) == 1, (run, figure)
    return matches[0].met


def test_every_check_met(tmp_path):
    runs = pumpreport.collect(*write_runs(tmp_path))
    found = pumpreport.checks(runs, TOP)

    assert len(runs) == 13
    assert all(check.met for check in found)
    assert "checks met, 0 missed." in pumpreport.table(runs, found)


@pytest.mark.parametrize(
    ("run", "figure", "inside", "past"),
    [
        ("pump_alone ss_cold", "vcp_v", 2.4, 2.399),
        ("pump_alone ff_hot", "f_cco_mhz", TOP, TOP + 0.001),
        ("cco tt", "f_0ua_mhz", TOP, TOP + 0.001),
        ("pump_loop tt", "max_pair_v", 1.8, 1.801),
        ("pump_loop crossing", "max_pair_v", 1.8, 1.801),
        ("pump_start ff_hot", "max_forward_v", 0.3, 0.301),
        ("pump_start ff_hot", "vddp_at_vin_pass_v", 1.75, 1.751),
        ("pump_start tt", "vddp_max_v", 1.75, 1.751),
        ("pump_start ss_cold", "vin_less_vddp_v", 0.1, 0.101),
        ("pump_start ss_cold", "vcp_vout_max_v", 1.8, 1.801),
        ("pump_start tt", "vcp_vout_v", 0.5, 0.499),
    ],
)
def test_limit_edges(tmp_path, run, figure, inside, past):
    for value, expected in ((inside, True), (past, False)):
        root = tmp_path / str(value)
        found = pumpreport.checks(pumpreport.collect(*write_runs(root, {run: {figure: value}})), TOP)
        assert status(found, run, figure) is expected


@pytest.mark.parametrize(("loop", "met"), [(10.99, True), (11.0, False), (11.01, False)])
def test_cco_below_its_top(tmp_path, loop, met):
    found = pumpreport.checks(pumpreport.collect(*write_runs(tmp_path, {"pump_loop ff_hot": {"f_cco_mhz": loop}})), TOP)

    assert status(found, "pump_loop ff_hot", "f_cco_mhz") is met
    assert status(found, "pump_loop tt", "f_cco_mhz") is True


def test_top_is_taken_per_corner(tmp_path):
    # a lower top at one corner must not be judged against another corner's top
    changes = {"pump_alone ss_cold": {"f_cco_mhz": 6.5}, "pump_alone ff_hot": {"f_cco_mhz": TOP}}
    found = pumpreport.checks(pumpreport.collect(*write_runs(tmp_path, changes)), TOP)

    assert status(found, "pump_loop ss_cold", "f_cco_mhz") is False
    assert status(found, "pump_loop ff_hot", "f_cco_mhz") is True


def test_start_without_vin_pass(tmp_path):
    runs = pumpreport.collect(*write_runs(tmp_path, {"pump_start ss_cold": {"vddp_at_vin_pass_v": None}}))
    found = pumpreport.checks(runs, TOP)

    assert not [check for check in found if check.run == "pump_start ss_cold" and check.figure == "vddp_at_vin_pass_v"]
    assert status(found, "pump_start ff_hot", "vddp_at_vin_pass_v") is True


def test_missing_figure_fails(tmp_path):
    runs = pumpreport.collect(*write_runs(tmp_path, {"pump_loop tt": {"max_forward_v": None}}))
    with pytest.raises(ReportError, match="pump_loop tt: no figure max_forward_v"):
        pumpreport.checks(runs, TOP)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(ReportError, match=r"pump_start/ff_hot/post.log: not found"):
        pumpreport.collect(*write_runs(tmp_path, skip=("pump_start ff_hot",)))


def test_crossing_must_be_one_run(tmp_path):
    sim, crossing, cco = write_runs(tmp_path)
    (crossing / "spec" / "pump_loop" / "ss_cold_vdd_1.98").mkdir()
    with pytest.raises(ReportError, match="expected one ss_cold run, found 2"):
        pumpreport.collect(sim, crossing, cco)


@pytest.mark.parametrize(
    ("text", "message"),
    [
        ("vcp_v = 2.4\nvcp_v = 2.5\n", "printed twice"),
        ("vcp_v = two\n", "is not a number"),
        ("vcp_v = nan\n", "vcp_v is nan"),
        ("Vcp V = 2.4\n", "cannot parse"),
        ("no figure here\n", "no figure"),
        ("", "no figure"),
    ],
)
def test_garbled_log(tmp_path, text, message):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(ReportError, match=message):
        pumpreport.read_figures(path)


def test_log_not_utf8(tmp_path):
    path = tmp_path / "post.log"
    path.write_bytes(b"vcp_v = 2.4\n\xff\xfe\n")
    with pytest.raises(ReportError, match="cannot be read"):
        pumpreport.read_figures(path)


def test_command_line(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    sim, crossing, cco = write_runs(tmp_path, {"pump_loop tt": {"max_pair_v": 1.9}})
    out = tmp_path / "report.md"

    assert pumpreport.main([str(sim), str(crossing), str(cco), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert printed == out.read_text()
    assert "| pump_loop tt | max_pair_v | 1.9 | at most 1.8 |" in printed
    assert "MISSED" in printed

    assert pumpreport.main([str(tmp_path / "absent"), str(crossing), str(cco)]) == 2
    assert "not found" in capsys.readouterr().err


def test_missing_cco_corner_fails(tmp_path):
    with pytest.raises(ReportError, match=r"cco/ss_cold/run.log: not found"):
        pumpreport.collect(*write_runs(tmp_path, skip=("cco ss_cold",)))


def test_cco_without_its_top_fails(tmp_path):
    with pytest.raises(ReportError, match=r"cco/ff_hot/run.log: no f_0ua_mhz"):
        pumpreport.collect(*write_runs(tmp_path, {"cco ff_hot": {"f_0ua_mhz": None}}))


def test_ngspice_log_reads_only_the_named_figures(tmp_path):
    path = tmp_path / "run.log"
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "first               =  3.0e-07 targ=  3.0e-07"]
    lines += [f"{name} = {value}" for name, value in CCO.items()]
    path.write_text("\n".join(lines) + "\n")

    assert pumpreport.read_figures(path, pumpreport.CCO_FIGURES) == CCO
    with pytest.raises(ReportError, match="cannot parse"):
        pumpreport.read_figures(path)
    path.write_text("\n".join(lines + ["f_2ua_mhz = 6.3"]) + "\n")
    with pytest.raises(ReportError, match="f_2ua_mhz is printed twice"):
        pumpreport.read_figures(path, pumpreport.CCO_FIGURES)


def top_status(tmp_path, design_copy, top, changes):
    sim, crossing, cco = write_runs(tmp_path, changes)
    out = tmp_path / "report.md"
    point = design_copy(("choice", "cco_fmax_mhz", str(top)))
    assert pumpreport.main([str(sim), str(crossing), str(cco), "--out", str(out), "--design", str(point)]) == 0
    return out.read_text()


@pytest.mark.parametrize(("top", "met"), [(11.5, True), (11.499, False)])
def test_top_comes_from_the_design(tmp_path, design_copy, top, met):
    text = top_status(tmp_path, design_copy, top, {"pump_alone tt": {"f_cco_mhz": 11.5}, "cco ss_cold": {"f_0ua_mhz": 11.5}})
    bound = f"at most {top:.4g}"
    status = "met" if met else "MISSED"
    assert f"| pump_alone tt | f_cco_mhz | 11.5 | {bound} | top frequency of the CCO | {status} |" in text
    assert f"| cco ss_cold | f_0ua_mhz | 11.5 | {bound} | top frequency of the CCO, no sensed current | {status} |" in text


def test_design_top_below_the_default_misses(tmp_path, design_copy):
    # the default runs meet a top of 12 MHz, and the cco bench's 11.2 MHz misses a top of 11 MHz
    text = top_status(tmp_path, design_copy, 11.0, {})
    assert "| cco tt | f_0ua_mhz | 11.2 | at most 11 | top frequency of the CCO, no sensed current | MISSED |" in text


def test_command_line_refuses_a_missing_design(tmp_path, capsys):
    sim, crossing, cco = write_runs(tmp_path)
    argv = [str(sim), str(crossing), str(cco), "--design", str(tmp_path / "absent.toml")]
    assert pumpreport.main(argv) == 2
    assert capsys.readouterr().err == f"error: {tmp_path / 'absent.toml'}: file not found\n"

