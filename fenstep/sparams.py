# ---------------------------------------------------------------------------
# sparams.py  read the 4-port records of the sparams bench
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from .measure import STATES, MeasurementError
from .records import read_complex

PORTS = 4


def state_file(folder, code):
    """sp_B5B4B3B2B1B0, bit 5 first, as the bench's nested loops name it."""
    return Path(folder) / f"sp_{code:06b}"


def read_record(path):
    """Frequency and single-ended S (F, 4, 4) from one wrdata file of the 16 vectors S_i_j, row by row."""
    frequency, values = read_complex(path, PORTS * PORTS)
    return frequency, values.reshape(-1, PORTS, PORTS)


def read_states(folder):
    """Frequency and S of every state, shape (64, F, 4, 4); every state must be there on one grid."""
    records = []
    for code in range(STATES):
        path = state_file(folder, code)
        if not path.exists():
            raise MeasurementError(f"state {code} has no record ({path.name})")
        records.append(read_record(path))
    frequency = records[0][0]
    for code, (other, _) in enumerate(records):
        if other.shape != frequency.shape or not np.array_equal(other, frequency):
            raise MeasurementError(f"state {code} was swept on another grid")
    return frequency, np.stack([single for _, single in records])


def write_record(path, frequency, single):
    """The wrdata layout: for each S_i_j in row order, frequency, real and imaginary parts."""
    columns = []
    for row in range(PORTS):
        for column in range(PORTS):
            value = single[:, row, column]
            columns += [frequency, value.real, value.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
