import re
import shutil

import pytest

from conftest import DESIGN, ROOT
from ocaps import netlist, pumpbench, sim
from ocaps.design import load

MF1 = '{{ mos("MF1", "s0", "s0", "VCP", "VCP", mf1) }}'


def shorted_templates(folder):
    """A copy of the templates with MF1 shorted: its drain and gate, node s0, joined to VCP."""
    copy = folder / "templates"
    shutil.copytree(ROOT / "templates", copy)
    string = copy / "cpldo_string.spice.j2"
    text = string.read_text()
    assert text.count(MF1) == 1
    text = re.sub(r'"s0"', '"VCP"', text)
    text = text.replace('"s" ~ i, "s" ~ i,', '("VCP" if i == 0 else "s" ~ i), ("VCP" if i == 0 else "s" ~ i),')
    string.write_text(text)
    return copy


def bench_deck(cells, process, temp, vdd):
    deck = (ROOT / "benches" / "pump_loop.sp").read_text()
    title, body = deck.split("\n", 1)
    body = body.replace("{vdd}", str(vdd))
    return f"{title}\n{sim.header(process, temp)}.param vdd={vdd}\n{cells}\n{body}"


def test_shorted_template_joins_mf1(tmp_path):
    text = netlist.render(load(DESIGN), "cpldo_string", templates=shorted_templates(tmp_path))
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}

    assert lines["XMF1"][1:5] == ["VCP", "VCP", "VCP", "VCP"]
    assert lines["XMFD_0"][1:5] == ["VCP", "VCP", "s1", "s1"]
    assert lines["XMF2"][1:5] == ["sm", "VCP", "VCP", "VCP"]
    assert not any("s0" in line for line in lines.values())


# what the run with MF1 shorted found at ff_hot, recorded in the pump notes
FOUND = {"vcp_v": 2.10, "vcp_vout_v": 0.90, "max_pair_v": 1.63}
FOUND_TOLERANCE_V = 0.05


def test_mf1_short_at_ff_hot(tmp_path):
    templates = shorted_templates(tmp_path)
    cells = netlist.render(load(DESIGN), "cpldo_pump_half", templates=templates)
    run = tmp_path / "run"
    deck = bench_deck(cells, "ff", 125, 1.98)
    sim.run(run, deck)

    figures, worst = pumpbench.figures("pump_loop", run, netlist=run / "run.sp")

    # no current reaches the mirror, so the CCO runs at its top frequency for VDDP near 1.53 V
    assert figures["string_ua"] == pytest.approx(0.0, abs=0.01)
    assert figures["f_cco_mhz"] > 9.0
    for key, value in FOUND.items():
        assert figures[key] == pytest.approx(value, abs=FOUND_TOLERANCE_V), key
    assert figures["max_pair_v"] <= 1.8
