#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cascade.py  the model's own figures from its blocks
# ---------------------------------------------------------------------------
import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        _, chain, _ = bench.characterized(folder)
        figures = bench.differential_figures(chain.frequency, bench.model.differential_chain(chain))
    except bench.FAILURES as error:
        print(f"cascade: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
