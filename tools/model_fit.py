import math

import numpy as np

FULL_SCALE = 0.16  # V, differential output at 200 mV on both inputs
CORE_TERMS = ("K_PIN", "C_X", "C_Y", "C_X3Y", "C_XY3", "C_X3Y3")
FILTER_FIT_MAX = 20e3  # Hz, about four times the filter corner


class FitError(ValueError):
    pass


def core_basis(vx, vy):
    """Columns of the core polynomial in the order of CORE_TERMS, then the constant."""
    return np.column_stack([vx * vy, vx, vy, vx ** 3 * vy, vx * vy ** 3, vx ** 3 * vy ** 3, np.ones_like(vx)])


def core_polynomial(coefficients, vx, vy):
    terms = core_basis(np.asarray(vx, dtype=float), np.asarray(vy, dtype=float))[:, :len(CORE_TERMS)]
    return terms @ np.array([coefficients[name] for name in CORE_TERMS])


def fit_core(vx, vy, vout):
    """Least-squares fit of the core output against the differential pin voltages.

    Returns the coefficients of CORE_TERMS, the fitted constant and the largest residual.
    """
    vx, vy, vout = (np.asarray(values, dtype=float) for values in (vx, vy, vout))
    if not vx.shape == vy.shape == vout.shape or vx.ndim != 1:
        raise FitError("core grid columns differ in length")
    basis = core_basis(vx, vy)
    if len(vx) < 2 * basis.shape[1] or np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise FitError(f"core grid of {len(vx)} points cannot set {basis.shape[1]} terms")
    solution, *_ = np.linalg.lstsq(basis, vout, rcond=None)
    residual = vout - basis @ solution
    coefficients = dict(zip(CORE_TERMS, solution))
    return coefficients, solution[-1], float(np.max(np.abs(residual)))


def divider_resistance(source, pin, series):
    """Resistance behind a pin from the slope of pin against source voltage through a series resistor."""
    source, pin = np.asarray(source, dtype=float), np.asarray(pin, dtype=float)
    if np.ptp(source) == 0:
        raise FitError("source voltage does not move")
    ratio = np.polyfit(source, pin, 1)[0]
    if not 0 < ratio < 1:
        raise FitError(f"pin follows its source by {ratio:.6g}, not a divider")
    return series * ratio / (1 - ratio)


def bandwidth(frequency, gain):
    """-3 dB frequency below the first point, interpolated in log frequency and dB."""
    frequency, gain = np.asarray(frequency, dtype=float), np.abs(np.asarray(gain))
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError("frequency is not positive and increasing")
    if np.any(gain <= 0):
        raise FitError("gain must be positive")
    below = np.nonzero(gain <= gain[0] / math.sqrt(2))[0]
    if not below.size:
        raise FitError("gain never falls 3 dB below its low-frequency value")
    index = below[0]
    level = 20 * math.log10(gain[0] / math.sqrt(2))
    gain_db = 20 * np.log10(gain)
    fraction = (level - gain_db[index - 1]) / (gain_db[index] - gain_db[index - 1])
    log_f = np.log10(frequency)
    return 10 ** (log_f[index - 1] + fraction * (log_f[index] - log_f[index - 1]))


def fit_biquad(frequency, response, fmax=FILTER_FIT_MAX):
    """DC gain, pole frequency and Q of G w0^2 / (s^2 + s w0/Q + w0^2) fitted to a response.

    1/H = b0 + b1 s + b2 s^2 is linear in real b, so the fit is one least-squares solve on
    the real and imaginary parts of 1/H up to fmax.
    """
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response, dtype=complex)
    used = frequency <= fmax
    if np.count_nonzero(used) < 4:
        raise FitError(f"fewer than 4 points below {fmax:g} Hz")
    if np.any(response[used] == 0):
        raise FitError("response is zero")
    s = 2j * np.pi * frequency[used]
    inverse = 1 / response[used]
    basis = np.column_stack([np.ones_like(s), s, s * s])
    (b0, b1, b2), *_ = np.linalg.lstsq(np.vstack([basis.real, basis.imag]),
                                       np.concatenate([inverse.real, inverse.imag]), rcond=None)
    if b0 == 0 or b1 * b0 <= 0 or b2 * b0 <= 0:
        raise FitError(f"response is not a stable second-order low-pass (b = {b0:.4g}, {b1:.4g}, {b2:.4g})")
    w0 = math.sqrt(b0 / b2)
    return 1 / b0, w0 / (2 * math.pi), b0 / (w0 * b1)


def error_pct_fs(model_mv, transistors_mv):
    """Largest |model - transistors| over the points, in percent of full scale, and its index."""
    model, transistors = model_mv, transistors_mv
    model, transistors = np.asarray(model, dtype=float), np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise FitError("model and transistor points differ in number")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise FitError("a point is not a finite number")
    difference = np.abs(model - transistors)
    worst = int(np.argmax(difference))
    return float(difference[worst] / (FULL_SCALE * 1e3) * 100), worst
