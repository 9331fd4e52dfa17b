"""In-band phase noise of the sampling detector and transconductor."""

import math
import sys

from frolock import detector, inband, measure, spice
from frolock.design import STEP_PS

OFFSET = 100e3
REFERENCE_FLOOR_DBC = -150.0
DIVISION_RATIO = 60


def inband_noise(folder, state, gain, temperature):
    """In-band density at OFFSET referred to phase, from the detector run's gain and a .noise run.

    Returns the kT/C and amplifier densities (V^2/Hz at the gm input), their sum and the
    phase noise of each in dBc/Hz."""
    kpd = gain["kpd"]

    # follower and gm noise at 100 kHz, input-referred at the gm input
    print("running .noise of followers and gm", flush=True)
    noise = detector.measure_noise(folder, state.gsel, OFFSET)

    # master kT/C, both sides, held for one reference period
    variance = 2 * inband.ktc_variance(noise["hold_cap"], temperature)
    ktc_density = gain["follower_gain"] ** 2 * inband.held_noise_density(
        variance, detector.REFERENCE_PERIOD, detector.REFERENCE_PERIOD)
    total = ktc_density + noise["density"]
    return {
        "hold_cap": noise["hold_cap"], "ktc_density": ktc_density, "amp_density": noise["density"],
        "ktc_dbc": inband.phase_noise_dbc(ktc_density, kpd),
        "amp_dbc": inband.phase_noise_dbc(noise["density"], kpd),
        "l100k_dbc": inband.phase_noise_dbc(total, kpd),
    }


def main():
    folder = spice.work_folder()
    temperature = float(spice.environment("SIGNOFF_TEMP"))
    state = detector.oscillator_state()
    gsel, amplitude = state.gsel, state.amplitude
    print(f"# l100k_dbc is an estimate from .noise and sampled kT/C at corner "
          f"{spice.environment('SIGNOFF_CORNER')}, not a periodic noise analysis", flush=True)

    # detector gain from the phase-stepped transient
    print("running the phase-stepped detector transient", flush=True)
    gain = detector.measure_detector(folder, gsel, amplitude)
    kpd = gain["kpd"]
    noise = inband_noise(folder, state, gain, temperature)

    print(f"tstep_ps = {STEP_PS}")
    print(f"band = {state.band}")
    print(f"amp_mv = {amplitude * 1e3:.1f}")
    print(f"kpd_v_per_rad = {kpd:.4f}")
    print(f"kpd_rising_v_per_rad = {gain['rising']:.4f}")
    print(f"kpd_falling_v_per_rad = {-gain['falling']:.4f}")
    print(f"curve_residual_mv = {gain['residual'] * 1e3:.3f}")
    print(f"follower_gain = {gain['follower_gain']:.4f}")
    print(f"hold_cap_ff = {noise['hold_cap'] * 1e15:.1f}")
    print(f"ktc_dbc = {noise['ktc_dbc']:.2f}")
    print(f"amp_noise_nv = {math.sqrt(noise['amp_density']) * 1e9:.1f}")
    print(f"amp_dbc = {noise['amp_dbc']:.2f}")
    print(f"l100k_dbc = {noise['l100k_dbc']:.2f}")
    print(f"# reference contribution for an assumed {REFERENCE_FLOOR_DBC:.0f} dBc/Hz floor, "
          f"raised by 20 log10({DIVISION_RATIO}); not added to l100k_dbc")
    print(f"ref_dbc = {inband.reference_contribution_dbc(REFERENCE_FLOOR_DBC, DIVISION_RATIO):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"pn_inband failed: {error}", file=sys.stderr)
        sys.exit(1)
