# ---------------------------------------------------------------------------
# model.py  cascade model of the fenstep chain
# ---------------------------------------------------------------------------
import functools

import numpy as np
import skrf

from .measure import STATES, MeasurementError, check_port_map, mixed_mode

Z0 = 50.0
Z_DIFF = 2 * Z0
COIL_Q = 12.0
COIL_Q_AT = 27e9


class ModelError(MeasurementError):
    """Block data that the cascade cannot use."""


# ---------------------------------------------------------------------------
# Lumped elements, single-ended 4-ports (inp, inn, outp, outn) at 50 ohm
# ---------------------------------------------------------------------------

def coil_impedance(frequency, inductance):
    """jwL plus the series loss of the coil model, fixed for Q = 12 at 27 GHz."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1j * omega * inductance + 2 * np.pi * COIL_Q_AT * inductance / COIL_Q


def _two_lines(s11, s21, s22):
    """4-port of two uncoupled lines that each carry the two-port (s11, s21, s21, s22)."""
    single = np.zeros(np.shape(s11) + (4, 4), dtype=complex)
    for inner, outer in ((0, 2), (1, 3)):
        single[..., inner, inner] = s11
        single[..., outer, outer] = s22
        single[..., inner, outer] = s21
        single[..., outer, inner] = s21
    return single


def series_pair(frequency, inductance):
    """A line coil in each side of the line."""
    impedance = coil_impedance(frequency, inductance)
    return _two_lines(impedance / (impedance + 2 * Z0), 2 * Z0 / (impedance + 2 * Z0), impedance / (impedance + 2 * Z0))


def shunt_pair(frequency, capacitance):
    """A capacitor from each side of the line to ground."""
    admittance = 2j * np.pi * np.asarray(frequency, dtype=float) * capacitance
    return _two_lines(-admittance * Z0 / (2 + admittance * Z0), 2 / (2 + admittance * Z0),
                      -admittance * Z0 / (2 + admittance * Z0))


# ---------------------------------------------------------------------------
# Connection of single-ended blocks
# ---------------------------------------------------------------------------

def join(blocks, external):
    """S at the external ports of blocks wired port to port.

    blocks is a list of (S of shape (F, n, n), n port names). A name that appears twice is a wire between
    two ports. With the incident waves of the wired ports a_i = P b_i, where P swaps each pair,
    S = S_ee + S_ei (P - S_ii)^-1 S_ie."""
    names = [name for _, ports in blocks for name in ports]
    count = {name: names.count(name) for name in names}
    if any(number > 2 for number in count.values()):
        raise ModelError(f"a port name is used more than twice: {[name for name, n in count.items() if n > 2]}")
    loose = sorted(name for name, number in count.items() if number == 1)
    if loose != sorted(external):
        raise ModelError(f"unwired ports {loose} differ from the external ports {sorted(external)}")
    frequencies = {np.shape(single)[0] for single, _ in blocks}
    if len(frequencies) != 1:
        raise ModelError("the blocks are on different frequency grids")
    total = len(names)
    whole = np.zeros((frequencies.pop(), total, total), dtype=complex)
    start = 0
    for single, ports in blocks:
        if np.shape(single)[1:] != (len(ports), len(ports)):
            raise ModelError(f"a block of {len(ports)} port names has shape {np.shape(single)}")
        whole[:, start:start + len(ports), start:start + len(ports)] = single
        start += len(ports)

    outer = [names.index(name) for name in external]
    inner = [index for index, name in enumerate(names) if count[name] == 2]
    swap = np.zeros((len(inner), len(inner)))
    for row, index in enumerate(inner):
        partner = next(other for other in inner if other != index and names[other] == names[index])
        swap[row, inner.index(partner)] = 1
    s_ee = whole[:, outer][:, :, outer]
    s_ei = whole[:, outer][:, :, inner]
    s_ie = whole[:, inner][:, :, outer]
    s_ii = whole[:, inner][:, :, inner]
    return s_ee + s_ei @ np.linalg.solve(swap - s_ii, s_ie)


# ---------------------------------------------------------------------------
# Chain description
# ---------------------------------------------------------------------------

class Chain:
    """Blocks of the chain in line order, with the block data of one corner.

    cells[k] maps "ref" and "att" to cell k's single-ended 4-port (F, 4, 4), measured alone between 50 ohm
    a side. bits[k] is the control bit that puts cell k into attenuation. coils are the eight line coils,
    wire the capacitance from each core output to ground, amplifier the 4-port of da."""

    def __init__(self, frequency, cells, bits, coils, wire, amplifier):
        self.frequency = np.asarray(frequency, dtype=float)
        points = self.frequency.size
        if len(cells) != len(bits) or len(coils) != len(cells) + 1:
            raise ModelError(f"{len(cells)} cells, {len(bits)} bits and {len(coils)} coils do not make a line")
        if sorted(set(bits)) != list(range(6)):
            raise ModelError(f"the cells' bits {bits} do not cover b0 to b5")
        for position, states in enumerate(cells):
            for state in ("ref", "att"):
                if state not in states:
                    raise ModelError(f"cell {position} has no {state} state")
                if np.shape(states[state]) != (points, 4, 4):
                    raise ModelError(f"cell {position} {state}: shape {np.shape(states[state])}, "
                                     f"({points}, 4, 4) expected")
        if np.shape(amplifier) != (points, 4, 4):
            raise ModelError(f"amplifier: shape {np.shape(amplifier)}, ({points}, 4, 4) expected")

        # port order of every block
        for position, states in enumerate(cells):
            for state in ("ref", "att"):
                try:
                    check_port_map(states[state], reciprocal=True)
                except MeasurementError as error:
                    raise ModelError(f"cell {position} {state}: {error}") from None
        differential, _ = mixed_mode(amplifier)
        if np.any(np.abs(differential[:, 1, 0]) < 10 * np.abs(differential[:, 0, 1])):
            raise ModelError("amplifier: |Sdd21| is not 20 dB above |Sdd12|, input and output look swapped")
        self.cells, self.bits, self.coils, self.wire = cells, list(bits), list(coils), wire
        self.amplifier = np.asarray(amplifier, dtype=complex)

    def state_of(self, position, code):
        return "att" if (code >> self.bits[position]) & 1 else "ref"

    def elements(self, code):
        """Single-ended 4-ports of the chain in line order for one code."""
        blocks = [series_pair(self.frequency, self.coils[0])]
        for position, states in enumerate(self.cells):
            blocks.append(np.asarray(states[self.state_of(position, code)], dtype=complex))
            blocks.append(series_pair(self.frequency, self.coils[position + 1]))
        blocks.append(shunt_pair(self.frequency, self.wire))
        blocks.append(self.amplifier)
        return blocks


# ---------------------------------------------------------------------------
# Cascades
# ---------------------------------------------------------------------------

def differential_network(frequency, single):
    """Differential two-port of a 4-port, mode conversion left out, as a scikit-rf network at 100 ohm."""
    differential, _ = mixed_mode(single)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=differential, z0=Z_DIFF)


def differential_chain(chain):
    """The model: each block's differential two-port cascaded in line order, every state, (64, F, 2, 2)."""
    result = np.empty((STATES, chain.frequency.size, 2, 2), dtype=complex)
    for code in range(STATES):
        networks = [differential_network(chain.frequency, block) for block in chain.elements(code)]
        result[code] = functools.reduce(lambda left, right: left ** right, networks).s
    return result


def _line_ports(count):
    """Port names of count 4-ports in series: block k runs from node k to node k + 1."""
    return [[f"{k}p", f"{k}n", f"{k + 1}p", f"{k + 1}n"] for k in range(count)]


def single_ended_chain(chain, codes=range(STATES)):
    """The same cascade on single-ended 4-ports, which keeps mode conversion, (codes, F, 4, 4)."""
    codes = list(codes)
    result = np.empty((len(codes), chain.frequency.size, 4, 4), dtype=complex)
    for row, code in enumerate(codes):
        blocks = chain.elements(code)
        ports = _line_ports(len(blocks))
        last = len(blocks)
        result[row] = join(list(zip(blocks, ports)), ["0p", "0n", f"{last}p", f"{last}n"])
    return result


def coupled_chain(chain, core, code):
    """The chain with the 28-port of the whole drawn core, every cell in the state of code, (F, 4, 4).

    core holds cell k's ports 4k to 4k + 3 (ap, an, bp, bn), all cells in one state, so the coupling
    between cells that the cascade leaves out stays in."""
    count = len(chain.cells)
    if np.shape(core) != (chain.frequency.size, 4 * count, 4 * count):
        raise ModelError(f"core: shape {np.shape(core)}, ({chain.frequency.size}, {4 * count}, {4 * count}) expected")
    blocks = []
    core_ports = []
    for position in range(count):
        core_ports += [f"a{position}p", f"a{position}n", f"b{position}p", f"b{position}n"]
    blocks.append((np.asarray(core, dtype=complex), core_ports))
    for position in range(count + 1):
        left = ["inp", "inn"] if position == 0 else [f"b{position - 1}p", f"b{position - 1}n"]
        right = ["corep", "coren"] if position == count else [f"a{position}p", f"a{position}n"]
        blocks.append((series_pair(chain.frequency, chain.coils[position]), left + right))
    blocks.append((shunt_pair(chain.frequency, chain.wire), ["corep", "coren", "ampp", "ampn"]))
    blocks.append((chain.amplifier, ["ampp", "ampn", "outp", "outn"]))
    return join(blocks, ["inp", "inn", "outp", "outn"])


def block_of(core, position):
    """Cell position's own 4-port out of the core's 28-port."""
    ports = slice(4 * position, 4 * position + 4)
    return np.asarray(core)[:, ports, ports]
