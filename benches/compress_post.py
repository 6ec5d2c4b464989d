#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# compress_post.py  input P1dB of codes 0 and 63
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fenstep.compress import PLAN, compression_point  # noqa: E402
from fenstep.post import run  # noqa: E402
from fenstep.records import read_real  # noqa: E402

CODES = ((0, "ip1db_ref_dbm"), (63, "ip1db_max_dbm"))


def figures(folder):
    found = {}
    for code, name in CODES:
        time, signals = read_real(folder / f"compress_code{code}.txt", 4)
        value, crossed, gains = compression_point(time, *signals, plan=PLAN)
        how = "1 dB crossing" if crossed else f"bound: the whole sweep to {PLAN.powers()[-1]:+.0f} dBm stayed within 1 dB"
        print(f"code {code}: small-signal gain {gains[0]:.3f} dB, gain at top {gains[-1]:.3f} dB, {how}")
        found[name] = value
    return found


if __name__ == "__main__":
    sys.exit(run("compress_post", figures))
