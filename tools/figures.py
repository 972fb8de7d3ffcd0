#!/usr/bin/env python3

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

FULL_SCALE = 0.16  # V, differential output at 200 mV on both inputs
REFERENCE = 100e3  # Hz
RIPPLE = 2 * REFERENCE
GRID_EDGE = 0.199  # V, the DC grid must reach +-200 mV
SETTLED = 100e-6  # s, shortest channel record
WINDOW_PERIODS = 10  # of the 200 kHz ripple, the last 50 us
HEADROOM_ROWS = 4  # sign pairs of Vx, Vy
NOISE_BAND = (1.0, 5e3)  # Hz, the filter's pass band
POWERDOWN_WINDOW = 500e-6  # s, the end of the power-down record that is averaged
POWERDOWN_DELAY = 4e-3  # s, least time from en falling to the start of that window


def fail(message):
    sys.exit(f"figures.py: {message}")


def report(name, value):
    if not math.isfinite(value):
        fail(f"{name} is not a finite number ({value})")
    print(f"{name} = {value:.6g}")


# INPUT FILES

def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def table_lines(path):
    """Non-blank lines of a wrdata file as (line number, fields)."""
    if not path.is_file():
        fail(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    return [(number, fields) for number, fields in lines if fields]


def numbers(path, lines, names):
    """The rows below the header as a finite array, one column a name."""
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names) or not all(map(is_number, fields)):
            fail(f"{path}:{number}: garbled line, expected {len(names)} numbers")
        rows.append([float(field) for field in fields])
    if not rows:
        fail(f"{path}: no data rows")

    data = np.array(rows)
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        fail(f"{path}:{lines[row + 1][0]}: {names[column]} is {data[row, column]}")
    return data


def read(path, *columns):
    lines = table_lines(path)
    if not lines:
        fail(f"{path}: empty file")

    _, names = lines[0]
    if is_number(names[0]):
        fail(f"{path}: no header row of vector names (set wr_vecnames)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        fail(f"{path}: column {', '.join(repeated)} appears more than once "
             "(a complex vector, or wrdata without wr_singlescale)")
    missing = [name for name in columns if name not in names]
    if missing:
        fail(f"{path}: no column {', '.join(missing)} (has {' '.join(names)})")
    return dict(zip(names, numbers(path, lines, names).T))


def check_increasing(path, name, values, count=2):
    if len(values) < count:
        fail(f"{path}: {len(values)} rows, need at least {count}")
    if np.any(np.diff(values) <= 0):
        fail(f"{path}: {name} is not strictly increasing")


# SIGNAL PROCESSING

def last_periods(path, time, signals, frequency, periods, harmonics=1):
    """Resample the last whole periods onto a uniform grid that excludes its end point."""
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        fail(f"{path}: record of {(time[-1] - time[0]) * 1e6:.6g} us is shorter than {span * 1e6:.6g} us")
    count = round(span / np.median(np.diff(time)))
    if count <= 2 * harmonics * periods:
        fail(f"{path}: time step too coarse for {harmonics * frequency / 1e3:g} kHz")
    grid = time[-1] - span + np.arange(count) * (span / count)
    return grid, [np.interp(grid, time, signal) for signal in signals]


def amplitude(time, signal, frequency):
    return 2 * abs(np.mean(signal * np.exp(-2j * np.pi * frequency * time)))


def fit_product(x, y, vout):
    basis = np.column_stack([x * y, np.ones_like(x)])
    solution, *_ = np.linalg.lstsq(basis, vout, rcond=None)
    return solution[0], solution[1], vout - basis @ solution


def crossing(y, level, index):
    """Fraction of the way from sample index - 1 to index at which y meets level."""
    return (level - y[index - 1]) / (y[index] - y[index - 1])


def mean_from(time, values, start):
    """Trapezoid mean from start to the end, on the simulator's own time points."""
    later = time > start
    points = np.concatenate([[start], time[later]])
    samples = np.concatenate([[np.interp(start, time, values)], values[later]])
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2) / (points[-1] - points[0]))


# BENCHES

def dc_grid(path):
    table = read(path, "vx", "vy", "vout", "vxpin", "vypin")
    levels = {}
    for name in ("vx", "vy"):
        levels[name] = np.unique(np.round(table[name], 6))
        if len(levels[name]) < 3 or levels[name][0] > -GRID_EDGE or levels[name][-1] < GRID_EDGE:
            fail(f"{path}: {name} does not sweep at least 3 levels over +-200 mV")
    pairs = np.unique(np.round(np.column_stack([table["vx"], table["vy"]]), 6), axis=0)
    if len(pairs) != len(levels["vx"]) * len(levels["vy"]):
        fail(f"{path}: vx, vy do not form a full grid")
    return table


def core_dc(directory, args):
    table = dc_grid(directory / "core_dc.dat")
    k, vos, residual = fit_product(table["vx"], table["vy"], table["vout"])
    k_pin, _, _ = fit_product(table["vxpin"], table["vypin"], table["vout"])
    rs0 = dc_grid(directory / "core_dc_rs0.dat")
    k_rs0, _, _ = fit_product(rs0["vx"], rs0["vy"], rs0["vout"])

    report("k", k)
    report("lin_err_pct", np.max(np.abs(residual)) / FULL_SCALE * 100)
    report("vos_fit_mv", vos * 1e3)
    report("k_pin", k_pin)
    report("k_rs0", k_rs0)
    report("load_ratio", k / k_rs0)


def core_ac(directory, args):
    path = directory / "core_ac.dat"
    table = read(path, "frequency", "gain")
    frequency, gain = table["frequency"], table["gain"]
    check_increasing(path, "frequency", frequency)
    if np.any(frequency <= 0) or np.any(gain <= 0):
        fail(f"{path}: frequency and gain must be positive")

    low = gain[0]
    below = np.nonzero(gain <= low / math.sqrt(2))[0]
    if not below.size:
        fail(f"{path}: gain never falls 3 dB below its low-frequency value")
    index = below[0]
    log_f, gain_db = np.log10(frequency), 20 * np.log10(gain)
    fraction = crossing(gain_db, 20 * math.log10(low / math.sqrt(2)), index)
    bandwidth = 10 ** (log_f[index - 1] + fraction * (log_f[index] - log_f[index - 1]))

    report("bw_mhz", bandwidth / 1e6)
    report("peak_db", max(0.0, 20 * math.log10(gain.max() / low)))


def core_thd(directory, args):
    path = directory / "core_thd.dat"
    table = read(path, "time", "vout")
    time = table["time"]
    check_increasing(path, "time", time)

    periods = math.floor((time[-1] - time[0]) * REFERENCE * (1 + 1e-9))
    if periods < 1:
        fail(f"{path}: record shorter than one 100 kHz period")
    grid, (vout,) = last_periods(path, time, [table["vout"]], REFERENCE, periods, harmonics=9)
    amplitudes = np.array([amplitude(grid, vout, harmonic * REFERENCE) for harmonic in range(1, 10)])
    if amplitudes[0] < 1e-6:
        fail(f"{path}: no 100 kHz fundamental")

    report("thd_pct", math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0] * 100)


def settled_window(path, table, columns):
    """Last 50 us of a channel record, which must be at least 100 us long."""
    time = table["time"]
    check_increasing(path, "time", time)
    if time[-1] - time[0] < SETTLED * (1 - 1e-9):
        fail(f"{path}: record of {(time[-1] - time[0]) * 1e6:.6g} us is shorter than {SETTLED * 1e6:g} us")
    return last_periods(path, time, [table[name] for name in columns], RIPPLE, WINDOW_PERIODS)


def demod(directory, args):
    path = directory / "demod.dat"
    table = read(path, "time", "vout", "ivdd", "vdd")
    table["power"] = table["ivdd"] * table["vdd"]
    grid, (vout, power) = settled_window(path, table, ["vout", "power"])

    report("vout_mv", np.mean(vout) * 1e3)
    report("residue_db", 20 * math.log10(FULL_SCALE / amplitude(grid, vout, RIPPLE)))
    report("power_uw", np.mean(power) * 1e6)


def offset(directory, args):
    path = directory / "offset.dat"
    vout = read(path, "vout")["vout"]
    if len(vout) != 1:
        fail(f"{path}: {len(vout)} rows, expected one operating point")
    report("vos_mv", vout[0] * 1e3)


def quad(directory, args):
    means = {}
    for name in ("i", "q", "0"):
        path = directory / f"quad_{name}.dat"
        _, (vout,) = settled_window(path, read(path, "time", "vout"), ["vout"])
        means[name] = np.mean(vout)
    if means["i"] == means["0"]:
        fail("in-phase and zero-input outputs are equal")
    report("quad_pct", abs(means["q"] - means["0"]) / abs(means["i"] - means["0"]) * 100)


def read_loop(path):
    """Loop gain lg = -v(return)/v(forward) from one broken loop."""
    table = read(path, "frequency", "lg_re", "lg_im")
    return table["frequency"], table["lg_re"] + 1j * table["lg_im"]


def read_double_injection(path):
    """Loop gain from the voltage and current injection ratios at one point of a closed loop."""
    table = read(path, "frequency", "tv_re", "tv_im", "ti_re", "ti_im")
    voltage = table["tv_re"] + 1j * table["tv_im"]
    current = table["ti_re"] + 1j * table["ti_im"]
    denominator = voltage + current + 2
    if np.any(denominator == 0):
        fail(f"{path}: tv + ti + 2 is zero, the injections do not define a loop gain")
    return table["frequency"], (voltage * current - 1) / denominator


def loop_margin(path, reader=read_loop):
    """Phase margin and unity-gain frequency of one loop gain."""
    frequency, gain = reader(path)
    check_increasing(path, "frequency", frequency)
    if frequency[0] <= 0:
        fail(f"{path}: frequency must be positive")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        fail(f"{path}: |lg| = {magnitude[0]:.4g} at the lowest frequency, no unity-gain crossing to measure")
    if gain.real[0] == 0:
        fail(f"{path}: lg is not real at the lowest frequency, feedback sign unknown")

    # A positive-feedback loop starts near +-180 degrees, its phase is taken relative to that.
    negative = gain.real[0] > 0
    reference = 0.0 if negative else math.copysign(180.0, np.angle(gain[0]))
    phase = np.degrees(np.unwrap(np.angle(gain))) - reference

    below = np.nonzero(magnitude <= 1)[0]
    if not below.size:
        fail(f"{path}: |lg| never falls to 1, no unity-gain crossing")
    index = below[0]
    log_f = np.log10(frequency)
    fraction = crossing(np.log10(magnitude), 0.0, index)
    unity = 10 ** (log_f[index - 1] + fraction * (log_f[index] - log_f[index - 1]))
    margin = 180 + phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    if negative:
        return margin, unity

    margin = -(180 - margin)
    if margin >= 0:
        fail(f"{path}: positive-feedback loop leads in phase at unity gain, no negative margin to print")
    return margin, unity


def loops(directory, files, names, unit, scale, reader=read_loop):
    results = [loop_margin(directory / file, reader) for file in files]
    for name, (margin, _) in zip(names, results):
        report(name, margin)
    worst, unity = min(results)
    report("pm_deg", worst)
    report(f"fu_{unit}", unity / scale)


def mirror_loop(directory, args):
    loops(directory, ["mirror_loop_a.dat", "mirror_loop_b.dat"], ["pm_a", "pm_b"], "mhz", 1e6,
          read_double_injection)


def servo_loop(directory, args):
    margin, unity = loop_margin(directory / "servo_loop.dat", read_double_injection)
    report("pm_deg", margin)
    report("fu_mhz", unity / 1e6)


def cmfb_loop(directory, args):
    loops(directory, ["cmfb_loop1.dat", "cmfb_loop2.dat"], ["pm1", "pm2"], "khz", 1e3, read_double_injection)


def read_windows(path):
    if not path.is_file():
        fail(f"{path}: no such file")
    windows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if (len(fields) != 3 or not re.fullmatch(r"\w+", fields[0])
                or not all(map(is_number, fields[1:]))):
            fail(f"{path}:{number}: expected 'name low high'")
        name, low, high = fields[0], float(fields[1]), float(fields[2])
        if not low <= high or name in windows:
            fail(f"{path}:{number}: window {name} repeated or low above high")
        windows[name] = (low, high)
    if not windows:
        fail(f"{path}: no windows")
    return windows


def startup(directory, args):
    if args.windows is None:
        fail("startup needs --windows FILE")
    windows = read_windows(Path(args.windows))
    path = directory / "startup.dat"
    table = read(path, "time")
    time = table.pop("time")
    check_increasing(path, "time", time)
    origin = args.origin
    if not time[0] <= origin < time[-1]:
        fail(f"{path}: origin {origin * 1e6:g} us is outside the record, "
             f"{time[0] * 1e6:g} us to {time[-1] * 1e6:g} us")
    unwatched = [name for name in table if name not in windows]
    missing = [name for name in windows if name not in table]
    if unwatched or missing:
        fail(f"{path}: columns without a window: {' '.join(unwatched) or '-'}, "
             f"windows without a column: {' '.join(missing) or '-'}")

    # A signal still outside at the end has not settled within the record, and is given the
    # record's length, which the deck keeps above the start-up limit.
    settle = {}
    for name, values in table.items():
        low, high = windows[name]
        outside = np.nonzero((values < low) | (values > high))[0]
        if outside.size and outside[-1] == len(time) - 1:
            print(f"startup: {name} = {values[-1]:.6g} is outside [{low:g}, {high:g}] at the end of the record, "
                  f"not settled", file=sys.stderr)
            settle[name] = time[-1] - origin
        else:
            settle[name] = max(time[outside[-1] + 1] - origin, 0.0) if outside.size else 0.0
        report(f"settle_{name}_us", settle[name] * 1e6)
    report("t_settle_us", max(settle.values()) * 1e6)


def powerdown(directory, args):
    path = directory / "powerdown.dat"
    table = read(path, "time", "ivdd", "ipin", "vpin", "outp", "outn", "venable", "vsupply")
    time, enable, supply = table["time"], table["venable"], table["vsupply"]
    check_increasing(path, "time", time)

    # en must start high, fall once and stay low to the end
    if enable[0] < 0.9 * supply[0]:
        fail(f"{path}: en starts at {enable[0]:g} V, not high")
    below = np.nonzero(enable < supply / 2)[0]
    if not below.size:
        fail(f"{path}: en never falls")
    fall = below[0]
    if np.any(enable[fall:] >= supply[fall:] / 2):
        fail(f"{path}: en rises again after it falls")
    fall_time = time[fall - 1] + crossing(enable - supply / 2, 0.0, fall) * (time[fall] - time[fall - 1])

    start = time[-1] - POWERDOWN_WINDOW
    if start - fall_time < POWERDOWN_DELAY * (1 - 1e-9):
        fail(f"{path}: the last {POWERDOWN_WINDOW * 1e6:g} us begin {(start - fall_time) * 1e6:.6g} us "
             f"after en falls, need at least {POWERDOWN_DELAY * 1e6:g} us")
    if np.any(enable[time >= start] > 0.1 * supply[time >= start]):
        fail(f"{path}: en is not low in the last {POWERDOWN_WINDOW * 1e6:g} us")

    # The supply current rings from one time point to the next, and its trapezoid mean on the
    # raw points keeps the charge, where a resampled record would not.
    enabled = time < fall_time
    report("ivdd_enabled_ua", mean_from(time[enabled], table["ivdd"][enabled], time[0]) * 1e6)
    report("ivdd_na", mean_from(time, table["ivdd"], start) * 1e9)
    report("ibias_pin_na", mean_from(time, table["ipin"], start) * 1e9)
    report("ibias_pin_v", mean_from(time, table["vpin"], start))
    report("outp_mv", mean_from(time, table["outp"], start) * 1e3)
    report("outn_mv", mean_from(time, table["outn"], start) * 1e3)


def headroom(directory, args):
    path = directory / "headroom.dat"
    table = read(path)
    scale, *columns = table
    devices = {"vds": [], "vdsat": []}
    for name in columns:
        kind, _, device = name.partition("_")
        if kind not in devices or not device:
            fail(f"{path}: column {name} is neither vds_NAME nor vdsat_NAME")
        devices[kind].append(device)
    unpaired = sorted(set(devices["vds"]) ^ set(devices["vdsat"]))
    if unpaired:
        fail(f"{path}: vds_ and vdsat_ do not pair for {' '.join(unpaired)}")
    if not devices["vds"]:
        fail(f"{path}: no vds_NAME columns")
    rows = len(table[scale])
    if rows != HEADROOM_ROWS:
        fail(f"{path}: {rows} rows, expected {HEADROOM_ROWS} sign pairs")

    names = devices["vds"]
    margin = np.column_stack([np.abs(table[f"vds_{name}"]) - np.abs(table[f"vdsat_{name}"]) for name in names])
    row, column = np.unravel_index(np.argmin(margin), margin.shape)
    vds, vdsat = table[f"vds_{names[column]}"][row], table[f"vdsat_{names[column]}"][row]
    print(f"headroom: worst {names[column]} in row {row + 1} ({scale} = {table[scale][row]:g}), "
          f"vds {vds * 1e3:.1f} mV, vdsat {vdsat * 1e3:.1f} mV", file=sys.stderr)
    report("headroom_mv", margin[row, column] * 1e3)


def band_power(path, frequency, density, low, high):
    """Integral of density^2 from low to high, trapezoids of density^2 f over ln f."""
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        fail(f"{path}: sweep {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not cover {low:g} Hz to {high:g} Hz")
    log_f = np.log(frequency)
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[math.log(low)], log_f[inside], [math.log(high)]])
    weighted = np.interp(points, log_f, density ** 2) * np.exp(points)
    return float(np.sum(np.diff(points) * (weighted[1:] + weighted[:-1]) / 2))


# Noise groups, first match wins. A device is named by its noise1 vector after the onoise
# prefix, for example m.xch.xfilt.xgm1.xtail_p.msky130_fd_pr__pfet_01v8.
FILTER = r"(\w\.)?xch\.xfilt\."
NOISE_GROUPS = (
    ("sumnet", r"(\w\.)?xch\.xsum\."),
    ("core", r"(\w\.)?xch\.xcore\."),
    ("tails", FILTER + r"xgm\d\.xtail_[pn]\."),
    ("input_pairs", FILTER + r"xgm\d\.xinput_[pn]\."),
    ("filter_sinks", FILTER + r"x(sink|casc|trim|casctrim)\d[pn]\."),
    ("cmfb", FILTER + r"xcmfb\d\."),
    ("xhigh_resistors", r"rnoise_"),
    ("filter_rest", FILTER),
    ("bias", r"(\w\.)?xch\.xbias\."),
    ("bench", r""),
)
SUMNET_RESISTOR = "r.xch.xsum.xrsxp.rbody"
FLICKER_PARTS = (".1overf", "_1overf")  # MOS and resistor
SPOT = 10.0  # Hz
SUM_TOLERANCE = 1e-3  # device powers against the total


def read_spectra(path):
    """wrdata of a whole noise1 plot, whose scale appears twice."""
    lines = table_lines(path)
    if len(lines) < 2:
        fail(f"{path}: no data rows")
    _, names = lines[0]
    if is_number(names[0]) or names[0] != "frequency":
        fail(f"{path}: no header row starting with frequency (set wr_vecnames and wr_singlescale)")
    data = numbers(path, lines, names)

    spectra = {}
    for name, values in zip(names, data.T):
        if not (name == "frequency" or re.match(r"[io]noise([._]|$)", name)):
            fail(f"{path}: column {name} is no noise vector")
        if name in spectra:
            if name != "frequency" or np.any(values != spectra[name]):
                fail(f"{path}: column {name} appears more than once")
            continue
        spectra[name] = values
    return spectra


def device_spectra(path, spectra):
    """Total and flicker spectrum of every device, from onoise vectors."""
    names = [name for name in spectra if name.startswith("onoise") and name not in ("onoise", "onoise_spectrum")]
    devices = {}
    for name in names:
        for part in FLICKER_PARTS:
            device = name[:-len(part)]
            if name.endswith(part) and device in spectra:
                devices[device[len("onoise") + 1:]] = (spectra[device], spectra[name])
    if not devices:
        fail(f"{path}: no device spectra with a flicker part")

    # Every other onoise vector must be a noise source within a known device.
    known = {"onoise" + separator + device for device in devices for separator in "._"}
    for name in names:
        if name in known:
            continue
        owner = max((name[:index] for index in range(len(name)) if name[index] in "._"), key=len, default="")
        if owner not in known:
            fail(f"{path}: {name} belongs to no device with a flicker part")
    return devices


def group_of(device):
    for group, pattern in NOISE_GROUPS:
        if re.match(pattern, device):
            return group
    fail(f"device {device} is in no noise group")


def spot(path, frequency, density, at):
    if not frequency[0] <= at <= frequency[-1]:
        fail(f"{path}: sweep {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not cover {at:g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(np.maximum(density, 1e-300)))))


def flicker_corner(path, frequency, flicker, white):
    """Lowest frequency at which the summed flicker power falls to the summed white power."""
    excess = np.log(np.maximum(flicker, 1e-300)) - np.log(np.maximum(white, 1e-300))
    if excess[0] <= 0:
        fail(f"{path}: flicker is already below the white floor at {frequency[0]:g} Hz, no corner in the sweep")
    below = np.nonzero(excess <= 0)[0]
    if not below.size:
        fail(f"{path}: flicker stays above the white floor up to {frequency[-1]:g} Hz")
    index = below[0]
    log_f = np.log10(frequency)
    return 10 ** (log_f[index - 1] + crossing(excess, 0.0, index) * (log_f[index] - log_f[index - 1]))


def noise(directory, args):
    path = directory / "noise.dat"
    table = read(path, "frequency", "onoise", "inoise")
    frequency = table["frequency"]
    check_increasing(path, "frequency", frequency)
    if frequency[0] <= 0:
        fail(f"{path}: frequency must be positive")
    for name in ("onoise", "inoise"):
        if np.any(table[name] < 0):
            fail(f"{path}: {name} is negative")
    if np.any(table["inoise"] == 0):
        fail(f"{path}: inoise is zero, the gain from Vx is undefined")

    devices_path = directory / "noise_devices.dat"
    spectra = read_spectra(devices_path)
    if "frequency" not in spectra or len(spectra["frequency"]) != len(frequency) \
            or np.any(np.abs(spectra["frequency"] / frequency - 1) > 1e-6):
        fail(f"{devices_path}: frequencies differ from {path}")
    devices = device_spectra(devices_path, spectra)
    for device, (total, flicker) in devices.items():
        if np.any(total < 0) or np.any(flicker < 0) or np.any(flicker > total * (1 + 1e-6)):
            fail(f"{devices_path}: {device} has a negative spectrum or a flicker part above its total")

    # A missing device would leave the output short of its own total.
    power = {group: np.zeros_like(frequency) for group, _ in NOISE_GROUPS}
    flicker_power = np.zeros_like(frequency)
    for device, (total, flicker) in devices.items():
        power[group_of(device)] += total ** 2
        flicker_power += flicker ** 2
    summed = sum(power.values())
    mismatch = np.max(np.abs(summed - table["onoise"] ** 2) / table["onoise"] ** 2)
    if mismatch > SUM_TOLERANCE:
        fail(f"{devices_path}: the device spectra add up to {mismatch * 100:.3g} % off the output noise")

    # A silent poly resistor voids the estimate, so it prints no noise figure.
    bodies = [device for device in devices if device.endswith(".rbody") and group_of(device) != "bench"]
    if SUMNET_RESISTOR not in devices:
        fail(f"{devices_path}: no spectrum of the sumnet resistor {SUMNET_RESISTOR}")
    for device in bodies:
        if np.all(devices[device][0] == 0):
            fail(f"{devices_path}: {device} makes no noise, ngspice has silenced res_high_po")
    if np.all(power["xhigh_resistors"] == 0):
        fail(f"{devices_path}: the res_xhigh_po bodies make no noise")

    low, high = NOISE_BAND
    output = band_power(path, frequency, table["onoise"], low, high)
    referred = band_power(path, frequency, table["inoise"], low, high)
    white = np.maximum(table["onoise"] ** 2 - flicker_power, 0)

    report("gain_vx", table["onoise"][0] / table["inoise"][0])
    report("noise_uv_rms", math.sqrt(output) * 1e6)
    report("density_nv_rthz", math.sqrt(referred / (high - low)) * 1e9)
    report("density_10hz_uv_rthz", spot(path, frequency, table["onoise"], SPOT) * 1e6)
    report("flicker_uv_rms", math.sqrt(band_power(path, frequency, np.sqrt(flicker_power), low, high)) * 1e6)
    report("flicker_corner_hz", flicker_corner(path, frequency, np.sqrt(flicker_power), np.sqrt(white)))
    report("sumnet_resistor_uv_rms",
           math.sqrt(band_power(path, frequency, devices[SUMNET_RESISTOR][0], low, high)) * 1e6)
    for group, _ in NOISE_GROUPS:
        share = band_power(path, frequency, np.sqrt(power[group]), low, high)
        report(f"{group}_uv_rms", math.sqrt(share) * 1e6)
        report(f"{group}_share_pct", share / output * 100)
        report(f"{group}_10hz_uv_rthz", spot(path, frequency, np.sqrt(power[group]), SPOT) * 1e6)


# s and d take half of each pin voltage, d with Vy inverted
SUMNET_WEIGHTS = {"sdiff": (0.5, 0.5), "ddiff": (0.5, -0.5)}
SUMNET_SWEEPS = {"vx": "vxpin", "vy": "vypin"}
FILTER_COPY = 0.47  # ibf over ibias, the series pair's ratio at tt that the filter's tail units are sized for


def sumnet_weights(directory, args):
    columns = ("vxpin", "vypin", *SUMNET_WEIGHTS)
    runs = []
    for sweep, swept in SUMNET_SWEEPS.items():
        path = directory / f"sumnet_{sweep}.dat"
        table = read(path, *columns)
        check_increasing(path, swept, table[swept], count=3)
        runs.append(table)
    joined = {name: np.concatenate([table[name] for table in runs]) for name in columns}

    # least squares on both sweeps, so each pin's weight is free of the other's residue
    basis = np.column_stack([joined["vxpin"], joined["vypin"], np.ones_like(joined["vxpin"])])
    weights = {}
    for output in SUMNET_WEIGHTS:
        solution, *_ = np.linalg.lstsq(basis, joined[output], rcond=None)
        weights[output] = solution[:2]
        report(f"{output}_from_vx", solution[0])
        report(f"{output}_from_vy", solution[1])

    # a Vx or Vy alone reaches the core output as the difference of the squares of s and d
    (sx, sy), (dx, dy) = weights["sdiff"], weights["ddiff"]
    vx_alone, vy_alone = abs(sx - dx) / 0.5 * 100, abs(sy + dy) / 0.5 * 100
    report("vx_feedthrough_pct", vx_alone)
    report("vy_feedthrough_pct", vy_alone)
    report("feedthrough_pct", max(vx_alone, vy_alone))
    worst = max(abs(weight - ideal) / abs(ideal)
                for output, ideals in SUMNET_WEIGHTS.items() for weight, ideal in zip(weights[output], ideals))
    report("weight_err_pct", worst * 100)


def bias_copies(directory, args):
    path = directory / "bias_copies.dat"
    table = read(path, "i_bias", "i_core", "i_filter")
    reference = table["i_bias"][-1]
    if reference <= 0:
        fail(f"{path}: no current into the ibias pin ({reference:g} A)")
    core = table["i_core"][-1] / reference
    filter_copy = table["i_filter"][-1] / reference
    report("core_ratio", core)
    report("filter_ratio", filter_copy)
    report("copy_err_pct", max(abs(core - 1), abs(filter_copy / FILTER_COPY - 1)) * 100)


def filter_ac(directory, args):
    path = directory / "filter_ac.dat"
    table = read(path, "frequency", "gain_db", "phase_deg")
    frequency, gain, phase = table["frequency"], table["gain_db"], table["phase_deg"]
    check_increasing(path, "frequency", frequency)
    if frequency[0] <= 0:
        fail(f"{path}: frequency must be positive")

    # An inverting or broken filter starts far from 0 degrees, which no corner frequency can mend.
    phase = np.degrees(np.unwrap(np.radians(phase)))
    if abs(phase[0]) > 10:
        fail(f"{path}: phase {phase[0]:.4g} deg at the lowest frequency, not a non-inverting low-pass")
    log_f = np.log10(frequency)

    def where(values, level):
        below = np.nonzero(values <= level)[0]
        if not below.size or below[0] == 0:
            fail(f"{path}: the response never crosses {level:.4g}")
        index = below[0]
        fraction = crossing(values, level, index)
        return index, 10 ** (log_f[index - 1] + fraction * (log_f[index] - log_f[index - 1])), fraction

    _, corner, _ = where(gain, gain[0] - 3.0)
    index, natural, fraction = where(phase, -90.0)
    peak = gain[index - 1] + fraction * (gain[index] - gain[index - 1])
    report("dc_db", gain[0])
    report("f3db_khz", corner / 1e3)
    report("f0_khz", natural / 1e3)
    report("q", 10 ** ((peak - gain[0]) / 20))


BENCHES = {bench.__name__: bench for bench in (
    core_dc, core_ac, core_thd, mirror_loop, servo_loop, cmfb_loop, demod, offset, quad, startup, powerdown, headroom,
    noise, sumnet_weights, bias_copies, filter_ac)}


def main():
    parser = argparse.ArgumentParser(description="Print the figures of one bench from its .dat files.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else the current directory)")
    parser.add_argument("--windows", help="startup windows, 'name low high' per line")
    parser.add_argument("--origin", type=float, help="startup: time in s from which settling is counted (default 0)")
    args = parser.parse_args()

    if args.bench != "startup" and (args.windows is not None or args.origin is not None):
        fail("--windows and --origin apply to startup only")
    if args.origin is None:
        args.origin = 0.0
    directory = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")
    if not directory.is_dir():
        fail(f"{directory}: no such directory")
    BENCHES[args.bench](directory, args)


if __name__ == "__main__":
    main()
