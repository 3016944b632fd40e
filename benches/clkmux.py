#!/usr/bin/env python3
"""Clock-mux bench: switch to bypass and back, and the reference lost high and low, into 200 fF."""

import os
import pathlib
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import pulses  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import kit_cells  # noqa: E402

# The kit's cells as extracted from their layouts, with junction areas and the cells' own wiring:
# at ss the kit's plain netlists set a flop's Q about 200 ps sooner than the cell does. main()
# writes the drive inverters and the blocks' netlist with them into the run's folder.
DRIVE_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2")
NS = 1e-9
PS = 1e-12

# MDLL clock: at 800 MHz from a driven copy of the ring's stage and d2s_out, and at 900 MHz (N = 18)
# from two kit inverters, since the stage copy in band 7 does not follow 900 MHz at ss and -40 C
CASES = {"800": (1.25, "stage"), "900": (1.0 / 0.9, "inverters")}
BAND = 7
VCTRL = 0.9

# reference: 50 MHz, first rise at 3 ns
PERIOD_B_NS = 20.0
REF_START_NS = 3.0

# Events. BYPASS moves at times unrelated to either clock. The reference dies three times: high
# and low in bypass, then high with the MDLL clock selected. LOS follows the logic: it rises two
# and a half reference periods after the last reference edge, 0.35 ns after a rising edge of the
# MDLL clock's source, as a flop on the divided clock would place it. In the chip LOS stays high
# until the sequencer is back in SEARCH; here it falls a couple of periods after the reference
# returns, which makes the same handover.
BYPASS_STEPS_NS = ((23.37, 1), (111.13, 0), (151.93, 1), (509.71, 0))
REF_DEAD_NS = ((263.0, 323.0), (433.0, 503.0), (583.0, float("inf")))
LOS_AFTER_NS = 2.5 * PERIOD_B_NS
LOS_CLEAR_NS = (367.0, 547.0)
LOS_PHASE_NS = 0.35
T_STOP_NS = 650.0

# Where the output must run from one clock alone (the first two spans also give the path
# delays). The mux has no power-up state, and may pass the reference until its first fall at 13 ns.
SETTLED = (("A", 16.0, 23.0), ("B", 195.0, 265.0), ("B", 70.0, 111.0), ("A", 140.0, 152.0),
           ("A", 335.0, 367.0), ("B", 405.0, 433.0), ("A", 495.0, T_STOP_NS))
# The handover to the MDLL clock at the A side's synchroniser edge. In bypass the reference stops
# high, and LOS hands the output to the 900 MHz clock. The MDLL clock is locked to the reference,
# so the moment the A side's enable request meets its clock does not wander in the product; the
# bench finds the LOS time, within one A period, at which that request meets an A edge, by
# halving the span in which the handover moves by one A period, a fixed number of times.
SETUP_REF_STOP_NS = 23.0
SETUP_LOS_FROM_NS = 30.0
SETUP_STEPS = 24
SETUP_RUN_NS = 8.0
SLACK_PS = 60.0
T_JUDGE_NS = 5.0
EDGE_PS = 50.0


def fail(message):
    print(f"clkmux bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR")
    values = {}
    for name in names:
        value = os.environ.get(name, "").strip()
        if not value:
            fail(f"{name} is not set")
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[name]):
            fail(f"{name}: no file {values[name]}")
    try:
        vdd = float(values["SIGNOFF_VDD"])
    except ValueError:
        fail(f"SIGNOFF_VDD is not a number: {values['SIGNOFF_VDD']!r}")
    return values, vdd


def a_source_edge(t_ns, period_ns):
    """The first rising edge of the MDLL clock's source at or after t."""
    k = -(-t_ns // period_ns)
    return k * period_ns


def reference_edges():
    """(time, level) steps of the reference source, before its inverter pair.

    A dead span (last, back) keeps its last edge and the edge that brings the reference back,
    and drops every edge between them.
    """
    steps = []
    rise = REF_START_NS
    while rise < T_STOP_NS:
        for t_ns, level in ((rise, 1), (rise + PERIOD_B_NS / 2, 0)):
            if not any(last < t_ns < back for last, back in REF_DEAD_NS):
                steps.append((t_ns, level))
        rise += PERIOD_B_NS
    return steps


def los_steps(period_ns):
    steps = [(a_source_edge(last + LOS_AFTER_NS, period_ns) + LOS_PHASE_NS, 1) for last, _ in REF_DEAD_NS]
    steps += [(a_source_edge(clear, period_ns) + LOS_PHASE_NS, 0) for clear in LOS_CLEAR_NS]
    return tuple(sorted(step for step in steps if step[0] < T_STOP_NS))


def pwl(steps, vdd, start_level=0):
    """A PWL source through the given (time, level) steps with EDGE_PS edges."""
    points = [f"0 {start_level * vdd}"]
    level = start_level
    for t_ns, new in steps:
        if new == level:
            continue
        points.append(f"{t_ns:.4f}n {level * vdd}")
        points.append(f"{t_ns + EDGE_PS / 1000:.4f}n {new * vdd}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def inverter_clock(env, vdd, period):
    """The MDLL clock from a pulse source through two kit inverters."""
    half = period / 2
    return [
        "* MDLL clock: two kit inverters, extracted from the kit's layouts",
        f".include {env['DRIVE_CELLS']}",
        f"vsp SP 0 pulse(0 {vdd} 0 {EDGE_PS}p {EDGE_PS}p {half - EDGE_PS / 1000:.6f}n {period:.6f}n)",
        "xina SP 0 0 VDD VDD AN sky130_fd_sc_hd__inv_2",
        "xinb AN 0 0 VDD VDD A sky130_fd_sc_hd__inv_2",
    ]


def controls_and_mux(reference, bypass, los):
    """The reference, BYPASS and LOS, each from its source through two kit inverters, and the mux
    and buffer into the sampler."""
    lines = ["", "* reference, BYPASS and LOS, each through two kit inverters",
             f"vref RSRC 0 {reference}", f"vbyp BSRC 0 {bypass}", f"vlos LSRC 0 {los}"]
    for source, node in (("RSRC", "REFS"), ("BSRC", "BYPASS"), ("LSRC", "LOS")):
        lines += [
            f"x{node.lower()}1 {source} 0 0 VDD VDD {node}B sky130_fd_sc_hd__inv_1",
            f"x{node.lower()}2 {node}B 0 0 VDD VDD {node} sky130_fd_sc_hd__inv_1",
        ]
    return lines + ["", "xmux A REFS BYPASS LOS CKM VDD 0 clkmux", "xbuf CKM CLK_OUT VDD 0 outbuf",
                    "* the sampler", "cload CLK_OUT 0 200f", "", ".options method=trap klu"]


def deck(env, vdd, case):
    period, source = CASES[case]
    half = period / 2
    lines = [
        f"* clkmux bench, MDLL clock at {case} MHz",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "",
        f"vsup VDD 0 {vdd}",
        "iib IB 0 10u",
        "xpib IB IB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "",
    ]
    if source == "stage":
        lines += [
            "* MDLL clock: kit inverters, a copy of the ring's stage loaded like x1, and d2s_out",
            f"vsp SP 0 pulse(0 {vdd} 0 {EDGE_PS}p {EDGE_PS}p {half - EDGE_PS / 1000:.6f}n {period:.6f}n)",
            f"vsn SN 0 pulse({vdd} 0 0 {EDGE_PS}p {EDGE_PS}p {half - EDGE_PS / 1000:.6f}n {period:.6f}n)",
            "xinp SP 0 0 VDD VDD DP sky130_fd_sc_hd__inv_1",
            "xinn SN 0 0 VDD VDD DN sky130_fd_sc_hd__inv_1",
            f"vctrl VCTRL 0 {VCTRL}",
        ]
        for bit in range(4):
            level = vdd if (BAND >> bit) & 1 else 0.0
            lines.append(f"vb{bit} B{bit} 0 {level}")
        lines += [
            "xstage DP DN DP DN XP XN VCTRL B0 B1 B2 B3 VDD 0 vco_stage",
            "xnext XP XN XP XN YP YN VCTRL B0 B1 B2 B3 VDD 0 vco_stage",
            "xd2s XP XN IB A VDD 0 d2s_tap",
        ]
    else:
        lines += inverter_clock(env, vdd, period)
    lines += controls_and_mux(pwl(reference_edges(), vdd), pwl(BYPASS_STEPS_NS, vdd), pwl(los_steps(period), vdd))
    lines += [
        ".save v(A) v(REFS) v(BYPASS) v(LOS) v(CLK_OUT)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 25p {T_STOP_NS}n 0 25p",
        f"wrdata clkmux_{case}.txt v(A) v(REFS) v(BYPASS) v(LOS) v(CLK_OUT)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def setup_deck(env, vdd, t_los_ns, name):
    ref = [(REF_START_NS, 1), (REF_START_NS + PERIOD_B_NS / 2, 0), (SETUP_REF_STOP_NS, 1)]
    lines = [
        "* clkmux bench, handover to the 900 MHz clock at its synchroniser's edge",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f"vsup VDD 0 {vdd}",
        *inverter_clock(env, vdd, CASES["900"][0]),
    ]
    lines += controls_and_mux(pwl(ref, vdd), f"{vdd}",
                              f"pwl(0 0 {t_los_ns:.12f}n 0 {t_los_ns + EDGE_PS / 1000:.12f}n {vdd})")
    lines += [
        ".save v(A) v(CLK_OUT)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 5p {t_los_ns + SETUP_RUN_NS:.6f}n 0 10p",
        f"wrdata {name}.txt v(A) v(CLK_OUT)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(work, name, text):
    deck_path = work / f"{name}.sp"
    deck_path.write_text(text)
    log_path = work / f"{name}.log"
    with open(log_path, "w") as log:
        # at a lower priority than the loop bench's lock chain (loop.py, CHAIN); no figure moves
        result = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=work, stdout=log,
                                  stderr=subprocess.STDOUT, preexec_fn=lambda: os.nice(5))
        result.wait()
    if result.returncode != 0:
        fail(f"ngspice exited {result.returncode}, see {log_path}")
    text = log_path.read_text(errors="replace")
    for pattern in (r"^\s*error", r"timestep too small", r"simulation\(s\) aborted"):
        if re.search(pattern, text, re.IGNORECASE | re.MULTILINE):
            fail(f"ngspice reported a problem ({pattern}), see {log_path}")
    return measure.read_table(work / f"{name}.txt")


def first_pulse(table, vdd, t_los_ns):
    """Start and width of the first CLK_OUT high pulse after LOS has taken the parked reference
    away (the fall that follows LOS)."""
    t, out = table["time"], table["v(CLK_OUT)"]
    falls = measure.crossings(t, out, vdd / 2, "fall")
    rises = measure.crossings(t, out, vdd / 2, "rise")
    falls = falls[falls > t_los_ns * NS]
    if falls.size == 0:
        fail(f"setup search: CLK_OUT did not leave the parked reference after LOS at {t_los_ns:.6f} ns")
    start = rises[rises > falls[0]]
    if start.size == 0:
        fail(f"setup search: no pulse of the 900 MHz clock after LOS at {t_los_ns:.6f} ns")
    end = falls[falls > start[0]]
    if end.size == 0:
        fail(f"setup search: the first pulse after LOS at {t_los_ns:.6f} ns does not end in the run")
    return start[0], end[0] - start[0]


def setup_search(env, vdd, work):
    """The shortest first pulse over the halving toward the LOS time at which the handover moves
    by one A period, as a share of that period."""
    period = CASES["900"][0]
    widths = []

    def handover(t_los_ns, index):
        start, width = first_pulse(simulate(work, f"clkmux_setup_{index:02d}",
                                            setup_deck(env, vdd, t_los_ns, f"clkmux_setup_{index:02d}")),
                                   vdd, t_los_ns)
        widths.append(width)
        return start

    low, high = SETUP_LOS_FROM_NS, SETUP_LOS_FROM_NS + period
    start_low, start_high = handover(low, 0), handover(high, 1)
    if abs((start_high - start_low) / NS - period) > 0.25 * period:
        fail(f"setup search: a LOS one A period later moved the handover by "
             f"{(start_high - start_low) / PS:.0f} ps, not one period")
    for step in range(SETUP_STEPS):
        middle = 0.5 * (low + high)
        start = handover(middle, step + 2)
        if start - start_low < 0.5 * period * NS:
            low = middle
        else:
            high = middle
    share = 100 * min(widths) / (period * NS)
    print(f"# case 900_setup: LOS at {low:.12f} to {high:.12f} ns, {SETUP_STEPS} halvings, shortest first "
          f"pulse {min(widths) / PS:.1f} ps")
    print(f"min_pulse_pct_900_setup = {share:.2f}")
    return share


def run(env, vdd, work, case):
    """One case's deck: its path delays, its shortest pulse and its switch faults."""
    (work / f"clkmux_{case}.txt").unlink(missing_ok=True)
    table = simulate(work, f"clkmux_{case}", deck(env, vdd, case))
    t, out = table["time"], table["v(CLK_OUT)"]
    level = vdd / 2
    inputs = {"A": table["v(A)"], "B": table["v(REFS)"]}
    delays = {}
    for name, start, stop in SETTLED[:2]:
        try:
            delays[name] = pulses.path_delay(t, out, t, inputs[name], level, start * NS, stop * NS)
        except ValueError as error:
            print(f"note: case {case}: no min_pulse_pct, the path delay from {name} was not measured: {error}")
            fail("path delays not measured")
        print(f"delay_{name.lower()}_ps_{case} = {delays[name] / PS:.1f}")

    sources = {name: (t, inputs[name], delays[name]) for name in inputs}
    share, when, name = pulses.min_pulse_pct(t, out, level, sources, SLACK_PS * PS, T_JUDGE_NS * NS)
    origin = f"from {name}" if name else "launched by neither clock"
    print(f"# case {case}: shortest pulse starts at {when / NS:.3f} ns, {origin}")
    print(f"min_pulse_pct_{case} = {share:.2f}")

    # every event must have left the output on the clock it asked for
    wrong = 0
    for want, start, stop in SETTLED:
        edges = pulses.edge_sources(t, out, level, sources, SLACK_PS * PS, start * NS, stop * NS)
        others = [edge for edge, _, source in edges if source != want]
        if not edges or others:
            print(f"note: case {case}: between {start} and {stop} ns the output does not follow {want} alone "
                  f"({len(edges)} edges, {len(others)} from elsewhere)")
            wrong += 1
    return share, wrong


def main():
    env, vdd = environment()
    work = pathlib.Path(env["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    try:
        netlist = kit_cells.netlist(env["SIGNOFF_NETLIST"], work / "cells_extracted.spice", work / "kit_cells")
        drive = kit_cells.library(DRIVE_CELLS, work / "drive_cells.spice", work / "kit_cells_drive")
    except kit_cells.ExtractionError as problem:
        fail(f"kit cells: {problem}")
    env = dict(env, SIGNOFF_NETLIST=str(netlist), DRIVE_CELLS=str(drive))
    with ThreadPoolExecutor(max_workers=len(CASES) + 1) as pool:
        futures = {case: pool.submit(run, env, vdd, work, case) for case in CASES}
        setup = pool.submit(setup_search, env, vdd, work)
        outcomes = {case: future.result() for case, future in futures.items()}
        setup_share = setup.result()
    print("# min_pulse_pct: the shortest of the MDLL clock at 800 and 900 MHz and the handover at the "
          "synchroniser's edge; switch_faults: the two full decks")
    print(f"min_pulse_pct = {min([setup_share] + [share for share, _ in outcomes.values()]):.2f}")
    print(f"switch_faults = {sum(wrong for _, wrong in outcomes.values())}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
