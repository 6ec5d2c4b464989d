#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sparams_post.py  chain figures from the 64 written states
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fenstep.measure import MeasurementError, state_figures  # noqa: E402
from fenstep.sparams import read_states  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequency, single = read_states(folder)
        figures = state_figures(frequency, single)
    except (MeasurementError, OSError) as error:
        print(f"sparams_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
