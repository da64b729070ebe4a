import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, DESIGN
from ocaps import handcalc, netlist
from ocaps.design import load
from ocaps.handcalc import HandcalcError

CARD = CASES / "handcalc" / "bins.pm3.spice"
MODEL = "sky130_fd_pr__nfet_01v8_lvt__model"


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


def test_gate_capacitance_of_card():
    result = handcalc.gate_capacitance(10.0, 1.5, 2, path=CARD)

    cox = 4.0 * 8.8541878128e-12 / 4.0e-9
    weff = 10e-6 - 2 * 2.0e-8
    leff = 1.5e-6 - 2 * 1.0e-8
    assert result.bin == f"{MODEL}.0"
    assert result.cox == pytest.approx(cox)
    assert result.weff == pytest.approx(weff)
    assert result.leff == pytest.approx(leff)
    assert result.intrinsic == pytest.approx(2 * 2 / 3 * cox * weff * leff)
    assert result.overlap == pytest.approx(2 * (3.0e-10 + 2.0e-10 + 2 * 1.0e-11) * weff)
    assert result.total == pytest.approx(result.intrinsic + result.overlap)


def test_missing_parameter():
    with pytest.raises(HandcalcError, match=rf"{MODEL}\.1: missing parameter cgso"):
        handcalc.gate_capacitance(10.0, 3.0, 1, path=CARD)


def test_expression_is_not_guessed():
    with pytest.raises(HandcalcError, match=rf"{MODEL}\.2: toxe = .* is not a number"):
        handcalc.gate_capacitance(0.5, 1.5, 1, path=CARD)


def test_missing_card(tmp_path):
    with pytest.raises(HandcalcError, match="model card not found"):
        handcalc.gate_capacitance(10.0, 0.5, 200, path=tmp_path / "absent.spice")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(HandcalcError, match="PDK_ROOT is not set"):
        handcalc.gate_capacitance(10.0, 0.5, 200)


DECK = """\
cpldo_pass gate capacitance at 10 mA
.lib {library} tt
.include cpldo_pass.spice
Xmp drain gate source vss cpldo_pass
Vdrain drain 0 1.8
Vsource source 0 1.2
Vss vss 0 0
Vgate gate 0 dc 1.6 ac 1

.control
dc Vgate 1.5 2.1 0.005
let current = -i(Vdrain)
meas dc vgate_10ma find v(gate) when current=10e-3
alter Vgate dc = vgate_10ma

* a failed meas leaves the gate at 1.6 V, so the bias is printed and checked
op
let current_op = -i(Vdrain)
print current_op

ac lin 1 1e6 1e6
let cgate = -imag(i(Vgate)) / (2 * pi * 1e6)
print cgate
.endc
.end
"""


def printed(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
    assert len(found) == 1, f"{name} not printed once by ngspice:\n{output}"
    return float(found[0])


def test_simulated_gate_capacitance(tmp_path):
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    assert os.path.isfile(library), f"{library} not found"

    point = load(DESIGN)
    netlist.write(point, tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text(DECK.format(library=library))
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output

    vgate = printed(output, "vgate_10ma")
    assert 1.5 < vgate < 2.1
    assert printed(output, "current_op") == pytest.approx(10e-3, rel=0.01)

    simulated = printed(output, "cgate")
    expected = handcalc.gate_capacitance(point.mp.w, point.mp.l, point.mp.fingers)
    assert expected.bin == f"{MODEL}.4"
    assert simulated == pytest.approx(expected.total, rel=0.25)
