"""Results tables of a whole sign-off run."""

import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from frolock import spice

PROJECT_ROOT = Path(__file__).resolve().parent.parent
CONFIG = PROJECT_ROOT / "signoff" / "frolock.toml"
CORE = ("vco_pair", "cap_bank", "msspd", "gm")
REFERENCE_ROW = "inband_reference"

# Every row of the configuration must stand in exactly one group, so that none is dropped
GROUPS = (
    ("Tuning", ("bank_low", "bank_high", "bank_gap", "bank_low_schematic", "bank_high_schematic",
                "bank_gap_schematic", "search_kvco", "preset_step",
                "preset_dac_step", "preset_dac_monotonic", "divider_low", "divider_high")),
    ("VCO and noise", ("vco_pn", "inband_pn", "inband_pn_stretch", REFERENCE_ROW,
                       "tank_amplitude", "tank_amplitude_spread")),
    ("Loop and lock", ("lock_tt", "lock", "stability", "stability_corners", "stability_kvco_low",
                       "stability_kvco_high", "stability_lock_floor", "gm_r_unit", "release_kick",
                       "guard_threshold_pos", "guard_threshold_neg", "guard_threshold_mismatch",
                       "guard_sequence")),
    ("Spurs and handover", ("spur", "spur_20mhz", "tank_pm_20mhz", "tank_pm_40mhz",
                            "handover_pm_20mhz", "handover_pm_20mhz_mismatch",
                            "handover_pm_40mhz", "handover_pm_80mhz")),
    ("Power and start-up", ("power", "startup_time", "startup_amp")),
    ("Model", ("jitter", "model_vctrl")),
    ("Logic", ("fsm_bench", "fsm_reset", "fsm_setup", "fsm_hold", "fsm_route")),
)

# The model's agreement row compares the model with the transistors' loop run
MODEL_AGAINST_TRANSISTORS = {"loop.vctrl_err_mv"}
# Benches that run the circuit with its loop opened say so beside the netlist
LOOP_STATE = {"handover": "loop open (vctrl held)"}
# The logic's benches simulate no netlist
LOGIC_SOURCES = {"fsm_bench": "band_select RTL against the model", "fsm_reset": "band_select RTL in Icarus",
                 "fsm_flow": "band_select routed on sky130hd"}

WHERE = re.compile(r"^(\S+)(?: sample (\d+))?$")
REFERENCE_FLOOR = re.compile(r"reference contribution for an assumed (-?\d+(?:\.\d*)?) dBc/Hz floor")


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    low: float = None
    high: float = None
    stretch: bool = False
    about: str = ""

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass(frozen=True)
class Figure:
    row: str
    corner: str
    sample: int
    value: float
    unit: str


def read_config(path=CONFIG):
    """Corner names and spec rows of a configuration, its included files first."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing configuration {path}")
    with path.open("rb") as handle:
        try:
            config = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}") from error
    corners, rows = [], []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included_corners, included_rows = read_config(PROJECT_ROOT / include)
        corners += included_corners
        rows += included_rows
    corners += [corner["name"] for corner in config.get("corner", [])]
    for spec in config.get("spec", []):
        if "name" not in spec or "figure" not in spec or ("min" not in spec and "max" not in spec):
            raise TableError(f"{path}: a spec row lacks its name, figure or limit: {spec}")
        rows.append(Row(spec["name"], spec["figure"], spec.get("unit", ""), spec.get("min"),
                        spec.get("max"), bool(spec.get("stretch", False)), spec.get("about", "")))
    return corners, rows


def read_values(path, corners, rows):
    """Figures of a run's values.csv, each checked against the configuration's rows and corners."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing {path}, so the run has no table of figures")
    units = {row.name: row.unit for row in rows}
    figures, seen = [], set()
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
        if missing:
            raise TableError(f"{path}: no column {', '.join(sorted(missing))}")
        for line, record in enumerate(reader, start=2):
            if None in record or any(record[key] is None for key in ("row", "where", "value", "unit")):
                raise TableError(f"{path}:{line}: the line does not hold every column")
            name = record["row"]
            if name not in units:
                raise TableError(f"{path}:{line}: row {name} is not in the configuration")
            match = WHERE.match(record["where"])
            if not match or match.group(1) not in corners:
                raise TableError(f"{path}:{line}: '{record['where']}' names no corner of the configuration")
            if record["unit"] != units[name]:
                raise TableError(f"{path}:{line}: {name} in '{record['unit']}', the configuration "
                                 f"gives '{units[name]}'")
            text = record["value"].strip()
            try:
                value = float(text) if text else None
            except ValueError:
                raise TableError(f"{path}:{line}: value '{text}' is not a number") from None
            if value is not None and not math.isfinite(value):
                raise TableError(f"{path}:{line}: value '{text}' is not finite")
            sample = int(match.group(2)) if match.group(2) else None
            key = (name, match.group(1), sample)
            if key in seen:
                raise TableError(f"{path}:{line}: {record['where']} of {name} stands twice")
            seen.add(key)
            figures.append(Figure(name, match.group(1), sample, value, record["unit"]))
    return figures


def number(value):
    """Four significant digits, as the README's tables print them."""
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def cell(figures):
    """One corner of one row: its value, the range over its samples, or a dash."""
    values = [figure.value for figure in figures if figure.value is not None]
    if not values:
        return "-"
    if any(figure.sample is None for figure in figures) and len(figures) > 1:
        raise TableError(f"{figures[0].row} at {figures[0].corner} has both a value and samples")
    if figures[0].sample is None:
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def limit(row, with_unit=True):
    unit = f" {row.unit}" if row.unit and with_unit else ""
    parts = []
    if row.low is not None:
        parts.append(f">= {row.low:g}")
    if row.high is not None:
        parts.append(f"<= {row.high:g}")
    return " and ".join(parts) + unit + (" (stretch)" if row.stretch else "")


def run_folder_of(figure, run, bench):
    where = figure.corner if figure.sample is None else f"{figure.corner}_sample_{figure.sample}"
    return Path(run) / "spec" / bench / where


def extracted_cells(folder):
    """Cells that a bench folder simulated from their extracted layout, from its cells.spice."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise TableError(f"{cells} is missing, so the table cannot say what was simulated")
    found = re.findall(r"^\* (\S+), extracted by ", cells.read_text(), re.MULTILINE)
    return [cell_name for cell_name in CORE if cell_name in found] + sorted(set(found) - set(CORE))


def schematic_label(netlist):
    """What a bench's own schematic netlist (spice.schematic_netlist) holds."""
    wired = re.findall(rf"^\* (\S+), {re.escape(spice.WIRED_NOTE)}$", netlist.read_text(),
                       re.MULTILINE)
    if not wired:
        return "schematic"
    return "schematic, estimated wire loads in " + ", ".join(wired)


def netlist_label(folder):
    own = Path(folder) / "schematic.spice"
    if own.is_file():
        return schematic_label(own)
    cells = extracted_cells(folder)
    if not cells:
        return "schematic"
    if set(CORE) <= set(cells):
        return "extracted core"
    return "extracted " + ", ".join(cells)


def source(row, figures, run):
    """What the row's figures were simulated on, from the cells of each run folder."""
    labels = {}
    if row.bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[row.bench]
    for figure in figures:
        label = netlist_label(run_folder_of(figure, run, row.bench))
        if row.bench == "model":
            label = f"model, figures from {label}"
        elif row.figure in MODEL_AGAINST_TRANSISTORS:
            label = f"model against {label}"
        if row.bench in LOOP_STATE:
            label = f"{label}, {LOOP_STATE[row.bench]}"
        labels.setdefault(label, []).append(figure.corner)
    if len(labels) == 1:
        return next(iter(labels))
    return ", ".join(f"{label} ({' '.join(dict.fromkeys(where))})" for label, where in labels.items())


def reference_row(run, corners, figures):
    """The in-band reference contribution that pn_inband prints beside l100k_dbc, where it ran."""
    cells, floors, labels = [], set(), set()
    ran = {figure.corner for figure in figures if figure.row in ("inband_pn", "inband_pn_stretch")
           and figure.value is not None and figure.sample is None}
    for corner in corners:
        if corner not in ran:
            cells.append("-")
            continue
        folder = Path(run) / "spec" / "pn_inband" / corner
        log = folder / "command.log"
        if not log.is_file():
            raise TableError(f"missing {log}, so the reference contribution cannot be read")
        text = log.read_text()
        printed = spice.prints(text)
        floor = REFERENCE_FLOOR.search(text)
        if "ref_dbc" not in printed or not floor:
            raise TableError(f"{log} prints no reference contribution with its assumed floor")
        floors.add(floor.group(1))
        labels.add(netlist_label(folder))
        cells.append(number(printed["ref_dbc"]))
    if not floors:
        return None
    if len(floors) > 1:
        raise TableError(f"pn_inband assumed different reference floors: {sorted(floors)}")
    return {"name": REFERENCE_ROW, "figure": "pn_inband.ref_dbc", "unit": "dBc/Hz",
            "limit": "none, reported separately", "bare_limit": "none, reported separately",
            "source": f"computed for an assumed {floors.pop()} dBc/Hz reference floor raised by 20 log10(60)",
            "cells": cells}


def table_rows(run, config=CONFIG):
    """Groups of printed rows and, for each group, the rows that the run made no figure for."""
    corners, rows = read_config(config)
    figures = read_values(Path(run) / "spec" / "values.csv", corners, rows)
    grouped = {name for _, names in GROUPS for name in names}
    loose = [row.name for row in rows if row.name not in grouped]
    if loose:
        raise TableError(f"rows in no group of the tables: {', '.join(loose)}")
    by_name = {row.name: row for row in rows}
    groups = []
    for title, names in GROUPS:
        printed, absent = [], []
        for name in names:
            if name == REFERENCE_ROW:
                reference = reference_row(run, corners, figures)
                if reference:
                    printed.append(reference)
                continue
            if name not in by_name:
                continue
            row = by_name[name]
            own = [figure for figure in figures if figure.row == name]
            if not any(figure.value is not None for figure in own):
                absent.append(name)
                continue
            cells = [cell([figure for figure in own if figure.corner == corner]) for corner in corners]
            printed.append({"name": name, "figure": row.figure, "unit": row.unit, "limit": limit(row),
                            "bare_limit": limit(row, with_unit=False),
                            "source": source(row, [f for f in own if f.value is not None], run),
                            "cells": cells,
                            "samples": sorted({f.sample for f in own if f.sample is not None})})
        groups.append((title, printed, absent))
    return corners, groups


def sample_note(printed):
    counts = sorted({len(row["samples"]) for row in printed if row.get("samples")})
    if not counts:
        return None
    return (f"A range is the least and greatest value over the row's "
            f"{' or '.join(map(str, counts))} fixed-seed mismatch samples.")


def absent_note(absent):
    return f"The run made no figure for {', '.join(absent)}." if absent else None


def rst(run, name, config=CONFIG):
    corners, groups = table_rows(run, config)
    lines = [
        f".. Generated by python3 -m frolock.results_table from the whole sign-off run {name},",
        f"   run folder {run}. Regenerate it from the next whole run rather than editing it.",
        "",
        f"Every figure below is from the whole sign-off run {name}, read from its table of figures "
        "by frolock/results_table.py. A dash is a corner at which the run made no figure for the row.",
        "",
    ]
    header = ["Row", "Figure", "Unit", "Limit", "Source", *corners]
    for title, printed, absent in groups:
        lines += [f".. rubric:: {title}", ""]
        if printed:
            lines += [".. list-table::", "   :header-rows: 1", ""]
            for values in [header] + [[row["name"], row["figure"], row["unit"] or "-", row["bare_limit"],
                                       row["source"], *row["cells"]] for row in printed]:
                lines.append(f"   * - {values[0]}")
                lines += [f"     - {value}" for value in values[1:]]
            lines.append("")
        for note in (sample_note(printed), absent_note(absent)):
            if note:
                lines += [note, ""]
    return "\n".join(lines)


def markdown(run, name, config=CONFIG):
    corners, groups = table_rows(run, config)
    lines = [f"| Row | Figure | Limit | Source | {' | '.join(corners)} |",
             "|" + "---|" * (4 + len(corners))]
    printed_all, absent_all = [], []
    for _, printed, absent in groups:
        printed_all += printed
        absent_all += absent
        for row in printed:
            lines.append(f"| {row['name']} | {row['figure']} | {row['limit']} | {row['source']} | "
                         + " | ".join(row["cells"]) + " |")
    lines.append("")
    notes = [note for note in (sample_note(printed_all), absent_note(absent_all)) if note]
    if notes:
        lines += [" ".join(notes), ""]
    lines.insert(0, f"Figures from the whole sign-off run {name} (frolock/results_table.py).\n")
    return "\n".join(lines)


# Start-up timing figures that the benches print beside their rows
TIMING = (
    ("band select, start to done", "fsm_bench", "band_select_ms", "ms", False,
     "band_select RTL against every corner's VCO table, longest case"),
    ("reference edges from the release request to the guard's release, at the loop bench's own "
     "request phase", "loop", "waited_cycles", "cycles", True, None),
    ("reference edges from the request to done, band_select's RTL in the lock run", "loop",
     "request_to_done_edges", "edges", True, None),
    ("reference cycles from the release to lock (every period within 20 ppm)", "loop", "lock_cycles", "cycles",
     True, None),
    ("the same, real-number model from the loop's own release", "loop", "model_lock_cycles", "cycles",
     True, "model, figures from"),
)


def timing_rows(run, corners):
    """Start-up timing figures, read from the command logs of the benches that print them."""
    printed = []
    for label, bench, name, unit, per_corner, kind in TIMING:
        cells, labels = [], set()
        for corner in (corners if per_corner else [None]):
            folder = Path(run) / "spec" / bench / (corner or "tt")
            log = folder / "command.log"
            if not log.is_file():
                raise TableError(f"missing {log}, so the start-up timing cannot be read")
            values = spice.prints(log.read_text())
            cells.append(number(values[name]) if name in values else "-")
            labels.add(netlist_label(folder) if bench != "fsm_bench" else kind)
        if per_corner and kind:
            labels = {f"{kind} {label}" for label in labels}
        if all(value == "-" for value in cells):
            raise TableError(f"{bench} printed no {name} at any corner")
        printed.append({"label": label, "figure": f"{bench}.{name}", "unit": unit,
                        "source": ", ".join(sorted(labels)),
                        "cells": cells,
                        "per_corner": per_corner})
    return printed


def timing_rst(run, name, config=CONFIG):
    corners, _ = read_config(config)
    lines = [
        f".. Generated by python3 -m frolock.results_table from the whole sign-off run {name},",
        f"   run folder {run}. Regenerate it from the next whole run rather than editing it.",
        "",
        f"The start-up figures below are from the whole sign-off run {name}. A dash is a corner at which "
        "the bench printed no figure; the loop bench prints no lock cycle when some period up to cycle 50 "
        "still leaves 20 ppm.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    rows = timing_rows(run, corners)
    for values in [["Step", "Figure", "Unit", "Source", *corners]] + [
            [row["label"], row["figure"], row["unit"], row["source"],
             *(row["cells"] if row["per_corner"] else row["cells"] * len(corners))]
            for row in rows]:
        lines.append(f"   * - {values[0]}")
        lines += [f"     - {value}" for value in values[1:]]
    lines.append("")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) not in (3, 4):
        sys.exit('usage: python3 -m frolock.results_table RUN_FOLDER "run name" OUT_FOLDER [README_TABLE]')
    run, name, out = Path(arguments[0]), arguments[1], Path(arguments[2])
    if not name.strip():
        sys.exit("the run needs a name")
    out.mkdir(parents=True, exist_ok=True)
    print(f"reading {run / 'spec' / 'values.csv'}", file=sys.stderr, flush=True)
    target = out / "datasheet_results.rst"
    target.write_text(rst(run, name))
    print(f"wrote {target}", file=sys.stderr, flush=True)
    target = out / "datasheet_timing.rst"
    target.write_text(timing_rst(run, name))
    print(f"wrote {target}", file=sys.stderr, flush=True)
    table = markdown(run, name)
    if len(arguments) == 4:
        Path(arguments[3]).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments[3]).write_text(table)
        print(f"wrote {arguments[3]}", file=sys.stderr, flush=True)
    else:
        sys.stdout.write(table)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (TableError, spice.SimulationError) as error:
        print(f"results_table failed: {error}", file=sys.stderr)
        sys.exit(1)
