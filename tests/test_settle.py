# ---------------------------------------------------------------------------
# test_settle.py  settle figure from records of known settling
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest
import settling

from fenstep.measure import MeasurementError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import settle_post  # noqa: E402

STATIC_CODES = (32, 31, 63, 0)


def write_run(folder, settling_s, skip=None, **changes):
    """All eight records of one settle run, each edge with its own time constant."""
    for (start, end), tau in zip(settle_post.EDGES, settling_s):
        name = f"settle_edge_{start}_{end}.txt"
        if name != skip:
            settling.record(folder / name, start, end, tau, **changes.get(name, {}))
    for code in STATIC_CODES:
        name = f"settle_static_{code}.txt"
        if name != skip:
            settling.record(folder / name, code, code, **changes.get(name, {}))


def test_settled_edges_give_nothing(tmp_path):
    write_run(tmp_path, [0.5e-9] * 4)
    assert settle_post.figures(tmp_path)["settle_error_db"] < 1e-4


def test_slow_edge_is_caught(tmp_path):
    write_run(tmp_path, [0.5e-9, 0.5e-9, 4e-9, 0.5e-9])
    known = settling.expected_error_db(0, 63, 4e-9)
    assert 0.1 < known < 0.3
    assert settle_post.figures(tmp_path)["settle_error_db"] == pytest.approx(known, rel=0.01)


@pytest.mark.parametrize("slow", [0, 3])
def test_worst_edge_in_either_order(tmp_path, slow):
    taus = [1e-9] * 4
    taus[slow] = 5e-9
    write_run(tmp_path, taus)
    start, end = settle_post.EDGES[slow]
    known = settling.expected_error_db(start, end, 5e-9)
    assert settle_post.figures(tmp_path)["settle_error_db"] == pytest.approx(known, rel=0.01)


def test_missing_static_record_fails(tmp_path):
    write_run(tmp_path, [0.5e-9] * 4, skip="settle_static_63.txt")
    with pytest.raises(MeasurementError, match="missing"):
        settle_post.figures(tmp_path)


def test_record_cut_before_window_fails(tmp_path):
    write_run(tmp_path, [0.5e-9] * 4, **{"settle_edge_32_31.txt": {"stop_s": 20.55e-9}})
    with pytest.raises(MeasurementError, match="not whole"):
        settle_post.figures(tmp_path)


def test_tone_still_rising_in_window_fails(tmp_path):
    write_run(tmp_path, [0.5e-9] * 4, **{"settle_static_0.txt": {"ramp_s": 1.1e-9}})
    with pytest.raises(MeasurementError, match="not steady"):
        settle_post.figures(tmp_path)
