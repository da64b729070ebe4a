import os
import re
from pathlib import Path

import pytest

from conftest import CASES, DESIGN
from ocaps import handcalc, netlist, sim
from ocaps.design import load
from ocaps.handcalc import HandcalcError

CARDS = CASES / "handcalc"
CARD = CARDS / "bins.pm3.spice"
MODEL = "sky130_fd_pr__nfet_01v8_lvt__model"
FEMTO = 1e-15
PICO = 1e-12
MICRO = 1e-6


@pytest.mark.parametrize(
    "w, l, index",
    [
        (10.0, 1.5, 0),
        (1.0, 1.0, 0),
        (10.0, 2.0, 1),
        (99.0, 3.99, 1),
        (0.42, 1.0, 2),
    ],
)
def test_bin_lookup(w, l, index):
    assert handcalc.find_bin(CARD, w, l).name == f"{MODEL}.{index}"


@pytest.mark.parametrize("w, l", [(10.0, 0.5), (10.0, 4.0), (100.0, 1.5), (0.41, 1.5)])
def test_outside_every_bin(w, l):
    with pytest.raises(HandcalcError, match=f"no bin holds W {w} um, L {l} um"):
        handcalc.find_bin(CARD, w, l)


@pytest.mark.parametrize("l", [1.4, 1.5, 1.99])
def test_more_than_one_bin(l):
    with pytest.raises(HandcalcError, match=rf"L {l} um fits more than one bin \({MODEL}\.0, {MODEL}\.1\)"):
        handcalc.find_bin(CARDS / "overlapping.pm3.spice", 10.0, l)


@pytest.mark.parametrize("l, index", [(1.39, 0), (2.0, 1)])
def test_beside_the_overlap(l, index):
    assert handcalc.find_bin(CARDS / "overlapping.pm3.spice", 10.0, l).name == f"{MODEL}.{index}"


def test_gate_capacitance_of_card():
    result = handcalc.gate_capacitance(10.0, 1.5, 2, path=CARD)

    # epsrox 4, toxe 4 nm, dwc 20 nm, dlc 10 nm, cgso 0.3, cgdo 0.2 and cf 0.01 fF/um
    assert result.bin == f"{MODEL}.0"
    assert result.cox / (FEMTO / MICRO**2) == pytest.approx(8.8541878128, rel=1e-9, abs=0)
    assert result.weff / MICRO == pytest.approx(9.96, rel=1e-9, abs=0)
    assert result.leff / MICRO == pytest.approx(1.48, rel=1e-9, abs=0)
    assert result.intrinsic / FEMTO == pytest.approx(174.0237489, rel=1e-8, abs=0)
    assert result.overlap / FEMTO == pytest.approx(10.3584, rel=1e-9, abs=0)
    assert result.drain_overlap / FEMTO == pytest.approx(4.1832, rel=1e-9, abs=0)
    assert result.total / FEMTO == pytest.approx(184.3821489, rel=1e-8, abs=0)


def test_gate_capacitance_of_kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    result = handcalc.gate_capacitance(10.0, 0.5, 200)

    assert result.bin == f"{MODEL}.4"
    assert result.cox / (FEMTO / MICRO**2) == pytest.approx(8.32481, rel=1e-5, abs=0)
    assert result.weff / MICRO == pytest.approx(9.948, rel=1e-9, abs=0)
    assert result.leff / MICRO == pytest.approx(0.4757858, rel=1e-9, abs=0)
    assert result.intrinsic / PICO == pytest.approx(5.25364, rel=1e-5, abs=0)
    assert result.overlap / PICO == pytest.approx(0.952220, rel=1e-5, abs=0)
    assert result.drain_overlap / PICO == pytest.approx(0.476110, rel=1e-5, abs=0)
    assert result.total / PICO == pytest.approx(6.20586, rel=1e-5, abs=0)


@pytest.mark.parametrize("fingers", [0, -1, 2.5, True, "200", None])
def test_bad_finger_count(fingers):
    with pytest.raises(HandcalcError, match=re.escape(f"fingers must be a positive integer, got {fingers!r}")):
        handcalc.gate_capacitance(10.0, 1.5, fingers, path=CARD)


def test_one_finger():
    assert handcalc.gate_capacitance(10.0, 1.5, 1, path=CARD).overlap / FEMTO == pytest.approx(5.1792, rel=1e-9, abs=0)


@pytest.mark.parametrize("w, l", [(10.0, 1.0), (1.0, 2.5)])
def test_effective_size_not_positive(w, l):
    with pytest.raises(HandcalcError, match="effective W or L is not positive"):
        handcalc.gate_capacitance(w, l, 1, path=CARDS / "limits.pm3.spice")


def test_effective_size_just_positive():
    length = handcalc.gate_capacitance(10.0, 1.01, 1, path=CARDS / "limits.pm3.spice").leff
    width = handcalc.gate_capacitance(1.01, 2.5, 1, path=CARDS / "limits.pm3.spice").weff
    assert length / MICRO == pytest.approx(0.01, rel=1e-6, abs=0)
    assert width / MICRO == pytest.approx(0.01, rel=1e-6, abs=0)


@pytest.mark.parametrize(
    "index, found",
    [
        (2, "toxe = 0.0 is not positive"),
        (3, "epsrox = 0.0 is not positive"),
        (4, "cgso = -1.0e-20 is negative"),
        (5, "cgdo = -1.0e-20 is negative"),
        (6, "cf = -1.0e-20 is negative"),
    ],
)
def test_value_past_its_limit(index, found):
    with pytest.raises(HandcalcError, match=rf"{MODEL}\.{index}: {found}"):
        handcalc.gate_capacitance(10.0, index + 1.5, 1, path=CARDS / "limits.pm3.spice")


def test_overlap_at_zero():
    result = handcalc.gate_capacitance(10.0, 8.5, 1, path=CARDS / "limits.pm3.spice")
    assert result.overlap == 0
    assert result.drain_overlap == 0


def test_missing_parameter():
    with pytest.raises(HandcalcError, match=rf"{MODEL}\.1: missing parameter cgso"):
        handcalc.gate_capacitance(10.0, 3.0, 1, path=CARD)


def test_expression_is_not_guessed():
    with pytest.raises(HandcalcError, match=rf"{MODEL}\.2: toxe = .* is not a number"):
        handcalc.gate_capacitance(0.5, 1.5, 1, path=CARD)


@pytest.mark.parametrize("l", [1.5, 2.5, 3.5, 4.5])
def test_mismatch_term_is_read(l):
    assert handcalc.find_bin(CARDS / "mismatch.pm3.spice", 10.0, l).value("toxe") == 4.0e-9


@pytest.mark.parametrize("index", range(4, 12))
def test_mismatch_term_is_matched_exactly(index):
    with pytest.raises(HandcalcError, match=rf"{MODEL}\.{index}: toxe = .* is not a number"):
        handcalc.gate_capacitance(10.0, index + 1.5, 1, path=CARDS / "mismatch.pm3.spice")


def test_geometry_at_defaults():
    assert handcalc.gate_capacitance(10.0, 1.5, 1, path=CARDS / "geometry.pm3.spice").bin == f"{MODEL}.0"


@pytest.mark.parametrize(
    "index, found",
    [
        (1, "xl = 1e-15"),
        (2, "xw = 1e-15"),
        (3, "llc = 1e-30"),
        (4, "lwc = 1e-30"),
        (5, "lwlc = 1e-30"),
        (6, "wlc = 1e-30"),
        (7, "wwc = 1e-30"),
        (8, "wwlc = 1e-30"),
        (9, "lcf = 1e-20"),
        (10, "wcf = 1e-20"),
        (11, "pcf = 1e-26"),
        (12, "lmlt = 0.99"),
        (13, "wmlt = 1.01"),
        (14, "xl = -1e-15, wmlt = 0.5"),
    ],
)
def test_geometry_off_default(index, found):
    with pytest.raises(HandcalcError, match=rf"{MODEL}\.{index}: {found} not handled, the hand calculation takes"):
        handcalc.gate_capacitance(10.0, index + 1.5, 1, path=CARDS / "geometry.pm3.spice")


def test_repeated_key():
    with pytest.raises(HandcalcError, match=rf"line 22: {MODEL}\.1: cgdo given twice"):
        handcalc.find_bin(CARDS / "repeated.pm3.spice", 10.0, 1.5)


def test_no_model():
    with pytest.raises(HandcalcError, match="no .model found"):
        handcalc.find_bin(CARDS / "nomodel.pm3.spice", 10.0, 1.5)


def test_model_without_name():
    with pytest.raises(HandcalcError, match=r"line 6: \.model without a name and type"):
        handcalc.find_bin(CARDS / "unnamed.pm3.spice", 10.0, 1.5)


def test_card_not_utf8():
    with pytest.raises(HandcalcError, match="not UTF-8 text"):
        handcalc.find_bin(CARDS / "latin1.pm3.spice", 10.0, 1.5)


def test_missing_card(tmp_path):
    with pytest.raises(HandcalcError, match="model card not found"):
        handcalc.gate_capacitance(10.0, 0.5, 200, path=tmp_path / "absent.spice")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(HandcalcError, match="PDK_ROOT is not set"):
        handcalc.gate_capacitance(10.0, 0.5, 200)


# BSIM4v5 in ngspice has no lmlt or wmlt
GEOMETRY = ("xl", "xw", "llc", "lwc", "lwlc", "wlc", "wwc", "wwlc", "lcf", "wcf", "pcf")


def tt_header():
    return sim.header("tt", 27)


def ngspice(folder, deck):
    return sim.run(folder, deck, name="deck.sp")


def printed(output, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
    assert len(found) == 1, f"{name} not printed once by ngspice:\n{output}"
    return float(found[0])


FINGER = """\
one finger of nfet_01v8_lvt, W 10 um, L {l} um
{header}
Xm drain gate source source sky130_fd_pr__nfet_01v8_lvt w=10 l={l}
Vdrain drain 0 1.8
Vgate gate 0 1.83
Vsource source 0 1.2

.control
set numdgt=12
op
{prints}
.endc
.end
"""


# L 0.5 um was the first design point, and L 0.3 um is the present one, whose bin differs
@pytest.mark.parametrize("l, bin", [(0.5, 4), (0.3, 5)])
def test_continuous_model_matches_card(tmp_path, l, bin):
    header = tt_header()
    instance = "m.xm.msky130_fd_pr__nfet_01v8_lvt"
    output = ngspice(tmp_path, FINGER.format(header=header, l=l, prints=f"showmod {instance} : toxe"))
    names = re.findall(r"^\s*model\s+(\S+)\s*$", output, re.MULTILINE)
    assert len(names) == 1, f"no single model shown for {instance}:\n{output}"
    model = names[0]

    keys = handcalc.GATE_PARAMETERS + GEOMETRY
    prints = "\n".join(f"print @{model}[{key}]" for key in keys)
    output = ngspice(tmp_path, FINGER.format(header=header, l=l, prints=prints))
    simulated = {key: printed(output, f"@{model}[{key}]") for key in keys}

    card = handcalc.find_bin(handcalc.model_card(), 10.0, l)
    assert card.name == f"{MODEL}.{bin}"
    for key, value in handcalc.gate_parameters(card).items():
        assert simulated[key] == pytest.approx(value, rel=1e-9, abs=0), key
    for key in GEOMETRY:
        assert simulated[key] == 0, key


DECK = """\
cpldo_pass gate capacitance at 10 mA
{header}
.include cpldo_pass.spice
Xmp drain gate source vss cpldo_pass
Vdrain drain 0 dc 1.8 ac 0
Vsource source 0 1.2
Vss vss 0 0
Vgate gate 0 dc 1.6 ac 1

.control
set numdgt=10
dc Vgate 1.5 2.1 0.005
let current = -i(Vdrain)
meas dc vgate_10ma find v(gate) when current=10e-3
alter Vgate dc = vgate_10ma

* a failed meas leaves the gate at 1.6 V, so the bias is printed and checked
op
let current_op = -i(Vdrain)
print current_op

* gate driven
ac lin 1 1e6 1e6
let cgate = -imag(i(Vgate)) / (2 * pi * 1e6)
print cgate

* drain driven
alter @Vgate[acmag] = 0
alter @Vdrain[acmag] = 1
ac lin 1 1e6 1e6
let cdrain = imag(i(Vgate)) / (2 * pi * 1e6)
print cdrain
.endc
.end
"""


@pytest.fixture(scope="module")
def pass_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pass_bench")
    point = load(DESIGN)
    netlist.write(point, folder)
    output = ngspice(folder, DECK.format(header=tt_header()))

    vgate = printed(output, "vgate_10ma")
    assert 1.5 < vgate < 2.1
    assert printed(output, "current_op") == pytest.approx(10e-3, rel=0.01, abs=0)

    expected = handcalc.gate_capacitance(point.mp.w, point.mp.l, point.mp.fingers)
    assert expected.bin == f"{MODEL}.5"
    return output, expected


def test_simulated_gate_capacitance(pass_bench):
    output, expected = pass_bench
    simulated = printed(output, "cgate")

    # The hand figure leaves out Cgb, the charge-centroid cut of Cox (capmod 2) and the bias-dependent overlap
    # (cgsl, cgdl), and takes 2/3 for Cgs although MP is in moderate inversion at 10 mA (VGS - VTH about 0.08 V).
    # The low Cgs outweighs the rest here (ngspice 2.3 % below), so only cgsl and cgdl, 2.3 % of the total, can
    # lift the simulation above the hand figure.
    ratio = simulated / expected.total
    assert 0.90 <= ratio <= 1.02, f"simulated {simulated / PICO:.3f} pF, hand {expected.total / PICO:.3f} pF"


def test_simulated_drain_overlap(pass_bench):
    output, expected = pass_bench
    simulated = printed(output, "cdrain")

    # cgdl adds up to 9.7 % (8.6 % with the gate 25 mV above the drain) and the intrinsic Cgd of saturation 0.5 %,
    # so the simulation lies above the hand term
    ratio = simulated / expected.drain_overlap
    assert 1.0 <= ratio <= 1.15, f"simulated {simulated / PICO:.4f} pF, hand {expected.drain_overlap / PICO:.4f} pF"
