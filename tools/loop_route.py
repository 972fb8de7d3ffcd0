#!/usr/bin/env python3
"""Copy the circuits for the schematic configuration, with the loop-break route resistors and
the drawn core's extracted wiring as wire loads put into mult_core."""

import argparse
import re

import circuit_copy

ROUTE_OHMS = 50
HALVES = ("a", "b")

# The servo's route runs from its output to both VCR gates, where servo_loop injects.
SERVO_NET = "vctl"
SERVO_GATES = "vctl_gate"
SERVO_INSTANCES = ("xvcra", "xvcrb")

# net, capacitance to vss, origin
# The wiring that the drawn core's extraction puts on each net, coupling counted as if to vss
# (make extract, runs/extract.log).
WIRE_LOADS = [
    ("gpa", "74f", "level-shifter n-wells and the tracks across the squarer array"),
    ("gna", "76f", ""),
    ("gpb", "77f", ""),
    ("gnb", "71f", ""),
    ("ga", "48f", ""),
    ("gb", "46f", ""),
    ("s", "47f", ""),
    ("rep", "28f", ""),
    ("vgt", "68f", ""),
    ("vctl", "45f", ""),
    ("xa", "31f", ""),
    ("xb", "32f", ""),
]

# Nets inside core_half, loaded once in the subcircuit so that both halves carry them.
HALF_LOADS = [
    ("ncomp", "10f", "MIM top plate fringe to its bottom plate"),
]


class RouteError(Exception):
    pass


def body_range(lines, cell="mult_core"):
    start = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{cell}\b", line, re.I)]
    if len(start) != 1:
        raise RouteError(f"expected one .subckt {cell}, found {len(start)}")
    end = [index for index, line in enumerate(lines) if index > start[0] and re.match(r"\s*\.ends\b", line, re.I)]
    if not end:
        raise RouteError(f"no .ends after .subckt {cell}")
    return range(start[0] + 1, end[0])


def nets(line):
    return line.partition(";")[0].split()[1:]


def instance(lines, body, name):
    found = [index for index in body if re.match(rf"\s*{name}\s", lines[index], re.I)]
    if len(found) != 1:
        raise RouteError(f"expected one instance {name} in mult_core, found {len(found)}")
    return found[0]


def rewire(lines, index, place, net):
    code, _, comment = lines[index].rstrip("\n").partition(";")
    fields = code.split()
    fields[place] = net
    lines[index] = " ".join(fields) + (f" ;{comment}" if comment else "") + "\n"


def check_unused(lines, body, net):
    used = [index for index in body if net in nets(lines[index])]
    if used:
        raise RouteError(f"net {net} is already used in mult_core: {lines[used[0]].strip()}")


def route(text):
    """mult_core with its route resistors and wire loads, from a core that holds neither."""
    lines = text.splitlines(keepends=True)
    body = body_range(lines)
    ideal = [index for index in body if re.match(r"\s*[rcl]", lines[index], re.I)]
    if ideal:
        raise RouteError(f"mult_core already holds an ideal element: {lines[ideal[0]].strip()}")

    # MIRROR LOOP ROUTES
    inserts = {}
    for half in HALVES:
        x, xf = f"x{half}", f"xf{half}"
        index = instance(lines, body, f"xhalf{half}")
        fields = lines[index].partition(";")[0].split()
        places = [place for place in range(1, len(fields) - 1)
                  if fields[place] == x and fields[place + 1] == x and fields[place - 1] != x]
        if len(places) != 1:
            raise RouteError(f"xhalf{half} does not connect '{x} {x}': {lines[index].strip()}")
        check_unused(lines, body, xf)
        rewire(lines, index, places[0] + 1, xf)
        inserts[index] = f"rw_x{half} {x} {xf} {ROUTE_OHMS}\n"

    # SERVO ROUTE
    check_unused(lines, body, SERVO_GATES)
    for name in SERVO_INSTANCES:
        index = instance(lines, body, name)
        places = [place for place, net in enumerate(nets(lines[index]), 1) if net == SERVO_NET]
        if len(places) != 1:
            raise RouteError(f"{name} does not connect {SERVO_NET} once: {lines[index].strip()}")
        rewire(lines, index, places[0], SERVO_GATES)
    inserts[index] = f"rw_{SERVO_NET} {SERVO_NET} {SERVO_GATES} {ROUTE_OHMS}\n"

    # WIRE LOADS
    present = {net for index in body for net in nets(lines[index])}
    missing = [net for net, _, _ in WIRE_LOADS if net not in present]
    if missing:
        raise RouteError(f"no net {' '.join(missing)} in mult_core for its wire load")
    loads = "* WIRE LOADS\n"
    for net, value, origin in WIRE_LOADS:
        loads += f"cw_{net} {net} vss {value}" + (f" ; {origin}" if origin else "") + "\n"

    # HALF LOADS
    half = body_range(lines, "core_half")
    present = {net for index in half for net in nets(lines[index])}
    missing = [net for net, _, _ in HALF_LOADS if net not in present]
    if missing:
        raise RouteError(f"no net {' '.join(missing)} in core_half for its wire load")
    half_loads = "".join(f"cw_{net} {net} vss {value}" + (f" ; {origin}" if origin else "") + "\n"
                         for net, value, origin in HALF_LOADS)

    inserts[body.stop - 1] = inserts.get(body.stop - 1, "") + loads
    inserts[half.stop - 1] = half_loads
    for index in sorted(inserts, reverse=True):
        lines.insert(index + 1, inserts[index])
    return "".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", default="circuits")
    parser.add_argument("--out", default="build/schematic")
    args = parser.parse_args()

    circuit_copy.write(args.source, args.out, "loop_route.py", route, RouteError)
    print(f"loop_route.py: {args.out}/ written, mult_core with rw_xa, rw_xb and rw_{SERVO_NET} of {ROUTE_OHMS} Ohm "
          f"and {len(WIRE_LOADS) + len(HALF_LOADS)} wire loads")


if __name__ == "__main__":
    main()
