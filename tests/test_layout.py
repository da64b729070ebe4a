import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ocaps.design import load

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


def test_design_point_arrangement(real):
    layout, _ = real
    assert (layout.rows, layout.per_row) == (4, 50)


def test_half_array_keeps_rows_even():
    layout = pass_layout.Pass(10.0, 0.5, 100)
    assert (layout.rows, layout.per_row) == (4, 25)


@pytest.mark.parametrize("scored, rows", [
    ([(0.3, 2), (0.3, 4)], 2),
    ([(0.3, 4), (0.3, 2)], 2),
    ([(0.1, 2), (0.6, 4)], 2),
    ([(0.6, 4), (0.1, 2)], 2),
    ([(0.6, 2), (0.1, 4)], 4),
    ([(0.1, 4), (0.6, 2)], 4),
])
def test_least_score_picks_rows(scored, rows):
    assert pass_layout.least_score(scored) == rows


@pytest.mark.parametrize("scored", [[], [(0.1, 2), (float("nan"), 4)]])
def test_least_score_refuses_bad_scores(scored):
    with pytest.raises(ValueError):
        pass_layout.least_score(scored)


def test_strap_drop_hand_figure(real):
    layout, _ = real
    assert layout.strap_drop_mv() == pytest.approx(1.78, rel=0.1)


def design_copy(path, **mp):
    """The design point with the given keys of [mp] changed."""
    lines = (ROOT / "designs" / "cpldo.toml").read_text().splitlines()
    section = None
    for i, line in enumerate(lines):
        if line.startswith("["):
            section = line.strip()
        key = line.split("=")[0].strip()
        if section == "[mp]" and key in mp:
            lines[i] = f"{key} = {mp[key]}"
    path.write_text("\n".join(lines) + "\n")
    return path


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
    short = design_copy(tmp_path / "short.toml", l=0.15)
    assert load(short).mp.l == 0.15
    tcl = tmp_path / "pass.tcl"
    result = run_generator(short, tmp_path)
    assert result.returncode == 1
    assert result.stderr.strip() == f"{short}: mp.l: 0.15 um is below 0.3 um, the shortest finger this generator draws"
    assert not tcl.exists()


def test_narrowest_drawn_width():
    layout = pass_layout.Pass(2.22, 0.5, 200)
    assert (layout.rows, layout.per_row) == (8, 25)
    assert layout.strap_drop_mv() == pytest.approx(2.84, rel=0.1)
    for w in (2.21, 2.219):
        with pytest.raises(ValueError, match=re.escape(f"{w} um is below 2.22 um")):
            pass_layout.Pass(w, 0.5, 200)


def test_via_boxes_fit_at_narrowest_width():
    cmds = commands(pass_layout.Pass(2.22, 0.5, 200).lines())
    vias = [b for b, c in cmds if c == "sky130::via1_draw"]
    assert len(vias) == 8 * 26 + 4
    for x0, y0, x1, y1 in vias:
        assert round(x1 - x0, 3) >= 0.26 and round(y1 - y0, 3) >= 0.26


@pytest.mark.parametrize("key", ["w", "l"])
def test_garbled_size_refused(key):
    sizes = {"w": 10.0, "l": 0.5, "fingers": 200}
    sizes[key] = float("nan")
    with pytest.raises(ValueError, match="finite"):
        pass_layout.Pass(**sizes)


def test_cli_narrowest_finger(tmp_path):
    wide = design_copy(tmp_path / "wide.toml", w=2.22)
    assert load(wide).mp.w == 2.22
    result = run_generator(wide, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "8 rows of 25 fingers" in result.stdout

    narrow = design_copy(tmp_path / "narrow.toml", w=2.21)
    assert load(narrow).mp.w == 2.21
    tcl = tmp_path / "narrow" / "pass.tcl"
    result = run_generator(narrow, tcl.parent)
    assert result.returncode == 1
    assert result.stderr.strip() == (
        f"{narrow}: mp.w: 2.21 um is below 2.22 um, the narrowest finger whose straps and vias fit"
    )
    assert not tcl.exists()


def test_cli_prints_drop_only(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "pass.py"), str(ROOT / "designs" / "cpldo.toml"),
         "--tcl", str(tmp_path / "pass.tcl"), "--drop-mv"],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(1.54, rel=0.1)
    assert not (tmp_path / "pass.tcl").exists()
