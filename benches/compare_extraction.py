#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# compare_extraction.py  merged core against Magic's, core bench at tt
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.core_post import figures  # noqa: E402
from fenstep.measure import MeasurementError  # noqa: E402

# how far the merged netlist may stand from Magic's, every finger apart
AGREEMENT = {
    "core_loss_ref_db":       0.05,
    "core_rms_gain_error_db": 0.02,
    "core_rms_phase_deg":     0.2,
}
SHOWN = ("core_loss_ref_db", "core_rms_gain_error_db", "core_rms_phase_deg", "core_rl_in_min_db", "core_rl_out_min_db")


def compare(folders):
    """Figures of each named run folder, and the agreement of 'merged' with 'apart'."""
    found = {name: figures(Path(folder)) for name, folder in folders.items()}
    for name in ("apart", "merged"):
        if name not in found:
            raise MeasurementError(f"no {name} run to compare")
    misses = [f"{key} differs by {abs(found['merged'][key] - found['apart'][key]):.4g} (at most {limit})"
              for key, limit in AGREEMENT.items() if abs(found["merged"][key] - found["apart"][key]) > limit]
    return found, misses


def main(argv):
    folders = dict(word.split("=", 1) for word in argv[1:] if "=" in word)
    if len(folders) != len(argv) - 1 or not folders:
        print("usage: compare_extraction.py NAME=RUN_FOLDER ...", file=sys.stderr)
        return 2
    try:
        found, misses = compare(folders)
    except MeasurementError as error:
        print(f"compare_extraction: {error}", file=sys.stderr)
        return 1
    print(f"{'netlist':<10}" + "".join(f"{key:>24}" for key in SHOWN))
    for name, values in found.items():
        print(f"{name:<10}" + "".join(f"{values[key]:>24.4f}" for key in SHOWN))
    for miss in misses:
        print(f"merged against apart: {miss}")
    print("merged against apart: " + ("agree" if not misses else "differ"))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
