"""Detector nulls and release planning for the loop bench."""

import math

import numpy as np

from frolock import inband, measure
from frolock.design import T_REF


def wrap(angle):
    """Angle in degrees, or an array of them, folded into [-180, 180)."""
    return (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0


def tank_phase(edges, f, t):
    """Tank phase in degrees at time t, 0 at a rising crossing, from the crossings before it."""
    edges = np.asarray(edges, dtype=float)
    before = edges[edges <= t]
    if before.size == 0:
        raise measure.MeasurementError("no tank crossing before the instant asked for")
    return (360.0 * f * (t - before[-1])) % 360.0


def detector_nulls(phases, values):
    """Tank phases (deg) at the REF edge where the held voltage crosses zero rising and falling.

    The loop settles where the held voltage rises through zero with the tank's phase, because
    a tank that runs ahead must push vctrl down. The other crossing is the unstable null."""
    coefficients, _ = inband.fit_detector_curve(phases, values)
    crossings = inband.detector_slopes(coefficients)
    rising = [phase for phase, slope in crossings if slope > 0]
    falling = [phase for phase, slope in crossings if slope < 0]
    if len(rising) != 1 or len(falling) != 1:
        raise measure.MeasurementError(f"detector curve crosses zero {len(crossings)} times, not twice")
    return math.degrees(rising[0]) % 360.0, math.degrees(falling[0]) % 360.0


def guard_angle(threshold, kpd):
    """Phase (deg) from a null at which the held voltage Kpd sin(phase) reaches the threshold."""
    if threshold <= 0 or kpd <= 0:
        raise measure.MeasurementError("threshold and Kpd must be positive")
    if threshold >= kpd:
        raise measure.MeasurementError(f"threshold {threshold:.3f} V is beyond Kpd {kpd:.3f} V/rad")
    return math.degrees(math.asin(threshold / kpd))


def corrected_unstable(phase, held, kpd):
    """Unstable null (deg) from one sample: its tank phase and the held voltage it gave.

    Near the unstable null the held voltage is -Kpd sin(phase - null), so one sample within
    90 degrees of that null places it, with the circuit's own offsets included."""
    if kpd <= 0:
        raise measure.MeasurementError("Kpd must be positive")
    if abs(held) >= kpd:
        raise measure.MeasurementError(f"held {held:.3f} V is beyond Kpd {kpd:.3f} V/rad")
    return (phase + math.degrees(math.asin(held / kpd))) % 360.0


def plan_request(edges, f, unstable, start_error, from_unstable, earliest):
    """REF delay and the first REF edge after earliest at which the tank sits from_unstable
    degrees from the unstable null, on the slower side.

    The slower side is the one towards which the start error drifts the phase, so the loop
    first works against the drift. Returns the REF delay (0 to T_REF), the edge and the
    planned tank phase at it."""
    side = -1.0 if start_error > 0 else 1.0
    target = (unstable + side * from_unstable) % 360.0
    phase = tank_phase(edges, f, earliest)
    edge = earliest + ((target - phase) % 360.0) / (360.0 * f)
    return edge % T_REF, edge, target
