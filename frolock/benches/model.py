"""Jitter and lock sweep of the real-number loop model from this corner's block runs."""

import resource
import sys

import numpy as np

from frolock import detector, isf, loopgain, measure, model, search, spice
from frolock.benches import pn_inband, pn_vco
from frolock.design import F_TARGET, GUARD_THRESHOLD_FRACTION, STEP_PS, T_REF

# Worst case of the start-error budget: preset, counter, divider power-down and release kick
START_ERROR = 0.73e6
PHASES = 48
# The release transient moves vctrl by up to about 50 mV, so the table spans 60 mV either side
TABLE_OFFSETS = (-0.06, -0.03, 0.03, 0.06)


def frequency_table(vdd, state):
    """f(vctrl) at the frozen band: the state's own point and oscillator runs around it."""
    points = {state.vctrl: state.f_search}
    for offset in TABLE_OFFSETS:
        vctrl = state.vctrl + offset
        points[vctrl] = search.vco_count(f"table_{len(points)}", vdd, state.band, vctrl)
    vctrl = np.array(sorted(points))
    f = np.array([points[v] for v in vctrl])
    if np.any(np.diff(f) <= 0):
        raise measure.MeasurementError("the tank frequency does not rise with vctrl at the frozen band")
    return vctrl, f


def sweep_lines(results):
    """Comment lines for every request that missed lock or waited for the guard."""
    lines = []
    for result in results:
        where = (f"phase {result['request_phase_deg']:.1f} deg, start error "
                 f"{result['start_error_hz'] / 1e6:+.2f} MHz")
        if not result["released"]:
            lines.append(f"# miss: {where}, never released within {model.MAX_WAIT} edges")
            continue
        if result["waited"] > 0:
            lines.append(f"# wait: {where}, {result['waited']} edges, released "
                         f"{result['release_phase_deg']:.1f} deg from the stable null")
        if not result["locked"]:
            lines.append(f"# miss: {where}, {result['ferr_ppm']:.1f} ppm")
    return lines


def main():
    folder = spice.work_folder()
    vdd = spice.corner_vdd()
    temperature = float(spice.environment("SIGNOFF_TEMP"))
    corner = spice.environment("SIGNOFF_CORNER")
    print(f"model: block runs at corner {corner}, fixed step {STEP_PS} ps", flush=True)

    # Frozen state and the f(vctrl) table at its band
    state = detector.oscillator_state()
    print("running the f(vctrl) table", flush=True)
    vctrl_points, f_points = frequency_table(vdd, state)

    # Detector, gm and filter at the frozen gsel
    print("running the phase-stepped detector transient", flush=True)
    gain = detector.measure_detector(folder, state.gsel, state.amplitude)
    print("running the gm sweeps", flush=True)
    gm = detector.measure_gm(folder, state.gsel, gain["common_mode"])
    limit_positive, limit_negative = detector.measure_gm_limit(folder, state.gsel, gain["common_mode"],
                                                               state.vctrl)
    print("running the .ac of the loop filter with every load on vctrl", flush=True)
    r, c1, c2, _ = detector.measure_load(folder, state.vctrl, state.preset, state.gsel, gain["common_mode"])

    # Noise densities from the pn_inband and pn_vco computations
    inband = pn_inband.inband_noise(folder, state, gain, temperature)
    print("running the VCO noise runs at the same state", flush=True)
    vco = pn_vco.vco_noise(folder / "vco_noise", vdd, (state.band, state.vctrl))
    vco_dbc = isf.dbc(vco["total"])

    figures = model.Figures(
        kpd=gain["kpd"], delay=gain["delay"], gm=gm,
        current_limit=detector.symmetric_limit(limit_positive, limit_negative),
        r=r, c1=c1, c2=c2, vctrl_points=vctrl_points, f_points=f_points,
        threshold=GUARD_THRESHOLD_FRACTION * vdd, inband_dbc=inband["l100k_dbc"], vco_dbc=vco_dbc)
    lock_vctrl = model.vctrl_at(figures, F_TARGET)
    if not vctrl_points[0] < lock_vctrl < vctrl_points[-1]:
        raise measure.MeasurementError(f"2.4 GHz lies outside the table, at {lock_vctrl:.4f} V")
    segment = int(np.searchsorted(vctrl_points, lock_vctrl)) - 1
    kvco = (f_points[segment + 1] - f_points[segment]) / (vctrl_points[segment + 1] - vctrl_points[segment])
    crossover, margin = loopgain.SampledLoop(figures.kpd, gm, r, c1, c2, kvco, T_REF, figures.delay).margin()

    # Jitter of a long locked run with both noise sources
    print("running the model's locked run with noise", flush=True)
    jitter = model.jitter(figures, folder, "jitter")

    # Lock sweep over request phases from this corner's guard threshold, noiseless
    print(f"running the model's lock sweep, {PHASES} request phases, start error "
          f"+/-{START_ERROR / 1e6:.2f} MHz", flush=True)
    quiet = model.Figures(**{**figures.__dict__, "inband_dbc": None, "vco_dbc": None})
    results = model.lock_sweep(quiet, folder, lambda error: model.vctrl_at(quiet, F_TARGET + error),
                               START_ERROR, PHASES)
    summary = model.sweep_summary(results)
    settled = [result["vctrl_settled"] for result in results if result["locked"]]

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print("# jitter_ps from the real-number model with this corner's block figures: in-band "
          "density white, VCO density as 1/f^2, both estimates from .noise")
    print("# the model carries no handover sidebands at 20, 40 and 80 MHz; the loop bench reads them")
    for line in sweep_lines(results):
        print(line)
    figures_printed = {
        "band": state.band,
        "gsel": state.gsel,
        "amp_mv": state.amplitude * 1e3,
        "kpd_v_per_rad": figures.kpd,
        "delay_ns": figures.delay * 1e9,
        "gm_us": gm * 1e6,
        "limit_pos_ua": limit_positive * 1e6,
        "limit_neg_ua": limit_negative * 1e6,
        "r_kohm": r / 1e3,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "kvco_mhz_per_v": kvco / 1e6,
        "kvco_state_mhz_per_v": state.kvco / 1e6,
        "lock_vctrl_v": lock_vctrl,
        "threshold_mv": figures.threshold * 1e3,
        "fc_mhz": crossover / 1e6,
        "pm_deg": margin,
        "inband_dbc": figures.inband_dbc,
        "vco_dbc": vco_dbc,
        "vco_amp_mv": vco["amplitude"] * 1e3,
        "jitter_ps": jitter * 1e12,
        "sweep_requests": summary["requests"],
        "sweep_waits": summary["waits"],
        "sweep_misses": summary["misses"],
        "lock_fraction": summary["lock_fraction"],
        "tstep_ps": STEP_PS,
        "cpu_s": cpu,
    }
    if summary["worst_ferr_ppm"] is not None:
        figures_printed["worst_ferr_ppm"] = summary["worst_ferr_ppm"]
    if settled:
        figures_printed["vctrl_settled_v"] = float(np.mean(settled))
    for name, value in figures_printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, model.ModelError, isf.IsfError,
            ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
