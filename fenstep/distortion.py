# ---------------------------------------------------------------------------
# distortion.py  cell compression, cascaded P1dB and IIP3
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .measure import MeasurementError, check_power_sweep, mixed_mode, tone

P1DB_LIMIT_DB = 1.0
FIT_LIMIT = 0.02
FIT_POINTS = 5
FIT_RESIDUAL = 0.01


# ---------------------------------------------------------------------------
# Power and waves
# ---------------------------------------------------------------------------

def emf_amplitude(power_dbm, impedance=100.0):
    """Peak differential EMF whose available power into impedance is power_dbm."""
    return np.sqrt(8 * impedance * 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10))


def watts(power_dbm):
    return 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10)


def dbm(power_w):
    return 10 * np.log10(np.asarray(power_w, dtype=float) / 1e-3)


# ---------------------------------------------------------------------------
# Stepped-power record
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Plateaus:
    """Tone plateaus of one transient. Each plateau ramps from the last level over its first ramp_periods
    (smoothstep in dB) and is measured over its last window_periods."""

    frequency: float = 27e9
    first_dbm: float = -5.0
    step_db: float = 2.0
    steps: int = 14
    periods_each: int = 6
    ramp_periods: int = 1
    window_periods: int = 4

    def powers(self):
        return self.first_dbm + self.step_db * np.arange(self.steps)

    def windows(self):
        period = 1 / self.frequency
        return (self.periods_each * (np.arange(self.steps) + 1) - self.window_periods) * period

    def stop(self):
        return self.steps * self.periods_each / self.frequency


CELL_PLAN = Plateaus()


def plateau_gains(time, emf_p, emf_n, out_p, out_n, plan=CELL_PLAN):
    """Complex differential gain b/a of every plateau: twice the output voltage over the EMF, 100 ohm ports.

    Every planned window must lie whole in the record."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[-1] < plan.stop() - 1e-15:
        last = time[-1] if time.size else 0.0
        raise MeasurementError(f"the record stops at {last:.4g} s, the plan at {plan.stop():.4g} s")
    emf = np.asarray(emf_p, dtype=float) - np.asarray(emf_n, dtype=float)
    out = np.asarray(out_p, dtype=float) - np.asarray(out_n, dtype=float)
    gains = []
    for power, start in zip(plan.powers(), plan.windows()):
        source = tone(time, emf, plan.frequency, start, plan.window_periods)
        expected = emf_amplitude(power)
        if not 0.9 * expected < abs(source) < 1.1 * expected:
            raise MeasurementError(f"the EMF at {power:+.1f} dBm has amplitude {abs(source):.4g} V, "
                                   f"{expected:.4g} V planned")
        gains.append(2 * tone(time, out, plan.frequency, start, plan.window_periods) / source)
    return np.array(gains)


# ---------------------------------------------------------------------------
# Cubic term of one cell
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Cubic:
    """g(P) = g0 (1 + c P + d P^2), P the available input power in watts, c and d complex."""

    g0: complex
    c: complex
    d: complex
    points: int
    residual: float

    def ratio(self, power_w):
        power_w = np.asarray(power_w, dtype=float)
        return 1 + self.c * power_w + self.d * power_w ** 2

    def iip3_dbm(self):
        return float(iip3_dbm(self.c))


def fit_cubic(power_dbm, gains, planned_dbm, limit=FIT_LIMIT, minimum=FIT_POINTS):
    """Cubic and fifth-order terms of a compression curve by complex least squares on g0, g0 c and g0 d.

    The fit takes the plateaus from the lowest up to the last one whose gain lies within limit of the
    lowest plateau's (0.02 is about 0.17 dB). The switch stacks bend sharply near 1 dB, so a fit that
    reached into the bend would no longer give the small-signal cubic term. The whole planned sweep must
    be there."""
    power_dbm, gains = check_power_sweep(power_dbm, np.asarray(gains, dtype=complex), planned_dbm, "plateaus")
    if np.any(gains == 0):
        raise MeasurementError("every gain of the plateaus must be non-zero")

    moved = np.abs(gains / gains[0] - 1)
    outside = np.nonzero(moved > limit)[0]
    used = outside[0] if outside.size else gains.size
    if used < minimum:
        raise MeasurementError(f"only {used} plateaus lie within {limit:.2f} of the lowest gain, {minimum} needed")

    power_w = watts(power_dbm[:used])
    basis = np.stack([np.ones_like(power_w), power_w, power_w ** 2], axis=1).astype(complex)
    solution, *_ = np.linalg.lstsq(basis, gains[:used], rcond=None)
    g0, g1, g2 = solution
    if abs(g0) == 0:
        raise MeasurementError("the fit has no small-signal gain")
    residual = float(np.max(np.abs(basis @ solution - gains[:used])) / abs(g0))
    if residual > FIT_RESIDUAL:
        raise MeasurementError(f"the fit misses a plateau by {residual:.3g} of the gain")
    return Cubic(complex(g0), complex(g1 / g0), complex(g2 / g0), int(used), residual)


def iip3_dbm(cubic_term):
    """Two-tone IIP3 per tone, in dBm, of a single-tone cubic term c in 1/W.

    A bandpass cubic y = g0 x (1 + c |x|^2) gives each tone of power P an IM3 product of g0 c P^(3/2),
    so IM3 meets the fundamental at P = 1/|c|. For y = a1 x + a3 x^3 this is 4 a1 / (3 a3) on the amplitude."""
    size = abs(complex(cubic_term))
    if size == 0:
        raise MeasurementError("a zero cubic term has no intercept")
    return float(dbm(1 / size))


# ---------------------------------------------------------------------------
# Linear cascade at one frequency
# ---------------------------------------------------------------------------

def cascade(left, right):
    """Two-port S of left followed by right."""
    loop = 1 - left[1, 1] * right[0, 0]
    return np.array([[left[0, 0] + left[0, 1] * left[1, 0] * right[0, 0] / loop, left[0, 1] * right[0, 1] / loop],
                     [left[1, 0] * right[1, 0] / loop, right[1, 1] + right[0, 1] * right[1, 0] * left[1, 1] / loop]])


def incident_waves(twoports, positions):
    """Wave entering the block at each of positions for a unit available wave at the input, every block
    loaded by the rest of the line and the last one by a matched port, and the line's transmission."""
    twoports = [np.asarray(block, dtype=complex) for block in twoports]
    if not twoports or any(block.shape != (2, 2) for block in twoports):
        raise MeasurementError("the line needs 2x2 two-ports")
    through = np.array([[0, 1], [1, 0]], dtype=complex)
    prefix = [through]
    for block in twoports:
        prefix.append(cascade(prefix[-1], block))
    suffix = [through]
    for block in reversed(twoports):
        suffix.append(cascade(block, suffix[-1]))
    suffix = suffix[::-1]
    waves = []
    for position in positions:
        upstream, downstream = prefix[position], suffix[position]
        waves.append(upstream[1, 0] / (1 - upstream[1, 1] * downstream[0, 0]))
    return np.array(waves), prefix[-1][1, 0]


def source_reflection(twoports, position):
    """Reflection that the block at position sees looking back into the line, the input matched."""
    upstream = np.array([[0, 1], [1, 0]], dtype=complex)
    for block in twoports[:position]:
        upstream = cascade(upstream, np.asarray(block, dtype=complex))
    return upstream[1, 1]


def node_factor(source, load):
    """Relative change of the voltage at a port, driven from a source reflection, per relative change of
    the voltage that the same load shows behind a matched source. The port voltage goes as
    (1 + G) / (1 - source G), so the factor is 1 + source (1 + G) / (1 - source G) at G = load."""
    return 1 + source * (1 + load) / (1 - source * load)


def chain_waves(chain, index, code):
    """Incident differential wave at each cell of the chain in one state and at da, for a unit available
    input wave at frequency index, with the factor that carries da's input nonlinearity to its input node.
    The chain is the model's, da's outputs in 100 ohm."""
    twoports = [mixed_mode(block[index])[0] for block in chain.elements(code)]
    amplifier = len(twoports) - 1
    positions = [2 * position + 1 for position in range(len(chain.cells))] + [amplifier]
    waves, _ = incident_waves(twoports, positions)
    factor = node_factor(source_reflection(twoports, amplifier), twoports[amplifier][0, 0])
    return waves[:-1], waves[-1], factor


# ---------------------------------------------------------------------------
# Cascaded compression
# ---------------------------------------------------------------------------

class Curve:
    """A cell's measured gain against available input power, relative to its fitted small-signal gain.

    Between plateaus the change of gain is interpolated linearly in watts, which is exact for a cubic, and
    below the lowest plateau the fitted polynomial stands in. Above the highest plateau there is no data,
    and the ratio is NaN."""

    def __init__(self, power_dbm, gains, cubic):
        self.power_w = watts(power_dbm)
        self.change = np.asarray(gains, dtype=complex) / cubic.g0 - 1
        self.cubic = cubic
        self.top_w = float(self.power_w[-1])

    def ratio(self, power_w):
        power_w = np.asarray(power_w, dtype=float)
        measured = 1 + np.interp(power_w, self.power_w, self.change.real) \
            + 1j * np.interp(power_w, self.power_w, self.change.imag)
        inside = np.where(power_w < self.power_w[0], self.cubic.ratio(power_w), measured)
        return np.where(power_w > self.top_w * (1 + 1e-9), np.nan, inside)


def chain_cubic(cubics, waves, load=None):
    """Cubic term at the input of a line: each cell's term weighted by its incident power per available
    input watt, |u|^2, summed with its phase. load is (cubic, wave, factor) as in chain_ratio."""
    if len(cubics) != len(waves):
        raise MeasurementError(f"{len(cubics)} cells and {len(waves)} waves")
    weights = np.abs(np.asarray(waves, dtype=complex)) ** 2
    total = sum(cubic.c * weight for cubic, weight in zip(cubics, weights))
    if load is not None:
        cubic, wave, factor = load
        total += factor * cubic.c * abs(wave) ** 2
    return complex(total)


def chain_ratio(curves, waves, power_w, load=None):
    """Gain of the line to its output node relative to its small-signal value at each available input power.

    Each cell compresses the wave that reaches it, and that wave already carries the compression of the
    cells before it. load, when given, is (curve, wave, factor) of the block on the output node: its curve
    is the node voltage behind a matched source, and factor carries it to the line (node_factor)."""
    if len(curves) != len(waves):
        raise MeasurementError(f"{len(curves)} cells and {len(waves)} waves")
    power_w = np.asarray(power_w, dtype=float)
    total = np.ones(power_w.shape, dtype=complex)
    for curve, wave in zip(curves, waves):
        total = total * curve.ratio(abs(wave) ** 2 * power_w * np.abs(total) ** 2)
    if load is not None:
        curve, wave, factor = load
        total = total * (1 + factor * (curve.ratio(abs(wave) ** 2 * power_w * np.abs(total) ** 2) - 1))
    return total


def chain_p1db(curves, waves, load=None, low_dbm=-20.0, high_dbm=40.0, step_db=0.1, limit_db=P1DB_LIMIT_DB):
    """Input P1dB of a line in dBm: 1 dB of gain change either way, from the measured curves.

    A grid of step_db brackets the first crossing and Brent's method finds it on the interpolated curves.
    A line that has not moved 1 dB where the first curve runs past its highest plateau fails."""
    def moved(power_dbm):
        return np.abs(20 * np.log10(np.abs(chain_ratio(curves, waves, watts(power_dbm), load))))

    grid = np.arange(low_dbm, high_dbm, step_db)
    along = moved(grid)
    ends = np.nonzero(~np.isfinite(along))[0]
    kept = ends[0] if ends.size else grid.size
    beyond = np.nonzero(along[:kept] >= limit_db)[0]
    if beyond.size == 0:
        where = f"{grid[kept - 1]:+.1f} dBm, where a cell's curve ends" if ends.size else f"{high_dbm:+.0f} dBm"
        raise MeasurementError(f"the gain stays within {limit_db} dB up to {where}")
    index = beyond[0]
    if index == 0:
        raise MeasurementError(f"the gain is already {limit_db} dB off at {grid[0]:+.1f} dBm")
    return float(brentq(lambda power_dbm: moved(power_dbm) - limit_db, grid[index - 1], grid[index], xtol=1e-6))


def cubic_p1db(c, limit_db=P1DB_LIMIT_DB):
    """Input P1dB in dBm of the cubic term alone: the lowest P with |1 + c P| moved limit_db either way."""
    c = complex(c)
    if c == 0:
        raise MeasurementError("a zero cubic term does not compress")
    roots = []
    for target in (10 ** (-limit_db / 20), 10 ** (limit_db / 20)):
        # |c|^2 P^2 + 2 Re(c) P + 1 - target^2 = 0
        found = np.roots([abs(c) ** 2, 2 * c.real, 1 - target ** 2])
        roots += [root.real for root in found if abs(root.imag) < 1e-12 * abs(root) and root.real > 0]
    if not roots:
        raise MeasurementError("the cubic term never moves the gain by 1 dB")
    return float(dbm(min(roots)))


# ---------------------------------------------------------------------------
# Two tones
# ---------------------------------------------------------------------------

def two_tone_iip3(time, emf_p, emf_n, out_p, out_n, low_hz, high_hz, start, span, power_dbm):
    """IIP3 per tone in dBm from the two IM3 products, each side and the lower of the two.

    power_dbm is the available input power of each tone. The window from start over span must hold a whole
    number of periods of both tones and both products."""
    spacing = high_hz - low_hz
    products = {"low": 2 * low_hz - high_hz, "high": 2 * high_hz - low_hz}
    for frequency in (low_hz, high_hz, *products.values()):
        cycles = frequency * span
        if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
            raise MeasurementError(f"{span:.4g} s holds {cycles:.4f} periods of {frequency:.4g} Hz")
    if spacing <= 0:
        raise MeasurementError("the upper tone must lie above the lower")
    emf = np.asarray(emf_p, dtype=float) - np.asarray(emf_n, dtype=float)
    out = np.asarray(out_p, dtype=float) - np.asarray(out_n, dtype=float)
    expected = emf_amplitude(power_dbm)
    for frequency in (low_hz, high_hz):
        source = abs(tone(time, emf, frequency, start, round(frequency * span)))
        if not 0.95 * expected < source < 1.05 * expected:
            raise MeasurementError(f"the EMF tone at {frequency:.4g} Hz has {source:.4g} V, {expected:.4g} V planned")
    found = {}
    for side, tone_hz in (("low", low_hz), ("high", high_hz)):
        fundamental = abs(tone(time, out, tone_hz, start, round(tone_hz * span)))
        product = abs(tone(time, out, products[side], start, round(products[side] * span)))
        if product == 0:
            raise MeasurementError(f"no IM3 product at {products[side]:.4g} Hz")
        found[side] = float(power_dbm + 20 * np.log10(fundamental / product) / 2)
    return found["low"], found["high"], min(found.values())
