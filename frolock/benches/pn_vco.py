"""VCO phase noise at 1 MHz from the impulse sensitivity."""

import math
import re
import resource
import sys

import numpy as np

from frolock import isf, measure, spice, tank
from frolock.design import F_TARGET, STEP_PS, WINDOW_HIGH, WINDOW_LOW
from frolock.tank import COIL_HENRY, loads

OFFSET = 1e6
CHARGE = 20e-15
PULSE_HALF = 5e-12
INJECTIONS = 16
CYCLES_APART = 9
T_FIRST = 6e-9
GUARD = 2e-9
TAIL_DEVICES = ("m.xvco.xtail.", "r.xvco.xtail.", "c.xvco.xtail.")
CONTRIBUTION = re.compile(r"^\s*onoise[._](\S+?)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
SUMMARY_NAMES = ("spectrum", "total")
BAND_BITS = 4
COUNT_SETTLE = 3.5e-9
COUNT_STOP = 8e-9


def deck(band, vctrl, body_lines, control_lines):
    lines = [
        "* pn_vco",
        spice.header_includes().rstrip(),
        ".include cells/vco.spice",
        ".include cells/divider.spice",
        ".param inject_diff=0 inject_tail=0",
        "",
        "* Supply, enable and bank code through 50 ohm",
        "Vdd vdd 0 {vdd}",
        "Ven en_source 0 {vdd}",
        "Ren en_source en 50",
    ]
    for bit in range(4):
        level = "{vdd}" if (band >> bit) & 1 else "0"
        lines += [f"Vb{bit} b{bit}_source 0 {level}", f"Rb{bit} b{bit}_source b{bit} 50"]
    lines += [
        "",
        "* Control voltage through a loop-filter-like source impedance",
        f"Vvctrl vctrl_source 0 {vctrl:.6f}",
        "XRvctrl vctrl_source vctrl 0 sky130_fd_pr__res_high_po_0p35 l=10.5",
        "XCvctrl vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=67 l=67",
        "",
        "Xvco p n vctrl b3 b2 b1 b0 en vdd 0 vco",
        "",
        *body_lines,
        "",
        loads(divider_running=False).rstrip(),
        "",
        ".control",
        "set num_threads=1",
        *control_lines,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def kick():
    return ["* Kick the tank near its final amplitude", "Ikick n p pulse(0 10m 0 20p 20p 160p 1)"]


def count(folder, band, vctrl):
    """Tank frequency in a short run with the bench's own loads."""
    name = f"count_{band}_{vctrl:.4f}".replace(".", "p")
    control = [
        "save p n",
        f"tran {STEP_PS}p {COUNT_STOP * 1e9:g}n 0 {STEP_PS}p",
        f"wrdata {folder}/{name}.txt v(p) v(n)",
    ]
    spice.run(deck(band, vctrl, kick(), control), folder, name)
    wave = spice.read_wrdata(folder / f"{name}.txt", ["p", "n"])
    t, d = isf.rising_points(wave["x"], wave["p"] - wave["n"])
    f = measure.frequency(t, d, COUNT_SETTLE, COUNT_STOP)
    print(f"  band {band} vctrl {vctrl:.4f} V -> {f / 1e9:.5f} GHz", flush=True)
    return f


def measure_period(folder, band, vctrl):
    """Period (s) and differential amplitude (V) of the free-running tank."""
    control = [
        "save p n",
        f"tran {STEP_PS}p 15n 0 {STEP_PS}p",
        f"wrdata {folder}/tone.txt v(p) v(n)",
    ]
    spice.run(deck(band, vctrl, kick(), control), folder, "tone")
    wave = spice.read_wrdata(folder / "tone.txt", ["p", "n"])
    t, d = isf.rising_points(wave["x"], wave["p"] - wave["n"])
    frequency = measure.frequency(t, d, 5e-9, 15e-9)
    settled = d[t >= 5e-9]
    return 1.0 / frequency, 0.5 * (settled.max() - settled.min())


def contributions(log):
    """Output noise power density (V^2/Hz) of each device in a noise print.

    ngspice prints each device's density in V/rtHz, and also its parts (a MOS's name.id,
    a resistor's name_thermal), which the device's own line already holds."""
    values = {}
    for name, value in CONTRIBUTION.findall(log):
        name = name.lower()
        if name in SUMMARY_NAMES or name.endswith(("_thermal", "_1overf")):
            continue
        if ".msky130_fd_pr__" in name and "." in name.split(".msky130_fd_pr__", 1)[1]:
            continue
        values[name] = float(value) ** 2
    return values


def input_referred(log, tag):
    """Input-referred current density (A^2/Hz) of the tail devices and of all the others."""
    section = log.split(f"noise_{tag}_start", 1)[-1].split(f"noise_{tag}_end", 1)[0]
    parts = contributions(section)
    figures = spice.prints(section)
    if not parts or "onoise_total" not in figures or "inoise_total" not in figures:
        raise spice.SimulationError(f"noise run {tag} printed no densities")
    total = figures["onoise_total"] ** 2
    if abs(sum(parts.values()) / total - 1.0) > 0.02:
        raise spice.SimulationError(f"noise run {tag}: device densities do not add up to the total")
    gain = figures["inoise_total"] ** 2 / total
    tail = sum(v for k, v in parts.items() if k.startswith(TAIL_DEVICES))
    others = sum(v for k, v in parts.items() if not k.startswith(TAIL_DEVICES))
    return tail * gain, others * gain


def vco_noise(folder, vdd, state=None):
    """Phase noise at OFFSET of the oscillator at this corner's own 2.4 GHz state.

    state, a (band, vctrl) pair that another search of this corner found, skips the search.
    Returns the carrier, band, amplitude, normalised rms ISF, each term and the total, as
    powers relative to the carrier in 1 Hz."""
    # Find this corner's own 2.4 GHz state
    if state is None:
        try:
            band, vctrl, _ = tank.find_state(lambda code, value: count(folder, code, value), BAND_BITS,
                                             WINDOW_LOW * vdd, WINDOW_HIGH * vdd, F_TARGET)
        except ValueError as error:
            raise measure.MeasurementError(str(error)) from error
    else:
        band, vctrl = state
    print(f"state: band {band}, vctrl {vctrl:.4f} V", flush=True)

    # Measure the carrier
    period, amplitude = measure_period(folder, band, vctrl)
    f0 = 1.0 / period
    print(f"carrier {f0 / 1e9:.5f} GHz, {amplitude * 1e3:.0f} mV", flush=True)

    # Densities at the operating point and injections across the cycle
    times = isf.injection_times(period, INJECTIONS, CYCLES_APART, T_FIRST)
    t_stop = times[-1] + CYCLES_APART * period
    body = kick() + [
        "",
        "* Charge injected across the tank or into the tail node",
        f"Iinject_diff n p {isf.pulse_train(times, 'inject_diff', CHARGE, PULSE_HALF)}",
        f"Iinject_tail 0 xvco.tail {isf.pulse_train(times, 'inject_tail', CHARGE, PULSE_HALF)}",
        "",
        "* Small-signal inputs for the noise analysis",
        "Iac_diff n p dc 0 ac 1",
        "Iac_tail 0 xvco.tail dc 0 ac 1",
    ]
    control = []
    noise_runs = (("diff", "v(p,n)", "Iac_diff", f0),
                  ("tail", "v(xvco.tail)", "Iac_tail", 2 * f0),
                  ("tail_low", "v(xvco.tail)", "Iac_tail", OFFSET))
    for tag, output, source, frequency in noise_runs:
        control += [
            f"noise {output} {source} lin 1 {frequency:.6e} {frequency:.6e} 1",
            f"echo noise_{tag}_start",
            "print all",
            "let onoise_total = onoise_spectrum",
            "let inoise_total = inoise_spectrum",
            "print onoise_total inoise_total",
            f"echo noise_{tag}_end",
            "destroy all",
        ]
    control.append("save p n")
    for tag in ("diff", "tail", "baseline"):
        control += [
            "alterparam inject_diff=" + ("1" if tag == "diff" else "0"),
            "alterparam inject_tail=" + ("1" if tag == "tail" else "0"),
            "reset",
            f"tran {STEP_PS}p {t_stop * 1e9:.4f}n 0 {STEP_PS}p",
            f"wrdata {folder}/isf_{tag}.txt v(p) v(n)",
            "destroy all",
        ]
    log = spice.run(deck(band, vctrl, body, control), folder, "isf")

    # Sensitivities from the injections
    # The detector's master handover kicks the tank's phase at every reference edge, as large
    # as an injection's own step, so the steps of a run without injection are subtracted.
    wave = spice.read_wrdata(folder / "isf_baseline.txt", ["p", "n"])
    _, baseline, _ = isf.phase_steps(wave["x"], wave["p"] - wave["n"], times, GUARD)
    print(f"baseline: rms step {np.sqrt(np.mean(baseline ** 2)) * 1e3:.2f} mrad without injection",
          flush=True)
    sensitivity = {}
    for tag in ("diff", "tail"):
        wave = spice.read_wrdata(folder / f"isf_{tag}.txt", ["p", "n"])
        phases, steps, _ = isf.phase_steps(wave["x"], wave["p"] - wave["n"], times, GUARD)
        steps = steps - baseline
        sensitivity[tag] = (isf.sensitivity_rms(phases, steps, CHARGE),
                            isf.sensitivity_mean(phases, steps, CHARGE),
                            isf.sensitivity_harmonic(phases, steps, CHARGE, 2))
    capacitance = 1.0 / ((2.0 * math.pi * f0) ** 2 * COIL_HENRY)
    rms_isf = isf.normalised_rms(sensitivity["diff"][0], capacitance, amplitude)
    print(f"diff ISF: rms {sensitivity['diff'][0]:.3e} rad/C, mean {sensitivity['diff'][1]:.3e} rad/C",
          flush=True)
    print(f"tail ISF: mean {sensitivity['tail'][1]:.3e} rad/C, 2f0 {sensitivity['tail'][2]:.3e} rad/C",
          flush=True)

    # Apply each sensitivity to its own density
    _, tank_psd = input_referred(log, "diff")
    tail_high_psd, _ = input_referred(log, "tail")
    tail_low_psd, _ = input_referred(log, "tail_low")
    terms = {
        "tank": isf.phase_noise(sensitivity["diff"][0], tank_psd, OFFSET),
        "tail_2f0": isf.phase_noise_harmonic(sensitivity["tail"][2], tail_high_psd, OFFSET),
        "tail_low": isf.phase_noise_baseband(sensitivity["tail"][1], tail_low_psd, OFFSET),
    }
    densities = {"tank": tank_psd, "tail_2f0": tail_high_psd, "tail_low": tail_low_psd}
    for name, part in terms.items():
        print(f"{name}: {math.sqrt(densities[name]) * 1e12:.2f} pA/rtHz, "
              f"{isf.dbc(part):.1f} dBc/Hz at 1 MHz", flush=True)
    return {"f0": f0, "band": band, "vctrl": vctrl, "amplitude": amplitude, "rms_isf": rms_isf,
            "terms": terms, "total": sum(terms.values())}


def main():
    folder = spice.work_folder()
    vdd = spice.corner_vdd()
    print(f"pn_vco: fixed step {STEP_PS} ps", flush=True)
    noise = vco_noise(folder, vdd)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"pn_vco: ngspice CPU {usage.ru_utime + usage.ru_stime:.1f} s")
    print("* l1m_dbc is an estimate: ISF from charge injection applied to .noise densities "
          "at the DC operating point")
    print(f"f_ghz = {noise['f0'] / 1e9:.5f}")
    print(f"band = {noise['band']}")
    print(f"amp_mv = {noise['amplitude'] * 1e3:.1f}")
    print(f"rms_isf = {noise['rms_isf']:.3f}")
    for name, part in noise["terms"].items():
        print(f"{name}_dbc = {isf.dbc(part):.2f}")
    print(f"l1m_dbc = {isf.dbc(noise['total']):.2f}")
    print(f"tstep_ps = {STEP_PS}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, isf.IsfError) as error:
        print(f"pn_vco failed: {error}", file=sys.stderr)
        sys.exit(1)
