"""Open-loop handover runs of the sampling detector on the oscillator."""

import math

import numpy as np

from frolock import inband, measure, search, spice
from frolock.design import F_TARGET, STEP_PS, T_REF

REF_EDGE = 200e-12
KICK_AT = 0.5e-9
KICK_WIDTH = 80e-12
KICK_CHARGE_PER_VOLT = 1.8e-12
FIT_CROSSINGS = 8
# 12 tank cycles, so each clock edge meets the sine a whole number of cycles plus the slip later
NULL_PERIOD = 12 / F_TARGET
NULL_READ = 2e-9
HOLD_STILL_FACTOR = 10.0


def deck(title, vdd, band, gsel, vctrl, tstop, amplitude, ref_delay=None, save=("outp", "outn"),
         sine=False, ref_period=T_REF, ref_starts=None):
    """Oscillator, detector, gm and filter as in the top cell, preset held.

    ref_delay None holds REF low, so one master tracks the tank for the whole run, and
    ref_starts, when given, places each REF edge on its own instead. The
    tank is kicked to about the given differential peak amplitude. With sine, a sine of that
    amplitude drives outp and outn through 100 ohm a side instead, and the oscillator idles
    off on nodes of its own."""
    lines = [f"* {title}", spice.header_includes().rstrip(), spice.TRANSIENT_OPTIONS,
             f".include {spice.PROJECT_ROOT}/cells/vco.spice"]

    # supplies and static controls
    lines.append(f"vsupply vdd 0 {vdd}")
    lines.append(f"ven en 0 {vdd}")
    lines.append(f"vvco_en vco_en 0 {0 if sine else vdd}")
    lines += search.bits("b", band, search.BAND_BITS, vdd)
    lines += search.bits("g", gsel, search.BAND_BITS, vdd)
    lines.append(f"vpreset preset_source 0 {vdd}")
    lines.append("rpreset preset_source preset_on 50")
    lines.append(f"vtap tap_source 0 {vctrl:.6f}")
    lines.append("rtap tap_source tap 50")

    # reference through 50 ohm with 200 ps edges
    if ref_starts is not None:
        lines.append(f"vref ref_source 0 pwl({ref_pwl(ref_starts, vdd)})")
    elif ref_delay is None:
        lines.append("vref ref_source 0 0")
    else:
        high = T_REF / 2 - REF_EDGE if ref_period == T_REF else ref_period / 2 - REF_EDGE
        lines.append(f"vref ref_source 0 pulse(0 {vdd} {ref_delay:.6e} {REF_EDGE:.0e} {REF_EDGE:.0e} "
                     f"{high:.6e} {ref_period:.6e})")
    lines.append("rref ref_source ref 50")

    # blocks as wired in the top cell
    # The instance order stays the same in every deck, because each instance draws its
    # mismatch in turn and a mismatch sample must be one circuit across the runs.
    tank = "idle_p idle_n" if sine else "outp outn"
    lines.append(f"xvco {tank} vctrl b3 b2 b1 b0 vco_en vdd 0 vco")
    lines.append("xmsspd outp outn ref held_p held_n en vdd 0 msspd")
    lines.append("xgm held_n held_p icp g3 g2 g1 g0 en vdd 0 gm")
    lines.append("xfilter icp vctrl tap preset_on vdd 0 loop_filter")

    # wire loads of the top cell and the LO buffer
    lines += ["cw_outp outp 0 8f", "cw_outn outn 0 8f", "cw_held_p held_p 0 2f", "cw_held_n held_n 0 2f",
              "cw_icp icp 0 3f", "cw_vctrl vctrl 0 5f", "cw_ref ref 0 5f",
              f"cbuffer_p outp 0 {search.LOAD_BUFFER}", f"cbuffer_n outn 0 {search.LOAD_BUFFER}"]

    if sine:
        # drive the detector about VDD through 100 ohm a side
        lines.append(f"vtp tp 0 sin({vdd} {amplitude / 2:.6f} {F_TARGET})")
        lines.append(f"vtn tn 0 sin({vdd} {-amplitude / 2:.6f} {F_TARGET})")
        lines += ["rtp tp outp 100", "rtn tn outn 100"]
    else:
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
    if starts[0] < REF_EDGE:
        raise ValueError(f"first REF edge at {starts[0]:g} s leaves no low level before it")
    if np.any(np.diff(starts) < T_REF / 2 + 2 * REF_EDGE):
        raise ValueError("REF edges closer than half a reference period")
    points = [(0.0, 0.0)]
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


def detector_curve(vdd, band, gsel, vctrl, amplitude, phases=8):
    """Held master voltage against the tank phase at the REF edge, from a sine drive.

    The holding master is read just after it samples, so the clock can run at NULL_PERIOD,
    because the sampling instant follows the REF edge by a fixed delay whatever the period.
    The slave would need most of a reference period to slew through these large steps. The
    phase is read from the detector's own input nodes, because the sampler load shifts them
    against the 100 ohm source."""
    slip = 1.0 / (F_TARGET * phases)
    warm_up = 2
    period = NULL_PERIOD + slip
    stop = 1e-9 + (warm_up + phases) * period
    masters = ["xmsspd.hold_ap", "xmsspd.hold_an", "xmsspd.hold_bp", "xmsspd.hold_bn"]
    waves = run("detector_null", vdd, band, gsel, vctrl, stop, amplitude, ref_delay=1e-9,
                save=["outp", "outn"] + masters, sine=True, ref_period=period)
    time = waves["x"]
    edges = measure.crossings(time, waves["outp"] - waves["outn"])
    cycles = np.arange(warm_up, warm_up + phases)
    ref_edges = 1e-9 + REF_EDGE / 2 + cycles * period
    sampled = tank_phase(edges, ref_edges)
    values = held_master(time, waves["xmsspd.hold_ap"] - waves["xmsspd.hold_an"],
                         waves["xmsspd.hold_bp"] - waves["xmsspd.hold_bn"], ref_edges + NULL_READ)
    return sampled, values


def held_master(time, master_a, master_b, reads):
    """Value of whichever master holds at each read time.

    The tracking master sweeps at least the tank's peak over half a tank cycle, while the
    holding one stays still, so the stiller of the two is taken."""
    grid = np.linspace(0.0, 0.5 / F_TARGET, 11)
    values = []
    for read in reads:
        spans, levels = [], []
        for master in (master_a, master_b):
            trace = np.interp(read + grid, time, master)
            spans.append(trace.max() - trace.min())
            levels.append(trace[0])
        if max(spans) < HOLD_STILL_FACTOR * min(spans):
            raise measure.MeasurementError(f"neither master holds at {read:g} s")
        values.append(levels[int(np.argmin(spans))])
    return np.array(values)
