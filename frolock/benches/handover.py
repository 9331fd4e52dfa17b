"""Tank phase modulation from the sampler handover, loop open."""

import math
import sys

import numpy as np

from frolock import detector, handover, measure, release, search, spice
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
# REF's edge at t = 0 resolves the toggle, and the measured edges begin a little over half a
# reference period later
FIRST_EDGE = 16e-9
WINDOW_PERIODS = 10
OFFSETS = (20e6, 40e6, 80e6)
# A sample further than this from the null no longer reads the disturbance of the lock phase.
HELD_LIMIT_DEG = 10.0
# The unstable null also holds near zero, half a turn from the stable one, so every placed edge
# must meet the tank within a quarter turn of the detector run's stable null
SIDE_LIMIT_DEG = 90.0
# A placed run that leaves more than this is placed once more from its own held voltage
PLACEMENT_AIM_DEG = 5.0
PLACEMENT_RUNS = 2
SAVE = ("outp", "outn", "held_p", "held_n") + handover.GATES
# ngspice can stall on a REF breakpoint ("Timestep too small"), as at tt sample 4 on
# 2026-12-21, and stalls again when every edge moves by the same amount. The run is then
# repeated once with the n-th REF edge n times this much later (2 ps, 1.7 deg, at the last).
RETRY_SHIFT = 0.2e-12


def tank(data):
    return data["x"], data["outp"] - data["outn"]


class Oscillator:
    """Short runs of the oscillator with REF from t = 0, each kicked to the last amplitude."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.amplitude = AMPLITUDE_GUESS

    def count(self, name, band, vctrl, settle, span):
        stop = handover.KICK_AT + settle + span
        data = handover.run(name, self.vdd, band, GSEL_SEARCH, vctrl, stop, self.amplitude,
                            save=("outp", "outn") + handover.GATES)
        time, diff = tank(data)
        master = "".join(measure.tracking_masters(time, data[handover.GATES[0]], data[handover.GATES[1]],
                                                  self.vdd, stop - span, min(stop, time[-1]),
                                                  search.ref_edges(stop)))
        f = measure.frequency(time, diff, stop - span, stop)
        inside = time >= stop - span
        self.amplitude = 0.5 * (diff[inside].max() - diff[inside].min())
        print(f"  {name}: band {band} vctrl {vctrl:.5f} V -> {f / 1e9:.7f} GHz, "
              f"{self.amplitude * 1e3:.0f} mV, master {master} tracking", flush=True)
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


class HandoverRun:
    """One run with REF edges at t = 0 and at ref, checked for one master tracking between them."""

    def __init__(self, name, vdd, band, gsel, vctrl, amplitude, ref):
        try:
            data = self.simulate(name, vdd, band, gsel, vctrl, amplitude, ref)
        except spice.SimulationError:
            log = spice.work_folder() / f"{name}.log"
            if not log.is_file() or "Timestep too small" not in log.read_text():
                raise
            print(f"  {name}: timestep too small, repeated with the n-th REF edge "
                  f"{RETRY_SHIFT * 1e12:.1f} ps times n later", flush=True)
            ref = ref + RETRY_SHIFT * np.arange(1, ref.size + 1)
            data = self.simulate(name, vdd, band, gsel, vctrl, amplitude, ref)
        starts = np.append(0.0, ref - handover.REF_EDGE / 2)
        time = data["x"]
        middles = starts + handover.REF_EDGE / 2
        masters = measure.tracking_masters(time, data[handover.GATES[0]], data[handover.GATES[1]], vdd,
                                           middles[0], ref[-1], middles)
        held = data["held_p"] - data["held_n"]
        inside = (time >= ref[0]) & (time <= ref[-1])
        self.ref = ref
        self.edges = measure.crossings(*tank(data))
        self.held_edges = handover.held_at_edges(time, held, ref)
        self.held = float(np.mean(held[inside]))
        print(f"  {name}: masters {''.join(masters)} in turn, held {self.held * 1e3:.1f} mV "
              f"(edges {self.held_edges.min() * 1e3:.1f} to {self.held_edges.max() * 1e3:.1f} mV)", flush=True)

    @staticmethod
    def simulate(name, vdd, band, gsel, vctrl, amplitude, ref):
        stop = ref[-1] + handover.REF_EDGE
        starts = np.append(0.0, ref - handover.REF_EDGE / 2)
        return handover.run(name, vdd, band, gsel, vctrl, stop, amplitude, save=SAVE, ref_starts=starts)


def main():
    vdd = spice.corner_vdd()
    folder = spice.work_folder()
    print(f"# open-loop handover at corner {spice.environment('SIGNOFF_CORNER')}, "
          f"fixed step {STEP_PS} ps", flush=True)

    # oscillator state between the first two REF edges
    print("oscillator state", flush=True)
    oscillator = Oscillator(vdd)
    band, vctrl, f_static, kvco, static_edges = oscillator_state(oscillator, vdd)
    gsel = search.gsel_for(kvco)
    amplitude = oscillator.amplitude
    print(f"band {band} vctrl {vctrl:.5f} V kvco {kvco / 1e6:.1f} MHz/V gsel {gsel} "
          f"amplitude {amplitude * 1e3:.0f} mV", flush=True)

    # Kpd at the gm input and the stable null at this tank amplitude
    print("running the phase-stepped detector transient", flush=True)
    gain = detector.measure_detector(folder, gsel, amplitude)
    kpd = gain["kpd"]
    null_deg, null_slope = handover.stable_null(np.degrees(gain["phases"]), gain["values"])
    held_limit = kpd * math.sin(math.radians(HELD_LIMIT_DEG))
    print(f"kpd {kpd:.3f} V/rad, stable null at {null_deg:.1f} deg of the drive, slope there "
          f"{null_slope:.3f} V/rad, held limit {held_limit * 1e3:.1f} mV", flush=True)

    # first run, REF edges on the drive's null in the last oscillator run's trajectory
    ref_delay = handover.plan_delay(static_edges, FIRST_EDGE, null_deg)
    ref = ref_delay + handover.REF_EDGE / 2 + T_REF * np.arange(WINDOW_PERIODS + 1)
    print(f"first handover run, REF delay {ref_delay * 1e9:.4f} ns", flush=True)
    run = HandoverRun("handover", vdd, band, gsel, vctrl, amplitude, ref)
    first_held = run.held

    # move each REF edge onto the null by the held voltage it produced
    # The open-loop tank drifts by up to a few hundred ppm while its bias networks settle,
    # so each edge is moved on its own, as the locked loop would move it.
    placements = 0
    while placements < PLACEMENT_RUNS:
        placements += 1
        ref = handover.placed_edges(run.ref, run.held_edges, null_slope, f_static)
        run = HandoverRun(f"handover_placed_{placements}", vdd, band, gsel, vctrl, amplitude, ref)
        if abs(run.held) <= kpd * math.sin(math.radians(PLACEMENT_AIM_DEG)):
            break

    # phase modulation over the placed window, whose edges a repeated run has moved
    ref = run.ref
    t0, t1 = ref[0], ref[-1]
    f_run = handover.periodic_frequency(run.edges, t0, WINDOW_PERIODS - 1)
    sampled = release.wrap(handover.tank_phase(run.edges, ref[:-1]) - null_deg)
    # the ping-pong detector can modulate the tank at any multiple of half the reference
    sidebands = measure.sidebands(run.edges, t0, t1, OFFSETS, grid=0.5 / T_REF)

    print("# phase modulation from the tank's zero crossings over "
          f"{WINDOW_PERIODS} reference periods, each REF edge placed from the slave's held voltage")
    figures = {
        "band": band,
        "gsel": gsel,
        "vctrl_v": vctrl,
        "kvco_mhz_per_v": kvco / 1e6,
        "amplitude_mv": amplitude * 1e3,
        "kpd_v_per_rad": kpd,
        "null_slope_v_per_rad": null_slope,
        "null_deg": null_deg,
        "static_ppm": measure.ppm_error(f_static, F_TARGET),
        "ferr_ppm": measure.ppm_error(f_run, F_TARGET),
        "first_held_mv": first_held * 1e3,
        "held_mv": run.held * 1e3,
        "held_limit_mv": held_limit * 1e3,
        "held_deg": math.degrees(math.asin(max(-1.0, min(1.0, run.held / kpd)))),
        "held_edge_max_mv": float(np.max(np.abs(run.held_edges))) * 1e3,
        "phase_from_drive_null_deg": float(np.mean(sampled)),
        "phase_spread_deg": float(np.ptp(release.wrap(sampled - sampled[0]))),
        "placement_runs": placements,
        "ho_pm20_dbc": sidebands[20e6],
        "ho_pm40_dbc": sidebands[40e6],
        "ho_pm80_dbc": sidebands[80e6],
        "tstep_ps": STEP_PS,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    side = float(np.max(np.abs(sampled)))
    if side >= SIDE_LIMIT_DEG:
        raise measure.MeasurementError(
            f"a placed REF edge meets the tank {side:.1f} deg from the detector run's stable null, "
            "on the unstable null's side")
    if abs(run.held) > held_limit:
        raise measure.MeasurementError(
            f"mean held voltage {run.held * 1e3:.1f} mV over the window is beyond Kpd sin "
            f"{HELD_LIMIT_DEG:.0f} deg ({held_limit * 1e3:.1f} mV): the sample is off the null")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"handover failed: {error}", file=sys.stderr)
        sys.exit(1)
