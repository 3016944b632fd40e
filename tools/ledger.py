#!/usr/bin/env python3
"""CPU and wall time of one sign-off run by bench and corner, against the planned minutes."""
import argparse
import pathlib
import re
import sys
from dataclasses import dataclass, field

# The ledger: CPU minutes that each part of a whole sign-off may take, so that the run, the drawn
# ring's configuration and the noise bench included, stays within 400 minutes of CPU
PLANNED_CPU_MIN = {
    "ring": 6,
    "seldiv": 12,
    "pfdcp": 60,
    "dcc": 40,
    "clkmux": 10,
    "model": 50,
    "loop": 120,
    "logic": 1,
    "flow": 5,
    "faults": 35,
    "ring_drawn": 25,
    "noise": 30,
    "setup and build": 6,
    # run by hand (make pump, make acquire), never in the sign-off
    "pump": 0,
    "acquire": 0,
}
FAULTS = "faults"

WALL_BOUND_MIN = 75
CPU_BOUND_MIN = 400
CORES = 8
SMALL_CORES = 2

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
CPU_LINE = re.compile(rf"^cpu_s_run\s*=\s*{NUMBER}\s*$")
WALL_LINE = re.compile(rf"^wall_s_run\s*=\s*{NUMBER}\s*$")
POINT_SUFFIX = re.compile(r"_(?:sample|temp)_")


@dataclass
class Run:
    log: pathlib.Path
    cpu_s: float | None
    wall_s: float


@dataclass
class Row:
    bench: str
    corner: str
    runs: list = field(default_factory=list)

    def cpu_s(self):
        return sum(run.cpu_s for run in self.runs if run.cpu_s is not None)

    def unknown(self):
        return sum(run.cpu_s is None for run in self.runs)

    def wall_s(self):
        return sum(run.wall_s for run in self.runs)


def log_figure(lines, pattern, name, log):
    values = []
    for line in lines:
        line = line.strip()
        if re.match(rf"{name}\b", line):
            match = pattern.match(line)
            if not match:
                raise ValueError(f"{log}: unreadable line {line!r}")
            values.append(float(match[1]))
    if len(values) > 1:
        raise ValueError(f"{log}: {len(values)} lines of {name}, so the run is not one bench run")
    return values[0] if values else None


def file_wall_s(log):
    command = log.with_name(log.name + ".cmd")
    if not command.is_file():
        raise ValueError(f"{log} has no command line beside it ({command.name})")
    return log.stat().st_mtime - command.stat().st_mtime


def read_run(log):
    """CPU and wall time of one logged run; the CPU is None where the log prints none."""
    lines = log.read_text(errors="replace").splitlines()
    cpu = log_figure(lines, CPU_LINE, "cpu_s_run", log)
    wall = log_figure(lines, WALL_LINE, "wall_s_run", log)
    return Run(log, cpu, wall if wall is not None else file_wall_s(log))


def point_log(point):
    for name in ("command.log", "run.log"):
        if (point / name).is_file():
            return point / name
    raise ValueError(f"{point} has no command.log or run.log")


def corner_of(point_name):
    return POINT_SUFFIX.split(point_name)[0]


def spec_rows(spec, label=None):
    """One row for each bench and corner under a spec folder, samples and temperatures summed."""
    if not spec.is_dir():
        raise ValueError(f"no spec folder under {spec.parent}")
    rows = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        points = sorted(path for path in bench.iterdir() if path.is_dir())
        if not points:
            raise ValueError(f"bench {bench.name} has no run folders under {bench}")
        for point in points:
            key = (bench.name, corner_of(point.name))
            name = f"{label}: {bench.name}" if label else bench.name
            rows.setdefault(key, Row(name, key[1])).runs.append(read_run(point_log(point)))
    return rows


def fault_rows(faults):
    """Every run a fault made: its build, its command or its rows' reruns, and the commands' clean runs."""
    rows = []
    if not faults.is_dir():
        return rows
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
        label = f"{fault.name} (fault)"
        if (fault / "build.log").is_file():
            rows.append(Row(f"{label}: build", "", [read_run(fault / "build.log")]))
        if (fault / "command.log").is_file():
            rows.append(Row(f"{label}: command", "", [read_run(fault / "command.log")]))
        if (fault / "run").is_dir():
            rows.extend(spec_rows(fault / "run" / "spec", label).values())
        elif not (fault / "command.log").is_file():
            rows.append(Row(label, "no run in this folder"))
    clean = sorted(faults.glob("clean-*.log"))
    if clean:
        rows.append(Row("faults' commands on the clean copy", "", [read_run(log) for log in clean]))
    return rows


def run_wall_s(run_dir):
    """From the first file the run wrote to its report.json, which it writes last."""
    report = run_dir / "report.json"
    if not report.is_file():
        raise ValueError(f"no report.json in {run_dir}, so the run did not finish")
    first = min(path.stat().st_mtime for path in run_dir.rglob("*") if path.is_file())
    return report.stat().st_mtime - first


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def cpu_cell(row):
    if not row.runs:
        return "no runs"
    unknown = row.unknown()
    if not unknown:
        return minutes(row.cpu_s())
    if unknown == len(row.runs):
        return f"not printed ({unknown} of {len(row.runs)} runs)"
    return f"at least {minutes(row.cpu_s())} ({unknown} of {len(row.runs)} runs print none)"


def used_cell(row, planned_min):
    if not planned_min or not row.runs:
        return ""
    if row.unknown() == len(row.runs):
        return "unknown"
    share = f"{100 * row.cpu_s() / 60 / planned_min:.0f}%"
    return f"at least {share}" if row.unknown() else share


def verdict(value, bound, partial):
    if value > bound:
        return "over"
    return "not known to be within, since some runs print no CPU" if partial else "within"


def table_line(cells):
    return "| " + " | ".join(cells) + " |"


def bench_lines(rows, name, planned_min):
    lines = []
    for row in rows:
        lines.append(table_line([row.bench, row.corner, str(len(row.runs)), cpu_cell(row), minutes(row.wall_s()),
                                 "", "", used_cell(row, planned_min)]))
    total = Row(name, "all", [run for row in rows for run in row.runs])
    planned = "none" if planned_min is None else f"{planned_min:g}"
    share = "" if planned_min is None else f"{100 * planned_min / CPU_BOUND_MIN:.1f}%"
    if total.runs:
        cells = [name, "all", str(len(total.runs)), cpu_cell(total), minutes(total.wall_s())]
    else:
        cells = [name, "no runs in this folder", "0", "", ""]
    lines.append(table_line(cells + [planned, share, used_cell(total, planned_min)]))
    return lines, total


def ledger(run_dir):
    run_dir = pathlib.Path(run_dir)
    rows = spec_rows(run_dir / "spec")
    faults = fault_rows(run_dir / "faults")
    wall = run_wall_s(run_dir)

    by_bench = {}
    for (bench, _), row in sorted(rows.items()):
        by_bench.setdefault(bench, []).append(row)

    lines = [table_line(["bench", "corner", "runs", "CPU (min)", "wall (min)", "planned CPU (min)",
                         f"planned share of {CPU_BOUND_MIN} min", "CPU against plan"]),
             "|---" * 8 + "|"]
    totals = []
    for name, planned_min in PLANNED_CPU_MIN.items():
        group = faults if name == FAULTS else by_bench.pop(name, [])
        group_lines, total = bench_lines(group, name, planned_min)
        lines += group_lines
        totals.append(total)
    for name, group in by_bench.items():
        group_lines, total = bench_lines(group, name, None)
        lines += group_lines
        totals.append(total)

    everything = Row("total", "", [run for total in totals for run in total.runs])
    planned_total = sum(PLANNED_CPU_MIN.values())
    lines.append(table_line(["total", "", str(len(everything.runs)), cpu_cell(everything),
                             minutes(everything.wall_s()), f"{planned_total:g}",
                             f"{100 * planned_total / CPU_BOUND_MIN:.1f}%", used_cell(everything, planned_total)]))

    cpu_min = everything.cpu_s() / 60
    partial = bool(everything.unknown())
    at_least = "at least " if partial else ""
    lines += [
        "",
        f"Wall time of the run, from its first file to report.json: {wall / 60:.1f} min against "
        f"{WALL_BOUND_MIN} min ({verdict(wall / 60, WALL_BOUND_MIN, False)}).",
        f"CPU of the run: {at_least}{cpu_min:.1f} min against {CPU_BOUND_MIN} min on {CORES} cores "
        f"({verdict(cpu_min, CPU_BOUND_MIN, partial)}).",
        f"On a {SMALL_CORES}-core machine the run would take at least {cpu_min / SMALL_CORES:.1f} min of wall time "
        f"(CPU / {SMALL_CORES}) against {WALL_BOUND_MIN} min ({verdict(cpu_min / SMALL_CORES, WALL_BOUND_MIN, partial)}).",
    ]
    if everything.unknown():
        missing = [total.bench for total in totals if total.unknown()]
        lines.append(f"{everything.unknown()} runs print no cpu_s_run, so the CPU above leaves them out: "
                     + ", ".join(missing) + ".")
    lines.append("Wall (min) of a row is the sum of its runs, from their wall_s_run or else their logs' file times.")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="a signoff run's folder, for example build/signoff/mdll")
    args = parser.parse_args()
    try:
        print(ledger(args.run_dir))
    except (OSError, ValueError) as problem:
        print(f"ledger: {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
