"""Real-number model of the loop in Icarus."""

from dataclasses import dataclass

import numpy as np


class ModelError(RuntimeError):
    pass


@dataclass
class Figures:
    kpd: float            # V/rad at the gm input
    delay: float          # s, slave settling after the REF edge
    gm: float             # S at the frozen gsel
    current_limit: float  # A
    r: float
    c1: float
    c2: float
    vctrl_points: np.ndarray  # V, rising
    f_points: np.ndarray      # Hz at those vctrl, frozen band
    threshold: float      # V, release guard
    inband_dbc: float = None  # dBc/Hz, None = no noise
    vco_dbc: float = None     # dBc/Hz at 1 MHz, None = no noise


def release_run(figures, folder, name, preset_vctrl, request_phase_deg, cycles=60, seed=1):
    """One release from the preset tie, noiseless unless the figures carry densities.

    Returns 'waited', 'release_phase_deg', 'vctrl', 'frequency', 'ferr_ppm', 'vctrl_settled'
    and 'lock_cycles'."""
    raise NotImplementedError


def jitter(figures, folder, name, seed=1):
    """Integrated jitter (s rms) from 10 kHz to 10 MHz of a long locked run with noise."""
    raise NotImplementedError


def lock_sweep(figures, folder, vctrl_for_error, start_error_hz, phases=48):
    """Release runs over request phases and both signs of the start error, one dict each."""
    raise NotImplementedError
