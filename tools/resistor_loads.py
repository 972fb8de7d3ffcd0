#!/usr/bin/env python3
"""Copy the circuits with the core's triode load pair replaced by res_high_po resistors, so the
linearity grid shows the squarers' compression without the loads' expansion."""

import argparse
import re

import circuit_copy

LOADS = {"xmtp": "op", "xmtn": "on"}
WIDTH = 0.35  # um, the core's other res_high_po width
LENGTH = "triode_load_length"  # corner parameter, um


class LoadError(Exception):
    pass


def replace_loads(text, length):
    if not length > 0:
        raise LoadError(f"resistor length {length} um must be positive")
    lines = text.splitlines(keepends=True)
    found = {}
    for index, line in enumerate(lines):
        fields = line.partition(";")[0].split()
        if fields and fields[0].lower() in LOADS:
            name = fields[0].lower()
            if name in found:
                raise LoadError(f"{name} appears more than once")
            drain, source = LOADS[name], "vss"
            if len(fields) < 6 or fields[1] != drain or fields[3] != source or "nfet_01v8" not in fields[5]:
                raise LoadError(f"{name} is not an nfet_01v8 from {drain} to {source}: {line.strip()}")
            found[name] = index
            lines[index] = (f"xr{name[2:]} {drain} {source} vss sky130_fd_pr__res_high_po w={WIDTH} l={{{LENGTH}}}"
                            f" ; in place of the triode load {name}\n")
    missing = [name for name in LOADS if name not in found]
    if missing:
        raise LoadError(f"no triode load {', '.join(missing)}")
    return f".param {LENGTH}={length:g}\n" + "".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--length", type=float, required=True, help=f"res_high_po length in um, the default of the corner parameter {LENGTH}")
    parser.add_argument("--source", default="circuits")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    circuit_copy.write(args.source, args.out, "resistor_loads.py",
                       lambda text: replace_loads(text, args.length), LoadError)
    print(f"resistor_loads.py: {args.out}/ written, triode loads replaced by res_high_po "
          f"w = {WIDTH} um, l = {LENGTH} (default {args.length:g} um)")


if __name__ == "__main__":
    main()
