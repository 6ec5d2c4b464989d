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

The series-arm line that the script draws inside the 8 dB and 4 dB cells is
wire of the input net in the extraction. Its resistor's input pin is split off
that net, and the line's inductance and resistance join the two.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fenstep.fingers import NetlistError, logical_lines, parse_mos  # noqa: E402

NUMBER = r"(-?\d+(?:\.\d+)?)"
LINE_ROW = re.compile(rf"^line\s+([a-z0-9]+)_(\d+)\s+([pn])\s+(\w+)\s+(\w+)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}"
                      rf"\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}$")
LINE_HEADER = "# series-arm lines written by layout/atten_cells.tcl"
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


def read_lines(text):
    """{(cell index, side): (kind, resistor, inner net, pH, ohms)} of the layout script's series-line table."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not lines[0].startswith(LINE_HEADER):
        raise NetlistError("series-line table has no header from layout/atten_cells.tcl")
    rows = {}
    for number, line in enumerate(lines[1:], 2):
        match = LINE_ROW.match(line.strip())
        if not match:
            raise NetlistError(f"series-line table, line {number}: unreadable: {line!r}")
        kind, index, side, resistor, inner, _, _, ph, ohms, _, _ = match.groups()
        key = (int(index), side)
        if key in rows:
            raise NetlistError(f"series-line table, line {number}: {kind}_{index} {side} twice")
        rows[key] = (kind, resistor, inner, float(ph), float(ohms))
    return rows


def leaf_nets(text, cell, element):
    """Local nets of the first two pins of one p-side element of a leaf netlist."""
    body = re.search(rf"^\.subckt {cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise NetlistError(f"no subcircuit {cell}")
    for line in body.group(0).splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == element:
            return tuple(net if net in LINE_NETS else net[:-1] for net in tokens[1:3])
    raise NetlistError(f"{cell} holds no {element}")


def insert_lines(text, rows):
    """Merged netlist with each series-arm resistor's input pin fed through its line, and the count.

    The sign-off takes only kit devices, resistors and capacitors in the extracted netlist, so this copy
    with its inductors can be simulated but not signed off as the extraction (design notes, section 6)."""
    lines = logical_lines(text)
    for (index, side), (kind, resistor, inner, ph, ohms) in sorted(rows.items()):
        ends = {f"a{index}{side}", f"x{index}_{inner}{side}"}
        found = [number for number, line in enumerate(lines)
                 if len(line.split()) > 4 and line.split()[4] in ("rppd", "rsil") and set(line.split()[1:3]) == ends]
        if len(found) != 1:
            raise NetlistError(f"cell {index} {side}: {len(found)} resistors between {sorted(ends)}, one expected")
        tokens = lines[found[0]].split()
        split = f"x{index}_sl{side}"
        tokens[1:3] = [split if node == f"a{index}{side}" else node for node in tokens[1:3]]
        lines[found[0]] = " ".join(tokens) + (f"\nLsl{index}{side} a{index}{side} {split}_l {ph:.4g}p"
                                              f"\nRsl{index}{side} {split}_l {split} {ohms:.4g}")
    return "\n".join(lines) + "\n", len(rows)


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
    if len(argv) != 7:
        print("usage: terminals.py MERGED.spice RESISTANCE.txt SERIES_LINES.txt CELLS.spice LEAF_FOLDER OUT.spice",
              file=sys.stderr)
        return 2
    merged, table, series, cells, leaves, out = argv[1:]
    try:
        rows, kinds = read_table(Path(table).read_text())
        lines = read_lines(Path(series).read_text())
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
        for (index, side), (kind, resistor, inner, _, _) in lines.items():
            if kinds.get(index) != kind:
                raise NetlistError(f"series line of {kind}_{index} on a cell that the resistance table calls "
                                   f"{kinds.get(index, 'absent')}")
            nets = leaf_nets((Path(leaves) / f"att_{kind}.spice").read_text(), f"att_{kind}", resistor)
            if sorted(nets) != sorted(("in", inner)):
                raise NetlistError(f"att_{kind} {resistor} joins {nets}, not the input and {inner}")
        text, added = insert(Path(merged).read_text(), rows, pins)
        text, fed = insert_lines(text, lines)
    except (OSError, NetlistError) as error:
        print(f"terminals: {error}", file=sys.stderr)
        return 1
    Path(out).write_text(f"* {out}: written by fenstep/terminals.py from {merged}, {table} and {series}\n{text}")
    print(f"terminals: {added} stack terminals given their drawn resistance from {table}, "
          f"{fed} series-arm lines from {series}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
