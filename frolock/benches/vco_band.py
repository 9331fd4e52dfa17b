"""VCO band coverage and KVCO.

Run with no argument, the bench simulates the netlist that signoff gives it, where the drawn
core is extracted. Run as "vco_band schematic", it simulates every cell from its schematic, the
drawn ones with their estimated wire loads (spice.schematic_netlist).
"""

import resource
import sys

import numpy as np

from frolock import measure, search, spice, stepcheck
from frolock.tank import loads
from frolock.design import F_TARGET, STEP_PS, WINDOW_HIGH, WINDOW_LOW

SWEEP_STEPS = 4
T_SETTLE = 3.5e-9
T_STOP = 8e-9
CODES = range(16)

# The step's correction differs from point to point, because the shift between the step and half
# of it runs 0.73 to 1.04 of (w h)^2 / 12 over the bank. The corrections of the overlaps of one
# corner differed by up to 0.13 of the step's error at the top of the bank, so every point within
# a quarter of that error of an edge is rerun.
OVERLAP_SHARE = 0.25


def deck(runs, folder, name, step_ps, includes):
    """One session that simulates every (code, vctrl) pair in runs at a maximum step of step_ps.

    includes holds the lines that bring in the models and the cells.
    """
    lines = [
        "* vco_band",
        includes.rstrip(),
        spice.TRANSIENT_OPTIONS,
        ".include cells/vco.spice",
        ".include cells/divider.spice",
        ".param code3=0 code2=0 code1=0 code0=0 vctrl_set=1.0",
        "",
        "* Supply, enable and bank code through 50 ohm",
        "Vdd vdd 0 {vdd}",
        "Ven en_source 0 {vdd}",
        "Ren en_source en 50",
    ]
    for bit in range(4):
        lines += [f"Vb{bit} b{bit}_source 0 {{vdd*code{bit}}}", f"Rb{bit} b{bit}_source b{bit} 50"]
    lines += [
        "",
        "* Control voltage through a loop-filter-like source impedance",
        "Vvctrl vctrl_source 0 {vctrl_set}",
        "XRvctrl vctrl_source vctrl 0 sky130_fd_pr__res_high_po_0p35 l=10.5",
        "XCvctrl vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=67 l=67",
        "",
        "Xvco p n vctrl b3 b2 b1 b0 en vdd 0 vco",
        "",
        "* Kick the tank near its final amplitude",
        "Ikick n p pulse(0 10m 0 20p 20p 160p 1)",
        "",
        loads(divider_running=True).rstrip(),
        "",
        ".control",
        "set num_threads=1",
        "save p n",
    ]
    for index, (code, vctrl) in enumerate(runs):
        for bit in range(4):
            lines.append(f"alterparam code{bit}={(code >> bit) & 1}")
        lines += [
            f"alterparam vctrl_set={vctrl:.6f}",
            "reset",
            f"tran {step_ps:g}p {T_STOP * 1e9:g}n 0 {step_ps:g}p",
            f"wrdata {folder}/{name}_{index}.txt v(p) v(n)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(runs, folder, name, includes, step_ps=STEP_PS):
    """Frequency (Hz) and differential peak amplitude (V) of each run."""
    spice.run(deck(runs, folder, name, step_ps, includes), folder, name)
    results = []
    for index, (code, vctrl) in enumerate(runs):
        wave = spice.read_wrdata(folder / f"{name}_{index}.txt", ["p", "n"])
        t = wave["x"]
        d = wave["p"] - wave["n"]
        frequency = measure.frequency(t, d, T_SETTLE, T_STOP)
        settled = d[t >= T_SETTLE]
        amplitude = 0.5 * (settled.max() - settled.min())
        if amplitude < 0.05:
            raise spice.SimulationError(f"code {code} at {vctrl:.3f} V does not oscillate")
        print(f"code {code:2d} vctrl {vctrl:.3f} V: {frequency / 1e9:.4f} GHz, "
              f"{amplitude * 1e3:.0f} mV", flush=True)
        results.append((frequency, amplitude))
    return results


def overlap(f_low, f_high):
    """Smallest overlap between neighbouring codes (Hz), negative for a hole."""
    return min(f_high[code + 1] - f_low[code] for code in range(len(f_low) - 1))


def overlap_codes(f_low, f_high, margin):
    """Lower codes of the neighbouring pairs whose overlap lies within margin (Hz) of the smallest."""
    if len(f_low) < 2 or len(f_high) != len(f_low):
        raise measure.MeasurementError("overlap needs two or more codes at both window ends")
    overlaps = [f_high[code + 1] - f_low[code] for code in range(len(f_low) - 1)]
    smallest = min(overlaps)
    return [code for code, value in enumerate(overlaps) if value <= smallest + margin]


def edge_points(f_low, f_high, margin):
    """(code, end) of every point that may set an edge once the step is corrected.

    end is 0 for the window bottom and 1 for its top. The points within margin (Hz) of the
    lowest and of the highest are taken, and both points of every neighbouring pair whose
    overlap lies within margin of the smallest.
    """
    value = {(code, 0): f for code, f in enumerate(f_low)}
    value.update({(code, 1): f for code, f in enumerate(f_high)})
    lowest, highest = min(value.values()), max(value.values())
    chosen = {point for point, f in value.items() if f <= lowest + margin or f >= highest - margin}
    for code in overlap_codes(f_low, f_high, margin):
        chosen |= {(code, 0), (code + 1, 1)}
    return sorted(chosen)


def overlap_margin(f_low, f_high, step):
    """Margin (Hz) within which the step's correction can reorder the edges."""
    top = max(f_low + f_high)
    return OVERLAP_SHARE * stepcheck.fractional_error(top, step) * top


def codes_around(f_low, f_high, f_target):
    """The two neighbouring codes whose ranges lie nearest to f_target."""
    centres = [0.5 * (low + high) for low, high in zip(f_low, f_high)]
    nearest = min(range(len(centres)), key=lambda code: abs(centres[code] - f_target))
    if nearest == len(centres) - 1 or (nearest > 0 and centres[nearest] < f_target):
        return nearest - 1, nearest
    return nearest, nearest + 1


def searched_code(f_high, f_target):
    """Largest code that still reaches f_target at the window top, as band select picks it."""
    reaching = [code for code, f in enumerate(f_high) if f >= f_target]
    if not reaching:
        raise measure.MeasurementError("no code reaches the target at the window top")
    return max(reaching)


def kvco_range(vctrl, frequencies):
    """Smallest and largest slope (Hz/V) between neighbouring vctrl steps."""
    slopes = np.diff(np.asarray(frequencies)) / np.diff(np.asarray(vctrl))
    return slopes.min(), slopes.max()


VIEWS = ("extracted", "schematic")


def netlist_includes(view, folder):
    """Include lines for the view, and a line that says what is simulated."""
    if view == "extracted":
        return spice.header_includes(), "netlist as signoff gives it (drawn cells extracted)"
    includes, wired = spice.schematic_netlist_includes(folder)
    if not wired:
        return includes, "every cell from its schematic, no cell with estimated wire loads"
    return includes, ("every cell from its schematic, estimated wire loads in "
                      + ", ".join(wired))


def main(argv):
    if len(argv) > 1 or (argv and argv[0] not in VIEWS):
        raise ValueError(f"usage: vco_band [{' | '.join(VIEWS)}], not {' '.join(argv)}")
    view = argv[0] if argv else "extracted"
    folder = spice.work_folder()
    vdd = spice.corner_vdd()
    includes, what = netlist_includes(view, folder)
    print(f"vco_band: {view} view, {what}", flush=True)
    low, high = WINDOW_LOW * vdd, WINDOW_HIGH * vdd
    half_step = STEP_PS / 2
    print(f"vco_band: window {low:.3f} to {high:.3f} V, fixed step {STEP_PS:g} ps, "
          f"edges also at {half_step:g} ps", flush=True)

    # Run every code at both window ends
    runs = [(code, vctrl) for code in CODES for vctrl in (low, high)]
    results = simulate(runs, folder, "band", includes)
    f_low = [results[2 * code][0] for code in CODES]
    f_high = [results[2 * code + 1][0] for code in CODES]

    # Rerun the edge points at half the step and extrapolate to the circuit's frequency
    margin = overlap_margin(f_low, f_high, STEP_PS * 1e-12)
    points = edge_points(f_low, f_high, margin)
    half_runs = [(code, (low, high)[end]) for code, end in points]
    half_results = simulate(half_runs, folder, "edges_half_step", includes, half_step)
    simulated = {(code, 0): f for code, f in enumerate(f_low)}
    simulated.update({(code, 1): f for code, f in enumerate(f_high)})
    corrected = {}
    rejected = []
    for (code, end), (f_half, _) in zip(points, half_results):
        f_step = simulated[(code, end)]
        where = (f"code {code:2d} at the window {('bottom', 'top')[end]}: {f_step / 1e9:.5f} GHz "
                 f"at {STEP_PS:g} ps, {f_half / 1e9:.5f} at {half_step:g} ps")
        try:
            corrected[(code, end)], ratio = stepcheck.corrected_frequency(
                f_step, f_half, STEP_PS * 1e-12)
        except ValueError as error:
            print(f"{where}, rejected", flush=True)
            rejected.append(f"code {code} ({error})")
            continue
        print(f"{where}, shift {ratio:.3f} of the prediction, "
              f"{corrected[(code, end)] / 1e9:.5f} GHz corrected", flush=True)
    if rejected:
        raise measure.MeasurementError("no step correction for " + "; ".join(rejected))
    pairs = overlap_codes(f_low, f_high, margin)
    sim_pair = min(pairs, key=lambda code: f_high[code + 1] - f_low[code])
    corrected_pair = min(pairs, key=lambda code: corrected[(code + 1, 1)] - corrected[(code, 0)])
    overlap_corrected = corrected[(corrected_pair + 1, 1)] - corrected[(corrected_pair, 0)]
    fmin_corrected = min(corrected.values())
    fmax_corrected = max(corrected.values())
    print(f"edges at {STEP_PS:g} ps: {min(f_low + f_high) / 1e9:.5f} to "
          f"{max(f_low + f_high) / 1e9:.5f} GHz, overlap {overlap(f_low, f_high) / 1e6:.3f} MHz "
          f"between codes {sim_pair} and {sim_pair + 1}")
    print(f"edges corrected: {fmin_corrected / 1e9:.5f} to {fmax_corrected / 1e9:.5f} GHz, "
          f"overlap {overlap_corrected / 1e6:.3f} MHz between codes {corrected_pair} and "
          f"{corrected_pair + 1}", flush=True)

    # Sweep vctrl at the searched code and the one below it in frequency
    searched = searched_code(f_high, F_TARGET)
    sweep_codes = sorted({searched, min(searched + 1, CODES[-1])})
    vctrl = np.linspace(low, high, SWEEP_STEPS + 1)
    inner = vctrl[1:-1]
    delta = search.kvco_step(vdd)
    runs = [(code, value) for code in sweep_codes for value in inner] + [(searched, high - delta)]
    inner_results = simulate(runs, folder, "sweep", includes)
    slopes = []
    for position, code in enumerate(sweep_codes):
        middle = [f for f, _ in inner_results[position * len(inner):(position + 1) * len(inner)]]
        sweep = [f_low[code], *middle, f_high[code]]
        slopes += kvco_range(vctrl, sweep)
        print(f"code {code:2d}: KVCO {min(slopes[-2:]) / 1e6:.1f} to "
              f"{max(slopes[-2:]) / 1e6:.1f} MHz/V", flush=True)
    kvco_top = (f_high[searched] - inner_results[-1][0]) / delta

    amplitudes = [a for _, a in results + half_results + inner_results]
    ngspice_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"vco_band: {len(results) + len(half_results) + len(inner_results)} runs, ngspice CPU "
          f"{ngspice_cpu.ru_utime + ngspice_cpu.ru_stime:.1f} s")
    print(f"searched code {searched}")
    print(f"fmin_sim_ghz = {min(f_low + f_high) / 1e9:.5f}")
    print(f"fmax_sim_ghz = {max(f_low + f_high) / 1e9:.5f}")
    print(f"overlap_sim_mhz = {overlap(f_low, f_high) / 1e6:.3f}")
    print(f"fmin_ghz = {fmin_corrected / 1e9:.5f}")
    print(f"fmax_ghz = {fmax_corrected / 1e9:.5f}")
    print(f"overlap_mhz = {overlap_corrected / 1e6:.3f}")
    print(f"kvco_min = {min(slopes) / 1e6:.2f}")
    print(f"kvco_max = {max(slopes) / 1e6:.2f}")
    print(f"kvco_top_mhz_per_v = {kvco_top / 1e6:.2f}")
    print(f"amp_min_mv = {min(amplitudes) * 1e3:.1f}")
    print(f"amp_low_mv = {results[2 * searched][1] * 1e3:.1f}")
    print(f"amp_high_mv = {results[2 * searched + 1][1] * 1e3:.1f}")
    print(f"tstep_ps = {STEP_PS}")
    print(f"half_step_ps = {half_step}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimulationError, ValueError) as error:
        print(f"vco_band failed: {error}", file=sys.stderr)
        sys.exit(1)
