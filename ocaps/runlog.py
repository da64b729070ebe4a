"""The ngspice log of a run, read by every post script before its figures."""

import re
from pathlib import Path

LOG = "run.log"
IGNORED_IC = re.compile(r"IC on non-existent node - (\S+), ignored")


class LogError(Exception):
    pass


def ignored_ic(folder):
    """Nodes of the .ic lines that ngspice ignored in the run of folder."""
    log = Path(folder) / LOG
    try:
        text = log.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise LogError(f"{log}: no ngspice log") from None
    return IGNORED_IC.findall(text)


def check(folder):
    # ngspice only warns about an .ic line on a missing node and runs on from an unsettled start
    nodes = ignored_ic(folder)
    if nodes:
        raise LogError(
            f"{Path(folder) / LOG}: ngspice ignored the .ic line of {len(nodes)} node(s), first {nodes[0]}, "
            "so the run did not start from its state"
        )
