import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import records  # noqa: E402
from records import RecordError  # noqa: E402

LEVELS = np.linspace(-0.2, 0.2, 9)
VY, VX = (values.ravel() for values in np.meshgrid(LEVELS, LEVELS, indexing="ij"))

# vx^2 less its grid mean is orthogonal to vx vy and to a constant on a symmetric grid, so it
# stays whole in the residual: 0.5 (0.04 - 0.15 / 9) V = 7.2917 % of 160 mV at the Vx edges.
BOW = 0.5 * (VX ** 2 - np.mean(VX ** 2))
BOW_PCT = 0.5 * (0.04 - 0.15 / 9) / 0.16 * 100

MODEL = {"R": 90e3, "RR": 1e3, "K_PIN": 4.0, "C_X": 0.0, "C_Y": 0.0, "C_X3Y": 0.0, "C_XY3": 0.0, "C_X3Y3": 0.0,
         "CORE_BW": 1e9, "FILTER_GAIN": 1.0, "FILTER_F0": 5e3, "FILTER_Q": 0.707, "VOUT_CM": 0.25,
         "VOUT_OFFSET": 0.0}


# LINEARITY

def test_linearity_known_bow():
    k, vos, residual, error = records.linearity(VX, VY, 4.0 * VX * VY + 0.01 + BOW)
    assert k == pytest.approx(4.0, rel=1e-9)
    assert vos == pytest.approx(0.01, abs=1e-12)
    assert error == pytest.approx(BOW_PCT, rel=1e-9)
    assert residual[np.argmax(VX)] == pytest.approx(BOW_PCT, rel=1e-9)


def test_linearity_scale_and_sign():
    k, _, _, error = records.linearity(VX, VY, -4.0 * VX * VY + 2 * BOW)
    assert k == pytest.approx(-4.0, rel=1e-9)
    assert error == pytest.approx(2 * BOW_PCT, rel=1e-9)
    _, _, residual, _ = records.linearity(VX, VY, 4.0 * VX * VY - BOW)
    assert residual[np.argmax(VX)] == pytest.approx(-BOW_PCT, rel=1e-9)


def test_linearity_of_a_pure_product_is_zero():
    assert records.linearity(VX, VY, 3.5 * VX * VY - 0.002)[3] < 1e-9


def test_linearity_refuses_bad_grids():
    with pytest.raises(RecordError):
        records.linearity(VX, VY[:-1], VX * VY)
    with pytest.raises(RecordError):
        records.linearity(VX, VY, np.where(VX > 0.1, np.nan, VX * VY))
    with pytest.raises(RecordError):
        records.linearity(VX, np.zeros_like(VY), VX)


@pytest.mark.parametrize("values, index, value", [([1.0, -3.0, 2.0], 1, -3.0), ([-3.0, 1.0], 0, -3.0),
                                                  ([1.0, 3.0], 1, 3.0), ([3.0, 1.0], 0, 3.0)])
def test_worst_in_both_orders(values, index, value):
    assert records.worst(values) == (index, value)


def test_worst_refuses_empty_and_nan():
    with pytest.raises(RecordError):
        records.worst([])
    with pytest.raises(RecordError):
        records.worst([1.0, np.nan])


# THD

def sine_record(periods=25, per_period=1000, frequency=1e5):
    time = np.arange(periods * per_period) / (per_period * frequency)
    phase = 2 * np.pi * frequency * time
    signal = (0.003 + 0.1 * np.sin(phase) + 0.002 * np.sin(2 * phase + 0.4) - 0.001 * np.cos(3 * phase)
              + 0.004 * np.sin(10 * phase))
    return time, signal


def test_thd_of_known_harmonics():
    time, signal = sine_record()
    amplitudes = records.harmonics(time, signal, 1e5, 20)
    assert amplitudes[:3] == pytest.approx([0.1, 0.002, 0.001], abs=1e-9)
    assert records.thd_pct(amplitudes) == pytest.approx(np.sqrt(2.0 ** 2 + 1.0 ** 2), rel=1e-6)


def test_thd_refuses_bad_records():
    time, signal = sine_record()
    with pytest.raises(RecordError, match="shorter"):
        records.harmonics(time, signal, 1e5, 30)
    with pytest.raises(RecordError, match="whole number"):
        records.harmonics(time, signal, 1.03e5, 20)
    uneven = time.copy()
    uneven[100] += 1e-9
    with pytest.raises(RecordError, match="uniform"):
        records.harmonics(uneven, signal, 1e5, 20)
    with pytest.raises(RecordError, match="fundamental"):
        records.thd_pct([0.0, 0.001])


# SIMULATOR OUTPUT

def test_grid_output_garbled_or_short():
    with pytest.raises(RecordError, match="garbled"):
        records.parse_grid((CASES / "records_grid_garbled.log").read_text(), points=3)
    with pytest.raises(RecordError, match="did not finish"):
        records.parse_grid((CASES / "records_grid_short.log").read_text(), points=3)
    with pytest.raises(RecordError, match="4 of 9"):
        records.parse_grid((CASES / "records_grid_short.log").read_text() + "done\n", points=3)


def test_sample_output_garbled_or_empty():
    with pytest.raises(RecordError, match="garbled"):
        records.parse_samples((CASES / "records_samples_garbled.log").read_text())
    with pytest.raises(RecordError, match="no samples"):
        records.parse_samples("done\n")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        records.model_parameters(tmp_path / "parameters.json")
    (tmp_path / "parameters.json").write_text(json.dumps({"K_PIN": 4.0}))
    with pytest.raises(RecordError, match="no R, RR"):
        records.model_parameters(tmp_path / "parameters.json")
    with pytest.raises(RecordError, match="no such file"):
        records.transistor_grid(tmp_path / "core_dc.dat")
    with pytest.raises(RecordError, match="no such file"):
        records.printed_figure(tmp_path / "post.log", "thd_pct")
    (tmp_path / "post.log").write_text("thd_pct = nan\n")
    with pytest.raises(RecordError, match="nan"):
        records.printed_figure(tmp_path / "post.log", "thd_pct")


def test_transistor_grid_garbled(tmp_path):
    path = tmp_path / "core_dc.dat"
    path.write_text(" vx vy vout\n-0.2 -0.2 0.16\n0.2 -0.2 -0.16\n-0.2 0.2 -0.16\n0.2 0.2 oops\n")
    with pytest.raises(RecordError, match="garbled"):
        records.transistor_grid(path)
    path.write_text(" vx vy vout\n-0.2 -0.2 0.16\n0.2 -0.2 -0.16\n-0.2 0.2 -0.16\n")
    with pytest.raises(RecordError, match="square grid"):
        records.transistor_grid(path)


def test_missing_model_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "MODEL", tmp_path / "missing.sv")
    with pytest.raises(RecordError, match="iverilog exited"):
        records.run_model(tmp_path, "grid", {**MODEL, "RS": 10e3}, {"SINE": 0, "POINTS": 3})


# MODEL IN ICARUS

def test_model_grid_product(tmp_path):
    # pins keep 0.9 of Vx and 90/91 of Vy, and 0.5 V^-3 adds 0.5 vx^3 vy at the pins
    text = records.run_model(tmp_path, "grid", {**MODEL, "RS": 10e3, "C_X3Y": 0.5},
                             {"SINE": 0, "POINTS": 5, "VMAX": 0.2, "SETTLE": 200.0})
    grid = records.parse_grid(text, points=5)
    vx, vy = 0.2 * 0.9, -0.1 * 90 / 91
    assert grid[1, 4] == pytest.approx(4.0 * vx * vy + 0.5 * vx ** 3 * vy, rel=1e-6)
    assert grid[2, 2] == pytest.approx(0.0, abs=1e-12)


def test_model_sine_third_harmonic(tmp_path):
    # 4 a vy sin + c a^3 vy (3 sin - sin 3) / 4 at the pins, so HD3 = (c a^2 / 4) / (4 + 3 c a^2 / 4)
    c, a = -20.0, 0.2 * 0.9
    amplitudes = records.thd_point({**MODEL, "RS": 10e3, "C_X3Y": c}, tmp_path, 0.4)
    assert amplitudes[0] == pytest.approx((4.0 * a + 0.75 * c * a ** 3) * 0.2 * 90 / 91, rel=1e-4)
    assert amplitudes[2] / amplitudes[0] == pytest.approx(abs(c) * a ** 2 / 4 / (4.0 + 0.75 * c * a ** 2), rel=1e-3)
    assert amplitudes[1] / amplitudes[0] < 1e-9
