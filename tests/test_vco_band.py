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


def falling_bank(overlaps):
    """Band ends of codes falling by 40 MHz a code, with the given overlaps between neighbours."""
    high = [2.80e9 - 40e6 * code for code in range(len(overlaps) + 1)]
    low = [high[code + 1] - overlaps[code] for code in range(len(overlaps))]
    low.append(high[-1] - 60e6)
    return low, high


def test_overlap_codes_take_every_pair_near_the_smallest():
    print("picking the pairs that may set the overlap")
    low, high = falling_bank([20e6, 5e6, 5.3e6, 12e6])
    assert vco_band.overlap_codes(low, high, 0.1e6) == [1]
    assert vco_band.overlap_codes(low, high, 0.5e6) == [1, 2]
    low, high = falling_bank([20e6, 5.3e6, 5e6, 12e6])
    assert vco_band.overlap_codes(low, high, 0.1e6) == [2]
    low, high = falling_bank([20e6, -3e6, 5e6, 12e6])
    assert vco_band.overlap_codes(low, high, 1e6) == [1]


def test_overlap_codes_fail_without_two_codes():
    print("checking that a bank of one code fails")
    with pytest.raises(measure.MeasurementError):
        vco_band.overlap_codes([2.3e9], [2.4e9], 1e6)
    with pytest.raises(measure.MeasurementError):
        vco_band.overlap_codes([2.3e9, 2.2e9], [2.4e9], 1e6)


def test_edge_points_are_the_extremes_and_the_overlap_pair():
    print("picking the edge points of a falling and a rising bank")
    low, high = falling_bank([20e6, 5e6, 12e6])
    assert vco_band.edge_points(low, high, 0.1e6) == [(0, 1), (1, 0), (2, 1), (3, 0)]
    rising_low, rising_high = list(reversed(low)), list(reversed(high))
    assert vco_band.edge_points(rising_low, rising_high, 0.1e6) == [(0, 0), (2, 0), (3, 1)]


def test_edge_points_take_a_point_near_the_lowest():
    print("taking a second point within the margin of the bank's bottom")
    low, high = falling_bank([20e6, 5e6, 12e6])
    low[2] = low[3] + 0.5e6
    assert vco_band.edge_points(low, high, 0.1e6) == [(0, 1), (1, 0), (2, 1), (3, 0)]
    assert vco_band.edge_points(low, high, 1e6) == [(0, 1), (1, 0), (2, 0), (2, 1), (3, 0)]


def test_overlap_margin_follows_the_step():
    print("checking the overlap margin at 15 ps and 7.5 ps")
    low, high = falling_bank([20e6, 5e6, 12e6])
    margin = vco_band.overlap_margin(low, high, 15e-12)
    expected = 0.25 * (2 * 3.141592653589793 * 2.8e9 * 15e-12) ** 2 / 12 * 2.8e9
    assert margin == pytest.approx(expected, rel=1e-9)
    assert margin == pytest.approx(4.06e6, rel=1e-2)
    assert vco_band.overlap_margin(low, high, 7.5e-12) == pytest.approx(expected / 4, rel=1e-9)
