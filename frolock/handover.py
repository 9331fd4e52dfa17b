"""Open-loop handover runs of the sampling detector on the oscillator."""

import math

import numpy as np

from frolock import inband, measure, search, spice
from frolock.design import STEP_PS, T_REF

REF_EDGE = 200e-12
KICK_AT = 0.5e-9
KICK_WIDTH = 80e-12
KICK_CHARGE_PER_VOLT = 1.8e-12
FIT_CROSSINGS = 8
# The slave is read this long before the next REF edge, once it has settled on the sample
HELD_READ = 0.3e-9
GATES = ("xmsspd.gate_a", "xmsspd.gate_b")


def deck(title, vdd, band, gsel, vctrl, tstop, amplitude, save=("outp", "outn"), ref_starts=None):
    """Oscillator, detector, gm and filter as in the top cell, preset held.

    REF runs from t = 0 at its own period, or with its rising edges starting at ref_starts.
    Either way its first edge comes at t = 0, because that edge resolves the detector's
    toggle, which the operating point can leave between the rails. The tank is kicked to
    about the given differential peak amplitude."""
    lines = [f"* {title}", spice.header_includes().rstrip(), spice.TRANSIENT_OPTIONS,
             f".include {spice.PROJECT_ROOT}/cells/vco.spice"]

    # supplies and static controls
    lines.append(f"vsupply vdd 0 {vdd}")
    lines.append(f"ven en 0 {vdd}")
    lines.append(f"vvco_en vco_en 0 {vdd}")
    lines += search.bits("b", band, search.BAND_BITS, vdd)
    lines += search.bits("g", gsel, search.BAND_BITS, vdd)
    lines.append(f"vpreset preset_source 0 {vdd}")
    lines.append("rpreset preset_source preset_on 50")
    lines.append(f"vtap tap_source 0 {vctrl:.6f}")
    lines.append("rtap tap_source tap 50")

    # reference through 50 ohm with 200 ps edges
    if ref_starts is None:
        lines.append(search.reference(vdd))
    else:
        if ref_starts[0] != 0.0:
            raise ValueError("the first REF edge must start at t = 0")
        lines.append(f"vref ref_source 0 pwl({ref_pwl(ref_starts, vdd)})")
        lines.append("rref ref_source ref 50")

    # blocks as wired in the top cell
    # The instance order stays the same in every deck, because each instance draws its
    # mismatch in turn and a mismatch sample must be one circuit across the runs.
    lines.append("xvco outp outn vctrl b3 b2 b1 b0 vco_en vdd 0 vco")
    lines.append("xmsspd outp outn ref held_p held_n en vdd 0 msspd")
    lines.append("xgm held_n held_p icp g3 g2 g1 g0 en vdd 0 gm")
    lines.append("xfilter icp vctrl tap preset_on vdd 0 loop_filter")

    # wire loads of the top cell and the LO buffer
    lines += ["cw_outp outp 0 8f", "cw_outn outn 0 8f", "cw_held_p held_p 0 2f", "cw_held_n held_n 0 2f",
              "cw_icp icp 0 3f", "cw_vctrl vctrl 0 5f", "cw_ref ref 0 5f",
              f"cbuffer_p outp 0 {search.LOAD_BUFFER}", f"cbuffer_n outn 0 {search.LOAD_BUFFER}"]

    # kick the tank to its amplitude within a tenth of a cycle
    # A smaller, longer kick left the amplitude, and with it the frequency, settling for 10 ns.
    kick = KICK_CHARGE_PER_VOLT * amplitude / KICK_WIDTH
    lines.append(f"ikick outn outp pulse(0 {kick:.5f} {KICK_AT:.1e} 10p 10p {KICK_WIDTH - 10e-12:.1e} 1)")

    vectors = " ".join(f"v({node})" for node in save)
    lines += [".control", "set num_threads=1", f"save {' '.join(save)}",
              f"tran {STEP_PS}p {tstop:.6e} 0 {STEP_PS}p",
              f"wrdata {title}.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ref_pwl(starts, vdd):
    """PWL points of a reference whose rising edges start at the given times.

    Each edge rises over REF_EDGE and falls half a reference period later, as the pulse
    source does."""
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size == 0:
        raise ValueError("no REF edges given")
    if starts[0] < 0.0:
        raise ValueError(f"first REF edge at {starts[0]:g} s starts before the run")
    if np.any(np.diff(starts) < T_REF / 2 + 2 * REF_EDGE):
        raise ValueError("REF edges closer than half a reference period")
    points = [(0.0, 0.0)] if starts[0] > 0.0 else []
    for start in starts:
        fall = start + T_REF / 2 - REF_EDGE
        points += [(start, 0.0), (start + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def run(name, vdd, band, gsel, vctrl, tstop, amplitude, **options):
    folder = spice.work_folder()
    save = options.setdefault("save", ("outp", "outn"))
    spice.run(deck(name, vdd, band, gsel, vctrl, tstop, amplitude, **options), folder, name)
    return spice.read_wrdata(folder / f"{name}.txt", list(save))


def tank_phase(edges, times, span=FIT_CROSSINGS):
    """Tank phase (deg) at each time from a line through the rising crossings before it.

    Only earlier crossings are used, so the handover that each REF edge starts does not
    move the phase read at that edge."""
    edges = np.asarray(edges, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if edges.ndim != 1 or edges.size < span or span < 2:
        raise measure.MeasurementError(f"need at least {max(span, 2)} tank crossings")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasurementError("tank crossings must rise strictly")
    phases = []
    for time in times:
        last = int(np.searchsorted(edges, time, side="right"))
        if last < span:
            raise measure.MeasurementError(f"fewer than {span} tank crossings before {time:g} s")
        slope, offset = np.polyfit(np.arange(span), edges[last - span:last], 1)
        phases.append((360.0 * (time - offset) / slope) % 360.0)
    return np.array(phases)


def periodic_frequency(edges, t0, periods, cycles_per_period=60):
    """Mean tank frequency over whole reference periods from crossing counts.

    The first crossing after t0 and the crossing a whole number of reference periods of
    cycles later sit at about the same point of the reference period, so a disturbance
    that repeats every period cancels."""
    edges = np.asarray(edges, dtype=float)
    if periods < 1:
        raise measure.MeasurementError("need at least one reference period")
    first = int(np.searchsorted(edges, t0))
    last = first + periods * cycles_per_period
    if last >= edges.size:
        raise measure.MeasurementError(f"only {edges.size - first} crossings after {t0:g} s")
    return periods * cycles_per_period / (edges[last] - edges[first])


def stable_null(phases_deg, values):
    """Tank phase (deg) of the detector's stable null, and the slope there (V/rad).

    The loop settles where the held voltage rises with the tank phase, because the top cell
    feeds the slave to gm inverted and KVCO is positive."""
    coefficients, _ = inband.fit_detector_curve(np.radians(phases_deg), values, harmonics=2)
    rising = [(phase, slope) for phase, slope in inband.detector_slopes(coefficients) if slope > 0]
    if len(rising) != 1:
        raise measure.MeasurementError(f"{len(rising)} rising nulls in the detector curve")
    phase, slope = rising[0]
    return math.degrees(phase) % 360.0, slope


def plan_delay(edges, earliest, phase_deg):
    """REF delay whose first edge, at or after `earliest`, meets the tank at the given phase.

    The tank is extrapolated by a line through the crossings before `earliest`. The delay is
    counted to the start of the 200 ps edge, whose middle is the instant that matters."""
    edges = np.asarray(edges, dtype=float)
    last = int(np.searchsorted(edges, earliest, side="right"))
    if last < FIT_CROSSINGS:
        raise measure.MeasurementError(f"fewer than {FIT_CROSSINGS} tank crossings before {earliest:g} s")
    slope, offset = np.polyfit(np.arange(FIT_CROSSINGS), edges[last - FIT_CROSSINGS:last], 1)
    cycles = math.ceil((earliest - offset) / slope - phase_deg / 360.0)
    return offset + slope * (cycles + phase_deg / 360.0) - REF_EDGE / 2


def held_at_edges(time, held, ref):
    """Slave's held voltage from each REF edge but the last, read just before the next one."""
    time = np.asarray(time, dtype=float)
    held = np.asarray(held, dtype=float)
    if time.ndim != 1 or time.shape != held.shape or not np.all(np.isfinite(held)):
        raise measure.MeasurementError("held voltage must be a finite waveform on the time points")
    ref = np.asarray(ref, dtype=float)
    if ref.ndim != 1 or ref.size < 2 or np.any(np.diff(ref) <= HELD_READ):
        raise measure.MeasurementError("need two or more rising REF edges")
    reads = ref[1:] - HELD_READ
    if reads[0] < time[0] or reads[-1] > time[-1]:
        raise measure.MeasurementError("a held read falls outside the waveform")
    return np.interp(reads, time, held)


def placed_edges(ref, held, kpd, f_tank):
    """REF edges each moved onto the null by the held voltage that it produced.

    The held voltage rises with the tank phase at the stable null, so an edge that left a
    positive voltage sampled late and moves earlier by held / (Kpd 2 pi f). The edge that
    closes the window follows the last one by a reference period."""
    ref = np.asarray(ref, dtype=float)
    held = np.asarray(held, dtype=float)
    if ref.ndim != 1 or held.shape != (ref.size - 1,):
        raise measure.MeasurementError("need one held voltage for each REF edge but the last")
    if not np.all(np.isfinite(held)):
        raise measure.MeasurementError("a held voltage is not finite")
    if not kpd > 0 or not f_tank > 0:
        raise measure.MeasurementError("Kpd and the tank frequency must be positive")
    moved = ref[:-1] - held / (kpd * 2.0 * math.pi * f_tank)
    return np.append(moved, moved[-1] + T_REF)
