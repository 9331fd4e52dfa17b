"""Detector gain of msspd into gm, driven like the tank."""

import sys

from frolock import detector, measure, spice

# a mid gsel code and the tank swing at tt
GSEL = 6
AMPLITUDE = 0.6


def main():
    folder = spice.work_folder()
    print(f"running the phase-stepped detector transient at a {AMPLITUDE * 1e3:.0f} mV "
          f"differential drive, gsel {GSEL}", flush=True)
    gain = detector.measure_detector(folder, GSEL, AMPLITUDE)
    print(f"kpd_v_per_rad = {gain['kpd']:.4f}")
    print(f"kpd_rising_v_per_rad = {gain['rising']:.4f}")
    print(f"kpd_falling_v_per_rad = {-gain['falling']:.4f}")
    print(f"follower_gain = {gain['follower_gain']:.4f}")
    print(f"slave_delay_ns = {gain['delay'] * 1e9:.3f}")
    print(f"master_skew_ps = {gain['skew'] * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"detector_block failed: {error}", file=sys.stderr)
        sys.exit(1)
