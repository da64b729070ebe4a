import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from ocaps import regbench
from ocaps.pumpbench import BenchError
from ocaps.regbench import LOAD, PHASE, VCP, VDDP, VOUT, Window
from test_regbench import check_printed, run_main
from test_step_bench import VDDP_LEVEL, clock, grid, write_raw

NANO = 1e-9
MICRO = 1e-6
VOUT_LIGHT = 1.2
VOUT_HEAVY = 1.19
VCP_LEVEL = 2.2
IQ_LIGHT = 120e-6
IQ_HEAVY = 110e-6
OVERSHOOT = 0.04
BEFORE = 1 * MICRO
AFTER = 1 * MICRO

# the load steps up at 3.6 us and falls back at 7.6 us, 1 ns after which it has left 10 mA by 1 % of the swing
WINDOWS = {"1ma": Window("1 mA", 0.5 * MICRO, 3.5 * MICRO), "10ma": Window("10 mA", 4.5 * MICRO, 7.5 * MICRO)}
STEP_AT = 3.6 * MICRO
RELEASE_AT = 7.6 * MICRO
RELEASE = RELEASE_AT + 1 * NANO
STOP = RELEASE + AFTER + 10 * NANO

CROSSING_FIGURES = [
    "vout_1ma", "vout_10ma", "iq_1ma_ua", "iq_10ma_ua", "iq_ua", "load_reg_mv_ma", "ripple_vcp_mv",
    "ripple_vout_mv", "f_cco_1ma_mhz", "f_cco_10ma_mhz", "f_cco_mhz", "vcp_1ma_v", "vcp_10ma_v",
    "drift_vout_1ma_mv", "drift_vout_10ma_mv", "overshoot_mv", "overshoot_at_ns",
]


def crossing_run(folder, scale=1.0, drift=0.0, release_at=RELEASE_AT, stop=STOP):
    """dc.raw of a crossing run on the time scale given, VOUT drifting by drift over the 1 mA window."""
    release = scale * release_at
    corners = [0, scale * STEP_AT, scale * STEP_AT + 100 * NANO, release, release + 100 * NANO]
    time = grid(scale * stop if scale != 1.0 else stop, corners + [release + 50 * NANO, release + 250 * NANO])
    load = np.interp(time, corners, [1e-3, 1e-3, 10e-3, 10e-3, 1e-3])
    light = VOUT_LIGHT + drift * np.clip(time / (scale * WINDOWS["1ma"].stop), 0, 1)
    vout = np.where(time < scale * STEP_AT, light, VOUT_HEAVY)
    rise = np.interp(time - release, [0, 50 * NANO, 250 * NANO], [0, OVERSHOOT, 0], left=0, right=0)
    vout = vout + rise
    quiescent = np.where(time < scale * STEP_AT, IQ_LIGHT, IQ_HEAVY)
    traces = {
        VOUT: vout,
        VCP: np.full_like(time, VCP_LEVEL),
        VDDP: np.full_like(time, VDDP_LEVEL),
        PHASE: clock(time),
        "i(vin)": -(load + quiescent),
        LOAD: load,
    }
    write_raw(folder / "dc.raw", time, traces)
    return folder


def figures(folder):
    return regbench.crossing_figures(folder, WINDOWS, BEFORE, AFTER)


def test_crossing_figures_against_hand_values(tmp_path):
    out, lines = figures(crossing_run(tmp_path))

    assert list(out) == CROSSING_FIGURES
    assert out["vout_1ma"] == pytest.approx(VOUT_LIGHT, abs=1e-9)
    assert out["vout_10ma"] == pytest.approx(VOUT_HEAVY, abs=1e-9)
    assert out["iq_ua"] == pytest.approx(120.0, rel=1e-9)
    assert out["overshoot_mv"] == pytest.approx(1e3 * OVERSHOOT, abs=1e-3)
    assert out["overshoot_at_ns"] == pytest.approx(49.0, rel=1e-9)
    assert lines[-1] == f"overshoot_mv is at {(RELEASE_AT + 50 * NANO) / MICRO:.4f} us, where v(vout) is 1.230000 V"


# VOUT drifts linearly up to the end of the 1 mA window, so its last quarter lies about 0.64 of the drift above its first
@pytest.mark.parametrize("drift, settled", [(0.00145, True), (0.0017, False)])
def test_crossing_that_does_not_settle_fails(tmp_path, drift, settled):
    crossing_run(tmp_path, drift=drift)

    if settled:
        assert figures(tmp_path)[0]["drift_vout_1ma_mv"] < 1.0
    else:
        with pytest.raises(regbench.FigureNotSettled, match=r"drift_vout_1ma_mv: v\(vout\) is not settled"):
            figures(tmp_path)


def test_release_inside_the_10ma_window_fails(tmp_path):
    crossing_run(tmp_path, release_at=7.0 * MICRO)

    with pytest.raises(BenchError, match=r"dc\.raw: (iq_10ma_ua|drift_vout_10ma_mv|overshoot_mv)"):
        figures(tmp_path)


def test_run_ending_in_the_window_after_the_release(tmp_path):
    crossing_run(tmp_path, stop=RELEASE + AFTER - 10 * NANO)

    with pytest.raises(BenchError, match=r"dc\.raw: overshoot_mv: v\(vout\): window .* lies outside the run"):
        figures(tmp_path)


# the command line reads the crossing windows after 40 us of settling
def test_cli_uses_the_crossing_windows(tmp_path, capsys):
    scale = regbench.DC_CROSSING_WINDOWS["1ma"].stop / WINDOWS["1ma"].stop
    assert scale == pytest.approx(45 / 3.5)
    folder = tmp_path
    stop = regbench.DC_CROSSING_WINDOWS["10ma"].stop + regbench.RELEASE_AFTER + 20 * NANO
    crossing_run(folder, scale=scale, release_at=regbench.DC_CROSSING_WINDOWS["10ma"].stop / scale, stop=stop / scale)
    status, out, err = run_main(capsys, "dc_crossing", "--folder", folder)

    assert status == 0, err
    printed, located = check_printed(out, CROSSING_FIGURES)
    assert printed["overshoot_mv"] == pytest.approx(40.0, abs=1e-3)
    assert located[-2] == "the load release starts at 59.0010 us"
