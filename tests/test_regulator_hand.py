import re
import shutil

import numpy as np
import pytest

from conftest import DESIGN, ROOT
from ocaps import design, handcalc, netlist, regbench, sim
from ocaps.measure import pump, regulator
from ocaps.pumpbench import read

BENCH = ROOT / "benches" / "dc.sp"
STATE = ROOT / "benches" / "state" / "cpldo.ic"
PHASE_LEVEL_V = 0.76


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    netlist.write(design.load(DESIGN), folder, cells=("cpldo", "cpldo_core", "cpldo_pump_half"))
    return folder


def bench_body(path):
    """The element lines of a deck between its title and its control section."""
    lines = path.read_text().splitlines()[1:]
    return "\n".join(lines[: lines.index(".control")])


@pytest.fixture(scope="module")
def dc_run(cells, tmp_path_factory):
    """The dc bench at tt as signoff runs it, with ngspice's own measures of the clock edges in the 10 mA window."""
    folder = tmp_path_factory.mktemp("dc")
    body = bench_body(BENCH).replace('"$ROOT/benches/state/cpldo.ic"', str(STATE))
    control = BENCH.read_text().split(".control", 1)[1]
    # the first and the 21st rising edge after the start of the 10 mA window, so 20 whole periods
    start = f"{regbench.DC_WINDOWS['10ma'].start * 1e6:g}u"
    measures = (
        f"meas tran edge_first when v(xdut.xpump.xcco.xa)={PHASE_LEVEL_V} rise=1 td={start}\n"
        f"meas tran edge_last when v(xdut.xpump.xcco.xa)={PHASE_LEVEL_V} rise=21 td={start}\n"
    )
    control = control.replace("write dc.raw\n", "write dc.raw\n" + measures)
    deck = f"dc at tt\n{sim.header('tt', 27)}.param vdd=1.8\n.include {cells / 'cpldo.spice'}\n{body}\n.control{control}"
    out = sim.run(folder, deck, timeout=900)
    edges = {name: float(value) for name, value in re.findall(r"^(edge_first|edge_last)\s+=\s+(\S+)", out, re.M)}
    figures, _ = regbench.dc_figures(folder)
    return figures, edges, folder


def test_cco_frequency_agrees_with_ngspice_period_count(dc_run):
    figures, edges, _ = dc_run
    counted = 20 / (edges["edge_last"] - edges["edge_first"]) / 1e6
    print(f"f_cco bench {figures['f_cco_10ma_mhz']:.4f} MHz, ngspice count {counted:.4f} MHz")
    assert figures["f_cco_10ma_mhz"] == pytest.approx(counted, rel=0.01)


def test_iq_agrees_with_branch_currents_of_an_operating_point_and_a_pump_transient(dc_run, cells, tmp_path):
    figures, _, _ = dc_run
    vcp = figures["vcp_1ma_v"]

    # amplifier, pass device and divider from an operating point with VCP held
    core = f"""core at tt
{sim.header('tt', 27)}.include {cells / 'cpldo_core.spice'}
Xdut vin vcp vout vout vref 0 cpldo_core
Vin vin 0 1.8
Vcp vcp 0 {vcp}
Vref vref 0 0.6
Iload vout 0 1m
.nodeset v(vout)=1.2
.control
op
let supply_core = -i(vin)
let supply_pump = -i(vcp)
print supply_core supply_pump
.endc
.end
"""
    out = sim.run(tmp_path / "core", core)
    vin_core = float(re.search(r"supply_core = (\S+)", out).group(1))
    vcp_current = float(re.search(r"supply_pump = (\S+)", out).group(1))

    # the pump half alone from the same settled state, loaded by what the core draws from VCP
    lines = [line for line in STATE.read_text().splitlines() if line.startswith(".ic v(xdut.xpump.")]
    lines = [line.replace("v(xdut.xpump.", "v(xdut.") for line in lines]
    pump_deck = f"""pump half at tt
{sim.header('tt', 27)}.param vdd=1.8
.include {cells / 'cpldo_pump_half.spice'}
Xdut vin vref vcp vout 0 cpldo_pump_half
Vin vin 0 1.8
Vref vref 0 0.6
Vout vout 0 1.2
Iload vcp 0 {vcp_current}
.ic v(vcp)={vcp}
{chr(10).join(lines)}
.option method=gear
.control
save v(xdut.vddp) v(xdut.xcco.xa) v(vcp) i(vin) i(vout)
tran 1n 4u
write pump.raw
.endc
.end
"""
    sim.run(tmp_path / "pump", pump_deck)
    time, wave = read(tmp_path / "pump" / "pump.raw")
    periods = pump.whole_periods(time, wave("v(xdut.xcco.xa)"), PHASE_LEVEL_V, 1e-6, 4e-6, 10)
    vin_pump = -pump.mean(time, wave("i(vin)"), periods.first, periods.last)
    # the string returns its current into VOUT, where it takes over part of the load from MP
    string = pump.mean(time, wave("i(vout)"), periods.first, periods.last)

    summed = 1e6 * (vin_core - 1e-3 + vin_pump - string)
    print(f"iq summed {summed:.2f} uA (core {1e6 * (vin_core - 1e-3):.2f}, pump half {1e6 * vin_pump:.2f}, string {1e6 * string:.2f}, VCP load {1e6 * vcp_current:.2f}), bench {figures['iq_1ma_ua']:.2f} uA")
    assert figures["iq_1ma_ua"] == pytest.approx(summed, rel=0.1)
    # the pump's multiplication is the largest share, so a missing factor of two shows
    assert 1e6 * vcp_current > 0.2 * figures["iq_1ma_ua"]


STEP_BENCH = ROOT / "benches" / "step.sp"


@pytest.fixture(scope="module")
def step_run(cells, tmp_path_factory):
    """The step bench at tt as signoff runs it, with X saved beside the bench's own vectors."""
    folder = tmp_path_factory.mktemp("step")
    body = bench_body(STEP_BENCH).replace('"$ROOT/benches/state/cpldo.ic"', str(STATE))
    control = STEP_BENCH.read_text().split(".control", 1)[1]
    control = control.replace("save v(vout) ", "save v(vout) v(xdut.xcore.xamp.x) ", 1)
    # ngspice's own reading of the release, from the start of the load's fall at 8 us
    measures = (
        "meas tran release_top max v(vout) from=8u to=10u\n"
        "meas tran release_level avg v(vout) from=6u to=8u\n"
    )
    control = control.replace("write step.raw\n", "write step.raw\n" + measures, 1)
    deck = f"step at tt\n{sim.header('tt', 27)}.param vdd=1.8\n.include {cells / 'cpldo.spice'}\n{body}\n.control{control}"
    out = sim.run(folder, deck, timeout=900)
    shutil.copy(cells / "cpldo.spice", folder / "cells.spice")
    figures, _ = regbench.step_figures(folder)
    release = {name: float(value) for name, value in re.findall(r"^(release_top|release_level)\s+=\s+(\S+)", out, re.M)}
    return folder, figures, release


def test_charge_into_ng_agrees_with_a_charge_budget_of_the_capacitances_at_ng(step_run):
    folder, figures, _ = step_run
    point = design.load(DESIGN)
    time, wave = read(folder / "step.raw")
    step = regulator.step_start(time, wave("i(vload)"), 1e-3, 10e-3, "i(vload)")
    end = step + 1e-6 * figures["recovery_us"]

    def change(name):
        return float(np.interp(end, time, wave(name)) - np.interp(step, time, wave(name)))

    ng, vout, x = change("v(xdut.xcore.ng)"), change("v(vout)"), change("v(xdut.xcore.xamp.x)")
    # within the step the midpoints of C2 and CM hold their charge, so each pair acts as its series value
    c2 = 1e-12 * point.c2.c_pf / point.c2.series
    cm = 1e-12 * point.cm.c_pf / point.cm.series
    gate = handcalc.gate_capacitance(point.mp.w, point.mp.l, point.mp.fingers)
    to_source = gate.total - gate.drain_overlap
    budget = c2 * ng + to_source * (ng - vout) + gate.drain_overlap * ng + cm * (ng - x)
    print(
        f"q_ng budget {1e12 * budget:.3f} pC (C2 {1e12 * c2 * ng:.3f}, gate {1e12 * (to_source * (ng - vout) + gate.drain_overlap * ng):.3f}, "
        f"CM {1e12 * cm * (ng - x):.3f}), bench {figures['q_ng_pc']:.3f} pC over {figures['recovery_us']:.3f} us"
    )
    assert budget > 0
    assert 1 / 1.5 < figures["q_ng_pc"] / (1e12 * budget) < 1.5


def test_no_step_reading_agrees_with_the_ripple_of_the_dc_bench(step_run, dc_run):
    _, figures, _ = step_run
    folder = dc_run[2]
    time, wave = read(folder / "dc.raw")
    window = regbench.DC_WINDOWS["1ma"]
    light = regbench.dc_window(folder / "dc.raw", time, wave, "1ma", window)
    first, last, _ = regbench.clock_periods(folder / "dc.raw", time, wave, window, window.stop, 20, "vout_1ma")
    inside = (time >= first) & (time <= last)
    trough = 1e3 * (light["vout"] - wave("v(vout)")[inside].min())
    print(f"noload_mv {figures['noload_mv']:.3f} mV, dc bench at 1 mA: mean less trough {trough:.3f} mV, ripple {light['ripple_vout_mv']:.3f} mV")
    # the reading with no step is the trough of the pump ripple below its mean, so it lies inside the ripple
    assert figures["noload_mv"] < light["ripple_vout_mv"]
    assert 1 / 1.5 < figures["noload_mv"] / trough < 1.5


def test_release_overshoot_agrees_with_ngspice_measures(step_run):
    _, figures, release = step_run
    measured = 1e3 * (release["release_top"] - release["release_level"])
    print(f"overshoot_mv {figures['overshoot_mv']:.3f} mV, ngspice max less mean {measured:.3f} mV")
    assert figures["overshoot_mv"] > 0
    assert figures["overshoot_mv"] == pytest.approx(measured, rel=0.02)
