"""Waveform measurements for the tank and the control voltage."""

import math

import numpy as np


# A tank that starts with en high settles its tail and varactor bias over some 100 to 600 ns,
# which bends its phase by tens of degrees over a window; a fifth-order trend takes that out
DRIFT_ORDER = 5


class MeasurementError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time must rise strictly")
    return t, v


def crossings(t, v, rising=True, level=0.0):
    """Times where v passes level in one direction, linearly interpolated."""
    t, v = _checked(t, v)
    below = v[:-1] < level
    above = v[1:] >= level
    if rising:
        index = np.nonzero(below & above)[0]
    else:
        index = np.nonzero(~below & ~above)[0]
    v0 = v[index]
    v1 = v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def window(times, t0, t1):
    times = np.asarray(times, dtype=float)
    return times[(times >= t0) & (times <= t1)]


def frequency(t, v, t0, t1, rising=True):
    """Mean frequency from the first to the last crossing inside [t0, t1]."""
    edges = window(crossings(t, v, rising), t0, t1)
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} crossings between {t0:g} and {t1:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def amplitude(t, v, t0, t1):
    """Half the peak-to-peak swing of v inside [t0, t1]."""
    t, v = _checked(t, v)
    inside = v[(t >= t0) & (t <= t1)]
    if inside.size < 2:
        raise MeasurementError(f"fewer than two points between {t0:g} and {t1:g} s")
    return 0.5 * (inside.max() - inside.min())


def ppm_error(f, f_target):
    if f_target <= 0:
        raise MeasurementError("target frequency must be positive")
    return (f / f_target - 1.0) * 1e6


def tone(t, x, f, t0, t1):
    """Complex peak amplitude of the component of x at f over [t0, t1].

    The window must hold a whole number of periods. The integral runs over the simulator's
    own points, because resampling would alias the tank's ripple onto the result."""
    t, x = _checked(t, x)
    periods = (t1 - t0) * f
    if t1 <= t0 or abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasurementError(f"window of {periods:.4f} periods is not whole")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasurementError("window reaches outside the waveform")
    inside = (t > t0) & (t < t1)
    time = np.concatenate(([t0], t[inside], [t1]))
    value = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    return 2.0 * np.trapezoid(value * np.exp(-2j * math.pi * f * time), time) / (t1 - t0)


def phase_deviations(edges, frequencies, order=DRIFT_ORDER):
    """Peak phase deviation (rad) at each frequency of a carrier from its crossing times.

    The crossing times are fitted at once with Legendre polynomials up to order in the
    crossing count, which take out the mean frequency and a settling drift, and with a sine
    and cosine at every frequency given, so that no tone leaks into the trend or into another.
    Each tone's time amplitude, scaled to carrier phase, is its deviation."""
    edges = np.asarray(edges, dtype=float)
    frequencies = [float(f) for f in frequencies]
    if not frequencies:
        raise MeasurementError("no modulation frequency given")
    if edges.size < order + 1 + 4 * len(frequencies) + 8:
        raise MeasurementError(f"only {edges.size} crossings for phase modulation")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("crossing times must rise strictly")
    # a window of whole periods loses up to one carrier period at each end to its first and last crossings
    carrier_period = (edges[-1] - edges[0]) / (edges.size - 1)
    for f_mod in frequencies:
        periods = (edges[-1] - edges[0]) * f_mod
        slack = 0.05 + 2.0 * f_mod * carrier_period
        if round(periods) < 1 or abs(periods - round(periods)) > slack:
            raise MeasurementError(f"crossings span {periods:.3f} periods of {f_mod:g} Hz, not whole")
    position = np.linspace(-1.0, 1.0, edges.size)
    columns = [np.polynomial.legendre.legval(position, [0.0] * degree + [1.0]) for degree in range(order + 1)]
    for f_mod in frequencies:
        angle = 2.0 * math.pi * f_mod * edges
        columns += [np.cos(angle), np.sin(angle)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), edges - edges[0], rcond=None)
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    tones = coefficients[order + 1:].reshape(-1, 2)
    return {f_mod: 2.0 * math.pi * math.hypot(*tone) / period for f_mod, tone in zip(frequencies, tones)}


def sidebands(edges, t0, t1, offsets, grid):
    """Single-sideband phase modulation (dBc) at each offset from the crossings in [t0, t1].

    Every multiple of grid up to the highest offset is fitted with them, so that a tone the
    circuit makes between the offsets asked does not leak into them."""
    inside = window(edges, t0, t1)
    tones = grid * np.arange(1, int(round(max(offsets) / grid)) + 1)
    deviations = phase_deviations(inside, sorted(set(tones) | {float(f) for f in offsets}))
    return {f_mod: sideband_dbc(deviations[float(f_mod)]) for f_mod in offsets}


def sideband_dbc(deviation_rad):
    """Single sideband of narrow-band phase modulation."""
    if deviation_rad <= 0:
        raise MeasurementError("phase deviation must be positive")
    return 20.0 * math.log10(deviation_rad / 2.0)


def spur_from_ripple(ripple_v, kvco_hz_per_v, f_mod):
    """Sideband from a control-voltage ripple: frequency deviation over f_mod, halved."""
    if ripple_v <= 0 or kvco_hz_per_v <= 0 or f_mod <= 0:
        raise MeasurementError("ripple, KVCO and offset must be positive")
    return sideband_dbc(kvco_hz_per_v * ripple_v / f_mod)


def period_frequencies(edges, t0, period, count):
    """Mean tank frequency over each of count reference periods from t0.

    Each period runs from the first crossing after its start to the first crossing after
    the next start, so every period is read at the same point of the reference cycle and a
    disturbance that repeats every period cancels."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("crossing times must be a rising 1-D array")
    if period <= 0 or count < 1:
        raise MeasurementError("need a positive period and at least one period")
    starts = np.searchsorted(edges, t0 + period * np.arange(count + 1))
    if starts[-1] >= edges.size:
        raise MeasurementError(f"crossings end before {count} periods after {t0:g} s")
    cycles = np.diff(starts)
    if np.any(cycles < 1):
        raise MeasurementError("a reference period holds no tank crossing")
    return cycles / np.diff(edges[starts])


def settling_cycle(frequencies, target, tolerance_ppm):
    """First period from which every period's frequency stays within tolerance of target.

    None where the last period is still outside."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise MeasurementError("frequencies must be a finite 1-D array")
    if target <= 0 or tolerance_ppm <= 0:
        raise MeasurementError("target and tolerance must be positive")
    outside = np.nonzero(np.abs(frequencies / target - 1.0) * 1e6 > tolerance_ppm)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == frequencies.size - 1:
        return None
    return int(outside[-1] + 1)


# A sampler gate under this fraction of VDD tracks the tank, and one over its complement holds
GATE_LOW = 0.3
# The sampler gates change over within this time of the middle of a REF edge (2.5 ns at ss_cold)
HANDOVER_TIME = 5e-9


def tracking_masters(t, gate_a, gate_b, vdd, t0, t1, handovers=()):
    """Master ("a" or "b") that tracks the tank in each stretch of [t0, t1] between handovers.

    The master samplers are PMOS, so a low gate tracks. Every point of a stretch must have
    exactly one gate low and the other high, leaving out HANDOVER_TIME after each handover
    (the middle of a REF rising edge, which may come shortly before t0), and across a handover
    the other master must take over. With no handovers given, REF is held and one master must
    track for the whole window."""
    t, a = _checked(t, gate_a)
    _, b = _checked(t, gate_b)
    if not vdd > 0:
        raise MeasurementError(f"supply {vdd} V is not positive")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasurementError(f"window {t0:g} to {t1:g} s reaches outside the waveform")
    edges = sorted(float(edge) for edge in handovers if t0 - HANDOVER_TIME < edge < t1)
    if any(later - earlier <= HANDOVER_TIME for earlier, later in zip(edges, edges[1:])):
        raise MeasurementError("handovers closer than the time the sampler gates take to change")

    # check each stretch between handovers, a handover just before the window included
    starts = [t0] + [max(t0, edge + HANDOVER_TIME) for edge in edges]
    stops = [max(t0, edge) for edge in edges] + [t1]
    low, high = GATE_LOW * vdd, (1.0 - GATE_LOW) * vdd
    masters = []
    for start, stop in zip(starts, stops):
        inside = (t >= start) & (t <= stop)
        if start >= stop or np.count_nonzero(inside) < 2:
            masters.append(None)
            continue
        level_a, level_b = a[inside], b[inside]
        a_tracks = (level_a < low) & (level_b > high)
        b_tracks = (level_b < low) & (level_a > high)
        if np.all(a_tracks):
            masters.append("a")
        elif np.all(b_tracks):
            masters.append("b")
        else:
            bad = int(np.argmax(~(a_tracks if np.any(a_tracks) else b_tracks)))
            when, value_a, value_b = t[inside][bad], level_a[bad], level_b[bad]
            if value_a < low and value_b < low:
                what = "both masters track"
            elif value_a > high and value_b > high:
                what = "neither master tracks"
            elif np.any(a_tracks) and np.any(b_tracks):
                what = "the masters change over without a handover"
            else:
                what = "a sampler gate sits between the rails"
            raise MeasurementError(f"{what} at {when:.4g} s: gate_a {value_a:.3f} V, gate_b {value_b:.3f} V")

    # the toggle hands over to the other master at every REF edge
    for index in range(1, len(masters)):
        if masters[index] is not None and masters[index] == masters[index - 1]:
            raise MeasurementError(f"master {masters[index]} tracks on both sides of the REF edge at "
                                   f"{edges[index - 1]:.4g} s")
    checked = [master for master in masters if master is not None]
    if not checked:
        raise MeasurementError("no stretch of the window is clear of the handovers")
    return checked
