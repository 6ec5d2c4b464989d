# ---------------------------------------------------------------------------
# test_records.py  wrdata readers and the post-script frame
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from fenstep.measure import MeasurementError
from fenstep.post import run
from fenstep.records import read_complex, read_real


def test_real_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "record.txt"
    np.savetxt(path, np.column_stack([time, time * 2, time, -time]))
    read_time, (first, second) = read_real(path, 2)
    assert np.allclose(read_time, time) and np.allclose(first, 2 * time) and np.allclose(second, -time)


def test_complex_round_trip(tmp_path):
    sweep = np.linspace(1e9, 2e9, 5)
    path = tmp_path / "record.txt"
    np.savetxt(path, np.column_stack([sweep, sweep, -sweep, sweep, np.ones(5), np.zeros(5)]))
    read_sweep, values = read_complex(path, 2)
    assert np.allclose(values[:, 0], sweep - 1j * sweep) and np.allclose(values[:, 1], 1)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_real(tmp_path / "none.txt", 1)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 1\n1e-12 nonsense\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        read_real(path, 1)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "record.txt"
    np.savetxt(path, np.ones((4, 3)))
    with pytest.raises(MeasurementError, match="columns"):
        read_real(path, 2)


def test_backward_time_fails(tmp_path):
    path = tmp_path / "record.txt"
    np.savetxt(path, np.array([[0, 1], [2e-12, 1], [1e-12, 1]]))
    with pytest.raises(MeasurementError, match="backwards"):
        read_real(path, 1)


def test_disagreeing_sweeps_fail(tmp_path):
    path = tmp_path / "record.txt"
    np.savetxt(path, np.array([[1, 0, 0, 1, 0, 0], [2, 0, 0, 3, 0, 0]]))
    with pytest.raises(MeasurementError, match="disagree"):
        read_complex(path, 2)


def test_post_frame_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run("probe", lambda folder: {"gain_db": 1.5, "where": len(str(folder))}) == 0
    assert "gain_db = 1.5" in capsys.readouterr().out


def test_post_frame_fails_on_bad_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def broken(folder):
        raise MeasurementError("no record")

    assert run("probe", broken) == 1
    captured = capsys.readouterr()
    assert "no record" in captured.err and "=" not in captured.out
