# ---------------------------------------------------------------------------
# fingers.py  merge extracted MOS fingers into one device
# ---------------------------------------------------------------------------
"""Merge the parallel gate fingers that Magic extracts as separate devices.

Fingers of one device share drain, gate, source, bulk, model and length. They
become one instance with summed width, areas and perimeters and ng equal to
the finger count. A finger written with drain and source exchanged joins the
same device with its areas exchanged too. Every other line is kept as it is.

The kit's model gives each instance the outer gate fringe of one finger on
each side (cfrw divided by ng), so a merged instance of ng fingers loses
ng - 1 fingers' fringe. It is put back as explicit gate-to-drain and
gate-to-source capacitors, as Magic writes its own parasitics.
"""
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# outer gate fringe a side, F per um of finger width (cfrw, sg13g2_moslv_parm.lib, rfmode 0)
FRINGE = {"sg13_lv_nmos": 2e-16, "sg13_lv_pmos": 1e-16}

# Magic extracts no gate-to-contact capacitance, so the model keeps its own.
PRE_LAYOUT = "1"
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    mantissa, suffix = match.groups()
    return float(mantissa) * SCALE.get((suffix or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """(name, nodes, model, parameters) of a MOS instance line, or None."""
    tokens = line.split()
    if not tokens or tokens[0][0].lower() not in "xm":
        return None
    positional = [token for token in tokens[1:] if "=" not in token]
    if len(positional) != 5 or positional[4].lower() not in MOS_MODELS:
        return None
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, text = token.split("=", 1)
            parameters[key.lower()] = text
    return tokens[0], positional[:4], positional[4].lower(), parameters


def set_pre_layout(parameters):
    """The instance's parameters with pre_layout as the merge writes it."""
    if "rfmode" in parameters and value(parameters["rfmode"]) != 0:
        raise NetlistError(f"rfmode={parameters['rfmode']} has another fringe")
    return {**parameters, "pre_layout": PRE_LAYOUT}


def apart(text):
    """Magic's netlist with every finger apart, pre_layout as in the merged copy."""
    lines = logical_lines(text)
    count = 0
    for index, line in enumerate(lines):
        mos = parse_mos(line)
        if mos is None:
            continue
        name, nodes, model, parameters = mos
        parameters = set_pre_layout(parameters)
        lines[index] = " ".join([name, *nodes, model] + [f"{key}={text}" for key, text in parameters.items()])
        count += 1
    return "\n".join(lines) + "\n", count


def merge(text):
    """Merged netlist text and a count of (fingers read, devices written)."""
    lines = logical_lines(text)
    devices = {}
    order = []
    fingers = 0
    for index, line in enumerate(lines):
        mos = parse_mos(line)
        if mos is None:
            continue
        name, (drain, gate, source, bulk), model, parameters = mos
        parameters = set_pre_layout(parameters)
        if "m" in parameters and value(parameters["m"]) != 1:
            raise NetlistError(f"{name}: m={parameters['m']} is not merged")
        if "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"{name}: no w or l")
        numbers = {key: value(parameters.get(key, "0")) for key in SUMMED}
        count = int(round(value(parameters.get("ng", "1"))))
        swapped = drain > source
        if swapped:
            drain, source = source, drain
            numbers["as"], numbers["ad"] = numbers["ad"], numbers["as"]
            numbers["ps"], numbers["pd"] = numbers["pd"], numbers["ps"]
        key = (model, drain, gate, source, bulk, round(value(parameters["l"]) * 1e12))
        others = {item: text for item, text in parameters.items() if item not in SUMMED + ("l", "ng", "m")}
        if key not in devices:
            devices[key] = {"name": name, "line": index, "l": parameters["l"], "ng": 0, "others": others,
                            "finger_width": 0.0, **{item: 0.0 for item in SUMMED}}
            order.append(key)
        device = devices[key]
        if others != device["others"]:
            raise NetlistError(f"{name}: {others} differs from {device['name']}: {device['others']}")
        device["ng"] += count
        device["finger_width"] += numbers["w"] / count
        for item in SUMMED:
            device[item] += numbers[item]
        fingers += 1
        lines[index] = None

    for key in order:
        model, drain, gate, source, bulk, _ = key
        device = devices[key]
        extra = "".join(f" {item}={text}" for item, text in device["others"].items())
        lines[device["line"]] = (
            f"{device['name']} {drain} {gate} {source} {bulk} {model} l={device['l']} "
            f"w={device['w']:.6g} ng={device['ng']} as={device['as']:.6g} ad={device['ad']:.6g} "
            f"ps={device['ps']:.6g} pd={device['pd']:.6g}{extra}")
        fringe = FRINGE[model] * 1e6 * (device["finger_width"] - device["w"] / device["ng"])
        if fringe > 0:
            lines[device["line"]] += (f"\nCfd{device['name']} {gate} {drain} {fringe:.6g}"
                                      f"\nCfs{device['name']} {gate} {source} {fringe:.6g}")
    merged = "\n".join(line for line in lines if line is not None) + "\n"
    return merged, (fingers, len(order))


def capacitance(text):
    """Sum of every two-terminal C element, in farads."""
    total = 0.0
    for line in logical_lines(text):
        tokens = line.split()
        if tokens and tokens[0][0].lower() == "c" and len(tokens) >= 4:
            total += value(tokens[3].split("=")[-1])
    return total


def main(argv):
    keep_apart = "--apart" in argv
    argv = [word for word in argv if word != "--apart"]
    if len(argv) != 3:
        print("usage: fingers.py [--apart] EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        if keep_apart:
            merged, fingers = apart(text)
            devices = fingers
        else:
            merged, (fingers, devices) = merge(text)
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"fingers: no MOS device in {argv[1]}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[2]}: written by fenstep/fingers.py from {argv[1]}\n")
        handle.write(merged)
    added = capacitance(merged) - capacitance(text)
    print(f"fingers: {fingers} fingers {'kept apart' if keep_apart else 'merged'} into {devices} devices, "
          f"{1e15 * capacitance(text):.1f} fF kept, {1e15 * added:.1f} fF of gate fringe added, pre_layout={PRE_LAYOUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
