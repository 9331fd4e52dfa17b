"""Tank phase modulation from the sampler handover, loop open."""

import sys

import numpy as np

from frolock import handover, measure, release, search, spice
from frolock.design import F_TARGET, STEP_PS, T_REF

BAND_SETTLE = 3e-9
BAND_SPAN = 3e-9
SECANT_SETTLE = 7e-9
SECANT_SPAN = 4e-9
SECANT_STEPS = 4
# 4 ppm drifts the sampling phase by about one degree over the window.
SECANT_TOLERANCE_PPM = 4.0
AMPLITUDE_GUESS = 0.65
GSEL_SEARCH = 6
FIRST_EDGE = 4e-9
WINDOW_PERIODS = 10
OFFSETS = (20e6, 40e6, 80e6)
# A sample further than this from the null no longer reads the disturbance of the lock phase.
PLACEMENT_LIMIT_DEG = 10.0


def tank(data):
    return data["x"], data["outp"] - data["outn"]


class Oscillator:
    """Short runs of the oscillator with REF held low, each kicked to the last amplitude."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.amplitude = AMPLITUDE_GUESS

    def count(self, name, band, vctrl, settle, span):
        stop = handover.KICK_AT + settle + span
        time, diff = tank(handover.run(name, self.vdd, band, GSEL_SEARCH, vctrl, stop, self.amplitude))
        f = measure.frequency(time, diff, stop - span, stop)
        inside = time >= stop - span
        self.amplitude = 0.5 * (diff[inside].max() - diff[inside].min())
        print(f"  {name}: band {band} vctrl {vctrl:.5f} V -> {f / 1e9:.7f} GHz, "
              f"{self.amplitude * 1e3:.0f} mV", flush=True)
        return f, measure.crossings(time, diff)


def oscillator_state(oscillator, vdd):
    """Band by the band-select rule, then vctrl by secant steps to the target."""
    top = search.preset_volts(search.PRESET_TOP, vdd)
    bottom = search.preset_volts(0, vdd)
    band, f_top = search.band_search(
        lambda code: oscillator.count(f"band_{code}", code, top, BAND_SETTLE, BAND_SPAN)[0])
    if f_top is None:
        raise measure.MeasurementError("no band reaches the target at the window top")
    f_bottom = oscillator.count("vctrl_low", band, bottom, BAND_SETTLE, BAND_SPAN)[0]
    if not f_bottom < F_TARGET <= f_top:
        raise measure.MeasurementError(f"band {band} does not bracket the target over the window")

    # secant steps on vctrl, first on the bracket's slope because its short runs read a little high
    slope = (f_top - f_bottom) / (top - bottom)
    vctrl = bottom + (F_TARGET - f_bottom) / slope
    points = []
    edges = None
    for step in range(SECANT_STEPS):
        vctrl = min(max(vctrl, bottom), top)
        f, edges = oscillator.count(f"vctrl_{step}", band, vctrl, SECANT_SETTLE, SECANT_SPAN)
        points.append((vctrl, f))
        if abs(measure.ppm_error(f, F_TARGET)) < SECANT_TOLERANCE_PPM:
            break
        if len(points) > 1:
            (v0, f0), (v1, f1) = points[-2], points[-1]
            slope = (f1 - f0) / (v1 - v0)
        vctrl = vctrl + (F_TARGET - f) / slope
    # take KVCO over the widest pair of long runs, so that close steps do not read noise
    if len(points) < 2:
        points.insert(0, (bottom, f_bottom))
    (v0, f0), (v1, f1) = points[0], points[-1]
    kvco = (f1 - f0) / (v1 - v0)
    if kvco <= 0:
        raise measure.MeasurementError(f"KVCO {kvco / 1e6:.1f} MHz/V has the wrong sign")
    return band, points[-1][0], points[-1][1], kvco, edges


def main():
    vdd = spice.corner_vdd()
    print(f"# open-loop handover at corner {spice.environment('SIGNOFF_CORNER')}, "
          f"fixed step {STEP_PS} ps", flush=True)

    # oscillator state with REF held low
    print("oscillator state", flush=True)
    oscillator = Oscillator(vdd)
    band, vctrl, f_static, kvco, static_edges = oscillator_state(oscillator, vdd)
    gsel = search.gsel_for(kvco)
    print(f"band {band} vctrl {vctrl:.5f} V kvco {kvco / 1e6:.1f} MHz/V gsel {gsel}", flush=True)

    # stable null at this tank amplitude
    print("detector null", flush=True)
    phases, values = handover.detector_curve(vdd, band, gsel, vctrl, oscillator.amplitude)
    null_deg, slope = handover.stable_null(phases, values)
    print(f"stable null at {null_deg:.1f} deg, master slope {slope:.3f} V/rad", flush=True)

    # handover run, first REF edge on the null in the last oscillator run's trajectory
    ref_delay = handover.plan_delay(static_edges, FIRST_EDGE, null_deg)
    ref = ref_delay + handover.REF_EDGE / 2 + T_REF * np.arange(WINDOW_PERIODS + 1)
    stop = ref[-1] + handover.REF_EDGE
    print(f"handover run, REF delay {ref_delay * 1e9:.4f} ns", flush=True)
    data = handover.run("handover", vdd, band, gsel, vctrl, stop, oscillator.amplitude, ref_delay=ref_delay,
                        save=("outp", "outn", "held_p", "held_n"))
    edges = measure.crossings(*tank(data))
    sampled = release.wrap(handover.tank_phase(edges, ref[:-1]) - null_deg)

    # move each REF edge onto the null in that run's own trajectory, as a locked loop would
    # A run that starts with en high drifts by up to a few hundred ppm while the tail and
    # varactor bias networks settle, which walks a fixed-period REF off the null.
    tracked = float(np.max(np.abs(sampled))) > PLACEMENT_LIMIT_DEG
    if tracked:
        print(f"sampling phase walked {sampled[0]:.1f} to {sampled[-1]:.1f} deg from the null; "
              "rerun with each REF edge moved onto it", flush=True)
        moved = ref[:-1] - sampled / (360.0 * f_static)
        ref = np.append(moved, moved[-1] + T_REF)
        stop = ref[-1] + handover.REF_EDGE
        data = handover.run("handover_tracked", vdd, band, gsel, vctrl, stop, oscillator.amplitude,
                            ref_starts=ref - handover.REF_EDGE / 2, save=("outp", "outn", "held_p", "held_n"))
        edges = measure.crossings(*tank(data))
        sampled = release.wrap(handover.tank_phase(edges, ref[:-1]) - null_deg)
    time = data["x"]
    inside = (time >= ref[0]) & (time <= ref[-1])
    held = np.mean(data["held_p"][inside] - data["held_n"][inside])
    t0, t1 = ref[0], ref[-1]
    f_run = handover.periodic_frequency(edges, t0, WINDOW_PERIODS - 1)
    # the ping-pong detector can modulate the tank at any multiple of half the reference
    sidebands = measure.sidebands(edges, t0, t1, OFFSETS, grid=0.5 / T_REF)

    print("# phase modulation from the tank's zero crossings over "
          f"{WINDOW_PERIODS} reference periods; sampling phase at the REF edge against the stable null")
    figures = {
        "band": band,
        "gsel": gsel,
        "vctrl_v": vctrl,
        "kvco_mhz_per_v": kvco / 1e6,
        "amplitude_mv": oscillator.amplitude * 1e3,
        "master_slope_v_per_rad": slope,
        "null_deg": null_deg,
        "static_ppm": measure.ppm_error(f_static, F_TARGET),
        "ferr_ppm": measure.ppm_error(f_run, F_TARGET),
        "phase_from_null_deg": float(np.mean(sampled)),
        "held_mv": held * 1e3,
        "phase_first_deg": sampled[0],
        "phase_last_deg": sampled[-1],
        "ref_tracked": int(tracked),
        "ho_pm20_dbc": sidebands[20e6],
        "ho_pm40_dbc": sidebands[40e6],
        "ho_pm80_dbc": sidebands[80e6],
        "tstep_ps": STEP_PS,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    worst = float(np.max(np.abs(sampled)))
    if worst > PLACEMENT_LIMIT_DEG:
        raise measure.MeasurementError(
            f"sampling phase reached {worst:.1f} deg from the null, beyond {PLACEMENT_LIMIT_DEG:.0f} deg")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"handover failed: {error}", file=sys.stderr)
        sys.exit(1)
