#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sync_core.py  drawn feeds and coils into atten_core.spice
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "spice" / "atten_core.spice"
DRAWN = ROOT / "build" / "layout" / "feed_lines.spice"
PORT = re.compile(r"^\* [ab]\d[pn]: .*undrawn$")


def blocks(text):
    """Feed lines with their comments, coil lines, and the xfed instance of the layout's file."""
    feeds, coils, fed = [], [], []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("xfed") or (fed and line.startswith("+")):
            fed.append(line)
        elif line.startswith("xf"):
            if index and PORT.match(lines[index - 1]):
                feeds.append(lines[index - 1])
            feeds.append(line)
        elif line.startswith("xl"):
            coils.append(line)
    if not feeds or not fed:
        raise SystemExit(f"sync_core: no feed lines or no xfed instance in {DRAWN}")
    return feeds, coils, fed


def main():
    if not DRAWN.is_file():
        raise SystemExit(f"sync_core: {DRAWN} missing, run make layout")
    feeds, coils, fed = blocks(DRAWN.read_text())
    core = CORE.read_text().splitlines()

    # feed lines inside atten_fed
    first = next(i for i, line in enumerate(core) if PORT.match(line) or (line.startswith("xf") and not line.startswith("xfed")))
    last = max(i for i, line in enumerate(core) if line.startswith("xf") and not line.startswith("xfed"))
    core[first:last + 1] = feeds

    # coils and xfed inside atten_core
    coil_rows = [i for i, line in enumerate(core) if line.startswith("xl")]
    start = next(i for i, line in enumerate(core) if line.startswith("xfed"))
    end = start + 1
    while end < len(core) and core[end].startswith("+"):
        end += 1
    core[start:end] = fed

    # coils go where they stood, or just above the cells' instance
    if coil_rows:
        core[coil_rows[0]:coil_rows[-1] + 1] = coils
    elif coils:
        core[start:start] = coils + [""]
    CORE.write_text("\n".join(core) + "\n")
    print(f"sync_core: {len([f for f in feeds if f.startswith('xf')])} feeds, {len(coils)} coils")


if __name__ == "__main__":
    sys.exit(main())
