# ---------------------------------------------------------------------------
# terminals.py  drawn stack terminal resistance into the merged core
# ---------------------------------------------------------------------------
"""Put the resistance that the layout script computes at each stack terminal
in series with that terminal of the merged netlist.

The sign-off extracts capacitance only, so the contacts, cuts and straps
between each switch stack and its line or vss track are in no netlist.
layout/atten_cells.tcl sums them at wcs and writes one row a terminal. Each
merged device whose gate is x<cell>_<stack>_g1 carries the stack's d pin and
the one whose gate is _g2 its s pin. That pin's node is split, and the row's
resistance joins the device side to the track. A shunt stack's vss pin takes
the row of its whole path to the cell's local vss node, and a series stack
takes half its cell side's through path at each pin.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fenstep.fingers import NetlistError, logical_lines, parse_mos  # noqa: E402

ROW = re.compile(r"^(through|terminal|vss)\s+([a-z0-9]+)_(\d+)\s+([pn])\s+(\S+)\s+(\d+(?:\.\d+)?)$")
GATE = re.compile(r"^x(\d+)_(x\w+?)([pn])_g([12])$")
LINE_NETS = ("ctl", "ctlb", "vss")


def read_table(text):
    """{(kind, cell index, side, element): ohms} of the layout script's table, and the cell kinds."""
    rows, kinds = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = ROW.match(line.strip())
        if not match:
            raise NetlistError(f"resistance table, line {number}: unreadable: {line!r}")
        kind, cell, index, side, element, ohms = match.groups()
        key = (kind, int(index), side, element)
        if key in rows:
            raise NetlistError(f"resistance table, line {number}: {kind} {cell}_{index} {side} {element} twice")
        rows[key] = float(ohms)
        kinds[int(index)] = cell
    if not rows:
        raise NetlistError("resistance table is empty")
    return rows, kinds


def stack_pins(text, cell):
    """{p-side stack name: (local d net, local s net)} of one leaf netlist."""
    body = re.search(rf"^\.subckt {cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise NetlistError(f"no subcircuit {cell}")
    pins = {}
    for line in body.group(0).splitlines():
        tokens = line.split()
        if len(tokens) >= 6 and tokens[5] == "swstack" and tokens[0].lower().endswith("p"):
            pins[tokens[0].lower()] = tuple(net if net in LINE_NETS else net[:-1] for net in tokens[1:3])
    if not pins:
        raise NetlistError(f"{cell} holds no p-side swstack")
    return pins


def insert(text, rows, pins):
    """Merged netlist with one resistor a stack terminal, and the count of resistors.

    pins maps a cell index to the stack pins of its leaf. Every stack device
    must find its row, and every terminal row must be used."""
    lines = logical_lines(text)
    used = set()
    added = 0
    for index, line in enumerate(lines):
        mos = parse_mos(line)
        if mos is None:
            continue
        name, nodes, model, parameters = mos
        match = GATE.match(nodes[1])
        if not match:
            raise NetlistError(f"{name}: gate {nodes[1]} names no stack")
        cell, stack, side, half = int(match[1]), match[2] + "p", match[3], match[4]
        if cell not in pins or stack not in pins[cell]:
            raise NetlistError(f"{name}: no stack {stack} in cell {cell}")
        inner = f"x{cell}_{stack[:-1]}{side}_mid"
        outer = [node for node in (nodes[0], nodes[2]) if node != inner]
        if len(outer) != 1:
            raise NetlistError(f"{name}: {nodes[0]} and {nodes[2]} hold no single outer node")
        net = pins[cell][stack][0 if half == "1" else 1]
        key = ("terminal", cell, side, f"{stack}.{net}")
        if key not in rows:
            raise NetlistError(f"{name}: no terminal row for cell {cell} {side} {stack}.{net}")
        used.add(key)
        ohms = rows[key]
        if net == "vss" and ("vss", cell, side, stack) in rows:
            ohms = max(ohms, rows[("vss", cell, side, stack)])
            used.add(("vss", cell, side, stack))
        if ("through", cell, side, stack) in rows:
            ohms += rows[("through", cell, side, stack)] / 2
            used.add(("through", cell, side, stack))
        node = outer[0]
        split = f"{node}_t{added}"
        lines[index] = re.sub(rf"(?<=\s){re.escape(node)}(?=\s)", split, line, count=1)
        for other, text_line in enumerate(lines):
            tokens = text_line.split() if text_line else []
            if tokens and tokens[0] in (f"Cfd{name}", f"Cfs{name}") and node in tokens[1:3]:
                lines[other] = " ".join([tokens[0]] + [split if token == node else token for token in tokens[1:3]]
                                        + tokens[3:])
        lines[index] += f"\nRt{added} {split} {node} {ohms:.4g}"
        added += 1
    unused = sorted(key for key in rows if key not in used and key[0] == "terminal")
    if unused:
        raise NetlistError(f"terminal rows with no device: {unused[:4]}")
    return "\n".join(lines) + "\n", added


def main(argv):
    if len(argv) != 6:
        print("usage: terminals.py MERGED.spice RESISTANCE.txt CELLS.spice LEAF_FOLDER OUT.spice", file=sys.stderr)
        return 2
    merged, table, cells, leaves, out = argv[1:]
    try:
        rows, kinds = read_table(Path(table).read_text())
        order = {}
        for line in Path(cells).read_text().splitlines():
            tokens = line.split()
            if tokens and re.fullmatch(r"x\d+", tokens[0]) and tokens[-1].startswith("att_"):
                order[int(tokens[0][1:])] = tokens[-1]
        pins = {}
        for index, kind in kinds.items():
            if order.get(index, "") != f"att_{kind}":
                raise NetlistError(f"table cell {kind}_{index} is {order.get(index, 'absent')} in {cells}")
            pins[index] = stack_pins((Path(leaves) / f"att_{kind}.spice").read_text(), f"att_{kind}")
        text, added = insert(Path(merged).read_text(), rows, pins)
    except (OSError, NetlistError) as error:
        print(f"terminals: {error}", file=sys.stderr)
        return 1
    Path(out).write_text(f"* {out}: written by fenstep/terminals.py from {merged} and {table}\n{text}")
    print(f"terminals: {added} stack terminals given their drawn resistance from {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
