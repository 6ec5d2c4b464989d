# ---------------------------------------------------------------------------
# test_compress.py  P1dB from curves and records of known answer
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest
import stepped

from fenstep.compress import Plan, compression_point, plans, read_tau, spice_number
from fenstep.measure import MeasurementError, p1db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import compress_post  # noqa: E402

POWERS = np.array([-10.0, -9.0, -8.0, 12.0, 13.0, 14.0, 15.0, 16.0])
PLAN = stepped.PLAN


# ---------------------------------------------------------------------------
# P1dB of gain curves
# ---------------------------------------------------------------------------

def test_compression_crossing():
    gains = np.array([0.0, 0.0, 0.0, -0.2, -0.5, -0.8, -1.2, -2.0])
    assert p1db(POWERS, gains, POWERS) == pytest.approx(14.5)


def test_expansion_counts_as_well():
    gains = np.array([0.0, 0.0, 0.0, 0.5, 1.5, 3.0, 3.0, 3.0])
    assert p1db(POWERS, gains, POWERS) == pytest.approx(12.5)


def test_earlier_of_expansion_and_compression():
    assert p1db(POWERS, np.array([0.0, 0.0, 0.0, 0.2, 1.4, -1.5, -2.0, -3.0]), POWERS) < 13
    assert p1db(POWERS, np.array([0.0, 0.0, 0.0, -0.2, -1.4, 1.5, 2.0, 3.0]), POWERS) < 13


def test_crossing_above_the_plateaus_fails():
    with pytest.raises(MeasurementError, match="above the plateaus"):
        p1db(POWERS, np.array([0.0, 0.0, 0.0, -0.1, -0.2, -0.4, -0.6, -0.9]), POWERS)


@pytest.mark.parametrize("gains", [[0.0, 0.0, 0.0, -1.1, -1.5, -2.0, -2.5, -3.0],
                                   [0.0, 0.0, 0.0, 1.2, -1.5, -2.0, -2.5, -3.0]])
def test_crossing_below_the_plateaus_fails(gains):
    with pytest.raises(MeasurementError, match="below the plateaus"):
        p1db(POWERS, np.array(gains), POWERS)


def test_truncated_sweep_fails():
    with pytest.raises(MeasurementError, match="planned 8 power steps"):
        p1db(POWERS[:6], np.array([0.0, 0.0, 0.0, -0.5, -1.5, -2.0]), POWERS)


def test_garbled_gain_fails():
    gains = np.array([0.0, 0.0, 0.0, -0.2, np.nan, -0.8, -1.2, -2.0])
    with pytest.raises(MeasurementError):
        p1db(POWERS, gains, POWERS)


# ---------------------------------------------------------------------------
# Records of a known cubic
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("moved_db, at_dbm", [(-1.0, 14.3), (1.0, 13.6), (-1.0, 15.8)])
def test_record_of_known_cubic(moved_db, at_dbm):
    cubic = stepped.cubic_for(at_dbm, moved_db)
    value, gains = compression_point(*stepped.record(cubic), plan=PLAN)
    assert value == pytest.approx(at_dbm, abs=0.15)
    first = 0.5 * (1 + 0.75 * cubic * stepped.emf_amplitude(PLAN.first_small_dbm) ** 2)
    assert gains[0] == pytest.approx(20 * np.log10(first), abs=1e-3)


def test_linear_record_fails():
    with pytest.raises(MeasurementError, match="above the plateaus"):
        compression_point(*stepped.record(0.0), plan=PLAN)


def test_early_compression_fails():
    with pytest.raises(MeasurementError, match="below the plateaus"):
        compression_point(*stepped.record(stepped.cubic_for(11.0, -1.0)), plan=PLAN)


def test_cut_record_fails():
    cut = PLAN.ends()[5] + 0.5 / PLAN.frequency
    with pytest.raises(MeasurementError, match="planned 9 power steps"):
        compression_point(*stepped.record(stepped.cubic_for(14.3, -1.0), stop_s=cut), plan=PLAN)


# ---------------------------------------------------------------------------
# Plateaus
# ---------------------------------------------------------------------------

def test_large_plateaus_last_five_time_constants():
    for tau in (1e-9, 0.5e-9, 0.17e-9):
        plan = Plan(13.0, tau_s=tau)
        lengths = np.diff(plan.ends())[plan.small_steps - 1:]
        assert np.all(lengths >= 5 * tau - 1e-15)
        assert np.all(lengths < 5 * tau + 1 / plan.frequency)
    assert Plan(13.0, tau_s=1e-9).large_periods == 135


@pytest.mark.parametrize("text, value", [("1n", 1e-9), ("0.5n", 0.5e-9), ("500p", 0.5e-9), ("2e-9", 2e-9)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_deck_agrees_with_the_plans():
    deck = (ROOT / "benches" / "compress.sp").read_text()
    assert 0.8e-9 <= read_tau(ROOT / "benches" / "compress.sp") <= 1e-9
    params = dict(re.findall(r"(\w+)=(\S+)", "\n".join(line for line in deck.splitlines() if line.startswith(".param"))))
    code0, code63 = plans()[0], plans()[63]
    assert float(params["psmall"]) == code0.first_small_dbm == code63.first_small_dbm
    assert int(params["nsmall"]) == code0.small_steps and int(params["nlarge"]) == code0.large_steps
    assert float(params["pstep"]) == code0.large_step_db == code63.large_step_db
    assert params["tsmall"] == f"{{{code0.small_periods}/27g}}" and params["t0"] == f"{{{code0.start_periods}/27g}}"
    assert float(re.search(r"^vlarge\s+\S+\s+0\s+dc\s+(\S+)", deck, re.MULTILINE).group(1)) == code0.first_large_dbm
    assert float(re.search(r"^alter vlarge dc = (\S+)", deck, re.MULTILINE).group(1)) == code63.first_large_dbm


@pytest.mark.parametrize("text, match", [(None, "missing"), (".param tau=1n\n.param tau=2n\n", "found 2"),
                                         (".param tau=fast\n", "not a number")])
def test_unreadable_tau_fails(tmp_path, text, match):
    deck = tmp_path / "compress.sp"
    if text is not None:
        deck.write_text(text)
    with pytest.raises(MeasurementError, match=match):
        read_tau(deck)


# ---------------------------------------------------------------------------
# Post script
# ---------------------------------------------------------------------------

def write_code(folder, code, cubic, **cut):
    columns = []
    time, *signals = stepped.record(cubic, plans()[code], **cut)
    for signal in signals:
        columns += [time, signal]
    np.savetxt(folder / f"compress_code{code}.txt", np.column_stack(columns), fmt="%.10e")


def test_post_script_reads_both_codes(tmp_path):
    write_code(tmp_path, 0, stepped.cubic_for(14.3, -1.0))
    write_code(tmp_path, 63, stepped.cubic_for(15.6, -1.0))
    found = compress_post.figures(tmp_path)
    assert found["ip1db_ref_dbm"] == pytest.approx(14.3, abs=0.15)
    assert found["ip1db_max_dbm"] == pytest.approx(15.6, abs=0.15)


def test_post_script_fails_on_a_cut_record(tmp_path):
    write_code(tmp_path, 0, stepped.cubic_for(14.3, -1.0))
    write_code(tmp_path, 63, stepped.cubic_for(15.6, -1.0), stop_s=plans()[63].ends()[4])
    with pytest.raises(MeasurementError, match="planned 9 power steps"):
        compress_post.figures(tmp_path)
