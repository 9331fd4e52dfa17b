"""Trapezoidal frequency error of the tank against the time step."""

import math

# The shift between a step and half of it must follow (w h)^2 / 12 this closely before the two
# runs are extrapolated to zero step. The tank's shift runs 0.73 to 1.04 of the prediction over
# the bank and still converges as h^2, so the floor sits under that and over half.
SHIFT_RATIO_LOW = 0.6
SHIFT_RATIO_HIGH = 1.25


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return value


def fractional_error(frequency, step):
    """Fractional frequency drop of a tank simulated at step, (w h)^2 / 12."""
    frequency = _positive("frequency", frequency)
    step = _positive("step", step)
    return (2.0 * math.pi * frequency * step) ** 2 / 12.0


def predicted_shift(frequency, step, finer_step):
    """Fractional frequency drop from finer_step to step, (w h)^2 / 12 for each step."""
    if frequency <= 0 or step <= 0 or finer_step <= 0:
        raise ValueError("frequency and steps must be positive")
    omega = 2.0 * math.pi * frequency
    return omega ** 2 * (step ** 2 - finer_step ** 2) / 12.0


def measured_shift(f_step, f_finer):
    """Fractional frequency drop of the coarse run against the fine one."""
    if f_step <= 0 or f_finer <= 0:
        raise ValueError("frequencies must be positive")
    return 1.0 - f_step / f_finer


def richardson(f_step, f_half):
    """Frequency at zero step from runs at a step and at half of it, for an error in h^2."""
    f_step = _positive("frequency at the step", f_step)
    f_half = _positive("frequency at half the step", f_half)
    return (4.0 * f_half - f_step) / 3.0


def corrected_frequency(f_step, f_half, step):
    """Circuit's frequency and the shift ratio, from runs at step and at step / 2.

    The runs are extrapolated only when their shift is the trapezoidal one, because
    anything else (a garbled count, a run that never settled) breaks the h^2 model.
    """
    f_step = _positive("frequency at the step", f_step)
    f_half = _positive("frequency at half the step", f_half)
    step = _positive("step", step)
    ratio = measured_shift(f_step, f_half) / predicted_shift(f_half, step, 0.5 * step)
    if not SHIFT_RATIO_LOW <= ratio <= SHIFT_RATIO_HIGH:
        raise ValueError(
            f"{f_step / 1e9:.5f} GHz at {step * 1e12:g} ps and {f_half / 1e9:.5f} GHz at "
            f"{step * 0.5e12:g} ps shift {ratio:.3f} times the trapezoidal prediction, "
            f"outside {SHIFT_RATIO_LOW} to {SHIFT_RATIO_HIGH}")
    return richardson(f_step, f_half), ratio
