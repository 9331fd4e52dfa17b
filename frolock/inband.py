"""In-band noise of the sampling detector referred to VCO phase."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


def _checked(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def fit_detector_curve(phases, values, harmonics=3):
    """Least-squares Fourier fit of held voltage against phase (rad).

    Returns (coefficients, rms residual); coefficients are
    [offset, a1, b1, a2, b2, ...] for offset + sum(ak sin(k phase) + bk cos(k phase)).
    """
    phases = _checked(phases, "phases")
    values = _checked(values, "values")
    if phases.size != values.size:
        raise ValueError("phases and values differ in length")
    if phases.size < 2 * harmonics + 2:
        raise ValueError(f"{phases.size} points cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.sin(order * phases), np.cos(order * phases)]
    matrix = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = values - matrix @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def _curve(coefficients, phase, derivative=False):
    total = 0.0 if derivative else coefficients[0]
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        a, b = coefficients[2 * order - 1], coefficients[2 * order]
        if derivative:
            total += order * (a * np.cos(order * phase) - b * np.sin(order * phase))
        else:
            total += a * np.sin(order * phase) + b * np.cos(order * phase)
    return total


def detector_slopes(coefficients, points=3600):
    """Zero crossings of the fitted curve over one turn and the slope (V/rad) at each."""
    grid = np.linspace(0.0, 2 * math.pi, points, endpoint=False)
    curve = _curve(coefficients, grid)
    crossings = []
    for index in range(points):
        left, right = curve[index], curve[(index + 1) % points]
        if left == 0.0 or left * right < 0:
            step = 2 * math.pi / points
            phase = grid[index] + step * left / (left - right)
            crossings.append((phase % (2 * math.pi), float(_curve(coefficients, phase, True))))
    if not crossings:
        raise ValueError("the detector curve never crosses zero")
    return crossings


def detector_gain(phases, values, harmonics=3):
    """Kpd as the mean slope magnitude at the rising and falling zero crossings.

    Returns (kpd, rising slope, falling slope, rms residual).
    """
    coefficients, residual = fit_detector_curve(phases, values, harmonics)
    slopes = [slope for _, slope in detector_slopes(coefficients)]
    rising = [slope for slope in slopes if slope > 0]
    falling = [slope for slope in slopes if slope < 0]
    if not rising or not falling:
        raise ValueError("the detector curve lacks a rising or a falling zero crossing")
    rising_slope, falling_slope = max(rising), min(falling)
    return 0.5 * (rising_slope - falling_slope), rising_slope, falling_slope, residual


def sine_phase(phases, values):
    """Phase (rad) of the fundamental of a detector curve sampled at the given phases."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.shape != values.shape or len(phases) < 4 or not np.all(np.isfinite(values)):
        raise ValueError("need at least four finite samples, one value per phase")
    basis = np.column_stack([np.sin(phases), np.cos(phases), np.ones_like(phases)])
    (in_phase, quadrature, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    if math.hypot(in_phase, quadrature) < 1e-9:
        raise ValueError("the detector curve has no fundamental")
    return math.atan2(quadrature, in_phase)


def master_skew(phases, values, frequency):
    """Sampling-time offset (s) of the odd reference cycles' master against the even cycles'.

    The two masters sample alternate reference cycles. Each set is fitted with
    its own sine; a later sampling instant reads the curve at a larger phase.
    """
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.shape != values.shape:
        raise ValueError("need one value per phase")
    even = sine_phase(phases[0::2], values[0::2])
    odd = sine_phase(phases[1::2], values[1::2])
    difference = (odd - even + math.pi) % (2 * math.pi) - math.pi
    return difference / (2 * math.pi * frequency)


def ktc_variance(capacitance, temperature_c):
    """Sampled kT/C variance (V^2) on one capacitor."""
    if capacitance <= 0:
        raise ValueError("capacitance must be positive")
    return BOLTZMANN * (temperature_c + 273.15) / capacitance


def held_noise_density(variance, hold, period):
    """One-sided low-frequency density (V^2/Hz) of independent samples held for `hold` every `period`."""
    if variance < 0 or hold <= 0 or period <= 0 or hold > period:
        raise ValueError("need variance >= 0 and 0 < hold <= period")
    return 2.0 * variance * hold ** 2 / period


def phase_noise_dbc(voltage_density, kpd):
    """Single-sideband phase noise (dBc/Hz) of a detector-input density (V^2/Hz) through Kpd (V/rad)."""
    if voltage_density <= 0 or kpd <= 0:
        raise ValueError("need a positive density and a positive Kpd")
    return 10.0 * math.log10(voltage_density / kpd ** 2 / 2.0)


def reference_contribution_dbc(floor_dbc, ratio=60):
    """Reference phase noise at the output, floor raised by 20 log10(N)."""
    if ratio <= 0:
        raise ValueError("ratio must be positive")
    return floor_dbc + 20.0 * math.log10(ratio)
