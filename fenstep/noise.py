# ---------------------------------------------------------------------------
# noise.py  noise waves of two-ports and their cascade
# ---------------------------------------------------------------------------
import numpy as np

from .measure import MeasurementError, mixed_mode

BOLTZMANN = 1.380649e-23
T0 = 290.0
KELVIN = 273.15


class NoiseError(MeasurementError):
    """Noise data that the cascade cannot use."""


# ---------------------------------------------------------------------------
# Noise-wave correlation matrices
# ---------------------------------------------------------------------------
# A noisy n-port is b = S a + c. C = <c c^H> in W/Hz, one-sided, so a
# matched resistor at T delivers kT.

def bosma(s, temperature):
    """C of a passive network at one physical temperature in kelvin, kT (I - S S^H)."""
    s = np.asarray(s, dtype=complex)
    identity = np.eye(s.shape[-1])
    return BOLTZMANN * temperature * (identity - s @ np.conj(np.swapaxes(s, -1, -2)))


def from_outputs(first, second, total, quadrature, impedance):
    """C of a two-port from four output noise densities in V/sqrt(Hz), both ports in noiseless matched loads.

    first and second are the port voltages v1 and v2, total is v1 + v2 and quadrature is v1 + j v2. With
    c = v / sqrt(Z): |c1 + c2|^2 = C11 + C22 + 2 Re C12 and |c1 + j c2|^2 = C11 + C22 + 2 Im C12."""
    values = np.array([first, second, total, quadrature], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise NoiseError(f"output noise densities {values} are not all finite and positive")
    c11, c22, summed, turned = values ** 2 / impedance
    c12 = (summed - c11 - c22) / 2 + 1j * (turned - c11 - c22) / 2
    if abs(c12) ** 2 > c11 * c22 * (1 + 1e-3):
        raise NoiseError(f"cross term {c12:.4g} exceeds the geometric mean of {c11:.4g} and {c22:.4g}")
    return np.array([[c11, c12], [np.conj(c12), c22]])


# ---------------------------------------------------------------------------
# Cascade
# ---------------------------------------------------------------------------

def connect(first, second):
    """(S, C) of two noisy two-ports in series, port 2 of first wired to port 1 of second.

    Waves are ordered outer ports (first 1, second 2), then wired ports (first 2, second 1). The wired
    incident waves are a_i = P b_i with P swapping the pair, which gives S = S_ee + S_ei (P - S_ii)^-1 S_ie
    and outer noise waves T c with T = [I, S_ei (P - S_ii)^-1]."""
    (s_a, c_a), (s_b, c_b) = first, second
    s_a, s_b = np.asarray(s_a, dtype=complex), np.asarray(s_b, dtype=complex)
    shape = np.broadcast_shapes(s_a.shape[:-2], s_b.shape[:-2])
    zero = np.zeros(shape, dtype=complex)

    def matrix(rows):
        return np.stack([np.stack([np.broadcast_to(value, shape) for value in row], axis=-1) for row in rows], axis=-2)

    s_ee = matrix([[s_a[..., 0, 0], zero], [zero, s_b[..., 1, 1]]])
    s_ei = matrix([[s_a[..., 0, 1], zero], [zero, s_b[..., 1, 0]]])
    s_ie = matrix([[s_a[..., 1, 0], zero], [zero, s_b[..., 0, 1]]])
    s_ii = matrix([[s_a[..., 1, 1], zero], [zero, s_b[..., 0, 0]]])
    swap = np.array([[0, 1], [1, 0]])
    feed = s_ei @ np.linalg.inv(swap - s_ii)
    s = s_ee + feed @ s_ie

    # waves a1, b2, a2, b1 of the two blocks
    order = np.zeros(shape + (4, 4), dtype=complex)
    for block, (outer, inner) in ((np.asarray(c_a), (0, 2)), (np.asarray(c_b), (3, 1))):
        for row, place_row in enumerate((outer, inner)):
            for column, place_column in enumerate((outer, inner)):
                order[..., place_row, place_column] = block[..., row, column]
    transfer = np.concatenate([np.broadcast_to(np.eye(2), shape + (2, 2)), feed], axis=-1)
    return s, transfer @ order @ np.conj(np.swapaxes(transfer, -1, -2))


def cascade(blocks):
    """(S, C) of noisy two-ports in line order."""
    if not blocks:
        raise NoiseError("no blocks to cascade")
    whole = blocks[0]
    for block in blocks[1:]:
        whole = connect(whole, block)
    return whole


def noise_figure_db(s, c):
    """Noise figure at a matched source at T0: F = 1 + C22 / (k T0 |S21|^2)."""
    s, c = np.asarray(s), np.asarray(c)
    gain = np.abs(s[..., 1, 0]) ** 2
    if np.any(gain <= 0):
        raise NoiseError("a two-port without forward gain has no noise figure")
    return 10 * np.log10(1 + np.real(c[..., 1, 1]) / (BOLTZMANN * T0 * gain))


# ---------------------------------------------------------------------------
# Chain in the reference state
# ---------------------------------------------------------------------------

def reference_chain(chain, cells, amplifier, temperature, index):
    """(S, C) of every block at frequency index, differential at 100 ohm, code 0.

    cells[k] and amplifier are measured correlation matrices. Coils and the wire load are passive at the
    blocks' temperature in kelvin. Mode conversion is left out, as in the model's S cascade."""
    if len(cells) != len(chain.cells):
        raise NoiseError(f"noise of {len(cells)} cells for a line of {len(chain.cells)}")
    # elements run coil, cell, coil, ..., cell, coil, then the wire load and the amplifier
    measured = {2 * position + 1: noise for position, noise in enumerate(cells)}
    measured[2 * len(chain.cells) + 2] = amplifier
    blocks = []
    for position, single in enumerate(chain.elements(0)):
        differential = mixed_mode(single[index])[0]
        noise = measured[position] if position in measured else bosma(differential, temperature)
        blocks.append((differential, np.asarray(noise, dtype=complex)))
    return blocks


def chain_figures(chain, cells, amplifier, temperature, index):
    """Noise figures of the chain, the core (coils and cells) and the amplifier, and the core's loss."""
    blocks = reference_chain(chain, cells, amplifier, temperature, index)
    core = 2 * len(chain.cells) + 1
    core_s, core_c = cascade(blocks[:core])
    return {"nf_db": float(noise_figure_db(*cascade(blocks))),
            "nf_core_db": float(noise_figure_db(core_s, core_c)),
            "nf_amp_db": float(noise_figure_db(*blocks[-1])),
            "core_loss_db": float(-20 * np.log10(abs(core_s[1, 0]))),
            "amp_gain_db": float(20 * np.log10(abs(blocks[-1][0][1, 0])))}


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def read_point(path, columns):
    """The single row that wrdata writes for a one-frequency run."""
    try:
        text = open(path).read()
    except OSError:
        raise NoiseError(f"{path} is missing") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != 1 or len(rows[0]) != columns:
        raise NoiseError(f"{path}: {len(rows)} rows, one row of {columns} columns expected")
    try:
        values = np.array([float(value) for value in rows[0]])
    except ValueError:
        raise NoiseError(f"{path}: unreadable row {rows[0]}") from None
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: a value is not finite")
    return values


def read_density(path, frequency):
    """Output noise density in V/sqrt(Hz) from wrdata of onoise_spectrum."""
    at, density = read_point(path, 2)
    if abs(at - frequency) > 1.0:
        raise NoiseError(f"{path}: run at {at:.6g} Hz, {frequency:.6g} Hz expected")
    if density < 0:
        raise NoiseError(f"{path}: negative noise density {density}")
    return density


def read_voltages(path, frequency, count):
    """Complex node voltages from wrdata of count AC vectors at one frequency."""
    row = read_point(path, 3 * count)
    if np.any(np.abs(row[0::3] - frequency) > 1.0):
        raise NoiseError(f"{path}: run at {row[0]:.6g} Hz, {frequency:.6g} Hz expected")
    return row[1::3] + 1j * row[2::3]
