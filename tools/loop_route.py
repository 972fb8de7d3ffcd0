#!/usr/bin/env python3
"""Copy the circuits for the schematic configuration, with the loop-break route resistors and
the wiring capacitance of the drawn core's extraction as wire loads put into mult_core."""

import argparse
import re
import sys
from pathlib import Path

import circuit_copy
import net_caps

ROUTE_OHMS = 50
HALVES = ("a", "b")

# The servo's route runs from its output to both VCR gates, where servo_loop injects.
SERVO_NET = "vctl"
SERVO_GATES = "vctl_gate"
SERVO_INSTANCES = ("xvcra", "xvcrb")

# Nets of mult_core's top level that carry the drawn core's wiring, coupling counted as if to vss.
WIRE_NETS = ("gpa", "gna", "gpb", "gnb", "ga", "gb", "s", "rep", "vgt", "vctl", "xa", "xb")

# Nets inside core_half, loaded once in the subcircuit so that both halves carry them. The
# extraction names them after each half's instance, and the larger half is taken.
HALF_NETS = ("ncomp",)


class RouteError(Exception):
    pass


def extracted_loads(text):
    """Wiring capacitance in F of WIRE_NETS and HALF_NETS from an extracted mult_core netlist."""
    try:
        elements = net_caps.capacitors(text)
    except ValueError as error:
        raise RouteError(f"extraction: {error}")
    wanted = list(WIRE_NETS) + [f"xhalf{half}_{net}" for net in HALF_NETS for half in HALVES]
    seen = {net for first, second, _ in elements for net in (first, second)}
    missing = [net for net in wanted if net not in seen]
    if missing:
        raise RouteError(f"extraction: no capacitor on {' '.join(missing)}")
    totals = net_caps.net_totals(elements, wanted)
    loads = {net: totals[net] for net in WIRE_NETS}
    half_loads = {net: max(totals[f"xhalf{half}_{net}"] for half in HALVES) for net in HALF_NETS}
    return loads, half_loads


def farads(value):
    return f"{value * 1e15:.1f}f"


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


def route(text, loads, half_loads):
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
    missing = [net for net in loads if net not in present]
    if missing:
        raise RouteError(f"no net {' '.join(missing)} in mult_core for its wire load")
    wire = "* WIRE LOADS\n" + "".join(f"cw_{net} {net} vss {farads(value)}\n" for net, value in loads.items())

    # HALF LOADS
    half = body_range(lines, "core_half")
    present = {net for index in half for net in nets(lines[index])}
    missing = [net for net in half_loads if net not in present]
    if missing:
        raise RouteError(f"no net {' '.join(missing)} in core_half for its wire load")
    half_wire = "".join(f"cw_{net} {net} vss {farads(value)}\n" for net, value in half_loads.items())

    inserts[body.stop - 1] = inserts.get(body.stop - 1, "") + wire
    inserts[half.stop - 1] = half_wire
    for index in sorted(inserts, reverse=True):
        lines.insert(index + 1, inserts[index])
    return "".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", default="circuits")
    parser.add_argument("--out", default="build/schematic")
    parser.add_argument("--extracted", default="build/extracted/mult_core.spice",
                        help="the drawn core's extraction, whose wiring becomes the wire loads")
    args = parser.parse_args()

    extracted = Path(args.extracted)
    if not extracted.is_file():
        sys.exit(f"loop_route.py: {extracted}: no such extraction (make schematic extracts the core first)")
    try:
        loads, half_loads = extracted_loads(extracted.read_text())
    except RouteError as error:
        sys.exit(f"loop_route.py: {extracted}: {error}")

    circuit_copy.write(args.source, args.out, "loop_route.py", lambda text: route(text, loads, half_loads), RouteError)
    print(f"loop_route.py: {args.out}/ written, mult_core with rw_xa, rw_xb and rw_{SERVO_NET} of {ROUTE_OHMS} Ohm "
          f"and the wiring of {extracted} on " + " ".join(f"{net} {farads(value)}" for net, value in
                                                         {**loads, **half_loads}.items()))


if __name__ == "__main__":
    main()
