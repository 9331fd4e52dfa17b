"""Finger merge of an extracted netlist."""

# Magic extracts every finger of a multi-finger transistor as a device of its
# own. The fingers of one transistor share gate, body, model, length and finger
# width, and connect the same pair of nets, so they are written back as one
# device with the schematic's form (w the total width, nf the finger count),
# which simulates as the schematic does at a fraction of the cost. Diffusion
# areas and perimeters are summed on the net they belong to. Every other line,
# the wiring capacitance above all, is kept as it is.

import re
import sys
from collections import OrderedDict

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
KNOWN = {"ad", "as", "pd", "ps", "w", "l"}
TRANSISTOR = re.compile(r"\ssky130_fd_pr__[np]fet")


def parse_device(line, known=KNOWN):
    match = DEVICE.match(line)
    if not match:
        raise ValueError(f"unparsed transistor line: {line}")
    name, drain, gate, source, body, model, rest = match.groups()
    params = dict(PARAMETER.findall(rest))
    if set(params) != known or PARAMETER.sub("", rest).strip():
        raise ValueError(f"unexpected parameters in: {line}")
    values = {key: float(value) for key, value in params.items()}
    return name, drain, gate, source, body, model, values


def merge(lines):
    """Return the netlist lines with parallel fingers joined."""
    groups = OrderedDict()
    out = []
    for line in lines:
        if not line.startswith("X") or not TRANSISTOR.search(line):
            out.append(line)
            continue
        name, drain, gate, source, body, model, values = parse_device(line)
        first, second = sorted((drain, source))
        key = (model, gate, body, first, second, values["l"], values["w"])
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, "area": {first: 0.0, second: 0.0},
                           "perimeter": {first: 0.0, second: 0.0}}
            out.append(key)
        group = groups[key]
        group["fingers"] += 1
        group["area"][drain] += values["ad"]
        group["area"][source] += values["as"]
        group["perimeter"][drain] += values["pd"]
        group["perimeter"][source] += values["ps"]

    # write each group where its first finger stood
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, body, first, second, length, width = item
        group = groups[item]
        fingers = group["fingers"]
        area, perimeter = dict(group["area"]), dict(group["perimeter"])

        # a device shorted end to end splits its net's area between its two ends
        if first == second:
            area = {first: area[first] / 2}
            perimeter = {first: perimeter[first] / 2}
        merged.append(
            f"{group['name']} {first} {gate} {second} {body} {model} "
            f"ad={area[first]:.6g} pd={perimeter[first]:.6g} "
            f"as={area[second]:.6g} ps={perimeter[second]:.6g} "
            f"w={width * fingers:.6g} l={length:.6g} nf={fingers}")
    return merged


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise ValueError(f"{source} holds no subcircuit")
    merged = merge(lines)
    before = sum(1 for line in lines if TRANSISTOR.search(line))
    after = sum(1 for line in merged if TRANSISTOR.search(line))
    with open(target, "w") as handle:
        handle.write("* fingers joined by layout/merge.py from " + source + "\n")
        handle.write("\n".join(merged) + "\n")
    print(f"{source}: {before} transistor fingers written as {after} transistors in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py EXTRACTED.spice MERGED.spice")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as problem:
        sys.exit(f"merge: {problem}")
