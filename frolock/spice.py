"""ngspice runs for the command benches."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ERROR_PATTERNS = (
    re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE),
    re.compile(r"doAnalyses: ", re.MULTILINE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"^\s*Unknown (?:model|subckt)", re.IGNORECASE | re.MULTILINE),
    re.compile(r"measure\s+\S+\s+failed", re.IGNORECASE),
)

PRINT_LINE = re.compile(
    r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


PROJECT_ROOT = Path(__file__).resolve().parent.parent

# KLU solves the whole-circuit transients about 1.4 times faster than the default sparse
# solver with the same waveforms, but it breaks .noise, so noise decks leave it out
TRANSIENT_OPTIONS = ".options klu"


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def environment_file(name):
    """Path that the environment variable name gives, which must be a file."""
    path = Path(environment(name))
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    return path


def header_includes():
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    return f".include {header}\n.include {netlist}\n"


def work_folder():
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def corner_vdd():
    return float(environment("SIGNOFF_VDD"))


def run(deck_text, folder, name, allowed_failures=()):
    """Run one deck in batch mode on one thread and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                        "set ngbehavior=hsa\n"
                        f"setcs sourcepath = ( $sourcepath '{PROJECT_ROOT}' )\n")
    print(f"ngspice {deck.name}", flush=True)
    # ngspice writes its notes to stderr while the printed values go to stdout, and a note can
    # land inside a value, so the two are kept apart and only stdout is parsed
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    text = result.stdout
    log.write_text(text + "\n* stderr\n" + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exit {result.returncode} on {deck}; see {log}")
    whole = text + "\n" + result.stderr
    for pattern in ERROR_PATTERNS:
        for match in pattern.finditer(whole):
            line = whole[whole.rfind("\n", 0, match.start()) + 1:whole.find("\n", match.end())]
            if not any(allowed in line for allowed in allowed_failures):
                raise SimulationError(f"ngspice reported '{line.strip()}' in {log}")
    return text


def prints(log):
    """Values printed as 'name = number' lines, last one wins."""
    values = {}
    for line in log.splitlines():
        match = PRINT_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def read_wrdata(path, names):
    """Columns of a wrdata file: the first x column, then one y column per name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    expected = 2 * len(names)
    if data.shape[0] < 2 or data.shape[1] != expected:
        raise SimulationError(
            f"{path}: {data.shape[1]} columns for {len(names)} vectors, expected {expected}")
    columns = {"x": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def subckt_lines(text, name):
    """Device lines of one subcircuit, continuations joined and comments dropped."""
    lines, inside, header = [], False, False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside, header = words[1].lower() == name, True
            continue
        if words[0] == "+" and header:
            continue
        header = False
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if words[0] == "+":
            if not lines:
                raise SimulationError(f"a continuation opens subcircuit {name}")
            lines[-1] += " " + " ".join(words[1:])
        else:
            lines.append(" ".join(words))
    if not lines:
        raise SimulationError(f"no subcircuit {name} or no devices in it")
    return lines


def line_nets(line):
    """Nets and subcircuit (None for a primitive) of one device line."""
    words = [word for word in line.split() if "=" not in word]
    if words[0][0].lower() == "x":
        return {word.lower() for word in words[1:-1]}, words[-1].lower()
    return {word.lower() for word in words[1:3]}, None


# Estimated wire loads of the drawn cells, for the schematic view
WIRES = PROJECT_ROOT / "cells" / "wires"
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
# How schematic.spice marks a cell that got its wire loads; results_table reads it back
WIRED_NOTE = "schematic with estimated wire loads"
WIRE_LINE = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)f\s*(?:\$.*)?$")


def subckt_span(lines, name, path):
    """Indices in lines of subcircuit name's .subckt line and of its .ends line."""
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(name)}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise SimulationError(f"{path} holds no subcircuit {name}")
    end = next((i for i in range(start + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[i], re.IGNORECASE)), None)
    if end is None:
        raise SimulationError(f"{path}: subcircuit {name} has no .ends")
    return start, end


def subckt_ports(lines, start):
    """Ports of the subcircuit whose .subckt line is lines[start], continuations included."""
    words = lines[start].split("$")[0].split()[2:]
    for line in lines[start + 1:]:
        if not line.lstrip().startswith("+"):
            break
        words += line.split("$")[0].split()[1:]
    return {word.lower() for word in words if "=" not in word}


def wire_loads(path, nets):
    """C lines of a wire-load file, each between two nets of the cell (or ground, 0) in fF."""
    loads = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = WIRE_LINE.match(line.strip())
        if not match:
            raise SimulationError(f"{path}:{number}: not a capacitor in fF: {line.strip()}")
        for net in match.group(2, 3):
            if net != "0" and net.lower() not in nets:
                raise SimulationError(f"{path}:{number}: {net} is no net of the cell")
        loads.append(line.strip())
    if not loads:
        raise SimulationError(f"{path} holds no wire load")
    return loads


def schematic_netlist(folder, cells_folder=None, wires_folder=None):
    """The bench's cells as schematics with estimated wire loads, written to folder/schematic.spice.

    signoff hands a command bench the extracted netlist of every drawn cell. This writes the same
    cells from their schematics (cells/NAME.spice, the files that LVS matches) and puts each
    drawn cell's estimated wire loads (cells/wires/NAME.spice) inside its subcircuit, because LVS
    refuses ideal capacitors in the schematic itself. Returns the path and the cells that got
    wire loads.
    """
    cells_folder = Path(cells_folder or PROJECT_ROOT / "cells")
    wires_folder = Path(wires_folder or WIRES)
    given_path = environment_file("SIGNOFF_NETLIST")
    names = SUBCKT.findall(given_path.read_text())
    if not names:
        raise SimulationError(f"{given_path} defines no cell")
    parts = [f"* The cells of {given_path}, as schematics with estimated wire loads"]
    wired = []
    for name in names:
        path = cells_folder / f"{name}.spice"
        if not path.is_file():
            raise SimulationError(f"no schematic {path} for cell {name}")
        text = path.read_text()
        lines = text.splitlines()
        start, end = subckt_span(lines, name, path)
        wires = wires_folder / f"{name}.spice"
        if wires.is_file():
            nets = subckt_ports(lines, start).union(
                *(line_nets(line)[0] for line in subckt_lines(text, name)))
            lines[end:end] = [f"* estimated wire loads from {wires.name} in cells/wires",
                              *wire_loads(wires, nets)]
            wired.append(name)
            parts.append(f"* {name}, {WIRED_NOTE}")
        else:
            parts.append(f"* {name}, schematic")
        parts += lines
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "schematic.spice"
    netlist.write_text("\n".join(parts) + "\n")
    return netlist, wired


def schematic_netlist_includes(folder):
    """Header and schematic netlist includes for a schematic-view deck, and the wired cells."""
    header = environment_file("SIGNOFF_HEADER")
    netlist, wired = schematic_netlist(folder)
    return f".include {header}\n.include {netlist}\n", wired
