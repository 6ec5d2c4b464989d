#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# settle_post.py  gain 20 ns after each edge against its end code
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fenstep.measure import MeasurementError, settle_error  # noqa: E402
from fenstep.post import run  # noqa: E402
from fenstep.records import read_real  # noqa: E402
from fenstep.transient import TONE_HZ, differential_gain_db, differential_tone  # noqa: E402

EDGES = [(31, 32), (32, 31), (0, 63), (63, 0)]
EDGE_S = 0.5e-9
AFTER_S = 20e-9
WINDOW_PERIODS = 4

# The static runs keep the edge runs' timing, so both are read in the same window.
STATIC_START_S = EDGE_S + AFTER_S

# The two halves of the window must see the same tone within this share.
STEADY_SHARE = 1e-3


def gain(path, start):
    time, signals = read_real(path, 4)
    half = WINDOW_PERIODS // 2
    early = differential_tone(time, *signals[:2], start, half)
    late = differential_tone(time, *signals[:2], start + half / TONE_HZ, half)
    if abs(early) == 0 or abs(abs(late) / abs(early) - 1) > STEADY_SHARE:
        raise MeasurementError(f"{path.name}: the source tone is not steady in the window from {start:.4g} s")
    return differential_gain_db(time, *signals, start, WINDOW_PERIODS, TONE_HZ)


def figures(folder):
    after, settled = [], []
    for start, end in EDGES:
        after.append(gain(folder / f"settle_edge_{start}_{end}.txt", EDGE_S + AFTER_S))
        settled.append(gain(folder / f"settle_static_{end}.txt", STATIC_START_S))
        print(f"edge {start} to {end}: {after[-1]:.4f} dB at 20 ns, {settled[-1]:.4f} dB settled")
    return {"settle_error_db": settle_error(after, settled)}


if __name__ == "__main__":
    sys.exit(run("settle_post", figures))
