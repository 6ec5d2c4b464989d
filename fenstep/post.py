# ---------------------------------------------------------------------------
# post.py  common frame of the bench post scripts
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from .measure import MeasurementError


def run(name, figures_of, failures=(MeasurementError,)):
    """Print the figures that figures_of(run folder) returns, as 'name = value'.

    Missing or broken data, or any other error of failures, ends the script with exit status 1, so the
    sign-off counts the run as failed."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = figures_of(folder)
    except failures as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
