"""Whole-loop lock from the frozen band-select state."""

import sys

import numpy as np

from frolock import measure, search, spice

T_REF = search.T_REF
PRE_RUN = 34e-9
RELEASE_EARLIEST = 35e-9
RELEASE_OFFSET = 40.0
FLOP_DELAY = 0.5e-9
WINDOW = (30, 50)


def planned_release(edges, f, sampling_delay, null_deg, start_error):
    """REF delay and release edge that put the tank 40 degrees from the unstable null.

    The slower side is the one towards which the start error drifts the phase, so the loop
    has to work against the drift first."""
    side = -1.0 if start_error > 0 else 1.0
    target = (null_deg + side * RELEASE_OFFSET) % 360.0
    start = RELEASE_EARLIEST + sampling_delay
    phase = search.release_phase(edges, f, start)
    sample = start + ((target - phase) % 360.0) / (360.0 * f)
    release = sample - sampling_delay
    return release % T_REF, release, target


def sampled_phases(edges, f, ref_edges, sampling_delay):
    return np.array([search.release_phase(edges, f, t + sampling_delay) for t in ref_edges])


def wrap(angle):
    return (angle + 180.0) % 360.0 - 180.0


def main():
    vdd = spice.corner_vdd()
    frozen = search.frozen_state(vdd)

    # measure the frozen start error with the divider powered down
    print("frozen run", flush=True)
    data = search.run_top("frozen", vdd, frozen.band, frozen.preset, frozen.gsel,
                          div_en=False, tstop=PRE_RUN,
                          save=("outp", "outn", "ref") + search.SAMPLER_GATES)
    time, diff = search.tank(data)
    f_frozen = measure.frequency(time, diff, search.SETTLE, PRE_RUN)
    start_error = f_frozen - search.F_TARGET
    edges = measure.crossings(time, diff)
    delay = search.sampling_delay(data, vdd)

    # plan the release at the test phase
    ref_delay, release, target = planned_release(edges, f_frozen, delay, search.NULL_UNSTABLE_DEG,
                                                 start_error)
    stop = release + WINDOW[1] * T_REF + 1e-9
    print(f"loop run: release at {release * 1e9:.3f} ns, REF delay {ref_delay * 1e9:.3f} ns", flush=True)
    data = search.run_top("loop", vdd, frozen.band, frozen.preset, frozen.gsel, div_en=False,
                          tstop=stop, ref_delay=ref_delay, release=release + FLOP_DELAY,
                          save=("outp", "outn", "vctrl"))
    time, diff = search.tank(data)
    vctrl = data["vctrl"]
    edges = measure.crossings(time, diff)

    # mean frequency and ripple over cycles 30 to 50
    t0 = release + WINDOW[0] * T_REF
    t1 = release + WINDOW[1] * T_REF
    f = measure.frequency(time, diff, t0, t1)
    ripple = {f_mod: abs(measure.tone(time, vctrl, f_mod, t0, t1)) for f_mod in (20e6, 40e6, 80e6)}
    in_window = measure.window(edges, t0, t1)
    deviation = {f_mod: measure.phase_deviation(in_window, f_mod) for f_mod in (20e6, 40e6, 80e6)}
    settled = np.mean(vctrl[(time >= t0) & (time <= t1)])

    # release phase against the lock phase that the loop found
    ref_edges = release + T_REF * np.arange(40, 50)
    lock_phase = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(
        sampled_phases(edges, f, ref_edges, delay))))))
    released = search.release_phase(edges, f_frozen, release + delay)
    from_null = wrap(released - (lock_phase + 180.0))

    print("# frequencies from interpolated zero crossings of the tank, fixed step "
          f"{search.STEP_PS} ps; spur is an estimate from the vctrl ripple")
    figures = {
        "band": frozen.band,
        "preset": frozen.preset,
        "gsel": frozen.gsel,
        "kvco_mhz_per_v": frozen.kvco / 1e6,
        "preset_step_mhz": frozen.kvco * (search.preset_volts(1, vdd) - search.preset_volts(0, vdd)) / 1e6,
        "start_error_mhz": start_error / 1e6,
        "release_from_null_deg": from_null,
        "release_target_deg": wrap(target - search.NULL_UNSTABLE_DEG),
        "lock_phase_deg": lock_phase % 360.0,
        "ferr_ppm": abs(measure.ppm_error(f, search.F_TARGET)),
        "ferr_signed_ppm": measure.ppm_error(f, search.F_TARGET),
        "spur_dbc": measure.spur_from_ripple(ripple[40e6], frozen.kvco, 40e6),
        "spur20_dbc": measure.spur_from_ripple(ripple[20e6], frozen.kvco, 20e6),
        "ripple40_mv": ripple[40e6] * 1e3,
        "pm20_dbc": measure.sideband_dbc(deviation[20e6]),
        "pm40_dbc": measure.sideband_dbc(deviation[40e6]),
        "pm80_dbc": measure.sideband_dbc(deviation[80e6]),
        "vctrl_v": settled,
        "tstep_ps": search.STEP_PS,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
