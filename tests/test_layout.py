import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("pass_layout", ROOT / "layout" / "pass.py")
pass_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pass_layout)

BOX = re.compile(r"box ([-\d.]+)um ([-\d.]+)um ([-\d.]+)um ([-\d.]+)um")


def commands(lines):
    """Pairs of (box, command) in the order the Tcl runs them."""
    box = None
    out = []
    for line in lines:
        match = BOX.fullmatch(line)
        if match:
            box = tuple(float(v) for v in match.groups())
        elif line and not line.startswith("#"):
            out.append((box, line))
    return out


def touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def inside(inner, outer, margin=0.0):
    return (inner[0] >= outer[0] + margin and inner[1] >= outer[1] + margin
            and inner[2] <= outer[2] - margin and inner[3] <= outer[3] - margin)


@pytest.fixture(scope="module")
def real():
    layout = pass_layout.Pass(10.0, 0.5, 200)
    return layout, commands(layout.lines())


def test_rows_hold_every_finger(real):
    layout, cmds = real
    cells = [c for _, c in cmds if c.startswith("magic::gencell")]
    assert len(cells) == layout.rows
    total = 0
    for cell in cells:
        words = cell.split()
        params = dict(zip(words[3::2], words[4::2]))
        assert words[1] == "sky130::sky130_fd_pr__nfet_01v8_lvt"
        assert float(params["w"]) == 10.0
        assert float(params["l"]) == 0.5
        assert params["guard"] == "0"
        total += int(params["nf"])
    assert total == 200


def test_deep_nwell_and_rings(real):
    layout, cmds = real
    dnwell = [b for b, c in cmds if c == "sky130::deep_nwell_draw"]
    taps = [b for b, c in cmds if c == "sky130::subconn_guard_draw"]
    assert len(dnwell) == 1 and len(taps) == 2
    dnwell = dnwell[0]
    ptap, sub = sorted(taps, key=lambda b: b[2] - b[0])

    # p-tap ring inside the well hole, substrate ring outside the n-well ring
    assert inside(ptap, dnwell, margin=1.03 + 0.2)
    assert inside(dnwell, sub, margin=0.4 + 0.3)

    # every finger row lies inside the p-tap ring
    rows = [b for b, c in cmds if c.startswith("magic::gencell")]
    for row in rows:
        assert inside((row[0], row[1], row[0] + layout.row_width, row[1] + layout.row_height), ptap)


@pytest.mark.parametrize("ring", ["ptap", "ntap", "sub"])
def test_metal_rings_are_closed(real, ring):
    layout, _ = real
    centre = getattr(layout, ring)
    sides = commands(layout.metal_ring(centre))
    metal = [b for b, c in sides if c == "paint metal1"]
    assert len(metal) == 4
    bottom, top, left, right = metal
    for vertical in (left, right):
        assert touches(vertical, bottom) and touches(vertical, top)
    # the loop encloses the ring's centre line on all four sides
    assert bottom[1] < centre.y0 < bottom[3] and top[1] < centre.y1 < top[3]
    assert left[0] < centre.x0 < left[2] and right[0] < centre.x1 < right[2]


def test_every_port_labelled_on_metal(real):
    layout, cmds = real
    labels = {}
    for i, (box, command) in enumerate(cmds):
        if command.startswith("label "):
            name, _, layer = command.split()[1:4]
            assert cmds[i + 1][1].startswith("port make")
            labels[name] = (box, layer)
    assert set(labels) == {"VIN", "NG", "VOUT", "VSS"}
    for name, (box, layer) in labels.items():
        assert layer in ("metal1", "metal2")
        painted = [b for b, c in cmds if c == f"paint {layer}" and inside(box, b)]
        assert painted, f"{name} label is not on painted {layer}"


def test_half_array_keeps_rows_even():
    layout = pass_layout.Pass(10.0, 0.5, 100)
    assert layout.rows * layout.per_row == 100


def test_strap_drop_hand_figure(real):
    layout, _ = real
    # 10 mA over the VOUT bus and straps of metal 2, fed from the middle
    assert 0.5 < layout.strap_drop_mv() < 5.0


def run_generator(design, folder):
    return subprocess.run(
        [sys.executable, str(ROOT / "layout" / "pass.py"), str(design),
         "--tcl", str(folder / "pass.tcl"), "--gds", str(folder / "pass.gds")],
        capture_output=True, text=True,
    )


def test_cli_rejects_bad_design(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text((ROOT / "designs" / "cpldo.toml").read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    tcl = tmp_path / "pass.tcl"
    result = run_generator(bad, tmp_path)
    assert result.returncode == 1
    assert "kit" in result.stderr and len(result.stderr.strip().splitlines()) == 1
    assert not tcl.exists()


def test_shortest_drawn_length():
    assert pass_layout.Pass(10.0, 0.3, 200).rows >= 1
    with pytest.raises(ValueError, match="0.3 um"):
        pass_layout.Pass(10.0, 0.29, 200)


def test_cli_rejects_short_finger(tmp_path):
    short = tmp_path / "short.toml"
    text = (ROOT / "designs" / "cpldo.toml").read_text()
    short.write_text(text.replace('w = 10.0\nl = 0.5\nfingers = 200', 'w = 10.0\nl = 0.15\nfingers = 200'))
    assert "l = 0.15" in short.read_text()
    tcl = tmp_path / "pass.tcl"
    result = run_generator(short, tmp_path)
    assert result.returncode == 1
    assert result.stderr.strip() == f"{short}: mp.l: 0.15 um is below 0.3 um, the shortest finger this generator draws"
    assert not tcl.exists()
