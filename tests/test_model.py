import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import model_check  # noqa: E402
from model_fit import FitError, bandwidth, divider_resistance, error_pct_fs, fit_biquad, fit_core  # noqa: E402
from wrdata import write  # noqa: E402

CORE = {"K_PIN": 4.4, "C_X": 1e-3, "C_Y": -2e-3, "C_X3Y": -2.0, "C_XY3": 1.5, "C_X3Y3": 30.0}


def polynomial(vx, vy, constant=1e-3):
    return (CORE["K_PIN"] * vx * vy + CORE["C_X"] * vx + CORE["C_Y"] * vy + CORE["C_X3Y"] * vx ** 3 * vy
            + CORE["C_XY3"] * vx * vy ** 3 + CORE["C_X3Y3"] * vx ** 3 * vy ** 3 + constant)


def biquad(frequency, gain, f0, q):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return gain * w0 ** 2 / (s * s + s * w0 / q + w0 ** 2)


def write_blocks(directory, resistance=95e3):
    """Block runs of a known channel: R, the core polynomial, a 7 MHz core pole and a biquad."""
    levels = np.linspace(-0.2, 0.2, 17)
    vy, vx = (values.ravel() for values in np.meshgrid(levels, levels, indexing="ij"))
    vxpin = vx * resistance / (resistance + model_check.RS)
    vypin = vy * resistance / (resistance + model_check.RR)
    write(directory / "grid.dat", {"v-sweep": vx, "vx": vx, "vy": vy, "vout": polynomial(vxpin, vypin),
                                   "vxpin": vxpin, "vypin": vypin})

    frequency = np.logspace(1, 9, 321)
    core = 0.7 / (1 + 1j * frequency / 7e6)
    out = core * biquad(frequency, 0.98, 5.1e3, 0.72)
    write(directory / "response.dat", {"frequency": frequency, "core_re": core.real, "core_im": core.imag,
                                       "out_re": out.real, "out_im": out.imag})
    write(directory / "zero.dat", {"outp": [0.2443], "vout": [-1.5e-3], "vcm": [0.245]})


# MODEL IN ICARUS

def simulate(tmp_path, **parameters):
    sources = [str(path) for path in model_check.MODEL]
    overrides = [f"-Ponadem_tb.{key}={value!r}" for key, value in parameters.items()]
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "onadem_tb", *overrides, *sources],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return float(values["vout_mv"]), float(values["vcm_mv"])


# A fast filter settles within the short DC run.
DC_RUN = {"VX_AMP": 0.0, "VY_AMP": 0.0, "STOP": 100e3, "WINDOW": 20e3, "FILTER_F0": 50e3}


def test_model_dc_product_with_loading(tmp_path):
    # Vx and Vy each keep 0.9 at the pins, then 0.5 through the filter, plus the offset.
    setting = dict(DC_RUN, R=90e3, RS=10e3, RR=10e3, K_PIN=4.0, FILTER_GAIN=0.5, VOUT_OFFSET=2e-3, VOUT_CM=0.25)
    vout, vcm = simulate(tmp_path, VX_DC=0.1, VY_DC=0.2, **setting)
    assert vout == pytest.approx(4.0 * 0.09 * 0.18 * 0.5 * 1e3 + 2.0, abs=0.02)
    assert vcm == pytest.approx(250.0, abs=1e-6)

    vout, _ = simulate(tmp_path, VX_DC=-0.1, VY_DC=0.2, **setting)
    assert vout == pytest.approx(-4.0 * 0.09 * 0.18 * 0.5 * 1e3 + 2.0, abs=0.02)


@pytest.mark.parametrize("term, expected", [
    ("C_X", 0.09), ("C_Y", 0.18), ("C_X3Y", 0.09 ** 3 * 0.18), ("C_XY3", 0.09 * 0.18 ** 3),
    ("C_X3Y3", 0.09 ** 3 * 0.18 ** 3)])
def test_model_terms_land_on_their_own_powers(tmp_path, term, expected):
    vout, _ = simulate(tmp_path, VX_DC=0.1, VY_DC=0.2, R=90e3, RS=10e3, RR=10e3, K_PIN=0.0,
                       **{term: 10.0}, **DC_RUN)
    assert vout == pytest.approx(10.0 * expected * 1e3, rel=2e-3)


def test_model_demodulates_in_phase_sines(tmp_path):
    # mean of 4 (0.9 A sin) (0.2 sin) = 0.36 A
    vout, _ = simulate(tmp_path, VX_AMP=0.1, VY_AMP=0.2, R=90e3, RS=10e3, RR=0.0, K_PIN=4.0)
    assert vout == pytest.approx(36.0, abs=0.05)


def test_model_holds_the_power_down_level_while_en_is_low(tmp_path):
    vout, vcm = simulate(tmp_path, VX_AMP=0.1, VY_AMP=0.2, K_PIN=4.0, PD_LEVEL=0.03, VOUT_OFFSET=2e-3,
                         EN_RISE=1e6)
    assert vout == 0.0
    assert vcm == pytest.approx(30.0, abs=1e-9)


def test_model_settles_after_en_rises(tmp_path):
    setting = dict(VX_AMP=0.1, VY_AMP=0.2, R=90e3, RS=10e3, RR=0.0, K_PIN=4.0, STOP=700e3, PD_LEVEL=0.03)
    vout, vcm = simulate(tmp_path, EN_RISE=200e3, **setting)
    assert vout == pytest.approx(36.0, abs=0.05)
    assert vcm == pytest.approx(250.0, abs=0.01)

    # Woken 30 us before the window, the filter and the common mode are still on their way.
    vout, vcm = simulate(tmp_path, EN_RISE=620e3, **setting)
    assert vout < 30.0
    assert 30.0 < vcm < 245.0


# FITS

def test_fit_core_recovers_known_coefficients(tmp_path):
    write_blocks(tmp_path)
    grid = model_check.figures.dc_grid(tmp_path / "grid.dat")
    coefficients, constant, residual = fit_core(grid["vxpin"], grid["vypin"], grid["vout"])
    for name, value in CORE.items():
        assert coefficients[name] == pytest.approx(value, rel=1e-4, abs=1e-6), name
    assert constant == pytest.approx(1e-3, abs=1e-7)
    assert residual < 1e-6


def test_fit_core_refuses_a_short_grid():
    with pytest.raises(FitError):
        fit_core([0.1, 0.2, 0.1], [0.1, 0.1, 0.2], [0.04, 0.08, 0.08])


def test_divider_resistance():
    source = np.linspace(-0.2, 0.2, 9)
    assert divider_resistance(source, source * 0.9, 10e3) == pytest.approx(90e3)
    with pytest.raises(FitError):
        divider_resistance(source, -0.9 * source, 10e3)


def test_bandwidth_of_one_pole():
    frequency = np.logspace(3, 9, 241)
    assert bandwidth(frequency, 2 / (1 + 1j * frequency / 6e6)) == pytest.approx(6e6, rel=0.01)
    with pytest.raises(FitError):
        bandwidth(frequency, np.ones_like(frequency))


def test_fit_biquad_recovers_gain_corner_and_q():
    frequency = np.logspace(1, 6, 201)
    gain, f0, q = fit_biquad(frequency, biquad(frequency, -0.9, 4.8e3, 0.65))
    assert (gain, f0, q) == pytest.approx((-0.9, 4.8e3, 0.65), rel=1e-6)


def test_read_blocks_gives_the_known_channel(tmp_path):
    write_blocks(tmp_path)
    parameters, fit = model_check.read_blocks(tmp_path)
    assert parameters["R"] == pytest.approx(95e3, rel=1e-5)
    assert parameters["K_PIN"] == pytest.approx(4.4, rel=1e-4)
    assert parameters["CORE_BW"] == pytest.approx(7e6, rel=0.01)
    assert parameters["FILTER_GAIN"] == pytest.approx(0.98, rel=1e-4)
    assert parameters["FILTER_F0"] == pytest.approx(5.1e3, rel=1e-3)
    assert parameters["FILTER_Q"] == pytest.approx(0.72, rel=1e-3)
    assert parameters["VOUT_OFFSET"] == pytest.approx(-1.5e-3)
    assert parameters["VOUT_CM"] == pytest.approx(0.245)
    assert fit["core_constant"] == pytest.approx(1e-3, abs=1e-7)


# WORST DIFFERENCE

def test_error_picks_the_worst_point_in_both_orders():
    model = [70.0, 80.0, 60.0]
    transistors = [71.0, 77.0, 60.5]
    assert error_pct_fs(model, transistors) == pytest.approx((3.0 / 160 * 100, 1))
    assert error_pct_fs(model[::-1], transistors[::-1]) == pytest.approx((3.0 / 160 * 100, 1))
    assert error_pct_fs(transistors, model) == pytest.approx((3.0 / 160 * 100, 1))

    # the model below the transistors counts as much as above
    assert error_pct_fs([10.0, 20.0], [14.0, 21.0]) == pytest.approx((4.0 / 160 * 100, 0))
    assert error_pct_fs([20.0, 10.0], [21.0, 14.0]) == pytest.approx((4.0 / 160 * 100, 1))


def test_error_refuses_unmatched_or_missing_points():
    with pytest.raises(FitError):
        error_pct_fs([70.0], [70.0, 80.0])
    with pytest.raises(FitError):
        error_pct_fs([70.0, math.nan], [70.0, 80.0])


# TRANSISTOR RECORDS AND SIMULATOR OUTPUT

def test_channel_output_is_the_settled_mean(tmp_path):
    time = np.arange(0, 500e-6 + 1e-12, 0.2e-6)
    write(tmp_path / "channel.dat", {"time": time, "vout": 0.07 + 1e-3 * np.sin(2 * np.pi * 200e3 * time)})
    assert model_check.channel_output(tmp_path / "channel.dat") == pytest.approx(70.0, abs=1e-3)


def test_short_channel_record_fails():
    with pytest.raises(SystemExit):
        model_check.channel_output(CASES / "model_channel_short.dat")


@pytest.mark.parametrize("missing", ["zero.dat", "grid.dat", "response.dat"])
def test_missing_block_output_fails(tmp_path, missing):
    write_blocks(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(SystemExit):
        model_check.read_blocks(tmp_path)


def test_garbled_grid_fails(tmp_path):
    write_blocks(tmp_path)
    shutil.copy(CASES / "model_grid_garbled.dat", tmp_path / "grid.dat")
    with pytest.raises(SystemExit):
        model_check.read_blocks(tmp_path)


def test_garbled_model_output_fails():
    path = CASES / "model_output_garbled.log"
    with pytest.raises(SystemExit):
        model_check.model_output(path.read_text(), path)
    with pytest.raises(SystemExit):
        model_check.model_output("samples = 5000\n", "no print")
    assert model_check.model_output("vout_mv = 70.25\nvcm_mv = 241.7\n", "good") == pytest.approx(70.25)


def test_ngspice_error_fails():
    path = CASES / "model_ngspice_error.log"
    with pytest.raises(SystemExit):
        model_check.check_log(path.read_text(), path)
    model_check.check_log("No. of Data Rows : 161\n", "clean log")


def test_check_refuses_to_run_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "tools/model_check.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
