"""Tests of the in-band noise referral."""

import math
from pathlib import Path

import numpy as np
import pytest

from frolock import inband

CASES = Path(__file__).parent / "cases"


def load_curve(name):
    data = np.loadtxt(CASES / name, delimiter=",", comments="#", ndmin=2)
    return data[:, 0], data[:, 1]


def test_sine_gain_is_its_amplitude():
    print("pure 0.36 V sine over 16 phases")
    phases = np.arange(16) * 2 * math.pi / 16
    kpd, rising, falling, residual = inband.detector_gain(phases, 0.36 * np.sin(phases + 0.7))
    assert kpd == pytest.approx(0.36, rel=1e-6)
    assert rising == pytest.approx(0.36, rel=1e-6)
    assert falling == pytest.approx(-0.36, rel=1e-6)
    assert residual < 1e-9


def test_harmonic_splits_the_two_slopes():
    print("stored curve with a second harmonic and an offset")
    phases, values = load_curve("pd_detector_curve.csv")
    kpd, rising, falling, _ = inband.detector_gain(phases, values)
    coefficients, _ = inband.fit_detector_curve(phases, values)
    assert coefficients[0] == pytest.approx(0.01, abs=1e-9)
    assert rising > 0 > falling
    assert abs(rising) != pytest.approx(abs(falling), rel=0.02)
    assert 0.30 < kpd < 0.36


def test_inverted_curve_keeps_its_gain():
    print("an inverted detector gives the same Kpd")
    phases, values = load_curve("pd_detector_curve.csv")
    upright = inband.detector_gain(phases, values)[0]
    inverted = inband.detector_gain(phases, -values)[0]
    assert inverted == pytest.approx(upright, rel=1e-9)


def test_garbled_curve_fails():
    print("garbled and short curves are refused")
    with pytest.raises(ValueError):
        load_curve("pd_detector_garbled.csv")
    with pytest.raises(ValueError):
        inband.detector_gain([0.0, 1.0, 2.0], [0.1, 0.2, 0.3])
    with pytest.raises(ValueError):
        inband.detector_gain(np.arange(16.0), np.full(16, 0.5))


def test_ktc_and_hold_density():
    print("kT/C of 150 fF at 27 C, held for a whole and a half period")
    variance = inband.ktc_variance(150e-15, 27.0)
    assert variance == pytest.approx(2.7613e-8, rel=1e-3)
    whole = inband.held_noise_density(variance, 25e-9, 25e-9)
    half = inband.held_noise_density(variance, 12.5e-9, 25e-9)
    assert whole == pytest.approx(2 * variance * 25e-9)
    assert whole == pytest.approx(4 * half)
    with pytest.raises(ValueError):
        inband.held_noise_density(variance, 30e-9, 25e-9)


def test_phase_noise_referral():
    print("0.5 uV/rtHz at 0.36 V/rad is -120 dBc/Hz")
    assert inband.phase_noise_dbc((0.5e-6) ** 2, 0.36) == pytest.approx(-120.16, abs=0.02)
    assert inband.phase_noise_dbc((1.0e-6) ** 2, 0.36) == pytest.approx(-114.14, abs=0.02)
    with pytest.raises(ValueError):
        inband.phase_noise_dbc(1e-12, -0.36)


def test_reference_raised_by_division_ratio():
    print("a -150 dBc/Hz reference reaches the output 35.6 dB higher")
    assert inband.reference_contribution_dbc(-150.0) == pytest.approx(-114.44, abs=0.01)


def _alternate_curve(skew, frequency=2.4e9, count=16, amplitude=0.3, offset=0.05):
    phases = np.arange(count) * 2 * np.pi / count
    delays = np.where(np.arange(count) % 2 == 1, skew, 0.0)
    return phases, amplitude * np.sin(phases + 2 * np.pi * frequency * delays) + offset


def test_master_skew_known_answer():
    phases, values = _alternate_curve(1e-12)
    assert inband.master_skew(phases, values, 2.4e9) == pytest.approx(1e-12, rel=1e-6)
    phases, values = _alternate_curve(2e-12)
    assert inband.master_skew(phases, values, 2.4e9) == pytest.approx(2e-12, rel=1e-6)


def test_master_skew_sign_follows_the_later_master():
    phases, values = _alternate_curve(-3e-12)
    assert inband.master_skew(phases, values, 2.4e9) == pytest.approx(-3e-12, rel=1e-6)
    phases, values = _alternate_curve(0.0)
    assert abs(inband.master_skew(phases, values, 2.4e9)) < 1e-16


def test_master_skew_refuses_short_or_garbled_curves():
    phases, values = _alternate_curve(1e-12, count=6)
    with pytest.raises(ValueError):
        inband.master_skew(phases, values, 2.4e9)
    phases, values = _alternate_curve(1e-12)
    values[3] = np.nan
    with pytest.raises(ValueError):
        inband.master_skew(phases, values, 2.4e9)
    with pytest.raises(ValueError):
        inband.master_skew(phases, np.zeros_like(phases), 2.4e9)
    with pytest.raises(ValueError):
        inband.master_skew(phases, values[:-1], 2.4e9)


def test_hold_capacitor_from_schematic_and_extracted_lines():
    from frolock import detector, spice

    schematic = "XCap hold_ap vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.4 $ hold\n"
    extracted = "X12 hold_bp vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7\nX13 hold_ap vss sky130_fd_pr__cap_mim_m3_1 l=8.4 w=8.5\n"
    assert detector.hold_capacitor(schematic) == (8.5, 8.4)
    assert detector.hold_capacitor(extracted) == (8.5, 8.4)
    with pytest.raises(spice.SimulationError):
        detector.hold_capacitor("X13 hold_bp vss sky130_fd_pr__cap_mim_m3_1 l=8.4 w=8.5\n")
    with pytest.raises(spice.SimulationError):
        detector.hold_capacitor("X13 hold_ap vss sky130_fd_pr__cap_mim_m3_1 w=8.5\n")
