import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from wrdata import write  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "figures.py"
CASES = Path(__file__).resolve().parent / "cases"


def run(bench, directory=None, *extra, env=None, cwd=ROOT):
    command = [sys.executable, str(SCRIPT), bench, *extra]
    if directory is not None:
        command += ["--dir", str(directory)]
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.update(env or {})
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=cwd)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def passes(bench, directory, *extra):
    result, figures = run(bench, directory, *extra)
    assert result.returncode == 0, result.stderr
    return figures


def fails(bench, directory, *extra, message=""):
    result, figures = run(bench, directory, *extra)
    assert result.returncode != 0, result.stdout
    assert message in result.stderr
    return result


# SYNTHETIC RUNS

def make_core_dc(directory, k=4.0, vos=3e-3, error=3.2e-3, k_rs0=4.4):
    levels = np.linspace(-0.2, 0.2, 9)
    vx, vy = (values.ravel() for values in np.meshgrid(levels, levels))

    # Orthogonal to vx vy and to 1 on this grid, so the fit leaves it whole as the residual.
    shape = vx ** 2 - np.mean(vx ** 2)
    shape /= np.max(np.abs(shape))

    sweep = np.arange(len(vx))
    write(directory / "core_dc.dat", {"v-sweep": sweep, "vx": vx, "vy": vy,
                                      "vout": k * vx * vy + vos + error * shape,
                                      "vxpin": 0.9 * vx, "vypin": 0.95 * vy})
    write(directory / "core_dc_rs0.dat", {"v-sweep": sweep, "vx": vx, "vy": vy,
                                          "vout": k_rs0 * vx * vy + vos, "vxpin": vx, "vypin": vy})
    return ["core_dc.dat", "core_dc_rs0.dat"]


def make_core_ac(directory, response=None):
    frequency = np.logspace(3, 9, 6 * 200 + 1)
    if response is None:
        response = 2.0 / (1 + 1j * frequency / 7e6)
    else:
        response = response(frequency)
    write(directory / "core_ac.dat", {"frequency": frequency, "gain": np.abs(response)})
    return ["core_ac.dat"]


def second_order(f0, q):
    return lambda frequency: 1 / (1 - (frequency / f0) ** 2 + 1j * frequency / (q * f0))


def loop_gain(gain, pole1, pole2):
    return lambda frequency: gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def loop_answer(gain, pole1, pole2):
    """Unity-gain frequency and phase lag of loop_gain, solved as a quadratic in f^2."""
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    lag = math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))
    return unity, lag


def make_loops(directory, files, loops, start=10.0):
    frequency = np.logspace(math.log10(start), 10, int(40 * (10 - math.log10(start))) + 1)
    for file, loop in zip(files, loops):
        response = loop(frequency)
        write(directory / file, {"frequency": frequency, "lg_re": response.real, "lg_im": response.imag})
    return list(files)


MIRROR = ["mirror_loop_a.dat", "mirror_loop_b.dat"]
CMFB = ["cmfb_loop1.dat", "cmfb_loop2.dat"]
SERVO = ["servo_loop.dat"]


def split(frequency):
    """Source over load impedance at the injection point, a gate capacitance against a node."""
    return 0.05 + 1j * frequency / 2e7


def make_double_injection(directory, loops, start=10.0, files=MIRROR):
    """Voltage and current injection ratios of known loop gains T: tv = (T+1)(1+a) - 1 and
    ti = (T+1)(1+1/a) - 1 for a source-to-load impedance ratio a."""
    frequency = np.logspace(math.log10(start), 10, int(40 * (10 - math.log10(start))) + 1)
    ratio = split(frequency)
    for file, loop in zip(files, loops):
        gain = loop(frequency)
        voltage = (gain + 1) * (1 + ratio) - 1
        current = (gain + 1) * (1 + 1 / ratio) - 1
        write(directory / file, {"frequency": frequency, "tv_re": voltage.real, "tv_im": voltage.imag,
                                 "ti_re": current.real, "ti_im": current.imag})
    return list(files)


def make_mirror_loop(directory):
    return make_double_injection(directory, [loop_gain(300, 1e5, 3e7), loop_gain(300, 1e5, 1e8)])


def make_servo_loop(directory):
    return make_double_injection(directory, [loop_gain(500, 2e3, 1e7)], files=SERVO)


def make_cmfb_loop(directory):
    return make_double_injection(directory, [loop_gain(1000, 100, 2e5), loop_gain(1000, 100, 1e6)], files=CMFB)


def make_core_thd(directory, periods=10.0, start=0.0):
    time = np.arange(0, round(periods * 500) + 1) * 20e-9
    phase = 2 * np.pi * 100e3 * time
    vout = 0.01 + 0.2 * np.sin(phase) + 2e-3 * np.sin(2 * phase + 0.3) + 1e-3 * np.cos(3 * phase)
    vout += np.where(time < start, 0.5, 0.0)
    write(directory / "core_thd.dat", {"time": time, "vout": vout})
    return ["core_thd.dat"]


THD_PCT = math.hypot(2e-3, 1e-3) / 0.2 * 100


def uniform_time(length):
    return np.arange(0, round(length / 20e-9) + 1) * 20e-9


def make_demod(directory, time=None):
    time = uniform_time(200e-6) if time is None else time
    vout = (0.08 + np.where(time < 100e-6, 0.05, 0.0)
            + 1.6e-4 * np.cos(2 * np.pi * 200e3 * time + 0.7) + 1e-3 * np.sin(2 * np.pi * 400e3 * time))
    ivdd = 30e-6 + 2e-6 * np.sin(2 * np.pi * 200e3 * time)
    write(directory / "demod.dat", {"time": time, "vout": vout, "ivdd": ivdd, "vdd": np.full_like(time, 1.8)})
    return ["demod.dat"]


def make_offset(directory, values=(-4.2e-3,)):
    write(directory / "offset.dat", {"v(xp)": np.full(len(values), 0.2), "vout": values})
    return ["offset.dat"]


QUAD_MEANS = {"i": 0.08, "q": 1.2e-3, "0": 4e-4}


def make_quad(directory):
    time = uniform_time(150e-6)
    for name, mean in QUAD_MEANS.items():
        vout = mean + np.where(time < 100e-6, 0.02, 0.0) + 1e-4 * np.sin(2 * np.pi * 200e3 * time)
        write(directory / f"quad_{name}.dat", {"time": time, "vout": vout})
    return [f"quad_{name}.dat" for name in QUAD_MEANS]


WINDOWS = """\
# bias current and core CM
ibias_core 0.8e-6 1.2e-6   # within 20%

vcm 0.22 0.28
"""


def make_startup(directory, last_outside=(80, 120)):
    time = np.arange(0, 301) * 1e-6
    ibias = np.full_like(time, 1e-6)
    ibias[:last_outside[0] + 1] = 0.0
    ibias[last_outside[0] // 2] = 1e-6
    vcm = np.full_like(time, 0.25)
    vcm[:last_outside[1] + 1] = 0.5
    (directory / "startup.windows").write_text(WINDOWS)
    write(directory / "startup.dat", {"time": time, "ibias_core": ibias, "vcm": vcm})
    return ["startup.dat", "startup.windows"]


def powerdown_time(stop=5e-3, fall=10e-6):
    """Uneven steps, fine about the en edge, with a point on the 4 ms break."""
    coarse = np.concatenate([np.linspace(0, fall, 20, endpoint=False), fall + np.arange(5) * 20e-9])
    steps = np.resize([1.5e-6, 2.5e-6], round((stop - fall) / 2e-6) + 10)
    later = fall + 100e-9 + np.concatenate([[0], np.cumsum(steps)])
    time = np.concatenate([coarse, later])
    time = time[(np.abs(time - 4e-3) > 0.1e-6) & (time < stop - 0.1e-6)]
    return np.sort(np.concatenate([time, [4e-3, stop]]))


def make_powerdown(directory, time=None, enable=None, supply=1.8):
    time = powerdown_time() if time is None else time
    if enable is None:
        enable = np.interp(time, [0, 10e-6, 10.1e-6, 1], [supply, supply, 0, 0])
    off = time > 10.1e-6

    # 1 uA from en falling to 4 ms, far above the window's level, then a ramp from 4 to 12 nA
    ivdd = np.where(off, 1e-6, 30e-6)
    ivdd = np.where(time >= 4e-3, 8e-9 + 4e-9 * (time - 4.5e-3) / 0.5e-3, ivdd)
    write(directory / "powerdown.dat", {
        "time": time, "ivdd": ivdd, "ipin": np.where(off, -0.5e-9, 1e-6),
        "vpin": np.where(off, supply, 0.74), "outp": np.where(off, 1.5e-3, 0.25),
        "outn": np.where(off, -0.5e-3, 0.24), "venable": enable, "vsupply": np.full_like(time, supply)})
    return ["powerdown.dat"]


def make_headroom(directory, worst="m1"):
    m1 = [0.3, 0.3, 0.12 if worst == "m1" else 0.3, 0.3]
    m2 = [-0.25, -0.14 if worst == "m2" else -0.25, -0.25, -0.25]
    write(directory / "headroom.dat", {"v-sweep": [0, 1, 2, 3], "vds_m1": m1, "vdsat_m1": [0.05] * 4,
                                       "vds_m2": m2, "vdsat_m2": [-0.1] * 4})
    return ["headroom.dat"]


SINK = "m.xch.xfilt.xsink1p.msky130_fd_pr__nfet_01v8"
SQUARER = "m.xch.xcore.xhalfa.xmsqp_1.msky130_fd_pr__nfet_01v8"
SUMNET_BODY = "r.xch.xsum.xrsxp.rbody"
XHIGH_BODY = "rnoise_gm1"


def noise_devices(sink=10e-6, squarer=5e-6, sumnet=0.1e-6, xhigh=0.2e-6):
    """Flicker coefficient (V at 1 Hz) and white density of each device."""
    return {SINK: (sink, 0.2e-6), SQUARER: (squarer, 0.0), SUMNET_BODY: (0.0, sumnet), XHIGH_BODY: (0.0, xhigh)}


def make_noise(directory, devices=None, gain=0.5, stop=100e3, output_scale=1.0, drop=None):
    devices = noise_devices() if devices is None else devices
    frequency = np.logspace(0, math.log10(stop), 40 * round(math.log10(stop)) + 1)
    columns = {"frequency": frequency}
    total = np.zeros_like(frequency)
    for name, (flicker, white) in devices.items():
        flicker_part = flicker / np.sqrt(frequency)
        density = np.sqrt(flicker_part ** 2 + white ** 2)
        total += density ** 2
        mos = name.startswith("m.")
        prefix = "onoise." if mos else "onoise_"
        if name != drop:
            columns[prefix + name] = density
        columns[prefix + name + ("." if mos else "_") + "thermal"] = np.full_like(frequency, white)
        columns[prefix + name + (".1overf" if mos else "_1overf")] = flicker_part
    output = np.sqrt(total) * output_scale
    columns.update({"onoise_spectrum": output, "frequency_again": frequency, "inoise_spectrum": output / gain})
    write(directory / "noise.dat", {"frequency": frequency, "onoise": output, "inoise": output / gain})
    write_repeated(directory / "noise_devices.dat", columns)
    return ["noise.dat", "noise_devices.dat"]


def write_repeated(path, columns):
    """wrdata of a whole plot, with long vector names and the scale written a second time."""
    names = [("frequency" if name == "frequency_again" else name) for name in columns]
    data = np.column_stack([columns[name] for name in columns])
    lines = [" " + " ".join(names)] + [" ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def noise_power(devices, low=1.0, high=5e3):
    """In-band power of each device, exact for a flicker and a white part."""
    return {name: flicker ** 2 * math.log(high / low) + white ** 2 * (high - low)
            for name, (flicker, white) in devices.items()}


IDEAL_SUMNET = {"sdiff": (0.5, 0.5), "ddiff": (0.5, -0.5)}


def make_sumnet(directory, weights=None):
    """Each sweep moves its own pin and leaves a small curved residue on the other pin, so the
    fit must separate them."""
    weights = {**IDEAL_SUMNET, **(weights or {})}
    levels = np.linspace(-0.18, 0.18, 9)
    residue = 2e-3 + 0.05 * levels ** 2
    for sweep, (vxpin, vypin) in {"vx": (levels, residue), "vy": (-residue, 0.95 * levels)}.items():
        columns = {"v-sweep": levels / 0.9, "vxpin": vxpin, "vypin": vypin}
        for output, (from_vx, from_vy) in weights.items():
            columns[output] = from_vx * vxpin + from_vy * vypin + 1e-3
        write(directory / f"sumnet_{sweep}.dat", columns)
    return ["sumnet_vx.dat", "sumnet_vy.dat"]


def make_bias(directory, reference=1e-6, core=1.0, filter_copy=0.47):
    write(directory / "bias_copies.dat", {"i_bias": [reference], "i_core": [core * 1e-6],
                                          "i_filter": [filter_copy * 1e-6]})
    return ["bias_copies.dat"]


def make_filter(directory, natural=5e3, quality=1 / math.sqrt(2), dc=0.98):
    frequency = np.logspace(1, 6, 251)
    ratio = frequency / natural
    response = dc / (1 - ratio ** 2 + 1j * ratio / quality)
    write(directory / "filter_ac.dat", {"frequency": frequency, "gain_db": 20 * np.log10(np.abs(response)),
                                        "phase_deg": np.degrees(np.angle(response))})
    return ["filter_ac.dat"]


MAKERS = {"core_dc": make_core_dc, "core_ac": make_core_ac, "core_thd": make_core_thd,
          "mirror_loop": make_mirror_loop, "servo_loop": make_servo_loop, "cmfb_loop": make_cmfb_loop, "demod": make_demod,
          "offset": make_offset, "quad": make_quad, "startup": make_startup, "powerdown": make_powerdown,
          "headroom": make_headroom, "noise": make_noise, "sumnet_weights": make_sumnet, "bias_copies": make_bias,
          "filter_ac": make_filter}


def extra_args(bench, directory):
    return ["--windows", str(directory / "startup.windows")] if bench == "startup" else []


# KNOWN ANSWERS

def test_core_dc(tmp_path):
    make_core_dc(tmp_path)
    figures = passes("core_dc", tmp_path)
    assert figures["k"] == pytest.approx(4.0, rel=1e-5)
    assert figures["lin_err_pct"] == pytest.approx(2.0, rel=1e-4)
    assert figures["vos_fit_mv"] == pytest.approx(3.0, rel=1e-4)
    assert figures["k_pin"] == pytest.approx(4.0 / (0.9 * 0.95), rel=1e-5)
    assert figures["k_rs0"] == pytest.approx(4.4, rel=1e-5)
    assert figures["load_ratio"] == pytest.approx(4.0 / 4.4, rel=1e-5)


def test_core_dc_negative_k(tmp_path):
    make_core_dc(tmp_path, k=-4.0, vos=-2e-3, error=1.6e-3)
    figures = passes("core_dc", tmp_path)
    assert figures["k"] == pytest.approx(-4.0, rel=1e-5)
    assert figures["vos_fit_mv"] == pytest.approx(-2.0, rel=1e-4)
    assert figures["lin_err_pct"] == pytest.approx(1.0, rel=1e-4)


def test_core_dc_needs_full_grid(tmp_path):
    levels = np.linspace(-0.1, 0.1, 5)
    vx, vy = (values.ravel() for values in np.meshgrid(levels, levels))
    for file in ("core_dc.dat", "core_dc_rs0.dat"):
        write(tmp_path / file, {"vx": vx, "vy": vy, "vout": 4 * vx * vy, "vxpin": vx, "vypin": vy})
    fails("core_dc", tmp_path, message="+-200 mV")


def test_core_ac_one_pole(tmp_path):
    make_core_ac(tmp_path)
    figures = passes("core_ac", tmp_path)
    assert figures["bw_mhz"] == pytest.approx(7.0, rel=2e-3)
    assert figures["peak_db"] == 0


def test_core_ac_peaked(tmp_path):
    q = 1.5
    make_core_ac(tmp_path, second_order(4e6, q))
    figures = passes("core_ac", tmp_path)
    x = ((2 - 1 / q ** 2) + math.sqrt((2 - 1 / q ** 2) ** 2 + 4)) / 2
    assert figures["bw_mhz"] == pytest.approx(4.0 * math.sqrt(x), rel=2e-3)
    assert figures["peak_db"] == pytest.approx(20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))), abs=0.01)


def test_core_ac_never_falls(tmp_path):
    make_core_ac(tmp_path, lambda frequency: 1 / (1 + 1j * frequency / 1e12))
    fails("core_ac", tmp_path, message="never falls")


@pytest.mark.parametrize("order", ["a_worse", "b_worse"])
def test_mirror_loop(tmp_path, order):
    loops = [(300, 1e5, 3e7), (300, 1e5, 1e8)]
    if order == "b_worse":
        loops.reverse()
    make_double_injection(tmp_path, [loop_gain(*loop) for loop in loops])
    figures = passes("mirror_loop", tmp_path)
    answers = [loop_answer(*loop) for loop in loops]
    assert figures["pm_a"] == pytest.approx(180 - answers[0][1], abs=0.1)
    assert figures["pm_b"] == pytest.approx(180 - answers[1][1], abs=0.1)
    unity, lag = answers[0] if order == "a_worse" else answers[1]
    assert figures["pm_deg"] == pytest.approx(180 - lag, abs=0.1)
    assert figures["pm_deg"] == min(figures["pm_a"], figures["pm_b"])
    assert figures["fu_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)


@pytest.mark.parametrize("loop", [(500, 2e3, 1e7), (2000, 1e3, 3e6)])
def test_servo_loop(tmp_path, loop):
    make_double_injection(tmp_path, [loop_gain(*loop)], files=SERVO)
    figures = passes("servo_loop", tmp_path)
    unity, lag = loop_answer(*loop)
    assert figures["pm_deg"] == pytest.approx(180 - lag, abs=0.1)
    assert figures["fu_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)


def test_servo_loop_positive_feedback(tmp_path):
    make_double_injection(tmp_path, [loop_gain(-500, 2e3, 1e7)], files=SERVO)
    figures = passes("servo_loop", tmp_path)
    assert figures["pm_deg"] == pytest.approx(-loop_answer(500, 2e3, 1e7)[1], abs=0.1)


def test_servo_loop_needs_both_injections(tmp_path):
    make_servo_loop(tmp_path)
    table = np.genfromtxt(tmp_path / SERVO[0], names=True)
    write(tmp_path / SERVO[0], {name: table[name] for name in ("frequency", "tv_re", "tv_im")})
    fails("servo_loop", tmp_path, message="no column ti_re")


@pytest.mark.parametrize("order", ["1_worse", "2_worse"])
def test_cmfb_loop(tmp_path, order):
    loops = [(1000, 100, 2e5), (1000, 100, 1e6)]
    if order == "2_worse":
        loops.reverse()
    make_double_injection(tmp_path, [loop_gain(*loop) for loop in loops], files=CMFB)
    figures = passes("cmfb_loop", tmp_path)
    worst = loops.index(min(loops, key=lambda loop: 180 - loop_answer(*loop)[1]))
    unity, lag = loop_answer(*loops[worst])
    assert worst == (0 if order == "1_worse" else 1)
    assert figures[f"pm{worst + 1}"] == pytest.approx(180 - lag, abs=0.1)
    assert figures["pm_deg"] == pytest.approx(180 - lag, abs=0.1)
    assert figures["fu_khz"] == pytest.approx(unity / 1e3, rel=2e-3)


@pytest.mark.parametrize("negated", [0, 1])
def test_cmfb_positive_feedback(tmp_path, negated):
    loops = [(1000, 100, 2e5), (1000, 100, 1e6)]
    responses = [loop_gain(*loop) for loop in loops]
    responses[negated] = loop_gain(-loops[negated][0], *loops[negated][1:])
    make_double_injection(tmp_path, responses, files=CMFB)
    figures = passes("cmfb_loop", tmp_path)
    unity, lag = loop_answer(*loops[negated])
    assert figures[f"pm{negated + 1}"] == pytest.approx(-lag, abs=0.1)
    assert figures[f"pm{2 - negated}"] == pytest.approx(180 - loop_answer(*loops[1 - negated])[1], abs=0.1)
    assert figures["pm_deg"] == pytest.approx(-lag, abs=0.1)
    assert figures["pm_deg"] < 0
    assert figures["fu_khz"] == pytest.approx(unity / 1e3, rel=2e-3)


def test_mirror_loop_broken_loop_format_fails(tmp_path):
    make_double_injection(tmp_path, [loop_gain(300, 1e5, 3e7), loop_gain(300, 1e5, 3e7)])
    for file in MIRROR:
        table = np.genfromtxt(tmp_path / file, names=True)
        write(tmp_path / file, {"frequency": table["frequency"], "lg_re": table["tv_re"],
                                "lg_im": table["tv_im"]})
    fails("mirror_loop", tmp_path, message="no column tv_re")


@pytest.mark.parametrize("bench, files", [("mirror_loop", MIRROR), ("cmfb_loop", CMFB)])
def test_loop_missing_current_injection(tmp_path, bench, files):
    MAKERS[bench](tmp_path)
    table = np.genfromtxt(tmp_path / files[1], names=True)
    write(tmp_path / files[1], {name: table[name] for name in ("frequency", "tv_re", "tv_im")})
    fails(bench, tmp_path, message="no column ti_re")


def test_loop_below_unity_at_low_frequency(tmp_path):
    make_double_injection(tmp_path, [loop_gain(0.5, 100, 1e6), loop_gain(1000, 100, 1e6)], files=CMFB)
    fails("cmfb_loop", tmp_path, message="lowest frequency")


def test_cmfb_loop_broken_loop_format_fails(tmp_path):
    make_loops(tmp_path, CMFB, [loop_gain(1000, 100, 2e5), loop_gain(1000, 100, 1e6)])
    fails("cmfb_loop", tmp_path, message="no column tv_re")


def test_cmfb_loop_garbled_row(tmp_path):
    make_cmfb_loop(tmp_path)
    lines = (tmp_path / CMFB[0]).read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "nan(ind)", 1)
    (tmp_path / CMFB[0]).write_text("\n".join(lines) + "\n")
    fails("cmfb_loop", tmp_path, message=f"{CMFB[0]}:6")


def test_loop_without_crossing(tmp_path):
    make_double_injection(tmp_path, [loop_gain(300, 1e5, 3e7), loop_gain(1e9, 1e5, 1e8)])
    fails("mirror_loop", tmp_path, message="no unity-gain crossing")


def test_core_thd(tmp_path):
    make_core_thd(tmp_path)
    assert passes("core_thd", tmp_path)["thd_pct"] == pytest.approx(THD_PCT, rel=1e-4)


def test_core_thd_windows_last_periods(tmp_path):
    make_core_thd(tmp_path, periods=10.5, start=4.9e-6)
    assert passes("core_thd", tmp_path)["thd_pct"] == pytest.approx(THD_PCT, rel=1e-4)


def test_demod(tmp_path):
    make_demod(tmp_path)
    figures = passes("demod", tmp_path)
    assert figures["vout_mv"] == pytest.approx(80.0, rel=1e-5)
    assert figures["residue_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["power_uw"] == pytest.approx(54.0, rel=1e-5)


def test_demod_uneven_step(tmp_path):
    steps = np.resize([15e-9, 25e-9], 10000)
    make_demod(tmp_path, np.concatenate([[0], np.cumsum(steps)]))
    figures = passes("demod", tmp_path)
    assert figures["vout_mv"] == pytest.approx(80.0, rel=1e-4)
    assert figures["residue_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["power_uw"] == pytest.approx(54.0, rel=1e-4)


def test_demod_short_record(tmp_path):
    make_demod(tmp_path, uniform_time(99e-6))
    fails("demod", tmp_path, message="shorter than 100 us")


def test_offset(tmp_path):
    make_offset(tmp_path)
    assert passes("offset", tmp_path)["vos_mv"] == pytest.approx(-4.2, rel=1e-6)


def test_offset_one_row(tmp_path):
    make_offset(tmp_path, [1e-3, 2e-3])
    fails("offset", tmp_path, message="2 rows")


def test_quad(tmp_path):
    make_quad(tmp_path)
    expected = (QUAD_MEANS["q"] - QUAD_MEANS["0"]) / (QUAD_MEANS["i"] - QUAD_MEANS["0"]) * 100
    assert passes("quad", tmp_path)["quad_pct"] == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("last_outside", [(80, 120), (150, 40)])
def test_startup(tmp_path, last_outside):
    make_startup(tmp_path, last_outside)
    figures = passes("startup", tmp_path, "--windows", str(tmp_path / "startup.windows"))
    assert figures["settle_ibias_core_us"] == pytest.approx(last_outside[0] + 1)
    assert figures["settle_vcm_us"] == pytest.approx(last_outside[1] + 1)
    assert figures["t_settle_us"] == pytest.approx(max(last_outside) + 1)


@pytest.mark.parametrize("last_outside", [(300, 40), (40, 300)])
def test_startup_never_settles(tmp_path, last_outside):
    make_startup(tmp_path, last_outside)
    figures = passes("startup", tmp_path, "--windows", str(tmp_path / "startup.windows"))
    assert figures["t_settle_us"] == pytest.approx(300)
    assert min(figures["settle_ibias_core_us"], figures["settle_vcm_us"]) == pytest.approx(41)


def test_startup_always_inside(tmp_path):
    make_startup(tmp_path)
    (tmp_path / "startup.windows").write_text("ibias_core 0 2e-6\nvcm 0 1\n")
    figures = passes("startup", tmp_path, "--windows", str(tmp_path / "startup.windows"))
    assert figures == {"settle_ibias_core_us": 0, "settle_vcm_us": 0, "t_settle_us": 0}


def test_startup_windows_relative_to_cwd(tmp_path):
    make_startup(tmp_path)
    result, figures = run("startup", tmp_path, "--windows", "startup.windows", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["t_settle_us"] == pytest.approx(121)


@pytest.mark.parametrize("windows, message", [
    ("ibias_core 0.8e-6 1.2e-6\nvcm 0.22 0.28\nvdd 1.5 2.0\n", "windows without a column: vdd"),
    ("ibias_core 0.8e-6 1.2e-6\n", "columns without a window: vcm"),
    ("ibias_core 0.8e-6 1.2e-6\nvcm 0.22\n", ":2: expected"),
    ("ibias_core 0.8e-6 1.2e-6\nvcm 0.22 0.28x\n", ":2: expected"),
    ("ibias_core 0.8e-6 1.2e-6\nvcm 0.28 0.22\n", "low above high"),
])
def test_startup_bad_windows(tmp_path, windows, message):
    make_startup(tmp_path)
    (tmp_path / "startup.windows").write_text(windows)
    fails("startup", tmp_path, "--windows", str(tmp_path / "startup.windows"), message=message)


@pytest.mark.parametrize("last_outside", [(80, 120), (150, 40)])
def test_startup_origin(tmp_path, last_outside):
    make_startup(tmp_path, last_outside)
    figures = passes("startup", tmp_path, "--windows", str(tmp_path / "startup.windows"), "--origin", "30e-6")
    assert figures["settle_ibias_core_us"] == pytest.approx(last_outside[0] + 1 - 30)
    assert figures["settle_vcm_us"] == pytest.approx(last_outside[1] + 1 - 30)
    assert figures["t_settle_us"] == pytest.approx(max(last_outside) + 1 - 30)


def test_startup_settled_before_origin(tmp_path):
    make_startup(tmp_path, (80, 120))
    figures = passes("startup", tmp_path, "--windows", str(tmp_path / "startup.windows"), "--origin", "100e-6")
    assert figures["settle_ibias_core_us"] == 0
    assert figures["settle_vcm_us"] == pytest.approx(21)
    assert figures["t_settle_us"] == pytest.approx(21)


@pytest.mark.parametrize("last_outside", [(300, 40), (40, 300)])
def test_startup_origin_never_settles(tmp_path, last_outside):
    make_startup(tmp_path, last_outside)
    figures = passes("startup", tmp_path, "--windows", str(tmp_path / "startup.windows"), "--origin", "100e-6")
    assert figures["t_settle_us"] == pytest.approx(200)


@pytest.mark.parametrize("origin", ["-1e-6", "300e-6", "1"])
def test_startup_origin_outside_record(tmp_path, origin):
    make_startup(tmp_path)
    fails("startup", tmp_path, "--windows", str(tmp_path / "startup.windows"), f"--origin={origin}",
          message="outside the record")


def test_startup_origin_garbled(tmp_path):
    make_startup(tmp_path)
    fails("startup", tmp_path, "--windows", str(tmp_path / "startup.windows"), "--origin", "30us",
          message="--origin")


def test_origin_only_for_startup(tmp_path):
    make_powerdown(tmp_path)
    fails("powerdown", tmp_path, "--origin", "0", message="startup only")


def test_powerdown(tmp_path):
    make_powerdown(tmp_path)
    figures = passes("powerdown", tmp_path)
    assert figures["ivdd_na"] == pytest.approx(10.0, rel=1e-6)
    assert figures["ivdd_enabled_ua"] == pytest.approx(30.0, rel=1e-6)
    assert figures["ibias_pin_na"] == pytest.approx(-0.5, rel=1e-6)
    assert figures["ibias_pin_v"] == pytest.approx(1.8, rel=1e-6)
    assert figures["outp_mv"] == pytest.approx(1.5, rel=1e-6)
    assert figures["outn_mv"] == pytest.approx(-0.5, rel=1e-6)


def test_powerdown_window_off_grid(tmp_path):
    time = powerdown_time(stop=5.0013e-3)
    make_powerdown(tmp_path, time)
    figures = passes("powerdown", tmp_path)
    assert figures["ivdd_na"] == pytest.approx(10.0 + 4.0 * 1.3e-6 / 0.5e-3, rel=1e-6)


@pytest.mark.parametrize("shape, message", [
    ("low_start", "not high"),
    ("never_falls", "never falls"),
    ("rises_again", "rises again"),
    ("not_low", "not low"),
])
def test_powerdown_bad_enable(tmp_path, shape, message):
    time = powerdown_time()
    corners = {"low_start": ([0, 1e-6, 1], [0, 1.8, 1.8]),
               "never_falls": ([0, 1], [1.8, 1.8]),
               "rises_again": ([0, 10e-6, 10.1e-6, 3e-3, 3.1e-3, 1], [1.8, 1.8, 0, 0, 1.8, 1.8]),
               "not_low": ([0, 10e-6, 10.1e-6, 1], [1.8, 1.8, 0.3, 0.3])}[shape]
    make_powerdown(tmp_path, time, np.interp(time, *corners))
    fails("powerdown", tmp_path, message=message)


def test_powerdown_short_record(tmp_path):
    make_powerdown(tmp_path, powerdown_time(stop=4.4e-3))
    fails("powerdown", tmp_path, message="after en falls")


def test_startup_needs_windows(tmp_path):
    make_startup(tmp_path)
    fails("startup", tmp_path, message="--windows")


@pytest.mark.parametrize("worst, row", [("m1", 3), ("m2", 2)])
def test_headroom(tmp_path, worst, row):
    make_headroom(tmp_path, worst)
    result, figures = run("headroom", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["headroom_mv"] == pytest.approx(70.0 if worst == "m1" else 40.0, rel=1e-6)
    assert f"worst {worst} in row {row}" in result.stderr


def test_headroom_unpaired(tmp_path):
    write(tmp_path / "headroom.dat", {"v-sweep": [0, 1, 2, 3], "vds_m1": [0.3] * 4, "vdsat_m1": [0.05] * 4,
                                      "vds_m2": [0.3] * 4})
    fails("headroom", tmp_path, message="m2")


def test_headroom_four_rows(tmp_path):
    write(tmp_path / "headroom.dat", {"v-sweep": [0], "vds_m1": [0.3], "vdsat_m1": [0.05]})
    fails("headroom", tmp_path, message="expected 4")


def test_noise_split(tmp_path):
    devices = noise_devices()
    make_noise(tmp_path, devices)
    figures = passes("noise", tmp_path)
    power = noise_power(devices)
    output = sum(power.values())
    assert figures["gain_vx"] == pytest.approx(0.5, rel=1e-9)
    assert figures["noise_uv_rms"] == pytest.approx(math.sqrt(output) * 1e6, rel=2e-3)
    assert figures["filter_sinks_uv_rms"] == pytest.approx(math.sqrt(power[SINK]) * 1e6, rel=2e-3)
    assert figures["core_uv_rms"] == pytest.approx(math.sqrt(power[SQUARER]) * 1e6, rel=2e-3)
    assert figures["sumnet_uv_rms"] == pytest.approx(math.sqrt(power[SUMNET_BODY]) * 1e6, rel=2e-3)
    assert figures["sumnet_resistor_uv_rms"] == pytest.approx(figures["sumnet_uv_rms"], rel=1e-9)
    assert figures["xhigh_resistors_uv_rms"] == pytest.approx(math.sqrt(power[XHIGH_BODY]) * 1e6, rel=2e-3)
    assert figures["tails_uv_rms"] == 0
    assert figures["filter_sinks_share_pct"] == pytest.approx(power[SINK] / output * 100, rel=2e-3)
    assert figures["core_share_pct"] == pytest.approx(power[SQUARER] / output * 100, rel=2e-3)
    shares = [value for name, value in figures.items() if name.endswith("_share_pct")]
    assert sum(shares) == pytest.approx(100, rel=1e-3)


def test_noise_spot_and_corner(tmp_path):
    make_noise(tmp_path)
    figures = passes("noise", tmp_path)
    flicker = 10e-6 ** 2 + 5e-6 ** 2
    white = 0.2e-6 ** 2 + 0.1e-6 ** 2 + 0.2e-6 ** 2
    assert figures["density_10hz_uv_rthz"] == pytest.approx(math.sqrt(flicker / 10 + white) * 1e6, rel=1e-5)
    assert figures["core_10hz_uv_rthz"] == pytest.approx(5e-6 / math.sqrt(10) * 1e6, rel=1e-5)
    assert figures["flicker_corner_hz"] == pytest.approx(flicker / white, rel=1e-5)
    assert figures["flicker_uv_rms"] == pytest.approx(math.sqrt(flicker * math.log(5e3)) * 1e6, rel=1e-5)


@pytest.mark.parametrize("first, second", [(10e-6, 2e-6), (2e-6, 10e-6)])
def test_noise_groups_kept_apart(tmp_path, first, second):
    make_noise(tmp_path, noise_devices(sink=first, squarer=second))
    figures = passes("noise", tmp_path)
    assert figures["filter_sinks_10hz_uv_rthz"] == pytest.approx(math.hypot(first / math.sqrt(10), 0.2e-6) * 1e6,
                                                                 rel=1e-5)
    assert figures["core_10hz_uv_rthz"] == pytest.approx(second / math.sqrt(10) * 1e6, rel=1e-5)


def test_noise_no_flicker_corner(tmp_path):
    make_noise(tmp_path, noise_devices(sink=0.01e-6, squarer=0.0))
    fails("noise", tmp_path, message="already below the white floor")


def test_noise_flicker_everywhere(tmp_path):
    make_noise(tmp_path, noise_devices(sink=1e-3), stop=1e3)
    fails("noise", tmp_path, message="does not cover")
    make_noise(tmp_path, noise_devices(sink=1e-3, sumnet=1e-12, xhigh=1e-12))
    fails("noise", tmp_path, message="flicker stays above")


@pytest.mark.parametrize("column", ["sumnet", "xhigh"])
def test_noise_silent_resistor(tmp_path, column):
    make_noise(tmp_path, noise_devices(**{column: 0.0}))
    result = fails("noise", tmp_path, message="no noise")
    assert "noise_uv_rms" not in result.stdout


def test_noise_device_missing(tmp_path):
    make_noise(tmp_path, drop=SQUARER)
    fails("noise", tmp_path, message="belongs to no device")


def test_noise_devices_short_of_total(tmp_path):
    make_noise(tmp_path, output_scale=1.1)
    fails("noise", tmp_path, message="add up to")


def test_noise_band_not_covered(tmp_path):
    make_noise(tmp_path, stop=1e3)
    fails("noise", tmp_path, message="does not cover")


def test_noise_zero_gain(tmp_path):
    make_noise(tmp_path, gain=math.inf)
    fails("noise", tmp_path, message="inoise is zero")


def test_sumnet_weights_ideal(tmp_path):
    make_sumnet(tmp_path)
    figures = passes("sumnet_weights", tmp_path)
    assert figures["sdiff_from_vx"] == pytest.approx(0.5, abs=1e-9)
    assert figures["sdiff_from_vy"] == pytest.approx(0.5, abs=1e-9)
    assert figures["ddiff_from_vx"] == pytest.approx(0.5, abs=1e-9)
    assert figures["ddiff_from_vy"] == pytest.approx(-0.5, abs=1e-9)
    assert figures["weight_err_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["feedthrough_pct"] == pytest.approx(0, abs=1e-6)


def test_sumnet_weights_one_error(tmp_path):
    make_sumnet(tmp_path, {"sdiff": (0.502, 0.5)})
    figures = passes("sumnet_weights", tmp_path)
    assert figures["weight_err_pct"] == pytest.approx(0.4, rel=1e-6)
    assert figures["vx_feedthrough_pct"] == pytest.approx(0.4, rel=1e-6)
    assert figures["vy_feedthrough_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["feedthrough_pct"] == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("s_from_vx, d_from_vy, vx_alone, vy_alone", [
    (0.5015, -0.5005, 0.3, 0.1), (0.5005, -0.5015, 0.1, 0.3)])
def test_sumnet_weights_worst_either_order(tmp_path, s_from_vx, d_from_vy, vx_alone, vy_alone):
    make_sumnet(tmp_path, {"sdiff": (s_from_vx, 0.5), "ddiff": (0.5, d_from_vy)})
    figures = passes("sumnet_weights", tmp_path)
    assert figures["vx_feedthrough_pct"] == pytest.approx(vx_alone, rel=1e-6)
    assert figures["vy_feedthrough_pct"] == pytest.approx(vy_alone, rel=1e-6)
    assert figures["feedthrough_pct"] == pytest.approx(0.3, rel=1e-6)
    assert figures["weight_err_pct"] == pytest.approx(0.3, rel=1e-6)


def test_sumnet_weights_vy_not_inverted(tmp_path):
    make_sumnet(tmp_path, {"ddiff": (0.5, 0.5)})
    figures = passes("sumnet_weights", tmp_path)
    assert figures["weight_err_pct"] == pytest.approx(200, rel=1e-6)
    assert figures["vy_feedthrough_pct"] == pytest.approx(200, rel=1e-6)


def test_sumnet_weights_double_gain(tmp_path):
    make_sumnet(tmp_path, {"sdiff": (1.0, 1.0), "ddiff": (1.0, -1.0)})
    figures = passes("sumnet_weights", tmp_path)
    assert figures["weight_err_pct"] == pytest.approx(100, rel=1e-6)
    assert figures["feedthrough_pct"] == pytest.approx(0, abs=1e-6)


def test_sumnet_weights_sweep_moves_its_pin(tmp_path):
    make_sumnet(tmp_path)
    path = tmp_path / "sumnet_vy.dat"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("vypin")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "1.0e-3"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    fails("sumnet_weights", tmp_path, message="vypin is not strictly increasing")


def test_bias_copies(tmp_path):
    make_bias(tmp_path, core=1.012, filter_copy=0.47)
    figures = passes("bias_copies", tmp_path)
    assert figures["core_ratio"] == pytest.approx(1.012, rel=1e-6)
    assert figures["filter_ratio"] == pytest.approx(0.47, rel=1e-6)
    assert figures["copy_err_pct"] == pytest.approx(1.2, rel=1e-5)


@pytest.mark.parametrize("core, filter_copy", [(1.0, 0.47 * 0.985), (0.985, 0.47 * 1.012)])
def test_bias_copies_worst_either_copy(tmp_path, core, filter_copy):
    make_bias(tmp_path, reference=2e-6, core=2 * core, filter_copy=2 * filter_copy)
    figures = passes("bias_copies", tmp_path)
    assert figures["copy_err_pct"] == pytest.approx(1.5, rel=1e-5)


def test_bias_copies_filter_at_full_reference(tmp_path):
    make_bias(tmp_path, filter_copy=0.94)
    assert passes("bias_copies", tmp_path)["copy_err_pct"] == pytest.approx(100, rel=1e-6)


def test_bias_copies_core_reversed(tmp_path):
    make_bias(tmp_path, core=-1.0)
    assert passes("bias_copies", tmp_path)["copy_err_pct"] == pytest.approx(200, rel=1e-6)


@pytest.mark.parametrize("reference", [0.0, -1e-6])
def test_bias_copies_no_reference(tmp_path, reference):
    make_bias(tmp_path, reference=reference)
    fails("bias_copies", tmp_path, message="no current into the ibias pin")


def test_noise_repeated_column(tmp_path):
    make_noise(tmp_path)
    path = tmp_path / "noise_devices.dat"
    header, rest = path.read_text().split("\n", 1)
    path.write_text(header.replace("onoise_spectrum", "onoise." + SINK) + "\n" + rest)
    fails("noise", tmp_path, message="more than once")


# RUN FOLDER

def test_dir_from_signoff_dir(tmp_path):
    make_offset(tmp_path)
    result, figures = run("offset", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figures["vos_mv"] == pytest.approx(-4.2)


def test_dir_defaults_to_cwd(tmp_path):
    make_offset(tmp_path)
    result, figures = run("offset", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["vos_mv"] == pytest.approx(-4.2)


# BAD INPUT

@pytest.mark.parametrize("bench", MAKERS)
def test_missing_file(tmp_path, bench):
    for file in MAKERS[bench](tmp_path):
        run_dir = tmp_path / file.replace(".", "_")
        run_dir.mkdir()
        for other in MAKERS[bench](run_dir):
            if other == file:
                (run_dir / other).unlink()
        fails(bench, run_dir, *extra_args(bench, run_dir), message="no such file")


@pytest.mark.parametrize("bench", MAKERS)
def test_missing_column(tmp_path, bench):
    for file in MAKERS[bench](tmp_path):
        if file.endswith(".windows"):
            continue
        path = tmp_path / file
        original = path.read_text()
        header, rest = original.split("\n", 1)
        path.write_text(header.replace(header.split()[-1], "renamed") + "\n" + rest)
        fails(bench, tmp_path, *extra_args(bench, tmp_path))
        path.write_text(original)


@pytest.mark.parametrize("bench", MAKERS)
@pytest.mark.parametrize("garble", ["field", "number", "nan"])
def test_garbled_line(tmp_path, bench, garble):
    for file in MAKERS[bench](tmp_path):
        if file.endswith(".windows"):
            continue
        path = tmp_path / file
        original = path.read_text()
        lines = original.splitlines()
        row = len(lines) // 2 if len(lines) > 2 else 1
        fields = lines[row].split()
        if garble == "field":
            fields = fields[:-1]
        else:
            fields[-1] = "1.2.3e-4" if garble == "number" else "nan"
        lines[row] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
        fails(bench, tmp_path, *extra_args(bench, tmp_path), message=f"{file}:{row + 1}")
        path.write_text(original)


@pytest.mark.parametrize("name", ["no_header.dat", "complex.dat", "header_only.dat"])
def test_hand_written_cases(tmp_path, name):
    (tmp_path / "offset.dat").write_text((CASES / name).read_text())
    fails("offset", tmp_path)


def test_filter_ac_butterworth(tmp_path):
    make_filter(tmp_path)
    figures = passes("filter_ac", tmp_path)
    assert figures["dc_db"] == pytest.approx(20 * math.log10(0.98), abs=1e-6)
    assert figures["f3db_khz"] == pytest.approx(5.0, rel=2e-3)
    assert figures["f0_khz"] == pytest.approx(5.0, rel=2e-3)
    assert figures["q"] == pytest.approx(1 / math.sqrt(2), rel=2e-3)


def test_filter_ac_peaked(tmp_path):
    make_filter(tmp_path, natural=2.5e3, quality=1.4)
    figures = passes("filter_ac", tmp_path)
    x = 1 / (2 * 1.4 ** 2)
    corner = 2.5 * math.sqrt(1 - x + math.sqrt((1 - x) ** 2 + 1))
    assert figures["f3db_khz"] == pytest.approx(corner, rel=3e-3)
    assert figures["f0_khz"] == pytest.approx(2.5, rel=2e-3)
    assert figures["q"] == pytest.approx(1.4, rel=3e-3)


def test_filter_ac_inverted(tmp_path):
    make_filter(tmp_path, dc=-0.98)
    fails("filter_ac", tmp_path, message="not a non-inverting low-pass")


def test_filter_ac_never_falls(tmp_path):
    make_filter(tmp_path, natural=5e7)
    fails("filter_ac", tmp_path, message="never crosses")
