# ---------------------------------------------------------------------------
# measure.py  figures of the fenstep benches and model
# ---------------------------------------------------------------------------
import numpy as np

_integrate = getattr(np, "trapezoid", None) or np.trapz

STEP_DB = 0.5
STATES = 64


class MeasurementError(ValueError):
    """Data that cannot give a figure: a short grid, a swapped port, a missing tone."""


# ---------------------------------------------------------------------------
# Grids
# ---------------------------------------------------------------------------

def planned_frequencies(start=24e9, stop=30e9, step=0.25e9):
    count = int(round((stop - start) / step)) + 1
    return start + step * np.arange(count)


def check_grid(frequency, planned, what="sweep"):
    frequency = np.asarray(frequency, dtype=float)
    planned = np.asarray(planned, dtype=float)
    if frequency.shape != planned.shape or not np.allclose(frequency, planned, rtol=1e-9, atol=1.0):
        have = f"{frequency.size} points" + (f" from {frequency.min():.4g} to {frequency.max():.4g}" if frequency.size else "")
        raise MeasurementError(f"{what}: planned {planned.size} points from {planned[0]:.4g} to {planned[-1]:.4g}, have {have}")


# ---------------------------------------------------------------------------
# Mixed-mode conversion
# ---------------------------------------------------------------------------

# Port order 1 inp, 2 inn, 3 outp, 4 outn; modes d1 d2 c1 c2
_MODES = np.array([[1, -1, 0, 0],
                   [0, 0, 1, -1],
                   [1, 1, 0, 0],
                   [0, 0, 1, 1]]) / np.sqrt(2)


def mixed_mode(single):
    """Sdd and Scc (..., 2, 2) of a single-ended 4-port (..., 4, 4)."""
    single = np.asarray(single, dtype=complex)
    if single.shape[-2:] != (4, 4):
        raise MeasurementError(f"a 4-port needs shape (..., 4, 4), not {single.shape}")
    modal = _MODES @ single @ _MODES.T
    return modal[..., :2, :2], modal[..., 2:, 2:]


def check_port_map(single, reciprocal=False):
    """State 0 of a chain: forward gain well above reverse, and Sdd21 in phase with the same side's S(outp, inp).

    A reciprocal network (the attenuator core alone) has no reverse isolation to check."""
    single = np.asarray(single, dtype=complex)
    differential, _ = mixed_mode(single)
    forward = np.abs(differential[..., 1, 0])
    reverse = np.abs(differential[..., 0, 1])
    if not reciprocal and np.any(forward < 10 ** (20 / 20) * reverse):
        raise MeasurementError("|Sdd21| is not 20 dB above |Sdd12|: input and output look swapped")
    same_side = single[..., 2, 0]
    cross = single[..., 2, 1]
    if np.any(np.abs(same_side) <= np.abs(cross)):
        raise MeasurementError("S(outp, inn) exceeds S(outp, inp): inp and inn look swapped")
    turn = np.angle(differential[..., 1, 0] / same_side, deg=True)
    if np.any(np.abs(turn) > 90):
        raise MeasurementError(f"Sdd21 differs from S(outp, inp) by up to {np.max(np.abs(turn)):.0f} deg")


# ---------------------------------------------------------------------------
# Gain and phase over the states
# ---------------------------------------------------------------------------

def db(value):
    return 20 * np.log10(np.abs(value))


def wrap_degrees(angle):
    return (np.asarray(angle) + 180.0) % 360.0 - 180.0


def gain_error(transmission, step_db=STEP_DB):
    """Gain error (states - 1, F) in dB: |S21,n| - |S21,0| + step*n."""
    transmission = np.asarray(transmission, dtype=complex)
    code = np.arange(transmission.shape[0])[:, None]
    return (db(transmission) - db(transmission[0]))[1:] + step_db * code[1:]


def phase_variation(transmission):
    """Phase of S21,n less that of S21,0, wrapped to +-180 deg, for n >= 1."""
    transmission = np.asarray(transmission, dtype=complex)
    return wrap_degrees(np.angle(transmission[1:] / transmission[0], deg=True))


def rms_over_states(values):
    """RMS over the states at each frequency, and the worst frequency's value."""
    per_frequency = np.sqrt(np.mean(np.square(values), axis=0))
    return per_frequency, float(np.max(per_frequency))


def adjacent_steps(transmission):
    """Attenuation step in dB from code k to code k + 1, shape (states - 1, F), attenuation against code 0."""
    transmission = np.asarray(transmission, dtype=complex)
    attenuation = db(transmission[0]) - db(transmission)
    return np.diff(attenuation, axis=0)


def min_step(frequency, transmission, planned=None):
    """Smallest step between adjacent codes over every frequency, with its lower code and frequency.

    A negative step means that the attenuation falls from code k to k + 1."""
    transmission = np.asarray(transmission, dtype=complex)
    if transmission.ndim != 2 or transmission.shape[0] != STATES:
        raise MeasurementError(f"{STATES} states are planned, the transmission has shape {transmission.shape}")
    check_grid(frequency, planned_frequencies() if planned is None else planned, "frequency grid")
    if transmission.shape[1] != np.size(frequency):
        raise MeasurementError("the transmission and the frequency grid differ in length")
    if not np.all(np.isfinite(transmission)) or np.any(transmission == 0):
        raise MeasurementError("every transmission must be finite and non-zero")
    steps = adjacent_steps(transmission)
    code, index = np.unravel_index(np.argmin(steps), steps.shape)
    return float(steps[code, index]), int(code), float(np.asarray(frequency)[index])


def value_at(frequency, values, at):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency.min() <= at <= frequency.max():
        raise MeasurementError(f"{at:.4g} Hz lies outside the sweep")
    return float(np.interp(at, frequency, np.asarray(values, dtype=float)))


def return_loss(reflection):
    """Return loss in dB, worst over every axis given."""
    return float(-db(np.max(np.abs(reflection))))


def state_figures(frequency, single, planned=None, at=27e9, reciprocal=False):
    """The figures of the sparams bench from single-ended S of every state, shape (64, F, 4, 4)."""
    single = np.asarray(single, dtype=complex)
    if single.ndim != 4 or single.shape[0] != STATES:
        raise MeasurementError(f"{STATES} states are planned, the data holds {single.shape[0] if single.ndim else 0}")
    check_grid(frequency, planned_frequencies() if planned is None else planned, "frequency grid")
    check_port_map(single[0], reciprocal)
    differential, _ = mixed_mode(single)
    return differential_figures(frequency, differential, planned, at)


def differential_figures(frequency, differential, planned=None, at=27e9):
    """The same figures from the differential two-port of every state, shape (64, F, 2, 2)."""
    differential = np.asarray(differential, dtype=complex)
    if differential.ndim != 4 or differential.shape[0] != STATES or differential.shape[2:] != (2, 2):
        raise MeasurementError(f"{STATES} differential two-ports are planned, the data has shape {differential.shape}")
    check_grid(frequency, planned_frequencies() if planned is None else planned, "frequency grid")
    transmission = differential[:, :, 1, 0]
    _, rms_gain = rms_over_states(gain_error(transmission))
    _, rms_phase = rms_over_states(phase_variation(transmission))
    return {
        "rms_gain_error_db": rms_gain,
        "rms_phase_deg": rms_phase,
        "ref_gain_db": value_at(frequency, db(transmission[0]), at),
        "rl_in_min_db": return_loss(differential[:, :, 0, 0]),
        "rl_out_min_db": return_loss(differential[:, :, 1, 1]),
    }


# ---------------------------------------------------------------------------
# Tone amplitude in a transient
# ---------------------------------------------------------------------------

def tone(time, signal, frequency, start, periods):
    """Complex amplitude of one tone over a whole number of periods from start, by trapezoidal projection."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    stop = start + periods / frequency
    if time.size < 2 or time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s is not whole in the record")
    grid = np.linspace(start, stop, int(periods) * 64 + 1)
    sampled = np.interp(grid, time, signal)
    weight = np.exp(-2j * np.pi * frequency * grid)
    return 2 * _integrate(sampled * weight, grid) / (stop - start)


# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------

def check_power_sweep(power_dbm, gains, planned_dbm, steps="power steps"):
    """Power and gain arrays of a stepped sweep that is whole, rising and finite."""
    power_dbm = np.asarray(power_dbm, dtype=float)
    gains = np.asarray(gains)
    planned_dbm = np.asarray(planned_dbm, dtype=float)
    if power_dbm.shape != gains.shape:
        raise MeasurementError("power and gain differ in length")
    if power_dbm.shape != planned_dbm.shape or not np.allclose(power_dbm, planned_dbm, atol=1e-6):
        raise MeasurementError(f"planned {planned_dbm.size} {steps} up to {planned_dbm[-1]:+.1f} dBm, "
                               f"have {power_dbm.size}" + (f" up to {power_dbm[-1]:+.1f} dBm" if power_dbm.size else ""))
    if np.any(np.diff(power_dbm) <= 0) or not np.all(np.isfinite(gains)):
        raise MeasurementError(f"the {steps} must rise and every gain must be finite")
    return power_dbm, gains


def p1db(power_dbm, gain_db, planned_dbm, small_signal_points=3, limit_db=1.0):
    """Input P1dB: the lowest power at which the gain has moved limit_db either way from its small-signal value.

    The first small_signal_points plateaus give the small-signal gain, and the crossing must lie between two
    of the plateaus after them. A P1dB below or above those plateaus fails, because the plateaus run were
    placed wrong, and no bound is given."""
    power_dbm, gain_db = check_power_sweep(power_dbm, gain_db, planned_dbm, "power steps")
    if power_dbm.size < small_signal_points + 2:
        raise MeasurementError(f"{small_signal_points} small-signal plateaus and two more are needed, have {power_dbm.size}")
    # Small-signal gain: linear gain against power, taken to zero power, so a weak cubic term at the
    # lowest plateaus does not shift the reference.
    low_power = 10 ** (power_dbm[:small_signal_points] / 10)
    slope, intercept = np.polyfit(low_power, 10 ** (gain_db[:small_signal_points] / 20), 1)
    if intercept <= 0:
        raise MeasurementError("the small-signal gain does not extrapolate to a positive value")
    reference = 20 * np.log10(intercept)
    moved = np.abs(gain_db - reference)
    first = power_dbm[small_signal_points]
    if np.any(moved[:small_signal_points + 1] >= limit_db):
        raise MeasurementError(f"the gain has moved {limit_db:g} dB by {first:+.1f} dBm: P1dB lies below the plateaus run")
    beyond = np.nonzero(moved[small_signal_points:] >= limit_db)[0]
    if beyond.size == 0:
        raise MeasurementError(f"the gain stays within {limit_db:g} dB from {first:+.1f} to {power_dbm[-1]:+.1f} dBm: "
                               "P1dB lies above the plateaus run")
    index = small_signal_points + beyond[0]
    low, high = moved[index - 1], moved[index]
    share = (limit_db - low) / (high - low)
    return float(power_dbm[index - 1] + share * (power_dbm[index] - power_dbm[index - 1]))


def plateau_gains(time, source, response, frequency, starts, periods):
    """Gain in dB of response against source over each plateau window."""
    return np.array([db(tone(time, response, frequency, start, periods) / tone(time, source, frequency, start, periods))
                     for start in starts])


# ---------------------------------------------------------------------------
# Settling and function
# ---------------------------------------------------------------------------

def worst_weight_error(relative_loss_db, codes, step_db=STEP_DB):
    """Worst |relative loss - step*code| over the non-zero codes."""
    codes = np.asarray(codes)
    relative_loss_db = np.asarray(relative_loss_db, dtype=float)
    if codes.shape != relative_loss_db.shape:
        raise MeasurementError("one relative loss is needed for every code")
    chosen = codes != 0
    if not np.any(chosen):
        raise MeasurementError("no non-zero code was measured")
    return float(np.max(np.abs(relative_loss_db[chosen] - step_db * codes[chosen])))


def settle_error(gain_after_db, settled_db):
    """Worst |gain 20 ns after an edge - settled gain| over the edges."""
    gain_after_db = np.asarray(gain_after_db, dtype=float)
    settled_db = np.asarray(settled_db, dtype=float)
    if gain_after_db.shape != settled_db.shape or gain_after_db.size == 0:
        raise MeasurementError("each edge needs a settled gain of its end code")
    return float(np.max(np.abs(gain_after_db - settled_db)))


# ---------------------------------------------------------------------------
# Stability
# ---------------------------------------------------------------------------

def mu_factor(s):
    """Edwards-Sinsky mu of two-ports (N, 2, 2): the distance from the centre of the Smith chart to the
    nearest unstable source reflection. Above 1 means unconditionally stable."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def worst_mu(single):
    """Smallest mu of the differential and common-mode two-ports of a 4-port (N, 4, 4), and each mode's curve."""
    differential, common = mixed_mode(single)
    mu_dd, mu_cc = mu_factor(differential), mu_factor(common)
    if not (np.all(np.isfinite(mu_dd)) and np.all(np.isfinite(mu_cc))):
        raise MeasurementError("mu is not finite")
    return float(min(mu_dd.min(), mu_cc.min())), mu_dd, mu_cc
