"""Sampled-data loop gain of the locked PLL."""

import math

import numpy as np


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.linalg.norm(matrix, ord=np.inf)
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / 2.0 ** squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for order in range(1, 30):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


FIT_PASSES = 4


def fit_filter(frequencies, impedance):
    """R, C1, C2 and a shunt conductance G, fitted to the impedance that gm drives.

    Z (G (1 + s R C1) + s Ct + s^2 R C1 C2) = 1 + s R C1 is linear in G, Ct + G R C1, R C1 C2
    and R C1. The shunt is what gm's own output and the switches leak at vctrl.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequencies.size < 4 or frequencies.size != impedance.size:
        raise ValueError("need at least four matching frequency and impedance points")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(impedance))):
        raise ValueError("impedance data hold a value that is not finite")
    s = 2j * math.pi * frequencies
    # Each row is divided by |1 + s R C1| of the last pass, so that the fit weighs the relative
    # error of Z alike at every frequency and the rows above the zero do not swamp the rest
    zero_time = 0.0
    for _ in range(FIT_PASSES):
        weight = 1.0 / np.abs(1 + s * zero_time)
        matrix = np.column_stack([impedance, impedance * s, impedance * s ** 2, -s]) * weight[:, None]
        target = weight.astype(complex)
        stacked = np.vstack([matrix.real, matrix.imag])
        rhs = np.concatenate([target.real, target.imag])
        scale = np.abs(stacked).max(axis=0)
        solution, *_ = np.linalg.lstsq(stacked / scale, rhs, rcond=None)
        shunt, sum_term, product, zero_time = solution / scale
    total = sum_term - shunt * zero_time
    c2 = product / zero_time
    c1 = total - c2
    if not (c1 > 0 and c2 > 0 and zero_time > 0):
        raise ValueError("impedance data do not fit R + C1 in parallel with C2 and a shunt")
    if shunt < -1e-3 * total / zero_time:
        raise ValueError(f"the fitted shunt {shunt:.3e} S is negative")
    return zero_time / c1, c1, c2, max(shunt, 0.0)


def filter_impedance(frequencies, r, c1, c2):
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2) + s ** 2 * r * c1 * c2)


class SampledLoop:
    """Open loop of sampler, hold, transconductor, filter and VCO.

    The detector output Kpd * phase error of sample n is held for one period,
    starting `delay` after the sampling instant.
    """

    def __init__(self, kpd, gm, r, c1, c2, kvco, period, delay):
        for name, value in (("kpd", kpd), ("gm", gm), ("r", r), ("c1", c1), ("c2", c2),
                            ("kvco", kvco), ("period", period)):
            if not value > 0:
                raise ValueError(f"{name} must be positive")
        if delay < 0:
            raise ValueError("delay must not be negative")
        self.gain = kpd * gm
        self.period = period
        self.whole_periods = int(delay // period)
        fraction = delay - self.whole_periods * period
        system = np.array([[-1 / (r * c2), 1 / (r * c2), 0.0],
                           [1 / (r * c1), -1 / (r * c1), 0.0],
                           [2 * math.pi * kvco, 0.0, 0.0]])
        current = np.array([1 / c2, 0.0, 0.0])

        # split the period at the hold edge
        late_transition, self.present = self._step(system, current, period - fraction)
        _, early = self._step(system, current, fraction)
        self.previous = late_transition @ early
        self.transition = self._step(system, current, period)[0]
        self.output = np.array([0.0, 0.0, 1.0])

    @staticmethod
    def _step(system, current, duration):
        augmented = np.zeros((4, 4))
        augmented[:3, :3] = system
        augmented[:3, 3] = current
        exponential = expm(augmented * duration)
        return exponential[:3, :3], exponential[:3, 3]

    def response(self, frequencies):
        """Open-loop gain L(exp(j w T)) at each frequency (Hz)."""
        values = []
        for frequency in np.atleast_1d(frequencies):
            z = np.exp(2j * math.pi * frequency * self.period)
            drive = self.present + self.previous / z
            state = np.linalg.solve(z * np.eye(3) - self.transition, drive)
            values.append(self.gain * (self.output @ state) * z ** (-self.whole_periods))
        return np.array(values)

    def margin(self, low=1e3, points=4000):
        """Crossover frequency (Hz) and phase margin (deg)."""
        frequencies = np.logspace(math.log10(low), math.log10(0.5 / self.period), points)
        gain = self.response(frequencies)
        magnitude = np.abs(gain)
        if magnitude[0] < 1:
            raise ValueError("loop gain is below one at the lowest frequency")
        below = np.nonzero(magnitude < 1)[0]
        if below.size == 0:
            raise ValueError("loop gain never falls below one before half the reference")
        index = below[0]
        left, right = math.log(magnitude[index - 1]), math.log(magnitude[index])
        share = left / (left - right)
        crossover = math.exp(math.log(frequencies[index - 1])
                             + share * (math.log(frequencies[index]) - math.log(frequencies[index - 1])))
        phase = np.angle(self.response([crossover])[0], deg=True)
        return crossover, 180.0 + (phase - 360.0 if phase > 0 else phase)
