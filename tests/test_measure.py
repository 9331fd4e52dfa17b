"""Tests of the tank and control-voltage measurements."""

import math

import numpy as np
import pytest

from frolock import measure

F_VCO = 2.4e9
STEP = 2.5e-12


def carrier(f, span, phase=0.0, deviation=0.0, f_mod=40e6):
    t = np.arange(0.0, span, STEP)
    theta = 2 * math.pi * f * t + phase + deviation * np.sin(2 * math.pi * f_mod * t)
    return t, 0.2 * np.sin(theta)


def test_frequency_of_known_sine():
    t, v = carrier(F_VCO * (1 + 20e-6), 200e-9)
    f = measure.frequency(t, v, 10e-9, 190e-9)
    assert measure.ppm_error(f, F_VCO) == pytest.approx(20.0, abs=0.5)


def test_frequency_sign_and_factor_two():
    t, v = carrier(F_VCO * (1 - 30e-6), 200e-9)
    assert measure.ppm_error(measure.frequency(t, v, 0, 200e-9), F_VCO) == pytest.approx(-30, abs=0.5)
    t, v = carrier(F_VCO / 2, 200e-9)
    assert measure.frequency(t, v, 0, 200e-9) == pytest.approx(1.2e9, rel=1e-6)


def test_rising_and_falling_edges_differ_by_half_period():
    t, v = carrier(F_VCO, 5e-9)
    rising = measure.crossings(t, v, rising=True)
    falling = measure.crossings(t, v, rising=False)
    period = 1 / F_VCO
    assert rising[0] == pytest.approx(period, abs=1e-14)
    assert falling[0] == pytest.approx(period / 2, abs=1e-14)


def test_tone_amplitude_and_phase():
    t = np.arange(0, 500e-9, 10e-12)
    x = 1.0 + 2e-3 * np.cos(2 * math.pi * 40e6 * t) + 5e-4 * np.cos(2 * math.pi * 80e6 * t)
    value = measure.tone(t, x, 40e6, 100e-9, 300e-9)
    assert abs(value) == pytest.approx(2e-3, rel=1e-3)
    assert np.angle(value) == pytest.approx(0, abs=1e-3)
    assert abs(measure.tone(t, x, 80e6, 100e-9, 300e-9)) == pytest.approx(5e-4, rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        measure.tone(t, x, 40e6, 100e-9, 312e-9)


def test_tone_ignores_ripple_at_twice_the_tank_frequency():
    t = np.arange(0, 601e-9, STEP)
    x = 0.04 * np.sin(2 * math.pi * 4.8e9 * t + 0.3) + 1e-4 * np.cos(2 * math.pi * 40e6 * t)
    assert abs(measure.tone(t, x, 40e6, 100e-9, 600e-9)) == pytest.approx(1e-4, rel=0.02)
    assert abs(measure.tone(t, x, 20e6, 100e-9, 600e-9)) < 2e-6


def test_phase_deviation_of_known_modulation():
    t, v = carrier(F_VCO, 500e-9, deviation=0.01, f_mod=40e6)
    edges = measure.window(measure.crossings(t, v), 0, 500e-9)
    edges = edges[: 1 + int(round((400e-9) * F_VCO))]
    deviations = measure.phase_deviations(edges, [40e6, 80e6])
    beta = deviations[40e6]
    assert beta == pytest.approx(0.01, rel=0.02)
    assert measure.sideband_dbc(beta) == pytest.approx(20 * math.log10(0.005), abs=0.2)
    assert deviations[80e6] < 1e-4


def drifting_edges(deviation, f_mod, drift_ppm, span):
    t = np.arange(0.0, span, STEP)
    rate = drift_ppm * 1e-6 * F_VCO / span
    theta = 2 * math.pi * (F_VCO * t + 0.5 * rate * t ** 2) + deviation * np.sin(2 * math.pi * f_mod * t)
    edges = measure.crossings(t, 0.2 * np.sin(theta))
    return edges[: 1 + int(round(0.96 * span * F_VCO))]


@pytest.mark.parametrize("drift_ppm", [-300.0, 300.0])
def test_phase_deviation_through_a_frequency_drift(drift_ppm):
    edges = drifting_edges(0.003, 20e6, drift_ppm, 260e-9)
    edges = edges[: 1 + int(round(250e-9 * F_VCO))]
    deviations = measure.phase_deviations(edges, [20e6, 40e6])
    assert deviations[20e6] == pytest.approx(0.003, rel=0.03)
    assert deviations[40e6] < 1e-4


def test_phase_deviations_keep_two_tones_apart():
    t = np.arange(0.0, 260e-9, STEP)
    theta = 2 * math.pi * F_VCO * t + 0.004 * np.sin(2 * math.pi * 40e6 * t) + 0.001 * np.cos(2 * math.pi * 20e6 * t)
    edges = measure.crossings(t, np.sin(theta))[: 1 + int(round(250e-9 * F_VCO))]
    deviations = measure.phase_deviations(edges, [20e6, 40e6, 80e6])
    assert deviations[20e6] == pytest.approx(0.001, rel=0.03)
    assert deviations[40e6] == pytest.approx(0.004, rel=0.03)
    assert deviations[80e6] < 5e-5


def test_phase_deviations_refuse_bad_input():
    edges = np.arange(600) / F_VCO
    with pytest.raises(measure.MeasurementError):
        measure.phase_deviations(edges, [])
    with pytest.raises(measure.MeasurementError):
        measure.phase_deviations(edges[:10], [40e6])
    with pytest.raises(measure.MeasurementError):
        measure.phase_deviations(edges[::-1], [40e6])
    with pytest.raises(measure.MeasurementError):
        measure.phase_deviations(edges[:500], [40e6])


def test_frequency_drift_alone_reads_no_tone():
    edges = drifting_edges(0.0, 20e6, -300.0, 260e-9)
    edges = edges[: 1 + int(round(250e-9 * F_VCO))]
    assert measure.phase_deviations(edges, [20e6])[20e6] < 3e-5


def test_spur_from_ripple():
    assert measure.spur_from_ripple(1e-3, 60e6, 40e6) == pytest.approx(20 * math.log10(0.75e-3), abs=1e-9)
    assert measure.spur_from_ripple(2e-3, 60e6, 40e6) - measure.spur_from_ripple(1e-3, 60e6, 40e6) == pytest.approx(6.02, abs=0.01)


def test_missing_or_garbled_input_fails():
    with pytest.raises(measure.MeasurementError):
        measure.frequency([], [], 0, 1)
    with pytest.raises(measure.MeasurementError):
        measure.frequency([0, 1, 1, 2], [0, 1, 0, 1], 0, 2)
    with pytest.raises(measure.MeasurementError):
        measure.frequency([0, 1, 2], [0, float("nan"), 1], 0, 2)
    t, v = carrier(F_VCO, 10e-9)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(t, v * 0, 0, 10e-9)
    with pytest.raises(measure.MeasurementError):
        measure.spur_from_ripple(0.0, 60e6, 40e6)


def test_amplitude_of_a_sine_inside_the_window():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.3 * np.sin(2 * np.pi * 2.4e9 * t) + 0.9 * (t > 8e-9)
    assert measure.amplitude(t, v, 1e-9, 7e-9) == pytest.approx(0.3, rel=1e-3)
    assert measure.amplitude(t, v, 1e-9, 9e-9) > 0.6


def test_amplitude_needs_points_in_the_window():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.amplitude(t, np.sin(t), 2e-9, 3e-9)


def test_sidebands_accept_crossings_short_of_a_whole_window():
    # a carrier 300 ppm low whose first and last crossings sit nearly a period inside the window
    frequency = F_VCO * (1 - 300e-6)
    edges = (np.arange(1300) + 0.97) / frequency
    inside = measure.window(edges, 0.0, 500e-9)
    periods = (inside[-1] - inside[0]) * 80e6
    assert abs(periods - round(periods)) > 0.05
    lines = measure.sidebands(edges, 0.0, 500e-9, (20e6, 40e6, 80e6), grid=20e6)
    assert max(lines.values()) < -100.0


def settling_edges(f_final, offset_ppm, tau, span):
    """Crossings of a tank whose frequency error decays exponentially from offset_ppm."""
    t = np.arange(0.0, span, 1e-12)
    f = f_final * (1 + offset_ppm * 1e-6 * np.exp(-t / tau))
    phase = np.cumsum(f) * 1e-12
    return measure.crossings(t, np.sin(2 * math.pi * phase))


def test_period_frequencies_follow_a_settling_tank():
    edges = settling_edges(F_VCO, 1000.0, 100e-9, 1.0e-6)
    frequencies = measure.period_frequencies(edges, 0.0, 25e-9, 30)
    assert frequencies.size == 30
    # the mean over period k of 1000 ppm e^(-t/100 ns)
    expected = [1000.0 * 4 * (math.exp(-k / 4) - math.exp(-(k + 1) / 4)) for k in range(30)]
    errors = (frequencies / F_VCO - 1) * 1e6
    # each period starts at the first crossing after its edge, up to a tank cycle late
    assert errors == pytest.approx(expected, abs=5.0)
    assert errors[0] > errors[1] > errors[5] > 0


def test_period_frequencies_sign_and_short_record():
    edges = settling_edges(F_VCO, -500.0, 50e-9, 0.5e-6)
    errors = (measure.period_frequencies(edges, 0.0, 25e-9, 10) / F_VCO - 1) * 1e6
    assert errors[0] < -100
    with pytest.raises(measure.MeasurementError):
        measure.period_frequencies(edges, 0.0, 25e-9, 40)
    with pytest.raises(measure.MeasurementError):
        measure.period_frequencies(edges[::-1], 0.0, 25e-9, 5)
    with pytest.raises(measure.MeasurementError):
        measure.period_frequencies(edges, 0.0, 0.0, 5)


def test_settling_cycle_of_a_known_decay():
    # 1000 ppm e^(-k/4) crosses 20 ppm after ln(50) * 4 = 15.6 periods
    errors = 1000.0 * np.exp(-np.arange(50) / 4)
    frequencies = F_VCO * (1 + errors * 1e-6)
    assert measure.settling_cycle(frequencies, F_VCO, 20.0) == 16
    assert measure.settling_cycle(frequencies, F_VCO, 40.0) == 13
    assert measure.settling_cycle(F_VCO * (1 - errors * 1e-6), F_VCO, 20.0) == 16


def test_settling_cycle_takes_the_last_excursion_and_misses():
    frequencies = np.full(50, F_VCO)
    frequencies[10] = F_VCO * (1 + 30e-6)
    frequencies[3] = F_VCO * (1 - 30e-6)
    assert measure.settling_cycle(frequencies, F_VCO, 20.0) == 11
    frequencies[-1] = F_VCO * (1 + 30e-6)
    assert measure.settling_cycle(frequencies, F_VCO, 20.0) is None
    assert measure.settling_cycle(np.full(5, F_VCO), F_VCO, 20.0) == 0
    with pytest.raises(measure.MeasurementError):
        measure.settling_cycle([], F_VCO, 20.0)
    with pytest.raises(measure.MeasurementError):
        measure.settling_cycle([F_VCO, float("nan")], F_VCO, 20.0)
