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
