"""Impulse sensitivity and VCO phase noise."""

import math

import numpy as np

from frolock import measure

GRID_POINTS = 256


class IsfError(ValueError):
    pass


def _array(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise IsfError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise IsfError(f"{name} holds a non-finite value")
    return array


def rising_points(t, v):
    """The waveform without the repeated time points that ngspice writes at breakpoints."""
    t = _array(t, "time")
    v = _array(v, "value")
    if t.shape != v.shape:
        raise IsfError("time and value differ in length")
    if np.any(np.diff(t) < 0):
        raise IsfError("time runs backwards")
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], v[keep]


def phase_steps(t, v, injections, guard):
    """Phase at each injection (rad, 0 at a rising zero crossing) and the phase step it caused.

    The rising crossings between injections are fitted with one common period and one
    intercept per segment. Crossings closer than guard after an injection are skipped, so
    the amplitude disturbance has settled. A positive step is a phase advance."""
    injections = _array(injections, "injection times")
    if np.any(np.diff(injections) <= guard):
        raise IsfError("injections must rise and lie further apart than the guard")
    t, v = rising_points(t, v)
    edges = measure.crossings(t, v, rising=True)
    if edges.size < 4:
        raise IsfError(f"only {edges.size} rising crossings")
    index = np.arange(edges.size)
    segment = np.searchsorted(injections, edges)
    since = np.where(segment > 0, edges - injections[np.maximum(segment - 1, 0)], np.inf)
    keep = since > guard
    counts = np.bincount(segment[keep], minlength=injections.size + 1)
    if np.any(counts < 2):
        raise IsfError("every segment between injections needs two settled crossings")

    # Fit one period and one intercept per segment
    matrix = np.zeros((int(keep.sum()), injections.size + 2))
    matrix[:, 0] = index[keep]
    matrix[np.arange(matrix.shape[0]), 1 + segment[keep]] = 1.0
    solution, *_ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    period = solution[0]
    intercepts = solution[1:]
    if period <= 0:
        raise IsfError("fitted period is not positive")

    # Convert intercept shifts to phase
    steps = -2.0 * math.pi * np.diff(intercepts) / period
    phases = 2.0 * math.pi * np.mod((injections - intercepts[:-1]) / period, 1.0)
    return phases, steps, period


def sensitivity_rms(phases, steps, charge):
    """RMS over one cycle of the phase step per injected charge (rad/C).

    The samples are sorted by phase and interpolated periodically onto a uniform grid, so
    unevenly spread injection phases are weighted by the span they cover."""
    phases = _array(phases, "phases")
    steps = _array(steps, "steps")
    if phases.size != steps.size:
        raise IsfError("phases and steps differ in length")
    if phases.size < 8:
        raise IsfError(f"only {phases.size} injection phases")
    if charge == 0 or not math.isfinite(charge):
        raise IsfError("injected charge must be finite and non-zero")
    wrapped = np.mod(phases, 2.0 * math.pi)
    if np.max(np.diff(np.sort(np.concatenate([wrapped, [wrapped.min() + 2 * math.pi]])))) > math.pi / 2:
        raise IsfError("injection phases leave a gap wider than a quarter cycle")
    grid = np.linspace(0.0, 2.0 * math.pi, GRID_POINTS, endpoint=False)
    sensitivity = np.interp(grid, wrapped, steps / charge, period=2.0 * math.pi)
    return math.sqrt(np.mean(sensitivity ** 2))


def phase_noise(sensitivity, current_psd, offset):
    """Single-sideband phase noise (linear, 1/Hz) from one white current source.

    sensitivity is the rms phase step per charge (rad/C) and current_psd the one-sided
    density (A^2/Hz) of the source at the node where the charge was injected."""
    if sensitivity < 0 or current_psd < 0 or offset <= 0:
        raise IsfError("sensitivity and density must not be negative, offset must be positive")
    return sensitivity ** 2 * current_psd / (2.0 * (2.0 * math.pi * offset) ** 2)


def dbc(noise_linear):
    if noise_linear <= 0:
        raise IsfError("phase noise must be positive")
    return 10.0 * math.log10(noise_linear)


def injection_times(period, count, cycles_apart, first):
    """Injection instants that step through the cycle in count even phase increments."""
    if period <= 0 or count < 8 or cycles_apart < 1:
        raise IsfError("period must be positive, with at least 8 injections a cycle apart")
    spacing = (cycles_apart + 1.0 / count) * period
    return first + spacing * np.arange(count)


def pulse_train(times, parameter, charge, half_width):
    """PWL text of triangular current pulses, each carrying charge, scaled by a parameter."""
    points = ["0 0"]
    for time in times:
        points += [f"{time - half_width:.6e} 0",
                   f"{time:.6e} {{{parameter}*{charge / half_width:.6e}}}",
                   f"{time + half_width:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def _on_grid(phases, steps, charge):
    sensitivity_rms(phases, steps, charge)
    wrapped = np.mod(_array(phases, "phases"), 2.0 * math.pi)
    grid = np.linspace(0.0, 2.0 * math.pi, GRID_POINTS, endpoint=False)
    return grid, np.interp(grid, wrapped, _array(steps, "steps") / charge, period=2.0 * math.pi)


def sensitivity_mean(phases, steps, charge):
    """Mean over one cycle of the phase step per injected charge (rad/C), signed."""
    _, sensitivity = _on_grid(phases, steps, charge)
    return float(np.mean(sensitivity))


def sensitivity_harmonic(phases, steps, charge, order):
    """Peak amplitude of the order-th harmonic of the phase step per charge (rad/C)."""
    if order < 1:
        raise IsfError("harmonic order must be 1 or more")
    grid, sensitivity = _on_grid(phases, steps, charge)
    return float(2.0 * abs(np.mean(sensitivity * np.exp(-1j * order * grid))))


def phase_noise_baseband(mean, current_psd, offset):
    """Single-sideband phase noise (linear, 1/Hz) from a source's density near the offset.

    Noise close to the carrier offset reaches the phase through the ISF's mean value alone."""
    return phase_noise(abs(mean), current_psd, offset)


def phase_noise_harmonic(amplitude, current_psd, offset):
    """Single-sideband phase noise (linear, 1/Hz) from a source's density near a harmonic.

    Both sidebands of the harmonic fold onto the offset, each through half its amplitude."""
    return phase_noise(amplitude / math.sqrt(2.0), current_psd, offset)


def normalised_rms(sensitivity, capacitance, amplitude):
    """Dimensionless rms ISF: the rms phase step per charge times the tank's peak charge."""
    if sensitivity < 0 or capacitance <= 0 or amplitude <= 0:
        raise IsfError("sensitivity must not be negative, capacitance and amplitude positive")
    return sensitivity * capacitance * amplitude
