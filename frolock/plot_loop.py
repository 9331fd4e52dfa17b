"""Plot of vctrl and tank frequency against time from a loop run."""

import sys
from pathlib import Path

import numpy as np

from frolock import measure, spice


def netlist_source(folder):
    """Which netlists the run simulated, from the cells it was given."""
    cells = Path(folder) / "cells.spice"
    if not cells.exists():
        raise FileNotFoundError(f"{cells} is missing, so the plot cannot say what was simulated")
    if ", extracted by " in cells.read_text():
        return "core extracted, other blocks schematic"
    return "schematic"


def draw(folder, run_name=None):
    """Figure of vctrl and the frequency error, its title naming the netlists and the run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = spice.read_wrdata(Path(folder) / "loop.txt", ["outp", "outn", "vctrl", "ref", "preset_tie"])
    time = data["x"]
    edges = measure.crossings(time, data["outp"] - data["outn"])
    ties = measure.crossings(time, data["preset_tie"], rising=False, level=0.5 * data["preset_tie"].max())

    # average frequency and vctrl over groups of eight tank cycles
    group = 8
    starts = edges[:-group:group]
    stops = edges[group::group]
    centres = 0.5 * (starts + stops)
    frequency = group / (stops - starts)
    vctrl = np.array([np.mean(data["vctrl"][(time >= start) & (time < stop)])
                      for start, stop in zip(starts, stops)])

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.plot(centres * 1e9, vctrl, linewidth=0.8)
    for axis in (upper, lower):
        for tie in ties:
            axis.axvline(tie * 1e9, color="grey", linestyle="--", linewidth=0.8)
    upper.set_ylabel("vctrl, 8-cycle mean (V)")
    lower.plot(centres * 1e9, (frequency / 2.4e9 - 1) * 1e6, linewidth=0.8)
    lower.axhline(10, color="grey", linestyle=":")
    lower.axhline(-10, color="grey", linestyle=":")
    lower.set_ylim(-2000, 2000)
    lower.set_ylabel("frequency error (ppm)")
    lower.set_xlabel("time (ns)")
    title = f"frolock lock at {Path(folder).name} ({netlist_source(folder)}); dashed: release"
    figure.suptitle(f"{title}\nwhole sign-off run {run_name}" if run_name else title)
    figure.tight_layout()
    return figure


def main(folder, picture):
    draw(folder).savefig(picture, dpi=90)
    print(f"wrote {picture}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m frolock.plot_loop RUN_FOLDER PICTURE")
    main(sys.argv[1], sys.argv[2])
