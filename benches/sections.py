#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sections.py  cell sensitivities in their line sections, and re-centring
# ---------------------------------------------------------------------------
import argparse
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CELLS_NETLIST = ROOT / "spice" / "atten_cells.spice"
CORE_NETLIST = ROOT / "spice" / "atten_core.spice"
SCHEMATICS = ROOT / "xschem"
STEP = 0.05
CORNER_STEP = 0.10
CORNERS = ("r_track", "r_fixed", "c_mos", "c_mim")
CORNER_TAGS = {"r_track": "qrt", "r_fixed": "qrf", "c_mos": "qcm", "c_mim": "qcc"}
PROBE_WIDTH = 10.0
FREQUENCY = np.linspace(24e9, 30e9, 13)
AT_27 = 6

_spec = importlib.util.spec_from_file_location("cells_bench", ROOT / "benches" / "cells.py")
cells = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cells)

# Free sizes of each leaf: (model, the two node roles) -> schematic instance without its side letter.
# A node's role is its name in the leaf less the side letter, with the ports as a and b.
LEAVES = {
    "pi8":  {("rppd", "a", "b"): "Rs", ("rppd", "a", "xa"): "Rpa",
             ("rppd", "b", "xb"): "Rpb", ("cap_cmim", "a", "xa"): "Cpa", ("cap_cmim", "b", "xb"): "Cpb"},
    "t4":   {("rppd", "a", "m"): "Ra", ("rppd", "b", "m"): "Rb", ("rppd", "m", "x"): "Rp",
             ("cap_cmim", "m", "x"): "Cp"},
    "t2":   {("rsil", "a", "m"): "Ra", ("rsil", "b", "m"): "Rb", ("cap_cmim", "a", "b"): "Cs",
             ("rppd", "m", "x"): "Rp", ("cap_cmim", "m", "x"): "Cp"},
    "st1":  {("rppd", "b", "x"): "Rp", ("cap_cmim", "b", "x"): "Cp"},
    "st05": {("rppd", "b", "x"): "Rp", ("cap_cmim", "b", "x"): "Cp"},
}
WEIGHTS = {"pi8": (8.0, 0.10), "t4": (4.0, 0.06), "t2": (2.0, 0.06), "st1": (1.0, 0.06), "st05": (0.5, 0.06)}
SMALLEST = {"rppd": 0.5, "rsil": 0.5, "cap_cmim": 2.0, "coil": 20.0}

# The layout script draws each section at the wanted inductance of spice/atten_core.spice (.param
# section_l0 to section_l7), with a coil only where that reaches the feeds a footprint forces, and
# otherwise spaces the cells so that the line carries it. The search trims every section by an inductance
# added to its coil, or to the line where it has none, and writes the trim into its .param.
SECTIONS = range(8)


class SectionError(Exception):
    pass


# ---------------------------------------------------------------------------
# Extracted netlist split into cells
# ---------------------------------------------------------------------------

def core_elements(text):
    body = re.search(r"^\.subckt atten_cells\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SectionError("no atten_cells subcircuit in the extracted netlist")
    lines = body.group(1).replace("\n+", " ").splitlines()[1:]
    return [line.split() for line in lines if line.strip() and not line.startswith("*")]


def element_nodes(tokens):
    """Nodes of one element line: every word after the name up to the model or value."""
    kind = tokens[0][0].lower()
    if kind in "cr":
        return tokens[1:3]
    words = [word for word in tokens[1:] if "=" not in word]
    return words[:-1]


def base_node(node):
    """Node of the extracted netlist that a drawn terminal, pin or track node (suffix _t, _e or _w and a
    number) was split from."""
    return re.sub(r"_[tew]\d+$", "", node)


def role(node, position):
    """(role, side) of a node of the cell at position, None for stack, control and supply nodes."""
    node = base_node(node)
    match = re.fullmatch(rf"([ab]){position}([pn])", node)
    if match:
        return match.group(1), match.group(2)
    match = re.fullmatch(rf"x{position}_([a-z]+)([pn])", node)
    if match and not match.group(1).startswith("xs") and "_" not in match.group(1):
        return match.group(1), match.group(2)
    return None


def own_node(node, position):
    """Node of the cell at position, a split node by its base node."""
    return bool(re.fullmatch(rf"([ab]{position}[pn]|x{position}_\S+|ctlb?{position})", base_node(node)))


def terminal_node(node):
    return bool(re.fullmatch(r"\S+_t\d+", node))


def feed_lines(text):
    """Feed elements of atten_fed by port: a0p -> (r, l, c) words."""
    body = re.search(r"^\.subckt atten_fed\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SectionError("no atten_fed subcircuit in the core netlist")
    feeds = {}
    for match in re.finditer(r"^xf([ab]\d[pn])\s+\S+\s+\S+\s+vss\s+feed\s+(.*)$", body.group(1), re.M):
        feeds[match.group(1)] = match.group(2).split()
    if len(feeds) != 28:
        raise SectionError(f"{len(feeds)} feed lines in atten_fed, 28 expected")
    return feeds


def leaf_instances(kind):
    """Free-size instances of LEAVES that the leaf schematic holds, so a cell may drop one."""
    path = SCHEMATICS / f"att_{kind}.sch"
    try:
        text = path.read_text()
    except OSError as error:
        raise SectionError(f"{path}: {error}") from None
    return sorted(name for name in set(LEAVES[kind].values()) if re.search(rf"\{{name={name}p\s", text))


def sized_devices(elements, position, kind):
    """Extracted elements of the cell at position that carry a free size: index -> (instance, side)."""
    found = {}
    for index, tokens in enumerate(elements):
        model = next((word for word in tokens if word in ("rppd", "rsil", "cap_cmim")), None)
        if not model or tokens[0][0].lower() != "x":
            continue
        nodes = element_nodes(tokens)[:2]
        roles = [role(node, position) for node in nodes]
        if None in roles or roles[0][1] != roles[1][1]:
            continue
        key = (model,) + tuple(sorted(item[0] for item in roles))
        if key in LEAVES[kind]:
            found[index] = (LEAVES[kind][key], roles[0][1])
    names = sorted(set(found.values()))
    expected = sorted((name, side) for name in leaf_instances(kind) for side in "pn")
    if names != expected:
        raise SectionError(f"cell {position} ({kind}): sized devices {names}, {expected} expected")
    return found


def scaled(tokens, factor):
    """Element line with its resistor length, or its capacitor sides, scaled."""
    words = list(tokens)
    capacitor = "cap_cmim" in words
    for index, word in enumerate(words):
        key, _, value = word.partition("=")
        if key in ("l", "w") and value.endswith("u") and (capacitor or key == "l"):
            size = float(value[:-1]) * factor
            words[index] = f"{key}={size:.4f}u"
    return words


# ---------------------------------------------------------------------------
# Deck: every cell alone between 50 ohm a side, each free size stepped in its own copy
# ---------------------------------------------------------------------------

def fixture_ports(tag, position):
    ports = {f"{end}{position}{side}": f"{tag}_c{end}{side}" for end in "ab" for side in "pn"}
    ports.update({f"ctl{position}": f"{tag}_ctl", f"ctlb{position}": f"{tag}_ctlb", "vss": "0"})
    return ports


def cell_indices(elements, position):
    """Elements of the cell at position, with the drawn terminal resistors of its vss stacks."""
    inside = [index for index, tokens in enumerate(elements)
              if any(own_node(node, position) for node in element_nodes(tokens))]
    terminals = {node for index in inside for node in element_nodes(elements[index]) if terminal_node(node)}
    inside += [index for index, tokens in enumerate(elements) if index not in inside
               and any(node in terminals for node in element_nodes(tokens))
               and all(node in terminals or node == "vss" for node in element_nodes(tokens))]
    return sorted(inside), terminals


def fixture(tag, position, elements, change, feeds, rail="vdrv"):
    """Flat copy of the elements of one cell with its own feed lines, its coil-side ports as the fixture's,
    change {index: factor}."""
    ports = fixture_ports(tag, position)
    lines, terminated = cells.sources(tag), set()
    lines.append(f"xd{tag} b {tag}_ctl {tag}_ctlb {rail} 0 swdrv")

    # feed lines, coil side first on the input end
    for end, outer in (("a", "i"), ("b", "o")):
        for side in "pn":
            pair = (f"{tag}_{outer}{side}", f"{tag}_c{end}{side}")
            if end == "b":
                pair = pair[::-1]
            lines.append(f"x{tag}f{end}{side} {pair[0]} {pair[1]} 0 feed " + " ".join(feeds[f"{end}{position}{side}"]))

    inside, terminals = cell_indices(elements, position)
    for index in inside:
        tokens = elements[index]
        nodes = element_nodes(tokens)
        if index in change:
            tokens = scaled(tokens, change[index])
        mapped = {}
        for node in nodes:
            if node in ports:
                mapped[node] = ports[node]
            elif own_node(node, position) or node in terminals:
                mapped[node] = f"{tag}_{node}"
            elif re.fullmatch(r"[ab]\d[pn]", node):
                # another cell's port, terminated as in the cells bench
                mapped[node] = f"{tag}_t{node}"
                terminated.add(node)
            else:
                mapped[node] = "0"
        count = len(nodes)
        lines.append(" ".join([f"{tokens[0]}_{tag}"] + [mapped[node] for node in nodes] + tokens[1 + count:]))
    lines += [f"r{tag}t{node} {tag}_t{node} 0 50" for node in sorted(terminated)]
    return lines


# ---------------------------------------------------------------------------
# Corner copies: resistors with and without the rail, MOS and MIM capacitance
# ---------------------------------------------------------------------------

def model_name(tokens):
    return next((word for word in tokens if word in ("rppd", "rsil", "cap_cmim", "sg13_lv_nmos")), None)


def corner_change(elements, position, corner):
    """{index: factor} of a corner copy: every resistor length, or every cap_cmim side for the area step."""
    if corner in ("r_track", "r_fixed"):
        models, factor = ("rppd", "rsil"), 1 + CORNER_STEP
    elif corner == "c_mim":
        models, factor = ("cap_cmim",), math.sqrt(1 + CORNER_STEP)
    else:
        return {}
    inside, _ = cell_indices(elements, position)
    return {index: factor for index in inside
            if elements[index][0][0].lower() == "x" and model_name(elements[index]) in models}


def gate_controls(elements, position):
    """Control net (ctl or ctlb) of every switch device of the cell, traced through its gate resistor."""
    inside, _ = cell_indices(elements, position)
    controls = {f"ctl{position}": "ctl", f"ctlb{position}": "ctlb"}
    links = {}
    for index in inside:
        if model_name(elements[index]) in ("rppd", "rsil"):
            first, second = element_nodes(elements[index])[:2]
            for near, far in ((first, second), (second, first)):
                if far in controls:
                    links[near] = controls[far]
    found = {}
    for index in inside:
        tokens = elements[index]
        if model_name(tokens) != "sg13_lv_nmos":
            continue
        gate = element_nodes(tokens)[1]
        control = controls.get(gate) or links.get(gate)
        if control is None:
            raise SectionError(f"cell {position}: gate {gate} of {tokens[0]} reaches no control net")
        found[index] = control
    if not found:
        raise SectionError(f"cell {position}: no switch device")
    return found


def width_of(tokens):
    value = next((word[2:] for word in tokens if word.startswith("w=")), None)
    if value is None:
        raise SectionError(f"{tokens[0]}: no width")
    return float(value[:-1]) * 1e-6 if value.endswith("u") else float(value)


def mos_capacitors(tag, position, elements, capacitance):
    """Capacitors of CORNER_STEP times each switch terminal's capacitance to the body and to the gate, and
    the alter lines that set them in each cell state. capacitance: {"on"|"off": (to body, to gate) in F/m}."""
    ports = fixture_ports(tag, position)
    lines, alters = [], {"ref": [], "att": []}
    for index, control in sorted(gate_controls(elements, position).items()):
        tokens = elements[index]
        drain, gate, source = element_nodes(tokens)[:3]
        width = width_of(tokens)
        values = {state: [CORNER_STEP * width * value
                          for value in capacitance["on" if (control == "ctlb") == (state == "ref") else "off"]]
                  for state in alters}
        for end, node in (("d", drain), ("s", source)):
            mapped = ports.get(node, f"{tag}_{node}")
            if mapped == "0":
                continue
            pins = {"b": (mapped, "0"), "g": (mapped, ports.get(gate, f"{tag}_{gate}"))}
            for slot, (kind, pair) in enumerate(pins.items()):
                name = f"c{tag}m{index}{end}{kind}"
                lines.append(f"{name} {pair[0]} {pair[1]} {values['ref'][slot]:.4e}")
                for state in alters:
                    alters[state].append(f"alter {name} = {values[state][slot]:.4e}")
    return lines, alters


def probe_deck():
    """Rail and one switch device of the cells' 2.5 um fingers: on-resistance against gate voltage, and the
    drain's capacitance to the body and to the gate on at the rail and off, 27 GHz."""
    return "\n".join([
        "fenstep sections probe: switch on-resistance and capacitance at the rail",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "",
        "vsup vdd 0 {vdd}",
        "iref vdd iref 0.5m",
        "xdab iref vb ib vdd 0 da_bias",
        "xrail ib vdrv vdrv vdd 0 ronbias",
        f"xprobe drain gate source body sg13_lv_nmos w={PROBE_WIDTH:g}u l=0.13u ng=4 m=1",
        "vgate gate 0 dc 0 ac 0",
        "vdrain drain 0 dc 0.01 ac 1",
        "vsource source 0 dc 0",
        "vbody body 0 dc 0",
        ".control",
        "set num_threads=1",
        "op",
        "let rail = v(vdrv)",
        'set railv = "$&rail"',
        'echo "rail = $&rail"',
        "dc vgate 0.3 1.4 0.002",
        "wrdata probe_ron.txt i(vdrain)",
        "alter vdrain dc = 0",
        "alter vgate dc = $railv",
        "ac lin 1 27e9 27e9",
        "wrdata probe_on.txt i(vbody) i(vgate)",
        "alter vgate dc = 0",
        "ac lin 1 27e9 27e9",
        "wrdata probe_off.txt i(vbody) i(vgate)",
        ".endc",
        ".end",
        ""])


def probe_figures(folder, log):
    """Rail voltage, the driver rail that gives CORNER_STEP more on-resistance, and F/m of the probe."""
    match = re.search(r"^rail = ([-+\d.eE]+)", log, re.M)
    if not match:
        raise SectionError("the probe run printed no rail voltage")
    rail = float(match.group(1))
    try:
        sweep = np.loadtxt(folder / "probe_ron.txt", ndmin=2)
        runs = {state: np.loadtxt(folder / f"probe_{state}.txt", ndmin=2) for state in ("on", "off")}
    except (OSError, ValueError) as error:
        raise SectionError(f"probe records: {error}") from None
    gate, resistance = sweep[:, 0], 0.01 / np.abs(sweep[:, 1])
    window = gate > rail - 0.3
    if not gate[0] < rail < gate[-1] or np.any(np.diff(resistance[window]) >= 0):
        raise SectionError(f"on-resistance not falling with the gate around the rail at {rail:.4f} V")
    target = (1 + CORNER_STEP) * np.interp(rail, gate, resistance)
    track = float(np.interp(target, resistance[window][::-1], gate[window][::-1]))
    omega = 2 * np.pi * 27e9
    capacitance = {}
    for state, table in runs.items():
        if table.shape != (1, 6):
            raise SectionError(f"probe_{state}.txt: shape {table.shape}, (1, 6) expected")
        values = (table[0, 2] / omega / (PROBE_WIDTH * 1e-6), table[0, 5] / omega / (PROBE_WIDTH * 1e-6))
        if min(values) <= 0:
            raise SectionError(f"probe {state}: capacitance {values} not positive")
        capacitance[state] = values
    return {"vdrv": rail, "track": track, "capacitance": capacitance}


def run_probe(folder):
    (folder / "probe.sp").write_text(probe_deck())
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "probe.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise SectionError(f"ngspice failed on the probe (exit {result.returncode}), see probe.log")
    return probe_figures(folder, result.stdout)


def weight_and_phase(bare, coils):
    line = in_section(bare, coils)
    ref, att = line["ref"], line["att"]
    return 20 * np.log10(np.abs(ref[2]) / np.abs(att[2])), att[2][AT_27] / ref[2][AT_27]


def sensitivities(record, coils):
    """Each cell's weight and phase step against its base in every corner copy: rows of (position, kind,
    corner, weight change at 27 GHz, worst weight change over the band, phase step change, simulated)."""
    rows = []
    for position, kind in enumerate(record["kinds"]):
        items = [item for item in record["fixtures"] if item["position"] == position]
        base = [item for item in items if item["parameter"] is None and not item.get("corner")]
        if len(base) != 1:
            raise SectionError(f"cell {position}: {len(base)} base fixtures, 1 expected")
        section = cells.section(coils, position)
        weight, step = weight_and_phase(to_arrays(base[0]["s"]), section)
        for corner in CORNERS:
            found = [item for item in items if item.get("corner") == corner]
            if len(found) != 1:
                raise SectionError(f"cell {position}: {len(found)} {corner} fixtures, 1 expected")
            if found[0].get("absent"):
                rows.append((position, kind, corner, 0.0, 0.0, 0.0, False))
                continue
            changed, changed_step = weight_and_phase(to_arrays(found[0]["s"]), section)
            change = changed - weight
            rows.append((position, kind, corner, float(change[AT_27]), float(change[np.argmax(np.abs(change))]),
                         float(np.degrees(np.angle(changed_step / step))), True))
    return rows


def sensitivity_report(rows):
    """Table lines for the log and figure lines, the first cell of a kind by its kind alone."""
    table = [f"{'cell':6s} {'at':>2s}  {'copy':8s} {'dw 27 GHz':>10s} {'dw worst':>10s} {'dph':>8s}",
             f"{'':6s} {'':2s}  {'':8s} {'(dB)':>10s} {'(dB)':>10s} {'(deg)':>8s}"]
    figures, first = [], {}
    for position, kind, corner, change, worst, phase, simulated in rows:
        prefix = kind if first.setdefault(kind, position) == position else f"{kind}_at{position}"
        note = "" if simulated else "  no cap_cmim"
        table.append(f"{kind:6s} {position:2d}  {corner:8s} {change:+10.4f} {worst:+10.4f} {phase:+8.3f}{note}")
        figures += [f"{prefix}_dw_{corner}_db = {change:.6g}", f"{prefix}_dwmax_{corner}_db = {worst:.6g}",
                    f"{prefix}_dph_{corner}_deg = {phase:.6g}"]
    return table, figures


def plan(elements, kinds):
    """Fixtures: (tag, position, parameter or None, change, corner copy or None)."""
    fixtures = []
    for position, kind in enumerate(kinds):
        devices = sized_devices(elements, position, kind)
        fixtures.append((f"s{position}", position, None, {}, None))
        for name in sorted(set(value for value, _ in devices.values())):
            change = {index: 1 + STEP for index, (instance, _) in devices.items() if instance == name}
            fixtures.append((f"s{position}{name.lower()}", position, f"{kind}.{name}", change, None))
        for corner in CORNERS:
            fixtures.append((f"s{position}{CORNER_TAGS[corner]}", position, None,
                             corner_change(elements, position, corner), corner))
    return fixtures


def simulated(fixture_entry):
    """False for a c_mim copy of a cell without cap_cmim, which is left out of the deck."""
    _, _, _, change, corner = fixture_entry
    return corner != "c_mim" or bool(change)


def wiring_lines():
    """The drawn wiring values that a row's at key sets (SIGNOFF_WIRING), after the default of spice/wiring.spice."""
    value = os.environ.get("SIGNOFF_WIRING")
    if value is None:
        return []
    if float(value) not in (1.0, 0.0, -1.0):
        raise SectionError(f"SIGNOFF_WIRING {value} is none of 1, 0 and -1")
    return [f".param wiring = {float(value):g}"]


def run_label():
    """The corner of a run, and where a row's at key sets the wiring, its temperature, supply and wiring."""
    label = os.environ.get("SIGNOFF_CORNER", "")
    if "SIGNOFF_WIRING" in os.environ:
        label += " " + " ".join(f"{key.lower()}={float(os.environ[f'SIGNOFF_{key}']):g}"
                                for key in ("TEMP", "VDD", "WIRING"))
    return label


def deck(elements, fixtures, feeds, probe=None):
    lines = ["fenstep sections: each cell alone with its feeds, its free sizes stepped",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {CORE_NETLIST}"] + wiring_lines() + [
             "",
             "vsup vdd 0 {vdd}",
             "iref vdd iref 0.5m",
             "xdab iref vb ib vdd 0 da_bias",
             "xrail ib vdrv vdrv vdd 0 ronbias",
             "vbit bsrc 0 dc 0",
             "rbit bsrc b 50",
             ""]
    alters = {"ref": [], "att": []}
    for tag, position, _, change, corner in filter(simulated, fixtures):
        rail = "vdrv"
        if corner in ("r_track", "c_mos") and probe is None:
            raise SectionError(f"{tag}: the {corner} copy needs the probe run")
        if corner == "r_track":
            rail = f"{tag}_rail"
            lines.append(f"v{tag}rail {rail} 0 dc {probe['track']:.6f}")
        lines += fixture(tag, position, elements, change, feeds, rail)
        if corner == "c_mos":
            extra, states = mos_capacitors(tag, position, elements, probe["capacitance"])
            lines += extra
            for state in alters:
                alters[state] += states[state]
        lines.append("")
    tags = [tag for tag, *_ in filter(simulated, fixtures)]
    vectors = " ".join(f"v({tag}_{node})" for tag in tags for node in ("ip", "in", "op", "on"))
    lines += [".control", "set num_threads=1", "op",
              "let vhigh = v(vdd)",
              "set high = \"$&vhigh\""]
    for name, att, forward in cells.RUNS:
        lines.append("alter vbit dc = " + ("$high" if att else "0"))
        lines += alters["att" if att else "ref"]
        lines += cells.drive_end(tags, "fwd" if forward else "rev")
        lines += [f"ac lin {cells.POINTS} 24e9 30e9", f"wrdata {name}.txt {vectors}", "destroy"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), tags


def four_ports(runs, tag):
    """Differential S11, S12, S21, S22 of a fixture in each state."""
    result = {}
    for state in ("ref", "att"):
        forward, reverse = runs[f"{state}_fwd"][tag], runs[f"{state}_rev"][tag]
        result[state] = [forward["ip"] - forward["in"] - 1, reverse["ip"] - reverse["in"],
                         forward["op"] - forward["on"], reverse["op"] - reverse["on"] - 1]
    return result


def simulate():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    kinds = cells.cell_order(CELLS_NETLIST.read_text())
    elements = core_elements(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    fixtures = plan(elements, kinds)
    probe = run_probe(folder)
    text, tags = deck(elements, fixtures, feed_lines(CORE_NETLIST.read_text()), probe)
    (folder / "sections.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "sections.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "sections.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise SectionError(f"ngspice failed (exit {result.returncode}), see sections.log")
    runs = {name: cells.read_run(folder / f"{name}.txt", tags) for name, _, _ in cells.RUNS}
    record = {"corner": run_label(), "kinds": kinds, "step": STEP,
              "corner_step": CORNER_STEP, "probe": probe, "fixtures": []}
    for entry in fixtures:
        tag, position, parameter, _, corner = entry
        item = {"position": position, "parameter": parameter, "corner": corner}
        if simulated(entry):
            ports = four_ports(runs, tag)
            item["s"] = {state: [[[value.real, value.imag] for value in column] for column in columns]
                         for state, columns in ports.items()}
        else:
            item["absent"] = True
        record["fixtures"].append(item)
    (folder / "sections.json").write_text(json.dumps(record))

    # figures of every cell in its own section, as the cells bench reads them
    coils = cells.line_coils(CORE_NETLIST.read_text())
    for position, kind in enumerate(kinds):
        base = next(item for item in record["fixtures"]
                    if item["position"] == position and not item["parameter"] and not item["corner"])
        figures = section_figures(to_arrays(base["s"]), cells.section(coils, position))
        for name, value in figures.items():
            print(f"{kind}_{name} = {value:.6g}")

    # corner copies against the base, each cell in its section
    print(f"rail {probe['vdrv']:.4f} V, r_track copies at {probe['track']:.4f} V; switch capacitance per um "
          + ", ".join(f"{state} {1e9 * body:.3f} fF to body and {1e9 * gate:.3f} fF to gate"
                      for state, (body, gate) in probe["capacitance"].items()))
    table, figures = sensitivity_report(sensitivities(record, coils))
    print("\n".join(table + figures))


# ---------------------------------------------------------------------------
# Cells in their sections, from their bare 2-ports and the coils
# ---------------------------------------------------------------------------

def to_arrays(states):
    return {state: np.array([[complex(*pair) for pair in column] for column in columns])
            for state, columns in states.items()}


def series_coil(inductance):
    """ABCD of the differential pair of coils, one a side, in a 100 ohm system."""
    omega = 2 * np.pi * FREQUENCY
    impedance = 2 * (1j * omega * inductance + 2 * np.pi * 27e9 * abs(inductance) / 12)
    one, zero = np.ones_like(omega), np.zeros_like(omega)
    return np.array([[one, impedance], [zero, one]], dtype=complex)


def s_to_abcd(s, z0=100.0):
    s11, s12, s21, s22 = s
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return np.array([[a, b], [c, d]])


def abcd_to_s(m, z0=100.0):
    a, b, c, d = m[0][0], m[0][1], m[1][0], m[1][1]
    den = a + b / z0 + c * z0 + d
    return (np.array([(a + b / z0 - c * z0 - d) / den, 2 * (a * d - b * c) / den,
                      2 / den, (-a + b / z0 - c * z0 + d) / den]))


def chain(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = np.einsum("ijf,jkf->ikf", result, matrix)
    return result


def in_section(states, coils):
    left, right = coils
    return {state: abcd_to_s(chain(series_coil(left), s_to_abcd(s), series_coil(right)))
            for state, s in states.items()}


def section_figures(bare, coils):
    line = in_section(bare, coils)
    ref, att = line["ref"], line["att"]
    weight = 20 * np.log10(np.abs(ref[2]) / np.abs(att[2]))
    return {
        "weight_db": weight[AT_27], "weight_lo": weight.min(), "weight_hi": weight.max(),
        "gamma_ref": max(np.abs(ref[0]).max(), np.abs(ref[3]).max()),
        "gamma_att": max(np.abs(att[0]).max(), np.abs(att[3]).max()),
        "loss_ref_db": -20 * np.log10(np.abs(ref[2][AT_27])),
        "dphase_deg": np.degrees(np.angle(att[2][AT_27] / ref[2][AT_27])),
    }


# ---------------------------------------------------------------------------
# Re-centring step over the corners
# ---------------------------------------------------------------------------

def schematic_sizes(kinds):
    """Current free sizes: kind.instance -> (microns, file, instance of the p side); coils in pH."""
    sizes = {}
    for kind in sorted(set(kinds)):
        path = SCHEMATICS / f"att_{kind}.sch"
        text = path.read_text()
        for name in leaf_instances(kind):
            match = re.search(rf"\{{name={name}p (?:model=cap_cmim )?w=([\d.e-]+)u? l=([\d.e-]+)u?", text)
            if not match:
                raise SectionError(f"{path.name}: no size of {name}p")
            value = float(match.group(2))
            sizes[f"{kind}.{name}"] = value * 1e6 if value < 1e-3 else value
    for index, value in enumerate(cells.line_coils(CORE_NETLIST.read_text())):
        sizes[f"coil.xl{index}"] = value * 1e12
    return sizes


def load(folders):
    records = []
    for folder in folders:
        path = Path(folder) / "sections.json"
        try:
            records.append(json.loads(path.read_text()))
        except (OSError, ValueError) as error:
            raise SectionError(f"{path}: {error}") from None
    if not records:
        raise SectionError("no sections.json given")
    return records


def model(record):
    """Per position: bare 2-ports and their derivative against the log of each free size."""
    positions = {}
    for item in record["fixtures"]:
        if item.get("corner"):
            continue
        entry = positions.setdefault(item["position"], {"derivative": {}})
        states = to_arrays(item["s"])
        if item["parameter"] is None:
            entry["base"] = states
        else:
            entry["derivative"][item["parameter"]] = states
    for entry in positions.values():
        for name, states in entry["derivative"].items():
            entry["derivative"][name] = {state: (states[state] - entry["base"][state]) / math.log(1 + record["step"])
                                         for state in states}
    return positions


def predicted(positions, kinds, logs, names, coils):
    """Section figures of every position for the log changes of the free sizes."""
    shift = dict(zip(names, logs))
    result = []
    for position, kind in enumerate(kinds):
        entry = positions[position]
        bare = {state: entry["base"][state] + sum(shift[name] * columns[state]
                                                  for name, columns in entry["derivative"].items())
                for state in ("ref", "att")}
        line = in_section(bare, cells.section(coils, position))
        result.append((kind, line))
    return result


def residuals(line, kind, match=True):
    weight_target, tolerance = WEIGHTS[kind]
    ref, att = line["ref"], line["att"]
    weight = 20 * np.log10(np.abs(ref[2]) / np.abs(att[2]))
    phase = np.degrees(np.angle(att[2] / ref[2]))
    gammas = np.concatenate([np.abs(ref[0]), np.abs(ref[3]), np.abs(att[0]), np.abs(att[3])])
    loss = -20 * np.log10(np.abs(ref[2][AT_27]))
    return np.concatenate([(weight - weight_target) / (0.6 * tolerance),
                           phase / 1.0,
                           np.maximum(0, gammas - 0.075) / 0.01 if match else [],
                           [0.5 * loss]])


# ---------------------------------------------------------------------------
# The 64 states cascaded from the bare cells and the coils
# ---------------------------------------------------------------------------

BITS = {"pi8": None, "t4": 3, "t2": 2, "st1": 1, "st05": 0}


def cell_bits(kinds):
    """Bit of each position: the first 8 dB cell is b4, the other two b5."""
    bits = []
    for position, kind in enumerate(kinds):
        bits.append(BITS[kind] if kind != "pi8" else (4 if position == kinds.index("pi8") else 5))
    return bits


def chain_states(positions, kinds, logs, names, coils):
    """Differential S (64, F, 4 as s11, s12, s21, s22) of the line between 100 ohm ports."""
    shift = dict(zip(names, logs))
    bare = []
    for position in range(len(kinds)):
        entry = positions[position]
        bare.append({state: s_to_abcd(entry["base"][state] + sum(shift[name] * columns[state]
                                                                 for name, columns in entry["derivative"].items()))
                     for state in ("ref", "att")})
    bits = cell_bits(kinds)
    result = []
    for code in range(64):
        matrices = [series_coil(coils[0])]
        for position in range(len(kinds)):
            state = "att" if code >> bits[position] & 1 else "ref"
            matrices += [bare[position][state], series_coil(coils[position + 1])]
        result.append(abcd_to_s(chain(*matrices)))
    return np.array(result)


def chain_figures(states):
    transmission = states[:, 2]
    code = np.arange(64)[:, None]
    loss = 20 * np.log10(np.abs(transmission))
    error = (loss - loss[0])[1:] + 0.5 * code[1:]
    phase = (np.degrees(np.angle(transmission[1:] / transmission[0])) + 180) % 360 - 180
    steps = -np.diff(loss, axis=0)
    return {"rms_gain_error_db": np.sqrt(np.mean(error ** 2, axis=0)),
            "rms_phase_deg": np.sqrt(np.mean(phase ** 2, axis=0)),
            "ref_loss_db": -loss[0][AT_27],
            "rl_in_db": -20 * np.log10(np.abs(states[:, 0]).max(axis=0)),
            "rl_out_db": -20 * np.log10(np.abs(states[:, 3]).max(axis=0)),
            "min_step_db": steps.min()}


def chain_residuals(states, gain_weight=1.0, step_floor=None, phase_weight=1.0):
    """Residuals of the cascaded line: gain error scaled by gain_weight, phase scaled by phase_weight,
    return loss, loss, and the smallest code step below step_floor where one is given."""
    figures = chain_figures(states)
    floor = [] if step_floor is None else [max(0.0, step_floor - figures["min_step_db"]) / 0.05]
    return np.concatenate([gain_weight * figures["rms_gain_error_db"] / 0.1, floor,
                           phase_weight * figures["rms_phase_deg"] / 1.0,
                           np.maximum(0, 14 - figures["rl_in_db"]) / 1.0,
                           np.maximum(0, 14 - figures["rl_out_db"]) / 1.0,
                           [figures["ref_loss_db"] / 1.0]])


def solve(folders, write, limit, only, whole=False, least=(), evaluations=40, gain_weights=(), step_floor=None,
          phase_weights=()):
    from scipy.optimize import least_squares

    records = load(folders)
    kinds = records[0]["kinds"]
    sizes = schematic_sizes(kinds)
    models = [model(record) for record in records]
    names = sorted({name for entry in models[0].values() for name in entry["derivative"]})
    totals = section_totals(CORE_NETLIST.read_text())
    coil_names = [f"coil.xl{index}" for index in SECTIONS]
    free = names + coil_names
    start = np.zeros(len(free))
    lower = np.array([-limit if name.startswith("coil.") else max(-limit, math.log(SMALLEST[model_of(name)] / sizes[name]))
                      for name in free])
    upper = np.full(len(free), limit)

    for item in least:
        coil, _, value = item.partition("=")
        index = free.index(f"coil.{coil}")
        lower[index] = max(lower[index], float(value) / totals[int(coil[2:])] - 1)
        upper[index] = max(upper[index], lower[index] + 1e-9)

    weights = corner_weights(gain_weights, records, "--gain-weight")
    phase_scale = corner_weights(phase_weights, records, "--phase-weight")

    # sizes left out of the search are held by a narrow bound
    held = np.array([bool(only) and not re.search(only, name) for name in free])
    lower[held], upper[held] = -1e-9, 1e-9

    # a section's trim is a share of its whole inductance, added to its coil or line
    def coils_of(logs):
        values = [sizes[f"coil.xl{index}"] * 1e-12 for index in range(8)]
        for index, value in zip(SECTIONS, logs[len(names):]):
            values[index] += value * totals[index] * 1e-12
        return values

    def objective(logs):
        parts = [0.3 * logs]
        for record, positions in zip(records, models):
            if whole:
                parts.append(chain_residuals(chain_states(positions, kinds, logs[:len(names)], names, coils_of(logs)),
                                             weights.get(record["corner"], 1.0), step_floor,
                                             phase_scale.get(record["corner"], 1.0)))
                for kind, line in predicted(positions, kinds, logs[:len(names)], names, coils_of(logs)):
                    parts.append(0.3 * residuals(line, kind, match=False))
                continue
            for kind, line in predicted(positions, kinds, logs[:len(names)], names, coils_of(logs)):
                parts.append(residuals(line, kind))
        return np.concatenate(parts)

    fit = least_squares(objective, start, bounds=(lower, upper), x_scale=0.1, max_nfev=evaluations)
    print(f"cost {0.5 * np.sum(objective(start) ** 2):.4g} -> {fit.cost:.4g}")
    for record, positions in zip(records, models):
        print(f"-- {record['corner']}")
        for (kind, line), (_, before) in zip(predicted(positions, kinds, fit.x[:len(names)], names, coils_of(fit.x)),
                                             predicted(positions, kinds, start[:len(names)], names, coils_of(start))):
            after = section_figures_from(line)
            was = section_figures_from(before)
            print(f"{kind:5s} " + "  ".join(f"{key} {was[key]:.3f}->{after[key]:.3f}" for key in after))
        was = chain_figures(chain_states(positions, kinds, start[:len(names)], names, coils_of(start)))
        after = chain_figures(chain_states(positions, kinds, fit.x[:len(names)], names, coils_of(fit.x)))
        print("chain " + "  ".join(f"{key} {np.max(was[key]) if 'rms' in key else np.min(was[key]):.3f}->"
                                   f"{np.max(after[key]) if 'rms' in key else np.min(after[key]):.3f}" for key in after))
    new = {name: sizes[name] + value * totals[int(name[7:])] if name.startswith("coil.") else sizes[name] * math.exp(value)
           for name, value in zip(free, fit.x)}
    for name in free:
        print(f"{name:12s} {sizes[name]:9.3f} -> {new[name]:9.3f}")
    if write:
        write_sizes(new, sizes)


def corner_weights(items, records, option):
    """{corner: factor} of CORNER=FACTOR items, each corner one of the run folders'."""
    found = {}
    for item in items:
        corner, _, value = item.partition("=")
        if corner not in [record["corner"] for record in records]:
            raise SectionError(f"{option} names {corner}, which no run folder holds")
        found[corner] = float(value)
    return found


def section_totals(text):
    """Wanted inductance of each section in pH, from the .param lines of the core netlist."""
    found = {int(index): float(value) for index, value in re.findall(r"\bsection_l(\d)=([\d.]+)p", text)}
    if sorted(found) != list(SECTIONS):
        raise SectionError(f"sections {sorted(found)} in the core netlist, 0 to 7 expected")
    return found


def model_of(name):
    if name.startswith("coil."):
        return "coil"
    instance = name.split(".")[1]
    kind = name.split(".")[0]
    for key, value in LEAVES[kind].items():
        if value == instance:
            return key[0]
    raise SectionError(f"no model for {name}")


def section_figures_from(line):
    ref, att = line["ref"], line["att"]
    weight = 20 * np.log10(np.abs(ref[2]) / np.abs(att[2]))
    return {"w_lo": weight.min(), "w_hi": weight.max(),
            "g_ref": max(np.abs(ref[0]).max(), np.abs(ref[3]).max()),
            "g_att": max(np.abs(att[0]).max(), np.abs(att[3]).max()),
            "dph": np.degrees(np.angle(att[2][AT_27] / ref[2][AT_27])),
            "loss": -20 * np.log10(np.abs(ref[2][AT_27]))}


def write_sizes(new, old):
    """New sizes into the leaf schematics (p and n alike), and each coil's change into its section."""
    for name, value in new.items():
        kind, instance = name.split(".")
        if kind == "coil":
            path = CORE_NETLIST
            text = path.read_text()
            index = instance[2:]
            pattern = rf"(\bsection_l{index}=)([\d.]+)p"
            match = re.search(pattern, text)
            if not match:
                raise SectionError(f"no .param section_l{index} in {path.name}")
            wanted = float(match.group(2)) + value - old[name]
            text = re.sub(pattern, lambda found: f"{found.group(1)}{wanted:.0f}p", text, count=1)
        else:
            path = SCHEMATICS / f"att_{kind}.sch"
            text = path.read_text()
            if instance.startswith("C"):
                pattern = rf"(\{{name={instance}[pn] model=cap_cmim )w=[\d.e-]+ l=[\d.e-]+"
                replacement = lambda match: f"{match.group(1)}w={value:.2f}e-6 l={value:.2f}e-6"  # noqa: E731
            else:
                pattern = rf"(\{{name={instance}[pn] w=[\d.]+u )l=[\d.]+u"
                replacement = lambda match: f"{match.group(1)}l={value:.3f}u"  # noqa: E731
            text, count = re.subn(pattern, replacement, text)
            if count != 2:
                raise SectionError(f"{path.name} {instance}: {count} instances changed, 2 expected")
        path.write_text(text)


def main():
    if len(sys.argv) == 1:
        try:
            simulate()
        except (SectionError, cells.BenchError, OSError, KeyError, StopIteration) as error:
            print(f"sections: {error}", file=sys.stderr)
            return 1
        return 0
    parser = argparse.ArgumentParser(description="re-centre the cells from sections runs at several corners")
    parser.add_argument("folders", nargs="+", help="run folders holding sections.json, one a corner")
    parser.add_argument("--write", action="store_true", help="write the new sizes into the leaves and coils")
    parser.add_argument("--limit", type=float, default=0.25, help="largest log change of a size in one step")
    parser.add_argument("--only", default="", help="search only the sizes whose names match this pattern")
    parser.add_argument("--chain", action="store_true", help="score the 64 states of the cascaded line as well")
    parser.add_argument("--least", action="append", default=[], metavar="COIL=PH",
                        help="smallest value of a line coil, for example xl1=180")
    parser.add_argument("--evaluations", type=int, default=40, help="most objective evaluations of one step")
    parser.add_argument("--gain-weight", action="append", default=[], metavar="CORNER=FACTOR",
                        help="scale of the chain's gain error at one corner, 1 by default")
    parser.add_argument("--phase-weight", action="append", default=[], metavar="CORNER=FACTOR",
                        help="scale of the chain's RMS phase at one corner, 1 by default")
    parser.add_argument("--step-floor", type=float, default=None, metavar="DB",
                        help="smallest code step of the chain below which the search is penalised")
    arguments = parser.parse_args()
    try:
        solve(arguments.folders, arguments.write, arguments.limit, arguments.only, arguments.chain, arguments.least,
              arguments.evaluations, arguments.gain_weight, arguments.step_floor, arguments.phase_weight)
    except (SectionError, OSError) as error:
        print(f"sections: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
