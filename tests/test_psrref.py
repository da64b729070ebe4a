import pytest

from ocaps import psrref, sim
from ocaps.pumpbench import BenchError
from ocaps.regbench import PsrRun

MICRO = 1e-6
SETTINGS = PsrRun("psr_lf.raw", "psr_10k_db", 500e3, 1 * MICRO, 1)
DECK = """* psr reference synthetic
Bin vin 0 v=1.8 + {tone}*sin(2*pi*500k*time)
Bout vout 0 v=1.2 + {tone}*1m*sin(2*pi*500k*time + 0.5) + 2m*sin(2*pi*7.3meg*time) + 3u*sin(2*pi*400k*time)
.control
tran 1n {stop}
write psr_lf.raw
.endc
.end
"""


def run(folder, tone, stop=3.2 * MICRO):
    sim.run(folder, DECK.format(tone=tone, stop=stop))
    return folder / "psr_lf.raw"


def test_difference_removes_what_both_runs_share(tmp_path):
    loud = run(tmp_path / "loud", "20m")
    quiet = run(tmp_path / "quiet", "0")
    # the tone at VOUT is 1e-3 of that at VIN, and the ripple and the 400 kHz line cancel
    assert psrref.difference_db(loud, quiet, SETTINGS) == pytest.approx(-60.0, abs=0.05)


def test_quiet_run_shorter_than_the_window_fails(tmp_path):
    loud = run(tmp_path / "loud", "20m")
    quiet = run(tmp_path / "quiet", "0", stop=1.5 * MICRO)
    with pytest.raises(psrref.ReferenceError, match="before the window"):
        psrref.difference_db(loud, quiet, SETTINGS)


def test_missing_raw_fails(tmp_path):
    loud = run(tmp_path / "loud", "20m")
    with pytest.raises(BenchError, match="raw file not found"):
        psrref.difference_db(loud, tmp_path / "none.raw", SETTINGS)


def test_quiet_deck_sets_the_one_tone_to_zero():
    assert psrref.quiet_deck("x\n.param trend_bound_uv=50\n.param tone=20m\n.end\n") == (
        "x\n.param trend_bound_uv=50\n.param tone=0\n.end\n"
    )
    with pytest.raises(psrref.ReferenceError, match="0 lines of .param tone"):
        psrref.quiet_deck("x\n.end\n")
    with pytest.raises(psrref.ReferenceError, match="2 lines of .param tone"):
        psrref.quiet_deck(".param tone=20m\n.param tone=10m\n")


def test_prepare_needs_the_run_files(tmp_path):
    with pytest.raises(psrref.ReferenceError, match="not found"):
        psrref.prepare(tmp_path / "spec" / "psr_lf" / "tt", tmp_path / "quiet")
