#!/usr/bin/env python3

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_check  # noqa: E402
from model_fit import FULL_SCALE  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "onadem.sv"
TESTBENCH = ROOT / "model" / "records_tb.sv"
PARAMETERS = "parameters.json"
MODEL_PARAMETERS = ("R", "RR", "K_PIN", "C_X", "C_Y", "C_X3Y", "C_XY3", "C_X3Y3", "CORE_BW",
                    "FILTER_GAIN", "FILTER_F0", "FILTER_Q", "VOUT_CM", "VOUT_OFFSET")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")

GRID_LEVELS = np.round(np.linspace(-0.2, 0.2, 41), 6)  # V, 10 mV steps
GRID_SETTLE = 1e3  # ns a point, over 30 core time constants at 5 MHz

REFERENCE = 100e3  # Hz
HARMONICS = 9
THD_VY = 0.2  # V DC
THD_AMPLITUDES = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4)  # Vpp
THD_SETTLE_PERIODS = 5
THD_KEPT_PERIODS = 20

# Model's own step, and the bridge's source per x wire as in every bench.
STEP = 10.0  # ns
RS = 10e3  # Ohm



class RecordError(ValueError):
    pass


# MEASURES

def linearity(vx, vy, vout):
    """Least-squares fit vout = k vx vy + vos, as core_dc makes it.

    Returns k, vos, the residuals in % FS and the largest of them by magnitude.
    """
    vx, vy, vout = (np.asarray(values, dtype=float) for values in (vx, vy, vout))
    if not vx.shape == vy.shape == vout.shape or vx.ndim != 1 or vx.size < 4:
        raise RecordError("linearity grid columns differ in length or hold fewer than 4 points")
    if not np.all(np.isfinite(vout)):
        raise RecordError("a grid output is not a finite number")
    basis = np.column_stack([vx * vy, np.ones_like(vx)])
    if np.linalg.matrix_rank(basis) < 2:
        raise RecordError("grid does not move vx vy")
    (k, vos), *_ = np.linalg.lstsq(basis, vout, rcond=None)
    residual = (vout - basis @ np.array([k, vos])) / FULL_SCALE * 100
    return float(k), float(vos), residual, float(np.max(np.abs(residual)))


def worst(values):
    """Index and value of the entry largest in magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise RecordError("no finite values to pick a worst from")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def harmonics(time, signal, frequency, periods, count=HARMONICS):
    """Amplitudes of harmonics 1 to count over the last whole periods of a uniformly sampled record."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or time.size < 2:
        raise RecordError("time and signal differ in length")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * np.mean(step):
        raise RecordError("samples are not uniform in time")
    per_period = 1 / (frequency * np.mean(step))
    if abs(per_period - round(per_period)) > 1e-6 * per_period:
        raise RecordError(f"{per_period:.6g} samples a period, not a whole number")
    kept = round(per_period) * periods
    if kept > time.size:
        raise RecordError(f"record of {time.size} samples is shorter than {periods} periods")
    if round(per_period) <= 2 * count:
        raise RecordError(f"{round(per_period)} samples a period cannot resolve harmonic {count}")
    time, signal = time[-kept:], signal[-kept:]
    return np.array([2 * abs(np.mean(signal * np.exp(-2j * np.pi * harmonic * frequency * time)))
                     for harmonic in range(1, count + 1)])


def thd_pct(amplitudes):
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size < 2 or not amplitudes[0] > 0:
        raise RecordError("no fundamental")
    return float(math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0] * 100)


# MODEL IN ICARUS

def parse_grid(text, points=len(GRID_LEVELS)):
    """Core output of every grid point as an array [vy index, vx index]."""
    if not re.search(r"^done$", text, re.MULTILINE):
        raise RecordError("model run did not finish its grid")
    grid = np.full((points, points), np.nan)
    for line in text.splitlines():
        if not line.startswith("point"):
            continue
        fields = line.split()
        try:
            i, j, value = int(fields[1]), int(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise RecordError(f"garbled model line '{line}'") from None
        if len(fields) != 4 or not (0 <= i < points and 0 <= j < points) or not math.isfinite(value):
            raise RecordError(f"garbled model line '{line}'")
        grid[j, i] = value
    if np.isnan(grid).any():
        raise RecordError(f"model printed {np.count_nonzero(~np.isnan(grid))} of {points * points} grid points")
    return grid


def parse_samples(text):
    if not re.search(r"^done$", text, re.MULTILINE):
        raise RecordError("model run did not finish its record")
    rows = []
    for line in text.splitlines():
        if not line.startswith("sample"):
            continue
        fields = line.split()
        try:
            rows.append((float(fields[1]), float(fields[2])))
        except (IndexError, ValueError):
            raise RecordError(f"garbled model line '{line}'") from None
        if len(fields) != 3 or not all(map(math.isfinite, rows[-1])):
            raise RecordError(f"garbled model line '{line}'")
    if not rows:
        raise RecordError("model printed no samples")
    time, core = np.array(rows).T
    return time * 1e-9, core


def run_model(directory, name, parameters, settings):
    """Compile and run the records testbench in Icarus, and return what it printed."""
    directory.mkdir(parents=True, exist_ok=True)
    overrides = [f"-Precords_tb.{key}={value!r}" for key, value in {**parameters, **settings}.items()]
    commands = [["iverilog", "-g2012", "-o", f"{name}.vvp", "-s", "records_tb", *overrides, str(MODEL),
                 str(TESTBENCH)], ["vvp", "-n", f"{name}.vvp"]]
    for command, log in zip(commands, (f"{name}.compile.log", f"{name}.log")):
        try:
            result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
        except FileNotFoundError:
            raise RecordError(f"{command[0]}: not found") from None
        (directory / log).write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RecordError(f"{command[0]} exited with {result.returncode}, see {directory / log}")
    return (directory / f"{name}.log").read_text()


def model_parameters(path):
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    values = {name: parameters[name] for name in MODEL_PARAMETERS}
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values.values()):
        raise RecordError(f"{path}: a parameter is not a finite number")
    return {**values, "RS": RS}


# TRANSISTOR RUNS

def transistor_grid(path):
    """The core_dc grid as an array [vy, vx] on its own levels."""
    table = read_table(path, ("vx", "vy", "vout"))
    levels = np.unique(np.round(table["vx"], 6))
    if not np.array_equal(levels, np.unique(np.round(table["vy"], 6))) or len(table["vx"]) != len(levels) ** 2:
        raise RecordError(f"{path}: vx and vy do not form one square grid")
    grid = np.full((len(levels), len(levels)), np.nan)
    grid[np.searchsorted(levels, np.round(table["vy"], 6)), np.searchsorted(levels, np.round(table["vx"], 6))] = \
        table["vout"]
    if np.isnan(grid).any():
        raise RecordError(f"{path}: a grid point repeats")
    return levels, grid


def read_table(path, columns):
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path}: no data rows")
    names = lines[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise RecordError(f"{path}: garbled data row") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: garbled data row")
    return {name: data[:, names.index(name)] for name in columns}


def printed_figure(path, name):
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    values = re.findall(rf"^{name} = (\S+)$", path.read_text(), re.MULTILINE)
    if len(values) != 1:
        raise RecordError(f"{path}: expected one '{name} = NUMBER' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise RecordError(f"{path}: {name} '{values[0]}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{path}: {name} is {value}")
    return value


# BLOCK FIT, RUN BY SIGNOFF AT EACH CORNER

def fit():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise RecordError(f"{', '.join(missing)} not set; run through signoff")
    directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = (Path(os.environ[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    (directory / ".spiceinit").write_text("set num_threads=1\n")
    (directory / PARAMETERS).unlink(missing_ok=True)

    model_check.ngspice(directory, "blocks", model_check.blocks_deck(header, netlist),
                        ["zero.dat", "grid.dat", "response.dat"])
    parameters, residual = model_check.read_blocks(directory)
    model_check.print_parameters(parameters, residual)
    (directory / PARAMETERS).write_text(json.dumps(parameters, indent=1) + "\n")


# LINEARITY RECORD

def linearity_corner(run, work, corner):
    parameters = model_parameters(run / "records_fit" / corner / PARAMETERS)
    started = time.monotonic()
    text = run_model(work / corner, "grid", parameters,
                     {"SINE": 0, "POINTS": len(GRID_LEVELS), "VMAX": float(GRID_LEVELS[-1]), "SETTLE": GRID_SETTLE})
    model = parse_grid(text)
    seconds = time.monotonic() - started

    vy, vx = (values.ravel() for values in np.meshgrid(GRID_LEVELS, GRID_LEVELS, indexing="ij"))
    k, _, residual, error = linearity(vx, vy, model.ravel())

    # transistor check points, the core_dc grid
    levels, transistors = transistor_grid(run / "core_dc" / corner / "core_dc.dat")
    index = np.searchsorted(GRID_LEVELS, levels)
    if np.any(index >= len(GRID_LEVELS)) or not np.allclose(GRID_LEVELS[np.minimum(index, len(GRID_LEVELS) - 1)],
                                                          levels, atol=1e-9):
        raise RecordError(f"{corner}: core_dc levels are not on the model's grid")
    model_check_points = model[np.ix_(index, index)]
    ty, tx = (values.ravel() for values in np.meshgrid(levels, levels, indexing="ij"))
    k_transistors, _, residual_transistors, error_transistors = linearity(tx, ty, transistors.ravel())
    _, _, _, error_subset = linearity(tx, ty, model_check_points.ravel())
    difference = (model_check_points - transistors).ravel() / FULL_SCALE * 100
    at, largest_difference = worst(difference)
    at_model, _ = worst(residual)

    rows = []
    checked = {(round(a, 6), round(b, 6)): (t, r, d)
               for a, b, t, r, d in zip(tx, ty, transistors.ravel(), residual_transistors, difference)}
    for a, b, m, r in zip(vx, vy, model.ravel(), residual):
        t, rt, d = checked.get((round(a, 6), round(b, 6)), (None, None, None))
        rows.append([corner, f"{a * 1e3:.0f}", f"{b * 1e3:.0f}", f"{m * 1e3:.4f}", f"{r:.4f}",
                     "" if t is None else f"{t * 1e3:.4f}", "" if rt is None else f"{rt:.4f}",
                     "" if d is None else f"{d:+.4f}"])
    summary = {"corner": corner, "k": k, "error": error, "at": (vx[at_model], vy[at_model]),
               "error_subset": error_subset, "k_transistors": k_transistors, "error_transistors": error_transistors,
               "difference": largest_difference, "difference_at": (tx[at], ty[at]), "seconds": seconds}
    return summary, rows


def linearity_record(run, work, corners, csv):
    summaries, rows = [], []
    for corner in corners:
        summary, corner_rows = linearity_corner(run, work, corner)
        summaries.append(summary)
        rows += corner_rows

    lines = ["# make sweep-linearity: tools/records.py linearity, model/onadem.sv in Icarus against the core_dc grid",
             f"# model on {len(GRID_LEVELS)} x {len(GRID_LEVELS)} points of Vx and Vy at the bridge source, "
             "transistors (extracted core) on the core_dc grid",
             "# corner, k model (1/V), linearity model (% FS) and where (mV), model on the core_dc points (% FS), "
             "k transistors, linearity transistors (% FS), largest model - transistors (% FS) and where (mV)"]
    for s in summaries:
        lines.append(f"# {s['corner']}, {s['k']:.4f}, {s['error']:.3f} at {s['at'][0] * 1e3:+.0f} {s['at'][1] * 1e3:+.0f}, "
                     f"{s['error_subset']:.3f}, {s['k_transistors']:.4f}, {s['error_transistors']:.3f}, "
                     f"{s['difference']:+.3f} at {s['difference_at'][0] * 1e3:+.0f} {s['difference_at'][1] * 1e3:+.0f}")
    lines.append("corner,vx_mv,vy_mv,model_mv,model_residual_pct_fs,transistors_mv,transistors_residual_pct_fs,"
                 "difference_pct_fs")
    lines += [",".join(row) for row in rows]
    csv.write_text("\n".join(lines) + "\n")

    print("| Corner | k model (1/V) | linearity model (% FS) | model on core_dc points (% FS) | "
          "linearity transistors (% FS) | model - transistors (% FS) | model run (s) |")
    print("|---|---|---|---|---|---|---|")
    for s in summaries:
        print(f"| {s['corner']} | {s['k']:.3f} | {s['error']:.3f} | {s['error_subset']:.3f} | "
              f"{s['error_transistors']:.3f} | {s['difference']:+.3f} | {s['seconds']:.1f} |")
    print(f"records.py: wrote {csv}")


# THD RECORD

def thd_point(parameters, work, amplitude_pp):
    start = THD_SETTLE_PERIODS / REFERENCE * 1e9
    stop = (THD_SETTLE_PERIODS + THD_KEPT_PERIODS) / REFERENCE * 1e9
    text = run_model(work, f"thd_{round(amplitude_pp * 1e3):03d}", parameters,
                     {"SINE": 1, "VX_AMP": amplitude_pp / 2, "VY_DC": THD_VY, "FREF": REFERENCE,
                      "START": start, "STOP": stop})
    sample_time, core = parse_samples(text)
    return harmonics(sample_time, core, REFERENCE, THD_KEPT_PERIODS)


def thd_record(run, work, csv):
    parameters = model_parameters(run / "records_fit" / "tt" / PARAMETERS)
    started = time.monotonic()
    model = [(amplitude, thd_point(parameters, work, amplitude)) for amplitude in THD_AMPLITUDES]
    seconds = time.monotonic() - started

    directory = run / "core_thd" / "tt"
    transistors = printed_figure(directory / "post.log", "thd_pct")
    table = read_table(directory / "core_thd.dat", ("time", "vout"))
    periods = math.floor((table["time"][-1] - table["time"][0]) * REFERENCE * (1 + 1e-9))
    uniform = np.linspace(table["time"][-1] - periods / REFERENCE, table["time"][-1], periods * 1000,
                          endpoint=False)
    transistor_harmonics = harmonics(uniform, np.interp(uniform, table["time"], table["vout"]), REFERENCE, periods)

    header = ["record", "vx_mvpp", "periods", "fundamental_mv", "thd_pct"] + \
        [f"hd{harmonic}_pct" for harmonic in range(2, HARMONICS + 1)]
    rows = []
    for amplitude, amplitudes in model:
        rows.append(["model", f"{amplitude * 1e3:.0f}", str(THD_KEPT_PERIODS), f"{amplitudes[0] * 1e3:.4f}",
                     f"{thd_pct(amplitudes):.4f}"] + [f"{value / amplitudes[0] * 100:.5f}" for value in amplitudes[1:]])
    rows.append(["transistors", "400", str(periods), f"{transistor_harmonics[0] * 1e3:.4f}", f"{transistors:.4f}"]
                + [f"{value / transistor_harmonics[0] * 100:.5f}" for value in transistor_harmonics[1:]])
    lines = ["# make thd: tools/records.py thd, model/onadem.sv in Icarus at tt, core output, "
             f"Vx sine at {REFERENCE / 1e3:g} kHz, Vy {THD_VY * 1e3:g} mV DC; "
             "transistors (extracted core) from the core_thd bench, thd_pct as it prints",
             ",".join(header)] + [",".join(row) for row in rows]
    csv.write_text("\n".join(lines) + "\n")

    print("| Record | Vx (mVpp) | THD (%) | HD2 (%) | HD3 (%) |")
    print("|---|---|---|---|---|")
    for row in rows:
        print(f"| {row[0]} | {row[1]} | {row[4]} | {row[5]} | {row[6]} |")
    print(f"records.py: model runs {seconds:.1f} s, wrote {csv}")


def main():
    parser = argparse.ArgumentParser(description="Long records on the model, with transistor check points.")
    parser.add_argument("record", choices=("fit", "linearity", "thd"))
    parser.add_argument("--run", help="spec folder of the signoff sim with records_fit and the transistor bench")
    parser.add_argument("--csv", help="output table")
    parser.add_argument("--work", default="build/records/model", help="folder for the model runs")
    parser.add_argument("--corner", action="append", help="corner of the linearity record, repeatable")
    args = parser.parse_args()

    try:
        if args.record == "fit":
            fit()
            return 0
        if not args.run or not args.csv:
            raise RecordError("--run and --csv are needed")
        run, work, csv = Path(args.run), Path(args.work).resolve(), Path(args.csv)
        if not run.is_dir():
            raise RecordError(f"{run}: no such folder")
        if args.record == "linearity":
            linearity_record(run, work / "linearity", args.corner or CORNERS, csv)
        else:
            thd_record(run, work / "thd", csv)
    except RecordError as error:
        sys.exit(f"records.py: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
