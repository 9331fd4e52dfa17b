"""Tests of the one-master check on the sampler gates."""

from pathlib import Path

import numpy as np
import pytest

from frolock import handover, measure, search
from frolock.design import T_REF

CASES = Path(__file__).parent / "cases"
VDD = 1.62


def case(name):
    data = np.loadtxt(CASES / name)
    return data[:, 0], data[:, 1], data[:, 2]


def test_unresolved_toggle_fails():
    print("REF held, en high from t = 0 at ss_cold: both sampler gates at 0 V")
    t, gate_a, gate_b = case("gates_toggle_unresolved.txt")
    with pytest.raises(measure.MeasurementError, match="both masters track"):
        measure.tracking_masters(t, gate_a, gate_b, VDD, 13e-9, 24.9e-9)


def test_one_master_passes():
    print("REF held, detector enable raised at 0.5 ns at ss_cold: master B tracks")
    t, gate_a, gate_b = case("gates_one_master.txt")
    assert measure.tracking_masters(t, gate_a, gate_b, VDD, 13e-9, 24.9e-9) == ["b"]


def test_running_ref_hands_over_at_each_edge():
    print("top cell at ss_cold: the first REF edge resolves the toggle, then A and B take turns")
    t, gate_a, gate_b = case("gates_ref_running.txt")
    edges = search.REF_EDGE / 2 + T_REF * np.arange(3)
    assert measure.tracking_masters(t, gate_a, gate_b, VDD, 5e-9, 55e-9, edges) == ["a", "b"]
    assert measure.tracking_masters(t, gate_a, gate_b, VDD, 12e-9, 24e-9, edges) == ["a"]
    with pytest.raises(measure.MeasurementError, match="both masters track"):
        measure.tracking_masters(t, gate_a, gate_b, VDD, 0.0, 55e-9, edges)


def test_running_ref_without_its_edges_fails():
    print("a handover that the check is not told of is a change-over without a handover")
    t, gate_a, gate_b = case("gates_ref_running.txt")
    with pytest.raises(measure.MeasurementError, match="without a handover"):
        measure.tracking_masters(t, gate_a, gate_b, VDD, 5e-9, 55e-9)


def steady(level_a, level_b, span=20e-9, step=15e-12):
    t = np.arange(0.0, span, step)
    return t, np.full_like(t, level_a), np.full_like(t, level_b)


@pytest.mark.parametrize("level_a, level_b, master", [(0.0, VDD, "a"), (VDD, 0.0, "b")])
def test_either_master_in_both_orders(level_a, level_b, master):
    t, gate_a, gate_b = steady(level_a, level_b)
    assert measure.tracking_masters(t, gate_a, gate_b, VDD, 2e-9, 18e-9) == [master]


@pytest.mark.parametrize("level_a, level_b, message", [
    (0.0, 0.0, "both masters track"),
    (VDD, VDD, "neither master tracks"),
    (0.8, VDD, "between the rails"),
])
def test_bad_gate_levels_fail(level_a, level_b, message):
    t, gate_a, gate_b = steady(level_a, level_b)
    with pytest.raises(measure.MeasurementError, match=message):
        measure.tracking_masters(t, gate_a, gate_b, VDD, 2e-9, 18e-9)


def test_a_short_glitch_fails():
    print("gate_b dips low for 100 ps while A tracks")
    t, gate_a, gate_b = steady(0.0, VDD)
    gate_b[(t > 9e-9) & (t < 9.1e-9)] = 0.0
    with pytest.raises(measure.MeasurementError, match="both masters track"):
        measure.tracking_masters(t, gate_a, gate_b, VDD, 2e-9, 18e-9)


def test_a_toggle_that_does_not_toggle_fails():
    print("A tracks on both sides of a REF edge")
    t, gate_a, gate_b = steady(0.0, VDD, span=60e-9)
    with pytest.raises(measure.MeasurementError, match="both sides"):
        measure.tracking_masters(t, gate_a, gate_b, VDD, 2e-9, 55e-9, [25.1e-9])


def test_garbled_input_fails():
    t, gate_a, gate_b = steady(0.0, VDD)
    with pytest.raises(measure.MeasurementError):
        measure.tracking_masters(t, gate_a, gate_b[:-1], VDD, 2e-9, 18e-9)
    with pytest.raises(measure.MeasurementError):
        measure.tracking_masters(t, gate_a, gate_b, VDD, 2e-9, 30e-9)
    with pytest.raises(measure.MeasurementError):
        measure.tracking_masters(t, gate_a, gate_b, 0.0, 2e-9, 18e-9)
    gate_b[50] = float("nan")
    with pytest.raises(measure.MeasurementError):
        measure.tracking_masters(t, gate_a, gate_b, VDD, 2e-9, 18e-9)


def tone_wave(gates):
    t = np.arange(0.0, 26e-9, 5e-12)
    swing = 0.17 * np.sin(2 * np.pi * 2.4e9 * t)
    return {"x": t, "outp": 1.6 + swing, "outn": 1.6 - swing,
            "xmsspd.gate_a": np.interp(t, *gates[:2]), "xmsspd.gate_b": np.interp(t, gates[0], gates[2])}


@pytest.mark.parametrize("name, fails", [("gates_toggle_unresolved.txt", True), ("gates_one_master.txt", False)])
def test_oscillator_state_run_checks_its_masters(monkeypatch, tmp_path, name, fails):
    print(f"the oscillator count on {name}")
    wave = tone_wave(case(name))
    monkeypatch.setattr(search.spice, "work_folder", lambda: tmp_path)
    monkeypatch.setattr(search.spice, "header_includes", lambda: "")
    monkeypatch.setattr(search.spice, "run", lambda *arguments, **options: "")
    monkeypatch.setattr(search.spice, "read_wrdata", lambda path, names: wave)
    if fails:
        with pytest.raises(measure.MeasurementError, match="both masters track"):
            search.vco_tone("tone", VDD, 4, 0.9558)
    else:
        f, amplitude = search.vco_tone("tone", VDD, 4, 0.9558)
        assert f == pytest.approx(2.4e9, rel=1e-6)


def test_state_decks_run_ref_from_t_zero(monkeypatch):
    print("REF drives msspd from t = 0 in the oscillator and handover decks, with the chip's enable")
    monkeypatch.setattr(search.spice, "header_includes", lambda: "")
    decks = (search.vco_deck("tone", VDD, 4, 0.9558, 25e-9),
             handover.deck("run", VDD, 4, 6, 0.9558, 25e-9, 0.5),
             handover.deck("placed", VDD, 4, 6, 0.9558, 60e-9, 0.5, ref_starts=[0.0, 16e-9, 41e-9]))
    for deck in decks:
        lines = deck.splitlines()
        msspd = next(line for line in lines if line.startswith("xmsspd")).split()
        assert msspd[3] == "ref" and msspd[6] == "en"
        source = next(line for line in lines if line.startswith("vref"))
        assert source.split(None, 3)[3].startswith(("pulse(0 1.62 0 ", "pwl(0.000000e+00 0 "))
        assert "rref ref_source ref 50" in lines
    assert "save outp outn xmsspd.gate_a xmsspd.gate_b" in decks[0]
    with pytest.raises(ValueError):
        handover.deck("late", VDD, 4, 6, 0.9558, 60e-9, 0.5, ref_starts=[16e-9, 41e-9])


def test_a_handover_just_before_the_window_is_left_out():
    print("a count window that opens while the first REF edge's handover is still under way")
    t, gate_a, gate_b = case("gates_ref_running.txt")
    edges = search.REF_EDGE / 2 + T_REF * np.arange(3)
    assert measure.tracking_masters(t, gate_a, gate_b, VDD, 2e-9, 6.5e-9, edges) == ["a"]
    with pytest.raises(measure.MeasurementError, match="without a handover"):
        measure.tracking_masters(t, gate_a, gate_b, VDD, 2e-9, 6.5e-9)


@pytest.mark.parametrize("name, fails", [("gates_toggle_unresolved.txt", True), ("gates_ref_running.txt", False)])
def test_top_deck_count_checks_its_masters(monkeypatch, name, fails):
    print(f"the band-select count on {name}")
    t_case, gate_a, gate_b = case(name)
    t = np.arange(0.0, 24.5e-9, 5e-12)
    swing = 0.17 * np.sin(2 * np.pi * 2.4e9 * t)
    wave = {"x": t, "outp": 1.6 + swing, "outn": 1.6 - swing,
            search.TOP_GATES[0]: np.interp(t, t_case, gate_a), search.TOP_GATES[1]: np.interp(t, t_case, gate_b)}
    monkeypatch.setattr(search, "run_top", lambda *arguments, **options: wave)
    if fails:
        with pytest.raises(measure.MeasurementError, match="both masters track"):
            search.count("count", VDD, 4, 128)
    else:
        assert search.count("count", VDD, 4, 128) == pytest.approx(2.4e9, rel=1e-6)
