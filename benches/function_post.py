#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# function_post.py  bit-weight error of the stepped chain
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fenstep.measure import worst_weight_error  # noqa: E402
from fenstep.post import run  # noqa: E402
from fenstep.records import read_real  # noqa: E402
from fenstep.transient import TONE_HZ, differential_gain_db  # noqa: E402

CODES = [0, 1, 2, 4, 8, 16, 32, 63]
STEP_S = 4.5e-9
WINDOW_PERIODS = 4


def figures(folder):
    time, signals = read_real(folder / "function.txt", 4)
    start_offset = STEP_S - 0.05e-9 - WINDOW_PERIODS / TONE_HZ
    gains = [differential_gain_db(time, *signals, index * STEP_S + start_offset, WINDOW_PERIODS)
             for index in range(len(CODES))]
    relative = [gains[0] - gain for gain in gains]
    found = {f"relative_loss_code{code}_db": loss for code, loss in zip(CODES, relative)}
    found["max_state_error_db"] = worst_weight_error(relative, CODES)
    return found


if __name__ == "__main__":
    sys.exit(run("function_post", figures))
