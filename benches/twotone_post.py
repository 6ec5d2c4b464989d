#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# twotone_post.py  IIP3 of code 0 from the IM3 products
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fenstep.distortion import two_tone_iip3  # noqa: E402
from fenstep.measure import MeasurementError  # noqa: E402
from fenstep.post import run  # noqa: E402
from fenstep.records import read_real  # noqa: E402

DECK = ROOT / "benches" / "twotone.sp"
KEYS = ("flow", "fhigh", "tp", "span", "pmin", "pstep", "nstep")


def plan(text):
    """The numbers of the deck's first .param line."""
    match = re.search(r"^\.param\s+(.*)$", text, re.M | re.I)
    if not match:
        raise MeasurementError(f"{DECK.name} has no .param line")
    values = dict(re.findall(r"(\w+)=([-+\d.eE]+)(?=\s|$)", match.group(1)))
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise MeasurementError(f"{DECK.name}: .param lacks {', '.join(missing)}")
    return {key: float(values[key]) for key in KEYS}


def figures(folder):
    numbers = plan(DECK.read_text())
    time, (source_p, source_n, output_p, output_n) = read_real(folder / "twotone_code0.txt", 4)
    levels = []
    for index in range(int(numbers["nstep"])):
        power = numbers["pmin"] + index * numbers["pstep"]
        start = (index + 1) * numbers["tp"] - numbers["span"]
        low, high, worst = two_tone_iip3(time, source_p, source_n, output_p, output_n,
                                         numbers["flow"], numbers["fhigh"], start, numbers["span"], power)
        print(f"{power:+.1f} dBm a tone: IIP3 {low:+.2f} dBm below, {high:+.2f} dBm above")
        levels.append((power, low, high, worst))

    # IM3 slope from the lowest to the highest level, 3 for a cubic
    (first, first_low, first_high, _), (last, last_low, last_high, _) = levels[0], levels[-1]
    rise = last - first
    slopes = [3 - 2 * (last_iip3 - first_iip3) / rise for first_iip3, last_iip3 in ((first_low, last_low), (first_high, last_high))]
    # the lowest level is the nearest to the model's small-signal cubic term
    return {"iip3_dbm": levels[0][3],
            "iip3_spread_db": float(np.ptp([level[3] for level in levels])),
            "im3_slope": float(np.mean(slopes))}


if __name__ == "__main__":
    sys.exit(run("twotone_post", figures))
