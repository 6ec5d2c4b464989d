#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# compress_post.py  input P1dB of codes 0 and 63
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fenstep.compress import PLAN, compression_point  # noqa: E402
from fenstep.measure import MeasurementError  # noqa: E402
from fenstep.transient import read_record  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    try:
        for code, name in ((0, "ip1db_ref_dbm"), (63, "ip1db_max_dbm")):
            time, signals = read_record(folder / f"compress_code{code}.txt", 4)
            value, crossed, gains = compression_point(time, *signals, plan=PLAN)
            how = "1 dB crossing" if crossed else f"bound: the whole sweep to {PLAN.powers()[-1]:+.0f} dBm stayed within 1 dB"
            print(f"code {code}: small-signal gain {gains[0]:.3f} dB, gain at top {gains[-1]:.3f} dB, {how}")
            figures[name] = value
    except MeasurementError as error:
        print(f"compress_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
