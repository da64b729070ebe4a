import pytest

from ocaps import pumpbench, regbench, runlog, sim

WARNING = "Warning : IC on non-existent node - xdut.xcore.c2m_1, ignored\n   Please check line .ic v(xdut.xcore.c2m_1)=0.6\n"


def test_clean_log_passes(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: dc\nDoing analysis at TEMP = 27.000000\n")
    runlog.check(tmp_path)
    assert runlog.ignored_ic(tmp_path) == []


def test_ignored_ic_line_fails(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: dc\n" + WARNING + WARNING.replace("c2m_1", "c2m_2"))
    assert runlog.ignored_ic(tmp_path) == ["xdut.xcore.c2m_1", "xdut.xcore.c2m_2"]
    with pytest.raises(runlog.LogError, match="ignored the .ic line of 2 node\\(s\\), first xdut.xcore.c2m_1"):
        runlog.check(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(runlog.LogError, match="no ngspice log"):
        runlog.check(tmp_path)


def test_ngspice_warning_is_the_one_read(tmp_path):
    deck = "ic\nV1 a 0 1\nR1 a b 1k\nC1 b 0 1p\n.ic v(b)=0.5 v(nokit_node)=0.3\n.control\ntran 1n 10n\n.endc\n.end\n"
    out = sim.run(tmp_path, deck)
    (tmp_path / "run.log").write_text(out)
    assert runlog.ignored_ic(tmp_path) == ["nokit_node"]


@pytest.mark.parametrize("main", [regbench.main, pumpbench.main])
def test_post_scripts_fail_on_an_ignored_ic_line(tmp_path, capsys, main):
    (tmp_path / "run.log").write_text(WARNING)
    bench = "dc" if main is regbench.main else "pump_loop"
    assert main([bench, "--folder", str(tmp_path)]) == 2
    assert "did not start from its state" in capsys.readouterr().err
