#!/usr/bin/env python3
"""Flow bench: thorn_logic through the stock OpenROAD flow, with its figures from the flow's reports."""
import argparse
import os
import pathlib
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import flow_reports  # noqa: E402


def run_flow(flow_work, log):
    with log.open("w") as out:
        result = subprocess.run(["make", "-C", str(ROOT), "flow", f"FLOW_WORK={flow_work}"],
                                stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow bench: make flow failed ({result.returncode}), log in {log}", file=sys.stderr)
        sys.exit(1)


def corner_slacks(flow_work, corners):
    """Worst setup and hold slack with one corner loaded at a time, on the routed logic and its
    extracted parasitics, as a check beside the flow's own session of both corners."""
    flow_work = pathlib.Path(flow_work).resolve()
    _, _, results = flow_reports.run_folders(flow_work)
    folder = flow_work / "corners"
    folder.mkdir(exist_ok=True)
    slacks = {}
    for corner, libraries in sorted(corners.items()):
        script = folder / f"{corner}.tcl"
        script.write_text("\n".join([
            *(f"read_liberty {library}" for library in libraries),
            f"read_db {results / '6_final.odb'}",
            f"read_sdc {results / '6_final.sdc'}",
            f"read_spef {results / '6_final.spef'}",
            "set_propagated_clock [all_clocks]",
            "report_worst_slack -max",
            "report_worst_slack -min",
            "",
        ]))
        result = subprocess.run(["openroad", "-no_splash", "-threads", "1", "-exit", str(script)],
                                capture_output=True, text=True, cwd=folder)
        (folder / f"{corner}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise flow_reports.FlowReportError(f"the {corner} corner's timing session failed ({result.returncode})")
        slacks[corner] = flow_reports.session_slacks(result.stdout)
    return slacks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--from-run", type=pathlib.Path,
                        help="read the reports of an earlier make flow (its FLOW_WORK) instead of running it")
    args = parser.parse_args()

    started = time.monotonic()
    if args.from_run:
        flow_work = args.from_run
    else:
        workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_bench")
        workdir.mkdir(parents=True, exist_ok=True)
        flow_work = workdir / "flow"
        run_flow(flow_work, workdir / "flow.log")
    wall = time.monotonic() - started
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    try:
        figures = flow_reports.read(flow_work)
        by_corner = corner_slacks(flow_work, figures["corners"])
    except flow_reports.FlowReportError as problem:
        print(f"flow bench: {problem}", file=sys.stderr)
        sys.exit(1)

    print(f"# run flow: ORFS on {flow_reports.PLATFORM}, corners {' and '.join(figures['corners'])} in one "
          "session, 5% derate early and late, routed, antennas repaired (flow/config.mk)")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"derate_pct = {figures['derate_pct']:.2f}")
    print(f"drc_violations = {figures['drc_violations']}")
    print(f"antenna_violations = {figures['antenna_violations']}")
    print("# each corner alone: routed logic, its extracted parasitics, one Liberty corner a session")
    for corner, (setup, hold) in by_corner.items():
        print(f"setup_slack_ns_{corner} = {setup:.3f}")
        print(f"hold_slack_ns_{corner} = {hold:.3f}")
    print("# post-route power by corner, from the flow's finish report (its default activity)")
    for corner, watts in figures["power_w"].items():
        print(f"power_mw_{corner} = {watts * 1e3:.3f}")
    print(f"synth_cells = {figures['synth_cells']}")
    print(f"design_area_um2 = {figures['design_area_um2']:.0f}")
    print(f"utilisation_pct = {figures['utilisation_pct']:.0f}")
    if not args.from_run:
        print("# CPU time of the flow's processes, user and system, and its wall time")
        print(f"cpu_s_flow = {children.ru_utime + children.ru_stime:.0f}")
        print(f"wall_s_flow = {wall:.0f}")


if __name__ == "__main__":
    main()
