#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# candidates.py  phase corrections of the 8 and 4 dB cells
# ---------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
STACKS = ROOT / "build" / "xschem" / "att_pi8.spice"
FREQUENCY = np.linspace(24e9, 30e9, 13)
AT_27 = 6
STATES = ("ref", "att")
DIRECTIONS = ("fwd", "rev")

# Rail probe
RON_W = 2410.0              # ohm*um at the typical rppd sheet
PROBE_WIDTH = 20.0          # um, ng = 8
SWEEP = (0.6, 1.32, 0.004)  # V
GATES = np.arange(SWEEP[0], SWEEP[1] + SWEEP[2] / 2, SWEEP[2])
RPPD_PROBE_TT = 2619.505    # ohm, the 2 um x 20 um probe resistor at tt and 27 C

# Estimated wiring and kit geometry
WIRE_NODE = 10e-15          # F at each port node of the cell
WIRE_T4_MIDDLE = 5e-15      # F at the T cell's middle node
WIRE_UM = 0.25e-15          # F a um of stack width, at each stack terminal
CMIM_AREA = 1.5e-15         # F/um^2
COIL_Q = 12
SERIES_WIDTH = {"pi8": 6.0, "t4": 20.0}
SHUNT_WIDTH = 5.0

# Candidate sizes
# Found by a differential-evolution search of this fixture over tt, slow_cold,
# fast_cold and ss_bcs_hot. The series arm is Rs of the Pi, or Ra and Rb of the
# T, and its inductance is ideal. The section coil is split in halves, one on
# each side of the cell.
FIELDS = ("bypass", "shunt", "series", "series_b", "arm", "inductance", "capacitance", "section")
CANDIDATES = {
    #              bypass  shunt   series  series_b  arm     inductance  capacitance  section
    #              um      um      ohm     ohm       ohm     pH          fF           pH
    "pi8_shunt":  (26.43,  59.17,  204.64, 0.0,      162.92,   0.0,       41.4,       594),
    "pi8_series": (40.47,  99.61,  189.00, 0.0,       96.78, 498.3,        0.0,       240),
    "t4_shunt":   (33.62,  34.33,   22.37, 21.50,    280.79,   0.0,      196.6,       445),
    "t4_series":  (33.49, 216.44,   34.02, 50.36,     44.54, 161.9,        0.0,       192),
}


class CandidateError(Exception):
    pass


def sizes(name):
    return dict(zip(FIELDS, CANDIDATES[name]))


# ---------------------------------------------------------------------------
# Kit elements with estimated wiring
# ---------------------------------------------------------------------------

# rppd length from its sheet and end resistance, with the kit's width bias
def resistor(name, first, second, resistance, width):
    length = max((resistance - 73.0 / width) * (width + 0.006) / 258.4, 0.5)
    return f"x{name} {first} {second} 0 rppd w={width:g}u l={length:.4f}u m=1 b=0"


def capacitor(name, first, second, capacitance):
    side = math.sqrt(capacitance / CMIM_AREA)
    return f"x{name} {first} {second} cap_cmim w={side:.3f}u l={side:.3f}u m=1"


def stack(name, drain, source, gate, width):
    fingers = max(1, round(width / 2.5))
    lines = [f"x{name} {drain} {source} {gate} 0 swstack w={width:.2f}u ng={fingers}"]
    lines += [f"c{name}{end} {node} 0 {WIRE_UM * width:.4g}" for end, node in (("d", drain), ("s", source))
              if node != "0"]
    return lines


def coil(name, first, second, inductance):
    loss = 2 * math.pi * 27e9 * inductance / COIL_Q
    return [f"l{name} {first} {name}_m {inductance:.4g}", f"r{name} {name}_m {second} {loss:.4g}"]


# ---------------------------------------------------------------------------
# Half cells
# ---------------------------------------------------------------------------

def pi8(tag, first, second, ctl, ctlb, size):
    lines = stack(f"{tag}b", first, second, ctlb, size["bypass"])
    lines += [f"c{tag}wa {first} 0 {WIRE_NODE:.4g}", f"c{tag}wb {second} 0 {WIRE_NODE:.4g}"]
    start = first
    if size["inductance"] > 0:
        start = f"{tag}_ls"
        lines.append(f"l{tag}s {first} {start} {size['inductance'] * 1e-12:.4g}")
    lines.append(resistor(f"{tag}rs", start, second, size["series"], SERIES_WIDTH["pi8"]))
    for end, node in (("a", first), ("b", second)):
        inner = f"{tag}_x{end}"
        lines.append(resistor(f"{tag}rp{end}", node, inner, size["arm"], SHUNT_WIDTH))
        lines += stack(f"{tag}p{end}", inner, "0", ctl, size["shunt"])
        if size["capacitance"] > 0:
            lines.append(capacitor(f"{tag}c{end}", node, inner, size["capacitance"] * 1e-15))
    return lines


def t4(tag, first, second, ctl, ctlb, size):
    middle, inner = f"{tag}_m", f"{tag}_x"
    lines = stack(f"{tag}b", first, second, ctlb, size["bypass"])
    lines += [f"c{tag}wa {first} 0 {WIRE_NODE:.4g}", f"c{tag}wb {second} 0 {WIRE_NODE:.4g}",
              f"c{tag}wm {middle} 0 {WIRE_T4_MIDDLE:.4g}"]
    start = first
    if size["inductance"] > 0:
        start = f"{tag}_ls"
        lines.append(f"l{tag}s {first} {start} {size['inductance'] * 1e-12:.4g}")
    lines += [resistor(f"{tag}ra", start, middle, size["series"], SERIES_WIDTH["t4"]),
              resistor(f"{tag}rb", middle, second, size["series_b"], SERIES_WIDTH["t4"]),
              resistor(f"{tag}rp", middle, inner, size["arm"], SHUNT_WIDTH)]
    lines += stack(f"{tag}p", inner, "0", ctl, size["shunt"])
    if size["capacitance"] > 0:
        lines.append(capacitor(f"{tag}c", middle, inner, size["capacitance"] * 1e-15))
    return lines


BODIES = {"pi8": pi8, "t4": t4}


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def rail_deck(header, netlist):
    """Gate sweep of the probe stack and resistor, with the regulated rail for comparison."""
    start, stop, step = SWEEP
    return "\n".join([
        "fenstep candidates rail: stack on-resistance and rppd probe against the gate",
        f".include {header}",
        f".include {netlist}",
        f".include {STACKS}",
        "",
        "vsup vdd 0 {vdd}",
        "iref vdd iref 0.5m",
        "xdab iref vb ib vdd 0 da_bias",
        "xrail ib vdrv vdrv vdd 0 ronbias",
        "vgate gate 0 dc 1",
        f"xprobe drain 0 gate 0 swstack w={PROBE_WIDTH:g}u ng=8",
        "vdrain drain 0 dc 0.01",
        "xsheet sheet 0 0 rppd w=2u l=20u m=1 b=0",
        "vsheet sheet 0 dc 1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let rail = v(vdrv)",
        'echo "rail = $&rail"',
        f"dc vgate {start} {stop} {step}",
        "wrdata rail.txt i(vdrain) i(vsheet)",
        ".endc",
        ".end",
        ""])


def vectors(name):
    return [f"v({name}_{state}_{direction}_{port})"
            for state in STATES for direction in DIRECTIONS for port in ("ip", "op")]


def deck(header, gate):
    """Every candidate in both states, driven from each end in its own copy between 50 ohm ports."""
    lines = ["fenstep candidates: 8 and 4 dB half cells with two phase corrections",
             f".include {header}",
             f".include {STACKS}",
             "",
             f"vgon gon 0 dc {gate:.6f}",
             "vgoff goff 0 dc 0",
             ""]
    for name in CANDIDATES:
        size = sizes(name)
        body = BODIES[name.split("_")[0]]
        for state in STATES:
            ctl, ctlb = ("goff", "gon") if state == "ref" else ("gon", "goff")
            for direction in DIRECTIONS:
                tag = f"{name}_{state}_{direction}"
                source, load = ("ip", "op") if direction == "fwd" else ("op", "ip")
                lines += [f"v{tag} {tag}_s 0 dc 0 ac 1",
                          f"r{tag}s {tag}_s {tag}_{source} 50",
                          f"r{tag}l {tag}_{load} 0 50"]
                lines += coil(f"{tag}_li", f"{tag}_ip", f"{tag}_a", size["section"] * 0.5e-12)
                lines += coil(f"{tag}_lo", f"{tag}_b", f"{tag}_op", size["section"] * 0.5e-12)
                lines += body(tag, f"{tag}_a", f"{tag}_b", ctl, ctlb, size)
                lines.append("")
    names = [vector for name in CANDIDATES for vector in vectors(name)]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"ac lin {len(FREQUENCY)} {FREQUENCY[0]:g} {FREQUENCY[-1]:g}",
              "wrdata candidates.txt " + " ".join(names),
              ".endc",
              ".end",
              ""]
    return "\n".join(lines), names


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def read_record(path, names, scale, complex_values):
    """Columns of a wrdata record by vector name, checked against its header and sweep."""
    try:
        lines = Path(path).read_text().splitlines()
        if len(lines) < 2:
            raise CandidateError(f"{path}: no data")
        table = np.loadtxt(lines[1:], ndmin=2)
    except (OSError, ValueError) as error:
        raise CandidateError(f"{path}: {error}") from None
    width = 2 if complex_values else 1
    header = [word.lower() for word in lines[0].split()[1:]]
    if header != [name.lower() for name in names for _ in range(width)]:
        raise CandidateError(f"{path}: header {header[:2]}..., vectors {names[:2]}... expected")
    if table.shape != (len(scale), 1 + width * len(names)):
        raise CandidateError(f"{path}: shape {table.shape}, ({len(scale)}, {1 + width * len(names)}) expected")
    if not np.all(np.isfinite(table)):
        raise CandidateError(f"{path}: values not finite")
    if not np.allclose(table[:, 0], scale, rtol=1e-6):
        raise CandidateError(f"{path}: sweep {table[0, 0]:g} to {table[-1, 0]:g} differs from the deck's")
    if complex_values:
        values = table[:, 1::2] + 1j * table[:, 2::2]
    else:
        values = table[:, 1:]
    return {name: values[:, index] for index, name in enumerate(names)}


def gate_voltage(record):
    """Gate voltage at which the probe stack has RON_W / PROBE_WIDTH scaled by the rppd probe against tt."""
    resistance = 0.01 / np.abs(record["i(vdrain)"])
    sheet = 1.0 / np.abs(record["i(vsheet)"])
    ratio = float(np.mean(sheet)) / RPPD_PROBE_TT
    target = RON_W / PROBE_WIDTH * ratio
    if np.any(np.diff(resistance) >= 0):
        raise CandidateError("stack on-resistance not falling over the whole gate sweep")
    if not resistance[-1] <= target <= resistance[0]:
        raise CandidateError(f"target {target:.2f} ohm outside {resistance[-1]:.2f} to {resistance[0]:.2f} ohm "
                             f"over the gate sweep")
    return float(np.interp(target, resistance[::-1], GATES[::-1])), ratio


def rail_voltage(log):
    match = re.search(r"^rail = ([-+\d.eE]+)\s*$", log, re.M)
    if not match:
        raise CandidateError("the rail run printed no rail voltage")
    return float(match.group(1))


def two_ports(record, name):
    """S11, S21, S12, S22 of a candidate in each state, 50 ohm ports, 1 V sources."""
    result = {}
    for state in STATES:
        forward = {port: record[f"v({name}_{state}_fwd_{port})"] for port in ("ip", "op")}
        reverse = {port: record[f"v({name}_{state}_rev_{port})"] for port in ("ip", "op")}
        result[state] = (2 * forward["ip"] - 1, 2 * forward["op"], 2 * reverse["ip"], 2 * reverse["op"] - 1)
    return result


def figures(states):
    ref, att = states["ref"], states["att"]
    weight = 20 * np.log10(np.abs(ref[1]) / np.abs(att[1]))
    phase = np.degrees(np.angle(att[1] / ref[1]))
    return {
        "weight_lo": weight.min(),
        "weight_hi": weight.max(),
        "phase_lo": phase.min(),
        "phase_hi": phase.max(),
        "phase_rms": math.sqrt(np.mean(phase ** 2)),
        "gamma_ref": max(np.abs(ref[0]).max(), np.abs(ref[3]).max()),
        "gamma_att": max(np.abs(att[0]).max(), np.abs(att[3]).max()),
        "loss_ref_db": -20 * math.log10(abs(ref[1][AT_27])),
    }


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def ngspice(folder, deck_name, text):
    (folder / deck_name).write_text(text)
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    log = deck_name.replace(".sp", ".log")
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise CandidateError(f"ngspice failed on {deck_name} (exit {result.returncode}), see {log}")
    return result.stdout


def simulate():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    if not STACKS.exists():
        raise CandidateError(f"{STACKS} missing, make netlists first")

    log = ngspice(folder, "rail.sp", rail_deck(header, os.environ["SIGNOFF_NETLIST"]))
    gate, ratio = gate_voltage(read_record(folder / "rail.txt", ["i(vdrain)", "i(vsheet)"], GATES, False))
    print(f"rppd_ratio = {ratio:.6g}")
    print(f"gate_v = {gate:.6g}")
    print(f"rail_v = {rail_voltage(log):.6g}")

    text, names = deck(header, gate)
    ngspice(folder, "candidates.sp", text)
    record = read_record(folder / "candidates.txt", names, FREQUENCY, True)
    for name in CANDIDATES:
        for figure, value in figures(two_ports(record, name)).items():
            print(f"{name}_{figure} = {value:.6g}")


def main():
    try:
        simulate()
    except (CandidateError, KeyError, OSError) as error:
        print(f"candidates: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
