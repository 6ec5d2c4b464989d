#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sparams_post.py  chain figures from the 64 written states
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fenstep.measure import state_figures  # noqa: E402
from fenstep.post import run  # noqa: E402
from fenstep.sparams import read_states  # noqa: E402


def figures(folder):
    return state_figures(*read_states(folder))


if __name__ == "__main__":
    sys.exit(run("sparams_post", figures))
