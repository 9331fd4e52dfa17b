"""Tests of the impulse sensitivity post-processing."""

import math

import numpy as np
import pytest

from frolock import isf

FREQUENCY = 2.4e9
PERIOD = 1.0 / FREQUENCY
STEP = 0.5e-12
CHARGE = 20e-15


def injected_sine(gain, injections, shape=math.cos):
    """Sine whose phase jumps by gain * shape(phase) at every injection."""
    t = np.arange(0.0, injections[-1] + 4e-9, STEP)
    theta = 2.0 * math.pi * FREQUENCY * t
    jumps = []
    for time in injections:
        phase_before = np.interp(time, t, theta)
        jump = gain * shape(phase_before)
        theta[t >= time] += jump
        jumps.append(jump)
    return t, np.sin(theta), np.array(jumps)


def spread_injections(count=32):
    spacing = 10 * PERIOD + PERIOD / count
    return 1e-9 + spacing * np.arange(count) + 0.123 * PERIOD


def test_steps_follow_a_cosine_sensitivity():
    print("recovering a cosine ISF from 32 injections")
    injections = spread_injections()
    t, v, jumps = injected_sine(0.01, injections)
    phases, steps, period = isf.phase_steps(t, v, injections, guard=1e-9)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert np.allclose(steps, jumps, atol=2e-5)
    assert np.allclose(steps, 0.01 * np.cos(phases), atol=2e-5)


def test_charge_at_rising_crossing_advances_phase():
    print("checking the sign of the step at the rising crossing")
    injections = (5.02 + 10 * np.arange(4)) * PERIOD
    t, v, _ = injected_sine(0.02, injections)
    phases, steps, _ = isf.phase_steps(t, v, injections, guard=1e-9)
    assert np.all(np.minimum(phases, 2 * math.pi - phases) < 0.2)
    assert np.all(steps > 0.019)


def test_rms_of_a_cosine_and_its_scale():
    print("checking the rms of a known sensitivity")
    phases = np.linspace(0.0, 2.0 * math.pi, 32, endpoint=False)
    steps = 0.01 * np.cos(phases)
    rms = isf.sensitivity_rms(phases, steps, CHARGE)
    assert rms == pytest.approx(0.01 / CHARGE / math.sqrt(2.0), rel=0.01)
    assert isf.sensitivity_rms(phases, 2 * steps, CHARGE) == pytest.approx(2 * rms, rel=1e-9)


def test_rms_weights_uneven_phases_by_span():
    print("checking that crowded phases do not bias the rms")
    crowded = np.concatenate([np.linspace(0.0, 1.0, 40), np.linspace(1.2, 2 * math.pi - 0.2, 20)])
    rms = isf.sensitivity_rms(crowded, 0.01 * np.cos(crowded), CHARGE)
    assert rms == pytest.approx(0.01 / CHARGE / math.sqrt(2.0), rel=0.03)


def test_phase_noise_of_a_known_case():
    print("checking the phase-noise formula against a hand value")
    # 1e11 rad/C, 1e-22 A^2/Hz at 1 MHz: 1e22 * 1e-22 / (2 * (2 pi 1e6)^2)
    value = isf.phase_noise(1e11, 1e-22, 1e6)
    assert value == pytest.approx(1.0 / (2.0 * (2.0 * math.pi * 1e6) ** 2), rel=1e-12)
    assert isf.dbc(value) == pytest.approx(-138.974, abs=0.01)
    assert isf.phase_noise(2e11, 1e-22, 1e6) == pytest.approx(4 * value)
    assert isf.phase_noise(1e11, 1e-22, 2e6) == pytest.approx(value / 4)


def test_garbled_inputs_fail():
    print("checking that missing and garbled inputs fail")
    phases = np.linspace(0.0, 2.0 * math.pi, 32, endpoint=False)
    with pytest.raises(isf.IsfError):
        isf.sensitivity_rms(phases, np.full(31, 0.01), CHARGE)
    with pytest.raises(isf.IsfError):
        isf.sensitivity_rms(phases, np.where(phases > 3, np.nan, 0.01), CHARGE)
    with pytest.raises(isf.IsfError):
        isf.sensitivity_rms([], [], CHARGE)
    with pytest.raises(isf.IsfError):
        isf.sensitivity_rms(phases[:16], np.full(16, 0.01), CHARGE)
    with pytest.raises(isf.IsfError):
        isf.dbc(0.0)
    t = np.arange(0.0, 5e-9, STEP)
    with pytest.raises(isf.IsfError):
        isf.phase_steps(t, np.zeros_like(t), [1e-9, 3e-9], guard=0.5e-9)
    with pytest.raises(isf.IsfError):
        isf.phase_steps(t, np.sin(2 * math.pi * FREQUENCY * t), [3e-9, 1e-9], guard=0.5e-9)


def test_mean_and_second_harmonic_of_a_known_sensitivity():
    print("checking the mean and the 2f0 component of a known sensitivity")
    phases = np.linspace(0.0, 2.0 * math.pi, 32, endpoint=False) + 0.05
    steps = 0.003 + 0.01 * np.cos(2 * phases + 0.4)
    assert isf.sensitivity_mean(phases, steps, CHARGE) == pytest.approx(0.003 / CHARGE, rel=0.01)
    assert isf.sensitivity_mean(phases, -steps, CHARGE) == pytest.approx(-0.003 / CHARGE, rel=0.01)
    assert isf.sensitivity_harmonic(phases, steps, CHARGE, 2) == pytest.approx(0.01 / CHARGE, rel=0.02)
    assert isf.sensitivity_harmonic(phases, steps, CHARGE, 1) < 0.0005 / CHARGE
    with pytest.raises(isf.IsfError):
        isf.sensitivity_harmonic(phases, steps, CHARGE, 0)


def test_baseband_and_harmonic_terms_against_the_white_formula():
    print("checking the folding factors of the mean and harmonic terms")
    white = isf.phase_noise(1e11, 1e-22, 1e6)
    assert isf.phase_noise_baseband(-1e11, 1e-22, 1e6) == pytest.approx(white, rel=1e-12)
    assert isf.phase_noise_harmonic(1e11, 1e-22, 1e6) == pytest.approx(white / 2, rel=1e-12)
    assert isf.phase_noise_harmonic(2e11, 1e-22, 1e6) == pytest.approx(2 * white, rel=1e-12)


def test_normalised_rms_of_the_first_cut():
    print("checking the rms ISF scaling against the first cut's figures")
    assert isf.normalised_rms(9.69e11, 2.2e-12, 0.663) == pytest.approx(1.413, abs=0.002)
    with pytest.raises(isf.IsfError):
        isf.normalised_rms(9.69e11, 0.0, 0.663)
    with pytest.raises(isf.IsfError):
        isf.normalised_rms(-1.0, 2.2e-12, 0.663)


def test_injection_times_step_through_the_cycle():
    print("checking that the injections cover the cycle evenly")
    times = isf.injection_times(PERIOD, 24, 12, 6e-9)
    offsets = np.sort(np.mod(times - 6e-9, PERIOD) / PERIOD)
    assert np.allclose(np.diff(offsets), 1 / 24, atol=1e-9)
    assert np.all(np.diff(times) > 12 * PERIOD)
    with pytest.raises(isf.IsfError):
        isf.injection_times(PERIOD, 4, 12, 6e-9)
    with pytest.raises(isf.IsfError):
        isf.injection_times(-PERIOD, 24, 12, 6e-9)


def test_repeated_time_points_are_dropped():
    print("checking that repeated breakpoint times are dropped and reversed time fails")
    t = np.array([0.0, 1.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.5, 2.0, 3.0])
    kept_t, kept_v = isf.rising_points(t, v)
    assert list(kept_t) == [0.0, 1.0, 2.0, 3.0]
    assert list(kept_v) == [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(isf.IsfError):
        isf.rising_points([0.0, 2.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(isf.IsfError):
        isf.rising_points([0.0, 1.0], [0.0])
