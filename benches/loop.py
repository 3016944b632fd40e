#!/usr/bin/env python3
"""Closed-loop bench: band choice by short ring runs, pump gain, then the whole core from the fast preset."""
import argparse
import csv
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
from blocks import choose_band, pump_deck, pump_gain, ring_frequency  # noqa: E402,F401

FREF = 50e6
TARGET_HZ = 800e6
VMID = 0.9
BEHAVIOURAL = ROOT / "spice" / "behavioural"

# stand-ins by block: file and the Verilog it needs compiled beside the deck
STAND_INS = {
    "ring": ("ring.spice", None),
    "seldiv": ("seldiv.spice", "seldiv.v"),
    "pfd": ("pfd.spice", None),
    "cp": ("cp.spice", None),
    "se2d": ("conv.spice", None),
    "d2s": ("conv.spice", None),
    "bias": ("conv.spice", None),
    "dcc": ("conv.spice", None),
    "clkmux": ("conv.spice", None),
    "outbuf": ("conv.spice", None),
    "vco_stage": ("conv.spice", None),
}


def fail(message):
    print(f"loop bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def subckts(text):
    """Split SPICE text into (name, block) pairs and the lines outside any block."""
    blocks, outside, current, name = [], [], None, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current, name = [line], words[1].lower()
        elif current is not None:
            current.append(line)
            if words and words[0].lower() == ".ends":
                blocks.append((name, "\n".join(current)))
                current = None
        else:
            outside.append(line)
    if current is not None:
        fail(f"unterminated .subckt {name}")
    return blocks, outside


def cell_library(netlist_path, behavioural, workdir):
    """The cells' netlist, with the named blocks swapped for their stand-ins."""
    text = pathlib.Path(netlist_path).read_text()
    blocks, outside = subckts(text)
    kept = [line for line in outside if line.strip().lower() != ".end"]
    kept += [block for name, block in blocks if name not in behavioural]
    for block in sorted(behavioural):
        if block == "ring":
            continue
        if block not in STAND_INS:
            fail(f"no stand-in for {block}")
        source, verilog = STAND_INS[block]
        stand_in = dict(subckts((BEHAVIOURAL / source).read_text())[0])
        if block not in stand_in:
            fail(f"{source} has no .subckt {block}")
        kept.append(stand_in[block])
        if verilog:
            target = workdir / verilog.replace(".v", ".vvp")
            run(["iverilog", "-g2012", "-o", str(target), str(BEHAVIOURAL / verilog)], workdir)
    path = workdir / "library.spice"
    path.write_text("\n".join(kept) + "\n")
    has_stages = any(name == "vco_stage" for name, _ in blocks)
    return path, ROOT / "spice" / "ring.spice" if has_stages else BEHAVIOURAL / "ring.spice"


def fitted_ring(workdir, f_mid, kappa):
    """The behavioural ring with the gain and frequency measured on the transistor ring."""
    text = (BEHAVIOURAL / "ring.spice").read_text()
    text = re.sub(r"f_mid=\S+", f"f_mid={f_mid:.6g}", text, count=1)
    text = re.sub(r"kappa=\S+", f"kappa={kappa:.6g}", text, count=1)
    path = workdir / "ring_fitted.spice"
    path.write_text(text)
    return path


def run(command, workdir, log=None):
    with open(log or os.devnull, "w") as out:
        result = subprocess.run(command, cwd=workdir, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{' '.join(command)} failed (exit {result.returncode}); see {log}")


def ngspice(deck_text, name, workdir):
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"
    run(["ngspice", "-b", str(deck)], workdir, log)
    text = log.read_text(errors="replace")

    # The Icarus shim of the behavioural select generator reports each step ngspice takes back
    # after the Verilog has moved on; we count those and judge every other error.
    reversal = r"Error: time reversal \([^)]*\) in Icarus Shim VPI!"
    reversals = len(re.findall(reversal, text))
    if reversals:
        print(f"note: {name}: the Icarus shim took back {reversals} steps")
    judged = re.sub(reversal, "", text)
    for pattern in (r"error", r"Timestep too small", r"simulation\(s\) aborted"):
        if re.search(pattern, judged, re.IGNORECASE):
            fail(f"{name}: ngspice reported a problem; see {log}")
    return text


def preamble(env, library, ring):
    return "\n".join([
        f"* thorn-edge loop bench, corner {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {library}",
        f".include {ring}",
        ".options method=trap",
        "",
    ])


CONTROL = [".control", "set num_threads=1"]


def main_deck(env, library, ring, band, nsel, periods, t_inject, v_start):
    vdd = float(env["SIGNOFF_VDD"])
    t_stop = t_inject + periods / FREF
    steady = {f"band{bit}": band >> bit & 1 for bit in range(4)}
    steady.update({f"nsel{bit}": nsel >> bit & 1 for bit in range(3)})
    steady.update({f"trim{bit}": 0 for bit in range(6)})
    steady.update({"acq": 1, "cp_en": 1, "bypass": 0, "los": 0, "hold": 1, "enb": 0, "vcp0": 0})
    lines = [preamble(env, library, ring),
             f".include {ROOT / 'spice' / 'mdll_core.spice'}",
             "vdd vdd 0 {vdd}",
             # reference: 50 MHz, 100 ps edges, through 500 ohm
             f"vref refsrc 0 pulse(0 {vdd} 5n 100p 100p {0.5 / FREF - 100e-12} {1 / FREF})",
             "rref refsrc ref_in 500"]
    for name, level in steady.items():
        lines += [f"v{name} {name}_src 0 {vdd if level else 0}", f"r{name} {name}_src {name} 1k"]
    edge = 100e-12
    lines += [f"vrstb rstb_src 0 pwl(0 0 10n 0 {10e-9 + edge} {vdd})", "rrstb rstb_src rstb 1k",
              f"vinj inj_en_src 0 pwl(0 0 {t_inject} 0 {t_inject + edge} {vdd})", "rinj inj_en_src inj_en 1k",
              f"vcp1 vcp1_src 0 pwl(0 {vdd} {t_inject} {vdd} {t_inject + edge} 0)", "rvcp1 vcp1_src vcp1 1k",
              "xcore ref_in clk_out band0 band1 band2 band3 nsel0 nsel1 nsel2",
              "+ trim0 trim1 trim2 trim3 trim4 trim5 inj_en acq cp_en vcp0 vcp1 bypass los rstb hold enb",
              "+ div miss sign ldet vctrl vdd 0 mdll_core",
              "cload clk_out 0 200f",
              # ring kicked off its DC point, and the duty corrector's integrator and average at mid
              f".ic v(vctrl)={v_start} v(xcore.x1p)=0 v(xcore.x1n)={vdd}"
              f" v(xcore.xdcc.vc)=0.57 v(xcore.xdcc.avg)={vdd / 2}",
              *CONTROL,
              "set wr_singlescale",
              "set wr_vecnames",
              "save v(xcore.x3p) v(xcore.x3n) v(xcore.refdp) v(xcore.refdn) v(xcore.sel) v(vctrl)"
              " v(clk_out) i(vdd) v(vdd)",
              f"tran 25p {t_stop} 0 25p",
              "wrdata loop.dat v(xcore.x3p)-v(xcore.x3n) v(xcore.refdp)-v(xcore.refdn) v(xcore.sel)"
              " v(vctrl) v(clk_out) i(vdd) v(vdd)",
              ".endc", ".end", ""]
    return "\n".join(lines), t_stop


def figures(workdir, vdd, nsel, t_inject, t_stop):
    table = measure.read_table(workdir / "loop.dat")
    names = [name for name in table.keys() if name != "time"]
    t = table["time"]
    x3, refd, sel, vctrl, clk_out, i_vdd, v_vdd = (table[name] for name in names)
    n = 12 + nsel

    t_fb = measure.crossings(t, x3, 0.0, "rise")
    t_ref = measure.crossings(t, refd, 0.0, "rise")
    t_open = measure.crossings(t, sel, vdd / 2, "rise")
    t_close = measure.crossings(t, sel, vdd / 2, "fall")
    t_close = t_close[t_close > t_open[0]] if len(t_open) else t_close
    errors = measure.window_errors(t_ref, t_fb, t_open, t_close)

    # the first, aligned window waits for the reference, which is no phase error
    with open(workdir / "lock.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["k", "t_us", "e_ps", "vctrl_v"])
        for k, (opened, e) in enumerate(zip(t_open, errors)):
            if k > 0:
                writer.writerow([k, f"{opened * 1e6:.5f}", f"{e * 1e12:.2f}",
                                 f"{vctrl[t.searchsorted(opened)]:.4f}"])

    print(f"windows = {len(errors)}")
    print(f"aligned_wait_ps = {-errors[0] * 1e12:.1f}")
    print(f"start_error_ps = {errors[1] * 1e12:.1f}")

    # alpha seen by the loop: the share of the error removed each period, while it is large
    ratios = [1 - later / earlier for earlier, later in zip(errors[1:], errors[2:])
              if abs(earlier) > 100e-12 and math.isfinite(earlier) and math.isfinite(later)]
    if ratios:
        print(f"alpha_settling = {sorted(ratios)[len(ratios) // 2]:.4f}")
    # a figure that can't be measured is left out, so its row fails as not measured
    period = 1 / (n * FREF)
    report("lock_error_ps", lambda: measure.lock_error(errors, 10) * 1e12)
    report("min_pulse_pct", lambda: measure.min_pulse_pct(t, clk_out, vdd / 2, period, t_inject))
    t_last = t_stop - 10 / FREF
    return measure.mean_power(t, v_vdd, i_vdd, t_last, t_stop), vctrl[-1]


def report(name, measurement):
    try:
        print(f"{name} = {measurement():.2f}")
    except ValueError as problem:
        print(f"note: {name} not measured: {problem}")


def logic_power_w():
    """The logic's power from the flow's report at typical conditions, where the flow has run."""
    report = ROOT / "build" / "flow" / "power_typical.txt"
    if not report.exists():
        return None
    match = re.search(r"^total_power_w\s*=\s*([-+0-9.eE]+)", report.read_text(), re.MULTILINE)
    if not match:
        fail(f"{report} has no total_power_w line")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="", help="blocks replaced by their stand-ins, comma separated")
    parser.add_argument("--periods", type=int, default=35, help="reference periods after injection starts")
    parser.add_argument("--nsel", type=int, default=4, help="N = 12 + NSEL")
    args = parser.parse_args()
    env = environment()
    workdir = pathlib.Path(env["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    behavioural = {name.strip() for name in args.behavioural.split(",") if name.strip()}
    if behavioural:
        print(f"note: behavioural stand-ins for {', '.join(sorted(behavioural))}")

    library, ring = cell_library(env["SIGNOFF_NETLIST"], behavioural, workdir)
    band, f_band, kappa, slows_with_vctrl = choose_band(env, library, ring, workdir)
    if not slows_with_vctrl:
        fail("the ring speeds up as VCTRL rises; the pump's polarity assumes the opposite")
    icp, c_loop, v_fast = pump_gain(env, library, ring, band, workdir)
    alpha = measure.loop_alpha(kappa, icp, c_loop, FREF)
    print(f"band = {band}")
    print(f"f_band_mhz = {f_band / 1e6:.2f}")
    print(f"kappa_per_v = {kappa:.4f}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"c_loop_pf = {c_loop * 1e12:.3f}")
    print(f"vctrl_fast_v = {v_fast:.3f}")
    print(f"alpha = {alpha:.4f}")
    print(f"loop_bw_mhz = {measure.loop_bandwidth(alpha, FREF) / 1e6:.3f}")

    t_inject = 25e-9
    if "ring" in behavioural:
        ring = fitted_ring(workdir, f_band, kappa)
    deck, t_stop = main_deck(env, library, ring, band, args.nsel, args.periods, t_inject, v_fast)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice(deck, "loop", workdir)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    analog_w, vctrl_end = figures(workdir, vdd, args.nsel, t_inject, t_stop)
    print(f"vctrl_end_v = {vctrl_end:.4f}")
    print(f"analog_power_mw = {analog_w * 1e3:.3f}")
    logic_w = logic_power_w()
    if logic_w is None:
        print("note: power_mw is not printed because the flow's logic power at typical is not there yet")
    else:
        print(f"power_mw = {(analog_w + logic_w) * 1e3:.3f}")
    print(f"cpu_s_loop = {cpu:.0f}")


if __name__ == "__main__":
    main()
