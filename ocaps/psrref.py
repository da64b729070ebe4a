"""psr_10k of the psr_lf bench against the fit of the same run less a run with no tone."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from ocaps import regbench, sim
from ocaps.measure import pump, tone
from ocaps.pumpbench import BenchError
from ocaps.pumpreport import ReportError, read_figures

TONE_LINE = re.compile(r"^\.param tone=\S+$", re.MULTILINE)
LIMIT_DB = 3.0


class ReferenceError(Exception):
    pass


def quiet_deck(text):
    """The deck of a psr_lf run with its tone set to 0."""
    if len(TONE_LINE.findall(text)) != 1:
        raise ReferenceError(f"{len(TONE_LINE.findall(text))} lines of .param tone in the deck, not one")
    return TONE_LINE.sub(".param tone=0", text)


def prepare(run, out):
    try:
        out = sim.copy_run(run, out)
    except sim.SimError as error:
        raise ReferenceError(str(error)) from None
    deck = out / "run.sp"
    deck.write_text(quiet_deck(deck.read_text(encoding="utf-8")), encoding="utf-8")
    return out


def difference_db(tone_raw, quiet_raw, settings=None):
    """Rejection of the tone fitted to VOUT of the tone run less VOUT of the quiet run, over the bench's window."""
    settings = settings or regbench.PSR_RUNS["psr_lf"]
    time, wave = regbench.read(tone_raw)
    quiet_time, quiet_wave = regbench.read(quiet_raw)
    start, stop = settings.start, settings.start + settings.periods / settings.tone
    if quiet_time[-1] < stop * (1 - 1e-9):
        raise ReferenceError(f"{quiet_raw}: the run ends at {quiet_time[-1] * 1e6:.3f} us, before the window")
    quiet = np.interp(time, quiet_time, quiet_wave(regbench.VOUT))
    tones = {"tone": settings.tone}
    try:
        source = tone.fit(time, wave(regbench.PSR_INPUT), tones, start, stop, period=1 / settings.tone, name="v(vin)")
        rest = tone.fit(time, wave(regbench.VOUT) - quiet, tones, start, stop, period=1 / settings.tone, name="difference")
        return tone.rejection_db(source, rest, "tone")
    except pump.MeasureError as error:
        raise ReferenceError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ocaps.psrref", description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the psr_lf bench from signoff sim")
    parser.add_argument("--out", type=Path, required=True, help="folder of the run with no tone")
    args = parser.parse_args(argv)
    try:
        direct = read_figures(args.run / "post.log", names=("psr_10k_db",))["psr_10k_db"]
        folder = prepare(args.run, args.out)
        sim.run_copy(folder)
        subtracted = difference_db(args.run / "psr_lf.raw", folder / "psr_lf.raw")
    except (ReferenceError, ReportError, BenchError, sim.SimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    gap = subtracted - direct
    verdict = "within" if abs(gap) <= LIMIT_DB else "outside"
    print(f"psr_10k_db {direct:.2f} dB direct, {subtracted:.2f} dB less the run with no tone, {gap:+.2f} dB apart, "
          f"{verdict} {LIMIT_DB:g} dB")
    return 0 if abs(gap) <= LIMIT_DB else 1


if __name__ == "__main__":
    sys.exit(main())
