#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# runtimes.py  time of each bench run against its budget
# ---------------------------------------------------------------------------
# A run's time is taken from its folder: the deck (or a command bench's
# header) is written as it starts and the log last written as it ends. Each
# ngspice run has one thread, so on an unloaded core this is its CPU time.
# Budgets are the design plan's. The compress budget is for large plateaus
# of 5 ns (gate time constant 1 ns) and halves with them.
import sys
from pathlib import Path

BUDGET_S = {
    "sparams": 120,
    "compress": 960,
    "settle": 360,
    "function": 360,
    "power": 90,
    "stability": 90,
    "loop": 90,
    "model": 360,
}


def main(folder):
    runs = [(deck, deck.with_name("run.log")) for deck in Path(folder).glob("spec/*/*/run.sp")]
    runs += [(header, header.with_name("command.log")) for header in Path(folder).glob("spec/*/*/header.spice")]
    if not runs:
        print(f"runtimes: no runs under {folder}/spec", file=sys.stderr)
        return 1
    worst = {}
    for deck, log in sorted(runs):
        if not log.exists():
            print(f"runtimes: {log} is missing", file=sys.stderr)
            return 1
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        bench = deck.parent.parent.name
        worst[bench] = max(worst.get(bench, 0.0), seconds)
    print(f"{'bench':<12}{'longest run (s)':>16}{'budget (s)':>12}")
    for bench, seconds in sorted(worst.items()):
        budget = BUDGET_S.get(bench)
        mark = "" if budget is None or seconds <= budget else "  over budget"
        print(f"{bench:<12}{seconds:>16.0f}{'' if budget is None else budget:>12}{mark}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/fenstep"))
