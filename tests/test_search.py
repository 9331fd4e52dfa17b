"""Tests of the band-select arithmetic and the release planning."""

import numpy as np
import pytest

from frolock import measure, search


def test_gsel_keeps_gm_times_kvco_near_nominal():
    # 13.8 uS at 60 MHz/V: 13.8 units rounded to 14, 6.9 to 7 at 120 MHz/V, clamped at both ends
    assert search.gsel_for(60e6) == 13
    assert search.gsel_for(100e6) == 7
    assert search.gsel_for(120e6) == 6
    assert search.gsel_for(40e6) == 15
    assert search.gsel_for(10e6) == 15
    assert search.gsel_for(1e9) == 0
    with pytest.raises(measure.MeasurementError):
        search.gsel_for(-60e6)


def test_preset_window_tracks_vdd():
    assert search.preset_volts(0, 1.8) == pytest.approx(search.WINDOW_LOW * 1.8)
    assert search.preset_volts(255, 1.8) == pytest.approx(search.WINDOW_HIGH * 1.8)
    assert search.preset_volts(128, 1.8) == pytest.approx(
        1.8 * (search.WINDOW_LOW + (search.WINDOW_HIGH - search.WINDOW_LOW) * 128 / 255))
    assert search.preset_volts(255, 1.62) < search.preset_volts(255, 1.8)


def model_vctrl_frequency(band, vctrl, vdd=1.8):
    """Oscillator falling 30 MHz a band code and rising 80 MHz/V, 2.405 GHz at band 7 and the window top."""
    return 2.615e9 - 30e6 * band + 80e6 * (vctrl - search.preset_volts(search.PRESET_TOP, vdd))


def model_frequency(band, preset, vdd=1.8):
    return model_vctrl_frequency(band, search.preset_volts(preset, vdd), vdd)


def test_band_search_keeps_largest_code_that_reaches_target():
    band, f = search.band_search(lambda code: model_frequency(code, search.PRESET_TOP))
    assert band == 7
    assert f == pytest.approx(model_frequency(7, search.PRESET_TOP))
    assert model_frequency(8, search.PRESET_TOP) < search.F_TARGET
    assert search.band_search(lambda code: 2.0e9) == (0, None)


def test_band_search_needs_the_margin():
    # code 5 reaches the target by half the margin only, code 4 by more
    tops = {code: search.F_TARGET + 20e6 - 4e6 * code for code in range(5)}
    tops.update({5: search.F_TARGET + 0.6e6})
    tops.update({code: search.F_TARGET - 30e6 * (code - 5) for code in range(6, 16)})
    band, _ = search.band_search(lambda code: tops[code])
    assert tops[5] >= search.F_TARGET
    assert band == 4


def test_frozen_state_on_a_model_oscillator(monkeypatch):
    monkeypatch.setattr(search, "count",
                        lambda name, vdd, band, preset, gsel=6, div_en=True: model_frequency(band, preset))
    frozen = search.frozen_state(1.8)
    assert frozen.band == 7
    step = model_frequency(7, 1) - model_frequency(7, 0)
    assert abs(frozen.f_search - search.F_TARGET) <= step / 2 + 1
    assert frozen.kvco == pytest.approx(80e6, rel=1e-6)
    assert frozen.gsel == search.gsel_for(frozen.kvco) in (9, 10)
    assert [kind for kind, *_ in frozen.counts].count("band") == 4


def test_oscillator_state_on_a_model_oscillator(monkeypatch):
    def tone(name, vdd, band, vctrl, step_ps=search.STEP_PS):
        return model_vctrl_frequency(band, vctrl), 0.5 + 0.01 * band

    monkeypatch.setattr(search, "vco_tone", tone)
    state = search.vco_state(1.8)
    assert state.amplitude == pytest.approx(0.57)
    assert state.vctrl == pytest.approx(search.preset_volts(search.PRESET_TOP, 1.8) - 5e6 / 80e6, abs=1e-6)
    assert state.band == 7
    assert state.f_search == pytest.approx(search.F_TARGET, abs=1e3)
    assert state.kvco == pytest.approx(80e6, rel=1e-6)
    assert state.gsel == search.gsel_for(state.kvco) in (9, 10)
    assert state.neighbour_top == (8, pytest.approx(model_vctrl_frequency(8, search.preset_volts(255, 1.8))))
    assert len(state.band_points) >= 4
    assert all(point[1] == pytest.approx(model_vctrl_frequency(7, point[0])) for point in state.band_points)


def linear_state(band, neighbour, step=30e6):
    """State on the model oscillator, its band's runs listed from the top down."""
    top, bottom = search.preset_volts(255, 1.8), search.preset_volts(0, 1.8)
    points = [(v, model_vctrl_frequency(band, v)) for v in (top, 0.9, 0.7, bottom)]
    f_neighbour = model_vctrl_frequency(band, top) - step * (neighbour - band)
    return search.Frozen(band, 200, 4, 80e6, search.F_TARGET, vctrl=0.9, band_points=points,
                         neighbour_top=(neighbour, f_neighbour))


def test_lock_floor_is_where_the_band_meets_the_next_band_top():
    print("lock range floor on a linear band, 30 MHz a code at 80 MHz/V")
    top = search.preset_volts(255, 1.8)
    vctrl, f = search.lock_floor(linear_state(7, 8), 1.8)
    assert vctrl == pytest.approx(top - 30e6 / 80e6)
    assert f == pytest.approx(model_vctrl_frequency(8, top))
    # a larger step between bands pulls the floor down by the same ratio
    assert search.lock_floor(linear_state(7, 8, step=20e6), 1.8)[0] == pytest.approx(top - 20e6 / 80e6)


def test_band_15_takes_its_step_to_band_14():
    top = search.preset_volts(255, 1.8)
    vctrl, f = search.lock_floor(linear_state(15, 14), 1.8)
    assert vctrl == pytest.approx(top - 30e6 / 80e6)
    assert f == pytest.approx(model_vctrl_frequency(15, top) - 30e6)


def test_lock_floor_stops_at_the_window_bottom():
    assert search.lock_floor(linear_state(7, 8, step=200e6), 1.8)[0] == pytest.approx(
        search.preset_volts(0, 1.8))


def test_lock_floor_fails_on_a_bad_state():
    print("a neighbour that is not next to the band, a falling band and no runs must fail")
    with pytest.raises(measure.MeasurementError):
        search.lock_floor(linear_state(7, 9), 1.8)
    with pytest.raises(measure.MeasurementError):
        search.lock_floor(linear_state(7, 8, step=-10e6), 1.8)
    state = linear_state(7, 8)
    state.band_points = [(v, -f) for v, f in state.band_points]
    with pytest.raises(measure.MeasurementError):
        search.lock_floor(state, 1.8)
    state = linear_state(7, 8)
    state.band_points = []
    with pytest.raises(measure.MeasurementError):
        search.lock_floor(state, 1.8)


def curved_frequency(preset, vdd=1.8):
    """Model varactor edge: steep at the window bottom, flat at the top."""
    volts = search.preset_volts(preset, vdd)
    return 2.35e9 + 120e6 * np.tanh((volts - 1.0) / 0.4)


@pytest.mark.parametrize("model", [
    lambda code: model_frequency(7, code),
    lambda code: model_frequency(6, code),
    curved_frequency,
    lambda code: curved_frequency(code) + 40e6,
    lambda code: curved_frequency(code) - 30e6,
])
def test_preset_search_reaches_the_successive_approximation_code(model):
    calls = []

    def counted(code):
        calls.append(code)
        return model(code)

    preset, measured = search.preset_search(counted)
    assert preset == search.successive_approximation(model)
    assert len(set(calls)) <= 8
    assert all(measured[code] == model(code) for code in measured)


def test_preset_search_at_the_window_ends():
    assert search.preset_search(lambda code: 2.3e9 + code)[0] == search.PRESET_TOP
    assert search.preset_search(lambda code: 2.5e9 + 1e6 * code)[0] == 0
    assert search.successive_approximation(lambda code: 2.3e9 + code) == search.PRESET_TOP


def test_preset_search_uses_the_band_search_count():
    calls = []

    def counted(code):
        calls.append(code)
        return model_frequency(7, code)

    search.preset_search(counted, model_frequency(7, search.PRESET_TOP))
    assert search.PRESET_TOP not in calls


def test_preset_search_fails_on_a_garbled_count():
    with pytest.raises(measure.MeasurementError):
        search.preset_search(lambda code: float("nan") if code == 0 else 2.5e9)


def test_preset_search_fails_when_the_bracket_does_not_close():
    # a flat oscillator with a cliff at the window top leaves secant steps creeping up the codes
    def cliff(code):
        return 2.5e9 if code >= 250 else search.F_TARGET - 1e6 + 1e3 * code
    with pytest.raises(measure.MeasurementError):
        search.preset_search(cliff)


@pytest.mark.parametrize("swing, fails", [(0.02, True), (0.5, False)])
def test_oscillator_count_rejects_a_tank_that_has_not_started(monkeypatch, tmp_path, swing, fails):
    time = np.arange(0, 26e-9, 5e-12)
    wave = {"x": time, "outp": 1.8 + swing / 2 * np.sin(2 * np.pi * 2.4e9 * time),
            "outn": 1.8 - swing / 2 * np.sin(2 * np.pi * 2.4e9 * time),
            "xmsspd.gate_a": np.full_like(time, 1.8), "xmsspd.gate_b": np.zeros_like(time)}
    monkeypatch.setattr(search.spice, "work_folder", lambda: tmp_path)
    monkeypatch.setattr(search.spice, "header_includes", lambda: "")
    monkeypatch.setattr(search.spice, "run", lambda *arguments, **options: "")
    monkeypatch.setattr(search.spice, "read_wrdata", lambda path, names: wave)
    if fails:
        with pytest.raises(measure.MeasurementError):
            search.vco_tone("tone", 1.8, 7, 1.0)
    else:
        f, amplitude = search.vco_tone("tone", 1.8, 7, 1.0)
        assert f == pytest.approx(2.4e9, rel=1e-6)
        assert amplitude == pytest.approx(swing, rel=1e-3)
