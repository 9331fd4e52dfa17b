"""Tank frequency at the fixed step and at half of it."""

import sys

from frolock import measure, search, spice, stepcheck
from frolock.design import STEP_PS

BAND = 7
VCTRL_FRACTION = 0.64


def main():
    vdd = spice.corner_vdd()
    vctrl = VCTRL_FRACTION * vdd
    print(f"step_check: band {BAND}, vctrl {vctrl:.3f} V, steps {STEP_PS} and {STEP_PS / 2} ps", flush=True)

    # Count the same oscillator at both steps
    f_step = search.vco_count("step", vdd, BAND, vctrl, STEP_PS)
    f_half = search.vco_count("half_step", vdd, BAND, vctrl, STEP_PS / 2)

    # Compare with the trapezoidal prediction
    measured = stepcheck.measured_shift(f_step, f_half)
    predicted = stepcheck.predicted_shift(f_half, STEP_PS * 1e-12, STEP_PS * 0.5e-12)
    print(f"f_step_ghz = {f_step / 1e9:.6f}")
    print(f"f_half_ghz = {f_half / 1e9:.6f}")
    print(f"shift_ppm = {measured * 1e6:.1f}")
    print(f"predicted_ppm = {predicted * 1e6:.1f}")
    print(f"shift_ratio = {measured / predicted:.4f}")
    print(f"tstep_ps = {STEP_PS}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"step_check failed: {error}", file=sys.stderr)
        sys.exit(1)
