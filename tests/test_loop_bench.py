import math

import pytest

from ocaps import regbench, sim
from ocaps.pumpbench import BenchError

MICRO = 1e-6
TONES = (0.5e6, 1e6, 2e6, 3e6, 4e6, 5e6, 7e6, 10.5e6, 14e6, 20e6)
VDDP = 1.6

DECK = """* loop synthetic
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
{injection}
Bsense sense 0 v={sense}
Bout vout 0 v=1.2 + {vout}
.control
tran 1n 7.1u
write {raw}
.endc
.end
"""


def gain(frequency, ugf, pm):
    """T of one pole above the tones, crossing 1 at ugf with phase margin pm."""
    return (ugf / frequency) * complex(math.cos(math.radians(pm - 180)), math.sin(math.radians(pm - 180)))


def run(folder, pm=(60.0, 50.0), ugf=(4.5e6, 5.2e6), clock=7.73e6, tones=TONES):
    injection = "\n".join(f"Vinj{k} n{k} 0 sin(0 4m {f:g} 0)" for k, f in enumerate(tones))
    for raw, margin, crossover in zip(("loop_1ma.raw", "loop_10ma.raw"), pm, ugf):
        sense, vout = [], []
        for k, f in enumerate(tones):
            amplitude, phase = 1e-3 * (1 + 0.1 * k), 20.0 * k
            t = gain(f, crossover, margin)
            y = -t * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase))) * amplitude
            sense.append(f"{amplitude:.6g}*cos(2*pi*{f:g}*time + {math.radians(phase):.9g})")
            vout.append(f"{abs(y):.6g}*cos(2*pi*{f:g}*time + {math.atan2(y.imag, y.real):.9g})")
        vout.append(f"3m*sin(2*pi*{clock:g}*time)")
        deck = DECK.format(
            vddp=VDDP, half=0.5 / clock - 1e-9, period=1 / clock, injection=injection,
            sense=" + ".join(sense), vout=" + ".join(vout), raw=raw,
        )
        sim.run(folder, deck)
    return folder


def test_margin_and_crossover_of_both_loads(tmp_path):
    out, lines = regbench.loop_figures(run(tmp_path))
    assert out["pm_1ma_deg"] == pytest.approx(60.0, abs=1.0)
    assert out["pm_10ma_deg"] == pytest.approx(50.0, abs=1.0)
    assert out["ugf_1ma_khz"] == pytest.approx(4500, rel=0.02)
    assert out["ugf_10ma_khz"] == pytest.approx(5200, rel=0.02)
    assert out["f_cco_1ma_mhz"] == pytest.approx(7.73, rel=1e-3)
    assert lines[0].startswith("|T| at 1 mA: 0.5 MHz 19.1 dB")


def test_tone_near_a_clock_harmonic_fails(tmp_path):
    # the second harmonic of 3.6 MHz lies 0.2 MHz from the tone at 7 MHz
    with pytest.raises(BenchError, match="pm_1ma_deg"):
        regbench.loop_figures(run(tmp_path, clock=3.6e6))


def test_no_crossover_among_the_tones_fails(tmp_path):
    with pytest.raises(BenchError, match="does not cross 1"):
        regbench.loop_figures(run(tmp_path, ugf=(40e6, 40e6)))


def test_missing_raw_fails(tmp_path):
    folder = run(tmp_path)
    (folder / "loop_10ma.raw").unlink()
    with pytest.raises(BenchError, match="loop_10ma.raw: raw file not found"):
        regbench.loop_figures(folder)


@pytest.mark.parametrize(
    "lines, message",
    [
        ("Vinj0 a 0 sin(0 4m 1meg 0)\n", "1 injection sources"),
        ("Vinj0 a 0 sin(0 4m 1meg 0)\nVinj1 b a sin(0 4m 1000k 0)\n", "share a frequency"),
        ("Vinj0 a 0 sin(0 4m 1meg 0)\nVinj1 b a sin(0 4m 2mex 0)\n", "is not a number"),
    ],
)
def test_garbled_injection_fails(tmp_path, lines, message):
    (tmp_path / "run.sp").write_text("* deck\n" + lines + ".end\n")
    with pytest.raises(BenchError, match=message):
        regbench.injection_tones(tmp_path / "run.sp")


def test_injection_tones_of_the_bench_deck():
    tones = regbench.injection_tones(regbench.Path(__file__).resolve().parent.parent / "benches" / "loop.sp")
    assert tones == list(TONES)
    # every tone makes whole periods in the fitted window
    span = regbench.LOOP_WINDOW.stop - regbench.LOOP_WINDOW.start
    assert all(abs(f * span - round(f * span)) < 1e-9 for f in tones)


def test_spice_numbers():
    assert regbench.spice_number("10.5meg") == pytest.approx(10.5e6)
    assert regbench.spice_number("500k") == pytest.approx(5e5)
    assert regbench.spice_number("2e6") == pytest.approx(2e6)
    with pytest.raises(BenchError):
        regbench.spice_number("meg")
