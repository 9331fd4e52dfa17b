"""Tests of the trapezoidal step prediction."""

import math

import pytest

from frolock import stepcheck


def test_prediction_known_answer():
    # 2.4 GHz at 10 ps against 5 ps: (w h)^2 / 12 * 3/4
    omega_h = 2 * math.pi * 2.4e9 * 10e-12
    expected = omega_h ** 2 / 12 * 0.75
    assert stepcheck.predicted_shift(2.4e9, 10e-12, 5e-12) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(1.421e-3, rel=1e-3)


def test_prediction_sign_follows_the_steps():
    assert stepcheck.predicted_shift(2.4e9, 10e-12, 5e-12) > 0
    assert stepcheck.predicted_shift(2.4e9, 5e-12, 10e-12) < 0


def test_measured_shift_is_a_drop_of_the_coarse_run():
    assert stepcheck.measured_shift(2.39e9, 2.40e9) == pytest.approx(1 / 240, rel=1e-9)
    assert stepcheck.measured_shift(2.40e9, 2.39e9) < 0


@pytest.mark.parametrize("arguments", [(0, 1e-12, 5e-13), (2.4e9, -1e-12, 5e-13), (2.4e9, 1e-12, 0)])
def test_prediction_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        stepcheck.predicted_shift(*arguments)


def test_measured_shift_rejects_bad_input():
    with pytest.raises(ValueError):
        stepcheck.measured_shift(0, 2.4e9)


def synthetic_tank(f0, step, c_scale=1.0):
    """Trapezoidal tank, f(h) = f0 (1 - c h^2) with c = (2 pi f0)^2 / 12 times c_scale."""
    c = c_scale * (2 * math.pi * f0) ** 2 / 12
    return f0 * (1 - c * step ** 2)


def test_richardson_recovers_a_known_tank():
    print("extrapolating a synthetic h^2 tank to zero step")
    f0 = 2.2811e9
    f_step = synthetic_tank(f0, 15e-12)
    f_half = synthetic_tank(f0, 7.5e-12)
    assert f0 - f_step == pytest.approx(8.786e6, rel=1e-3)
    assert stepcheck.richardson(f_step, f_half) == pytest.approx(f0, rel=1e-12)
    assert stepcheck.richardson(f_half, f_step) < f_step


def test_richardson_of_the_ff_cold_bank_bottom():
    print("extrapolating the ff_cold code 15 counts at 15 and 7.5 ps")
    assert stepcheck.richardson(2.27311e9, 2.27910e9) == pytest.approx(2.281097e9, abs=1e3)


def test_corrected_frequency_accepts_the_trapezoidal_shift():
    print("correcting a tank whose shift is the predicted one")
    f0 = 2.6e9
    frequency, ratio = stepcheck.corrected_frequency(
        synthetic_tank(f0, 15e-12), synthetic_tank(f0, 7.5e-12), 15e-12)
    assert frequency == pytest.approx(f0, rel=1e-12)
    assert ratio == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("c_scale", [2.0, 0.5, -1.0])
def test_corrected_frequency_rejects_a_wrong_shift(c_scale):
    print(f"rejecting a shift {c_scale} times the prediction")
    f0 = 2.4e9
    with pytest.raises(ValueError):
        stepcheck.corrected_frequency(
            synthetic_tank(f0, 15e-12, c_scale), synthetic_tank(f0, 7.5e-12, c_scale), 15e-12)


def test_corrected_frequency_rejects_swapped_runs():
    print("rejecting the half-step run given as the full-step one")
    f0 = 2.4e9
    with pytest.raises(ValueError):
        stepcheck.corrected_frequency(
            synthetic_tank(f0, 7.5e-12), synthetic_tank(f0, 15e-12), 15e-12)


@pytest.mark.parametrize("arguments", [
    (None, 2.4e9, 15e-12),
    (2.4e9, float("nan"), 15e-12),
    ("2.39 GHz", 2.4e9, 15e-12),
    (2.39e9, 2.4e9, 0),
    (0, 2.4e9, 15e-12),
])
def test_corrected_frequency_rejects_missing_or_garbled_input(arguments):
    print(f"rejecting {arguments}")
    with pytest.raises(ValueError):
        stepcheck.corrected_frequency(*arguments)
    if arguments[2]:
        with pytest.raises(ValueError):
            stepcheck.richardson(*arguments[:2])


def test_fractional_error_known_answer():
    print("checking (w h)^2 / 12 at 2.4 GHz and 15 ps")
    assert stepcheck.fractional_error(2.4e9, 15e-12) == pytest.approx(4.264e-3, rel=1e-3)
    with pytest.raises(ValueError):
        stepcheck.fractional_error(2.4e9, None)
