"""Tests of the band-select arithmetic and the release planning."""

import numpy as np
import pytest

from frolock import measure, search
from frolock.benches import loop


def test_gsel_keeps_gm_times_kvco_near_nominal():
    assert search.gsel_for(60e6) == 6
    assert search.gsel_for(30e6) == 13
    assert search.gsel_for(120e6) in (2, 3)
    assert search.gsel_for(10e6) == 15
    assert search.gsel_for(1e9) == 0
    with pytest.raises(measure.MeasurementError):
        search.gsel_for(-60e6)


def test_preset_window_tracks_vdd():
    assert search.preset_volts(0, 1.8) == pytest.approx(0.72)
    assert search.preset_volts(255, 1.8) == pytest.approx(1.584)
    assert search.preset_volts(255, 1.62) < search.preset_volts(255, 1.8)


def test_release_phase_from_crossings():
    f = 2.4e9
    edges = np.arange(100) / f + 1e-9
    assert search.release_phase(edges, f, 1e-9 + 10.25 / f) == pytest.approx(90.0, abs=1e-6)
    assert search.release_phase(edges, f, 1e-9 + 10.75 / f) == pytest.approx(270.0, abs=1e-6)
    with pytest.raises(measure.MeasurementError):
        search.release_phase(edges, f, 0.5e-9)


@pytest.mark.parametrize("start_error, side", [(0.3e6, -1), (-0.3e6, 1)])
def test_planned_release_lands_on_the_slower_side(start_error, side):
    f = 2.4e9 + start_error
    edges = np.arange(200) / f + 0.123e-9
    delay = 0.37e-9
    null = 180.0
    ref_delay, release, target = loop.planned_release(edges, f, delay, null, start_error)
    assert target == pytest.approx((null + side * 40.0) % 360.0)
    assert search.release_phase(edges, f, release + delay) == pytest.approx(target, abs=1e-6)
    assert release >= loop.RELEASE_EARLIEST
    assert release < loop.RELEASE_EARLIEST + 1 / f + 1e-15
    assert 0 <= ref_delay < search.T_REF


def test_wrap_angles():
    assert loop.wrap(350.0) == pytest.approx(-10.0)
    assert loop.wrap(-190.0) == pytest.approx(170.0)
    assert loop.wrap(40.0) == pytest.approx(40.0)


def gate_waveforms(delay_a, delay_b, vdd=1.8):
    time = np.arange(0, 100e-9, 5e-12)
    ref = vdd * (((time % search.T_REF) > 1e-9) & ((time % search.T_REF) < 13.5e-9))
    phase = (time - 1e-9) % (2 * search.T_REF)
    gate_a = vdd * ((phase > delay_a) & (phase < search.T_REF + delay_b))
    gate_b = vdd - gate_a
    return {"x": time, "ref": ref.astype(float), search.SAMPLER_GATES[0]: gate_a.astype(float),
            search.SAMPLER_GATES[1]: gate_b.astype(float)}


def test_sampling_delay_from_gate_edges():
    data = gate_waveforms(0.4e-9, 0.4e-9)
    assert search.sampling_delay(data, 1.8) == pytest.approx(0.4e-9, abs=10e-12)


def test_sampling_delay_takes_the_opening_edge_only():
    data = gate_waveforms(0.3e-9, 0.3e-9)
    data[search.SAMPLER_GATES[1]] = data[search.SAMPLER_GATES[1]] * 0
    data[search.SAMPLER_GATES[0]] = data[search.SAMPLER_GATES[0]] * 0
    with pytest.raises(measure.MeasurementError):
        search.sampling_delay(data, 1.8)


def model_frequency(band, preset, vdd=1.8):
    """Oscillator falling 30 MHz a band code and rising 80 MHz/V over the window."""
    return 2.60e9 - 30e6 * band + 80e6 * (search.preset_volts(preset, vdd) - 1.2)


def test_band_search_keeps_largest_code_that_reaches_target():
    band, f = search.band_search(lambda code: model_frequency(code, search.PRESET_TOP))
    assert band == 7
    assert f == pytest.approx(model_frequency(7, search.PRESET_TOP))
    assert model_frequency(8, search.PRESET_TOP) < search.F_TARGET
    assert search.band_search(lambda code: 2.0e9) == (0, None)


def test_frozen_state_on_a_model_oscillator(monkeypatch):
    monkeypatch.setattr(search, "count",
                        lambda name, vdd, band, preset, gsel=6, div_en=True: model_frequency(band, preset))
    frozen = search.frozen_state(1.8)
    assert frozen.band == 7
    step = model_frequency(7, 1) - model_frequency(7, 0)
    assert abs(frozen.f_search - search.F_TARGET) <= step / 2 + 1
    assert frozen.kvco == pytest.approx(80e6, rel=1e-6)
    assert frozen.gsel == search.gsel_for(80e6) == 4
    assert [kind for kind, *_ in frozen.counts].count("band") == 4


def test_oscillator_state_on_a_model_oscillator(monkeypatch):
    monkeypatch.setattr(search, "vco_count",
                        lambda name, vdd, band, vctrl: 2.60e9 - 30e6 * band + 80e6 * (vctrl - 1.2))
    state = search.vco_state(1.8)
    assert state.band == 7
    assert state.f_search == pytest.approx(search.F_TARGET, abs=1e3)
    assert state.kvco == pytest.approx(80e6, rel=1e-6)
    assert state.gsel == 4
