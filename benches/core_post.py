#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core_post.py  attenuator core figures from the 64 written states
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fenstep.measure import state_figures  # noqa: E402
from fenstep.post import run  # noqa: E402
from fenstep.sparams import read_states  # noqa: E402


def figures(folder):
    found = state_figures(*read_states(folder), reciprocal=True)
    return {
        "core_rms_gain_error_db": found["rms_gain_error_db"],
        "core_rms_phase_deg":     found["rms_phase_deg"],
        "core_loss_ref_db":       -found["ref_gain_db"],
        "core_rl_in_min_db":      found["rl_in_min_db"],
        "core_rl_out_min_db":     found["rl_out_min_db"],
    }


if __name__ == "__main__":
    sys.exit(run("core_post", figures))
