"""Tests of the loop bench's VCO table for the model."""

import numpy as np
import pytest

from frolock import measure, search
from frolock.benches import loop


def frozen_with(counts, preset=140, band=7):
    return search.Frozen(band=band, preset=preset, gsel=4, kvco=80e6, f_search=2.4e9, counts=counts)


def test_table_moves_the_counts_onto_the_frozen_run():
    counts = [("band", 8, 255, 2.39e9), ("band", 7, 255, 2.41e9), ("preset", 7, 0, 2.37e9),
              ("preset", 7, 140, 2.4001e9), ("kvco", 7, 124, 2.3985e9)]
    vdd = 1.8
    frozen = frozen_with(counts)
    vctrl_frozen = search.preset_volts(140, vdd) + 0.002
    vctrl, f = loop.vco_table(frozen, vdd, vctrl_frozen, 2.4003e9)
    # band 8's count stays out; each point moves by 2 mV and 0.2 MHz
    assert vctrl.size == 4
    assert vctrl == pytest.approx([search.preset_volts(code, vdd) + 0.002 for code in (0, 124, 140, 255)])
    assert f == pytest.approx([2.3702e9, 2.3987e9, 2.4003e9, 2.4102e9])


def test_table_needs_the_frozen_preset_and_a_rising_tank():
    vdd = 1.8
    with pytest.raises(measure.MeasurementError):
        loop.vco_table(frozen_with([("preset", 7, 0, 2.37e9), ("preset", 7, 10, 2.38e9)]), vdd, 0.9, 2.4e9)
    falling = [("preset", 7, 0, 2.42e9), ("preset", 7, 140, 2.40e9)]
    with pytest.raises(measure.MeasurementError):
        loop.vco_table(frozen_with(falling), vdd, 0.9, 2.4e9)
