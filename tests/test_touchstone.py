# ---------------------------------------------------------------------------
# test_touchstone.py  Touchstone files of the resistive pad
# ---------------------------------------------------------------------------
import numpy as np
import pytest
import runfolder
import skrf

from fenstep.measure import MeasurementError, db, mixed_mode
from fenstep.sparams import state_file
from fenstep.touchstone import file_name, write_run


def test_pad_round_trip(tmp_path):
    run, out = tmp_path / "run", tmp_path / "out"
    _, frequency, single = runfolder.sparams_point(run, "tt", slope=0.5)
    assert write_run(run, out, ["tt"], "build/signoff/probe") == 64
    assert len(list(out.glob("*.s4p"))) == 64
    network = skrf.Network(str(out / file_name("tt", 5)))
    assert np.allclose(network.f, frequency)
    assert np.allclose(network.z0, 50.0)
    assert np.allclose(network.s, single[5], atol=1e-9)
    # port 3 is outp: forward through the pad, nothing back through the buffer
    assert np.all(np.abs(network.s[:, 2, 0]) > 0.3) and np.allclose(network.s[:, 0, 2], 0)
    differential, _ = mixed_mode(network.s)
    assert db(differential[0, 1, 0]) == pytest.approx(20 * np.log10(2) - (1.0 + 2.5 + 0.04), abs=1e-6)
    header = (out / file_name("tt", 5)).read_text().splitlines()[:3]
    assert header[0] == "!fenstep corner tt code 5 (b5 to b0 = 000101)"
    assert "1 inp, 2 inn, 3 outp, 4 outn" in header[1] and "build/signoff/probe" in header[2]
    assert "drawn wiring at the kit's high-end (hrhc) values" in header[2]


@pytest.mark.parametrize("line", ["", "wiring_values = 0.5\n", "wiring_values = 1\nwiring_values = 0\n"])
def test_missing_or_odd_wiring_line_fails(tmp_path, line):
    run, out = tmp_path / "run", tmp_path / "out"
    folder, _, _ = runfolder.sparams_point(run, "tt")
    (folder / "run.log").write_text(line)
    with pytest.raises(MeasurementError, match="wiring_values"):
        write_run(run, out, ["tt"], "probe")


def test_typical_wiring_named_in_the_header(tmp_path):
    run, out = tmp_path / "run", tmp_path / "out"
    runfolder.sparams_point(run, "tt", wiring="0")
    write_run(run, out, ["tt"], "probe")
    assert "drawn wiring at the kit's typical values" in (out / file_name("tt", 0)).read_text().splitlines()[2]


def test_missing_state_fails(tmp_path):
    run, out = tmp_path / "run", tmp_path / "out"
    runfolder.sparams_point(run, "tt")
    folder, _, _ = runfolder.sparams_point(run, "slow_hot")
    state_file(folder, 17).unlink()
    with pytest.raises(MeasurementError, match="state 17"):
        write_run(run, out, ["tt", "slow_hot"], "probe")
    assert not list(out.glob("*.s4p"))


def test_missing_corner_fails(tmp_path):
    run, out = tmp_path / "run", tmp_path / "out"
    runfolder.sparams_point(run, "tt")
    with pytest.raises(MeasurementError, match="no sparams run at slow_hot"):
        write_run(run, out, ["tt", "slow_hot"], "probe")
