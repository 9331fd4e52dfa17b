"""Tests of the real-number loop model and its jitter measurement."""

import math
from pathlib import Path

import numpy as np
import pytest

from frolock import detector, model, spice
from frolock.design import F_REF, F_TARGET

CASES = Path(__file__).parent / "cases"
CARRIER = 2 * math.pi * F_TARGET
KVCO = 80e6


def figures(**changes):
    """Loop figures near the typical corner's, tank at 2.4 GHz at 0.65 V."""
    values = dict(kpd=0.40, delay=3.6e-9, gm=5e-6, current_limit=2e-6, r=20e3, c1=9.1e-12,
                  c2=0.285e-12, vctrl_points=np.array([0.55, 0.65, 0.75]),
                  f_points=F_TARGET + KVCO * np.array([-0.1, 0.0, 0.1]), threshold=0.1565)
    values.update(changes)
    return model.Figures(**values)


def random_walk_jitter(step, band=model.JITTER_BAND, period=1 / F_REF):
    """Jitter (s) of a discrete random walk of rms step per period over the band.

    Its one-sided density is step^2 T / (2 sin^2(pi f T)), whose integral is
    step^2 / (2 pi) (cot(pi f1 T) - cot(pi f2 T))."""
    low, high = (math.pi * f * period for f in band)
    return math.sqrt(step ** 2 / (2 * math.pi) * (1 / math.tan(low) - 1 / math.tan(high))) / CARRIER


def test_white_phase_gives_its_jitter():
    print("integrating white phase of known variance")
    sigma = 2e-3
    phase = np.random.default_rng(3).normal(0.0, sigma, model.JITTER_SEGMENT * 8)
    expected = math.sqrt(2 * sigma ** 2 / F_REF * (model.JITTER_BAND[1] - model.JITTER_BAND[0])) / CARRIER
    assert model.integrated_jitter(phase) * 1e12 == pytest.approx(expected * 1e12, rel=0.03, abs=0)
    assert model.integrated_jitter(2 * phase) * 1e12 == pytest.approx(2 * expected * 1e12, rel=0.03, abs=0)


def test_random_walk_gives_its_jitter():
    print("integrating a 1/f^2 random walk of known step")
    step = 1e-3
    phase = np.cumsum(np.random.default_rng(5).normal(0.0, step, model.JITTER_SEGMENT * 32))
    measured = model.integrated_jitter(phase) * 1e12
    assert measured == pytest.approx(random_walk_jitter(step) * 1e12, rel=0.04, abs=0)
    assert not measured == pytest.approx(random_walk_jitter(step * math.sqrt(2)) * 1e12, rel=0.1, abs=0)


def test_jitter_band_needs_bins_below_its_edge():
    print("asking for a band edge under three bins")
    with pytest.raises(model.ModelError):
        model.integrated_jitter(np.zeros(4096), segment=1024)
    with pytest.raises(model.ModelError):
        model.integrated_jitter(np.zeros(100))
    with pytest.raises(model.ModelError):
        model.integrated_jitter(np.full(model.JITTER_SEGMENT, np.nan))


def test_missing_and_garbled_outputs_fail(tmp_path):
    print("reading missing and garbled model outputs")
    with pytest.raises(model.ModelError):
        model.read_trace(tmp_path / "absent.trace")
    with pytest.raises(model.ModelError):
        model.read_trace(CASES / "model_trace_garbled.txt")
    with pytest.raises(model.ModelError):
        model.parse_output((CASES / "model_output_garbled.txt").read_text())
    with pytest.raises(model.ModelError):
        model.parse_output("substeps = 1\nrelease_edge = 2\nedges = 64\n")


def test_table_must_rise():
    print("checking the f(vctrl) table")
    with pytest.raises(model.ModelError):
        model.check_figures(figures(f_points=F_TARGET + KVCO * np.array([0.1, 0.0, -0.1])))
    with pytest.raises(model.ModelError):
        model.check_figures(figures(vctrl_points=np.array([0.55, 0.65])))
    assert model.vctrl_at(figures(), F_TARGET + KVCO * 0.05) == pytest.approx(0.70)
    assert model.vctrl_at(figures(), F_TARGET - KVCO * 0.2) == pytest.approx(0.45)


def test_filter_follows_a_clamped_current(tmp_path):
    print("releasing into a clamped current with the tank's phase held still")
    limit, r, c1, c2 = 1e-6, 20e3, 9.1e-12, 0.285e-12
    # A flat table keeps the phase at 90 degrees, so gm stays at its limit, sinking current
    flat = figures(gm=1.0, current_limit=limit, f_points=F_TARGET + np.array([-1e-3, 0.0, 1e-3]))
    result = model.release_run(flat, tmp_path, "clamped", 0.65, 90.0)
    assert result["waited"] == 0
    total, tau = c1 + c2, r * c1 * c2 / (c1 + c2)
    time = np.arange(result["vctrl"].size) / F_REF
    expected = 0.65 - limit * time / total - c1 / total * limit * r * c1 / total * (1 - np.exp(-time / tau))
    assert np.allclose(result["vctrl"], expected, rtol=0, atol=1e-8)


def test_tank_ahead_pulls_vctrl_down(tmp_path):
    print("releasing with the tank ahead and behind the reference")
    ahead = model.release_run(figures(), tmp_path, "ahead", 0.65, 60.0)
    behind = model.release_run(figures(), tmp_path, "behind", 0.65, -60.0)
    assert ahead["vctrl"][2] < 0.65 < behind["vctrl"][2]
    for result in (ahead, behind):
        assert result["ferr_ppm"] < 1.0
        assert result["vctrl_settled"] == pytest.approx(0.65, abs=1e-4)
        assert result["lock_cycles"] is not None and result["lock_cycles"] < 30


def test_guard_waits_for_the_threshold(tmp_path):
    print("requesting a release at the stable null with a known drift")
    error = 0.5e6
    loop = figures()
    result = model.release_run(loop, tmp_path, "wait", model.vctrl_at(loop, F_TARGET + error), 0.0)
    drift = 360.0 * error / F_REF
    edges = math.ceil(math.degrees(math.asin(loop.threshold / loop.kpd)) / drift)
    assert result["waited"] == edges
    assert result["release_phase_deg"] == pytest.approx(edges * drift, abs=0.05)


def test_noise_steps_follow_the_densities(tmp_path):
    print("checking the model's noise steps against the densities")
    # gm of a femtosiemens leaves the loop open, so the VCO phase walks freely
    loop = figures(gm=1e-15, inband_dbc=-110.0, vco_dbc=-100.0)
    values, trace = model.run(loop, tmp_path, "walk", 0.65, 0.0, 8192, start_released=True, substeps=1)
    walk = 2 * math.pi * model.VCO_OFFSET * math.sqrt(1e-10 / F_REF)
    assert values["sigma_vco_rad"] == pytest.approx(walk, rel=1e-6)
    assert values["sigma_inband_rad"] == pytest.approx(math.sqrt(1e-11 * F_REF), rel=1e-6)
    assert np.std(np.diff(trace["phase"])) == pytest.approx(walk, rel=0.05)


def test_jitter_run_needs_noise(tmp_path):
    print("asking for jitter without noise densities")
    with pytest.raises(model.ModelError):
        model.jitter(figures(), tmp_path, "quiet")


def test_lock_sweep_counts_misses(tmp_path):
    print("sweeping request phases on a sound loop and on one without its zero")
    sound = model.lock_sweep(figures(), tmp_path, lambda e: model.vctrl_at(figures(), F_TARGET + e),
                             0.73e6, phases=8)
    assert len(sound) == 16 and all(result["locked"] for result in sound)
    assert any(result["waited"] > 0 for result in sound)
    weak = figures(r=2e3)
    broken = model.lock_sweep(weak, tmp_path, lambda e: model.vctrl_at(weak, F_TARGET + e), 0.73e6, phases=8)
    assert sum(result["locked"] for result in broken) < 8


def test_current_limits_need_saturation():
    print("reading gm's current limits from sweeps")
    drive = np.linspace(-0.6, 0.6, 121)
    positive, negative = detector.current_limits(drive, 2e-6 * np.tanh(drive / 0.1))
    assert positive == pytest.approx(2e-6, rel=1e-3)
    assert negative == pytest.approx(-2e-6, rel=1e-3)
    with pytest.raises(spice.SimulationError):
        detector.current_limits(drive, 5e-6 * drive)
    with pytest.raises(spice.SimulationError):
        detector.current_limits(drive, -2e-6 * np.tanh(drive / 0.1))


def test_sweep_summary_picks_the_worst_in_either_order():
    print("summarising a sweep with unequal errors in both orders")
    good = {"released": True, "waited": 0, "ferr_ppm": 1.5, "locked": True}
    bad = {"released": True, "waited": 3, "ferr_ppm": 14.2, "locked": False}
    never = {"released": False, "waited": None, "ferr_ppm": None, "locked": False}
    for results in ([good, bad, never], [never, bad, good]):
        summary = model.sweep_summary(results)
        assert summary["worst_ferr_ppm"] == 14.2
        assert (summary["requests"], summary["waits"], summary["misses"]) == (3, 1, 2)
        assert summary["lock_fraction"] == pytest.approx(1 / 3)
    with pytest.raises(model.ModelError):
        model.sweep_summary([])


def test_symmetric_limit_takes_the_smaller_in_either_order():
    print("taking gm's smaller limit")
    assert detector.symmetric_limit(2.2e-6, -1.9e-6) == 1.9e-6
    assert detector.symmetric_limit(1.9e-6, -2.2e-6) == 1.9e-6
    with pytest.raises(spice.SimulationError):
        detector.symmetric_limit(-1e-6, -2e-6)


def test_model_needs_a_folder_outside_signoff(tmp_path, monkeypatch):
    print("running the model with no folder and no SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SimulationError):
        model.release_run(figures(), None, "nowhere", 0.65, 60.0)
