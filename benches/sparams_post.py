#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sparams_post.py  chain figures from the 64 written states
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fenstep.measure import min_step, mixed_mode, state_figures  # noqa: E402
from fenstep.post import run  # noqa: E402
from fenstep.sparams import read_states  # noqa: E402


def figures(folder):
    frequency, single = read_states(folder)
    found = state_figures(frequency, single)
    step, code, at = min_step(frequency, mixed_mode(single)[0][:, :, 1, 0])
    print(f"smallest step {step:.4f} dB, code {code} to {code + 1} at {at / 1e9:.2f} GHz")
    found["min_step_db"] = step
    return found


if __name__ == "__main__":
    sys.exit(run("sparams_post", figures))
