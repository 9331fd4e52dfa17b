"""Band-select testbench around the model, over VCO tables from a whole run."""

import re
import subprocess
import sys
from pathlib import Path

from frolock import spice
from frolock.design import F_TARGET

PROJECT_ROOT = Path(__file__).resolve().parent.parent.parent
SOURCES = [PROJECT_ROOT / path for path in (
    "rtl/band_select.sv", "model/noise.sv", "model/detector.sv", "model/release_guard.sv",
    "model/bank_vco.sv", "benches/fsm_bench.sv")]
TABLES = PROJECT_ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
PROGRAM = "fsm_bench.vvp"
OFFSETS = 8
# A start error this far above zero keeps the phase within 3 degrees of the null for 256 edges
NEAR_ZERO_HZ = 1e3
NEAR_ZERO_TRIES = 4

LINES = {
    "result": re.compile(r"^result band (\d+) preset (\d+) gsel (\d+)$"),
    "time_ms": re.compile(r"^time_ms (-?[0-9.]+)$"),
    "start_error_hz": re.compile(r"^start_error_hz (-?[0-9.]+)$"),
    "band_top": re.compile(r"^band_top_hz [0-9.]+ next_top_hz [0-9.]+$"),
    "kvco": re.compile(r"^kvco_mhz_per_v (-?[0-9.]+) gm_kvco_error_pct (-?[0-9.]+)$"),
    "moved": re.compile(r"^moved preset (\d+) to (\d+) after (-?\d+) edges, start error (-?[0-9.]+) Hz$"),
    "released_after": re.compile(r"^released_after_edges (\d+)$"),
    "failures": re.compile(r"^failures (\d+)$"),
    "fail": re.compile(r"^FAIL (.+)$"),
    "end": re.compile(r"^end of case$"),
    "finish": re.compile(r"^\S+: \$finish called at \d+ \(\S+\)$"),
}


class BenchError(RuntimeError):
    pass


def parse_output(text):
    """Figures and failed checks of one case, from the testbench's printout."""
    result = {"fails": [], "moved": None}
    for line in text.splitlines():
        if not line.strip():
            continue
        for kind, pattern in LINES.items():
            match = pattern.match(line)
            if match:
                break
        else:
            raise BenchError(f"unparsed line from the testbench: {line!r}")
        if kind == "result":
            result["band"], result["preset"], result["gsel"] = (int(value) for value in match.groups())
        elif kind == "fail":
            result["fails"].append(match[1])
        elif kind == "moved":
            result["moved"] = (int(match[1]), int(match[2]), int(match[3]), float(match[4]))
        elif kind == "kvco":
            result["kvco_mhz_per_v"], result["gm_kvco_error_pct"] = float(match[1]), float(match[2])
        elif kind in ("time_ms", "start_error_hz"):
            result[kind] = float(match[1])
        elif kind in ("released_after", "failures"):
            result[kind] = int(match[1])
        elif kind == "end":
            result["ended"] = True
    if not result.get("ended"):
        raise BenchError("the testbench stopped before the end of its case")
    for key in ("band", "preset", "gsel", "time_ms", "start_error_hz", "failures"):
        if key not in result:
            raise BenchError(f"the testbench printed no {key}")
    if result["failures"] != len(result["fails"]):
        raise BenchError(f"the testbench counts {result['failures']} failures but printed {len(result['fails'])}")
    return result


def read_table(path):
    """Header values and points (code, vctrl, f) of a VCO table file."""
    header, points = {}, []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if fields[0] == "point" and len(fields) == 4:
            points.append((int(fields[1]), float(fields[2]), float(fields[3])))
        elif len(fields) == 2:
            header[fields[0]] = float(fields[1])
        else:
            raise BenchError(f"{path}: unparsed line {line!r}")
    if not points or "vdd" not in header:
        raise BenchError(f"{path}: no points or no vdd")
    return header, points


def bank_step(points):
    """Frequency between the two codes whose window tops bracket the target (Hz)."""
    tops = {}
    for code, vctrl, f in points:
        if vctrl >= tops.get(code, (0.0, 0.0))[0]:
            tops[code] = (vctrl, f)
    above = [code for code in sorted(tops) if tops[code][1] >= F_TARGET]
    if not above or above[-1] == 15:
        raise BenchError("the table does not bracket the target at the window's top")
    code = above[-1]
    return tops[code][1] - tops[code + 1][1]


def case_text(table_text, **settings):
    return table_text + "".join(f"{name} {value}\n" for name, value in settings.items())


def compile_bench(folder):
    for source in SOURCES:
        if not source.exists():
            raise BenchError(f"{source} is missing")
    command = ["iverilog", "-g2012", "-o", str(folder / PROGRAM)] + [str(source) for source in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed:\n{done.stderr}")


def run_case(folder, name, text):
    path = folder / f"{name}.case"
    path.write_text(text)
    done = subprocess.run(["vvp", "-n", str(folder / PROGRAM), f"+case={path}"], capture_output=True, text=True,
                          cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        raise BenchError(f"{name}: vvp ended with {done.returncode}:\n{done.stderr or done.stdout[-2000:]}")
    return parse_output(done.stdout)


def report(name, result, failures):
    moved = "" if result["moved"] is None else f", moved to preset {result['moved'][1]}"
    print(f"  {name}: band {result['band']} preset {result['preset']} gsel {result['gsel']}, "
          f"start error {result['start_error_hz'] / 1e6:+.3f} MHz, {result['time_ms']:.3f} ms{moved}, "
          + ("ok" if not result["fails"] else f"{len(result['fails'])} failed"), flush=True)
    for fail in result["fails"]:
        failures.append(f"{name}: {fail}")


def main():
    folder = spice.work_folder()
    print("compiling band_select with the model", flush=True)
    compile_bench(folder)
    failures, results, near_zero, unforced = [], [], {}, []

    # bank offsets over one step in eighths, at every corner's table
    for corner in CORNERS:
        table_path = TABLES / f"fsm_table_{corner}.txt"
        if not table_path.exists():
            raise BenchError(f"{table_path} is missing")
        table_text = table_path.read_text()
        _, points = read_table(table_path)
        step = bank_step(points)
        print(f"{corner}: bank step {step / 1e6:.2f} MHz at the target", flush=True)
        for eighth in range(OFFSETS):
            name = f"{corner}_offset_{eighth}"
            result = run_case(folder, name, case_text(table_text, offset_hz=f"{eighth * step / OFFSETS:.1f}",
                                                      phase_deg=22.5 + 45.0 * eighth))
            report(name, result, failures)
            results.append(result)

        # a start error near zero at the stable null, which the guard's time-out must resolve; the
        # bank offset is moved until the frozen preset lands there, and that run is the case.
        # The divider's power-down shift is left out here, because at most corners it is nearly
        # half a preset step, and a start error near zero would sit on the nearer-of-two boundary.
        offset, previous = 0.0, None
        for attempt in range(NEAR_ZERO_TRIES):
            name = f"{corner}_time_out_{attempt}"
            result = run_case(folder, name, case_text(table_text, offset_hz=f"{offset:.1f}", phase_deg=0.0,
                                                      divider_shift_hz=0.0, expect_timeout=1))
            error = result["start_error_hz"]
            if abs(error - NEAR_ZERO_HZ) < 10.0:
                report(name, result, failures)
                results.append(result)
                near_zero[corner] = (offset, result)
                break
            if previous is not None and abs(error - previous) < NEAR_ZERO_HZ:
                break
            print(f"  {name}: start error {error:+.0f} Hz, moving the bank offset", flush=True)
            offset, previous = offset + NEAR_ZERO_HZ - error, error
        if corner not in near_zero:
            unforced.append(f"{corner}: the nearest start error the search reaches is {error / 1e3:+.1f} kHz, "
                            "so no time-out is forced")
            print(f"  {unforced[-1]}", flush=True)

    # manual mode with one corner's own codes, released at once and after a time-out
    if not near_zero:
        failures.append("no corner's table let the search start near zero, so no time-out was forced "
                        "and the manual cases did not run")
    for corner, (offset, forced) in list(near_zero.items())[:1]:
        table_text = (TABLES / f"fsm_table_{corner}.txt").read_text()
        codes = dict(band_in=forced["band"], preset_in=forced["preset"], gsel_in=forced["gsel"], alt_up=0)
        for name, phase in ((f"{corner}_manual", 60.0), (f"{corner}_manual_time_out", 0.0)):
            text = case_text(table_text, manual=1, offset_hz=f"{offset:.1f}", divider_shift_hz=0.0,
                             phase_deg=phase, expect_timeout=int(phase == 0.0), **codes)
            result = run_case(folder, name, text)
            report(name, result, failures)
            results.append(result)

    automatic = [result for result in results if "kvco_mhz_per_v" in result]
    print("# band-select RTL around the model: VCO tables from a whole run, offsets over one bank step")
    for failure in failures:
        print(f"# miss: {failure}")
    for note in unforced:
        print(f"# time-out not forced at {note}")
    print(f"failures = {len(failures)}")
    print(f"cases = {len(results)}")
    print(f"time_outs = {sum(1 for result in results if result['moved'] is not None)}")
    print(f"time_out_corners = {len(near_zero)}")
    print(f"band_select_ms = {max(result['time_ms'] for result in automatic):.4f}")
    print(f"start_error_max_mhz = {max(abs(result['start_error_hz']) for result in results) / 1e6:.4f}")
    print(f"gm_kvco_error_max_pct = {max(abs(result['gm_kvco_error_pct']) for result in automatic):.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"fsm_bench: {error}", file=sys.stderr)
        sys.exit(1)
