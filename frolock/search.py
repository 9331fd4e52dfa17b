"""Band, preset and gain search on the whole circuit, by the band-select algorithm."""

import math
from dataclasses import dataclass, field

import numpy as np

from frolock import cosim, measure, spice
from frolock.tank import find_state
from frolock.design import F_TARGET, STEP_PS, T_REF, WINDOW_HIGH, WINDOW_LOW

BAND_BITS = 4
PRESET_BITS = 8
PRESET_TOP = (1 << PRESET_BITS) - 1
KVCO_STEPS = 16
# A band must reach the target by two counts of 4096 reference cycles at the window's top, as
# band_select requires, so that the preset never ends on the DAC's last code
BAND_MARGIN = 2.0 / 4096
PRESET_SEARCH_COUNTS = 8
# A tank below this differential swing has not started, so its frequency means nothing
MIN_AMPLITUDE = 0.1
GM_UNIT = 1.0e-6
# gm times KVCO that gsel aims at, with R at 10 k; Kpd follows the tank amplitude, so this
# sits where the fast corner's larger swing still leaves the phase margin
GM_KVCO_NOMINAL = 13.8e-6 * 60e6
SETTLE = 12e-9
COUNT_SPAN = 12e-9
LOAD_BUFFER = "30f"
REF_EDGE = 200e-12
CELLS = ("vco", "divider", "frolock")
VCO_SAVE = ("outp", "outn", "xmsspd.gate_a", "xmsspd.gate_b")
# Master sampler gates of the top cell
TOP_GATES = ("xdut.xmsspd.gate_a", "xdut.xmsspd.gate_b")


@dataclass
class Frozen:
    band: int
    preset: int
    gsel: int
    kvco: float
    f_search: float
    counts: list = field(default_factory=list)
    vctrl: float = None
    amplitude: float = None
    # oscillator runs of the state's band as (vctrl, f), and the neighbouring band's frequency at
    # the window's top as (band, f), from the same search
    band_points: list = field(default_factory=list)
    neighbour_top: tuple = None


def bits(name, value, width, vdd):
    lines = []
    for index in range(width):
        level = vdd if (value >> index) & 1 else 0.0
        lines.append(f"v{name}{index} {name}{index} 0 {level}")
    return lines


def top_deck(title, vdd, band, preset, gsel, *, tstop, div_en=True, ref_delay=0.0, logic=None,
             save=("outp", "outn"), kick=True):
    """Deck of the whole circuit with static band-select outputs, or with band_select's own
    logic driving them for a cosim.Plan given as logic.

    A run with the logic also writes the logic's waveforms to TITLE_logic.txt and prints the
    extremes of every code pin."""
    if logic is not None and ((band, preset, gsel) != (logic.band, logic.preset, logic.gsel) or div_en):
        raise cosim.LogicError("the logic's codes differ from the deck's, or the divider is asked to run")
    lines = [f"* {title}", spice.header_includes().rstrip(), spice.TRANSIENT_OPTIONS]
    lines += [f".include {spice.PROJECT_ROOT}/cells/{cell}.spice" for cell in CELLS]

    # supplies and band-select controls
    lines.append(f"vsupply vdd 0 {vdd}")
    lines.append(f"ven en 0 {vdd}")
    if logic is not None:
        lines += cosim.deck_lines(logic, vdd)
    else:
        lines += bits("b", band, BAND_BITS, vdd)
        lines += bits("p", preset, PRESET_BITS, vdd)
        lines += bits("g", gsel, BAND_BITS, vdd)
        # The running divider has no DC solution, so it is enabled just after the operating point.
        if div_en:
            lines.append(f"vdiv div_en 0 pwl(0 0 0.5n 0 0.7n {vdd})")
        else:
            lines.append("vdiv div_en 0 0")
        lines.append(f"vpreset preset_source 0 {vdd}")
        lines.append("rpreset preset_source preset_on 50")

    # reference through 50 ohm with 200 ps edges
    high = T_REF / 2 - 200e-12
    lines.append(f"vref ref_source 0 pulse(0 {vdd} {ref_delay:.6e} 200p 200p {high:.6e} {T_REF:.6e})")
    lines.append("rref ref_source ref 50")

    # circuit and loads
    lines.append("xdut ref en b3 b2 b1 b0 p7 p6 p5 p4 p3 p2 p1 p0 g3 g2 g1 g0 preset_on div_en "
                 "outp outn div_out released vctrl vdd 0 frolock")
    lines.append(f"cbuffer_p outp 0 {LOAD_BUFFER}")
    lines.append(f"cbuffer_n outn 0 {LOAD_BUFFER}")
    # The flip-flop that stands for band select's input is left out of runs with the divider
    # powered down, because div_out then stays still and its load cannot reach the tank, while
    # its 24 transistors cost about 12 % of every time point.
    if div_en:
        lines.append("xflop div_out 0 0 0 vdd vdd flop_q sky130_fd_sc_hd__dfxtp_1")

    # start the tank near its amplitude to shorten the run
    if kick:
        lines.append("ikick outn outp pulse(0 2m 0 50p 50p 400p 1)")

    logic_save = cosim.SAVE if logic is not None else ()
    saved = list(dict.fromkeys((*save, *logic_save, *(cosim.CODE_PINS if logic is not None else ()))))
    vectors = " ".join(f"v({node})" for node in save)
    lines += [".control", "set num_threads=1", *(cosim.control_lines() if logic is not None else []),
              f"save {' '.join(saved)}", f"tran {STEP_PS}p {tstop:.6e} 0 {STEP_PS}p",
              f"wrdata {title}.txt {vectors}"]
    if logic is not None:
        lines.append(f"wrdata {title}_logic.txt {' '.join(f'v({node})' for node in logic_save)}")
        lines += cosim.pin_lines()
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_top(name, vdd, band, preset, gsel, **options):
    folder = spice.work_folder()
    save = options.setdefault("save", ("outp", "outn"))
    spice.run(top_deck(name, vdd, band, preset, gsel, **options), folder, name)
    return spice.read_wrdata(folder / f"{name}.txt", list(save))


def reference(vdd):
    """REF from t = 0 through 50 ohm with 200 ps edges, as in the top deck's counts."""
    high = T_REF / 2 - REF_EDGE
    return (f"vref ref_source 0 pulse(0 {vdd} 0 {REF_EDGE:.0e} {REF_EDGE:.0e} {high:.6e} {T_REF:.6e})\n"
            "rref ref_source ref 50")


def ref_edges(stop):
    """Middles of the rising REF edges of a reference that starts at t = 0, up to stop."""
    return REF_EDGE / 2 + T_REF * np.arange(math.floor(stop / T_REF) + 1)


def tank(data):
    return data["x"], data["outp"] - data["outn"]


def count(name, vdd, band, preset, gsel=6, div_en=True):
    """Tank frequency in a short run, standing for the band-select counter."""
    stop = SETTLE + COUNT_SPAN
    data = run_top(name, vdd, band, preset, gsel, div_en=div_en, tstop=stop, save=("outp", "outn") + TOP_GATES)
    time, diff = tank(data)
    f = measure.frequency(time, diff, SETTLE, stop)
    if measure.amplitude(time, diff, SETTLE, stop) < MIN_AMPLITUDE:
        raise measure.MeasurementError(f"{name}: the tank has not started")

    # REF runs from t = 0, and exactly one master must track between its edges
    tracking = "".join(measure.tracking_masters(time, data[TOP_GATES[0]], data[TOP_GATES[1]], vdd, SETTLE,
                                                min(stop, time[-1]), ref_edges(stop)))
    print(f"  {name}: band {band} preset {preset} -> {f / 1e9:.5f} GHz, master {tracking} tracking",
          flush=True)
    return f


def gsel_for(kvco):
    """Transconductor setting that keeps gm times KVCO near nominal."""
    if kvco <= 0:
        raise measure.MeasurementError(f"KVCO {kvco / 1e6:.1f} MHz/V has the wrong sign")
    return max(0, min(15, int(round(GM_KVCO_NOMINAL / (GM_UNIT * kvco))) - 1))


def preset_volts(code, vdd):
    return vdd * (WINDOW_LOW + (WINDOW_HIGH - WINDOW_LOW) * code / PRESET_TOP)


def band_search(frequency_at_top):
    """Largest band code that still reaches the target with the margin at the window's top, and its frequency."""
    band, f_band = 0, None
    for bit in reversed(range(BAND_BITS)):
        trial = band | (1 << bit)
        f = frequency_at_top(trial)
        if f >= F_TARGET * (1 + BAND_MARGIN):
            band, f_band = trial, f
    return band, f_band


def successive_approximation(frequency_at):
    """Preset that the band-select logic keeps: largest code at or below the target, then the nearer of it and the next."""
    preset = 0
    for bit in reversed(range(PRESET_BITS)):
        trial = preset | (1 << bit)
        if frequency_at(trial) <= F_TARGET:
            preset = trial
    candidates = [preset] + ([preset + 1] if preset < PRESET_TOP else [])
    return min(candidates, key=lambda code: abs(frequency_at(code) - F_TARGET))


def preset_search(frequency_at, f_top=None):
    """Nearer of the two neighbouring presets that bracket the target, in a few counts.

    Secant steps through the two latest counts, kept inside the bracket, reach the same pair
    as the band-select logic's successive approximation on a monotonic oscillator in about
    half the counts. Returns the preset and every count taken."""
    measured = {}

    def at(code):
        if code not in measured:
            if len(measured) >= PRESET_SEARCH_COUNTS + (f_top is not None):
                raise measure.MeasurementError(f"preset not bracketed within {PRESET_SEARCH_COUNTS} counts")
            f = frequency_at(code)
            if not math.isfinite(f) or f <= 0:
                raise measure.MeasurementError(f"count at preset {code} gave {f}")
            measured[code] = f
        return measured[code]

    if f_top is not None:
        measured[PRESET_TOP] = f_top
    low, high = 0, PRESET_TOP
    if at(high) <= F_TARGET:
        return high, measured
    if at(low) > F_TARGET:
        return min((0, 1), key=lambda code: abs(at(code) - F_TARGET)), measured

    # Close the bracket, f(low) <= target < f(high)
    previous, latest = low, high
    while high - low > 1:
        span = at(latest) - at(previous)
        if span != 0:
            guess = latest + (F_TARGET - at(latest)) * (latest - previous) / span
        else:
            guess = 0.5 * (low + high)
        code = min(high - 1, max(low + 1, int(round(guess))))
        previous, latest = latest, code
        if at(code) <= F_TARGET:
            low = code
        else:
            high = code
    return min((low, high), key=lambda code: abs(at(code) - F_TARGET)), measured


def frozen_state(vdd=None):
    """Run the search and return the frozen band, preset, KVCO and gsel."""
    vdd = spice.corner_vdd() if vdd is None else vdd
    counts = []
    print("band search", flush=True)

    def at_top(code):
        f = count(f"band_{code}", vdd, code, PRESET_TOP)
        counts.append(("band", code, PRESET_TOP, f))
        return f

    band, f_band = band_search(at_top)
    print("preset search", flush=True)

    def at_preset(code):
        f = count(f"preset_{code}", vdd, band, code)
        counts.append(("preset", band, code, f))
        return f

    preset, measured = preset_search(at_preset, f_band)
    other = preset - KVCO_STEPS if preset >= KVCO_STEPS else preset + KVCO_STEPS
    if other in measured:
        f_other = measured[other]
    else:
        f_other = count(f"kvco_{other}", vdd, band, other)
        counts.append(("kvco", band, other, f_other))
    kvco = (measured[preset] - f_other) / (preset_volts(preset, vdd) - preset_volts(other, vdd))
    gsel = gsel_for(kvco)
    print(f"frozen: band {band} preset {preset} kvco {kvco / 1e6:.1f} MHz/V gsel {gsel}", flush=True)
    return Frozen(band, preset, gsel, kvco, measured[preset], counts)


def vco_deck(title, vdd, band, vctrl, tstop, step_ps=STEP_PS):
    """Deck of the oscillator with the detector on its tank and vctrl set through the filter's R and C1.

    REF runs from t = 0 as in the locked loop, because its first edge resolves a toggle that the
    operating point leaves between the rails, and one master then tracks the tank."""
    lines = [f"* {title}", spice.header_includes().rstrip(), spice.TRANSIENT_OPTIONS,
             f".include {spice.PROJECT_ROOT}/cells/vco.spice"]
    lines.append(f"vsupply vdd 0 {vdd}")
    lines.append(f"ven en 0 {vdd}")
    lines += bits("b", band, BAND_BITS, vdd)
    # A detector enable raised after the operating point would also resolve the toggle, but
    # its follower bias then settles for some 50 ns and moves the tank by 150 to 240 ppm.
    lines.append(reference(vdd))
    lines.append(f"vset vctrl_source 0 {vctrl:.6f}")
    lines.append("xrset vctrl_source vctrl 0 sky130_fd_pr__res_high_po_0p69 l=40")
    lines.append("xcset vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5")
    lines.append("xvco outp outn vctrl b3 b2 b1 b0 en vdd 0 vco")
    lines.append("xmsspd outp outn ref held_p held_n en vdd 0 msspd")
    lines.append(f"cbuffer_p outp 0 {LOAD_BUFFER}")
    lines.append(f"cbuffer_n outn 0 {LOAD_BUFFER}")
    lines.append("ikick outn outp pulse(0 2m 1n 50p 50p 400p 1)")
    vectors = " ".join(f"v({node})" for node in VCO_SAVE)
    lines += [".control", "set num_threads=1", f"save {' '.join(VCO_SAVE)}",
              f"tran {step_ps}p {tstop:.6e} 0 {step_ps}p",
              f"wrdata {title}.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vco_tone(name, vdd, band, vctrl, step_ps=STEP_PS):
    """Frequency (Hz) and differential peak amplitude (V) of the oscillator with vctrl set.

    The run counts only with exactly one master tracking over the whole count."""
    folder = spice.work_folder()
    stop = 1e-9 + SETTLE + COUNT_SPAN
    spice.run(vco_deck(name, vdd, band, vctrl, stop, step_ps), folder, name)
    data = spice.read_wrdata(folder / f"{name}.txt", list(VCO_SAVE))
    time, diff = tank(data)
    master = "".join(measure.tracking_masters(time, data["xmsspd.gate_a"], data["xmsspd.gate_b"], vdd,
                                              stop - COUNT_SPAN, min(stop, time[-1]), ref_edges(stop)))
    f = measure.frequency(time, diff, stop - COUNT_SPAN, stop)
    amplitude = measure.amplitude(time, diff, stop - COUNT_SPAN, stop)
    if amplitude < MIN_AMPLITUDE:
        raise measure.MeasurementError(f"{name}: the tank swings {amplitude * 1e3:.1f} mV, it has not started")
    print(f"  {name}: band {band} vctrl {vctrl:.4f} V -> {f / 1e9:.5f} GHz, "
          f"{amplitude * 1e3:.0f} mV, master {master} tracking", flush=True)
    return f, amplitude


def vco_count(name, vdd, band, vctrl, step_ps=STEP_PS):
    return vco_tone(name, vdd, band, vctrl, step_ps)[0]


def kvco_step(vdd):
    """Span of KVCO_STEPS preset codes in volts, over which KVCO is measured."""
    return KVCO_STEPS * (preset_volts(PRESET_TOP, vdd) - preset_volts(0, vdd)) / PRESET_TOP


def lock_floor(state, vdd):
    """Lowest vctrl at which band select can leave the state's band locked, by interpolation on
    the band's own oscillator runs, with the frequency that it must reach there.

    Band select keeps the largest band that reaches the target at the window's top, so the
    state's band holds the target down to the frequency that the next band up reaches at the
    top. Band 15 has no band above and takes its own step to band 14 below its top instead."""
    points = sorted(state.band_points, key=lambda point: point[1])
    if len(points) < 2 or state.neighbour_top is None:
        raise measure.MeasurementError("the state holds no band runs to find the lock range from")
    vctrl, f = np.array([point[0] for point in points]), np.array([point[1] for point in points])
    if np.any(np.diff(vctrl) <= 0):
        raise measure.MeasurementError("the tank frequency does not rise with vctrl at the state's band")
    top = preset_volts(PRESET_TOP, vdd)
    f_top = float(f[np.argmin(np.abs(vctrl - top))])
    neighbour, f_neighbour = state.neighbour_top
    if neighbour == state.band + 1:
        floor = f_neighbour
    elif neighbour == state.band - 1:
        floor = f_top - (f_neighbour - f_top)
    else:
        raise measure.MeasurementError(f"band {neighbour} is not next to band {state.band}")
    if not floor < f_top:
        raise measure.MeasurementError(f"the lock range's floor {floor / 1e9:.5f} GHz is not under the "
                                       f"band's top {f_top / 1e9:.5f} GHz")
    return max(preset_volts(0, vdd), float(np.interp(floor, f, vctrl))), floor


def vco_state(vdd=None):
    """KVCO and gsel near the frozen state, from oscillator runs with vctrl set directly.

    The band comes from the same search as band select's, and the preset from two secant
    steps on vctrl, so it lands within a few preset steps of the full search."""
    vdd = spice.corner_vdd() if vdd is None else vdd
    top = preset_volts(PRESET_TOP, vdd)
    bottom = preset_volts(0, vdd)
    tones = {}

    def tone_at(band, vctrl):
        tones[band, vctrl] = vco_tone(f"vstate_{len(tones)}", vdd, band, vctrl)
        return tones[band, vctrl][0]

    try:
        band, vctrl, f = find_state(tone_at, BAND_BITS, bottom, top, F_TARGET)
    except ValueError as error:
        raise measure.MeasurementError(str(error)) from error
    amplitude = tones[band, vctrl][1]
    delta = kvco_step(vdd)
    f_below = vco_count("vkvco", vdd, band, vctrl - delta)
    kvco = (f - f_below) / delta
    gsel = gsel_for(kvco)
    print(f"oscillator state: band {band} vctrl {vctrl:.4f} V kvco {kvco / 1e6:.1f} MHz/V "
          f"gsel {gsel} amplitude {amplitude * 1e3:.0f} mV", flush=True)
    preset = int(round((vctrl - bottom) / (top - bottom) * PRESET_TOP))
    points = sorted([(v, tone[0]) for (code, v), tone in tones.items() if code == band]
                    + [(vctrl - delta, f_below)])
    # the search from the MSB always counts the next band up at the top, and band 15 counts 14
    neighbour = band + 1 if band < (1 << BAND_BITS) - 1 else band - 1
    if (neighbour, top) not in tones:
        raise measure.MeasurementError(f"the band search did not count band {neighbour} at the window's top")
    return Frozen(band, preset, gsel, kvco, f, vctrl=vctrl, amplitude=amplitude, band_points=points,
                  neighbour_top=(neighbour, tones[neighbour, top][0]))
