# ---------------------------------------------------------------------------
# test_runs.py  readers of the run folders that signoff leaves
# ---------------------------------------------------------------------------
import pytest
import runfolder

from fenstep.measure import MeasurementError
from fenstep.runs import bench_runs, configuration, core_source, read_table, read_values, split_where

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RMS gain error over the 64 states, 24 to 30 GHz | at most 0.5 | 0.32709 | dB | fast_cold | 0.22866 | 0.32709 | met on the schematic |
| Gain \\| phase | at least 1 | 1.2975 |  | tt | 1.2975 | 1.2975 | met (stretch) |
"""


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def test_configuration_follows_its_include():
    corners, rows = configuration("signoff/fenstep.toml")
    assert corners == CORNERS
    by_name = {row["name"]: row for row in rows}
    assert by_name["rms_gain_error"]["max"] == 0.5
    assert by_name["ref_gain"]["min"] == -4.0
    assert by_name["da_gain_worst"]["figure"] == "amp.da_gain_db"


def test_missing_configuration_fails():
    with pytest.raises(MeasurementError, match="unreadable"):
        configuration("signoff/none.toml")


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def test_points_are_sorted_into_corners_samples_and_others(tmp_path):
    for name in ("slow_hot", "tt", "tt_sample_2", "fast_cold_sample_10", "tt_vdd_1.08"):
        runfolder.point(tmp_path, "sparams", name)
    nominal, samples, others = bench_runs(tmp_path, "sparams", CORNERS)
    assert list(nominal) == ["tt", "slow_hot"]
    assert nominal["slow_hot"] == tmp_path / "spec" / "sparams" / "slow_hot"
    assert samples == ["fast_cold_sample_10", "tt_sample_2"]
    assert others == ["tt_vdd_1.08"]


def test_missing_bench_fails(tmp_path):
    runfolder.point(tmp_path, "sparams", "tt")
    with pytest.raises(MeasurementError, match="no settle bench"):
        bench_runs(tmp_path, "settle", CORNERS)


def test_samples_alone_fail(tmp_path):
    runfolder.point(tmp_path, "sparams", "tt_sample_1")
    with pytest.raises(MeasurementError, match="no nominal run"):
        bench_runs(tmp_path, "sparams", CORNERS)


def test_core_source(tmp_path):
    assert core_source(runfolder.point(tmp_path, "sparams", "tt")) == "extracted core"
    assert core_source(runfolder.point(tmp_path, "sparams", "slow_hot", extracted=False)) == "schematic"


def test_core_source_missing_or_foreign_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        core_source(tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt atten_cells a b\n.ends\n")
    with pytest.raises(MeasurementError, match="not a netlist written by signoff"):
        core_source(tmp_path)


# ---------------------------------------------------------------------------
# values.csv and table.md
# ---------------------------------------------------------------------------

def test_where_of_corners_and_samples():
    assert split_where("fast_cold sample 3") == ("fast_cold", 3)
    assert split_where("tt") == ("tt", None)
    assert split_where("fast_cold temp=85 vdd=1.08") == ("fast_cold temp=85 vdd=1.08", None)
    for where in ("tt temp=", "tt temp=hot", "fast cold"):
        with pytest.raises(MeasurementError):
            split_where(where)


def test_values_read_back(tmp_path):
    runfolder.values(tmp_path)
    values = read_values(tmp_path)
    assert len(values) == 10
    assert values[4] == ("rms_gain_error_mismatch", "fast_cold", 3, 0.45, "dB")
    assert values[7] == ("ref_gain", "slow_hot", None, -3.8, "dB")


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_values(tmp_path)


def test_garbled_values_fail(tmp_path):
    runfolder.values(tmp_path, runfolder.VALUES.replace("-3.8", "n/a"))
    with pytest.raises(MeasurementError, match="no number"):
        read_values(tmp_path)
    runfolder.values(tmp_path, runfolder.VALUES.replace("row,where", "name,where"))
    with pytest.raises(MeasurementError, match="header"):
        read_values(tmp_path)


def test_table_read_back(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = read_table(path)
    assert rows[0]["worst"] == "0.32709" and rows[0]["where"] == "fast_cold"
    assert rows[1]["row"] == "Gain | phase" and rows[1]["status"].endswith("(stretch)")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE + "| cut row | at most 1 |\n")
    with pytest.raises(MeasurementError, match="unreadable row"):
        read_table(path)
    with pytest.raises(MeasurementError, match="missing"):
        read_table(tmp_path / "none.md")
