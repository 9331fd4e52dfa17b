"""Trapezoidal frequency error of the tank against the time step."""

import math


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
