#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# taus.py  gate and inner-node time constants of the switch stacks
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CORE_NETLIST = ROOT / "spice" / "atten_core.spice"
FREQUENCY = 10e6
STATES = (("b0", 0), ("b1", 1))


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Stack nodes from the extracted netlist
# ---------------------------------------------------------------------------

def stack_nodes(text):
    """Gate nodes of the p half with the control that feeds each through its resistor, and its inner nodes."""
    body = re.search(r"^\.subckt atten_cells\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError("no atten_cells subcircuit")
    gates, inner = {}, set()
    for line in body.group(1).splitlines():
        tokens = line.split()
        if len(tokens) < 5 or not tokens[0].lower().startswith("x"):
            continue
        nodes = tokens[1:4]
        if tokens[4] == "rppd":
            for control, gate in (nodes[:2], nodes[1::-1]):
                if re.fullmatch(r"ctlb?\d", control) and re.search(r"_g[12]$", gate):
                    gates[gate] = control
        for node in nodes:
            if node.endswith("_mid"):
                inner.add(node)
    if not gates or not inner:
        raise BenchError(f"{len(gates)} gate nodes and {len(inner)} inner nodes found")

    # The n half is a translated copy of the p half, so only the p stacks are probed.
    def p_half(node):
        return node.rsplit("_", 1)[0].endswith("p")

    return {gate: control for gate, control in sorted(gates.items()) if p_half(gate)}, \
        [node for node in sorted(inner) if p_half(node)]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck(gates, inner):
    """One AC current into every stack node in turn, in both states, with every other source quiet."""
    nodes = list(gates) + inner
    lines = ["fenstep taus: switch stack node time constants",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {CORE_NETLIST}",
             "",
             "vsup vdd 0 {vdd}",
             "iref vdd iref 0.5m",
             "xdab iref vb ib vdd 0 da_bias",
             "xrail ib vdrv vdrv vdd 0 ronbias",
             "vbit bsrc 0 dc 0",
             "rbit bsrc b 50"]
    for index in range(7):
        lines.append(f"xd{index} b ctl{index} ctlb{index} vdrv 0 swdrv")
    for port in ("ip", "in", "op", "on"):
        lines.append(f"r{port} {port} 0 50")
    lines.append("xcore ip in op on " + " ".join(f"ctl{index}" for index in range(7)) + " "
                 + " ".join(f"ctlb{index}" for index in range(7)) + " 0 atten_core")
    for index, node in enumerate(nodes):
        lines.append(f"iprobe{index} 0 xcore.xfed.xcells.{node} dc 0 ac 0")
    lines += ["", ".control", "set num_threads=1", "op",
              "let vhigh = v(vdd)",
              "set high = \"$&vhigh\""]
    for state, high in STATES:
        lines.append("alter vbit dc = " + ("$high" if high else "0"))
        for index, node in enumerate(nodes):
            lines += [f"alter iprobe{index} acmag = 1",
                      f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      f"wrdata {state}_{index}.txt v(xcore.xfed.xcells.{node})",
                      "destroy",
                      f"alter iprobe{index} acmag = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), nodes


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def node_constant(path):
    """Time constant of a node from its driving-point impedance, R/(1 + j w R C)."""
    try:
        row = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if row.shape != (1, 3):
        raise BenchError(f"{path}: shape {row.shape}, (1, 3) expected")
    impedance = row[0, 1] + 1j * row[0, 2]
    if impedance.real <= 0:
        raise BenchError(f"{path}: no resistive path at the node")
    return -impedance.imag / (2 * np.pi * FREQUENCY * impedance.real)


def state_on(node, state, gates):
    """Whether the stack of node conducts in state: series stacks sit on ctlb, shunt stacks on ctl."""
    control = gates[node]
    return (state == "b1") == (not control.startswith("ctlb"))


def constants(folder, gates, inner, nodes):
    """Gate constants in the on and off state, and inner-node constants in the off state, in seconds."""
    result = {"gate_on": {}, "gate_off": {}, "inner": {}}
    stack_gate = {}
    for gate in gates:
        stack_gate.setdefault(gate.rsplit("_", 1)[0], gate)
    for state, _ in STATES:
        for index, node in enumerate(nodes):
            value = node_constant(folder / f"{state}_{index}.txt")
            if node in gates:
                result["gate_on" if state_on(node, state, gates) else "gate_off"][node] = value
            elif not state_on(stack_gate[node.rsplit("_", 1)[0]], state, gates):
                result["inner"][node] = value
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        gates, inner = stack_nodes(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        text, nodes = deck(gates, inner)
        (folder / "taus.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "taus.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "taus.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "error" in result.stderr.lower():
            raise BenchError(f"ngspice failed (exit {result.returncode}), see taus.log")
        found = constants(folder, gates, inner, nodes)
        listing = [f"{kind} {node} {1e9 * value:.4f}" for kind, values in found.items() for node, value in values.items()]
        (folder / "taus.csv").write_text("kind node ns\n" + "\n".join(listing) + "\n")
        for kind, values in found.items():
            if not values:
                raise BenchError(f"no {kind} constant found")
            print(f"tau_{kind}_ns = {1e9 * max(values.values()):.6g}")
            print(f"tau_{kind}_fastest_ns = {1e9 * min(values.values()):.6g}")
    except (BenchError, OSError, KeyError) as error:
        print(f"taus: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
