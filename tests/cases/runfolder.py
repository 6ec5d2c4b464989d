# ---------------------------------------------------------------------------
# runfolder.py  signoff run folders of known content
# ---------------------------------------------------------------------------
# The layout follows what signoff sim --out writes: spec/BENCH/POINT/ with
# cells.spice in every point, and spec/values.csv beside the benches.
import numpy as np
import pad

from fenstep.measure import STATES, planned_frequencies
from fenstep.sparams import state_file, write_record

EXTRACTED = "* The cells of bench {bench}\n* atten_cells, extracted by the project\n.subckt atten_cells a b\n.ends\n"
SCHEMATIC = "* The cells of bench {bench}\n.subckt atten_cells a b\n.ends\n"

VALUES = """row,where,value,unit,netlist
rms_gain_error,tt,0.29,dB,configured
rms_gain_error,slow_hot,0.23,dB,configured
rms_gain_error,fast_cold,0.33,dB,configured
rms_gain_error_mismatch,tt sample 1,0.31,dB,configured
rms_gain_error_mismatch,fast_cold sample 3,0.45,dB,configured
rms_gain_error_mismatch,fast_cold sample 4,0.40,dB,configured
ref_gain,tt,-1.0,dB,configured
ref_gain,slow_hot,-3.8,dB,configured
ref_gain,fast_cold,0.7,dB,configured
power,tt,13.8,mW,configured
"""


def point(run, bench, name, extracted=True):
    folder = run / "spec" / bench / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text((EXTRACTED if extracted else SCHEMATIC).format(bench=bench))
    return folder


def sparams_point(run, name, slope=0.0, frequency=None, wiring="1"):
    """The 64 state records of the resistive pad in one point of the sparams bench, and its log's wiring line."""
    folder = point(run, "sparams", name)
    (folder / "run.log").write_text(f"wiring_values = {wiring}\nstates_written = 64\n")
    frequency = planned_frequencies() if frequency is None else frequency
    single = pad.single_ended(frequency, slope)
    for code in range(STATES):
        write_record(state_file(folder, code), frequency, single[code])
    return folder, frequency, single


def values(run, text=VALUES):
    (run / "spec").mkdir(parents=True, exist_ok=True)
    (run / "spec" / "values.csv").write_text(text)


def wrdata(path, time, *signals):
    """A real record as wrdata writes it: time and value for each signal."""
    np.savetxt(path, np.column_stack([column for signal in signals for column in (time, signal)]), fmt="%.12e")
