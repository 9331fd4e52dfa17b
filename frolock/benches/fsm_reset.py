"""Reset test of the band-select logic in Icarus."""

import re
import subprocess
import sys
from pathlib import Path

from frolock import spice

PROJECT_ROOT = Path(__file__).resolve().parent.parent.parent
SOURCES = [PROJECT_ROOT / "rtl" / "band_select.sv", PROJECT_ROOT / "benches" / "fsm_reset.sv"]
PROGRAM = "fsm_reset.vvp"
DETAIL = re.compile(r"^unknown \d+ output bits .+$")
TOTAL = re.compile(r"^(checks|unknown) (\d+)$")
FINISH = re.compile(r"^\S+: \$finish called at \d+ \(\S+\)$")


class ResetError(RuntimeError):
    pass


def parse_output(text):
    """Unknown output bits, checks made and the lines that name them."""
    totals, details = {}, []
    for line in text.splitlines():
        if not line.strip() or FINISH.match(line):
            continue
        if DETAIL.match(line):
            details.append(line)
        elif (match := TOTAL.match(line)) is not None:
            totals[match[1]] = int(match[2])
        else:
            raise ResetError(f"unparsed line from the reset test: {line!r}")
    if set(totals) != {"checks", "unknown"}:
        raise ResetError("the reset test printed no totals")
    if totals["checks"] == 0:
        raise ResetError("the reset test made no checks")
    if (totals["unknown"] == 0) != (not details):
        raise ResetError("the reset test's total disagrees with its lines")
    return totals["unknown"], totals["checks"], details


def run(sources, folder):
    folder = Path(folder)
    for source in sources:
        if not Path(source).exists():
            raise ResetError(f"{source} is missing")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / PROGRAM)] + [str(s) for s in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ResetError(f"iverilog failed:\n{compiled.stderr}")
    done = subprocess.run(["vvp", "-n", str(folder / PROGRAM)], capture_output=True, text=True, cwd=folder)
    (folder / "fsm_reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        raise ResetError(f"vvp ended with {done.returncode}:\n{done.stderr}")
    return parse_output(done.stdout)


def main():
    folder = spice.work_folder()
    print("compiling band_select with its reset test", flush=True)
    unknown, checks, details = run(SOURCES, folder)
    print("# outputs read after a reset from power-up and after a second reset, in both modes")
    for line in details:
        print(f"# {line}")
    print(f"unknown = {unknown}")
    print(f"checks = {checks}")


if __name__ == "__main__":
    try:
        main()
    except ResetError as error:
        print(f"fsm_reset: {error}", file=sys.stderr)
        sys.exit(1)
