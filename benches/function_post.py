#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# function_post.py  bit-weight error of the stepped chain
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fenstep.measure import MeasurementError, worst_weight_error  # noqa: E402
from fenstep.transient import TONE_HZ, differential_gain_db, read_record  # noqa: E402

CODES = [0, 1, 2, 4, 8, 16, 32, 63]
STEP_S = 4.5e-9
WINDOW_PERIODS = 4


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, (source_p, source_n, output_p, output_n) = read_record(folder / "function.txt", 4)
        start_offset = STEP_S - 0.05e-9 - WINDOW_PERIODS / TONE_HZ
        gains = [differential_gain_db(time, source_p, source_n, output_p, output_n, index * STEP_S + start_offset, WINDOW_PERIODS)
                 for index in range(len(CODES))]
        relative = [gains[0] - gain for gain in gains]
        worst = worst_weight_error(relative, CODES)
    except MeasurementError as error:
        print(f"function_post: {error}", file=sys.stderr)
        return 1
    for code, loss in zip(CODES, relative):
        print(f"relative_loss_code{code}_db = {loss:.4f}")
    print(f"max_state_error_db = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
