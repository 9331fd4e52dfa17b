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
    print("running the loop filter .ac, alone and with every load on vctrl", flush=True)
    c2_filter = detector.measure_filter(folder)[2]
    r, c1, c2, shunt = detector.measure_load(folder, state.vctrl, state.preset, gsel, gain["common_mode"])

    # hold starts when the slave has settled on the new sample; the shunt's pole lies some three
    # decades under the crossover and is left out of the loop
    loop = loopgain.SampledLoop(gain["kpd"], gm, r, c1, c2, kvco, detector.REFERENCE_PERIOD, gain["delay"])
    crossover, margin = loop.margin()

    # the same blocks at the KVCO bounds, each with the gsel that the table gives it
    unit = gm / (gsel + 1)
    forced = {}
    for name, bound in KVCO_EXTREMES.items():
        setting = search.gsel_for(bound)
        forced[name] = loopgain.SampledLoop(gain["kpd"], unit * (setting + 1), r, c1, c2, bound,
                                            detector.REFERENCE_PERIOD, gain["delay"]).margin()[1]

    # the lowest vctrl at which band select can leave this band, with that point's own KVCO,
    # gsel and tank swing, where the varactor's gates load vctrl most
    vdd = spice.corner_vdd()
    floor_vctrl, floor_f = search.lock_floor(state, vdd)
    delta = search.kvco_step(vdd)
    print("running the oscillator at the lock range's floor", flush=True)
    f_floor, amp_floor = search.vco_tone("floor", vdd, state.band, floor_vctrl)
    f_floor_top = search.vco_count("floor_kvco", vdd, state.band, floor_vctrl + delta)
    kvco_floor = (f_floor_top - f_floor) / delta
    floor_vctrl = max(search.preset_volts(0, vdd), floor_vctrl + (floor_f - f_floor) / kvco_floor)
    gsel_floor = search.gsel_for(kvco_floor)
    kpd_floor = gain["kpd"] * amp_floor / state.amplitude
    r_floor, c1_floor, c2_floor, _ = detector.measure_load(folder, floor_vctrl, state.preset, gsel_floor,
                                                        gain["common_mode"], "load_floor")
    margin_floor = loopgain.SampledLoop(kpd_floor, unit * (gsel_floor + 1), r_floor, c1_floor, c2_floor,
                                        kvco_floor, detector.REFERENCE_PERIOD, gain["delay"]).margin()[1]

    print(f"band = {state.band}")
    print(f"amp_mv = {state.amplitude * 1e3:.1f}")
    print(f"kpd_v_per_rad = {gain['kpd']:.4f}")
    print(f"gm_us = {gm * 1e6:.3f}")
    print(f"gsel = {gsel}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"r_kohm = {r / 1e3:.3f}")
    print(f"c1_pf = {c1 * 1e12:.3f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    print(f"c2_filter_pf = {c2_filter * 1e12:.4f}")
    print(f"shunt_mohm = {1e-6 / shunt if shunt > 0 else float('inf'):.3g}")
    print(f"zero_mhz = {1 / (2 * math.pi * r * c1) / 1e6:.4f}")
    print(f"pole_mhz = {(c1 + c2) / (2 * math.pi * r * c1 * c2) / 1e6:.3f}")
    print(f"hold_delay_ns = {(gain['delay'] + detector.REFERENCE_PERIOD / 2) * 1e9:.2f}")
    print(f"fc_mhz = {crossover / 1e6:.3f}")
    print(f"pm_deg = {margin:.2f}")
    print(f"pm_kvco_low_deg = {forced['low']:.2f}")
    print(f"pm_kvco_high_deg = {forced['high']:.2f}")
    print(f"floor_vctrl_v = {floor_vctrl:.4f}")
    print(f"floor_kvco_mhz_per_v = {kvco_floor / 1e6:.2f}")
    print(f"floor_gsel = {gsel_floor}")
    print(f"floor_amp_mv = {amp_floor * 1e3:.1f}")
    print(f"floor_c2_pf = {c2_floor * 1e12:.4f}")
    print(f"pm_floor_deg = {margin_floor:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"loopgain failed: {error}", file=sys.stderr)
        sys.exit(1)
