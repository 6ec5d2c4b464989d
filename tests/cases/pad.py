# ---------------------------------------------------------------------------
# pad.py  64-state differential resistive pad with known figures
# ---------------------------------------------------------------------------
# Each half is a resistive L-pad (series x*Z0, then shunt y/Z0) whose loss is
# 1 dB + 0.5 dB*n + a known error, then a matched line of a known delay, then a
# unilateral buffer of gain 2 with a known output reflection. The series-first
# L-pad is asymmetric, and the buffer gives the isolation of a real chain.
import numpy as np

Z0 = 50.0
SHUNT_Y = 0.1
BASE_LOSS_DB = 1.0
BUFFER_GAIN = 2.0
OUTPUT_REFLECTION = 0.25
DELAY_STEP_S = 0.05e-12


def bit_errors(code, frequency, slope):
    """Known gain error in dB: bit k is off by (k + 1)*0.01 dB, growing by |slope| towards 30 GHz (slope > 0) or 24 GHz."""
    along = (frequency - 24e9) / 6e9 if slope >= 0 else (30e9 - frequency) / 6e9
    scale = 1 + abs(slope) * along
    return sum((0.01 * (bit + 1)) * ((code >> bit) & 1) for bit in range(6)) * scale


def l_pad(loss_db):
    """S of a series-x, shunt-y L-pad between Z0 ports, for a given loss."""
    target = 2 * 10 ** (loss_db / 20)
    x = (target - 2 - SHUNT_Y) / (1 + SHUNT_Y)
    a, b, c, d = 1 + x * SHUNT_Y, x, SHUNT_Y, 1.0
    denominator = a + b + c + d
    return np.array([[(a + b - c - d) / denominator, 2 * (a * d - b * c) / denominator],
                     [2 / denominator, (-a + b - c + d) / denominator]])


def half(code, frequency, slope=0.0):
    loss = BASE_LOSS_DB + 0.5 * code + bit_errors(code, frequency, slope)
    pad = l_pad(loss)
    delay = np.exp(-2j * np.pi * frequency * DELAY_STEP_S * code)
    return np.array([[pad[0, 0], 0.0],
                     [BUFFER_GAIN * pad[1, 0] * delay, OUTPUT_REFLECTION]], dtype=complex)


def single_ended(frequency, slope=0.0, states=64):
    """Single-ended S (states, F, 4, 4), ports 1 inp, 2 inn, 3 outp, 4 outn, halves uncoupled."""
    s = np.zeros((states, len(frequency), 4, 4), dtype=complex)
    for code in range(states):
        for index, f in enumerate(frequency):
            two = half(code, f, slope)
            for side in (0, 1):
                s[code, index, side, side] = two[0, 0]
                s[code, index, 2 + side, side] = two[1, 0]
                s[code, index, 2 + side, 2 + side] = two[1, 1]
    return s


def expected(frequency, slope=0.0, states=64, at=27e9):
    """The bench figures of the pad, worked out state by state."""
    rms_gain, rms_phase = [], []
    for f in frequency:
        errors = [-(bit_errors(code, f, slope) - bit_errors(0, f, slope)) for code in range(1, states)]
        rms_gain.append(np.sqrt(np.mean(np.square(errors))))
        phases = [((-360.0 * f * DELAY_STEP_S * code) + 180.0) % 360.0 - 180.0 for code in range(1, states)]
        rms_phase.append(np.sqrt(np.mean(np.square(phases))))
    worst_input = max(abs(l_pad(BASE_LOSS_DB + 0.5 * code + bit_errors(code, f, slope))[0, 0])
                      for code in range(states) for f in frequency)
    reference = 20 * np.log10(BUFFER_GAIN * abs(l_pad(BASE_LOSS_DB + bit_errors(0, at, slope))[1, 0]))
    return {
        "rms_gain_error_db": max(rms_gain),
        "rms_phase_deg": max(rms_phase),
        "ref_gain_db": reference,
        "rl_in_min_db": -20 * np.log10(worst_input),
        "rl_out_min_db": -20 * np.log10(OUTPUT_REFLECTION),
    }
