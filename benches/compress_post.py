#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# compress_post.py  input P1dB of codes 0 and 63
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fenstep.compress import compression_point, plans, read_tau  # noqa: E402
from fenstep.post import run  # noqa: E402
from fenstep.records import read_real  # noqa: E402

CODES = ((0, "ip1db_ref_dbm"), (63, "ip1db_max_dbm"))
DECK = ROOT / "benches" / "compress.sp"


def figures(folder, deck=DECK):
    plan_of = plans(read_tau(deck))
    found = {}
    for code, name in CODES:
        plan = plan_of[code]
        time, signals = read_real(folder / f"compress_code{code}.txt", 4)
        value, gains = compression_point(time, *signals, plan=plan)
        moved = ", ".join(f"{power:+.0f} dBm {gain - gains[0]:+.3f}" for power, gain in zip(plan.powers(), gains))
        print(f"code {code}: gain at {plan.first_small_dbm:+.0f} dBm {gains[0]:.3f} dB, change {moved} dB")
        found[name] = value
    return found


if __name__ == "__main__":
    sys.exit(run("compress_post", figures))
