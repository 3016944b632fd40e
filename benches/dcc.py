#!/usr/bin/env python3
"""Duty bench: d2s_out, dcc, clkmux and outbuf into 200 fF, from a driven copy of the ring's stage."""

import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import pulses  # noqa: E402

# The drive is two points off 50%, long at 600 MHz and short at 900 MHz. d2s_out adds its own
# error, which moves with corner and frequency; the log gives the duty there.
# The loop's gain falls with frequency and at low VC, so the 600 MHz case may run longer.
# Each case is (MHz, drive duty, most periods of the closed-loop run).
CASES = ((600, 0.52, 480), (900, 0.48, 410))

# the stage copy sits where the ring runs near 800 MHz at mid-compliance (band 7 at tt)
BAND = 7
VCTRL = 0.9

# The run must show that the loop has settled: VC may move by no more than SETTLED_MV over the
# last PERIODS periods, which are measured. 2 mV is about 0.2 point of duty at 900 MHz. The duty
# itself wobbles by a few tenths of a point from one 25 ns window to the next, so it is averaged
# over all of them.
PERIODS = 80
SETTLED_MV = 2.0
# The closed loop's largest time step. At 50 steps a period (22 ps at 900 MHz, against edges of
# about 30 ps) the undershoot of X as IN falls depends on where the steps land, the duty jumps by
# about a point over 1 mV of VC, and the loop ran a limit cycle of about 120 periods at ff (mismatch
# sample 5, 900 MHz); at 100 and 200 steps a period the same case settles, 1.5 mV of VC apart
# (note on the corrector bench's time step).
STEPS_PER_PERIOD = 100

# Start point. Corner and mismatch move the settled VC from 0.31 to 0.63 V, and the loop takes up
# to 400 periods to get there from a fixed start, so each case first finds its own start. With
# HOLD high VC stays where it was put, and a short probe compares the corrector's output with REF.
# A regula falsi search (Illinois) on that error from two fixed points gives VC, and the closed
# loop then starts there. The amplifier's own offset, up to about 15 mV of VC, is left to the
# closed loop.
# Each run after the first starts the nodes below where the previous probe had them at the start
# of a period, and AVG at REF plus the ripple it had there. From the DC point the corrector's first
# pulse is a whole period long (Y starts at VDD), the bias lines take some 12 periods to settle
# about 15 mV away from their DC values, and either kicks VC by 3 to 7 mV.
STATE_NODES = ("IB", "xd2s.TP", "xd2s.DP", "xd2s.AO", "xd2s.AB",
              "CKO", "xdcc.X", "xdcc.XB", "xdcc.XD", "xdcc.Y", "xdcc.Z", "CKD")
PROBES = (0.45, 0.55)
PROBE_PERIODS = 8
PROBE_SKIP = 12
PROBE_SKIP_WARM = 8
PROBE_STEPS_PER_PERIOD = 25
SECANT_STEPS = 2
SECANT_DONE_V = 0.5e-3
VC_RANGE = (0.1, 1.2)
# The held corrector's error flattens at low VC, where two probes a few mV apart can give nearly
# the same error and the secant then runs far out (0.10 V against a settled 0.38 V at tt, mismatch
# sample 9, 600 MHz). A step goes at most STEP_MAX_V past the probes that bound it.
STEP_MAX_V = 0.05

# The closed loop runs in chunks and stops at the first chunk end where VC has moved no more than
# SETTLED_MV over the last PERIODS periods and the means of the chunks in that span also lie
# within SETTLED_MV. The second test keeps a run from stopping while VC swings back through its
# start value.
CHUNK_PERIODS = 10
# CLK_OUT follows the ring only once the clock mux has let go of the reference's first high
# phase, 8 to 12 periods in, so a run stops no sooner than PERIODS + WARM_PERIODS periods (at
# 90 periods, 900 MHz, tt mismatch sample 2 had only 78 whole periods at CLK_OUT).
WARM_PERIODS = 20
WINDOW_CHUNKS = PERIODS // CHUNK_PERIODS


def fail(message):
    print(f"dcc bench: {message}", file=sys.stderr)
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


def run_name(freq_mhz, duty):
    return f"dcc_f{freq_mhz}_d{round(duty * 100)}.txt"


def probe(period, skip_periods):
    """Control lines that run the corrector with VC held at $vcx, leaving the error in $errx."""
    skip = skip_periods * period
    stop = (skip_periods + PROBE_PERIODS) * period
    step_ps = period * 1e12 / PROBE_STEPS_PER_PERIOD
    lines = [
        "alterparam vcstart=$vcx",
        *[f"alterparam state{index}=$state{index}" for index in range(len(STATE_NODES))],
        "reset",
        f"tran {step_ps:.3f}p {stop * 1e9:.3f}n 0 {step_ps:.3f}p",
        f"meas tran outmean avg v(CKD) from={skip:.6e} to={stop:.6e}",
        f"meas tran refmean avg v(xdcc.REF) from={skip:.6e} to={stop:.6e}",
        f"meas tran avgend find v(xdcc.AVG) at={stop - period:.6e}",
        f"meas tran avgtail avg v(xdcc.AVG) from={stop - period:.6e} to={stop:.6e}",
    ]
    for index, node in enumerate(STATE_NODES):
        lines += [f"meas tran stateend find v({node}) at={stop - period:.6e}",
                  f'set state{index} = "$&stateend"']
    return lines + [
        "let errx = outmean - refmean",
        'set errx = "$&errx"',
        'set refx = "$&refmean"',
        'let avgend = refmean + avgend - avgtail',
        'set avgx = "$&avgend"',
        'echo "probe VC $vcx error $errx"',
        "destroy all",
    ]


def spread_lines():
    """Control lines that widen high and low over the chunk means held in $mean1 and on."""
    lines = []
    for index in range(1, WINDOW_CHUNKS):
        lines += [f"if $mean{index} > high", f"let high = $mean{index}", "end",
                  f"if $mean{index} < low", f"let low = $mean{index}", "end"]
    return lines


def deck(env, vdd):
    lines = [
        "* dcc bench",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "",
        ".param per=1.25n duty=0.5 tedge=60p hold=0 vcstart=0.5",
        f".param avgstart={vdd / 2:.4f} refstart={vdd / 2:.4f}",
        ".param " + " ".join(f"state{index}=0" for index in range(len(STATE_NODES))),
        f"vsup VDD 0 {vdd}",
        "vlo LO 0 0",
        "",
        "* unit bias as in the core, 10 uA into a pMOS diode",
        "iib IB 0 10u",
        "xpib IB IB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "",
        "* the clock leaves kit inverters as two complementary phases with the duty error in them",
        f"vsp SP 0 pulse(0 {vdd} 0 {{tedge}} {{tedge}} {{per*(1-duty)-tedge}} {{per}})",
        f"vsn SN 0 pulse({vdd} 0 0 {{tedge}} {{tedge}} {{per*(1-duty)-tedge}} {{per}})",
        "xinp SP 0 0 VDD VDD DP sky130_fd_sc_hd__inv_1",
        "xinn SN 0 0 VDD VDD DN sky130_fd_sc_hd__inv_1",
        "",
        "* a copy of the ring's stage gives the ring's swing, common mode and slope; a second copy",
        "* loads it as stages 2 and 3 load x1 in the ring",
        f"vctrl VCTRL 0 {VCTRL}",
    ]
    for bit in range(4):
        level = vdd if (BAND >> bit) & 1 else 0.0
        lines.append(f"vb{bit} B{bit} 0 {level}")
    lines += [
        "xstage DP DN DP DN XP XN VCTRL B0 B1 B2 B3 VDD 0 vco_stage",
        "xnext XP XN XP XN YP YN VCTRL B0 B1 B2 B3 VDD 0 vco_stage",
        "",
        "* the output path as wired in the core, bypass off, HOLD low in the closed loop. The reference",
        "* runs, as in the chip: a mux that powers up with the reference side enabled leaves it on the",
        "* reference's next edges, and a parked reference would hold it there.",
        "rhold HOLD HL 1k",
        "vhl HL 0 {hold}",
        "rbyp BYPASS LO 1k",
        "rlos LOS LO 1k",
        f"vref RSRC 0 pulse(0 {vdd} 3n 100p 100p 9.9n 20n)",
        "xrefs RSRC 0 0 VDD VDD REFSB sky130_fd_sc_hd__inv_1",
        "xrefs2 REFSB 0 0 VDD VDD REFS sky130_fd_sc_hd__inv_1",
        "xd2s XP XN IB CKO VDD 0 d2s_tap",
        "xdcc CKO IB HOLD CKD VDD 0 dcc",
        "xmux CKD REFS BYPASS LOS CKM VDD 0 clkmux",
        "xbuf CKM CLK_OUT VDD 0 outbuf",
        "* the sampler",
        "cload CLK_OUT 0 200f",
        "",
        ".ic v(xdcc.VC)={vcstart} v(xdcc.AVG)={avgstart} v(xdcc.REF)={refstart}",
        ".ic " + " ".join(f"v({node})={{state{index}}}" for index, node in enumerate(STATE_NODES)),
        ".options method=trap klu",
        ".save v(CLK_OUT) v(xdcc.VC) v(xdcc.REF) v(xdcc.AVG) "
        + " ".join(f"v({node})" for node in STATE_NODES),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for freq, duty, most in CASES:
        period = 1e-6 / freq
        step_ps = period * 1e12 / STEPS_PER_PERIOD
        tran = f"tran {step_ps:.3f}p {{stop}} 0 {step_ps:.3f}p"
        checks = most // CHUNK_PERIODS
        lines += [
            "",
            f"* {freq} MHz, start point",
            f"alterparam per={period * 1e12:.3f}p",
            f"alterparam duty={duty}",
            f"alterparam hold={vdd}",
            "reset",
            "op",
            *[f'set state{index} = "$&v({node})"' for index, node in enumerate(STATE_NODES)],
            "destroy all",
            f"set vcx = {PROBES[0]}",
            *probe(period, PROBE_SKIP),
            "set vca = $vcx",
            "set ea = $errx",
            f"set vcx = {PROBES[1]}",
            *probe(period, PROBE_SKIP_WARM),
            "set vcb = $vcx",
            "set eb = $errx",
            f"let left = {SECANT_STEPS}",
            f"repeat {SECANT_STEPS + 1}",
            "let slope = (($eb) - ($ea)) / (($vcb) - ($vca))",
            "if slope = 0",
            "set vcx = $vcb",
            "break",
            "end",
            "let next = ($vcb) - ($eb) / slope",
            f"if next < {VC_RANGE[0]}",
            f"let next = {VC_RANGE[0]}",
            "end",
            f"if next > {VC_RANGE[1]}",
            f"let next = {VC_RANGE[1]}",
            "end",
            "let lowest = $vca",
            "let highest = $vcb",
            "if lowest > highest",
            "let lowest = $vcb",
            "let highest = $vca",
            "end",
            f"let lowest = lowest - {STEP_MAX_V}",
            f"let highest = highest + {STEP_MAX_V}",
            "if next < lowest",
            "let next = lowest",
            "end",
            "if next > highest",
            "let next = highest",
            "end",
            'set vcx = "$&next"',
            f"if abs(next - ($vcb)) < {SECANT_DONE_V}",
            "break",
            "end",
            "if left = 0",
            "break",
            "end",
            "let left = left - 1",
            *probe(period, PROBE_SKIP_WARM),
            "let product = ($errx) * ($eb)",
            "if product < 0",
            "set vca = $vcb",
            "set ea = $eb",
            "else",
            "let half = ($ea) / 2",
            'set ea = "$&half"',
            "end",
            "set vcb = $vcx",
            "set eb = $errx",
            "end",
            "",
            f"* {freq} MHz, closed loop in chunks",
            "alterparam hold=0",
            "alterparam vcstart=$vcx",
            "alterparam avgstart=$avgx",
            "alterparam refstart=$refx",
            *[f"alterparam state{index}=$state{index}" for index in range(len(STATE_NODES))],
            "reset",
            f'echo "start {freq}: VC $vcx REF $refx AVG $avgx"',
            *[f"set mean{index} = {index + 10}" for index in range(WINDOW_CHUNKS)],
            f"let left = {checks - 1}",
            f"let check = {CHUNK_PERIODS * period:.6e}",
            "stop when time > $&check",
            tran.format(stop=f"{most * period * 1e9:.3f}n"),
            f"repeat {checks}",
            f"let from = check - {CHUNK_PERIODS * period:.6e}",
            "meas tran chunkmean avg v(xdcc.VC) from=$&from to=$&check",
            *[f"set mean{index} = $mean{index - 1}" for index in range(WINDOW_CHUNKS - 1, 0, -1)],
            'set mean0 = "$&chunkmean"',
            "let high = $mean0",
            "let low = $mean0",
            *spread_lines(),
            "let last = length(time) - 1",
            f"let back = time[last] - {PERIODS * period:.6e}",
            f"if back > {(WARM_PERIODS - CHUNK_PERIODS / 2) * period:.6e}",
            "meas tran vcback find v(xdcc.VC) at=$&back",
            "let moved = abs(v(xdcc.VC)[last] - vcback)",
            f"if moved <= {SETTLED_MV * 1e-3}",
            f"if high - low <= {SETTLED_MV * 1e-3}",
            "break",
            "end",
            "end",
            "end",
            "if left = 0",
            "break",
            "end",
            "let left = left - 1",
            f"let check = check + {CHUNK_PERIODS * period:.6e}",
            "delete all",
            "stop when time > $&check",
            "resume",
            "end",
            f"wrdata {run_name(freq, duty)} v(CKO) v(CKD) v(CLK_OUT) v(xdcc.VC)",
            "delete all",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def chunk_spread(t, x, period):
    """Spread of the means of x over the chunks that make up the last PERIODS periods."""
    means = []
    for index in range(WINDOW_CHUNKS):
        end = t[-1] - index * CHUNK_PERIODS * period
        start = end - CHUNK_PERIODS * period
        if start < t[0]:
            raise ValueError(f"the run is shorter than {PERIODS} periods")
        grid = np.linspace(start, end, 20 * CHUNK_PERIODS + 1)
        means.append(np.interp(grid, t, x).mean())
    return max(means) - min(means)


def main():
    env, vdd = environment()
    work = pathlib.Path(env["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    for freq, duty, _ in CASES:
        (work / run_name(freq, duty)).unlink(missing_ok=True)

    deck_path = work / "dcc.sp"
    deck_path.write_text(deck(env, vdd))
    log_path = work / "dcc.log"
    with open(log_path, "w") as log:
        # at a lower priority than the loop bench's lock chain (loop.py, CHAIN); no figure moves
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT,
                                preexec_fn=lambda: os.nice(5))
    if result.returncode != 0:
        fail(f"ngspice exited {result.returncode}, see {log_path}")
    text = log_path.read_text(errors="replace")
    for pattern in (r"^\s*error", r"timestep too small", r"simulation\(s\) aborted"):
        if re.search(pattern, text, re.IGNORECASE | re.MULTILINE):
            fail(f"ngspice reported a problem ({pattern}), see {log_path}")

    starts = dict(re.findall(r"^start (\d+): VC (\S+)", text, re.MULTILINE))

    unmeasured = 0
    level = vdd / 2
    for freq, duty, _ in CASES:
        table = measure.read_table(work / run_name(freq, duty))
        t = table["time"]
        case = f"{freq} MHz, drive {duty * 100:.0f}%"

        # the input error and the corrector's own output, for the log
        try:
            before = pulses.duty_pct(t, table["v(CKO)"], level, 0.0, PERIODS)
            inside = pulses.duty_pct(t, table["v(CKD)"], level, 0.0, PERIODS)
            print(f"# {case}: duty at d2s_out {before:.2f}%, at the dcc output {inside:.2f}%, "
                  f"VC from {float(starts.get(str(freq), 'nan')):.4f} to "
                  f"{table['v(xdcc.VC)'][-1]:.4f} V in {t[-1] * freq * 1e6:.0f} periods")
        except ValueError as error:
            print(f"note: {case}: inner duties not measured: {error}")

        try:
            moved = pulses.drift(t, table["v(xdcc.VC)"], PERIODS / (freq * 1e6))
            spread = chunk_spread(t, table["v(xdcc.VC)"], 1 / (freq * 1e6))
            value = pulses.duty_pct(t, table["v(CLK_OUT)"], level, 0.0, PERIODS)
        except ValueError as error:
            print(f"note: {case}: no duty_pct, {error}")
            unmeasured += 1
            continue
        if moved > SETTLED_MV * 1e-3 or spread > SETTLED_MV * 1e-3:
            print(f"note: {case}: no duty_pct, VC still moved {moved * 1e3:.2f} mV over the last "
                  f"{PERIODS} periods, its {CHUNK_PERIODS}-period means by {spread * 1e3:.2f} mV "
                  f"(duty there {value:.3f}%)")
            unmeasured += 1
            continue
        print(f"duty_pct = {value:.3f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    if unmeasured:
        fail(f"{unmeasured} cases gave no duty figure")


if __name__ == "__main__":
    main()
