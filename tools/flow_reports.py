"""The logic flow's figures, read from the stock flow's own reports of one run."""
import math
import pathlib
import re

import logic_power

PLATFORM = "sky130hd"
DESIGN = "thorn_logic"


class FlowReportError(RuntimeError):
    """A report, a section of one or a number in it is missing or unreadable."""


def run_folders(work):
    """Reports, logs and results of the flow run under WORK_HOME work."""
    work = pathlib.Path(work)
    tail = pathlib.Path(PLATFORM) / DESIGN / "base"
    return work / "reports" / tail, work / "logs" / tail, work / "results" / tail


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: {text!r} is not finite")
    return value


def section(text, title, name):
    """The body of one section of a metrics report, between its banner and the next."""
    parts = re.split(r"^={20,}\s*$", text, flags=re.MULTILINE)
    for part in parts:
        lines = part.strip("\n").splitlines()
        if lines and lines[0].strip() == title:
            return "\n".join(lines[2:]) if len(lines) > 2 and set(lines[1].strip()) == {"-"} else ""
    raise FlowReportError(f"{name} has no section '{title}'")


def worst_setup_ns(finish_text):
    """Worst setup slack of the finish report, over every corner of the session."""
    body = section(finish_text, "finish report_worst_slack", "the finish report")
    match = re.search(r"^worst slack max\s+(\S+)\s*$", body, re.MULTILINE)
    if not match:
        raise FlowReportError("the finish report's worst slack section has no 'worst slack max' line")
    return number(match.group(1), "worst setup slack")


def worst_hold_ns(finish_text):
    """Worst hold slack: the least slack of the finish report's min-delay paths."""
    body = section(finish_text, "finish report_checks -path_delay min", "the finish report")
    slacks = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", body, re.MULTILINE)
    if not slacks:
        raise FlowReportError("the finish report's min-delay section has no path slack")
    return min(number(value, "hold slack") for value in slacks)


def corners_read(log_text, corners=("slow", "fast")):
    """The Liberty files of each corner that the finish session read; each one named must be there."""
    read = {}
    for corner, path in re.findall(r"^read_liberty -corner (\S+) (\S+)", log_text, re.MULTILINE):
        read.setdefault(corner, []).append(path)
    missing = [corner for corner in corners if corner not in read]
    if missing:
        raise FlowReportError(f"the finish session read no Liberty for corner {', '.join(missing)}")
    return read


def corner_power_w(finish_text, corners=("slow", "fast")):
    """Post-route power by corner from the finish report's power section."""
    body = section(finish_text, "finish report_power", "the finish report")
    chunks = re.split(r"^Corner: (\S+)\s*$", body, flags=re.MULTILINE)
    found = dict(zip(chunks[1::2], chunks[2::2]))
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise FlowReportError(f"the finish report has no power for corner {', '.join(missing)}")
    try:
        return {corner: logic_power.parse_power(found[corner]) for corner in corners}
    except logic_power.PowerError as problem:
        raise FlowReportError(f"the finish report's power: {problem}") from None


def derate_pct(sdc_text):
    """The on-chip variation derate in %, the smaller of early and late, from the final SDC."""
    early, late = [], []
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        factor = number(words[-1], f"derate in '{line.strip()}'")
        if "-early" in words:
            early.append(factor)
        elif "-late" in words:
            late.append(factor)
        else:
            raise FlowReportError(f"a derate that is neither early nor late: '{line.strip()}'")
    if not early or not late:
        raise FlowReportError("the final SDC lacks an early or a late derate")
    return min(min((1 - factor) * 100 for factor in early), min((factor - 1) * 100 for factor in late))


def drc_violations(route_log_text, drc_report_text):
    """Detailed-route DRC violations: the route log's last count, and the report's entries."""
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", route_log_text, re.MULTILINE)
    if not counts:
        raise FlowReportError("the route log has no 'Number of violations' line")
    last = number(counts[-1], "route violations")
    entries = len(re.findall(r"^\s*violation type:", drc_report_text, re.MULTILINE))
    return int(max(last, entries))


def antenna_violations(route_log_text):
    """Antenna violations after repair: the larger of the net and pin counts of the route
    stage's last check, which also writes the antenna report (empty when it finds none)."""
    nets = re.findall(r"Found (\S+) net violations", route_log_text)
    pins = re.findall(r"Found (\S+) pin violations", route_log_text)
    if not nets or not pins:
        raise FlowReportError("the route log lacks the antenna check's net or pin violation count")
    return int(max(number(nets[-1], "antenna nets"), number(pins[-1], "antenna pins")))


def design_area(log_text):
    match = re.search(r"^Design area (\S+) um\^2 (\S+)% utilization", log_text, re.MULTILINE)
    if not match:
        raise FlowReportError("the finish log has no design area line")
    return number(match.group(1), "design area"), number(match.group(2), "utilisation")


def cell_count(stat_text):
    match = re.search(r"^\s*(\d+)\s+[\d.E+-]+\s+cells\s*$", stat_text, re.MULTILINE)
    if not match:
        raise FlowReportError("the synthesis statistics have no cell count")
    return int(match.group(1))


def read(work):
    """Every figure of the flow bench, from the run under WORK_HOME work."""
    reports, logs, results = run_folders(work)
    finish = read_text(reports / "6_finish.rpt")
    finish_log = read_text(logs / "6_report.log")
    route_log = read_text(logs / "5_2_route.log")
    read_text(reports / "drt_antennas.log")
    corners = corners_read(finish_log)
    area, utilisation = design_area(finish_log)
    return {
        "setup_slack_ns": worst_setup_ns(finish),
        "hold_slack_ns": worst_hold_ns(finish),
        "derate_pct": derate_pct(read_text(results / "6_final.sdc")),
        "drc_violations": drc_violations(route_log, read_text(reports / "5_route_drc.rpt")),
        "antenna_violations": antenna_violations(route_log),
        "design_area_um2": area,
        "utilisation_pct": utilisation,
        "synth_cells": cell_count(read_text(reports / "synth_stat.txt")),
        "corners": corners,
        "power_w": corner_power_w(finish),
    }



def session_slacks(text):
    """Worst setup and hold slack of a one-corner OpenSTA session (report_worst_slack -max, -min)."""
    setup = re.findall(r"^worst slack max\s+(\S+)\s*$", text, re.MULTILINE)
    hold = re.findall(r"^worst slack min\s+(\S+)\s*$", text, re.MULTILINE)
    if len(setup) != 1 or len(hold) != 1:
        raise FlowReportError("a corner's timing session did not print one worst slack each way")
    return number(setup[0], "corner setup slack"), number(hold[0], "corner hold slack")
