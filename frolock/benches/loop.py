"""Whole-loop lock from the frozen band-select state, released by the release guard."""

import sys

import numpy as np

from frolock import cosim, detector, measure, model, release, search, spice
from frolock.design import F_TARGET, GUARD_THRESHOLD_FRACTION, T_REF

# Every whole-circuit run here keeps the divider powered down from t = 0, as band_select does
# in manual mode, so the runs that plan the release share the lock run's history.
FROZEN_SETTLED = 14e-9
FROZEN_STOP = 32e-9
EARLIEST_EDGE = 34e-9
# The slave's held value is read this long before the REF edge at which the guard decides
HELD_READ = 0.5e-9
# The REF source's edge is 200 ps long and the detector's phase is taken at its middle
REF_RISE = 200e-12
GUARD_MARGIN_DEG = 4.0
AIM_RUNS = 3
AIM_TRUST = 0.85
SPARE_CYCLES = 2
WINDOW = (30, 50)
MODULATIONS = (20e6, 40e6, 80e6)


def vco_table(frozen, vdd, vctrl_frozen, f_frozen):
    """f(vctrl) at the frozen band from the search's own counts, moved onto the frozen run.

    The counts run with the divider on and place each preset code on the DAC's ideal line,
    so the table is shifted by what the frozen run shows at the frozen preset: its vctrl,
    read at the filter, and its frequency with the divider powered down."""
    counts = {code: f for _, band, code, f in frozen.counts if band == frozen.band}
    if frozen.preset not in counts or len(counts) < 2:
        raise measure.MeasurementError("the search counted fewer than two presets at the frozen band")
    volts_offset = vctrl_frozen - search.preset_volts(frozen.preset, vdd)
    f_offset = f_frozen - counts[frozen.preset]
    codes = sorted(counts)
    vctrl = np.array([search.preset_volts(code, vdd) + volts_offset for code in codes])
    f = np.array([counts[code] + f_offset for code in codes])
    if np.any(np.diff(f) <= 0):
        raise measure.MeasurementError("the counts at the frozen band do not rise with the preset")
    return vctrl, f


def main():
    vdd = spice.corner_vdd()
    folder = spice.work_folder()
    frozen = search.frozen_state(vdd)

    # frozen state with the divider powered down and the preset held
    print("frozen run", flush=True)
    data = search.run_top("frozen", vdd, frozen.band, frozen.preset, frozen.gsel,
                          div_en=False, tstop=FROZEN_STOP,
                          save=("outp", "outn", "vctrl") + search.TOP_GATES)
    time, diff = search.tank(data)
    settled = FROZEN_SETTLED
    masters = measure.tracking_masters(time, *(data[gate] for gate in search.TOP_GATES), vdd, settled,
                                       min(FROZEN_STOP, time[-1]), search.ref_edges(FROZEN_STOP))
    print(f"  masters tracking in turn: {' '.join(masters)}", flush=True)
    vctrl_frozen = float(np.mean(data["vctrl"][time >= settled]))
    f_frozen = measure.frequency(time, diff, settled, FROZEN_STOP)
    start_error = f_frozen - search.F_TARGET
    amplitude = measure.amplitude(time, diff, settled, FROZEN_STOP)
    edges = measure.crossings(time, diff)

    # detector curve, Kpd and nulls at this corner's own tank amplitude
    print("phase-stepped detector run", flush=True)
    curve = detector.measure_detector(folder, frozen.gsel, amplitude)
    stable, unstable = release.detector_nulls(curve["phases"], curve["values"])
    kpd = curve["kpd"]
    guard = release.guard_angle(GUARD_THRESHOLD_FRACTION * vdd, kpd)

    # aim a first sample at the unstable null, where the held voltage is steepest, then place
    # the null from the held value that the circuit itself shows there
    # The detector run drives the sampler through 100 ohm, which puts its curve about 13 degrees
    # off the tank's own phase at ss_cold, and a sample near the curve's peak places the null poorly.
    # A sample near the curve's peak only shows the side of the null, so it moves the aim by at
    # most asin(AIM_TRUST) and the next run samples again.
    span = unstable - stable
    aim_edges = edges
    for attempt in range(1, AIM_RUNS + 1):
        ref_delay, sample_edge, target = release.plan_request(
            aim_edges, f_frozen, unstable, start_error, 0.0, EARLIEST_EDGE)
        print(f"aiming run {attempt}: REF delay {ref_delay * 1e9:.3f} ns", flush=True)
        data = search.run_top(f"aim_{attempt}", vdd, frozen.band, frozen.preset, frozen.gsel,
                              div_en=False, tstop=sample_edge + T_REF,
                              ref_delay=(ref_delay - REF_RISE / 2) % T_REF,
                              save=("outp", "outn", "xdut.held_p", "xdut.held_n"))
        held = np.interp(sample_edge + T_REF - HELD_READ, data["x"], data["xdut.held_p"] - data["xdut.held_n"])
        aim_edges = measure.crossings(*search.tank(data))
        trusted = abs(held) < AIM_TRUST * kpd
        limited = float(np.clip(held, -AIM_TRUST * kpd, AIM_TRUST * kpd))
        unstable = release.corrected_unstable(release.tank_phase(aim_edges, f_frozen, sample_edge), limited, kpd)
        print(f"  held {held * 1e3:.1f} mV, unstable null at {unstable:.1f} deg"
              + ("" if trusted else ", near the curve's peak"), flush=True)
        if trusted:
            break
    else:
        raise measure.MeasurementError(f"no aiming sample in {AIM_RUNS} runs came near the unstable null")
    ref_delay, sample_edge, target = release.plan_request(
        aim_edges, f_frozen, unstable, start_error, guard + GUARD_MARGIN_DEG, EARLIEST_EDGE)

    # band_select's own logic in manual mode requests the release at the sample edge, its
    # second REF edge after reset, so that the guard decides on a sample just beyond its threshold
    ref_delay = (ref_delay - REF_RISE / 2) % T_REF
    logic = cosim.plan(frozen.band, frozen.preset, frozen.gsel, frozen.f_search <= F_TARGET, sample_edge)
    cosim.compile_logic(folder, logic)
    stop = sample_edge + (WINDOW[1] + SPARE_CYCLES) * T_REF
    print(f"loop run: sample at {sample_edge * 1e9:.3f} ns, rst_n released at "
          f"{logic.reset_release * 1e9:.3f} ns, REF delay {ref_delay * 1e9:.3f} ns", flush=True)
    save = ("outp", "outn", "vctrl", "ref", "xdut.preset_tie")
    log = spice.run(search.top_deck("loop", vdd, frozen.band, frozen.preset, frozen.gsel, div_en=False,
                                    tstop=stop, ref_delay=ref_delay, logic=logic, save=save), folder, "loop")
    cosim.check_log((folder / "loop.log").read_text())
    cosim.check_pins(spice.prints(log), logic, vdd)
    data = spice.read_wrdata(folder / "loop.txt", list(save))
    logic_data = spice.read_wrdata(folder / "loop_logic.txt", list(cosim.SAVE))
    acted = cosim.evidence(logic_data["x"], logic_data, vdd, logic)
    request = acted.request
    time, diff = search.tank(data)
    vctrl = data["vctrl"]
    edges = measure.crossings(time, diff)

    # REF edge at which the guard opened the tie
    ties = measure.crossings(time, data["xdut.preset_tie"], rising=False, level=vdd / 2)
    ties = ties[ties > request]
    if ties.size == 0:
        raise measure.MeasurementError("the release guard never opened the preset tie")
    ref_edges = measure.crossings(time, data["ref"], level=vdd / 2)
    release_edge = ref_edges[ref_edges <= ties[0]][-1]
    if release_edge <= acted.request_edge + T_REF / 2:
        raise measure.MeasurementError("the guard opened the tie at the request's own REF edge")
    waited = int(np.sum((ref_edges > request) & (ref_edges < release_edge)))
    t0 = release_edge + WINDOW[0] * T_REF
    t1 = release_edge + WINDOW[1] * T_REF
    if t1 > time[-1]:
        raise measure.MeasurementError(f"the guard waited {waited} cycles, beyond the run's spare cycles")

    # mean frequency, ripple and tank modulation over cycles 30 to 50
    f = measure.frequency(time, diff, t0, t1)
    ripple = {f_mod: abs(measure.tone(time, vctrl, f_mod, t0, t1)) for f_mod in MODULATIONS}
    # the ping-pong detector can modulate the tank at any multiple of half the reference
    sidebands = measure.sidebands(edges, t0, t1, MODULATIONS, grid=0.5 / T_REF)
    locked = (time >= t0) & (time <= t1)
    locked_amplitude = measure.amplitude(time, diff, t0, t1)

    # phases of the deciding sample and of the first loop sample against the loop's own null
    lock_edges = release_edge + T_REF * np.arange(40, 50)
    lock_phase = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(
        [release.tank_phase(edges, f, t) for t in lock_edges])))))
    loop_unstable = lock_phase + span
    decided = release.tank_phase(edges, f_frozen, release_edge - T_REF)
    first = release.tank_phase(edges, f_frozen, release_edge)

    print("# frequencies from interpolated zero crossings of the tank, fixed step "
          f"{search.STEP_PS} ps; spur is an estimate from the vctrl ripple")
    figures = {
        "band": frozen.band,
        "preset": frozen.preset,
        "gsel": frozen.gsel,
        "kvco_mhz_per_v": frozen.kvco / 1e6,
        "preset_step_mhz": frozen.kvco * (search.preset_volts(1, vdd) - search.preset_volts(0, vdd)) / 1e6,
        "start_error_mhz": start_error / 1e6,
        "search_counts": len(frozen.counts),
        "amp_frozen_mv": amplitude * 1e3,
        "kpd_v_per_rad": kpd,
        "null_error_deg": release.wrap(loop_unstable - unstable),
        "guard_angle_deg": guard,
        "planned_from_unstable_deg": abs(release.wrap(target - unstable)),
        "waited_cycles": waited,
        **acted.figures(),
        "released_from_unstable_deg": abs(release.wrap(decided - loop_unstable)),
        "first_sample_from_unstable_deg": abs(release.wrap(first - loop_unstable)),
        "lock_phase_deg": release.wrap(lock_phase),
        "ferr_ppm": abs(measure.ppm_error(f, search.F_TARGET)),
        "ferr_signed_ppm": measure.ppm_error(f, search.F_TARGET),
        "spur_dbc": measure.spur_from_ripple(ripple[40e6], frozen.kvco, 40e6),
        "spur20_dbc": measure.spur_from_ripple(ripple[20e6], frozen.kvco, 20e6),
        "ripple40_mv": ripple[40e6] * 1e3,
        "pm20_dbc": sidebands[20e6],
        "pm40_dbc": sidebands[40e6],
        "pm80_dbc": sidebands[80e6],
        "amp_mv": locked_amplitude * 1e3,
        "kpd_lock_v_per_rad": kpd * locked_amplitude / amplitude,
        "vctrl_v": float(np.mean(vctrl[locked])),
        "tstep_ps": search.STEP_PS,
    }
    settling = measure.settling_cycle(
        measure.period_frequencies(edges, release_edge, T_REF, WINDOW[1]), F_TARGET, model.SETTLED_PPM)
    if settling is not None:
        figures["lock_cycles"] = settling
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if settling is None:
        print(f"# the tank is not within {model.SETTLED_PPM:g} ppm in every period up to cycle {WINDOW[1]}")

    # model with this corner's own block figures, released at the loop's own request phase
    print("model of the loop from this corner's block runs", flush=True)
    table_vctrl, table_f = vco_table(frozen, vdd, vctrl_frozen, f_frozen)
    gm = detector.measure_gm(folder, frozen.gsel, curve["common_mode"])
    limit_positive, limit_negative = detector.measure_gm_limit(folder, frozen.gsel, curve["common_mode"],
                                                               vctrl_frozen)
    r, c1, c2, _ = detector.measure_load(folder, vctrl_frozen, frozen.preset, frozen.gsel, curve["common_mode"])
    loop_model = model.Figures(kpd=kpd, delay=curve["delay"], gm=gm,
                               current_limit=detector.symmetric_limit(limit_positive, limit_negative),
                               r=r, c1=c1, c2=c2,
                               vctrl_points=table_vctrl, f_points=table_f,
                               threshold=GUARD_THRESHOLD_FRACTION * vdd)
    requested = float(release.wrap(release.tank_phase(edges, f_frozen, sample_edge) - lock_phase))
    predicted = model.release_run(loop_model, folder, "model_release", vctrl_frozen, requested)
    if not predicted["released"]:
        raise measure.MeasurementError("the model's guard never released at the loop's own request phase")
    agreement = {
        "vctrl_frozen_v": vctrl_frozen,
        "request_phase_deg": requested,
        "model_waited_cycles": predicted["waited"],
        "model_ferr_ppm": abs(predicted["ferr_ppm"]),
        "model_vctrl_v": predicted["vctrl_settled"],
        "vctrl_err_mv": abs(predicted["vctrl_settled"] - figures["vctrl_v"]) * 1e3,
    }
    if predicted["lock_cycles"] is not None:
        agreement["model_lock_cycles"] = predicted["lock_cycles"]
    print("# model: settled vctrl and lock time beside the transistors'; the handover sidebands "
          "are not in the model")
    for name, value in agreement.items():
        print(f"{name} = {value:.6g}")
    if predicted["lock_cycles"] is None:
        print(f"# the model is not within {model.SETTLED_PPM:g} ppm in every period up to cycle {WINDOW[1]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, model.ModelError, cosim.LogicError) as error:
        print(f"loop failed: {error}", file=sys.stderr)
        sys.exit(1)
