#!/usr/bin/env python3

import argparse
import sys

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "low", "high")

HEADER = """\
kind = "models"
kit = "sky130"

[models]
no_liberty = "the channel is analog and has no timing arcs"

[library]
cells = ["sumnet", "mult_core", "filter", "bias"]
schematic = "circuits/{cell}.spice"
bench = "demod"
reason = "the channel is analog and has no logic"
"""

BENCHES = {
    "core_dc": "",
    "core_ac": "",
    "demod": "",
    "offset": "",
    "cmfb_loop": "",
    "startup": " --windows benches/startup.windows",
    "core_thd": "",
    "quad": "",
    "headroom": "",
    "mirror_loop": "",
}


def corner_block(name, process, vdd, temp, passives="typical"):
    if process not in PROCESSES:
        raise ValueError(f"unknown corner '{process}', expected one of {', '.join(PROCESSES)}")
    if passives not in PASSIVES:
        raise ValueError(f"unknown resistor corner '{passives}', expected one of {', '.join(PASSIVES)}")
    vdd = float(vdd)
    temp = float(temp)
    if not 1.0 <= vdd <= 2.0:
        raise ValueError(f"supply {vdd} V is outside 1.0 V to 2.0 V")
    if not -60 <= temp <= 150:
        raise ValueError(f"temperature {temp} C is outside -60 C to 150 C")
    lines = ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
    if passives != "typical":
        lines += [f'res = "{passives}"', f'cap = "{passives}"']
    return "\n".join(lines) + "\n"


def bench_block(name):
    return (f'[[bench]]\nname = "{name}"\ndeck = "benches/{name}.sp"\n'
            f'post = "python3 tools/figures.py {name}{BENCHES[name]}"\n')


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", required=True,
                        help="NAME:PROCESS:VDD:TEMP[:PASSIVES], repeatable")
    parser.add_argument("--bench", action="append", required=True, choices=sorted(BENCHES))
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    blocks = [HEADER]
    try:
        for text in args.corner:
            fields = text.split(":")
            if len(fields) not in (4, 5):
                raise ValueError(f"corner '{text}' is not NAME:PROCESS:VDD:TEMP[:PASSIVES]")
            blocks.append(corner_block(*fields))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    blocks += [bench_block(name) for name in args.bench]

    with open(args.out, "w") as handle:
        handle.write("\n".join(blocks))
    return 0


if __name__ == "__main__":
    sys.exit(main())
