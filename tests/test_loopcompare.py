import numpy as np
import pytest

from ocaps import loopcompare, loopgain
from ocaps.loopcompare import CompareError

LINE = "|T| at {load} mA: 1 MHz {a} dB, 4 MHz {b} dB, 10 MHz {c} dB"


def data(ugf=4e6, pm=100.0):
    frequency = np.logspace(3, 9, 241)
    loop = (ugf / frequency) * np.exp(1j * np.radians(pm - 180)) * np.ones_like(frequency)
    return loopgain.Data(frequency, loop, -loop / (1 + loop), 1.2)


def log(tmp_path, name, pm=100.0, levels=(12.04, 0.0, -7.96), load_levels=None):
    path = tmp_path / name
    lines = []
    for key, load in (("1ma", "1"), ("10ma", "10")):
        a, b, c = (load_levels or {}).get(key, levels)
        lines += [f"pm_{key}_deg = {pm}", f"ugf_{key}_khz = 4000", LINE.format(load=load, a=a, b=b, c=c)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("shift_db, shift_deg, passed", [(3.4, 0, True), (3.6, 0, False), (-3.6, 0, False), (0, 9.9, True), (0, 10.1, False), (0, -10.1, False)])
def test_limits(tmp_path, shift_db, shift_deg, passed):
    levels = tuple(level + shift_db for level in (12.04, 0.0, -7.96))
    row = loopcompare.compare("tt", "1ma", log(tmp_path, "post.log", pm=100.0 + shift_deg, levels=levels), data())
    assert row.passed is passed


def test_largest_gap_in_either_order(tmp_path):
    row = loopcompare.compare("tt", "1ma", log(tmp_path, "a.log", levels=(12.04 + 1, 0.0 - 2, -7.96)), data())
    assert row.worst_db == pytest.approx(-2.0, abs=0.05) and row.worst_db_mhz == 4
    row = loopcompare.compare("tt", "1ma", log(tmp_path, "b.log", levels=(12.04 + 2, 0.0 - 1, -7.96)), data())
    assert row.worst_db == pytest.approx(2.0, abs=0.05) and row.worst_db_mhz == 1


def test_tone_outside_the_sweep_fails():
    with pytest.raises(CompareError, match="outside the AC sweep"):
        loopcompare.ac_at(data(), [1e10])


def test_garbled_or_missing_log_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("pm_1ma_deg = 100\nugf_1ma_khz = 4000\n|T| at 1 mA: 1 MHz x dB\n")
    with pytest.raises(CompareError, match="cannot parse"):
        loopcompare.compare("tt", "1ma", path, data())
    path.write_text("pm_1ma_deg = 100\nugf_1ma_khz = 4000\n")
    with pytest.raises(CompareError, match="no \\|T\\| line at 1 mA"):
        loopcompare.compare("tt", "1ma", path, data())
    with pytest.raises(CompareError, match="not found"):
        loopcompare.compare("tt", "1ma", tmp_path / "none.log", data())


@pytest.mark.parametrize("gap_db, gap_deg, within", [(0.49, 0, True), (0.51, 0, False), (0, 1.9, True), (0, 2.1, False)])
def test_two_amplitudes(tmp_path, gap_db, gap_deg, within):
    one = log(tmp_path, "one.log")
    two = log(tmp_path, "two.log", pm=100.0 + gap_deg, load_levels={"10ma": (12.04, gap_db, -7.96)})
    assert loopcompare.amplitudes(one, two)[2] is within
    assert loopcompare.amplitudes(two, one)[2] is within
