"""Band-select logic through the stock flow on sky130hd."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from frolock import flowreport, spice

FLOW_FOLDER = spice.PROJECT_ROOT / "flow"
CONFIG = FLOW_FOLDER / "config.mk"
SDC = FLOW_FOLDER / "band_select.sdc"
CORNER_TIMING = FLOW_FOLDER / "corner_timing.tcl"
FLOW_OUTPUTS = ("logs", "objects", "reports", "results")
STAGES = "sky130hd/band_select/base"
# Two threads nearly halve the routing's wall time for about a tenth more CPU time
THREADS = 2


class FlowError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    home = Path(home)
    if not (home / "Makefile").is_file():
        raise FlowError(f"no flow Makefile under {home}")
    return home


def tree_state(folder):
    """Size and modification time of every file and folder under a folder."""
    state = {}
    for path in [folder, *folder.rglob("*")]:
        status = path.lstat()
        state[str(path)] = (status.st_size, status.st_mtime_ns)
    return state


def changed_paths(before, after):
    return sorted(path for path in before.keys() | after.keys() if before.get(path) != after.get(path))


def make_command(home, work, *targets):
    return ["make", "-f", str(home / "Makefile"), f"FLOW_HOME={home}",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *targets]


def run(command, log, cwd, **variables):
    """Run one step with its output in a log, and return its wall seconds."""
    print(f"{Path(command[0]).name} ... {command[-1]}, log {log.name}", flush=True)
    environment = dict(os.environ, FROLOCK_ROOT=str(spice.PROJECT_ROOT), **variables)
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=environment, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    wall = time.monotonic() - start
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exit {result.returncode}; see {log}")
    return wall


def corner_libraries(home, work):
    """Liberty files of each corner, as the flow's own configuration lists them."""
    names = [f"{corner.upper()}_LIB_FILES" for corner in flowreport.CORNERS]
    log = work / "corners.log"
    run(make_command(home, work, *[f"print-{name}" for name in names]), log, work)
    libraries = {}
    for corner, name in zip(flowreport.CORNERS, names):
        match = re.search(rf"^{name}: (.+)$", log.read_text(), re.MULTILINE)
        if not match:
            raise FlowError(f"the flow does not list {name}")
        files = match.group(1).split()
        for path in files:
            if not Path(path).is_file():
                raise FlowError(f"missing Liberty file {path}")
        libraries[corner] = files
    return libraries


def read(path):
    if not path.is_file():
        raise flowreport.ReportError(f"missing report {path}")
    return path.read_text()


def main():
    home = flow_home()
    work = spice.work_folder()
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool {tool}")

    # start from an empty flow folder, so no stale step is taken as done
    for name in FLOW_OUTPUTS:
        shutil.rmtree(work / name, ignore_errors=True)
    untouched = tree_state(home)
    libraries = corner_libraries(home, work)
    print(f"fsm_flow: band_select on sky130hd, {THREADS} threads, corners "
          + ", ".join(f"{corner} {Path(files[0]).stem}" for corner, files in libraries.items()),
          flush=True)

    # synthesise, place, build the clock trees, route and extract
    flow_wall = run(make_command(home, work, "finish"), work / "flow.log", work)
    results = work / "results" / STAGES
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    # time the routed block at each corner in a session of its own
    timing_wall = 0.0
    reports = {}
    for corner, files in libraries.items():
        log = work / f"timing_{corner}.log"
        command = ["openroad", "-exit", "-no_init", "-threads", "1", str(CORNER_TIMING)]
        timing_wall += run(command, log, work, RESULTS_DIR=str(results), BLOCK_SDC=str(SDC),
                           CORNER_NAME=corner, CORNER_LIBS=" ".join(files))
        reports[corner] = read(log)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    changed = changed_paths(untouched, tree_state(home))
    if changed:
        raise FlowError(f"the flow wrote into {home}: {', '.join(changed[:3])}")

    # read the router's and the timer's own reports
    route_log = read(work / "logs" / STAGES / "5_2_route.log")
    drc_report = read(work / "reports" / STAGES / "5_route_drc.rpt")
    read(work / "reports" / STAGES / "drt_antennas.log")
    drc, antenna = flowreport.route_violations(route_log, drc_report)
    slacks, worst = flowreport.worst_slacks(reports)

    for corner in flowreport.CORNERS:
        for key in flowreport.SLACK_KEYS:
            name = key.replace("_slack_", f"_slack_{corner}_")
            print(f"{name} = {slacks[corner][key]:.4f}")
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")
    print(f"flow_wall_min = {flow_wall / 60:.2f}")
    print(f"timing_wall_min = {timing_wall / 60:.2f}")
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, flowreport.ReportError, OSError) as error:
        print(f"fsm_flow failed: {error}", file=sys.stderr)
        sys.exit(1)
