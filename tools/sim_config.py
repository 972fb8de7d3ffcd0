#!/usr/bin/env python3

import argparse
import re
import sys
import tomllib
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "low", "high")
CELL_KEYS = ("layout", "parasitics", "extracted", "netlist")

# res_xhigh_po temperature coefficient, which ngspice drops
FILTER_TC = -1.47e-3  # 1/K
FILTER_SCALE = "filter_res_scale"
NOMINAL_TEMP = 27.0

DEFAULT_MODELS = {"no_liberty": "the channel is analog and has no timing arcs"}


# TOML OUTPUT

def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {value_text(item)}" for key, item in value.items()) + "}"
    raise ValueError(f"cannot write {value!r} as TOML")


def table_text(header, table):
    return "\n".join([header] + [f"{key} = {value_text(value)}" for key, value in table.items()]) + "\n"


# CORNERS

def filter_scale(temp):
    return round(1 + FILTER_TC * (temp - NOMINAL_TEMP), 4)


def corner_table(name, process, vdd, temp, passives="typical", *params, filter_tc=False):
    if not re.fullmatch(r"\w+", name):
        raise ValueError(f"corner name '{name}' is not a plain word")
    if process not in PROCESSES:
        raise ValueError(f"unknown corner '{process}', expected one of {', '.join(PROCESSES)}")
    if passives not in PASSIVES:
        raise ValueError(f"unknown resistor corner '{passives}', expected one of {', '.join(PASSIVES)}")
    try:
        vdd = float(vdd)
        temp = float(temp)
    except ValueError:
        raise ValueError(f"corner '{name}': supply '{vdd}' or temperature '{temp}' is not a number") from None
    if not 1.0 <= vdd <= 2.0:
        raise ValueError(f"supply {vdd} V is outside 1.0 V to 2.0 V")
    if not -60 <= temp <= 150:
        raise ValueError(f"temperature {temp} C is outside -60 C to 150 C")

    table = {"name": name, "process": process, "vdd": vdd, "temp": temp}
    if passives != "typical":
        table.update(res=passives, cap=passives)

    values = {}
    for field in params:
        key, equals, text = field.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", key):
            raise ValueError(f"corner '{name}': parameter '{field}' is not KEY=NUMBER")
        try:
            values[key] = float(text)
        except ValueError:
            raise ValueError(f"corner '{name}': parameter '{field}' is not KEY=NUMBER") from None
    if filter_tc:
        values.setdefault(FILTER_SCALE, filter_scale(temp))
    if values:
        table["params"] = values
    return table


def parse_corner(text, filter_tc=False):
    fields = text.split(":")
    if len(fields) < 4:
        raise ValueError(f"corner '{text}' is not NAME:PROCESS:VDD:TEMP[:PASSIVES][:KEY=VALUE...]")
    if len(fields) > 4 and "=" in fields[4]:
        fields.insert(4, "typical")
    return corner_table(*fields, filter_tc=filter_tc)


# SOURCE CONFIGURATION

def read_config(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such configuration")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    library = config.get("library")
    if not isinstance(library, dict) or not library.get("cells") or "schematic" not in library:
        raise ValueError(f"{path}: no [library] with cells and schematic")
    benches = {bench.get("name"): bench for bench in config.get("bench", [])}
    if not benches:
        raise ValueError(f"{path}: no [[bench]] entries")
    return config


def layouts(config):
    """Layout of each library cell by the [library] and [[cell]] keys, or '' for its schematic."""
    library = config["library"]
    result = {}
    for cell in library["cells"]:
        layout = library.get("layout", "").replace("{cell}", cell)
        for entry in config.get("cell", []):
            if entry.get("name") == cell and "layout" in entry:
                layout = entry["layout"]
        result[cell] = layout
    return result


def describe(config, source):
    drawn = {cell: layout for cell, layout in layouts(config).items() if layout}
    plain = [cell for cell in config["library"]["cells"] if cell not in drawn]
    lines = [f"sim_config: {cell} from the extraction of {layout} ({source})" for cell, layout in drawn.items()]
    if plain:
        schematic = config["library"]["schematic"]
        lines.append(f"sim_config: {', '.join(plain)} from the schematic {schematic}")
    if not drawn:
        lines.append("sim_config: no block comes from an extraction")
    return lines


def override_schematic(config, schematic):
    """Simulate every block from generated schematics, so no layout key may stay."""
    config["library"] = {key: value for key, value in config["library"].items() if key not in CELL_KEYS}
    config["library"]["schematic"] = schematic
    cells = []
    for entry in config.get("cell", []):
        entry = {key: value for key, value in entry.items() if key not in CELL_KEYS}
        if set(entry) - {"name"}:
            cells.append(entry)
    config["cell"] = cells


def filter_from_schematic(config):
    """The drawn filter's extraction has fixed res_xhigh_po lengths, which the temperature scale
    cannot reach, so the filter is simulated from its schematic and the other blocks stay as drawn."""
    cells = [entry for entry in config.get("cell", []) if entry.get("name") != "filter"]
    drawn = [entry for entry in config.get("cell", []) if entry.get("name") == "filter"]
    entry = {key: value for key, value in (drawn or [{"name": "filter"}])[0].items() if key not in CELL_KEYS}
    entry["layout"] = ""
    config["cell"] = cells + [entry]


def write_config(config, name, corners, benches):
    known = {bench["name"]: bench for bench in config["bench"]}
    unknown = [bench for bench in benches if bench not in known]
    if unknown:
        raise ValueError(f"bench {', '.join(unknown)} is not in the configuration "
                         f"(has {', '.join(known)})")

    blocks = [f'name = {value_text(name)}\nkind = "models"\nkit = "sky130"\n',
              table_text("[models]", config.get("models", DEFAULT_MODELS))]
    if "spice" in config:
        blocks.append(table_text("[spice]", config["spice"]))
    blocks.append(table_text("[library]", config["library"]))
    blocks += [table_text("[[cell]]", entry) for entry in config.get("cell", [])]
    blocks += [table_text("[[corner]]", corner) for corner in corners]
    blocks += [table_text("[[bench]]", known[bench]) for bench in benches]
    return "\n".join(blocks)


def main():
    parser = argparse.ArgumentParser(description="Write a sign-off configuration for runs outside CI, "
                                     "with the blocks and benches of a project configuration.")
    parser.add_argument("--corner", action="append", required=True,
                        help="NAME:PROCESS:VDD:TEMP[:PASSIVES][:KEY=VALUE...], repeatable")
    parser.add_argument("--bench", action="append", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--name", help="configuration name (default: the output file's name)")
    parser.add_argument("--config", default="signoff/onadem.toml",
                        help="configuration whose [library], [[cell]] and [[bench]] entries are taken")
    parser.add_argument("--filter-tc", action="store_true",
                        help=f"scale the filter's res_xhigh_po lengths by 1 + tc (T - 27), tc = {FILTER_TC} 1/K, "
                        "on the filter's schematic")
    parser.add_argument("--schematic", help="simulate every block from these schematics, e.g. build/x/{cell}.spice")
    args = parser.parse_args()

    out = Path(args.out)
    try:
        config = read_config(args.config)
        if args.schematic:
            override_schematic(config, args.schematic)
        if args.filter_tc:
            filter_from_schematic(config)
        corners = [parse_corner(text, args.filter_tc) for text in args.corner]
        names = [corner["name"] for corner in corners]
        if len(set(names)) != len(names):
            raise ValueError(f"corner names repeat: {' '.join(names)}")
        text = write_config(config, args.name or out.stem, corners, args.bench)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    out.write_text(text)
    for line in describe(config, args.config):
        print(line)
    for corner in corners:
        if "params" in corner:
            params = ", ".join(f"{key} = {value:g}" for key, value in corner["params"].items())
            print(f"sim_config: corner {corner['name']} sets {params}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
