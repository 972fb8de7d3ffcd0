#!/usr/bin/env python3

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from net_caps import joined_lines

PROPERTY = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
EXPRESSION = re.compile(r"^[\w.+\-*/() ]+$")
SUFFIX = re.compile(r"_(\d+)p(\d+)$")  # Magic names a res_high_po of w = 0.35 res_high_po_0p35


def number(text, params):
    """A property value: a number, or a braced expression of numbers and .param names."""
    text = text.strip("{}' ")
    if not EXPRESSION.match(text):
        raise ValueError(f"'{text}' is not a length")
    names = set(re.findall(r"[A-Za-z_]\w*", text)) - {"e", "E"}
    unknown = names - set(params)
    if unknown:
        raise ValueError(f"'{text}' names {', '.join(sorted(unknown))}, which no .param gives")
    return float(eval(text, {"__builtins__": {}}, dict(params)))


def width(props, model, params):
    if "w" in props:
        return number(props["w"], params)
    suffix = SUFFIX.search(model)
    return float(f"{suffix.group(1)}.{suffix.group(2)}") if suffix else None


def resistors(text, cell):
    """(first net, second net, model, w, l) of every poly resistor in cell and the subcircuits that it
    calls, and how many other devices touch each net. An inner net of a
    called subcircuit takes the name instance_net, as in a flat extraction. Capacitors are left out,
    since an extraction puts wiring capacitance on the joints between segments."""
    params, bodies, order = {}, {}, [None]
    for line in joined_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".param":
            for name, value in PROPERTY.findall(line):
                params[name] = number(value, params)
        elif keyword == ".subckt":
            bodies[fields[1]] = ([field for field in fields[2:] if "=" not in field], [])
            order.append(fields[1])
        elif keyword == ".ends":
            order.append(None)
        elif not keyword.startswith("."):
            bodies.setdefault(order[-1], ([], []))[1].append(fields)
    if cell not in bodies:
        raise ValueError(f"no subcircuit {cell}")

    found, others = [], defaultdict(int)

    def walk(name, rename, depth):
        if depth > 20:
            raise ValueError(f"subcircuit {name} calls itself")
        for fields in bodies[name][1]:
            nodes = [field for field in fields[1:] if "=" not in field]
            model = nodes[-1] if fields[0][0] in "xX" else ""
            nets = [rename(net) for net in nodes[:-1]]
            if "res_" in model:
                props = dict(PROPERTY.findall(" ".join(fields)))
                if "l" not in props:
                    raise ValueError(f"resistor line '{' '.join(fields)}' has no l")
                found.append((nets[0], nets[1], re.sub(SUFFIX, "", model), width(props, model, params),
                              number(props["l"], params)))
            elif model in bodies:
                ports = dict(zip(bodies[model][0], nets))
                walk(model, lambda net, prefix=fields[0], ports=ports: ports.get(net, f"{prefix}_{net}"), depth + 1)
            elif fields[0][0] in "xXmM":
                for net in nets:
                    others[net] += 1

    walk(cell, lambda net: net, 0)
    return found, others


def chains(found, others, keep):
    """Series chains of one model and width, joined through nets that touch nothing else and are not
    in keep: (ends, model, w, segments, length)."""
    touching = defaultdict(list)
    for index, (first, second, *_rest) in enumerate(found):
        touching[first].append(index)
        touching[second].append(index)

    def inner(net):
        return net not in keep and others[net] == 0 and len(touching[net]) == 2

    seen, result = set(), []
    for index, (first, second, model, w, length) in enumerate(found):
        if index in seen:
            continue
        seen.add(index)
        members, ends = [index], []
        for start in (first, second):
            net, previous = start, index
            while inner(net):
                following = next(other for other in touching[net] if other != previous)
                if following in seen or found[following][2:4] != (model, w):
                    break
                seen.add(following)
                members.append(following)
                a, b = found[following][:2]
                net, previous = (b if a == net else a), following
            ends.append(net)
        result.append((tuple(sorted(ends)), model, w, len(members), sum(found[m][4] for m in members)))
    return sorted(result)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Length of each poly resistor in an extracted netlist, its "
                                                 "segments joined in series, against the schematic")
    parser.add_argument("netlist")
    parser.add_argument("schematic")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    texts = {}
    for path in (Path(args.netlist), Path(args.schematic)):
        if not path.is_file():
            print(f"resistor_lengths: {path}: no such file", file=sys.stderr)
            return 1
        texts[path] = path.read_text()
    try:
        drawn, drawn_others = resistors(texts[Path(args.netlist)], args.cell)
        wanted, wanted_others = resistors(texts[Path(args.schematic)], args.cell)
    except ValueError as error:
        print(f"resistor_lengths: {error}", file=sys.stderr)
        return 1
    if not wanted:
        print(f"resistor_lengths: {args.schematic}: no resistor in {args.cell}", file=sys.stderr)
        return 1
    keep = {net for first, second, *_ in wanted for net in (first, second)}
    extracted = [chain for chain in chains(drawn, drawn_others, keep) if chain[0] != ("vss", "vss")]
    failed = False
    for ends, model, w, _, length in chains(wanted, wanted_others, set()):
        match = [chain for chain in extracted if chain[0] == ends and chain[1] == model]
        if len(match) != 1:
            print(f"resistor_lengths: {model} between {' and '.join(ends)}: {len(match)} in the extraction",
                  file=sys.stderr)
            failed = True
            continue
        _, _, drawn_w, segments, drawn_length = match[0]
        print(f"{'-'.join(ends)} {model.split('__')[-1]} w={drawn_w:g} segments={segments} "
              f"l={drawn_length:.3f} schematic={length:.3f} error_pct={round(100 * (drawn_length / length - 1), 3) + 0:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
