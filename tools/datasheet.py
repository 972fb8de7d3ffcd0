#!/usr/bin/env python3

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
FULL_SCALE_MV = 160.0
PIN_RESISTANCE = 97.5e3  # ohm, 300 squares of res_high_po
SHEET = (325.0, 45.0)  # ohm/sq of res_high_po and its corner spread
SQUARES = 300
BRIDGE_RS = 10e3  # ohm per x wire
REFERENCE_RR = 1e3  # ohm per y wire
NOISE_BAND = "1 Hz to 5 kHz"
CURVE_BENCHES = ("core_dc", "core_ac", "demod", "datasheet_filter", "datasheet_power")
DRAWN = ("sumnet", "mult_core", "bias", "filter")  # blocks with a layout script and a configuration of their own
K_IBIAS = ("ibias_0u9", "ibias_1u0", "ibias_1u1")  # corners of make k-ibias, 0.9, 1.0 and 1.1 uA

EXTRACTED = "extracted"
SCHEMATIC = "schematic"
MODEL = "model against extracted blocks"


class DatasheetError(Exception):
    pass


# INPUT FILES

def need(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def read_config_specs(path, root):
    """[[spec]] rows of a configuration and of every file that it includes, paths from the root."""
    path = need(path)
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    specs = []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        specs += read_config_specs(Path(root) / include, root)[0]
    specs += config.get("spec", [])
    drawn = any("layout" in entry for entry in config.get("cell", []))
    drawn = drawn or "layout" in config.get("library", {})
    return specs, drawn


def read_values(path):
    """Rows of signoff's values.csv, as {row: {where: (value, unit, netlist)}}."""
    path = need(path)
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        columns = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not columns <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header is not row,where,value,unit,netlist")
        values = {}
        for line, entry in enumerate(reader, 2):
            if any(entry[key] in (None, "") for key in columns):
                raise DatasheetError(f"{path}:{line}: empty field")
            where = entry["where"].split(",")[0].strip()
            value = number(entry["value"], f"{path}:{line}")
            values.setdefault(entry["row"], {})[where] = (value, entry["unit"], entry["netlist"], entry["where"])
    if not values:
        raise DatasheetError(f"{path}: no rows")
    return values


def read_status(path):
    """Status of each row of signoff's table.md, keyed by the row's description."""
    path = need(path)
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise DatasheetError(f"{path}: table has no Row and Status columns")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: garbled table line '{line}'")
        status[cells[header.index("Row")]] = cells[header.index("Status")]
    return status


def read_figures(path):
    """Figures printed as 'name = number', one a line, as a post script or deck prints them."""
    path = need(path)
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match[1]] = number(match[2], f"{path}")
    return figures


def read_log(path):
    """Records of the form 'bench corner: name=value, ...', in file order, with their section."""
    path = need(path)
    records = []
    section = 0
    for line in path.read_text().splitlines():
        if line.startswith("Not a sign-off"):
            section += 1
            continue
        match = re.fullmatch(r"(\w+) (\w+)(?: mismatch)?: (.*)", line.strip())
        if not match:
            continue
        figures = {}
        # signoff sim prints only the first figures of a long record, ending the line with "and N more"
        for field in re.sub(r" and \d+ more$", "", match[3]).split(", "):
            name, equals, text = field.partition("=")
            if not equals:
                raise DatasheetError(f"{path}: garbled figure '{field}'")
            sigma = re.fullmatch(r"(\S+)\.\.(\S+)\(sigma (\S+)\)", text)
            if sigma:
                figures[name + "_sigma"] = number(sigma[3], str(path))
            else:
                figures[name] = number(text, str(path))
        records.append({"bench": match[1], "corner": match[2], "section": section, "figures": figures})
    if not records:
        raise DatasheetError(f"{path}: no records")
    return records


def read_columns(path, *columns):
    """A wrdata file with wr_vecnames, as {name: array}."""
    path = need(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no data rows")
    names = lines[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise DatasheetError(f"{path}: garbled data row") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise DatasheetError(f"{path}: rows do not match the header")
    return dict(zip(names, data.T))


# SPECIFICATION ROWS

def margin(spec, value):
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    if not margins:
        raise DatasheetError(f"row {spec['name']} has neither min nor max")
    return min(margins)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    return f"at most {spec['max']:g}"


def source(spec, netlist, drawn):
    if spec["figure"].startswith("model_check."):
        return MODEL
    # signoff names the netlist "configured" once every block comes from its extraction
    if netlist in ("layout", "configured") or (netlist == "schematic" and drawn):
        return EXTRACTED
    return SCHEMATIC


def status_word(text):
    if not text:
        raise DatasheetError("a row has no status")
    words = text.replace(" on the schematic", "").replace(" (stretch)", "")
    return words


def spec_rows(config, spec_dir, root):
    specs, drawn = read_config_specs(config, root)
    values = read_values(Path(spec_dir) / "values.csv")
    status = read_status(Path(spec_dir) / "table.md")
    rows = []
    for spec in specs:
        about = spec.get("about", spec["name"])
        if about not in status:
            raise DatasheetError(f"{spec_dir}/table.md: no row '{about}'")
        measured = values.get(spec["name"], {})
        corners = {}
        netlists = set()
        samples = {}
        for where, (value, unit, netlist, full) in measured.items():
            netlists.add(netlist)
            sample = re.fullmatch(r"(\w+) sample \d+", where)
            if sample:
                samples.setdefault(sample[1], []).append(value)
                continue
            corners[where] = (value, margin(spec, value), full)
        # a row that every mismatch sample must hold shows its worst sample
        for corner, readings in samples.items():
            worst = min(readings, key=lambda value: margin(spec, value))
            corners[corner] = (worst, margin(spec, worst), f"{corner}, worst of {len(readings)} samples")
        if len(netlists) > 1:
            raise DatasheetError(f"row {spec['name']} comes from more than one netlist")
        rows.append({
            "name": spec["name"],
            "about": about,
            "unit": spec.get("unit", ""),
            "limit": limit_text(spec),
            "stretch": bool(spec.get("stretch")),
            "corners": corners,
            "source": source(spec, netlists.pop() if netlists else "schematic", drawn),
            "status": status_word(status[about]),
        })
    return rows


def value_text(value):
    if value == 0:
        return "0"
    digits = max(0, 2 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}"


def row_cells(row):
    unknown = [where for where in row["corners"] if where not in CORNERS]
    if unknown:
        raise DatasheetError(f"row {row['name']} has a value at {unknown[0]}, which is not a locked corner")
    if not row["corners"]:
        return ["not measured"] + [""] * (len(CORNERS) - 1)
    cells = []
    for corner in CORNERS:
        if corner not in row["corners"]:
            cells.append("")
            continue
        value, slack, full = row["corners"][corner]
        cell = f"{value_text(value)} ({'+' if slack >= 0 else ''}{value_text(slack)})"
        detail = full.partition(",")[2].strip()
        cells.append(f"{cell}, {detail}" if detail else cell)
    return cells


# what the start-up and wake-up rows watch, from benches/startup.windows, said in each of their rows
WINDOW_ROWS = ("startup", "wake_held", "wake_late")
WINDOW_NOTE = ("; the time for the bias lines, the core's labelled nodes and the core and filter common modes to "
               "enter their windows, with the inputs at their common mode, the differential output not watched")


def results_table(rows):
    lines = ["| Row | Unit | Limit | " + " | ".join(CORNERS) + " | Netlist | Status |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        name = row["about"] + (WINDOW_NOTE if row["name"] in WINDOW_ROWS else "")
        name += " (stretch)" if row["stretch"] else ""
        lines.append(f"| {name} | {row['unit']} | {row['limit']} | " + " | ".join(row_cells(row))
                     + f" | {row['source']} | {row['status']} |")
    return lines


# README SECTIONS

def readme_parts(path):
    text = need(path).read_text()
    diagram = re.search(r"```\n(.*?)```", text, re.S)
    if not diagram:
        raise DatasheetError(f"{path}: no block diagram")
    ports = re.search(r"^## Ports\n+((?:\|.*\n)+)", text, re.M)
    if not ports:
        raise DatasheetError(f"{path}: no port table under '## Ports'")
    return diagram[1].rstrip("\n"), ports[1].rstrip("\n")


# RECORDS IN runs/

NOISE_GROUPS = (("sumnet", "sumnet"), ("core", "core"), ("tails", "filter tails"), ("input_pairs", "input pairs"),
                ("filter_sinks", "sinks and trims"), ("cmfb", "CMFB"), ("xhigh_resistors", "res_xhigh_po"))


def noise_table(path):
    records = {record["corner"]: record["figures"] for record in read_log(path) if record["bench"] == "noise"}
    missing = [corner for corner in CORNERS if corner not in records]
    if missing:
        raise DatasheetError(f"{path}: no noise record at {', '.join(missing)}")
    lines = ["| Corner | Output noise (uV rms) | At 10 Hz (uV/rtHz) | Flicker corner (Hz) "
             "| Vx-referred density (uV/rtHz) | " + " | ".join(title for _, title in NOISE_GROUPS) + " |",
             "|---|---|---|---|---|" + "---|" * len(NOISE_GROUPS)]
    for corner in CORNERS:
        figures = records[corner]
        names = ["noise_uv_rms", "density_10hz_uv_rthz", "flicker_corner_hz", "density_nv_rthz"]
        names += [f"{group}_uv_rms" for group, _ in NOISE_GROUPS]
        for name in names:
            if name not in figures:
                raise DatasheetError(f"{path}: noise {corner} has no {name}")
        shares = " | ".join(f"{figures[f'{group}_uv_rms']:.1f}" for group, _ in NOISE_GROUPS)
        lines.append(f"| {corner} | {figures['noise_uv_rms']:.0f} | {figures['density_10hz_uv_rthz']:.2f} "
                     f"| {figures['flicker_corner_hz']:.0f} | {figures['density_nv_rthz'] / 1e3:.2f} | {shares} |")
    return lines, records


# figures that the filter's drawing can move, each as (bench, figure, title, format)
DRAWING_FIGURES = (("offset", "vos_mv_sigma", "offset sigma at tt, 30 samples (mV)", "{:.2f}"),
                   ("cmfb_loop", "pm1", "first CMFB loop phase margin (deg)", "{:.1f}"),
                   ("cmfb_loop", "pm2", "second CMFB loop phase margin (deg)", "{:.1f}"),
                   ("startup", "t_settle_us", "start-up (us)", "{:.0f}"),
                   ("wake_held", "t_settle_us", "wake-up, ibias held (us)", "{:.0f}"),
                   ("wake_late", "t_settle_us", "wake-up, ibias after en (us)", "{:.0f}"),
                   ("powerdown", "ivdd_na", "power-down current (nA)", "{:.3f}"),
                   ("noise", "noise_uv_rms", "output noise, 1 Hz to 5 kHz, schematic (uV rms)", "{:.0f}"),
                   ("noise", "density_10hz_uv_rthz", "noise density at 10 Hz, schematic (uV/rtHz)", "{:.2f}"))


def drawing_table(before, after):
    """The figures of DRAWING_FIGURES with the filter from its schematic and from its extraction,
    each as its range over the corners of the run."""
    columns = []
    for path in (before, after):
        found = {}
        for record in read_log(path):
            for name, value in record["figures"].items():
                found.setdefault((record["bench"], name), []).append(value)
        columns.append(found)
    lines = ["| Figure | Filter from its schematic | Filter extracted |", "|---|---|---|"]
    for bench, name, title, style in DRAWING_FIGURES:
        cells = []
        for path, found in zip((before, after), columns):
            values = found.get((bench, name))
            if not values:
                raise DatasheetError(f"{path}: no {bench} {name}")
            low, high = style.format(min(values)), style.format(max(values))
            cells.append(low if low == high else f"{low} to {high}")
        lines.append(f"| {title} | {cells[0]} | {cells[1]} |")
    return lines


def crossings_table(path, headroom_goal):
    merged = {}
    for record in read_log(path):
        merged.setdefault(record["corner"], {}).update(
            {f"{record['bench']}.{name}": value for name, value in record["figures"].items()})
    columns = [("core_dc.k", "k (1/V)"), ("core_dc.lin_err_pct", "linearity (% FS)"),
               ("core_ac.bw_mhz", "bandwidth (MHz)"), ("demod.vout_mv", "output (mV)"),
               ("demod.residue_db", "residue (dB)"), ("cmfb_loop.pm_deg", "CMFB PM (deg)"),
               ("mirror_loop.pm_deg", "mirror PM (deg)"), ("servo_loop.pm_deg", "servo PM (deg)"),
               ("headroom.headroom_mv", "headroom (mV)")]
    lines = ["| Crossing | " + " | ".join(title for _, title in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for corner, figures in merged.items():
        cells = [value_text(figures[key]) if key in figures else "" for key, _ in columns]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    short = [(corner, figures["headroom.headroom_mv"]) for corner, figures in merged.items()
             if figures.get("headroom.headroom_mv", headroom_goal) < headroom_goal]
    return lines, short


def extract_tables(path):
    """Wiring capacitance, pair differences and the extraction against the schematic. Each bench runs
    first on the extractions and then on the schematic, so its first section is the extracted one."""
    text = need(path).read_text()
    caps = re.findall(r"^(\w+?)_ff = (\S+)$", text, re.M)
    if not caps:
        raise DatasheetError(f"{path}: no wiring capacitance")
    sections = {}
    first = {}
    for record in read_log(path):
        bench = record["bench"]
        first.setdefault(bench, record["section"])
        netlist = EXTRACTED if record["section"] == first[bench] else SCHEMATIC
        sections.setdefault(bench, {}).setdefault(record["corner"], {}).update(
            {(netlist, name): value for name, value in record["figures"].items()})
    for bench in ("core_dc", "core_ac", "filter_ac"):
        corners = sections.get(bench, {})
        if not any((SCHEMATIC, name) in figures for figures in corners.values() for name in ("k", "bw_mhz", "f0_khz")):
            raise DatasheetError(f"{path}: expected an extracted and a schematic section of {bench}")
    wiring = [(name, number(value, str(path))) for name, value in caps if not name.endswith("_difference")]
    differences = [(name[:-len("_difference")], number(value, str(path))) for name, value in caps
                   if name.endswith("_difference")]
    cap_line = ", ".join(f"{name} {value:.0f} fF" for name, value in wiring)
    pair_line = ", ".join(f"{name.replace('_', ' less ', 1)} {value:.1f} fF" for name, value in differences)

    core = ["| Corner | k extracted | k schematic | bandwidth extracted (MHz) | bandwidth schematic (MHz) |",
            "|---|---|---|---|---|"]
    corners = dict.fromkeys(list(sections["core_dc"]) + list(sections["core_ac"]))
    for corner in corners:
        cells = [sections[bench].get(corner, {}).get((netlist, name)) for bench, name in
                 (("core_dc", "k"), ("core_ac", "bw_mhz")) for netlist in (EXTRACTED, SCHEMATIC)]
        core.append(f"| {corner} | " + " | ".join("" if cell is None else value_text(cell) for cell in cells) + " |")
    filter_lines = ["| Corner | f0 extracted (kHz) | f0 schematic (kHz) | Q extracted | Q schematic "
                    "| -3 dB extracted (kHz) | -3 dB schematic (kHz) |", "|---|---|---|---|---|---|---|"]
    for corner, figures in sections["filter_ac"].items():
        cells = [figures.get((netlist, name)) for name in ("f0_khz", "q", "f3db_khz") for netlist in (EXTRACTED, SCHEMATIC)]
        filter_lines.append(f"| {corner} | " + " | ".join("" if cell is None else value_text(cell) for cell in cells) + " |")
    return cap_line, pair_line, core, filter_lines


def offset_split(runs):
    result = {}
    for block in ("mult_core", "filter"):
        records = [record for record in read_log(runs / f"offset_{block}.log") if record["bench"] == "offset"]
        if not records or "vos_mv_sigma" not in records[0]["figures"]:
            raise DatasheetError(f"{runs}/offset_{block}.log: no offset sigma")
        result[block] = records[0]["figures"]["vos_mv_sigma"]
    return result


def block_area(report, cell):
    data = json.loads(need(report).read_text())
    area = data.get("figures", {}).get(f"{cell}.area_um2")
    if area is None:
        raise DatasheetError(f"{report}: no {cell}.area_um2")
    return area, data.get("verdict", "")


def k_ibias(path):
    """k and linearity at 0.9, 1.0 and 1.1 uA, and k's exponent in ibias about 1 uA."""
    records = {record["corner"]: record["figures"] for record in read_log(path) if record["bench"] == "core_dc"}
    missing = [corner for corner in K_IBIAS if corner not in records or "k" not in records[corner]
               or "lin_err_pct" not in records[corner]]
    if missing:
        raise DatasheetError(f"{path}: no core_dc k at {', '.join(missing)}")
    low, high = records[K_IBIAS[0]]["k"], records[K_IBIAS[2]]["k"]
    if low <= 0 or high <= 0:
        raise DatasheetError(f"{path}: k is not positive")
    exponent = math.log(high / low) / math.log(1.1 / 0.9)
    return {corner: records[corner] for corner in K_IBIAS}, exponent


def powerdown_table(spec_dir):
    names = ("ivdd_na", "ibias_pin_na", "ibias_pin_v", "outp_mv", "outn_mv")
    lines = ["| Corner | vdd current (nA) | ibias pin current (nA) | ibias pin voltage (V) | outp (mV) | outn (mV) |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = read_figures(Path(spec_dir) / "powerdown" / corner / "post.log")
        missing = [name for name in names if name not in figures]
        if missing:
            raise DatasheetError(f"powerdown {corner}: no {', '.join(missing)} in the last signoff run")
        lines.append(f"| {corner} | {figures['ivdd_na']:.3g} | {figures['ibias_pin_na']:.2g} "
                     f"| {figures['ibias_pin_v']:.2f} | {figures['outp_mv']:.2g} | {figures['outn_mv']:.2g} |")
    return lines


# CURVE RUN

def filter_corner(path):
    """-3 dB frequency of the filter response, from its low-frequency gain."""
    table = read_columns(path, "frequency", "filter_db")
    frequency, gain = table["frequency"], table["filter_db"]
    below = np.nonzero(gain <= gain[0] - 3.0103)[0]
    if not below.size:
        raise DatasheetError(f"{path}: filter response never falls 3 dB")
    index = below[0]
    fraction = (gain[0] - 3.0103 - gain[index - 1]) / (gain[index] - gain[index - 1])
    log_f = np.log10(frequency)
    return gain[0], 10 ** (log_f[index - 1] + fraction * (log_f[index] - log_f[index - 1]))


def power_table(path):
    figures = read_figures(path)
    names = [("power_core_uw", "mult_core, with its 1 uA bias copy"),
             ("power_filter_uw", "filter, with its 0.47 uA bias copy"),
             ("power_reference_uw", "bias reference (ibias, 1 uA)"),
             ("power_total_uw", "total")]
    missing = [name for name, _ in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    lines = ["| Block | Power (uW) |", "|---|---|"]
    lines += [f"| {title} | {figures[name]:.1f} |" for name, title in names]
    return lines, figures["power_total_uw"]


def figure_line(doc, name, caption):
    if (doc / name).is_file():
        return [f"![{caption}]({name})", ""]
    return [f"The curve {name} was not drawn, so this figure is missing here.", ""]


# DOCUMENT

def generate(args):
    root = Path(args.root)
    runs = root / "runs"
    doc = root / "doc"
    curves = Path(args.curves)

    rows = spec_rows(root / "signoff/onadem.toml", root / "build/signoff/onadem/spec", root)
    rows += spec_rows(root / "signoff/schematic.toml", root / "build/signoff/schematic/spec", root)
    block_rows, areas = {}, {}
    for cell in DRAWN:
        block_rows[cell] = spec_rows(root / f"signoff/{cell}.toml", root / f"build/signoff/{cell}/spec", root)
        areas[cell] = block_area(root / f"build/signoff/{cell}/report.json", cell)
    powerdown_lines = powerdown_table(root / "build/signoff/onadem/spec")
    drawing_lines = drawing_table(runs / "filter_schematic.log", runs / "filter_extracted.log")
    k_points, k_exponent = k_ibias(runs / "k_ibias.log")
    diagram, ports = readme_parts(root / "README.md")

    noise_lines, noise = noise_table(runs / "noise.log")
    goal = [spec["min"] for spec in read_config_specs(root / "signoff/schematic.toml", root)[0]
            if spec["name"] == "headroom"]
    if not goal:
        raise DatasheetError("signoff/schematic.toml: no headroom row")
    crossing_lines, short = crossings_table(runs / "crossings.log", goal[0])
    cap_line, pair_line, extract_lines, filter_extract_lines = extract_tables(runs / "extract.log")
    split = offset_split(runs)

    loading = {}
    for corner in CORNERS:
        loading[corner] = read_figures(root / f"build/signoff/onadem/spec/core_dc/{corner}/post.log")
        for name in ("k", "k_pin", "k_rs0", "load_ratio"):
            if name not in loading[corner]:
                raise DatasheetError(f"core_dc {corner}: no {name} in the last signoff run")

    power_lines, power_total = power_table(curves / "datasheet_power/tt/run.log")
    filter_dc, filter_f3db = filter_corner(curves / "datasheet_filter/tt/datasheet_filter.dat")
    for bench, name in (("core_dc", "core_dc.dat"), ("core_ac", "core_ac.dat"), ("demod", "demod.dat")):
        need(curves / bench / "tt" / name)
    need(Path(args.noise) / "noise" / "tt" / "noise.dat")

    low_r = SQUARES * (SHEET[0] - SHEET[1]) / 1e3
    high_r = SQUARES * (SHEET[0] + SHEET[1]) / 1e3
    ratio = PIN_RESISTANCE / (PIN_RESISTANCE + BRIDGE_RS) * PIN_RESISTANCE / (PIN_RESISTANCE + REFERENCE_RR)
    run_note = "the curve run of `make datasheet`"

    out = []
    add = out.extend
    add(["# Onadem datasheet", "",
         "This datasheet is generated by tools/datasheet.py from the last sign-off run "
         "(build/signoff/onadem, schematic and mult_core), the records in runs/ and the curve run of "
         "`make datasheet`. Edit the generator, not this file.", "",
         "Onadem is a lock-in demodulator for AC-excited resistive gas-sensor bridges on SKY130. "
         "It multiplies the bridge signal Vx by a 100 kHz reference Vy in a quarter-square multiplier "
         "and low-pass filters the product into a differential DC output. The conversion constant is "
         "k = 4 1/V nominal, so 200 mV on both inputs gives the full-scale output of 160 mV. "
         "It runs from 1.62 V to 1.98 V over -20 C to 85 C from a 1 uA bias current, and every block "
         "is transistors on nfet_01v8, pfet_01v8, res_high_po, res_xhigh_po and cap_mim_m3_1.", "",
         "```", diagram, "```", "",
         "## Pins", "", ports, ""])

    add(["## Driving the inputs", "",
         "Both input pairs sit at a common mode of 0.20 V, and each wire may swing 0.10 V either side of "
         "it (Vx and Vy up to +-200 mV differential). The summing network carries no DC current, so the "
         "inputs must be DC-coupled to a source that sets this common mode.", "",
         f"Each x pin sees about {PIN_RESISTANCE / 1e3:.1f} kOhm ({low_r:.0f} to {high_r:.0f} kOhm over the "
         "resistor corners) to the common mode of the y pins, and each y pin likewise to the x pins. "
         "A source resistance Rs per x wire and Rr per y wire therefore scale the constant seen at the pins:", "",
         "k = k_pin R/(R + Rs) R/(R + Rr)", "",
         f"All rows below define k through the bench bridge, Rs = {BRIDGE_RS / 1e3:g} kOhm and "
         f"Rr = {REFERENCE_RR / 1e3:g} kOhm, where the law gives {ratio:.3f}. The reference should swing "
         "the full 200 mV, since the output scales with its amplitude and the linearity is stated there.", "",
         "| Corner | k (1/V) | k_pin (1/V) | k with no source resistance (1/V) | load ratio k/k_rs0 |",
         "|---|---|---|---|---|"])
    for corner in CORNERS:
        figures = loading[corner]
        add([f"| {corner} | {figures['k']:.3f} | {figures['k_pin']:.3f} | {figures['k_rs0']:.3f} "
             f"| {figures['load_ratio']:.3f} |"])
    add(["", "The figures come from core_dc in the last `signoff run signoff/onadem.toml`, with all four "
         "blocks extracted.", ""])
    add([f"k follows the bias current inversely, because the loads' overdrive is set by I_ref R_b. At tt "
         f"(`make k-ibias`, runs/k_ibias.log, core_dc on the blocks named in that record) k is "
         f"{k_points['ibias_0u9']['k']:.2f}, {k_points['ibias_1u0']['k']:.2f} and {k_points['ibias_1u1']['k']:.2f} "
         f"1/V at 0.9, 1.0 and 1.1 uA, about I^{k_exponent:.2f}, with linearity "
         f"{k_points['ibias_0u9']['lin_err_pct']:.2f}, {k_points['ibias_1u0']['lin_err_pct']:.2f} and "
         f"{k_points['ibias_1u1']['lin_err_pct']:.2f} % FS. An ibias derived from a voltage across res_high_po "
         "moves inversely with the sheet resistance, so I_ref R_b, and with it k, no longer follows the "
         "resistor corner.", ""])

    add(["## Results", "",
         "The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, high R and C), ss_hot (1.62 V, 85 C, "
         "high R and C) and ff_cold (1.98 V, -20 C, low R and C). Each cell gives the value and, in "
         "parentheses, its margin to the limit in the row's unit. Rows marked extracted simulate the "
         "Magic extractions of all four blocks (wiring capacitance, no wire resistance). Rows marked schematic "
         "read device internals and run on the schematic of every block (signoff/schematic.toml), with the "
         "core's extracted wiring as wire loads.", ""])
    add(results_table(rows))
    for cell, what in (("mult_core", "k"), ("sumnet", "the feedthrough of Vx alone and Vy alone, with mismatch"),
                       ("bias", "the copy ratios"), ("filter", "its -3 dB frequency alone")):
        add(["", f"The drawn {cell} alone (signoff/{cell}.toml, verdict {areas[cell][1] or 'not given'}) holds "
             f"{what} on its extraction:", ""])
        add(results_table(block_rows[cell]))
    add([""])

    add(["## Power-down", "",
         "With en low the reference switch opens, the reference and the core's PMOS units are parked, the "
         "filter's bias line is parked at vdd and both outputs are clamped to vss. The powerdown bench "
         "(benches/powerdown.sp) feeds ibias from a PMOS mirror on its own supply, so the pin sits at that "
         "supply with en low, and takes the channel's vdd current as the mean of the last 0.5 ms of 5 ms with "
         "en low. The row holds it at tt, and the other corners are printed. The figures come from the last "
         "`signoff run signoff/onadem.toml`, with all four blocks extracted.", ""])
    add(powerdown_lines)
    add(["", "mult_core pulls its squarer gates to vss with en low, which turns off the squarers, the servo "
         "replica, the mirrors and the loads, so what is left is leakage. The wake-up rows above count the time "
         "from en rising until the nodes named in their rows are in the start-up windows (benches/startup.windows), "
         "with the inputs at their common mode and with ibias present all along (wake_held) or arriving 30 us "
         "after en (wake_late). With a signal present, outp - outn then follows the filter's step response and settles "
         "later: with a full-scale signal at ss_cold it is not within 1 mV of its final value 300 us after en "
         "rises. No bench of signoff/onadem.toml measures that settling.", ""])

    add(["## The filter before and after drawing", "",
         "The filter is the last block drawn. The figures that its drawing can move were run with the same "
         "commands before it was drawn, with the filter from its schematic (runs/filter_schematic.log), and "
         "after, with its extraction (runs/filter_extracted.log). sumnet, mult_core and bias are extracted in "
         "both. Each cell gives the range over the corners of the run, tt alone for the offset. The noise "
         "bench runs on the schematic of every block (signoff/schematic.toml) in both records, so only the "
         "filter's schematic changes that came with the drawing reach it.", ""])
    add(drawing_lines)
    add([""])

    add(["## Power", "",
         f"The supply current of each block was taken at tt, 1.8 V, 27 C with in-phase 200 mV 100 kHz "
         f"sines, averaged over the last 50 us of a 200 us run (benches/datasheet_power.sp, {run_note}). "
         "The summing network draws no supply current.", ""])
    add(power_lines)
    add(["", f"The total of {power_total:.1f} uW is the power row's figure within rounding.", ""])

    add(["## Noise", "",
         "ngspice has no periodic noise analysis, so the noise is an estimate from .noise with Vy held at "
         "200 mV DC (benches/noise.sp). The gain from Vx is then k Vy with the source loading, and the "
         f"estimate stands for what the lock-in mixes down. The output noise is integrated over {NOISE_BAND}, "
         "and the Vx-referred density is its average over the same band divided by the gain.", "",
         "- The kit writes the res_xhigh_po body as a voltage-dependent resistor, which ngspice turns into "
         "a silent source. The bench restores the thermal noise of every res_xhigh_po body in the filter "
         "with a generator of the body's value, and prints that contribution.",
         "- The bench prints the contribution of one sumnet res_high_po resistor, and its post script prints "
         "no noise figure when that is zero.",
         "- The filter's sinks and trims and the core give most of the output noise, much of it flicker "
         "noise below about 1 kHz. It sits at baseband in the real lock-in as well, so the Vx-referred "
         "figure overstates only the noise that the multiplier would mix down from 100 kHz.",
         "- The last seven columns split the output noise by device group, each integrated over the same "
         "band. The groups add in power, with the bias and the bench's own sources left out.",
         "- The bench restores resistor noise on terminals inside the filter, so it runs on the schematic "
         "of every block (signoff/schematic.toml), where the rows output_noise and noise_10hz hold it.", ""])
    add(noise_lines)
    add(["", "From runs/noise.log (`signoff run signoff/schematic.toml`, every block from its schematic, the "
         "core with its extracted wiring as wire loads).", ""])

    add(["## Curves", "",
         f"Every curve is from {run_note}, which simulates its benches at tt, 1.8 V, 27 C on the four "
         f"extractions (`signoff sim build/datasheet/datasheet.toml {' '.join(CURVE_BENCHES)} --corner tt`, "
         "where the configuration is signoff/onadem.toml with the two datasheet benches added).", ""])
    add(["### DC transfer", "",
         "Differential core output against Vx at nine levels of Vy from -200 mV to 200 mV "
         "(benches/core_dc.sp, through the bench bridge, core loaded by the filter).", ""])
    add(figure_line(doc, "datasheet_dc_transfer.png", "DC transfer"))
    add(["### Core frequency response", "",
         "Core gain from Vx with Vy at 200 mV DC, loaded by the filter (benches/core_ac.sp).", ""])
    add(figure_line(doc, "datasheet_core_response.png", "Core frequency response"))
    add(["### Filter response", "",
         f"The filter's output over the core output that drives it (benches/datasheet_filter.sp). Its "
         f"low-frequency gain is {filter_dc:.2f} dB and its -3 dB frequency {filter_f3db / 1e3:.2f} kHz.", ""])
    add(figure_line(doc, "datasheet_filter_response.png", "Filter response"))
    add(["### Demodulated output settling", "",
         "Channel output from the operating point with in-phase 200 mV 100 kHz sines on Vx and Vy "
         "(benches/demod.sp).", ""])
    add(figure_line(doc, "datasheet_settling.png", "Demodulated output settling"))
    add(["### Noise spectrum", "",
         "Differential output noise density and its Vx-referred value, Vy at 200 mV DC (benches/noise.sp), "
         "with the 10 Hz density and the flicker corner marked. This is an estimate from .noise, run at tt "
         "on the schematic configuration (`signoff sim signoff/schematic.toml noise --corner tt`).", ""])
    add(figure_line(doc, "datasheet_noise.png", "Noise spectrum"))

    add(["### Linearity error and THD against amplitude", ""])
    for record, title, target in (("sweep_linearity.csv", "linearity error against amplitude", "make sweep-linearity"),
                                  ("thd.csv", "THD against amplitude", "make thd")):
        if (runs / record).is_file():
            add([f"The {title}, on the model with transistor check points (runs/{record}, `{target}`).", ""])
            add(figure_line(doc, f"{Path(record).stem}.png", title))
        else:
            add([f"The {title} record (runs/{record}, `{target}`) is not run, so this datasheet gives no "
                 "such curve.", ""])

    add(["## Records outside CI", "",
         "`make crossings` (runs/crossings.log) runs the resistor and supply crossings with the four "
         "blocks extracted. Crossings ending in _tc scale the filter's res_xhigh_po lengths for the resistor's "
         "temperature coefficient, which ngspice drops, so they take the filter from its schematic and the "
         "other blocks extracted. Headroom and the mirror and servo loop margins run on the schematic.", ""])
    add(crossing_lines)
    for corner, value in short:
        add(["", f"At {corner} the headroom is {value:.1f} mV against the project goal of {goal[0]:g} mV. "
             "This crossing is unmet and stays on the pending list (signoff/pending)."])
    add(["", "`make extract` (runs/extract.log) compares the extracted core with the schematic copy, which "
         "carries the extraction's wiring as wire loads on the core's sensitive nets, and the extracted filter "
         "alone with its schematic. The wiring capacitance on the sensitive nets of the four drawn blocks is "
         f"{cap_line}. Within the filter's pairs the first net carries more by {pair_line}.", ""])
    add(extract_lines)
    add([""])
    add(filter_extract_lines)
    add(["", f"`make offset-split` (runs/offset_mult_core.log, runs/offset_filter.log) gives an output offset "
         f"sigma of {split['mult_core']:.2f} mV with mismatch in mult_core alone and {split['filter']:.2f} mV "
         "with mismatch in the filter alone, on the schematic at tt with 30 samples.", ""])

    add(["## Layout", "",
         "All four blocks are drawn by klayout.db scripts in layout/, which share the device "
         "pieces of layout/devices.py. Each block's configuration judges its DRC in the kit's KLayout deck "
         "and in Magic's rules, LVS against its schematic and one row on its extraction.", "",
         "| Block | Area (um^2) | Verdict |", "|---|---|---|"])
    add([f"| {cell} | {areas[cell][0]:,.0f} | {areas[cell][1] or 'not given'} |" for cell in DRAWN])
    add([""])
    for cell in DRAWN:
        add(figure_line(doc, f"{cell}_layout.png", f"{cell} layout"))

    Path(args.out).write_text("\n".join(out))


def main():
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from the last sign-off run and runs/.")
    parser.add_argument("--curves", required=True, help="spec folder of the datasheet's curve run")
    parser.add_argument("--noise", required=True, help="spec folder of the noise run on the schematic configuration")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args()
    try:
        generate(args)
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
