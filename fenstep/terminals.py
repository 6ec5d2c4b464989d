# ---------------------------------------------------------------------------
# terminals.py  drawn wiring resistance into the merged core
# ---------------------------------------------------------------------------
"""Put the wiring resistance that the layout script computes into the merged
netlist.

The sign-off extracts capacitance only, so the contacts, cuts, straps and
tracks between the elements of each cell are in no netlist.
layout/atten_cells.tcl sums them at wcs and writes one row an item:

- terminal: a stack pin, strips to its track. Each merged device whose gate
  is x<cell>_<stack>_g1 carries the stack's d pin and the one whose gate is
  _g2 its s pin. That pin's node is split, and the row's resistance joins the
  device side to the track. A shunt stack's vss pin takes the row of its
  whole path to the cell's local vss node, and a series stack takes half its
  cell side's through path at each pin.
- pin: a resistor or capacitor terminal, its own cuts and its landing on the
  track.
- segment: a track between the pins of two neighbouring elements.

Where a track has segments, every element on it gets its own track node, and
the segments join those nodes. The port of a line track stays at its series
element, and an inner track keeps its name at the first element of its first
segment, where the extracted capacitance of the whole track stays.

Each resistor follows temperature with the first-order coefficient of the
kit's own wiring model (Rparasitic), read from the kit's resistor library. The
sign-off's netlist check takes primitive elements only, so the coefficient is
written on each resistor rather than the kit's subcircuit instantiated.

The layout script writes its table three times, at the high-end (hrhc),
typical and low-end (lrhc) wiring values of the kit's Magic extraction file.
Each table is wired into the same netlist, and the three must differ only in
the values of the added resistors. Each resistor then holds its high-end value
and the scale drawn(1, typical/high, low/high) of spice/wiring.spice, whose
parameter wiring picks one: 1 the high-end values (the default), 0 the typical
and -1 the low-end ones. The value itself stays a number, which the sign-off
reads.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fenstep.fingers import NetlistError, logical_lines, parse_mos  # noqa: E402

ROW = re.compile(r"^(through|terminal|vss|pin)\s+([a-z0-9]+)_(\d+)\s+([pn])\s+(\S+)\s+(\d+(?:\.\d+)?)$")
SEGMENT = re.compile(r"^segment\s+([a-z0-9]+)_(\d+)\s+([pn])\s+(\w+)\s+(\w+)\s+(\w+)\s+(\d+(?:\.\d+)?)$")
GATE = re.compile(r"^x(\d+)_(x\w+?)([pn])_g([12])$")
LINE_NETS = ("ctl", "ctlb", "vss")
PASSIVES = ("rppd", "rsil", "cap_cmim")
WIRING = re.compile(r"^\.subckt\s+rparasitic\b(.*?)^\.ends", re.I | re.M | re.S)
TC1 = re.compile(r"\btc1\s*=\s*([-+0-9.eE]+)", re.I)


def wiring_coefficient(text):
    """First-order temperature coefficient (1/K) of the kit's Rparasitic wiring model."""
    body = WIRING.search(text)
    if not body:
        raise NetlistError("no Rparasitic subcircuit in the kit's resistor library")
    match = TC1.search(body.group(1))
    if not match:
        raise NetlistError("Rparasitic gives no TC1")
    value = float(match.group(1))
    if not 0 < value < 0.01:
        raise NetlistError(f"Rparasitic TC1 {value} is not a metal's coefficient")
    return value


# ---------------------------------------------------------------------------
# Layout script's table and the leaves
# ---------------------------------------------------------------------------

def read_table(text):
    """Rows {(kind, cell index, side, element): ohms}, cell kinds {index: kind} and
    segments {(cell index, side, net): [(element, element, ohms)]} of the layout script's table."""
    rows, kinds, segments = {}, {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = ROW.match(line.strip())
        if match:
            kind, cell, index, side, element, ohms = match.groups()
            key = (kind, int(index), side, element)
            if key in rows:
                raise NetlistError(f"resistance table, line {number}: {kind} {cell}_{index} {side} {element} twice")
            rows[key] = float(ohms)
        else:
            match = SEGMENT.match(line.strip())
            if not match:
                raise NetlistError(f"resistance table, line {number}: unreadable: {line!r}")
            cell, index, side, net, first, second, ohms = match.groups()
            segments.setdefault((int(index), side, net), []).append((first, second, float(ohms)))
        if kinds.setdefault(int(index), cell) != cell:
            raise NetlistError(f"resistance table, line {number}: cell {index} is {kinds[int(index)]} elsewhere")
    if not rows:
        raise NetlistError("resistance table is empty")
    return rows, kinds, segments


def leaf_body(text, cell):
    body = re.search(rf"^\.subckt {cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise NetlistError(f"no subcircuit {cell}")
    return body.group(0).splitlines()


def stack_pins(text, cell):
    """{p-side stack name: (local d net, local s net)} of one leaf netlist."""
    pins = {}
    for line in leaf_body(text, cell):
        tokens = line.split()
        if len(tokens) >= 6 and tokens[5] == "swstack" and tokens[0].lower().endswith("p"):
            pins[tokens[0].lower()] = tuple(net if net in LINE_NETS else net[:-1] for net in tokens[1:3])
    if not pins:
        raise NetlistError(f"{cell} holds no p-side swstack")
    return pins


def leaf_passives(text, cell):
    """{p-side element name: (model, (local net, local net))} of the resistors and capacitors of a leaf."""
    found = {}
    for line in leaf_body(text, cell):
        tokens = line.split()
        if len(tokens) >= 4 and tokens[0][0] in "Xx" and tokens[0].lower().endswith("p"):
            model = next((token for token in tokens[1:] if token in PASSIVES), None)
            if model:
                nets = tuple(net if net in LINE_NETS else net[:-1] for net in tokens[1:3])
                found[tokens[0].lower()] = (model, nets)
    return found


def net_name(cell, side, net):
    """Node of a cell's local net in the extracted netlist."""
    if net == "in":
        return f"a{cell}{side}"
    if net == "out":
        return f"b{cell}{side}"
    if net in LINE_NETS:
        return net
    return f"x{cell}_{net}{side}"


# ---------------------------------------------------------------------------
# Stack terminals
# ---------------------------------------------------------------------------

def insert(text, rows, pins, tc1):
    """Merged netlist lines with one resistor a stack terminal, the count of resistors, and the
    line of each resistor {(cell, side, stack, net): index}, whose last node is the track.

    pins maps a cell index to the stack pins of its leaf. Every stack device
    must find its row, and every terminal row must be used. tc1 is the
    resistors' temperature coefficient from the nominal temperature."""
    lines = logical_lines(text)
    resistors = {}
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
        resistors[index] = ((cell, side, stack, net), f"Rt{added} {split} {node} {ohms:.4g} tc1={tc1:.4g}")
        added += 1
    out, ends = [], {}
    for index, line in enumerate(lines):
        out.append(line)
        if index in resistors:
            key, resistor = resistors[index]
            ends[key] = len(out)
            out.append(resistor)
    unused = sorted(key for key in rows if key not in used and key[0] == "terminal")
    if unused:
        raise NetlistError(f"terminal rows with no device: {unused[:4]}")
    return out, added, ends


# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------

def passive_line(lines, model, nodes):
    """Index of the one resistor or capacitor of a model between two nodes, either already split at a pin."""
    found = []
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens or tokens[0][0].lower() != "x" or model not in tokens:
            continue
        if {re.sub(r"_e\d+$", "", token) for token in tokens[1:3]} == set(nodes):
            found.append(index)
    if len(found) != 1:
        raise NetlistError(f"{len(found)} {model} between {nodes[0]} and {nodes[1]}, one expected")
    return found[0]


def wire_tracks(lines, rows, segments, stacks, passives, series, ends, tc1):
    """Lines with every track split at its pins, and the count of resistors added.

    stacks and passives map a cell index to its leaf's stack pins and its
    resistors and capacitors, series to the series element of each cell, and
    ends to the stack terminal resistors of insert()."""
    used = set()
    added = 0
    tracks = dict(segments)
    for kind, cell, side, item in rows:
        if kind == "pin":
            tracks.setdefault((cell, side, item.split(".")[1]), [])
    for (cell, side, net), parts in sorted(tracks.items()):
        node = net_name(cell, side, net)
        elements = []
        for first, second, _ in parts:
            elements += [element for element in (first, second) if element not in elements]
        if not parts:
            elements = [item.split(".")[0] for kind, index, edge, item in rows
                        if kind == "pin" and (index, edge) == (cell, side) and item.split(".")[1] == net]
        anchor = series[cell] if net in ("in", "out") else (parts[0][0] if parts else elements[0])
        if anchor not in elements:
            raise NetlistError(f"cell {cell} {side} track {net}: its port element {anchor} has no segment")
        track = {element: node if element == anchor else f"{node}_w{added + index}"
                 for index, element in enumerate(elements)}
        linked = {anchor}
        for _ in parts:
            for first, second, _ in parts:
                if first in linked or second in linked:
                    linked |= {first, second}
        if linked != set(elements):
            raise NetlistError(f"cell {cell} {side} track {net}: segments leave {sorted(set(elements) - linked)} apart")

        for element in elements:
            if element in stacks[cell]:
                key = (cell, side, element, net)
                if key not in ends:
                    raise NetlistError(f"cell {cell} {side}: stack {element} has no terminal on {net}")
                tokens = lines[ends[key]].split()
                tokens[2] = track[element]
                lines[ends[key]] = " ".join(tokens)
                continue
            if element not in passives[cell]:
                raise NetlistError(f"cell {cell} {side} track {net}: no element {element} in the leaf")
            row = ("pin", cell, side, f"{element}.{net}")
            if row not in rows:
                raise NetlistError(f"cell {cell} {side}: no pin row for {element}.{net}")
            used.add(row)
            model, nets = passives[cell][element]
            index = passive_line(lines, model, [net_name(cell, side, name) for name in nets])
            tokens = lines[index].split()
            pinned = f"{node}_e{added}"
            tokens[1 + tokens[1:3].index(node)] = pinned
            lines[index] = " ".join(tokens)
            lines.insert(index + 1, f"Rw{added} {pinned} {track[element]} {rows[row]:.4g} tc1={tc1:.4g}")
            ends = {key: position + (position > index) for key, position in ends.items()}
            added += 1
        for first, second, ohms in parts:
            lines.append(f"Rw{added} {track[first]} {track[second]} {max(ohms, 1e-4):.4g} tc1={tc1:.4g}")
            added += 1
    unused = sorted(key for key in rows if key not in used and key[0] == "pin")
    if unused:
        raise NetlistError(f"pin rows on no track: {unused[:4]}")
    return lines, added


def wire(text, rows, segments, stacks, passives, tc1):
    """Merged netlist text with every stack terminal, pin and track segment in it, and the two counts."""
    series = {index: element for (kind, index, _, element) in rows if kind == "through"}
    lines, added, ends = insert(text, rows, stacks, tc1)
    body = next((index for index, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if body is None:
        raise NetlistError("the merged netlist has no .ends")
    inside, wired = wire_tracks(lines[:body], rows, segments, stacks, passives, series, ends, tc1)
    return "\n".join(inside + lines[body:]) + "\n", added, wired


# ---------------------------------------------------------------------------
# Three wiring values in one netlist
# ---------------------------------------------------------------------------

WIRINGS = ("high", "typical", "low")
PICK = [
    "* drawn wiring: each Rt and Rw resistor holds its value at the kit's high-end (hrhc) wiring values and",
    "* the scale to its typical and low-end (lrhc) ones; spice/wiring.spice defines drawn() and its",
    "* parameter wiring, 1 for the high-end (the default), 0 for the typical and -1 for the low-end values",
]


def combine(texts):
    """One netlist from the same netlist wired with each table of WIRINGS: every added resistor keeps its
    high-end value and takes scale={drawn(1, typical/high, low/high)}. Any other difference between the
    three is an error."""
    split = [text.splitlines() for text in texts]
    if len(split) != len(WIRINGS) or len({len(lines) for lines in split}) != 1:
        raise NetlistError("the netlists of the three wiring tables differ in length")
    out = []
    for number, lines in enumerate(zip(*split), 1):
        tokens = [line.split() for line in lines]
        added = tokens[0][:1] and tokens[0][0][:2] in ("Rt", "Rw")
        if not added:
            if len(set(lines)) != 1:
                raise NetlistError(f"line {number}: the wiring tables give different netlists: {lines[0]!r}")
            out.append(lines[0])
            continue
        if any(len(words) != len(tokens[0]) or words[:3] != tokens[0][:3] or words[4:] != tokens[0][4:]
               for words in tokens):
            raise NetlistError(f"line {number}: the wiring tables give different resistors: {lines[0]!r}")
        values = [float(words[3]) for words in tokens]
        if not values[0] >= values[1] >= values[2] > 0:
            raise NetlistError(f"line {number}: {tokens[0][0]} is not high >= typical >= low > 0: {values}")
        ratios = ", ".join(f"{value / values[0]:.4g}" for value in values[1:])
        out.append(" ".join(tokens[0][:4] + tokens[0][4:] + [f"scale={{drawn(1, {ratios})}}"]))
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 9:
        print("usage: terminals.py MERGED.spice HIGH.txt TYPICAL.txt LOW.txt CELLS.spice LEAF_FOLDER "
              "KIT_RESISTORS.lib OUT.spice", file=sys.stderr)
        return 2
    merged, tables, (cells, leaves, library, out) = argv[1], argv[2:5], argv[5:]
    try:
        tc1 = wiring_coefficient(Path(library).read_text())
        order = {}
        for line in Path(cells).read_text().splitlines():
            tokens = line.split()
            if tokens and re.fullmatch(r"x\d+", tokens[0]) and tokens[-1].startswith("att_"):
                order[int(tokens[0][1:])] = tokens[-1]
        texts = []
        for table in tables:
            rows, kinds, segments = read_table(Path(table).read_text())
            stacks, passives = {}, {}
            for index, kind in kinds.items():
                if order.get(index, "") != f"att_{kind}":
                    raise NetlistError(f"table cell {kind}_{index} is {order.get(index, 'absent')} in {cells}")
                text = (Path(leaves) / f"att_{kind}.spice").read_text()
                stacks[index] = stack_pins(text, f"att_{kind}")
                passives[index] = leaf_passives(text, f"att_{kind}")
            text, added, wired = wire(Path(merged).read_text(), rows, segments, stacks, passives, tc1)
            texts.append(text)
        text = combine(texts)
    except (OSError, NetlistError) as error:
        print(f"terminals: {error}", file=sys.stderr)
        return 1
    header = [f"* {out}: written by fenstep/terminals.py from {merged} and {', '.join(tables)}"] + PICK
    Path(out).write_text("\n".join(header) + "\n" + text)
    print(f"terminals: {added} stack terminals and {wired} pins and track segments given their drawn resistance "
          f"from {', '.join(tables)} (high, typical, low), tc1 {tc1:g}/K")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
