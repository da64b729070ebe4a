import pytest

from ocaps import limits
from ocaps.limits import Corner, LimitsError

CORNER = '[[corner]]\nname = "{name}"\nprocess = "tt"\ntemp = 27\nvdd = 1.8\n'


def test_corners_of_the_specification():
    assert limits.corners() == {
        "tt": Corner("tt", "tt", 27, 1.8),
        "ss_cold": Corner("ss_cold", "ss", -40, 1.62),
        "ff_hot": Corner("ff_hot", "ff", 125, 1.98),
    }


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no \\[\\[corner\\]\\] entries"),
        (CORNER.format(name="a") + CORNER.format(name="a"), "corner a given twice"),
        (CORNER.format(name="a").replace('process = "tt"\n', ""), "lacks a name, a process, a temperature or a supply"),
        (CORNER.format(name="a").replace("temp = 27", 'temp = "hot"'), "lacks a name, a process, a temperature"),
        (CORNER.format(name="a").replace("vdd = 1.8", "vdd = true"), "lacks a name, a process, a temperature"),
        ("[[corner]\n", "invalid TOML"),
    ],
)
def test_bad_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(LimitsError, match=message):
        limits.corners(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(LimitsError, match="file not found"):
        limits.corners(tmp_path / "none.toml")
