#!/usr/bin/env python3
"""Duty bench: d2s_out, dcc, clkmux and outbuf into 200 fF, from a driven copy of the ring's stage."""

import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import pulses  # noqa: E402

# The drive is two points off 50%, long at 600 MHz and short at 900 MHz. d2s_out adds its own
# error, which moves with corner and frequency; the log gives the duty there.
# The loop's gain falls with frequency and at low VC, so the 600 MHz case runs longer.
CASES = ((600, 0.52, 800), (900, 0.48, 450))

# the stage copy sits where the ring runs near 800 MHz at mid-compliance (band 7 at tt)
BAND = 7
VCTRL = 0.9

# VC starts at one fixed value for every case, and the run must show that the loop has settled:
# VC may move by no more than SETTLED_MV over the last PERIODS periods, which are measured. 2 mV
# is about 0.2 point of duty at 900 MHz. The duty itself wobbles by a few tenths of a point
# from one 25 ns window to the next, so it is averaged over all of them.
VC_START = 0.5
PERIODS = 80
SETTLED_MV = 2.0
STEPS_PER_PERIOD = 50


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


def deck(env, vdd):
    lines = [
        "* dcc bench",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "",
        ".param per=1.25n duty=0.5 tedge=60p",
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
        "* the output path as wired in the core, HOLD low, bypass off. The reference runs, as in the",
        "* chip: a mux that powers up with the reference side enabled leaves it on the reference's",
        "* next edges, and a parked reference would hold it there.",
        "rhold HOLD LO 1k",
        "rbyp BYPASS LO 1k",
        "rlos LOS LO 1k",
        f"vref RSRC 0 pulse(0 {vdd} 3n 100p 100p 9.9n 20n)",
        "xrefs RSRC 0 0 VDD VDD REFSB sky130_fd_sc_hd__inv_1",
        "xrefs2 REFSB 0 0 VDD VDD REFS sky130_fd_sc_hd__inv_1",
        "xd2s XP XN IB CKO VDD 0 d2s",
        "xdcc CKO IB HOLD CKD VDD 0 dcc",
        "xmux CKD REFS BYPASS LOS CKM VDD 0 clkmux",
        "xbuf CKM CLK_OUT VDD 0 outbuf",
        "* the sampler",
        "cload CLK_OUT 0 200f",
        "",
        f".ic v(xdcc.VC)={VC_START} v(xdcc.AVG)={vdd / 2:.4f} v(xdcc.REF)={vdd / 2:.4f}",
        ".options method=trap",
        ".save v(CKO) v(CKD) v(CLK_OUT) v(xdcc.VC)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for freq, duty, stop_ns in CASES:
        step_ps = 1e6 / freq / STEPS_PER_PERIOD
        lines += [
            f"alterparam per={1e6 / freq:.3f}p",
            f"alterparam duty={duty}",
            "reset",
            f"tran {step_ps:.3f}p {stop_ns}n 0 {step_ps:.3f}p",
            f"wrdata {run_name(freq, duty)} v(CKO) v(CKD) v(CLK_OUT) v(xdcc.VC)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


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
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"ngspice exited {result.returncode}, see {log_path}")
    text = log_path.read_text(errors="replace")
    for pattern in (r"^\s*error", r"timestep too small", r"simulation\(s\) aborted"):
        if re.search(pattern, text, re.IGNORECASE | re.MULTILINE):
            fail(f"ngspice reported a problem ({pattern}), see {log_path}")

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
                  f"VC at the end {table['v(xdcc.VC)'][-1]:.3f} V")
        except ValueError as error:
            print(f"note: {case}: inner duties not measured: {error}")

        try:
            moved = pulses.drift(t, table["v(xdcc.VC)"], PERIODS / (freq * 1e6))
            value = pulses.duty_pct(t, table["v(CLK_OUT)"], level, 0.0, PERIODS)
        except ValueError as error:
            print(f"note: {case}: no duty_pct, {error}")
            unmeasured += 1
            continue
        if moved > SETTLED_MV * 1e-3:
            print(f"note: {case}: no duty_pct, VC still moved {moved * 1e3:.2f} mV over the last "
                  f"{PERIODS} periods (duty there {value:.3f}%)")
            unmeasured += 1
            continue
        print(f"duty_pct = {value:.3f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    if unmeasured:
        fail(f"{unmeasured} cases gave no duty figure")


if __name__ == "__main__":
    main()
