#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

RESISTOR = re.compile(r"sky130_fd_pr__res_(x?high)_po(_\dp\d\d)?$")


class NetlistError(Exception):
    pass


# PARSING

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def element(line):
    """(kind, name, nodes, model, params) of an X or C line."""
    fields = line.split()
    name = fields[0]
    if name[0] in "cC":
        if len(fields) != 4:
            raise NetlistError(f"capacitor line '{line}' is not 'name node node value'")
        return "c", name, fields[1:3], None, fields[3]
    if name[0] in "xX":
        models = [i for i, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
        if len(models) != 1 or models[0] < 2:
            raise NetlistError(f"instance line '{line}' names no kit device")
        index = models[0]
        params = {}
        for field in fields[index + 1:]:
            key, equals, value = field.partition("=")
            if not equals:
                raise NetlistError(f"instance line '{line}' has a parameter '{field}' without a value")
            params[key] = value
        return "x", name, fields[1:index], fields[index], params
    raise NetlistError(f"unexpected line '{line}'")


def read(text):
    """Header lines, the subcircuit's line and ports, its elements and its closing line."""
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("expected one flat subcircuit")
    start, end = starts[0], ends[0]
    ports = lines[start].split()[2:]
    elements = []
    for line in lines[start + 1:end]:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        elements.append(element(line))
    return lines[:start], lines[start], ports, elements, lines[end]


# MERGING

def resistor_kind(item):
    kind, _, nodes, model, params = item
    if kind != "x" or not RESISTOR.match(model):
        return None
    if len(nodes) != 3:
        raise NetlistError(f"{item[1]}: a poly resistor needs three terminals")
    if "l" not in params:
        raise NetlistError(f"{item[1]}: a poly resistor without l")
    return model, params.get("w"), nodes[2]


def joints(elements, ports):
    """Nets that join exactly two resistor ends of one kind and one body net, and nothing else but
    capacitors."""
    touches = {}
    for index, item in enumerate(elements):
        if item[0] != "x":
            continue
        kind = resistor_kind(item)
        for position, node in enumerate(item[2]):
            end = kind is not None and position < 2
            touches.setdefault(node, []).append((index, kind) if end else (index, None))
    found = set()
    for node, uses in touches.items():
        if node in ports or len(uses) != 2:
            continue
        (first, kind), (second, other) = uses
        if kind is not None and kind == other and first != second:
            found.add(node)
    return found


def chains(elements, joint_nets):
    """Resistor indices in series order, each chain from one free end to the other."""
    ends = {}
    for index, item in enumerate(elements):
        if resistor_kind(item) is None:
            continue
        for node in item[2][:2]:
            if node in joint_nets:
                ends.setdefault(node, []).append(index)
    neighbours = {}
    for node, (first, second) in ends.items():
        neighbours.setdefault(first, []).append((second, node))
        neighbours.setdefault(second, []).append((first, node))
    result, seen = [], set()
    for index, item in enumerate(elements):
        if resistor_kind(item) is None or index in seen or len(neighbours.get(index, [])) == 2:
            continue
        chain, previous = [index], None
        seen.add(index)
        while True:
            steps = [(other, node) for other, node in neighbours.get(chain[-1], []) if node != previous]
            if not steps:
                break
            (other, node), = steps
            chain.append(other)
            seen.add(other)
            previous = node
        result.append(chain)
    loose = [index for index in neighbours if index not in seen]
    if loose:
        raise NetlistError(f"resistor segments {', '.join(elements[i][1] for i in loose)} form a closed loop")
    return result


def shared(first, second):
    common = [node for node in first[2][:2] if node in second[2][:2]]
    if len(common) != 1:
        raise NetlistError(f"{first[1]} and {second[1]} do not share one end")
    return common[0]


def merge(elements, ports, keep=()):
    """Every chain of four or more segments keeps its end segments and becomes three resistors, so
    the kit's body capacitance of the middle, which its model puts at a device's two ends, stays one
    segment away from the chain's ends, as it is on the drawn resistor."""
    joint_nets = joints(elements, ports)
    merged, moved = [], {}
    removed = set()
    for chain in chains(elements, joint_nets):
        middle = chain[1:-1]
        if len(middle) < 2 or any(node in keep for i in chain for node in elements[i][2][:2]):
            continue
        lengths = [float(elements[i][4]["l"]) for i in middle]
        total = sum(lengths)

        # ends of the middle, then each joint within it to the end nearer along the chain
        start = shared(elements[chain[0]], elements[middle[0]])
        finish = shared(elements[middle[-1]], elements[chain[-1]])
        walked = 0.0
        for index, following, length in zip(middle, middle[1:], lengths):
            walked += length
            moved[shared(elements[index], elements[following])] = start if walked <= total / 2 else finish

        model, width, body = resistor_kind(elements[middle[0]])
        params = dict(elements[middle[0]][4])
        params["l"] = f"{total:.6g}"
        merged.append(("x", elements[middle[0]][1], [start, finish, body], model, params))
        removed.update(middle)

    result = [item for index, item in enumerate(elements) if index not in removed and item[0] == "x"]
    result += merged
    for item in elements:
        if item[0] != "c":
            continue
        a, b = (moved.get(node, node) for node in item[2])
        if a != b:
            result.append(("c", item[1], [a, b], None, item[4]))
    return result, len(removed), len(merged)


def line(item):
    kind, name, nodes, model, params = item
    if kind == "c":
        return f"{name} {nodes[0]} {nodes[1]} {params}"
    return " ".join([name, *nodes, model] + [f"{key}={value}" for key, value in params.items()])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the inner series segments of each poly resistor in a "
                                     "flat extracted netlist into one device, moving each inner joint's "
                                     "capacitance to that device's nearer end")
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    parser.add_argument("--keep", action="append", default=[], metavar="NET",
                        help="leave every resistor with an end on this net as drawn")
    args = parser.parse_args(argv)

    path = Path(args.netlist)
    if not path.is_file():
        print(f"merge_series: {path}: no such netlist", file=sys.stderr)
        return 1
    try:
        header, subckt, ports, elements, ends = read(path.read_text())
        result, segments, resistors = merge(elements, ports, args.keep)
        absent = [net for net in args.keep if not any(net in item[2] for item in elements)]
        if absent:
            raise NetlistError(f"no element on {', '.join(absent)}")
    except NetlistError as error:
        print(f"merge_series: {path}: {error}", file=sys.stderr)
        return 1
    if not resistors:
        print(f"merge_series: {path}: no resistor of four segments or more", file=sys.stderr)
        return 1

    text = header + [f"* written by tools/merge_series.py from {path}: {segments} inner segments merged into "
                     f"{resistors} resistors", subckt] + [line(item) for item in result] + [ends]
    Path(args.out).write_text("\n".join(text) + "\n")
    print(f"merge_series: {segments} inner segments into {resistors} resistors, {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
