#!/usr/bin/env python3
"""Ring tuning bench: frequency against VCTRL for every band code, in one ngspice run."""

import os
import subprocess
import sys

import numpy as np

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, REPO)
from tools import measure  # noqa: E402

VCTRL_POINTS = (0.35, 0.75, 0.9, 1.05, 1.45)
VCTRL_MID = 0.9
BANDS = range(16)

# Start-up is discarded, the rest of the run is averaged. 13 ps keeps 50 steps a period up to
# 1.5 GHz (top band at ff), and 18 ns leaves 4 periods at 230 MHz (band 0 at ss).
T_STOP_NS = 26
T_SETTLE_NS = 8
MAX_STEP_PS = 13
MIN_PERIODS = 4


def fail(message):
    print(f"ring bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_DIR")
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
    os.makedirs(values["SIGNOFF_DIR"], exist_ok=True)
    return values, vdd


def has_d2s(netlist, depth=0):
    # the netlist may carry d2s itself or pull it in by .include
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == "d2s":
                return True
            if depth < 2 and words[:1] and words[0].lower() == ".include" and len(words) > 1:
                path = words[1].strip("'\"")
                if os.path.isfile(path) and has_d2s(path, depth + 1):
                    return True
    return False


def loads(vdd):
    return [
        "* d2s taps as in the loop, unit bias from 10 uA, on their own supply",
        "* so that i(vsup) is the ring and mux alone",
        f"vload VDDL 0 {vdd}",
        "iib IB 0 10u",
        "xpib IB IB VDDL VDDL sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xd2s1 X1P X1N IB D1 VDDL 0 d2s",
        "xd2s3 X3P X3N IB D3 VDDL 0 d2s",
        "cd1 D1 0 5f",
        "cd3 D3 0 5f",
    ]


def run_name(band, vctrl):
    return f"b{band:02d}_v{int(round(vctrl * 1000)):04d}.txt"


def deck(env, vdd):
    lines = [
        "* ring tuning bench",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {os.path.join(REPO, 'spice', 'ring.spice')}",
        "",
        f"vsup VDD 0 {vdd}",
        "vctrl VCTRL 0 0.9",
    ]
    for bit in range(4):
        lines.append(f"vb{bit} B{bit} 0 0")

    # SEL low, REF parked low, all through a source impedance
    lines += [
        "vlo LO 0 0",
        f"vhi HI 0 {vdd}",
        "rsel SEL LO 1k",
        "rselb SELB HI 1k",
        "rrefp REFP LO 1k",
        "rrefn REFN HI 1k",
        "",
        "xring REFP REFN SEL SELB VCTRL B0 B1 B2 B3 X1P X1N X3P X3N VDD 0 ring",
        "",
    ]
    lines += loads(vdd)

    # Differential kick on the stage-1 output. Without uic the operating point is solved with X1
    # held, so every other node starts consistent with it, and the hold is gone after t = 0.
    lines += [
        "",
        f".ic v(X1P)={vdd:.2f} v(X1N)=0",
        ".options method=trap",
        ".save v(X1P) v(X1N) v(X3P) v(X3N) i(vsup)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for band in BANDS:
        for bit in range(4):
            level = vdd if (band >> bit) & 1 else 0.0
            lines.append(f"alter vb{bit} {level}")
        for vctrl in VCTRL_POINTS:
            lines += [
                f"alter vctrl {vctrl}",
                f"tran {MAX_STEP_PS}p {T_STOP_NS}n 0 {MAX_STEP_PS}p",
                f"wrdata {run_name(band, vctrl)} v(X1P) v(X1N) v(X3P) v(X3N) i(vsup)",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def analyse(path):
    table = measure.read_table(path)
    t = table["time"]
    keep = t >= T_SETTLE_NS * 1e-9
    t = t[keep]
    x1p, x1n = table["v(X1P)"][keep], table["v(X1N)"][keep]
    x3p, x3n = table["v(X3P)"][keep], table["v(X3N)"][keep]
    supply = table["i(vsup)"][keep]

    rises = measure.crossings(t, x1p - x1n, 0.0, "rise")
    periods = rises.size - 1
    if periods < MIN_PERIODS:
        raise ValueError(f"{path}: {max(periods, 0)} periods after start-up, the ring did not run")
    freq = measure.frequency(t, x1p - x1n, 0.0, periods)

    # averages over whole periods only
    window = (t >= rises[0]) & (t <= rises[-1])
    return {
        "freq": freq,
        "current": -np.trapezoid(supply[window], t[window]) / (rises[-1] - rises[0]),
        "x1_swing": 0.5 * ((x1p[window].max() - x1p[window].min()) + (x1n[window].max() - x1n[window].min())),
        "x1_cm": 0.5 * (x1p[window].mean() + x1n[window].mean()),
        "x3_swing": 0.5 * ((x3p[window].max() - x3p[window].min()) + (x3n[window].max() - x3n[window].min())),
        "x3_cm": 0.5 * (x3p[window].mean() + x3n[window].mean()),
    }


def main():
    env, vdd = environment()
    work = env["SIGNOFF_DIR"]
    # the ring is judged under its real next stage, never a stand-in load
    if not has_d2s(env["SIGNOFF_NETLIST"]):
        fail("the netlist has no d2s, the ring's next stage")

    deck_path = os.path.join(work, "ring_tuning.spice")
    with open(deck_path, "w") as handle:
        handle.write(deck(env, vdd))
    for band in BANDS:
        for vctrl in VCTRL_POINTS:
            stale = os.path.join(work, run_name(band, vctrl))
            if os.path.exists(stale):
                os.remove(stale)

    log_path = os.path.join(work, "ring_tuning.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"ngspice exited {result.returncode}, see {log_path}")

    runs = {}
    for band in BANDS:
        for vctrl in VCTRL_POINTS:
            path = os.path.join(work, run_name(band, vctrl))
            try:
                runs[band, vctrl] = analyse(path)
            except ValueError as error:
                fail(str(error))

    with open(os.path.join(work, "tuning.csv"), "w") as handle:
        handle.write("band,vctrl_v,freq_mhz\n")
        for (band, vctrl), run in sorted(runs.items()):
            handle.write(f"{band},{vctrl:.3f},{run['freq'] / 1e6:.3f}\n")

    ranges = {}
    for band in BANDS:
        freqs = [runs[band, vctrl]["freq"] for vctrl in VCTRL_POINTS]
        ranges[band] = (min(freqs), max(freqs))

    print(f"fmin_mhz = {ranges[0][0] / 1e6:.2f}")
    print(f"fmax_mhz = {ranges[15][1] / 1e6:.2f}")
    for band in list(BANDS)[:-1]:
        print(f"overlap_pct = {measure.band_overlap_pct(ranges[band], ranges[band + 1]):.2f}")

    # gain at mid-compliance from the two neighbouring points
    index = VCTRL_POINTS.index(VCTRL_MID)
    below, above = VCTRL_POINTS[index - 1], VCTRL_POINTS[index + 1]
    for band in BANDS:
        f_mid = runs[band, VCTRL_MID]["freq"]
        slope = (runs[band, above]["freq"] - runs[band, below]["freq"]) / (above - below)
        print(f"kappa_per_v_band{band} = {abs(slope) / f_mid:.4f}")
        print(f"f_mid_mhz_band{band} = {f_mid / 1e6:.2f}")

    # operating point nearest 800 MHz, for the supply and the taps
    near = min(runs.items(), key=lambda item: abs(item[1]["freq"] - 800e6))
    (band, vctrl), run = near
    print(f"# nearest 800 MHz: band {band}, vctrl {vctrl} V, {run['freq'] / 1e6:.1f} MHz,"
          f" ring and mux {run['current'] * 1e3:.3f} mA ({run['current'] * vdd * 1e3:.3f} mW)")
    swings = [(run["x1_swing"], run["x3_swing"]) for run in runs.values()]
    cms = [(run["x1_cm"], run["x3_cm"]) for run in runs.values()]
    print(f"# x1/x3 single-ended swing {min(map(min, swings)):.3f} to {max(map(max, swings)):.3f} V,"
          f" common mode {min(map(min, cms)):.3f} to {max(map(max, cms)):.3f} V"
          " (d2s loads)")


if __name__ == "__main__":
    main()
