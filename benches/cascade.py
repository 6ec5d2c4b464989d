#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cascade.py  the model's own figures from its blocks
# ---------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def cascade_figures(folder):
    _, chain, _ = bench.characterized(folder)
    return bench.differential_figures(chain.frequency, bench.model.differential_chain(chain))


if __name__ == "__main__":
    sys.exit(bench.run("cascade", cascade_figures, bench.FAILURES))
