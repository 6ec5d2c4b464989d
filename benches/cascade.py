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


AT_27 = 27e9


def cascade_figures(folder):
    _, chain, _ = bench.characterized(folder)
    figures = bench.differential_figures(chain.frequency, bench.model.differential_chain(chain))

    # the amplifier block's own gain, the figure a slip in da moves first
    index = int(abs(chain.frequency - AT_27).argmin())
    if abs(chain.frequency[index] - AT_27) > 1e6:
        raise bench.MeasurementError("the block runs have no 27 GHz point")
    figures["amp_gain_db"] = float(bench.db(abs(bench.mixed_mode(chain.amplifier)[0][index, 1, 0])))
    return figures


if __name__ == "__main__":
    sys.exit(bench.run("cascade", cascade_figures, bench.FAILURES))
