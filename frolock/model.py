"""Real-number model of the loop in Icarus."""

import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from frolock import measure, release, spice
from frolock.design import F_REF, F_TARGET

PROJECT_ROOT = Path(__file__).resolve().parent.parent
SOURCES = tuple(PROJECT_ROOT / "model" / name for name in (
    "noise.sv", "detector.sv", "gm.sv", "loop_filter.sv", "vco.sv", "release_guard.sv",
    "frolock_model.sv"))
PROGRAM = "frolock_model.vvp"
RATIO = 60
VCO_OFFSET = 1e6

# Lock judged as the loop bench does: mean frequency over cycles 30 to 50 after the release
WINDOW = (30, 50)
LOCK_PPM = 10.0
SETTLED_PPM = 20.0
MAX_WAIT = 400
RELEASE_SUBSTEPS = 4

# Jitter from a long locked run, Welch segments of 2^14 periods (2.4 kHz bins)
JITTER_BAND = (10e3, 10e6)
JITTER_SETTLE = 4096
JITTER_SEGMENT = 1 << 14
JITTER_SEGMENTS = 15
JITTER_SUBSTEPS = 1
# A locked run keeps its sampled phase on the stable half of the detector curve, so it never slips
LOCKED_PHASE_RAD = math.pi / 2


class ModelError(RuntimeError):
    pass


@dataclass
class Figures:
    kpd: float            # V/rad at the gm input
    delay: float          # s, slave settling after the REF edge
    gm: float             # S at the frozen gsel
    current_limit: float  # A
    r: float
    c1: float
    c2: float
    vctrl_points: np.ndarray  # V, rising
    f_points: np.ndarray      # Hz at those vctrl, frozen band
    threshold: float      # V, release guard
    inband_dbc: float = None  # dBc/Hz, None = no noise
    vco_dbc: float = None     # dBc/Hz at 1 MHz, None = no noise


def check_figures(figures):
    """Raise ModelError on a figure that the model cannot use."""
    for name in ("kpd", "delay", "gm", "current_limit", "r", "c1", "c2", "threshold"):
        value = getattr(figures, name)
        if value is None or not math.isfinite(value) or value <= 0:
            raise ModelError(f"figure {name} = {value} must be positive")
    if figures.delay >= 0.5 / F_REF:
        raise ModelError(f"slave delay {figures.delay * 1e9:.2f} ns is beyond half a reference period")
    vctrl = np.asarray(figures.vctrl_points, dtype=float)
    f = np.asarray(figures.f_points, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != f.shape or vctrl.size < 2:
        raise ModelError("the f(vctrl) table needs two or more matching points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(f))):
        raise ModelError("the f(vctrl) table holds a value that is not finite")
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(f) <= 0):
        raise ModelError("the f(vctrl) table must rise in vctrl and in frequency")
    for name in ("inband_dbc", "vco_dbc"):
        value = getattr(figures, name)
        if value is not None and not (math.isfinite(value) and value < 0):
            raise ModelError(f"{name} = {value} is not a density in dBc/Hz")
    return vctrl, f


def vctrl_at(figures, frequency):
    """Control voltage (V) at which the table reaches frequency, its end segments extended."""
    vctrl, f = check_figures(figures)
    index = int(np.clip(np.searchsorted(f, frequency) - 1, 0, f.size - 2))
    return float(vctrl[index] + (frequency - f[index]) * (vctrl[index + 1] - vctrl[index])
                 / (f[index + 1] - f[index]))


def run_folder(folder):
    """The folder given, or the bench's own $SIGNOFF_DIR for None."""
    return Path(folder) if folder is not None else spice.work_folder()


def program(folder):
    """Compile the model once into folder, again only when a source is newer."""
    folder = run_folder(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / PROGRAM
    for source in SOURCES:
        if not source.is_file():
            raise ModelError(f"missing model source {source}")
    if target.is_file() and target.stat().st_mtime >= max(s.stat().st_mtime for s in SOURCES):
        return target
    print(f"iverilog {target}", flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"iverilog failed:\n{result.stdout}")
    return target


def parameter_text(figures, preset, request_phase_deg, cycles, seed, start_released, substeps):
    vctrl, f = check_figures(figures)
    noise = figures.inband_dbc is not None or figures.vco_dbc is not None
    if noise and (figures.inband_dbc is None or figures.vco_dbc is None):
        raise ModelError("a run with noise needs both the in-band and the VCO density")
    values = {
        "kpd": figures.kpd, "delay": figures.delay, "gm": figures.gm,
        "current_limit": figures.current_limit, "r": figures.r, "c1": figures.c1, "c2": figures.c2,
        "threshold": figures.threshold, "f_ref": F_REF, "ratio": RATIO, "preset": preset,
        "request_phase": math.radians(request_phase_deg),
        "inband_dbc": figures.inband_dbc if noise else -200.0,
        "vco_dbc": figures.vco_dbc if noise else -200.0, "vco_offset": VCO_OFFSET,
        "substeps": substeps, "cycles": cycles, "max_wait": MAX_WAIT, "seed": seed,
        "start_released": int(start_released), "noise": int(noise),
    }
    lines = [f"{name} = {value:.17g}" for name, value in values.items()]
    lines += [f"point = {v:.17g} {frequency:.17g}" for v, frequency in zip(vctrl, f)]
    return "\n".join(lines) + "\n"


def parse_output(text):
    """Values of the model's 'name = value' lines; a line that is neither a value nor a note fails."""
    values = {}
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("#") or "$finish called" in stripped:
            continue
        match = spice.PRINT_LINE.match(stripped)
        if not match:
            raise ModelError(f"unparsed model output line: {stripped}")
        values[match.group(1)] = float(match.group(2))
    for name in ("model_done", "release_edge", "edges", "sigma_inband_rad", "sigma_vco_rad"):
        if name not in values:
            raise ModelError(f"model output lacks {name}")
    return values


def read_trace(path, edges=None):
    """Columns of the model's trace: REF edge, phase (rad), vctrl (V), held (V), tie."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing model trace {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from error
    if data.shape[1] != 5 or data.shape[0] < 2:
        raise ModelError(f"{path}: {data.shape[1]} columns, expected 5")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    index = data[:, 0]
    if np.any(index != np.arange(index.size)):
        raise ModelError(f"{path}: REF edges are not numbered 0, 1, 2 ...")
    if edges is not None and index.size != edges:
        raise ModelError(f"{path}: {index.size} REF edges, the model printed {edges}")
    return {"edge": index.astype(int), "phase": data[:, 1], "vctrl": data[:, 2],
            "held": data[:, 3], "tie": data[:, 4].astype(int)}


def run(figures, folder, name, preset, request_phase_deg, cycles, seed=1, start_released=False,
        substeps=RELEASE_SUBSTEPS):
    """One model run; returns its printed values and its trace."""
    folder = run_folder(folder)
    target = program(folder)
    parameters = folder / f"{name}.parameters"
    trace = folder / f"{name}.trace"
    log = folder / f"{name}.log"
    parameters.write_text(parameter_text(figures, preset, request_phase_deg, cycles, seed,
                                         start_released, substeps))
    if trace.exists():
        trace.unlink()
    result = subprocess.run(["vvp", "-n", str(target), f"+parameters={parameters}", f"+trace={trace}"],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise ModelError(f"vvp exit {result.returncode} on {name}; see {log}")
    values = parse_output(result.stdout)
    return values, read_trace(trace, int(values["edges"]))


def tank_frequency(phase):
    """Mean tank frequency (Hz) of each reference period from the phase at its REF edges."""
    return RATIO * F_REF + np.diff(phase) * F_REF / (2 * math.pi)


def lock_figures(phase, vctrl):
    """Lock figures of a run from its phase and vctrl at the REF edges from the release on."""
    if phase.size <= WINDOW[1]:
        raise ModelError(f"{phase.size} REF edges after the release, {WINDOW[1] + 1} needed")
    frequency = tank_frequency(phase)
    mean = RATIO * F_REF + (phase[WINDOW[1]] - phase[WINDOW[0]]) * F_REF / (
        2 * math.pi * (WINDOW[1] - WINDOW[0]))
    error = (mean / F_TARGET - 1.0) * 1e6
    return {
        "vctrl": vctrl, "frequency": frequency,
        "ferr_ppm": abs(error), "ferr_signed_ppm": error,
        "vctrl_settled": float(np.mean(vctrl[WINDOW[0]:WINDOW[1] + 1])),
        "lock_cycles": measure.settling_cycle(frequency[:WINDOW[1]], F_TARGET, SETTLED_PPM),
    }


def release_run(figures, folder, name, preset_vctrl, request_phase_deg, cycles=60, seed=1):
    """One release from the preset tie, noiseless unless the figures carry densities.

    request_phase_deg is the tank phase against the stable null at REF edge 0, just before the
    request. The guard opens the tie at the first later edge whose held value, the sample of
    the edge before it, is beyond the threshold; release_phase_deg is that sample's phase.
    Arrays and cycle counts start at the release edge. A request that the guard never carries
    out within MAX_WAIT edges returns released False and no lock figures."""
    if cycles <= WINDOW[1]:
        raise ModelError(f"{cycles} cycles after the release do not reach cycle {WINDOW[1]}")
    values, trace = run(figures, folder, name, preset_vctrl, request_phase_deg, cycles, seed)
    edge = int(values["release_edge"])
    if edge < 0:
        return {"released": False, "waited": None, "release_phase_deg": None, "ferr_ppm": None,
                "lock_cycles": None}
    if edge < 1 or trace["tie"][edge] != 0 or trace["tie"][edge - 1] != 1:
        raise ModelError(f"{name}: the trace does not show the tie opening at edge {edge}")
    result = {"released": True, "waited": edge - 1,
              "release_phase_deg": float(release.wrap(math.degrees(trace["phase"][edge - 1]))),
              "first_phase_deg": float(release.wrap(math.degrees(trace["phase"][edge])))}
    result.update(lock_figures(trace["phase"][edge:], trace["vctrl"][edge:]))
    return result


def welch(samples, rate, segment):
    """One-sided density of samples (unit^2/Hz) by Welch's method: Hann window, half overlap, mean removed."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < segment or segment < 16:
        raise ModelError(f"{samples.size} samples cannot fill a segment of {segment}")
    if not np.all(np.isfinite(samples)):
        raise ModelError("samples hold a value that is not finite")
    window = np.hanning(segment + 1)[:-1]
    scale = rate * np.sum(window ** 2)
    starts = range(0, samples.size - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = samples[start:start + segment]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    density = 2.0 * power / (scale * len(starts))
    density[0] /= 2.0
    if segment % 2 == 0:
        density[-1] /= 2.0
    return np.fft.rfftfreq(segment, 1.0 / rate), density


def band_power(frequency, density, low, high):
    """Integral of a density over [low, high], taken as a power law between neighbouring bins.

    A power law is exact on white and 1/f^2 densities, so the bins at the band's edges need no
    share rule; a segment with a zero end is taken as linear."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if not (frequency[0] < low < high < frequency[-1]):
        raise ModelError(f"band {low:g} to {high:g} Hz is not inside the bins")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([np.interp(low, frequency, density)], density[inside],
                             [np.interp(high, frequency, density)]))
    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def integrated_jitter(phase, rate=F_REF, band=JITTER_BAND, segment=JITTER_SEGMENT, carrier=F_TARGET):
    """Rms jitter (s) of a phase trace (rad, one sample a REF period) over the band.

    jitter = sqrt(integral of S_phi df) / (2 pi carrier), S_phi one-sided."""
    if not 0 < band[0] < band[1] < rate / 2:
        raise ModelError(f"band {band} is not inside 0 to half the sample rate")
    frequency, density = welch(phase, rate, segment)
    step = frequency[1] - frequency[0]
    if band[0] < 3 * step:
        raise ModelError(f"the band's low edge {band[0]:g} Hz has fewer than three bins of {step:g} Hz")
    return math.sqrt(band_power(frequency, density, *band)) / (2 * math.pi * carrier)


def jitter_count():
    """REF edges of the locked run that the jitter integrates, half-overlapping segments."""
    return JITTER_SEGMENT * (JITTER_SEGMENTS + 1) // 2


def jitter(figures, folder, name, seed=1):
    """Integrated jitter (s rms) from 10 kHz to 10 MHz of a long locked run with noise."""
    if figures.inband_dbc is None or figures.vco_dbc is None:
        raise ModelError("the jitter run needs both noise densities")
    lock = vctrl_at(figures, F_TARGET)
    values, trace = run(figures, folder, name, lock, 0.0, JITTER_SETTLE + jitter_count(), seed,
                        start_released=True, substeps=JITTER_SUBSTEPS)
    return integrated_jitter(jitter_phase(values, trace, name))


def jitter_phase(values, trace, name):
    """Phase (rad) of a locked run with noise at the REF edges that the jitter integrates."""
    if int(values["release_edge"]) != 0 or np.any(trace["tie"][1:] != 0):
        raise ModelError(f"{name}: the run did not start released")
    count = jitter_count()
    phase = trace["phase"][JITTER_SETTLE + 1:]
    if phase.size < count:
        raise ModelError(f"{name}: {phase.size} REF edges after the settling, {count} needed")
    wander = float(np.max(np.abs(phase)))
    if wander > LOCKED_PHASE_RAD:
        raise ModelError(f"{name}: the sampled phase wanders {math.degrees(wander):.1f} deg from the "
                         f"stable null, off the detector curve's stable half, so the loop is not locked")
    return phase[:count]


def lock_sweep(figures, folder, vctrl_for_error, start_error_hz, phases=48):
    """Release runs over request phases and both signs of the start error, one dict each.

    vctrl_for_error(error) gives the preset vctrl at which the tank runs error Hz from 2.4 GHz.
    Each dict holds the request phase, the start error, the release_run result and locked
    (released, and within LOCK_PPM over cycles 30 to 50)."""
    if start_error_hz <= 0 or phases < 1:
        raise ModelError("the sweep needs a positive start error and one or more phases")
    results = []
    for sign in (1, -1):
        error = sign * start_error_hz
        preset = vctrl_for_error(error)
        for index in range(phases):
            phase = 360.0 * index / phases
            name = f"sweep_{'p' if sign > 0 else 'n'}{index:02d}"
            result = release_run(figures, folder, name, preset, phase)
            result.update({"request_phase_deg": phase, "start_error_hz": error,
                           "locked": bool(result["released"] and result["ferr_ppm"] <= LOCK_PPM)})
            results.append(result)
    return results


def sweep_summary(results):
    """Requests, waits, misses, lock fraction and the worst released error (ppm) of a sweep."""
    if not results:
        raise ModelError("the sweep holds no result")
    released = [result["ferr_ppm"] for result in results if result["released"]]
    locked = sum(1 for result in results if result["locked"])
    return {
        "requests": len(results),
        "waits": sum(1 for result in results if result["released"] and result["waited"] > 0),
        "misses": len(results) - locked,
        "lock_fraction": locked / len(results),
        "worst_ferr_ppm": max(released) if released else None,
    }

