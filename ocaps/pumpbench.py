import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ocaps import runlog
from ocaps.measure import pump, stress

SWITCH_MODEL = "msky130_fd_pr__pfet_01v8"
FREQUENCY_MIN_CYCLES = 3


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    raw: str
    prefix: str
    start: float
    stop: float


# window of steady operation and the instance path of the pump half in each deck
BENCHES = {
    "pump_alone": Bench("pump_alone.raw", "", 6e-6, 8e-6),
    "pump_loop": Bench("pump_loop.raw", "xdut.", 12e-6, 14e-6),
    "pump_start": Bench("pump_start.raw", "xdut.", 27.5e-6, 29.5e-6),
}
VIN_PASSES_V = 1.75
FOLLOW_AT_V = 1.5


def read(raw):
    from spicelib import RawRead

    try:
        data = RawRead(str(raw), verbose=False)
    except FileNotFoundError:
        raise BenchError(f"{raw}: raw file not found") from None
    except Exception as error:
        raise BenchError(f"{raw}: cannot be read ({' '.join(str(error).split())})") from None
    names = {name.lower(): name for name in data.get_trace_names()}

    def wave(name):
        if name not in names:
            raise BenchError(f"{raw}: no vector {name}")
        # spicelib reads the data only when a vector is asked for, so a file cut short fails here
        try:
            values = np.real(np.asarray(data.get_wave(names[name]), dtype=complex))
        except Exception as error:
            raise BenchError(f"{raw}: {name} cannot be read ({' '.join(str(error).split())})") from None
        if not np.all(np.isfinite(values)):
            raise BenchError(f"{raw}: {name} holds a value that is not finite")
        return values

    time = np.abs(wave("time"))
    return time, wave


def switch_current(wave, path, high, low):
    """Channel current of a pump switch from high to low, signed by the terminal voltages."""
    # ngspice gives the BSIM4 drain current whichever terminal acts as the drain, so the sense comes from the nodes
    magnitude = wave(f"i(@m.{path}.{SWITCH_MODEL}[id])")
    return magnitude * np.sign(wave(f"v({high})") - wave(f"v({low})"))


def figures(name, folder, netlist=None):
    bench = BENCHES[name]
    folder = Path(folder)
    raw = folder / bench.raw
    netlist = Path(netlist) if netlist else folder / "run.sp"
    time, wave = read(raw)
    p = bench.prefix
    start, stop = bench.start, bench.stop
    if time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"{raw}: the run ends at {time[-1] * 1e6:.3f} us, before the window ends at {stop * 1e6:.3f} us")

    vddp = wave(f"v({p}vddp)")
    # the phase ahead of the clock drivers, because the flying capacitors kick the clock nodes at each edge
    phase = wave(f"v({p}xcco.xa)")
    level = 0.5 * pump.mean(time, vddp, start, stop, name="vddp")
    periods = pump.whole_periods(time, phase, level, start, stop, FREQUENCY_MIN_CYCLES, name="xcco.xa")
    first, last, cycles = periods
    out = {"f_cco_mhz": cycles / (last - first) / 1e6}

    vcp = wave("v(vcp)")
    out["vcp_v"] = pump.mean(time, vcp, first, last, name="vcp")
    out["ripple_vcp_mv"] = 1e3 * pump.ripple(time, vcp, first, last, name="vcp")
    out["vddp_v"] = pump.mean(time, vddp, first, last, name="vddp")
    out["vddp_peak_v"] = pump.peak(time, vddp, first, last, name="vddp").value

    if name == "pump_alone":
        fa, fb = wave(f"v({p}xpump.fa)"), wave(f"v({p}xpump.fb)")
        out["flying_peak_v"] = max(
            pump.peak(time, fa, first, last, name="fa").value, pump.peak(time, fb, first, last, name="fb").value
        )
        reverse = []
        for side in ("a", "b"):
            current = switch_current(wave, f"{p}xpump.xmin{side}", f"{p}vddp", f"{p}xpump.f{side}")
            reverse.append(pump.reverse_charge(time, current, first, last, cycles, name=f"input switch {side}"))
        out["reverse_pc"] = 1e12 * max(reverse)
    else:
        out["vcp_vout_v"] = out["vcp_v"] - pump.mean(time, wave("v(vout)"), first, last, name="vout")
        string = wave(f"i(@m.{p}xstring.xmf1.msky130_fd_pr__pfet_01v8_lvt[id])")
        out["string_ua"] = 1e6 * pump.mean(time, string, first, last, name="string current")
        out["vin_ua"] = -1e6 * pump.mean(time, wave("i(vin)"), first, last, name="VIN current")

    if name == "pump_start":
        vin, vout = wave("v(vin)"), wave("v(vout)")
        out["vddp_max_v"] = float(vddp.max())
        # a supply that stays below the limit never brings VIN past it, so that figure has no case to judge
        if vin.max() > VIN_PASSES_V:
            passes = pump.rising_edges(time, vin, VIN_PASSES_V, name="vin")
            if len(passes) == 0:
                raise BenchError(f"{raw}: VIN reaches {vin.max():.4f} V but never rises past {VIN_PASSES_V} V")
            out["vddp_at_vin_pass_v"] = float(np.interp(passes[0], time, vddp))
        follows = pump.rising_edges(time, vin, FOLLOW_AT_V, name="vin")
        if len(follows) == 0:
            raise BenchError(f"{raw}: VIN never passes {FOLLOW_AT_V} V")
        out["vin_less_vddp_v"] = FOLLOW_AT_V - float(np.interp(follows[0], time, vddp))
        # the start ends with the window, so the rest of the run is left out
        started = time <= stop
        out["vcp_vout_max_v"] = float((vcp - vout)[started].max())

    # one scan of every device, with the pump's own junctions picked out of it
    whole = stress.scan(raw, netlist, window=(start, stop))
    pump_devices = {device.path for device in stress.select(whole.devices, (f"{p}xpump",), netlist)}
    forward_window = stress.worst([peak for peak in whole.forward_window if peak.device in pump_devices])
    forward_run = stress.worst([peak for peak in whole.forward if peak.device in pump_devices])
    pair = whole.max_pair if name == "pump_start" else whole.max_pair_window
    out["max_pair_v"] = pair.volts
    out["max_forward_v"] = forward_window.volts
    out["max_forward_run_v"] = forward_run.volts
    return out, {"max_pair_v": pair, "max_forward_v": forward_window}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ocaps.pumpbench", description="Figures of a pump bench from its raw file and netlist."
    )
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", type=Path, help="netlist of the run (default FOLDER/run.sp)")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder (--folder or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        runlog.check(folder)
        out, worst = figures(arguments.bench, folder, arguments.netlist)
    except (BenchError, pump.MeasureError, stress.StressError, runlog.LogError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for key, value in out.items():
        print(f"{key} = {value:.6g}")
    for key, peak in worst.items():
        print(f"{key} is at {stress.describe(peak)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
