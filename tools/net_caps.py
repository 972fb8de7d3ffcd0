#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a capacitance")
    number, suffix = match.groups()
    suffix = suffix.lower()
    if suffix.startswith("meg"):
        raise ValueError(f"'{text}' is not a capacitance")
    if suffix and suffix[0] not in SCALE:
        raise ValueError(f"'{text}' has an unknown unit")
    return float(number) * (SCALE[suffix[0]] if suffix else 1.0)


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def capacitors(text):
    """(net, net, farad) of every capacitor element."""
    found = []
    for line in joined_lines(text):
        fields = line.split()
        if not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise ValueError(f"capacitor line '{line}' has no value")
        found.append((fields[1], fields[2], value(fields[3])))
    if not found:
        raise ValueError("no capacitor in the netlist")
    return found


def net_totals(elements, nets):
    """Wiring capacitance on each net, coupling to any other net counted in full."""
    totals = {net: 0.0 for net in nets}
    for first, second, farad in elements:
        if first == second:
            continue
        for net in (first, second):
            if net in totals:
                totals[net] += farad
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of nets in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--pair", nargs=2, action="append", default=[], metavar=("FIRST", "SECOND"),
                        help="also print the first net's capacitance less the second's")
    args = parser.parse_args(argv)

    path = Path(args.netlist)
    if not path.is_file():
        print(f"net_caps: {path}: no such netlist", file=sys.stderr)
        return 1
    try:
        elements = capacitors(path.read_text())
    except ValueError as error:
        print(f"net_caps: {path}: {error}", file=sys.stderr)
        return 1
    seen = {net for first, second, _ in elements for net in (first, second)}
    unlisted = [net for pair in args.pair for net in pair if net not in args.nets]
    if unlisted:
        print(f"net_caps: a pair names {', '.join(unlisted)}, which is not among the nets", file=sys.stderr)
        return 1
    missing = [net for net in args.nets if net not in seen]
    if missing:
        print(f"net_caps: {path}: no capacitor on {', '.join(missing)}", file=sys.stderr)
        return 1
    totals = net_totals(elements, args.nets)
    for net, farad in totals.items():
        print(f"{net}_ff = {farad * 1e15:.2f}")
    for first, second in args.pair:
        print(f"{first}_{second}_difference_ff = {(totals[first] - totals[second]) * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
