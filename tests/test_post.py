# ---------------------------------------------------------------------------
# test_post.py  frame of the bench scripts
# ---------------------------------------------------------------------------
import pytest

from fenstep.measure import MeasurementError
from fenstep.post import run


class SimulationFailed(Exception):
    pass


def test_figures_printed_by_name(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run("probe", lambda folder: {"gain_db": -1.25, "where": len(str(folder)) > 0}) == 0
    assert capsys.readouterr().out.splitlines() == ["gain_db = -1.25", "where = 1"]


def test_listed_failures_end_the_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def failing(folder):
        raise SimulationFailed("ngspice failed on blocks.sp")

    assert run("probe", failing, (MeasurementError, SimulationFailed)) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "probe: ngspice failed" in captured.err


def test_unlisted_errors_are_not_swallowed(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def failing(folder):
        raise SimulationFailed("crash")

    with pytest.raises(SimulationFailed):
        run("probe", failing)
