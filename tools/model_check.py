#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import figures
from model_fit import CORE_TERMS, FULL_SCALE, FitError, bandwidth, divider_resistance, error_pct_fs, \
    fit_biquad, fit_core

ROOT = Path(__file__).resolve().parents[1]
MODEL = [ROOT / "model" / "onadem.sv", ROOT / "model" / "onadem_tb.sv"]
BRIDGE = ROOT / "benches" / "bridge.spice"
CHANNEL = ROOT / "circuits" / "channel.spice"

RS = 10e3  # Ohm per wire, the bench bridge
RR = 1e3  # Ohm per wire, the reference source
VY_AMP = 0.2  # V
STOP = 500e-6  # s, as the demod bench
POINTS = [(0.04, RS), (0.08, RS), (0.12, RS), (0.16, RS), (0.2, RS), (0.2, 1e3)]  # Vx amplitude, Rs


def fail(message):
    sys.exit(f"model_check.py: {message}")


def figure(name, value):
    if not math.isfinite(value):
        fail(f"{name} is not a finite number ({value})")
    print(f"{name} = {value:.6g}")


def tag(amplitude, rs):
    return f"a{round(amplitude * 1e3):03d}_rs{round(rs / 1e3):g}k"


# DECKS

def channel_lines(header, netlist):
    return [f".include {header}", f".include {netlist}", f".include {BRIDGE}", f".include {CHANNEL}", "",
            "vdd vdd 0 {vdd}", "ibias vdd ibias dc 1u", "xch xp xn yp yn outp outn ibias vdd vdd 0 channel", "",
            ".control", "set wr_singlescale", "set wr_vecnames",
            f"alterparam rs={RS:g}", f"alterparam rr={RR:g}"]


def blocks_deck(header, netlist):
    lines = ["model_check blocks: zero input, DC grid and AC run of the channel through the bench bridge"]
    lines += channel_lines(header, netlist)
    lines += [
        "reset",
        "save outp outn xch.op xch.on xp xn yp yn vx_in vy_in",
        "",
        "* ZERO INPUT",
        "op",
        "let vout = v(outp) - v(outn)",
        "let vcm = (v(outp) + v(outn)) / 2",
        "wrdata zero.dat vout vcm",
        "",
        "* DC GRID",
        "dc vx -0.2 0.2 0.025 vy -0.2 0.2 0.025",
        "let vout = v(xch.op) - v(xch.on)",
        "let vxpin = v(xp) - v(xn)",
        "let vypin = v(yp) - v(yn)",
        "let vx = v(vx_in)",
        "let vy = v(vy_in)",
        "wrdata grid.dat vx vy vout vxpin vypin",
        "",
        "* AC FROM VX, VY AT 200 MV DC",
        "alterparam vydc=0.2",
        "alterparam vxac=1",
        "reset",
        "ac dec 40 10 1g",
        "let core = v(xch.op) - v(xch.on)",
        "let out = v(outp) - v(outn)",
        "let core_re = real(core)",
        "let core_im = imag(core)",
        "let out_re = real(out)",
        "let out_im = imag(out)",
        "wrdata response.dat core_re core_im out_re out_im",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient_deck(header, netlist):
    lines = ["model_check channel: in-phase 100 kHz sines, Vy 200 mV, at each Vx amplitude and source"]
    lines += channel_lines(header, netlist)
    lines += ["save outp outn", f"alterparam vyamp={VY_AMP:g}"]
    for amplitude, rs in POINTS:
        lines += ["", f"* VX {amplitude * 1e3:g} MV, RS {rs / 1e3:g} KOHM",
                  f"alterparam vxamp={amplitude:g}", f"alterparam rs={rs:g}", "reset",
                  f"tran 20n {STOP:g}", "linearize outp outn", "let vout = v(outp) - v(outn)",
                  f"wrdata channel_{tag(amplitude, rs)}.dat vout", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# SIMULATORS

def run(command, directory, log):
    try:
        with open(directory / log, "w") as output:
            result = subprocess.run(command, cwd=directory, stdout=output, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        fail(f"{command[0]}: not found")
    text = (directory / log).read_text()
    if result.returncode != 0:
        fail(f"{' '.join(map(str, command))} exited with {result.returncode}, see {directory / log}")
    return text


def ngspice(directory, name, text, outputs):
    for output in outputs:
        (directory / output).unlink(missing_ok=True)
    (directory / f"{name}.sp").write_text(text)
    log = run(["ngspice", "-b", f"{name}.sp"], directory, f"{name}.log")
    check_log(log, directory / f"{name}.log")


def check_log(text, path):
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if errors:
        fail(f"{path}: {errors[0]}")


def model_output(text, source):
    """Settled mean of the model's differential output, in mV, from the testbench's print."""
    values = re.findall(r"^vout_mv = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        fail(f"{source}: expected one 'vout_mv = NUMBER' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        fail(f"{source}: vout_mv '{values[0]}' is not a number")
    if not math.isfinite(value):
        fail(f"{source}: vout_mv is {value}")
    return value


def run_model(directory, name, parameters):
    overrides = [f"-Ponadem_tb.{key}={value:.9g}" for key, value in parameters.items()]
    run(["iverilog", "-g2012", "-o", f"{name}.vvp", "-s", "onadem_tb", *overrides, *map(str, MODEL)],
        directory, f"{name}.compile.log")
    return model_output(run(["vvp", "-n", f"{name}.vvp"], directory, f"{name}.log"), directory / f"{name}.log")


# BLOCK RESULTS

def read_blocks(directory):
    """Model parameters from the zero-input, DC grid and AC runs in a folder."""
    zero = figures.read(directory / "zero.dat", "vout", "vcm")
    if len(zero["vout"]) != 1:
        fail(f"{directory / 'zero.dat'}: {len(zero['vout'])} rows, expected one operating point")
    grid = figures.dc_grid(directory / "grid.dat")
    path = directory / "response.dat"
    response = figures.read(path, "frequency", "core_re", "core_im", "out_re", "out_im")
    figures.check_increasing(path, "frequency", response["frequency"], count=20)

    core = response["core_re"] + 1j * response["core_im"]
    out = response["out_re"] + 1j * response["out_im"]
    try:
        coefficients, constant, residual = fit_core(grid["vxpin"], grid["vypin"], grid["vout"])
        resistance = divider_resistance(grid["vx"], grid["vxpin"], RS)
        core_bw = bandwidth(response["frequency"], core)
        if np.any(core == 0):
            raise FitError(f"{path}: core response is zero")
        gain, f0, q = fit_biquad(response["frequency"], out / core)
    except FitError as error:
        fail(str(error))

    parameters = {"R": resistance, "RR": RR, **coefficients, "CORE_BW": core_bw,
                  "FILTER_GAIN": gain, "FILTER_F0": f0, "FILTER_Q": q,
                  "VOUT_CM": zero["vcm"][0], "VOUT_OFFSET": zero["vout"][0]}
    fit = {"core_constant": constant, "core_residual": residual}
    return parameters, fit


def channel_output(path):
    """Settled mean differential output of one transistor run, in mV."""
    table = figures.read(path, "time", "vout")
    if table["time"][-1] < STOP * (1 - 1e-6):
        fail(f"{path}: record ends at {table['time'][-1] * 1e6:.6g} us, before {STOP * 1e6:g} us")
    _, (vout,) = figures.settled_window(path, table, ["vout"])
    return float(np.mean(vout)) * 1e3


# REPORT

def print_parameters(parameters, fit):
    for name in CORE_TERMS:
        figure(name.lower(), parameters[name])
    figure("core_fit_residual_pct_fs", fit["core_residual"] / FULL_SCALE * 100)
    figure("r_kohm", parameters["R"] / 1e3)
    figure("core_bw_mhz", parameters["CORE_BW"] / 1e6)
    figure("filter_gain", parameters["FILTER_GAIN"])
    figure("filter_f0_khz", parameters["FILTER_F0"] / 1e3)
    figure("filter_q", parameters["FILTER_Q"])
    figure("vout_cm_mv", parameters["VOUT_CM"] * 1e3)
    figure("vout_offset_mv", parameters["VOUT_OFFSET"] * 1e3)


def table(rows):
    lines = ["| Vx (mV) | Rs (kOhm) | model (mV) | transistors (mV) | difference (mV) |",
             "|---|---|---|---|---|"]
    lines += [f"| {amplitude * 1e3:g} | {rs / 1e3:g} | {model:.3f} | {transistors:.3f} | {model - transistors:+.3f} |"
              for amplitude, rs, model, transistors in rows]
    return "\n".join(lines) + "\n"


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        fail(f"{', '.join(missing)} not set; run through signoff")
    directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = (Path(os.environ[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    for path in (directory, header, netlist):
        if not path.exists():
            fail(f"{path}: no such file or folder")
    (directory / ".spiceinit").write_text("set num_threads=1\n")
    started = time.monotonic()

    # BLOCK RUNS
    ngspice(directory, "blocks", blocks_deck(header, netlist), ["zero.dat", "grid.dat", "response.dat"])
    parameters, fit = read_blocks(directory)
    print_parameters(parameters, fit)
    blocks_done = time.monotonic()

    # MODEL
    model = [run_model(directory, f"model_{tag(amplitude, rs)}",
                       {**parameters, "RS": rs, "VX_AMP": amplitude, "VY_AMP": VY_AMP, "STOP": STOP * 1e9})
             for amplitude, rs in POINTS]
    model_done = time.monotonic()

    # TRANSISTORS
    outputs = [f"channel_{tag(amplitude, rs)}.dat" for amplitude, rs in POINTS]
    ngspice(directory, "channel", transient_deck(header, netlist), outputs)
    transistors = [channel_output(directory / output) for output in outputs]
    channel_done = time.monotonic()

    # COMPARISON
    try:
        error, worst = error_pct_fs(model, transistors)
    except FitError as failure:
        fail(str(failure))
    rows = [(amplitude, rs, m, t) for (amplitude, rs), m, t in zip(POINTS, model, transistors)]
    for amplitude, rs, m, t in rows:
        name = tag(amplitude, rs)
        figure(f"model_mv_{name}", m)
        figure(f"transistors_mv_{name}", t)
        figure(f"difference_mv_{name}", m - t)
    text = table(rows) + (f"\nlargest difference {error:.3f} % FS, at Vx {POINTS[worst][0] * 1e3:g} mV "
                          f"and Rs {POINTS[worst][1] / 1e3:g} kOhm\n"
                          f"run time: blocks {blocks_done - started:.0f} s, model {model_done - blocks_done:.0f} s, "
                          f"transistors {channel_done - model_done:.0f} s\n")
    (directory / "model_check.md").write_text(text)
    print(text, end="")
    figure("err_pct_fs", error)


if __name__ == "__main__":
    main()
