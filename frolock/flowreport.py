"""Reports of the band-select flow."""

import math
import re

CORNERS = ("slow", "fast")
SLACK_KEYS = ("setup_slack_ns", "hold_slack_ns")

ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
DRC_ENTRY = re.compile(r"^violation type: \S")
DRC_DETAIL = re.compile(r"^\s+\S")
TOOL_PROBLEM = re.compile(r"^\s*(?:\[(?:WARNING|ERROR)\b|Error:|Warning:)")
SECTION_LINE = re.compile(r"^([a-z_]+) ([-+]?\d+(?:\.\d+)?)$")


class ReportError(RuntimeError):
    pass


def _lines(text, what):
    if text is None:
        raise ReportError(f"no {what}")
    return text.splitlines()


def route_log_violations(log_text):
    """Violations that the detailed router counted last, from its log."""
    lines = _lines(log_text, "detailed-route log")
    done = [index for index, line in enumerate(lines) if ROUTE_DONE.match(line)]
    if not done:
        raise ReportError("the detailed-route log never completes routing")

    # take the last count ahead of the last completion, since antenna repair can route again
    counts = [int(match.group(1)) for match in map(ROUTE_COUNT.match, lines[:done[-1]]) if match]
    if not counts:
        raise ReportError("the detailed-route log has no violation count")
    return counts[-1]


def drc_report_violations(report_text):
    """Entries in the detailed router's DRC report, which is empty for a clean route."""
    count = 0
    for line in _lines(report_text, "detailed-route DRC report"):
        if DRC_ENTRY.match(line):
            count += 1
        elif line.strip() and not (count and DRC_DETAIL.match(line)):
            raise ReportError(f"unparsed line in the DRC report: {line!r}")
    return count


def antenna_violations(log_text):
    """Nets that the last antenna check after detailed routing found."""
    counts = [int(match.group(1))
              for match in map(ANTENNA_NETS.match, _lines(log_text, "detailed-route log")) if match]
    if not counts:
        raise ReportError("the detailed-route log has no antenna check")
    return counts[-1]


def route_violations(log_text, report_text):
    """Routing violations, the larger of the router's two counts, and antenna nets."""
    logged = route_log_violations(log_text)
    listed = drc_report_violations(report_text)
    return max(logged, listed), antenna_violations(log_text)


def section(text, title):
    """Lines between '== TITLE' and the next '== end ...', which must appear exactly once."""
    lines = _lines(text, f"timing report for {title}")
    starts = [index for index, line in enumerate(lines) if line.strip() == f"== {title}"]
    if len(starts) != 1:
        raise ReportError(f"{len(starts)} sections '{title}' in the timing report")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("== end"):
            return body
        body.append(line)
    raise ReportError(f"section '{title}' of the timing report never ends")


def section_figures(text, title):
    figures = {}
    for line in section(text, title):
        if not line.strip():
            continue
        match = SECTION_LINE.match(line.strip())
        if not match:
            raise ReportError(f"unparsed line in section '{title}': {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise ReportError(f"{name} twice in section '{title}'")
        if not math.isfinite(value):
            raise ReportError(f"{name} is {value} in section '{title}'")
        figures[name] = value
    return figures


def corner_slacks(text, corner):
    """Setup and hold slack of one corner's timing report, after its own evidence holds."""
    # the session must be free of warnings, the constraints complete and every loaded net annotated
    for line in _lines(text, f"timing report for {corner}"):
        if TOOL_PROBLEM.match(line):
            raise ReportError(f"timing session at {corner}: {line.strip()}")
    problems = [line for line in section(text, "check_setup") if line.strip()]
    if problems:
        raise ReportError(f"check_setup at {corner}: {problems[0].strip()}")
    annotation = section_figures(text, "annotation")
    if "loaded_unannotated_drivers" not in annotation:
        raise ReportError(f"no annotation count at {corner}")
    if annotation["loaded_unannotated_drivers"] != 0:
        raise ReportError(f"{annotation['loaded_unannotated_drivers']:.0f} loaded drivers "
                          f"without parasitics at {corner}")

    figures = section_figures(text, f"slack {corner}")
    missing = [key for key in SLACK_KEYS if key not in figures]
    if missing:
        raise ReportError(f"no {', '.join(missing)} at {corner}")
    return {key: figures[key] for key in SLACK_KEYS}


def worst_slacks(reports):
    """Worst setup and hold slack over the corners' reports, a dict of corner to report text."""
    if sorted(reports) != sorted(CORNERS):
        raise ReportError(f"timing reports for {sorted(reports)}, not {list(CORNERS)}")
    slacks = {corner: corner_slacks(reports[corner], corner) for corner in CORNERS}
    worst = {key: min(slacks[corner][key] for corner in CORNERS) for key in SLACK_KEYS}
    return slacks, worst
