"""Known answer of the impulse-sensitivity method on an ideal LC oscillator."""

import math
import pytest

from frolock import isf, measure, spice

INDUCTANCE = 1e-9
CAPACITANCE = 4.4e-12
RESISTANCE = 150.0
LIMIT_CURRENT = 2e-3
CHARGE = 20e-15
PULSE_HALF = 5e-12
INJECTIONS = 24
CYCLES_APART = 12
GUARD = 2e-9
T_FIRST = 20e-9


def ideal_deck(folder, times, t_stop, inject):
    """Parallel RLC with a tanh negative conductance, kicked and then injected at each time."""
    return "\n".join([
        "* ideal LC oscillator",
        f".param inject={inject}",
        f"L1 tank 0 {INDUCTANCE}",
        f"C1 tank 0 {CAPACITANCE}",
        f"R1 tank 0 {RESISTANCE}",
        f"Bneg 0 tank I={{{LIMIT_CURRENT}*tanh(v(tank)/0.05)}}",
        "Ikick 0 tank pulse(0 10m 0 20p 20p 100p 1)",
        f"Iinject 0 tank {isf.pulse_train(times, 'inject', CHARGE, PULSE_HALF)}",
        ".control",
        "set num_threads=1",
        f"tran 2p {t_stop * 1e9:.4f}n 0 2p",
        f"wrdata {folder}/ideal.txt v(tank)",
        ".endc",
        ".end",
        "",
    ])


def run_ideal(folder, times, t_stop, inject):
    spice.run(ideal_deck(folder, times, t_stop, inject), folder, "ideal")
    return spice.read_wrdata(folder / "ideal.txt", ["tank"])


def test_ideal_oscillator_rms_isf(tmp_path):
    print("running ngspice on an ideal LC oscillator with a tanh negative conductance")
    ideal_period = 2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE)
    wave = run_ideal(tmp_path, [T_FIRST], T_FIRST, inject=0)

    print("measuring the free-running period and amplitude")
    t, v = isf.rising_points(wave["x"], wave["tank"])
    window = (t > T_FIRST - 8e-9) & (t < T_FIRST)
    amplitude = 0.5 * (v[window].max() - v[window].min())
    period = 1 / measure.frequency(t, v, T_FIRST - 8e-9, T_FIRST)
    assert period == pytest.approx(ideal_period, rel=0.01)

    print("injecting charge at 24 phases")
    times = isf.injection_times(period, INJECTIONS, CYCLES_APART, T_FIRST)
    wave = run_ideal(tmp_path, times, times[-1] + CYCLES_APART * period, inject=1)
    t, v = isf.rising_points(wave["x"], wave["tank"])
    phases, steps, _ = isf.phase_steps(t, v, times, GUARD)
    rms = isf.normalised_rms(isf.sensitivity_rms(phases, steps, CHARGE), CAPACITANCE, amplitude)
    print(f"amplitude {amplitude * 1e3:.0f} mV, rms ISF {rms:.3f}")
    assert rms == pytest.approx(1 / math.sqrt(2), rel=0.04)
    assert abs(isf.sensitivity_mean(phases, steps, CHARGE)) * CAPACITANCE * amplitude < 0.05
