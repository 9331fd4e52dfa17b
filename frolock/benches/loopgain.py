"""Phase margin of the sampled-data loop from measured block gains."""

import math
import sys

from frolock import detector, loopgain, measure, search, spice

# KVCO bounds over the window that the gsel table must absorb
KVCO_EXTREMES = {"low": 25e6, "high": 120e6}


def main():
    folder = spice.work_folder()
    state = detector.oscillator_state()
    kvco, gsel = state.kvco, state.gsel

    print("running the phase-stepped detector transient", flush=True)
    gain = detector.measure_detector(folder, gsel, state.amplitude)
    print("running the gm sweep", flush=True)
    gm = detector.measure_gm(folder, gsel, gain["common_mode"])
    print("running the loop filter .ac", flush=True)
    r, c1, c2 = detector.measure_filter(folder)

    # hold starts when the slave has settled on the new sample
    loop = loopgain.SampledLoop(gain["kpd"], gm, r, c1, c2, kvco, detector.REFERENCE_PERIOD, gain["delay"])
    crossover, margin = loop.margin()

    # the same blocks at the KVCO bounds, each with the gsel that the table gives it
    unit = gm / (gsel + 1)
    forced = {}
    for name, bound in KVCO_EXTREMES.items():
        setting = search.gsel_for(bound)
        forced[name] = loopgain.SampledLoop(gain["kpd"], unit * (setting + 1), r, c1, c2, bound,
                                            detector.REFERENCE_PERIOD, gain["delay"]).margin()[1]

    print(f"band = {state.band}")
    print(f"amp_mv = {state.amplitude * 1e3:.1f}")
    print(f"kpd_v_per_rad = {gain['kpd']:.4f}")
    print(f"gm_us = {gm * 1e6:.3f}")
    print(f"gsel = {gsel}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"r_kohm = {r / 1e3:.3f}")
    print(f"c1_pf = {c1 * 1e12:.3f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    print(f"zero_mhz = {1 / (2 * math.pi * r * c1) / 1e6:.4f}")
    print(f"pole_mhz = {(c1 + c2) / (2 * math.pi * r * c1 * c2) / 1e6:.3f}")
    print(f"hold_delay_ns = {(gain['delay'] + detector.REFERENCE_PERIOD / 2) * 1e9:.2f}")
    print(f"fc_mhz = {crossover / 1e6:.3f}")
    print(f"pm_deg = {margin:.2f}")
    print(f"pm_kvco_low_deg = {forced['low']:.2f}")
    print(f"pm_kvco_high_deg = {forced['high']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"loopgain failed: {error}", file=sys.stderr)
        sys.exit(1)
