#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cells.py  attenuator cells characterized in place
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CELLS_NETLIST = ROOT / "spice" / "atten_cells.spice"
CORE_NETLIST = ROOT / "spice" / "atten_core.spice"
POINTS = 13
AT_27 = 6
RUNS = (("ref_fwd", 0, 1), ("ref_rev", 0, 0), ("att_rev", 1, 0), ("att_fwd", 1, 1))


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Line order and coils from the project's netlists
# ---------------------------------------------------------------------------

def cell_order(text):
    """(instance, kind) of the seven cells of atten_cells in line order."""
    body = re.search(r"^\.subckt atten_cells\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError("no atten_cells subcircuit")
    cells = []
    for line in body.group(1).splitlines():
        tokens = line.split()
        if tokens and re.fullmatch(r"x\d+", tokens[0], re.I) and tokens[-1].startswith("att_"):
            cells.append((int(tokens[0][1:]), tokens[-1][4:]))
    if sorted(index for index, _ in cells) != list(range(7)):
        raise BenchError(f"atten_cells holds cells {cells}, seven in line order expected")
    return [kind for _, kind in sorted(cells)]


def line_coils(text):
    """Coil values in henry, xl0 to xl7, from the core netlist; 0 for a section that the line alone carries.

    A section without a coil must join its two feeds in the cells' instance of atten_core: the input node
    for section 0, b(k-1) for an inner one, the output node for section 7."""
    body = re.search(r"^\.subckt atten_core\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError("no atten_core subcircuit")
    lines = body.group(1).replace("\n+", " ").splitlines()
    coils = {}
    for line in lines:
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("xl"):
            continue
        match = re.fullmatch(r"xl(\d)([pn])\s+\S+\s+\S+\s+coil\s+l=([\d.]+)p", " ".join(tokens), re.I)
        if not match or (int(match.group(1)), match.group(2)) in coils:
            raise BenchError(f"unreadable or repeated line coil: {line.strip()!r}")
        coils[(int(match.group(1)), match.group(2))] = float(match.group(3)) * 1e-12
    instance = [line.split() for line in lines if line.split()[:1] == ["xfed"]]
    if len(instance) != 1 or len(instance[0]) < 30:
        raise BenchError("no instance of atten_fed in atten_core")
    nodes = instance[0][1:29]
    values = []
    for index in range(8):
        sides = [(index, side) in coils for side in "pn"]
        if all(sides):
            if coils[(index, "p")] != coils[(index, "n")]:
                raise BenchError(f"line coils xl{index}p and xl{index}n differ")
            values.append(coils[(index, "p")])
            continue
        if any(sides):
            raise BenchError(f"line coil xl{index} on one side only")
        for position, side in enumerate("pn"):
            before = f"in{side}" if index == 0 else nodes[4 * (index - 1) + 2 + position]
            after = f"out{side}" if index == 7 else nodes[4 * index + position]
            if before != after:
                raise BenchError(f"section {index} has no coil and its feeds do not meet on side {side}")
        values.append(0.0)
    return values


def section(coils, position):
    """Coils on each side of a cell in its line section: the end coils whole, the inner ones halved."""
    left = coils[0] if position == 0 else coils[position] / 2
    right = coils[7] if position == 6 else coils[position + 1] / 2
    return left, right


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def sources(tag):
    """Differential 50 ohm a side sources at both ends; the input end drives first."""
    lines = []
    for node, drive in (("ip", "ac 1"), ("in", "ac 1 180"), ("op", "ac 0"), ("on", "ac 0 180")):
        lines.append(f"v{tag}{node} s{tag}{node} 0 dc 0 {drive}")
        lines.append(f"r{tag}{node} s{tag}{node} {tag}_{node} 50")
    return lines


def drive_end(tags, end):
    """alter lines that put the AC drive on one end of every fixture."""
    ends = {"fwd": (1, 0), "rev": (0, 1)}[end]
    lines = []
    for tag in tags:
        for node, level in (("ip", ends[0]), ("in", ends[0]), ("op", ends[1]), ("on", ends[1])):
            lines.append(f"alter @v{tag}{node}[acmag] = {level}")
    return lines


def fixture(tag, position, coils):
    """One atten_fed (the cells with their feed lines) driven between the ports of one cell, every other
    port in 50 ohm."""
    lines = [f"* {tag}"]
    lines += sources(tag)
    # a side with no coil, whose section the line alone carries, meets its source directly
    left, right = coils if coils else (0.0, 0.0)
    ends = [f"{tag}_ip", f"{tag}_in", f"{tag}_op", f"{tag}_on"]
    if left > 0:
        lines += [f"x{tag}lip {tag}_ip {tag}_ap coil l={left:.4g}",
                  f"x{tag}lin {tag}_in {tag}_an coil l={left:.4g}"]
        ends[0:2] = [f"{tag}_ap", f"{tag}_an"]
    if right > 0:
        lines += [f"x{tag}lop {tag}_bp {tag}_op coil l={right:.4g}",
                  f"x{tag}lon {tag}_bn {tag}_on coil l={right:.4g}"]
        ends[2:4] = [f"{tag}_bp", f"{tag}_bn"]
    lines.append(f"xd{tag} b {tag}_ctl {tag}_ctlb vdrv 0 swdrv")
    lines.append(f"xh{tag} h {tag}_hctl {tag}_hctlb vdrv 0 swdrv")
    ports, controls, controls_bar = [], [], []
    for other in range(7):
        if other == position:
            ports += ends
            controls.append(f"{tag}_ctl")
            controls_bar.append(f"{tag}_ctlb")
            continue
        for end in ("ap", "an", "bp", "bn"):
            node = f"{tag}_t{other}{end}"
            ports.append(node)
            lines.append(f"r{tag}t{other}{end} {node} 0 50")
        controls.append(f"{tag}_hctl")
        controls_bar.append(f"{tag}_hctlb")
    lines.append(f"xa{tag} " + " ".join(ports + controls + controls_bar) + " 0 atten_fed")
    return lines


def deck(kinds, coils):
    lines = ["fenstep cells: each cell in place in atten_fed",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {CORE_NETLIST}",
             "",
             "vsup vdd 0 {vdd}",
             "iref vdd iref 0.5m",
             "xdab iref vb ib vdd 0 da_bias",
             "xrail ib vdrv vdrv vdd 0 ronbias",
             "vbit bsrc 0 dc 0",
             "rbit bsrc b 50",
             "vhold hsrc 0 dc 0",
             "rhold hsrc h 50",
             ""]
    for position in range(7):
        lines += fixture(f"c{position}l", position, section(coils, position))
        lines += fixture(f"c{position}b", position, None)
        lines.append("")

    lines.append("* core between 50 ohm a side, every cell switched by b")
    lines += sources("core")
    for index in range(7):
        lines.append(f"xdcore{index} b core_ctl{index} core_ctlb{index} vdrv 0 swdrv")
    lines.append("xcore core_ip core_in core_op core_on "
                 + " ".join(f"core_ctl{index}" for index in range(7)) + " "
                 + " ".join(f"core_ctlb{index}" for index in range(7)) + " 0 atten_core")

    tags = [f"c{position}{variant}" for position in range(7) for variant in "lb"] + ["core"]
    vectors = " ".join(f"v({tag}_{node})" for tag in tags for node in ("ip", "in", "op", "on"))
    lines += ["", ".control", "set num_threads=1", "op",
              "let line_dc = 1e3*maximum(abs(v(c0l_ip)), abs(v(core_ip)))",
              "echo \"line_dc_mv = $&line_dc\"",
              "let vhigh = v(vdd)",
              "set high = \"$&vhigh\""]
    for name, att, fwd in RUNS:
        lines.append("alter vbit dc = " + ("$high" if att else "0"))
        lines += drive_end(tags, "fwd" if fwd else "rev")
        lines += [f"ac lin {POINTS} 24e9 30e9", f"wrdata {name}.txt {vectors}", "destroy"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), tags


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def read_run(path, tags):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    columns = 3 * 4 * len(tags)
    if table.shape != (POINTS, columns):
        raise BenchError(f"{path}: shape {table.shape}, ({POINTS}, {columns}) expected")
    values = table[:, 1::3] + 1j * table[:, 2::3]
    return {tag: {node: values[:, 4 * index + offset] for offset, node in enumerate(("ip", "in", "op", "on"))}
            for index, tag in enumerate(tags)}


def db(value):
    return 20 * np.log10(np.abs(value))


def two_port(runs, tag):
    """Differential S11, S21 forward and S22 reverse of a fixture in each state."""
    result = {}
    for state in ("ref", "att"):
        forward, reverse = runs[f"{state}_fwd"][tag], runs[f"{state}_rev"][tag]
        result[state] = (forward["ip"] - forward["in"] - 1,
                         forward["op"] - forward["on"],
                         reverse["op"] - reverse["on"] - 1)
    return result


def cell_figures(runs, position):
    line = two_port(runs, f"c{position}l")
    bare = two_port(runs, f"c{position}b")
    s11_ref, s21_ref, s22_ref = line["ref"]
    s11_att, s21_att, s22_att = line["att"]
    weight = db(s21_ref) - db(s21_att)
    omega = 2 * np.pi * 27e9

    def node_capacitance(reflection):
        return 1e15 * np.imag((1 - reflection[AT_27]) / (1 + reflection[AT_27])) / (50 * omega)

    return {
        "weight_db": weight[AT_27],
        "weight_lo": weight.min(),
        "weight_hi": weight.max(),
        "gamma_ref": max(np.abs(s11_ref).max(), np.abs(s22_ref).max()),
        "gamma_att": max(np.abs(s11_att).max(), np.abs(s22_att).max()),
        "loss_ref_db": -db(s21_ref[AT_27]),
        "dphase_deg": np.degrees(np.angle(s21_att[AT_27] / s21_ref[AT_27])),
        "cnode_ref_ff": node_capacitance(bare["ref"][0]),
        "cnode_att_ff": node_capacitance(bare["att"][0]),
    }


def core_figures(runs):
    core = two_port(runs, "core")
    s11_ref, s21_ref, s22_ref = core["ref"]
    s11_att, s21_att, s22_att = core["att"]
    gamma = max(np.abs(reflection).max() for reflection in (s11_ref, s22_ref, s11_att, s22_att))
    return {
        "core_loss_ref_db": -db(s21_ref[AT_27]),
        "core_atten_max_db": db(s21_ref[AT_27]) - db(s21_att[AT_27]),
        "core_rl_min_db": -db(gamma),
        "core_dphase_deg": np.degrees(np.angle(s21_att[AT_27] / s21_ref[AT_27])),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        kinds = cell_order(CELLS_NETLIST.read_text())
        coils = line_coils(CORE_NETLIST.read_text())
        text, tags = deck(kinds, coils)
        (folder / "cells.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "cells.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "cells.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "error" in result.stderr.lower():
            raise BenchError(f"ngspice failed (exit {result.returncode}), see cells.log")
        for line in result.stdout.splitlines():
            if line.startswith("line_dc_mv ="):
                print(line.strip())
        runs = {name: read_run(folder / f"{name}.txt", tags) for name, _, _ in RUNS}
        for position, kind in enumerate(kinds):
            for name, value in cell_figures(runs, position).items():
                print(f"{kind}_{name} = {value:.6g}")
        for name, value in core_figures(runs).items():
            print(f"{name} = {value:.6g}")
    except (BenchError, OSError, KeyError) as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
