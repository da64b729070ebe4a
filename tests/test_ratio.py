import pytest

from ocaps import ratio

CELLS = """* cells
.subckt cpldo_core VIN VCP VOUT SENSE VREF VSS
XMP VIN ng VOUT VOUT sky130_fd_pr__nfet_01v8_lvt w=2000.0 l=0.3 nf=200
R1 ng VCP 1k
.ends
"""
ARRAY = """* cpldo_pass, extracted
.subckt cpldo_pass VIN NG VOUT VSS
X0 VIN NG VOUT VOUT sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3
R0 VOUT VOUT__1 0.5
.ends
"""


def run_folder(path, iterations=30000, cpu="cpu_s = 15.000", extracted=False):
    path.mkdir(parents=True)
    cells = ratio.extracted_cells(CELLS, ARRAY) if extracted else CELLS
    (path / "cells.spice").write_text(cells)
    if iterations is not None:
        (path / "run.log").write_text(f"Total elapsed time (seconds) = 9\nTotal iterations = {iterations}\nTransient iterations = {iterations}\n")
    else:
        (path / "run.log").write_text("Total elapsed time (seconds) = 9\n")
    if cpu is not None:
        (path / "cpu.txt").write_text(cpu + "\n")
    return path


def test_extracted_cells_replace_mp_and_append_the_array():
    text = ratio.extracted_cells(CELLS, ARRAY)
    assert "XMP VIN ng VOUT VSS cpldo_pass\n" in text
    assert "sky130_fd_pr__nfet_01v8_lvt w=2000.0" not in text
    assert text.rstrip().endswith(".ends")
    assert text.count(".subckt cpldo_pass") == 1


def test_extracted_cells_refuse_a_missing_or_doubled_mp():
    with pytest.raises(ratio.RatioError, match="0 lines of MP"):
        ratio.extracted_cells(CELLS.replace("XMP", "XMQ"), ARRAY)
    with pytest.raises(ratio.RatioError, match="2 lines of MP"):
        line = CELLS.splitlines()[2]
        ratio.extracted_cells(CELLS.replace(line, line + "\n" + line), ARRAY)
    with pytest.raises(ratio.RatioError, match="exactly one subcircuit"):
        ratio.extracted_cells(CELLS, ARRAY.replace("cpldo_pass", "nokit_pass"))


def test_same_ratio_in_both_orders(tmp_path):
    schematic = ratio.read_run(run_folder(tmp_path / "s", 30000, "cpu_s = 15.000"))
    extracted = ratio.read_run(run_folder(tmp_path / "e", 29000, "cpu_s = 29.000", extracted=True))
    one = ratio.ratio([schematic, extracted])
    two = ratio.ratio([extracted, schematic])
    assert one == two
    assert one[2] == pytest.approx(2.0)


def test_ratio_just_over_the_budget_is_reported_over(tmp_path):
    schematic = ratio.read_run(run_folder(tmp_path / "s", 10000, "cpu_s = 10.000"))
    over = ratio.read_run(run_folder(tmp_path / "e", 10000, "cpu_s = 20.100", extracted=True))
    text, within = ratio.report([schematic, over])
    assert not within
    assert text.splitlines()[-1] == "ratio 2.010, over the budget of 2"
    at = ratio.read_run(run_folder(tmp_path / "a", 10000, "cpu_s = 20.000", extracted=True))
    text, within = ratio.report([at, schematic])
    assert within
    assert text.splitlines()[-1] == "ratio 2.000, within the budget of 2"


def test_log_without_iterations_fails(tmp_path):
    with pytest.raises(ratio.RatioError, match="0 lines of total iterations"):
        ratio.read_run(run_folder(tmp_path / "s", iterations=None))


def test_missing_or_garbled_cpu_fails(tmp_path):
    with pytest.raises(ratio.RatioError, match="cpu.txt: not found"):
        ratio.read_run(run_folder(tmp_path / "a", cpu=None))
    with pytest.raises(ratio.RatioError, match="no positive CPU time"):
        ratio.read_run(run_folder(tmp_path / "b", cpu="cpu_s = 1.2.3"))
    with pytest.raises(ratio.RatioError, match="no positive CPU time"):
        ratio.read_run(run_folder(tmp_path / "c", cpu="cpu_s = 0"))


def test_two_runs_of_one_kind_fail(tmp_path):
    one = ratio.read_run(run_folder(tmp_path / "a"))
    two = ratio.read_run(run_folder(tmp_path / "b"))
    with pytest.raises(ratio.RatioError, match="2 schematic and 0 extracted"):
        ratio.ratio([one, two])


def test_simulate_counts_the_cpu_of_ngspice(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(
        "ratio test\nV1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 0.01n 20u\nrusage all\n.endc\n.end\n"
    )
    ratio.simulate(folder)
    run = ratio.read_run(folder)
    assert run.iterations > 1000
    assert run.cpu_s > 0


def test_failed_simulation_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text("broken\nV1 a 0 1\n.control\ntran 1n 10n\nquit 1\n.endc\n.end\n")
    with pytest.raises(ratio.RatioError, match="ngspice exited"):
        ratio.simulate(folder)
