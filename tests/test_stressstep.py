import pytest

from ocaps import limits, stressstep

WHERE = "drain-body of xdut.xpump.xcco.xmrn_0 at 9.073 us"


def write_runs(root, values, where=WHERE):
    """values: bench -> corner -> max_pair_v."""
    for bench, corners in values.items():
        for corner, value in corners.items():
            folder = root / "spec" / bench / corner
            folder.mkdir(parents=True)
            text = f"max_forward_v = 0.2\nmax_pair_v = {value}\nmax_pair_v is at {where} in the 10 mA start\n"
            (folder / "post.log").write_text(text)
    return root


def runs(tt, ff):
    return {bench: {"tt": tt[i], "ff_hot": ff[i]} for i, bench in enumerate(stressstep.BENCHES)}


def test_error_is_the_larger_change_at_a_finer_step_in_either_order(tmp_path):
    found = stressstep.read_runs(write_runs(tmp_path / "a", runs((1.700, 1.702, 1.6995), (1.77, 1.77, 1.77))))
    error, bench = stressstep.step_errors(found)["tt"]
    assert error == pytest.approx(2e-3) and bench == "stress_half"
    found = stressstep.read_runs(write_runs(tmp_path / "b", runs((1.700, 1.6995, 1.702), (1.77, 1.77, 1.77))))
    error, bench = stressstep.step_errors(found)["tt"]
    assert error == pytest.approx(2e-3) and bench == "stress_quarter"


def test_a_finer_step_that_reads_lower_counts_as_much_as_one_that_reads_higher(tmp_path):
    found = stressstep.read_runs(write_runs(tmp_path, runs((1.700, 1.697, 1.700), (1.77, 1.77, 1.77))))
    assert stressstep.step_errors(found)["tt"][0] == pytest.approx(3e-3)


def test_largest_corner_in_both_orders(tmp_path):
    one = stressstep.read_runs(write_runs(tmp_path / "a", runs((1.7, 1.701, 1.7), (1.77, 1.773, 1.77))))
    two = stressstep.read_runs(write_runs(tmp_path / "b", runs((1.7, 1.703, 1.7), (1.77, 1.771, 1.77))))
    assert stressstep.largest(stressstep.step_errors(one)) == ("ff_hot", pytest.approx(3e-3))
    assert stressstep.largest(stressstep.step_errors(two)) == ("tt", pytest.approx(3e-3))


def test_tightened_bar_rounds_down_to_a_tenth_of_a_millivolt():
    assert stressstep.tightened(1.8, 0.45e-3) == pytest.approx(1.7995)
    assert stressstep.tightened(1.8, 0.46e-3) == pytest.approx(1.7995)
    assert stressstep.tightened(1.8, 0.5e-3) == pytest.approx(1.7995)
    assert stressstep.tightened(1.8, 0.51e-3) == pytest.approx(1.7994)
    assert stressstep.tightened(1.8, 0.0) == pytest.approx(1.8)


def test_report_names_the_bar_from_the_limits_file(tmp_path):
    found = stressstep.read_runs(write_runs(tmp_path, runs((1.790, 1.791, 1.7902), (1.774, 1.7735, 1.774))))
    text = stressstep.report(found, limits.spec_max("overstress"))
    assert text.splitlines()[-1] == (
        "Largest step error 1.00 mV at tt; the overstress bar of 1.8 V less it is 1.7990 V"
    )
    assert f"- tt, quarter step: {WHERE} in the 10 mA start" in text


def test_missing_run_fails(tmp_path):
    values = runs((1.7, 1.7, 1.7), (1.77, 1.77, 1.77))
    del values["stress_quarter"]["ff_hot"]
    with pytest.raises(stressstep.StepError, match="different corners"):
        stressstep.read_runs(write_runs(tmp_path, values))


def test_missing_bench_fails(tmp_path):
    values = runs((1.7, 1.7, 1.7), (1.77, 1.77, 1.77))
    del values["stress_half"]
    with pytest.raises(stressstep.StepError, match="no run folder"):
        stressstep.read_runs(write_runs(tmp_path, values))


def test_garbled_figure_fails(tmp_path):
    root = write_runs(tmp_path, runs((1.7, 1.7, 1.7), (1.77, 1.77, 1.77)))
    (root / "spec" / "stress_half" / "tt" / "post.log").write_text("max_pair_v = 1.7x\n")
    with pytest.raises(stressstep.StepError, match="not a number"):
        stressstep.read_runs(root)


def test_missing_post_log_fails(tmp_path):
    root = write_runs(tmp_path, runs((1.7, 1.7, 1.7), (1.77, 1.77, 1.77)))
    (root / "spec" / "stress" / "tt" / "post.log").unlink()
    with pytest.raises(stressstep.StepError, match="not found"):
        stressstep.read_runs(root)


def test_unplaced_figure_fails(tmp_path):
    root = write_runs(tmp_path, runs((1.7, 1.7, 1.7), (1.77, 1.77, 1.77)))
    (root / "spec" / "stress" / "tt" / "post.log").write_text("max_pair_v = 1.7\n")
    with pytest.raises(stressstep.StepError, match="0 lines that place"):
        stressstep.read_runs(root)


def test_command_fails_on_a_missing_folder(tmp_path, capsys):
    assert stressstep.main([str(tmp_path / "none")]) == 2
    assert "no run folder" in capsys.readouterr().err


def test_spec_max_refuses_an_unknown_row(tmp_path):
    with pytest.raises(limits.LimitsError, match="0 \\[\\[spec\\]\\] rows named nokit_row"):
        limits.spec_max("nokit_row")
