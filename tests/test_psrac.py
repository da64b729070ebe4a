import pytest

from ocaps import design, loopgain, psrac
from ocaps.psrac import Point, PsrError

from conftest import DESIGN, ROOT


@pytest.mark.parametrize(
    "transient, passed",
    [
        (Point(-33.5, 95.0), True),
        (Point(-33.49, 95.0), False),
        (Point(-40.51, 95.0), False),
        (Point(-37.0, 105.0), True),
        (Point(-37.0, 105.1), False),
        (Point(-37.0, 84.9), False),
    ],
)
def test_agreement_just_inside_and_just_past_its_limits(transient, passed):
    row = psrac.compare("tt", "psr_hf", Point(-37.0, 95.0), transient)
    assert row.passed is passed


def test_phase_difference_wraps():
    row = psrac.compare("tt", "psr_hf", Point(-37.0, 175.0), Point(-37.0, -178.0))
    assert row.deg == pytest.approx(7.0)
    assert row.passed


def test_sweep_point_read_at_the_tone(tmp_path):
    path = tmp_path / "psr.txt"
    path.write_text("frequency out_re out_im\n1e4 0.001 0\n1e6 0 -0.01\n")
    data = psrac.read(path)
    assert psrac.at(data, 10e3, "tt") == Point(pytest.approx(-60.0), pytest.approx(0.0))
    assert psrac.at(data, 1e6, "tt") == Point(pytest.approx(-40.0), pytest.approx(-90.0))
    with pytest.raises(PsrError, match="no point at 100000 Hz"):
        psrac.at(data, 1e5, "tt")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "the first line"),
        ("frequency out_re out_im\n", "no data rows"),
        ("frequency out_re out_im\n1e4 x 0\n", "cannot parse"),
        ("frequency out_re out_im\n1e4 nan 0\n", "not finite"),
    ],
)
def test_garbled_data_fails(tmp_path, text, message):
    path = tmp_path / "psr.txt"
    path.write_text(text)
    with pytest.raises(PsrError, match=message):
        psrac.read(path)


def test_missing_data_fails(tmp_path):
    with pytest.raises(PsrError, match="not found"):
        psrac.read(tmp_path / "psr.txt")


def test_bench_point_from_post_log(tmp_path):
    folder = tmp_path / "spec" / "psr_hf" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("f_cco_mhz = 7.7\npsr_1m_db = -35.2\npsr_1m_deg = 101\npsr_1m_residual_uv = 700\n")
    assert psrac.bench_point(tmp_path, "psr_hf", "tt") == Point(-35.2, 101.0)
    (folder / "post.log").write_text("psr_1m_db = -35.2\n")
    with pytest.raises(PsrError, match="no psr_1m_deg"):
        psrac.bench_point(tmp_path, "psr_hf", "tt")
    with pytest.raises(PsrError, match="not found"):
        psrac.bench_point(tmp_path, "psr_hf", "ss_cold")


def test_supply_deck_drives_vin_and_holds_the_loop_closed(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt cpldo_core VIN VCP VOUT SENSE VREF VSS\n.ends\n")
    text = loopgain.deck(netlist, "tt", 10, 2.2, design.load(DESIGN), control=psrac.control(), supply=True)
    assert "Vin vin 0 dc 1.8 ac 1\n" in text
    assert "Vinj sense vout dc 0\n" in text
    assert "ac dec 40 1k 10meg" in text
    loop = loopgain.deck(netlist, "tt", 10, 2.2, design.load(DESIGN))
    assert "Vin vin 0 dc 1.8\n" in loop and "Vinj sense vout dc 0 ac 1\n" in loop


def test_only_the_held_bench_gates(tmp_path, monkeypatch, capsys):
    rows = [
        psrac.compare("tt", "psr_hf", Point(-43.0, 108.0), Point(-40.0, 37.0)),
        psrac.compare("tt", "psr_hf_held", Point(-43.0, 108.0), Point(-43.7, 107.0)),
    ]
    assert [row.passed for row in rows] == [False, True]
    text = psrac.table(rows, "test")
    assert "| tt | psr_hf_held | 1000 kHz | -43.0, 108 | -43.7, 107 | -0.7, -1 | yes |" in text
