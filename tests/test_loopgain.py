"""Tests of the sampled-data loop evaluation."""

import math
from pathlib import Path

import numpy as np
import pytest

from frolock import loopgain

CASES = Path(__file__).parent / "cases"
NOMINAL = dict(kpd=0.36, gm=7e-6, r=20e3, c1=9e-12, c2=0.28e-12, kvco=60e6, period=25e-9)


def load_impedance(name):
    data = np.loadtxt(CASES / name, delimiter=",", comments="#", ndmin=2)
    if data.shape[1] != 3:
        raise ValueError(f"{name} has {data.shape[1]} columns, expected 3")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def test_matrix_exponential_matches_rotation():
    print("checking expm on a rotation")
    angle = 2.0
    result = loopgain.expm(np.array([[0.0, -angle], [angle, 0.0]]))
    expected = np.array([[math.cos(angle), -math.sin(angle)], [math.sin(angle), math.cos(angle)]])
    assert np.allclose(result, expected, atol=1e-12)


def test_filter_fit_recovers_components():
    print("fitting R, C1, C2 and the shunt to the stored impedance")
    frequencies, impedance = load_impedance("pd_filter_ac.csv")
    r, c1, c2, shunt = loopgain.fit_filter(frequencies, impedance)
    assert r == pytest.approx(20e3, rel=1e-4)
    assert c1 == pytest.approx(9e-12, rel=1e-4)
    assert c2 == pytest.approx(0.28e-12, rel=1e-4)
    assert shunt < 1e-12


def test_filter_fit_recovers_a_shunt_and_a_larger_ripple_capacitance():
    print("a 11.5 Mohm shunt and 0.4 pF more on vctrl, as gm's output and the varactor add")
    frequencies = np.logspace(3, math.log10(50e6), 147)
    impedance = 1 / (1 / loopgain.filter_impedance(frequencies, 20e3, 9e-12, 0.68e-12) + 1 / 11.5e6)
    r, c1, c2, shunt = loopgain.fit_filter(frequencies, impedance)
    assert (r, c1, c2) == (pytest.approx(20e3, rel=1e-4), pytest.approx(9e-12, rel=1e-4),
                           pytest.approx(0.68e-12, rel=1e-4))
    assert shunt == pytest.approx(1 / 11.5e6, rel=1e-3)


def test_filter_fit_weighs_every_frequency_alike():
    print("current lost to the switch node above the ripple pole must not move the zero")
    frequencies = np.logspace(3, math.log10(50e6), 147)
    impedance = loopgain.filter_impedance(frequencies, 22e3, 10.2e-12, 0.315e-12)
    # 5 kohm of run switch with 30 fF on gm's side of it, as at a slow cold corner
    s = 2j * math.pi * frequencies
    impedance = impedance / (1 + s * 30e-15 * (5e3 + impedance))
    r, c1, c2, _ = loopgain.fit_filter(frequencies, impedance)
    assert c1 == pytest.approx(10.2e-12, rel=0.02)
    assert r * c1 == pytest.approx(22e3 * 10.2e-12, rel=0.02)


def test_filter_fit_rejects_garbled_file():
    print("reading a garbled impedance file")
    with pytest.raises(ValueError):
        load_impedance("pd_filter_garbled.csv")
    with pytest.raises(ValueError):
        loopgain.fit_filter([1e3, 1e4, 1e5], [1 + 1j, 2 + 2j, 3 + 3j])
    with pytest.raises(ValueError):
        loopgain.fit_filter([1e3, 1e4, 1e5, 1e6], [1 + 1j, float("nan"), 2 + 2j, 3 + 3j])
    with pytest.raises(ValueError):
        # a pure resistor fits no integrating capacitor
        loopgain.fit_filter(np.logspace(3, 7, 20), np.full(20, 1e4 + 0j))


def test_low_frequency_gain_matches_continuous_loop():
    print("comparing the sampled loop with the continuous one at 100 kHz")
    loop = loopgain.SampledLoop(**NOMINAL, delay=2e-9)
    frequency = 100e3
    z = loopgain.filter_impedance([frequency], NOMINAL["r"], NOMINAL["c1"], NOMINAL["c2"])[0]
    continuous = (NOMINAL["kpd"] * NOMINAL["gm"] * z * 2 * math.pi * NOMINAL["kvco"]
                  / (2j * math.pi * frequency))
    sampled = loop.response([frequency])[0]
    assert abs(sampled) == pytest.approx(abs(continuous), rel=0.01)
    assert sampled.real < 0


def test_nominal_margin_and_crossover():
    print("nominal loop: crossover near 3.0 MHz and margin near 52 deg")
    crossover, margin = loopgain.SampledLoop(**NOMINAL, delay=2e-9).margin()
    assert crossover == pytest.approx(3.01e6, rel=0.02)
    assert margin == pytest.approx(52.1, abs=0.5)


def test_later_hold_costs_its_delay_in_phase():
    print("a 12.5 ns later hold costs 360 fc 12.5 ns of margin")
    early = loopgain.SampledLoop(**NOMINAL, delay=2e-9).margin()
    late = loopgain.SampledLoop(**NOMINAL, delay=14.5e-9).margin()
    assert early[1] - late[1] == pytest.approx(360 * early[0] * 12.5e-9, abs=1.0)
    assert late[1] < early[1]


def test_double_gain_moves_crossover_up():
    print("doubling gm raises the crossover and changes the margin")
    base = loopgain.SampledLoop(**NOMINAL, delay=2e-9).margin()
    doubled = loopgain.SampledLoop(**{**NOMINAL, "gm": 14e-6}, delay=2e-9).margin()
    assert doubled[0] > 1.6 * base[0]


def test_bad_parameters_fail():
    print("rejecting a zero gain and a negative delay")
    with pytest.raises(ValueError):
        loopgain.SampledLoop(**{**NOMINAL, "gm": 0.0}, delay=2e-9)
    with pytest.raises(ValueError):
        loopgain.SampledLoop(**NOMINAL, delay=-1e-9)
