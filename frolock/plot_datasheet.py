"""Datasheet plots of a whole sign-off run."""

import io
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from frolock import loopgain, model, plot_loop, results_table, spice
from frolock.design import F_REF, F_TARGET, T_REF

DPI = 120
# An adaptive palette keeps a plot's PNG near a third of its full-colour size
PALETTE_COLOURS = 128
BANK_CODES = range(16)
LOOP_CORNER = "tt"
# Relative agreement of a figure read back from a bench's folder with the run's table, which
# holds the bench's printed value to six digits
SAME_FIGURE = 1e-4
# The linear loop's shaping of the two densities must give the locked trace's own jitter
SHAPING_AGREEMENT = 0.1

RUN_LINE = re.compile(r"^ngspice (\w+)\.sp$")
WINDOW_LINE = re.compile(r"^vco_band: window (\d+\.\d+) to (\d+\.\d+) V, fixed step (\d+(?:\.\d+)?) ps, "
                         r"edges also at (\d+(?:\.\d+)?) ps$")
POINT_LINE = re.compile(r"^code\s+(\d+) vctrl (\d+\.\d+) V: (\d+\.\d+) GHz, (\d+) mV$")
SEARCHED_LINE = re.compile(r"^searched code (\d+)$")
# Lines that start with a code but carry no tuning point
OTHER_CODE_LINES = (re.compile(r"^code\s+\d+ at the window (?:bottom|top): "),
                    re.compile(r"^code\s+\d+: KVCO -?\d+\.\d to -?\d+\.\d MHz/V$"))
# vco_band's three sessions: both window ends at the fixed step, the edge points again at half
# the step, the searched codes inside the window at the fixed step
SESSIONS = {"band": "ends", "edges_half_step": "half_step", "sweep": "inner"}
PARAMETER_LINE = re.compile(r"^(\w+) = (\S+)(?: (\S+))?$")


class PlotError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    code: int
    vctrl: float
    f_ghz: float
    amp_mv: float
    session: str


@dataclass
class Tuning:
    low: float
    high: float
    step_ps: float
    half_step_ps: float
    searched: int
    points: list
    printed: dict

    def drawn(self):
        """The points at the fixed step: both window ends of every code and the inner sweep."""
        return [point for point in self.points if point.session in ("ends", "inner")]


def read_tuning(path):
    """Tuning points of a vco_band command.log, each checked against the bench's own plan."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}, so the tuning curves cannot be drawn")
    text = path.read_text()
    window, session, searched, points = None, None, None, []
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{number}"
        if match := WINDOW_LINE.match(line):
            if window:
                raise PlotError(f"{where}: a second window line")
            window = tuple(float(value) for value in match.groups())
        elif match := RUN_LINE.match(line):
            if match.group(1) not in SESSIONS:
                raise PlotError(f"{where}: unknown session {match.group(1)}")
            session = SESSIONS[match.group(1)]
        elif match := SEARCHED_LINE.match(line):
            searched = int(match.group(1))
        elif match := POINT_LINE.match(line):
            if session is None or window is None:
                raise PlotError(f"{where}: a tuning point before its window and session")
            code = int(match.group(1))
            if code not in BANK_CODES:
                raise PlotError(f"{where}: code {code} is not a bank code")
            points.append(Point(code, float(match.group(2)), float(match.group(3)),
                                float(match.group(4)), session))
        elif line.startswith("code") and not any(other.match(line) for other in OTHER_CODE_LINES):
            raise PlotError(f"{where}: unparsed line '{line}'")
    if window is None:
        raise PlotError(f"{path}: no window line, so this is not a whole vco_band log")
    low, high, step_ps, half_step_ps = window
    printed = spice.prints(text)
    for name in ("fmin_ghz", "fmax_ghz", "overlap_mhz", "tstep_ps", "half_step_ps"):
        if name not in printed:
            raise PlotError(f"{path}: the bench printed no {name}, so it did not finish")
    if printed["tstep_ps"] != step_ps or printed["half_step_ps"] != half_step_ps:
        raise PlotError(f"{path}: printed steps differ from the window line's")
    if searched is None:
        raise PlotError(f"{path}: no searched code")

    # Check both window ends of every code, once each, in the plan's order
    tolerance = 0.0005
    ends = [point for point in points if point.session == "ends"]
    plan = [(code, end) for code in BANK_CODES for end in (low, high)]
    if len(ends) != len(plan) or any(point.code != code or abs(point.vctrl - end) > tolerance
                                     for point, (code, end) in zip(ends, plan)):
        raise PlotError(f"{path}: the fixed-step runs are not both window ends of codes 0 to 15 in turn")
    for point in points:
        if point.session == "half_step" and min(abs(point.vctrl - low), abs(point.vctrl - high)) > tolerance:
            raise PlotError(f"{path}: a half-step run at {point.vctrl} V is not at a window end")
        if point.session == "inner" and not low + tolerance < point.vctrl < high - tolerance:
            raise PlotError(f"{path}: an inner run at {point.vctrl} V is not inside the window")
    drawn = [(point.code, point.vctrl) for point in points if point.session != "half_step"]
    if len(set(drawn)) != len(drawn):
        raise PlotError(f"{path}: a code and vctrl stand twice at the fixed step")
    return Tuning(low, high, step_ps, half_step_ps, searched, points, printed)


def read_parameters(path):
    """Values and f(vctrl) points of a model run's parameter file."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    values, points = {}, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = PARAMETER_LINE.match(line.strip())
        try:
            if not match:
                raise ValueError
            if match.group(1) == "point":
                points.append((float(match.group(2)), float(match.group(3))))
            elif match.group(3) is None:
                values[match.group(1)] = float(match.group(2))
            else:
                raise ValueError
        except (TypeError, ValueError):
            raise PlotError(f"{path}:{number}: unparsed line '{line}'") from None
    for name in ("kpd", "delay", "gm", "r", "c1", "c2", "preset", "f_ref", "noise",
                 "inband_dbc", "vco_dbc", "vco_offset"):
        if name not in values:
            raise PlotError(f"{path}: no {name}")
    if values["f_ref"] != F_REF or values["noise"] != 1:
        raise PlotError(f"{path}: not a run with noise at the {F_REF / 1e6:g} MHz reference")
    if len(points) < 2:
        raise PlotError(f"{path}: the f(vctrl) table needs two or more points")
    return values, np.array(points)


def kvco_at(points, vctrl):
    """Slope (Hz/V) of the table segment that the model runs on at vctrl, end segments extended."""
    index = int(np.clip(np.searchsorted(points[:, 0], vctrl) - 1, 0, len(points) - 2))
    return (points[index + 1, 1] - points[index, 1]) / (points[index + 1, 0] - points[index, 0])


def noise_terms(parameters, points, printed, frequency):
    """One-sided phase densities (rad^2/Hz) of the model's two sources, open and closed loop.

    The in-band noise is white phase at the detector, of variance sigma_inband^2 a sample, so it
    reaches the tank through L / (1 + L). The VCO noise is a random walk of sigma_vco a period,
    which the loop shapes by 1 / (1 + L). L is the sampled-data loop gain at the lock point."""
    kvco = kvco_at(points, parameters["preset"])
    loop = loopgain.SampledLoop(parameters["kpd"], parameters["gm"], parameters["r"], parameters["c1"],
                                parameters["c2"], kvco, T_REF, parameters["delay"])
    gain = loop.response(frequency)
    inband = 2 * printed["sigma_inband_rad"] ** 2 / F_REF * np.ones_like(frequency)
    vco = 2 * printed["sigma_vco_rad"] ** 2 / (F_REF * 4 * np.sin(math.pi * frequency / F_REF) ** 2)
    return {"inband_open": inband, "vco_open": vco,
            "inband": inband * np.abs(gain / (1 + gain)) ** 2, "vco": vco * np.abs(1 / (1 + gain)) ** 2}


def dbc(density):
    return 10 * np.log10(np.asarray(density) / 2)


def same_figure(printed, value, what):
    if value is None or not math.isclose(printed, value, rel_tol=SAME_FIGURE, abs_tol=1e-9):
        raise PlotError(f"{what}: {printed:g} in the bench's folder, {value} in the run's table, "
                        f"so the folder is not this run's")


class Run:
    """A whole run's folder with its table of figures and the configuration's corners."""

    def __init__(self, folder, name, config=results_table.CONFIG):
        self.folder = Path(folder)
        self.name = name
        self.corners, rows = results_table.read_config(config)
        self.figures = results_table.read_values(self.folder / "spec" / "values.csv", self.corners, rows)

    def bench(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        if not folder.is_dir():
            raise PlotError(f"missing {folder}")
        return folder

    def value(self, row, corner):
        for figure in self.figures:
            if figure.row == row and figure.corner == corner and figure.sample is None:
                return figure.value
        return None


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, picture):
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot().close(figure)
    Image.open(buffer).convert("RGB").quantize(PALETTE_COLOURS).save(picture, optimize=True)
    print(f"wrote {picture} ({Path(picture).stat().st_size // 1024} kB)", flush=True)


def panels(plt, corners):
    """One panel a corner, two to a row; the shown panels and those that carry the axis labels."""
    rows = math.ceil(len(corners) / 2)
    figure, axes = plt.subplots(rows, 2, sharex=True, sharey=True, figsize=(8, 3.2 * rows), squeeze=False)
    shown = list(axes.flat[:len(corners)])
    for axis in axes.flat[len(corners):]:
        axis.set_visible(False)
    bottom = [axis for index, axis in enumerate(shown) if index + 2 >= len(shown)]
    for axis in bottom:
        axis.xaxis.set_tick_params(labelbottom=True)
    return figure, shown, bottom, shown[::2]


def no_figure(axis, corner, row):
    """Say in the panel that the run made no figure there, rather than leave it blank."""
    axis.text(0.5, 0.5, f"the run made no {row} figure at {corner}", transform=axis.transAxes,
              ha="center", va="center", fontsize=8)
    axis.set_title(corner, fontsize=9)
    print(f"no {row} figure at {corner}: panel left empty", flush=True)


def draw_tuning(run, picture):
    plt = pyplot()
    figure, axes, bottom, left = panels(plt, run.corners)
    colours = plt.get_cmap("viridis")
    sources, steps = set(), set()
    for axis, corner in zip(axes, run.corners):
        if run.value("bank_low", corner) is None:
            no_figure(axis, corner, "bank_low")
            continue
        folder = run.bench("vco_band", corner)
        tuning = read_tuning(folder / "command.log")
        same_figure(tuning.printed["fmin_ghz"], run.value("bank_low", corner), f"vco_band at {corner}")
        same_figure(tuning.printed["fmax_ghz"], run.value("bank_high", corner), f"vco_band at {corner}")
        sources.add(plot_loop.netlist_source(folder))
        steps.add(tuning.step_ps)
        print(f"tuning at {corner}: {len(tuning.drawn())} points at {tuning.step_ps:g} ps", flush=True)

        # Join each code's own points in vctrl
        for code in BANK_CODES:
            own = sorted((point.vctrl, point.f_ghz) for point in tuning.drawn() if point.code == code)
            vctrl, f_ghz = zip(*own)
            colour = colours(code / (len(BANK_CODES) - 1))
            axis.plot(vctrl, f_ghz, color=colour, linewidth=0.7, marker="o", markersize=2.5)
            axis.annotate(str(code), (vctrl[-1], f_ghz[-1]), xytext=(3, -2), textcoords="offset points",
                          fontsize=6, color=colour)
        axis.axhline(F_TARGET / 1e9, color="red", linestyle="--", linewidth=0.8)
        axis.set_title(f"{corner}, searched code {tuning.searched}", fontsize=9)
        axis.grid(True, linewidth=0.3)
    if not sources:
        raise PlotError("the run made no bank figure at any corner, so there is no tuning to draw")
    for axis in bottom:
        axis.set_xlabel("vctrl (V)")
    for axis in left:
        axis.set_ylabel("tank frequency (GHz)")
    figure.suptitle(f"Tuning of the 16 bank codes at the fixed {' / '.join(f'{step:g}' for step in sorted(steps))} "
                    f"ps step, not corrected for the step; dashed: 2.4 GHz\n"
                    f"{' / '.join(sorted(sources))}, whole sign-off run {run.name}", fontsize=9)
    figure.tight_layout()
    save(figure, picture)


def phase_noise(folder):
    """Densities of a model bench's locked run with noise, with its own jitter figure."""
    log = folder / "jitter.log"
    if not log.is_file():
        raise PlotError(f"missing {log}")
    try:
        printed = model.parse_output(log.read_text())
        trace = model.read_trace(folder / "jitter.trace", int(printed["edges"]))
        phase = model.jitter_phase(printed, trace, "jitter")
    except model.ModelError as error:
        raise PlotError(str(error)) from error
    parameters, points = read_parameters(folder / "jitter.parameters")
    welch_frequency, welch_density = model.welch(phase, F_REF, model.JITTER_SEGMENT)
    low, high = model.JITTER_BAND
    inside = (welch_frequency >= low) & (welch_frequency <= high)
    frequency = np.logspace(math.log10(0.9 * low), math.log10(1.1 * high), 300)
    terms = noise_terms(parameters, points, printed, frequency)
    jitter = model.integrated_jitter(phase)
    shaped = math.sqrt(model.band_power(frequency, terms["inband"] + terms["vco"], low, high)
                       ) / (2 * math.pi * F_TARGET)
    return {"jitter": jitter, "shaped_jitter": shaped, "frequency": frequency, "terms": terms,
            "welch_frequency": welch_frequency[inside], "welch_density": welch_density[inside],
            "parameters": parameters}


def draw_phase_noise(run, picture):
    plt = pyplot()
    figure, axes, bottom, left = panels(plt, run.corners)
    sources, legend = set(), None
    lowest, highest = -160, -80
    for axis, corner in zip(axes, run.corners):
        if run.value("jitter", corner) is None:
            no_figure(axis, corner, "jitter")
            continue
        folder = run.bench("model", corner)
        noise = phase_noise(folder)
        same_figure(noise["jitter"] * 1e12, run.value("jitter", corner), f"model at {corner}")
        if abs(noise["shaped_jitter"] / noise["jitter"] - 1) > SHAPING_AGREEMENT:
            raise PlotError(f"model at {corner}: the loop's shaping of the densities gives "
                            f"{noise['shaped_jitter'] * 1e12:.4f} ps against the trace's "
                            f"{noise['jitter'] * 1e12:.4f} ps, so it does not describe the run")
        sources.add(plot_loop.netlist_source(folder))
        print(f"phase noise at {corner}: {noise['jitter'] * 1e12:.4f} ps from the trace, "
              f"{noise['shaped_jitter'] * 1e12:.4f} ps from the shaped densities", flush=True)
        terms = noise["terms"]
        axis.semilogx(noise["welch_frequency"], dbc(noise["welch_density"]), color="black",
                      linewidth=0.4, label="total, Welch estimate of the locked run")
        axis.semilogx(noise["frequency"], dbc(terms["inband"]), color="tab:blue", linewidth=1.2,
                      label="in-band, closed loop")
        axis.semilogx(noise["frequency"], dbc(terms["vco"]), color="tab:orange", linewidth=1.2,
                      label="VCO, closed loop")
        axis.semilogx(noise["frequency"], dbc(terms["inband_open"]), color="tab:blue", linewidth=0.7,
                      linestyle="--", label="in-band density, open loop")
        axis.semilogx(noise["frequency"], dbc(terms["vco_open"]), color="tab:orange", linewidth=0.7,
                      linestyle="--", label="VCO free-running")
        axis.set_title(f"{corner}: {noise['jitter'] * 1e12:.3f} ps rms, 10 kHz to 10 MHz", fontsize=9)
        axis.set_xlim(*model.JITTER_BAND)
        axis.grid(True, which="both", linewidth=0.3)
        legend = legend or axis.legend(fontsize=6, loc="upper right")

        # Widen the shared scale to hold every total
        total = dbc(noise["welch_density"])
        lowest = min(lowest, 10 * math.floor(total.min() / 10) - 10)
        highest = max(highest, 10 * math.ceil(total.max() / 10) + 10)
    if not sources:
        raise PlotError("the run made no jitter figure at any corner, so there is no phase noise to draw")
    axes[0].set_ylim(lowest, highest)
    for axis in bottom:
        axis.set_xlabel("offset from 2.4 GHz (Hz)")
    for axis in left:
        axis.set_ylabel("phase noise (dBc/Hz)")
    figure.suptitle(f"Phase noise of the real-number model with each corner's block figures, "
                    f"densities estimated from .noise\nblock runs: {' / '.join(sorted(sources))}, "
                    f"whole sign-off run {run.name}", fontsize=9)
    figure.tight_layout()
    save(figure, picture)


def draw_loop(run, picture):
    folder = run.bench("loop", LOOP_CORNER)
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"missing {log}")
    printed = spice.prints(log.read_text())
    if "ferr_ppm" not in printed:
        raise PlotError(f"{log} prints no ferr_ppm, so the loop run did not finish")
    same_figure(printed["ferr_ppm"], run.value("lock", LOOP_CORNER), f"loop at {LOOP_CORNER}")
    save(plot_loop.draw(folder, run.name), picture)


def main(arguments):
    if len(arguments) != 3:
        sys.exit('usage: python3 -m frolock.plot_datasheet RUN_FOLDER "run name" OUT_FOLDER')
    folder, name, out = Path(arguments[0]), arguments[1], Path(arguments[2])
    if not name.strip():
        sys.exit("the run needs a name")
    out.mkdir(parents=True, exist_ok=True)
    run = Run(folder, name)
    print(f"drawing the datasheet plots of {folder}", flush=True)
    draw_tuning(run, out / "tuning.png")
    draw_phase_noise(run, out / "phase_noise.png")
    draw_loop(run, out / f"loop_{LOOP_CORNER}.png")

    # The layout picture comes from make core-plot, not from the run
    layout = out / "core_layout.png"
    if not layout.is_file():
        raise PlotError(f"missing {layout}: run make core-plot")
    print(f"found {layout}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (PlotError, results_table.TableError, spice.SimulationError, model.ModelError,
            FileNotFoundError, ValueError) as error:
        print(f"plot_datasheet failed: {error}", file=sys.stderr)
        sys.exit(1)
