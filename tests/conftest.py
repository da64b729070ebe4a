from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "cpldo.toml"
CASES = Path(__file__).resolve().parent / "cases"


def edit(text, section, key, value):
    """Set key in section (None for the top level) to value, given as TOML text; None removes it."""
    lines = text.splitlines()
    start = 0 if section is None else lines.index(f"[{section}]") + 1
    end = next((i for i in range(start, len(lines)) if lines[i].startswith("[")), len(lines))
    for i in range(start, end):
        if lines[i].partition("=")[0].strip() == key:
            if value is None:
                del lines[i]
            else:
                lines[i] = f"{key} = {value}"
            break
    else:
        if value is None:
            raise KeyError(f"{section}.{key} is not in the design")
        lines.insert(end, f"{key} = {value}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def design_copy(tmp_path):
    def make(*edits):
        text = DESIGN.read_text()
        for section, key, value in edits:
            text = edit(text, section, key, value)
        path = tmp_path / "cpldo.toml"
        path.write_text(text)
        return path

    return make


@pytest.fixture
def out(tmp_path):
    directory = tmp_path / "netlist"
    directory.mkdir()
    return directory
