"""Tests of the oscillator state search."""

import pytest

from frolock import tank


def model(band, vctrl):
    """Oscillator whose bands step down by 40 MHz and tune 80 MHz/V upward."""
    return 2.70e9 - 40e6 * band + 80e6 * (vctrl - 0.6)


def test_state_lands_on_the_target_in_the_searched_band():
    print("searching a model oscillator for 2.4 GHz")
    band, vctrl, f = tank.find_state(model, 4, 0.27, 1.116, 2.4e9)
    assert band == 8
    assert model(band, vctrl) == pytest.approx(2.4e9, abs=1e3)
    assert f == pytest.approx(2.4e9, abs=1e3)


def test_state_follows_a_shifted_band_table():
    print("checking that a faster oscillator picks a larger band")
    band, _, _ = tank.find_state(lambda b, v: model(b, v) + 120e6, 4, 0.27, 1.116, 2.4e9)
    assert band == 11


def test_unreachable_target_fails():
    print("checking that a target outside every band fails")
    with pytest.raises(ValueError):
        tank.find_state(model, 4, 0.27, 1.116, 3.5e9)
    with pytest.raises(ValueError):
        tank.find_state(model, 4, 1.116, 0.27, 2.4e9)
