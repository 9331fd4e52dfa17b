"""Tests of the band coverage arithmetic."""

import numpy as np
import pytest

from frolock import measure
from frolock.benches import vco_band


def test_searched_code_is_the_largest_that_reaches_the_target():
    print("picking the searched code from falling band tops")
    tops = [2.80e9 - 40e6 * code for code in range(16)]
    assert vco_band.searched_code(tops, 2.4e9) == 10
    assert vco_band.searched_code(tops, 2.41e9) == 9
    assert vco_band.searched_code(list(reversed(tops)), 2.4e9) == 15


def test_searched_code_fails_when_no_code_reaches():
    print("checking that an unreachable target fails")
    with pytest.raises(measure.MeasurementError):
        vco_band.searched_code([2.3e9] * 16, 2.4e9)
    with pytest.raises(measure.MeasurementError):
        vco_band.searched_code([], 2.4e9)


def test_overlap_finds_the_worst_pair_in_both_orders():
    print("checking the smallest overlap and a hole")
    low = [2.70e9, 2.66e9, 2.62e9]
    high = [2.76e9, 2.72e9, 2.68e9]
    assert vco_band.overlap(low, high) == pytest.approx(20e6)
    assert vco_band.overlap(low, [2.76e9, 2.69e9, 2.68e9]) == pytest.approx(-10e6)
    assert vco_band.overlap([2.70e9, 2.64e9, 2.62e9], high) == pytest.approx(20e6)


def test_kvco_range_of_a_known_curve():
    print("checking the slope range of a curve with a known bend")
    vctrl = np.array([0.0, 0.1, 0.2, 0.3])
    f = np.array([0.0, 5e6, 15e6, 18e6])
    assert vco_band.kvco_range(vctrl, f) == pytest.approx((30e6, 100e6))
    assert vco_band.kvco_range(vctrl, -f) == pytest.approx((-100e6, -30e6))
