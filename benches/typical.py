#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# typical.py  figures at tt against their limits
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fenstep.measure import MeasurementError  # noqa: E402
from fenstep.runs import read_table  # noqa: E402

COLUMNS = (("row", "Row"), ("limit", "Limit"), ("worst", "tt"), ("unit", "Unit"), ("status", "Status"))


def main(folder):
    try:
        rows = read_table(Path(folder) / "spec" / "table.md")
    except MeasurementError as error:
        print(f"typical: {error}", file=sys.stderr)
        return 1
    shown = [row for row in rows if row["where"] == "tt" and row["worst"]]
    if not shown:
        print(f"typical: no row of {folder} has a figure at tt", file=sys.stderr)
        return 1
    widths = [max(len(title), *(len(row[key]) for row in shown)) for key, title in COLUMNS]
    print("  ".join(title.ljust(width) for (_, title), width in zip(COLUMNS, widths)).rstrip())
    for row in shown:
        print("  ".join(row[key].ljust(width) for (key, _), width in zip(COLUMNS, widths)).rstrip())
    left = [row["row"] for row in rows if row not in shown]
    if left:
        print(f"no figure at tt: {'; '.join(left)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/typical"))
