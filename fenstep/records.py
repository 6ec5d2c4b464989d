# ---------------------------------------------------------------------------
# records.py  read the files that ngspice wrdata writes
# ---------------------------------------------------------------------------
import numpy as np

from .measure import MeasurementError


def _table(path, columns):
    try:
        table = np.loadtxt(path, ndmin=2)
    except OSError:
        raise MeasurementError(f"{path} is missing") from None
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    if table.shape[1] != columns or table.shape[0] < 2:
        raise MeasurementError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, {columns} columns expected")
    return table


def read_complex(path, vectors):
    """Sweep and complex values (N, vectors): wrdata writes sweep, real, imaginary for each vector."""
    table = _table(path, 3 * vectors)
    sweep = table[:, 0]
    for column in range(3, table.shape[1], 3):
        if not np.array_equal(table[:, column], sweep):
            raise MeasurementError(f"{path}: the vectors disagree on their sweep")
    return sweep, table[:, 1::3] + 1j * table[:, 2::3]


def read_real(path, signals):
    """Time and each real signal: wrdata writes time, value for each signal."""
    table = _table(path, 2 * signals)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, [table[:, 2 * index + 1] for index in range(signals)]
