import math
import re

import pytest

from ocaps import regbench, sim
from ocaps.pumpbench import BenchError
from ocaps.regbench import PsrRun

MICRO = 1e-6
CLOCK_HZ = 7.3e6
VDDP = 1.6

# the bench's tones scaled so that a short run holds the whole periods that the fit needs
RUNS = {
    "psr_lf": PsrRun("psr_lf.raw", "psr_10k_db", 500e3, 1 * MICRO, 1),
    "psr_hf": PsrRun("psr_hf.raw", "psr_1m_db", 1e6, 1 * MICRO, 4),
}
DECK = """* psr synthetic {name}
.subckt reg_cco vss
Vxa xa vss pulse(0 {vddp} 10n 1n 1n {half} {period})
.ends
.subckt reg_pump vss
Vddp vddp vss {vddp}
Xcco vss reg_cco
.ends
.subckt reg_dut vss
Xpump vss reg_pump
.ends
Xdut 0 reg_dut
Bin vin 0 v=1.8 + 20m*sin(2*pi*{tone}*time)
Bout vout 0 v=1.2 + {amplitude}*sin(2*pi*{tone}*time + {phase}*pi/180) + {slope}*time + {ripple}*sin(2*pi*{clock}*time + 0.3)
{bound}.control
tran 1n {stop}
write {name}.raw
.endc
.end
"""


def run(folder, name, amplitude=20e-6, phase=30.0, slope=0.0, ripple=5e-3, bound=".param trend_bound_uv=50\n", stop=None):
    settings = RUNS[name]
    stop = stop or settings.start + settings.periods / settings.tone + 0.2 * MICRO
    deck = DECK.format(
        name=name, vddp=VDDP, half=0.5 / CLOCK_HZ - 1e-9, period=1 / CLOCK_HZ, tone=settings.tone,
        amplitude=amplitude, phase=phase, slope=slope, ripple=ripple, clock=CLOCK_HZ, bound=bound, stop=stop,
    )
    sim.run(folder, deck)
    (folder / "run.log").write_text((folder / "run.out").read_text())
    return folder


@pytest.mark.parametrize("name", ["psr_lf", "psr_hf"])
def test_rejection_and_phase_of_a_known_tone(tmp_path, name):
    folder = run(tmp_path, name, amplitude=20e-6, phase=30.0, ripple=0.0 if name == "psr_lf" else 5e-3)
    out, lines = regbench.psr_figures(name, folder, runs=RUNS)
    figure = RUNS[name].figure
    # 20 uV over 20 mV is -60 dB, and VOUT leads VIN by 30 degrees
    assert out[figure] == pytest.approx(-60.0, abs=0.1)
    assert out[figure.removesuffix("_db") + "_deg"] == pytest.approx(30.0, abs=1.0)
    assert lines == [f"{figure} is fitted from 1 to {1 + RUNS[name].periods / RUNS[name].tone / MICRO:g} us"]


def test_inverted_tone_reads_the_same_rejection_and_the_opposite_phase(tmp_path):
    one = regbench.psr_figures("psr_hf", run(tmp_path / "a", "psr_hf", phase=30.0), runs=RUNS)[0]
    two = regbench.psr_figures("psr_hf", run(tmp_path / "b", "psr_hf", phase=-150.0), runs=RUNS)[0]
    assert one["psr_1m_db"] == pytest.approx(two["psr_1m_db"], abs=0.05)
    assert (one["psr_1m_deg"] - two["psr_1m_deg"]) % 360 == pytest.approx(180.0, abs=1.0)


def test_hf_fits_the_clock_harmonics_beside_the_tone(tmp_path):
    out, _ = regbench.psr_figures("psr_hf", run(tmp_path, "psr_hf", amplitude=20e-6, ripple=5e-3), runs=RUNS)
    assert out["f_cco_mhz"] == pytest.approx(CLOCK_HZ / 1e6, rel=1e-3)
    assert out["psr_1m_db"] == pytest.approx(-60.0, abs=0.1)
    # without the harmonics the ripple of 250 times the tone leaks into it
    leaky, _ = regbench.psr_figures("psr_hf", tmp_path, runs=RUNS, harmonics={"psr_hf": 0})
    assert abs(leaky["psr_1m_db"] + 60.0) > abs(out["psr_1m_db"] + 60.0)


@pytest.mark.parametrize("drift_uv, passes", [(45.0, True), (55.0, False)])
def test_trend_just_inside_and_just_past_its_bound(tmp_path, drift_uv, passes):
    settings = RUNS["psr_lf"]
    span = settings.periods / settings.tone
    # a slope that moves VOUT by drift_uv from the centre of the window to its ends, at 50 uV of bound
    folder = run(tmp_path, "psr_lf", slope=2 * drift_uv * 1e-6 / span, ripple=0.0)
    if passes:
        out, _ = regbench.psr_figures("psr_lf", folder, runs=RUNS)
        assert abs(out["trend_uv"]) == pytest.approx(drift_uv, rel=0.02)
    else:
        with pytest.raises(BenchError, match="trend_uv"):
            regbench.psr_figures("psr_lf", folder, runs=RUNS)


@pytest.mark.parametrize(
    "bound, message",
    [("", "0 lines of .param trend_bound_uv"), (".param trend_bound_uv=x50\n", "not a number"),
     (".param trend_bound_uv=-5\n", "not a positive number"),
     (".param trend_bound_uv=50\n.param trend_bound_uv=60\n", "2 lines")],
)
def test_missing_or_garbled_trend_bound_fails(tmp_path, bound, message):
    folder = run(tmp_path, "psr_lf", ripple=0.0)
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace(".param trend_bound_uv=50\n", bound))
    with pytest.raises(BenchError, match=message):
        regbench.psr_figures("psr_lf", folder, runs=RUNS)


def test_run_shorter_than_the_window_fails(tmp_path):
    folder = run(tmp_path, "psr_hf", stop=3 * MICRO)
    with pytest.raises(BenchError, match="before the fit window ends"):
        regbench.psr_figures("psr_hf", folder, runs=RUNS)


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(BenchError, match="raw file not found"):
        regbench.psr_figures("psr_hf", tmp_path, runs=RUNS)
    (tmp_path / "psr_hf.raw").write_text("not a raw file\n")
    with pytest.raises(BenchError):
        regbench.psr_figures("psr_hf", tmp_path, runs=RUNS)


def test_missing_output_node_fails(tmp_path):
    folder = run(tmp_path, "psr_lf")
    deck = (folder / "run.sp").read_text().replace("Bout vout 0", "Bout vother 0")
    sim.run(folder, deck)
    with pytest.raises(BenchError, match=re.escape("v(vout)")):
        regbench.psr_figures("psr_lf", folder, runs=RUNS)


def test_bench_decks_match_the_fitted_windows():
    for name, settings in regbench.PSR_RUNS.items():
        text = (regbench.Path(__file__).resolve().parent.parent / "benches" / f"{name}.sp").read_text()
        tone = re.search(r"^Vin vin 0 sin\(\{vdd\} \S+ (\S+) 0\)$", text, re.MULTILINE).group(1)
        assert float(tone.replace("meg", "e6").replace("k", "e3")) == settings.tone
        stop = re.search(r"^tran \S+ (\S+)u$", text, re.MULTILINE).group(1)
        assert float(stop) * MICRO >= settings.start + settings.periods / settings.tone - 1e-12
        assert f"write {settings.raw}" in text
    assert math.isclose(regbench.PSR_RUNS["psr_lf"].periods / regbench.PSR_RUNS["psr_lf"].tone, 100 * MICRO)
