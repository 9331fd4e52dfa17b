"""Tests of the detector nulls and the release planning."""

import math

import numpy as np
import pytest

from frolock import measure, release
from frolock.design import T_REF


def test_wrap_angles():
    assert release.wrap(350.0) == pytest.approx(-10.0)
    assert release.wrap(-190.0) == pytest.approx(170.0)
    assert release.wrap(40.0) == pytest.approx(40.0)


def test_tank_phase_from_crossings():
    f = 2.4e9
    edges = np.arange(100) / f + 1e-9
    assert release.tank_phase(edges, f, 1e-9 + 10.25 / f) == pytest.approx(90.0, abs=1e-6)
    assert release.tank_phase(edges, f, 1e-9 + 10.75 / f) == pytest.approx(270.0, abs=1e-6)
    with pytest.raises(measure.MeasurementError):
        release.tank_phase(edges, f, 0.5e-9)


@pytest.mark.parametrize("null_deg", [30.0, 200.0])
def test_detector_nulls_of_a_shifted_sine(null_deg):
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    values = 0.3 * np.sin(phases - math.radians(null_deg)) + 0.002
    stable, unstable = release.detector_nulls(phases, values)
    assert stable == pytest.approx((null_deg + math.degrees(math.asin(-0.002 / 0.3))) % 360, abs=0.2)
    assert abs(abs(release.wrap(unstable - stable)) - 180.0) == pytest.approx(
        2 * math.degrees(math.asin(0.002 / 0.3)), abs=0.2)


def test_detector_nulls_take_the_rising_crossing_as_stable():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    stable, unstable = release.detector_nulls(phases, -0.3 * np.sin(phases))
    assert stable == pytest.approx(180.0, abs=0.2)
    assert abs(release.wrap(unstable)) < 0.2


def test_detector_nulls_fail_on_a_curve_without_crossings():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    with pytest.raises((measure.MeasurementError, ValueError)):
        release.detector_nulls(phases, 0.5 + 0.1 * np.sin(phases))


def test_guard_angle_known_answer():
    assert release.guard_angle(0.15, 0.30) == pytest.approx(30.0, abs=1e-9)
    assert release.guard_angle(0.15, 0.15 / math.sin(math.radians(20))) == pytest.approx(20.0)
    with pytest.raises(measure.MeasurementError):
        release.guard_angle(0.3, 0.2)
    with pytest.raises(measure.MeasurementError):
        release.guard_angle(0.15, 0.0)


@pytest.mark.parametrize("start_error, side", [(0.3e6, -1), (-0.3e6, 1)])
def test_planned_request_lands_on_the_slower_side(start_error, side):
    f = 2.4e9 + start_error
    edges = np.arange(400) / f + 0.123e-9
    unstable = 200.0
    ref_delay, edge, target = release.plan_request(edges, f, unstable, start_error, 35.0, 64e-9)
    assert target == pytest.approx((unstable + side * 35.0) % 360.0)
    assert release.tank_phase(edges, f, edge) == pytest.approx(target, abs=1e-6)
    assert 64e-9 <= edge < 64e-9 + 1 / f + 1e-15
    assert 0 <= ref_delay < T_REF
    assert (edge - ref_delay) / T_REF == pytest.approx(round((edge - ref_delay) / T_REF), abs=1e-9)


@pytest.mark.parametrize("null, offset", [(200.0, 25.0), (200.0, -30.0), (10.0, 40.0), (350.0, -15.0)])
def test_corrected_unstable_from_one_sample(null, offset):
    kpd = 0.31
    phase = (null + offset) % 360.0
    held = -kpd * math.sin(math.radians(phase - null))
    assert release.wrap(release.corrected_unstable(phase, held, kpd) - null) == pytest.approx(0.0, abs=1e-9)


def test_corrected_unstable_rejects_a_held_value_beyond_kpd():
    with pytest.raises(measure.MeasurementError):
        release.corrected_unstable(100.0, 0.4, 0.3)
    with pytest.raises(measure.MeasurementError):
        release.corrected_unstable(100.0, 0.1, 0.0)
