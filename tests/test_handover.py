"""Tests of the open-loop handover measurements."""

import math

import numpy as np
import pytest

from frolock import handover, measure, release

F_VCO = 2.4e9
STEP = 2.5e-12


def carrier(f, span, phase_deg=0.0, deviation=0.0, f_mod=40e6, step_at=None, step_deg=0.0):
    t = np.arange(0.0, span, STEP)
    theta = 2 * math.pi * f * t + math.radians(phase_deg) + deviation * np.sin(2 * math.pi * f_mod * t)
    if step_at is not None:
        theta = theta + np.where(t >= step_at, math.radians(step_deg), 0.0)
    return t, 0.3 * np.sin(theta)


def rising_edges(*args, **kwargs):
    t, v = carrier(*args, **kwargs)
    return measure.crossings(t, v)


def test_tank_phase_of_known_carrier():
    print("phase of a 2.4 GHz carrier started at 30 deg")
    edges = rising_edges(F_VCO, 20e-9, phase_deg=30.0)
    times = np.array([5e-9, 7.3e-9, 12.01e-9])
    expected = (360.0 * F_VCO * times + 30.0) % 360.0
    assert handover.tank_phase(edges, times) == pytest.approx(expected, abs=0.01)


def test_tank_phase_reads_only_earlier_crossings():
    print("a phase step just after the read time does not move the phase read")
    at = 8e-9
    steady = handover.tank_phase(rising_edges(F_VCO, 20e-9), [at])[0]
    stepped = handover.tank_phase(rising_edges(F_VCO, 20e-9, step_at=at + 1e-12, step_deg=40.0), [at])[0]
    assert stepped == pytest.approx(steady, abs=0.01)
    later = handover.tank_phase(rising_edges(F_VCO, 20e-9, step_at=at + 1e-12, step_deg=40.0), [at + 5e-9])[0]
    assert release.wrap(later - (steady + 360.0 * F_VCO * 5e-9)) == pytest.approx(40.0, abs=0.05)


def test_tank_phase_refuses_too_few_crossings():
    print("a read before enough crossings fails")
    edges = rising_edges(F_VCO, 20e-9)
    with pytest.raises(measure.MeasurementError):
        handover.tank_phase(edges, [1e-9])
    with pytest.raises(measure.MeasurementError):
        handover.tank_phase(edges[::-1], [10e-9])


def test_wrap_folds_both_ways():
    print("angles fold into -180 to 180")
    assert release.wrap([190.0, -190.0, 30.0, 360.0]) == pytest.approx([-170.0, 170.0, 30.0, 0.0])


def test_periodic_frequency_cancels_a_repeating_disturbance():
    print("20 ppm carrier with a large 40 MHz modulation")
    f = F_VCO * (1 + 20e-6)
    edges = rising_edges(f, 120e-9, deviation=0.05, f_mod=40e6)
    assert measure.ppm_error(handover.periodic_frequency(edges, 10e-9, 4), F_VCO) == pytest.approx(20.0, abs=0.2)
    edges = rising_edges(F_VCO * (1 - 35e-6), 120e-9, deviation=0.05)
    assert measure.ppm_error(handover.periodic_frequency(edges, 10e-9, 4), F_VCO) == pytest.approx(-35.0, abs=0.2)


def test_periodic_frequency_refuses_a_short_record():
    print("too few crossings for the periods asked fail")
    edges = rising_edges(F_VCO, 60e-9)
    with pytest.raises(measure.MeasurementError):
        handover.periodic_frequency(edges, 10e-9, 2)
    with pytest.raises(measure.MeasurementError):
        handover.periodic_frequency(edges, 10e-9, 0)


def detector(phases_deg, null_deg, gain, sign=1.0):
    x = np.radians(np.asarray(phases_deg) - null_deg)
    return sign * (gain * np.sin(x) + 0.2 * gain * np.sin(2 * x)) + 0.0


def test_stable_null_is_the_rising_one():
    print("detector curve with a second harmonic, null at 40 deg")
    phases = np.arange(8) * 45.0 + 3.0
    null, slope = handover.stable_null(phases, detector(phases, 40.0, 0.3))
    assert null == pytest.approx(40.0, abs=0.01)
    assert slope == pytest.approx(0.3 * 1.4, rel=1e-3)


def test_stable_null_follows_an_inverted_detector():
    print("inverted curve puts the stable null half a turn away")
    phases = np.arange(8) * 45.0 + 3.0
    null, slope = handover.stable_null(phases, detector(phases, 40.0, 0.3, sign=-1.0))
    assert null == pytest.approx(220.0, abs=0.01)
    assert slope == pytest.approx(0.3 * 0.6, rel=1e-3)


def test_stable_null_refuses_garbled_curves():
    print("curves with no null or a bad value fail")
    phases = np.arange(8) * 45.0
    with pytest.raises(ValueError):
        handover.stable_null(phases, 1.0 + detector(phases, 40.0, 0.3))
    values = detector(phases, 40.0, 0.3)
    values[2] = float("nan")
    with pytest.raises(ValueError):
        handover.stable_null(phases, values)
    with pytest.raises(ValueError):
        handover.stable_null(phases[:4], detector(phases[:4], 40.0, 0.3))


def test_plan_delay_lands_the_edge_middle_on_the_phase():
    print("REF edge planned on 90 and on 270 deg of a known carrier")
    edges = rising_edges(F_VCO, 20e-9, phase_deg=10.0)
    earliest = 4e-9
    middles = {}
    for phase in (90.0, 270.0):
        middle = handover.plan_delay(edges, earliest, phase) + handover.REF_EDGE / 2
        assert earliest <= middle < earliest + 1 / F_VCO
        assert (360.0 * F_VCO * middle + 10.0) % 360.0 == pytest.approx(phase, abs=0.01)
        middles[phase] = middle
    assert abs(middles[270.0] - middles[90.0]) == pytest.approx(0.5 / F_VCO, abs=1e-14)
    with pytest.raises(measure.MeasurementError):
        handover.plan_delay(edges, 1e-9, 90.0)


def test_modulation_of_a_known_sideband():
    print("0.01 rad at 40 MHz and 0.002 rad at 20 MHz")
    t = np.arange(0.0, 330e-9, STEP)
    theta = (2 * math.pi * F_VCO * t + 0.01 * np.sin(2 * math.pi * 40e6 * t)
             + 0.002 * np.sin(2 * math.pi * 20e6 * t))
    edges = measure.crossings(t, np.sin(theta))
    sidebands = measure.sidebands(edges, 10e-9, 310e-9, (20e6, 40e6, 80e6), grid=20e6)
    assert sidebands[40e6] == pytest.approx(20 * math.log10(0.005), abs=0.1)
    assert sidebands[20e6] == pytest.approx(20 * math.log10(0.001), abs=0.2)
    assert sidebands[80e6] < -80.0


def test_held_at_edges_reads_each_period_before_the_next_edge():
    print("a held staircase of one level a reference period")
    ref = 4e-9 + 25e-9 * np.arange(5)
    t = np.arange(0.0, ref[-1] + 1e-9, STEP)
    levels = np.array([0.05, -0.02, 0.11, -0.3])
    held = np.zeros_like(t)
    for start, level in zip(ref[:-1], levels):
        # the slave settles on each sample 2 ns after its edge
        held = np.where(t >= start + 2e-9, level, held)
    assert handover.held_at_edges(t, held, ref) == pytest.approx(levels)


def test_held_at_edges_refuses_bad_input():
    print("edges out of the record, a single edge or a garbled value fail")
    t = np.arange(0.0, 60e-9, STEP)
    held = np.zeros_like(t)
    with pytest.raises(measure.MeasurementError):
        handover.held_at_edges(t, held, [4e-9, 29e-9, 54e-9, 79e-9])
    with pytest.raises(measure.MeasurementError):
        handover.held_at_edges(t, held, [4e-9])
    held[100] = float("nan")
    with pytest.raises(measure.MeasurementError):
        handover.held_at_edges(t, held, [4e-9, 29e-9])


def test_placed_edges_move_a_late_sample_earlier():
    print("+0.1 V at 0.4 V/rad moves the edge 0.25 rad of 2.4 GHz earlier, -0.1 V later")
    ref = 4e-9 + 25e-9 * np.arange(3)
    moved = handover.placed_edges(ref, [0.1, -0.1], 0.4, F_VCO)
    shift = 0.25 / (2 * math.pi * F_VCO)
    assert moved[0] == pytest.approx(ref[0] - shift, abs=1e-16)
    assert moved[1] == pytest.approx(ref[1] + shift, abs=1e-16)
    assert moved[2] == pytest.approx(moved[1] + 25e-9, abs=1e-16)


def test_placed_edges_null_a_sine_detector():
    print("edges placed on a sine detector's rising null from 30 deg away read near zero")
    null, kpd = 1.1, 0.4
    curve = lambda t: kpd * np.sin(2 * math.pi * F_VCO * t - null)
    # 60 tank cycles a reference period, every edge 30 deg past the null
    start = (null + math.radians(30.0)) / (2 * math.pi * F_VCO) + (10 + 60 * np.arange(4)) / F_VCO
    assert curve(start[:-1]) == pytest.approx(kpd * 0.5)
    moved = handover.placed_edges(start, curve(start[:-1]), kpd, F_VCO)
    assert np.all(np.abs(curve(moved[:-1])) < kpd * math.sin(math.radians(5.0)))
    assert np.all(np.abs(curve(moved[:-1])) < 0.2 * np.abs(curve(start[:-1])))


@pytest.mark.parametrize("held, kpd", [([0.1], 0.4), ([0.1, float("nan")], 0.4), ([0.1, 0.0], 0.0),
                                       ([0.1, 0.0], -0.4)])
def test_placed_edges_refuse_bad_input(held, kpd):
    with pytest.raises(measure.MeasurementError):
        handover.placed_edges(4e-9 + 25e-9 * np.arange(3), held, kpd, F_VCO)


def test_ref_pwl_places_each_edge():
    starts = [4e-9, 29.01e-9, 53.99e-9]
    values = [float(v) for v in handover.ref_pwl(starts, 1.8).split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    rising = [times[i] for i in range(1, len(times)) if levels[i - 1] == 0 and levels[i] == 1.8]
    assert rising == pytest.approx([s + 200e-12 for s in starts], abs=1e-15)
    falling = [times[i] for i in range(1, len(times)) if levels[i - 1] == 1.8 and levels[i] == 0]
    assert falling == pytest.approx([s + 12.5e-9 for s in starts], abs=1e-15)


def test_ref_pwl_from_t_zero():
    print("an edge starting at t = 0 rises from the operating point's low level")
    values = [float(v) for v in handover.ref_pwl([0.0, 25e-9], 1.8).split()]
    assert values[:4] == pytest.approx([0.0, 0.0, 200e-12, 1.8])
    assert all(later > earlier for earlier, later in zip(values[0::2], values[2::2]))


@pytest.mark.parametrize("starts", [[], [-1e-9, 25e-9], [4e-9, 10e-9], [30e-9, 4e-9]])
def test_ref_pwl_refuses_bad_edges(starts):
    with pytest.raises(ValueError):
        handover.ref_pwl(starts, 1.8)


def handover_wave(ref):
    """Tank, slave and sampler gates of a run whose masters take turns at each REF edge."""
    t = np.arange(0.0, ref[-1] + 1e-9, STEP)
    swing = 0.25 * np.sin(2 * math.pi * F_VCO * t)
    middles = np.append(100e-12, ref)
    turns = np.searchsorted(middles + 2e-9, t) % 2
    return {"x": t, "outp": 1.6 + swing, "outn": 1.6 - swing, "held_p": np.full_like(t, 1.1),
            "held_n": np.full_like(t, 1.1), "xmsspd.gate_a": 1.8 * turns, "xmsspd.gate_b": 1.8 * (1 - turns)}


@pytest.mark.parametrize("note, repeats", [("Timestep too small; time = 1.66e-07", True),
                                           ("singular matrix", False)])
def test_handover_run_repeats_once_on_a_stalled_timestep(monkeypatch, tmp_path, note, repeats):
    from frolock.benches import handover as bench
    print(f"the first run fails with '{note}'")
    ref = 16e-9 + 25e-9 * np.arange(4)
    calls = []

    def run(name, vdd, band, gsel, vctrl, tstop, amplitude, save, ref_starts):
        calls.append(np.array(ref_starts))
        if len(calls) == 1:
            (tmp_path / f"{name}.log").write_text(f"doAnalyses: TRAN:  {note}\n")
            raise bench.spice.SimulationError("ngspice exit 1")
        return handover_wave(ref_starts[1:] + handover.REF_EDGE / 2)

    monkeypatch.setattr(bench.spice, "work_folder", lambda: tmp_path)
    monkeypatch.setattr(bench.handover, "run", run)
    if not repeats:
        with pytest.raises(bench.spice.SimulationError):
            bench.HandoverRun("placed", 1.8, 8, 4, 1.0, 0.58, ref)
        return
    result = bench.HandoverRun("placed", 1.8, 8, 4, 1.0, 0.58, ref)
    assert len(calls) == 2
    assert calls[1][0] == 0.0
    shifts = bench.RETRY_SHIFT * np.arange(1, 5)
    assert calls[1][1:] - calls[0][1:] == pytest.approx(shifts, abs=1e-18)
    assert result.ref == pytest.approx(ref + shifts, abs=1e-18)
    assert result.held == pytest.approx(0.0)
