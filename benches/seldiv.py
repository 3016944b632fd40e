#!/usr/bin/env python3
"""Select-window bench: seldiv driven by the transistor ring, its window end, opening and time-outs."""

import os
import resource
import subprocess
import sys

import numpy as np

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(REPO, "tools"))
import measure  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit_cells  # noqa: E402

CELLS = ("vco_stage", "rmux", "d2s", "d2s_tap", "se2d", "bias", "seldiv", "seldiv_dff", "pfd")

# N = 18 with the ring 5% fast of lock, the fastest it runs at N = 18 (the fast preset's top)
NSEL = 6
N = 12 + NSEL
T_REF = 20e-9
TARGET_HZ = 1.05 * N / T_REF
VCTRL_MID = 0.9
VCTRL_FAST = 0.35

# Reference rising edges at 36 ns + k T_ref. The first aligned window opens at INJ_EN with the
# reference low for 34 ns, so it ends by its time-out. Edge k = 3 is missing, so an ACQ window
# times out; ACQ falls before the last window, whose edge k = 6 is missing too, so that one ends
# by the locked time-out.
REF_FIRST = 36e-9
REF_EDGES = (0, 1, 2, 4, 5)
T_INJ = 2e-9
T_ACQ_OFF = 130e-9
T_STOP = 158e-9
STEP = 10e-12

# count check: free-running divider, top band at the low end of compliance, and a driven 1.8 GHz
COUNT_STOP = 60e-9
COUNT_HZ = 1.8e9

# close case: the kit's cells as extracted from their layouts, the ring in the core's loads at
# N = 18's lock frequency, ACQ high, and the reference placed window by window so that x3 reaches
# the mux 100, 50 and 0 ps before REFD and 50 and 100 ps after it. A lead deck with one reference
# edge gives the time from a replaced edge to the ring's next x3 at the mux, from which the placed
# edges are set.
CLOSE_HZ = N / T_REF
CLOSE_SPACINGS = (-100e-12, -50e-12, 0.0, 50e-12, 100e-12)
CLOSE_FIRST = 10e-9
CLOSE_PROBE = 0.1        # V below the search's VCTRL for the core's own tuning slope
# SEL falls once: after it first drops under 90% of the supply it rises by less than 10% of it
CLOSE_REBOUND = 0.1

SAVED = ("v(x3p)", "v(x3n)", "v(refdp)", "v(refdn)", "v(sel)", "v(fbw)", "v(refw)", "v(miss)", "v(acq)")


def fail(message):
    print(f"seldiv bench: {message}", file=sys.stderr)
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


def subckt_names(path, depth=0):
    names = set()
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                names.add(words[1].lower())
            if depth < 2 and len(words) > 1 and words[0].lower() == ".include":
                included = words[1].strip("'\"")
                if os.path.isfile(included):
                    names |= subckt_names(included, depth + 1)
    return names


# window analysis

def windows(t, sel, level):
    """(rise, fall) of every complete SEL pulse."""
    rises = measure.crossings(t, sel, level, "rise")
    falls = measure.crossings(t, sel, level, "fall")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((float(rise), float(later[0])))
    return pairs


def first_after(edges, t0, t1=np.inf):
    inside = edges[(edges > t0) & (edges < t1)]
    return float(inside[0]) if inside.size else None


def classify(t, sel, x3, ref, fbw, acq, level):
    """Every window with its kind and the edges that matter to its end.

    x3 and ref are the differential voltages at the mux inputs. A window whose FBW stays low is
    the aligned one (the detector is held off there); otherwise ACQ at the opening picks the kind.
    """
    x3_rise = measure.crossings(t, x3, 0.0, "rise")
    x3_fall = measure.crossings(t, x3, 0.0, "fall")
    ref_rise = measure.crossings(t, ref, 0.0, "rise")
    result = []
    for rise, fall in windows(t, sel, level):
        inside = (t >= rise) & (t <= fall)
        if not inside.any():
            raise ValueError(f"window at {rise:.4g} s has no samples")
        if fbw[(t >= rise) & (t <= fall + measure.DETECTOR_LATE)].max() < level:
            kind = "aligned"
        elif np.interp(rise, t, acq) > level:
            kind = "acq"
        else:
            kind = "lock"
        x3_edge = first_after(x3_rise, rise, fall)
        ref_edge = first_after(ref_rise, rise, fall)
        # a reference already high at the opening is in the window from the start
        if ref_edge is None and np.interp(rise, t, ref) > 0 and ref_rise[ref_rise < rise].size:
            ref_edge = float(ref_rise[ref_rise < rise][-1])
        both = x3_edge is not None and ref_edge is not None
        result.append({
            "kind": kind, "rise": rise, "fall": fall, "x3": x3_edge, "ref": ref_edge,
            "x3_next": first_after(x3_rise, rise),
            "x3_fall": first_after(x3_fall, max(x3_edge, ref_edge)) if both else None,
        })
    return result


def figures(found):
    """Worst end and opening margins and the three time-outs, in seconds."""
    closed = [w for w in found if w["x3"] is not None and w["ref"] is not None and w["x3_fall"] is not None]
    timed_out = [w for w in found if w["ref"] is None]
    if not closed:
        raise ValueError("no window took both the ring's edge and the reference")

    result = {
        "end_margin": min(w["x3_fall"] - w["fall"] for w in closed),
        "end_delay": max(w["fall"] - max(w["x3"], w["ref"]) for w in closed),
        "windows_closed": len(closed),
    }
    opened = [w["x3_next"] - w["rise"] for w in found if w["x3_next"] is not None]
    if opened:
        result["open_margin"] = min(opened)

    aligned = [w["fall"] - w["rise"] for w in timed_out if w["kind"] == "aligned"]
    acq = [w["fall"] - w["x3"] for w in timed_out if w["kind"] == "acq" and w["x3"] is not None]
    lock = [w["fall"] - w["x3"] for w in timed_out if w["kind"] == "lock" and w["x3"] is not None]
    if aligned:
        result["timeout_aligned"] = min(aligned)
    if acq:
        result["timeout_acq"] = min(acq)
        result["timeout_acq_max"] = max(acq)
    if lock:
        result["timeout_lock"] = min(lock)
        result["timeout_lock_max"] = max(lock)
    return result


def count_ratio(t, clock, div, level):
    """Ring periods in each of the last two DIV periods."""
    div_rises = measure.crossings(t, div, level, "rise")
    if div_rises.size < 3:
        raise ValueError(f"{max(div_rises.size - 1, 0)} DIV periods, 2 needed")
    clock_rises = measure.crossings(t, clock, level, "rise")
    counts = []
    for start, end in zip(div_rises[-3:-1], div_rises[-2:]):
        counts.append(int(np.count_nonzero((clock_rises >= start) & (clock_rises < end))))
    return counts


# decks

def header(env, netlist=None):
    return [
        f"* seldiv bench, corner {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {netlist or env['SIGNOFF_NETLIST']}",
        f".include {os.path.join(REPO, 'spice', 'ring.spice')}",
        ".options method=trap klu",
        "",
    ]


def band_levels(band, vdd):
    return [vdd if (band >> bit) & 1 else 0.0 for bit in range(4)]


def search_deck(env, vdd, points, netlist=None):
    """The ring under its d2s taps, parked mux, one run per (band, VCTRL)."""
    lines = header(env, netlist) + [
        f"vdd vdd 0 {vdd}",
        "xbias 0 ibn ibp vdd 0 bias",
        "vctrl vctrl 0 0.9",
        *[f"vb{bit} b{bit} 0 0" for bit in range(4)],
        "vlo lo 0 0",
        f"vhi hi 0 {vdd}",
        "rsel sel lo 1k",
        "rselb selb hi 1k",
        "rrefp refp lo 1k",
        "rrefn refn hi 1k",
        "xring refp refn sel selb vctrl b0 b1 b2 b3 x1p x1n x3p x3n vdd 0 ring",
        "xd2sfb x3p x3n ibp ck3 vdd 0 d2s",
        "xd2sout x1p x1n ibp cko vdd 0 d2s_tap",
        f".ic v(x1p)={vdd:.2f} v(x1n)=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, (band, vctrl) in enumerate(points):
        lines += [f"alter vb{bit} dc = {level}" for bit, level in enumerate(band_levels(band, vdd))]
        lines += [f"alter vctrl dc = {vctrl}", "tran 10p 14n 0 10p",
                  f"wrdata search_{index}.txt v(x3p) v(x3n)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ref_pwl(vdd, first=REF_FIRST, edges=REF_EDGES, times=None):
    """The reference's rising edges at first + k T_ref for k in edges, or at the given times."""
    points = [(0.0, 0.0)]
    for rise in times if times is not None else [first + k * T_REF for k in edges]:
        fall = rise + T_REF / 2
        points += [(rise, 0.0), (rise + 100e-12, vdd), (fall, vdd), (fall + 100e-12, 0.0)]
    return " ".join(f"{time * 1e9:.4f}n {level:.3f}" for time, level in points)


def control_pwl(vdd, t_on, t_off=None, start_high=False):
    low, high = (vdd, 0.0) if start_high else (0.0, vdd)
    points = [(0.0, low), (t_on, low), (t_on + 100e-12, high)]
    if t_off is not None:
        points += [(t_off, high), (t_off + 100e-12, low)]
    return " ".join(f"{time * 1e9:.4f}n {level:.3f}" for time, level in points)


def core_lines(vdd, band, vctrl, nsel):
    """The core's ring, reference path and seldiv as mdll_core wires them; controls through
    kit buffers, the reference through 100 ohm, the detector as seldiv's load."""
    nsel_levels = [vdd if (nsel >> bit) & 1 else 0.0 for bit in range(3)]
    lines = [
        f"vdd vdd 0 {vdd}",
        f"vdut vdut 0 {vdd}",
        "xbias 0 ibn ibp vdd 0 bias",
        f"vctrl vctrl 0 {vctrl:.4f}",
        *[f"vb{bit} b{bit} 0 {level}" for bit, level in enumerate(band_levels(band, vdd))],
        *[f"vn{bit} n{bit}i 0 {level}" for bit, level in enumerate(nsel_levels)],
        *[f"xbn{bit} n{bit}i 0 0 vdd vdd nsel{bit} sky130_fd_sc_hd__buf_2" for bit in range(3)],
        "xse2d ref_in ibp refp refn refs vdd 0 se2d",
        # reference path as in the core: three stage copies wired like the ring's
        "xrefpre1 refp refn refp refn rf1p rf1n vctrlr b0 b1 b2 b3 vdd 0 vco_stage",
        "xrefpre2 rf1p rf1n refp refn rf2p rf2n vctrlr b0 b1 b2 b3 vdd 0 vco_stage",
        "xrefdrive rf2p rf2n rf1p rf1n refdp refdn vctrlr b0 b1 b2 b3 vdd 0 vco_stage",
        "xrv vctrl vctrlr 0 sky130_fd_pr__res_xhigh_po_0p35 L=2.8 mult=1 m=1",
        "xcv vctrlr 0 sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1 m=1",
        "xring refdp refdn sel selb vctrl b0 b1 b2 b3 x1p x1n x3p x3n vdd 0 ring",
        "xd2sref refdp refdn ibp refc vdd 0 d2s",
        "xd2sfb x3p x3n ibp ck3 vdd 0 d2s",
        "xd2sout x1p x1n ibp cko vdd 0 d2s_tap",
        "xseldiv x1p x1n x3p x3n refdp refdn rf2p rf2n refs nsel0 nsel1 nsel2 inj_en acq los rstb sel selb refw fbw div miss"
        " vdut 0 seldiv",
        "xpfd refw fbw sel up upb dn dnb sign ldet vdd 0 pfd",
        "cup up 0 10f",
        "cupb upb 0 10f",
        "cdn dn 0 10f",
        "cdnb dnb 0 10f",
        "cdiv div 0 5f",
        "cmiss miss 0 5f",
        "ccko cko 0 10f",
        "cck3 ck3 0 5f",
        "crefc refc 0 5f",
    ]
    for name in ("rstb", "inj_en", "acq", "los"):
        lines.append(f"x{name} {name}i 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    return lines


def window_deck(env, vdd, band, vctrl, ref_first, ref_edges, t_stop, acq_off=None, control=(), save_only=False,
                netlist=None, ref_times=None, output="windows.txt"):
    """The core driven by a reference from INJ_EN on, ACQ high until acq_off (or throughout),
    SEL and the mux inputs written to output. With save_only ngspice keeps no other vector,
    which took a 48.5 ns run from about 75 to 58 s of CPU (pfdcp bench, tt, schematic)."""
    acq = f"pwl({control_pwl(vdd, acq_off, start_high=True)})" if acq_off is not None else f"{vdd}"
    saves = [".save " + " ".join(SAVED)] if save_only else []
    lines = header(env, netlist) + core_lines(vdd, band, vctrl, NSEL) + [
        f"vref refi 0 pwl({ref_pwl(vdd, ref_first, ref_edges, ref_times)})",
        "rref refi ref_in 100",
        f"vrstb rstbi 0 pwl({control_pwl(vdd, 1e-9)})",
        f"vinj inj_eni 0 pwl({control_pwl(vdd, T_INJ)})",
        f"vacq acqi 0 {acq}",
        "vlos losi 0 0",
        f".ic v(x1p)={vdd:.2f} v(x1n)=0",
        *saves,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP * 1e12:.0f}p {t_stop * 1e9:.1f}n 0 {STEP * 1e12:.0f}p",
        f"wrdata {output} " + " ".join(SAVED),
        *control,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main_deck(env, vdd, band, vctrl):
    power = ["meas tran idd avg i(vdut) from=60n to=100n", "echo \"seldiv_current $&idd\" > current.txt"]
    return window_deck(env, vdd, band, vctrl, REF_FIRST, REF_EDGES, T_STOP, T_ACQ_OFF, power)


def read_windows(path, level):
    """Time, x3 at the mux and the classified windows of a window deck's output."""
    table = measure.read_table(path)
    t = table["time"]
    x3 = table["v(x3p)"] - table["v(x3n)"]
    ref = table["v(refdp)"] - table["v(refdn)"]
    return t, x3, classify(t, table["v(sel)"], x3, ref, table["v(fbw)"], table["v(acq)"], level)


def count_deck(env, vdd, band):
    """Free-running count at N = 18: the ring at its fastest, then seldiv alone at 1.8 GHz."""
    period = 1.0 / COUNT_HZ
    edge = 0.12 * period
    lines = header(env) + core_lines(vdd, band, VCTRL_FAST, NSEL) + [
        "vref refi 0 0",
        "rref refi ref_in 100",
        f"vrstb rstbi 0 pwl({control_pwl(vdd, 1e-9)})",
        "vinj inj_eni 0 0",
        "vacq acqi 0 0",
        "vlos losi 0 0",
        # seldiv alone on a driven x3 at 1.8 GHz, with the sense load of the ring nets
        f"vxp xpi 0 pulse(0 {vdd} 0.5n {edge:.4g} {edge:.4g} {period / 2 - edge:.4g} {period:.4g})",
        f"vxn xni 0 pulse({vdd} 0 0.5n {edge:.4g} {edge:.4g} {period / 2 - edge:.4g} {period:.4g})",
        "rxp xpi fxp 200",
        "rxn xni fxn 200",
        "cxp fxp 0 20f",
        "cxn fxn 0 20f",
        "xfast fxp fxn fxp fxn lo hi lo hi refs nsel0 nsel1 nsel2 lo lo lo rstb fsel fselb frefw ffbw fdiv fmiss vdd 0 seldiv",
        "vflo lo 0 0",
        f"vfhi hi 0 {vdd}",
        "cfdiv fdiv 0 5f",
        "cfsel fsel 0 60f",
        f".ic v(x1p)={vdd:.2f} v(x1n)=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 8p {COUNT_STOP * 1e9:.0f}n 0 8p",
        "wrdata count.txt v(x3p) v(div) v(fxp) v(fdiv)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ngspice(work, name, text):
    deck = os.path.join(work, f"{name}.spice")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(work, f"{name}.log")
    with open(log, "w") as out:
        # at a lower priority than the loop bench's lock chain (loop.py, CHAIN); no figure moves
        result = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=out, stderr=subprocess.STDOUT,
                                preexec_fn=lambda: os.nice(5))
    if result.returncode != 0:
        fail(f"ngspice exited {result.returncode} on {name}, see {log}")
    with open(log, errors="replace") as handle:
        text = handle.read()
    for pattern in ("Timestep too small", "simulation(s) aborted", "Error"):
        if pattern in text:
            fail(f"{name}: ngspice reported '{pattern}', see {log}")


def ring_frequency(path, slow_ok=False):
    """The ring's frequency over its last three periods after 4 ns. In the band search a slow band
    can give fewer than three periods in the 10 ns kept (under 300 MHz, band 0 at ss), far below
    the target, and is taken as 0 Hz there (slow_ok); the band chosen must give a frequency."""
    table = measure.read_table(path)
    t = table["time"]
    keep = t > 4e-9
    diff = (table["v(x3p)"] - table["v(x3n)"])[keep]
    if slow_ok and measure.crossings(t[keep], diff, 0.0, "rise").size < 4:
        return 0.0
    return measure.frequency(t[keep], diff, 0.0, 3)


def choose_ring(env, vdd, work, target=TARGET_HZ, netlist=None, name="search"):
    """Band whose mid-compliance frequency lies nearest the target, then VCTRL by interpolation."""
    bands = list(range(16))
    ngspice(work, name, search_deck(env, vdd, [(band, VCTRL_MID) for band in bands], netlist))
    freqs = [ring_frequency(os.path.join(work, f"search_{index}.txt"), slow_ok=True) for index in bands]
    band = min(bands, key=lambda code: abs(freqs[code] - target))
    if freqs[band] <= 0:
        fail("no band gives three ring periods in the search run")

    probe = VCTRL_MID - 0.2 if freqs[band] < target else VCTRL_MID + 0.2
    ngspice(work, f"{name}_slope", search_deck(env, vdd, [(band, probe)], netlist))
    f_probe = ring_frequency(os.path.join(work, "search_0.txt"))
    slope = (f_probe - freqs[band]) / (probe - VCTRL_MID)
    vctrl = VCTRL_MID if slope == 0 else VCTRL_MID + (target - freqs[band]) / slope
    return band, float(np.clip(vctrl, 0.35, 1.45)), freqs[-1]


def main():
    env, vdd = environment()
    work = env["SIGNOFF_DIR"]
    missing = [cell for cell in CELLS if cell not in subckt_names(env["SIGNOFF_NETLIST"])]
    if missing:
        fail("the netlist lacks " + ", ".join(missing))
    level = vdd / 2

    # The sign-off reads the count (row seldiv_count) and the close case (row seldiv_close), so by
    # default the bench runs those two; SELDIV_WINDOWS=1 adds the ring search, the window deck, its
    # time-outs and power.
    if os.environ.get("SELDIV_WINDOWS", "0") == "1":
        window_figures(env, vdd, work, level)
    else:
        print("note: window, time-out and power figures not run; SELDIV_WINDOWS=1 runs them")
    count_figures(env, vdd, work, level)
    close_figures(env, vdd, work, level)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice CPU {usage.ru_utime + usage.ru_stime:.0f} s")


def window_figures(env, vdd, work, level):
    """The window deck at N = 18 with the ring 5% fast: window end, opening, time-outs, power."""
    band, vctrl, _ = choose_ring(env, vdd, work)
    print(f"# N = {N}, band {band}, VCTRL {vctrl:.3f} V for {TARGET_HZ / 1e6:.0f} MHz")

    ngspice(work, "windows", main_deck(env, vdd, band, vctrl))
    try:
        t, x3, found = read_windows(os.path.join(work, "windows.txt"), level)
        result = figures(found)
    except ValueError as error:
        fail(str(error))

    # ring period away from the windows
    rises = measure.crossings(t, x3, 0.0, "rise")
    gaps = np.diff(rises[rises > REF_FIRST])
    ring_hz = 1.0 / np.median(gaps)
    print(f"ring_mhz = {ring_hz / 1e6:.1f}")
    for w in found:
        later = max(w["x3"], w["ref"]) if w["x3"] is not None and w["ref"] is not None else None
        print(f"# window {w['kind']:7s} {w['rise'] * 1e9:8.3f} to {w['fall'] * 1e9:8.3f} ns"
              + (f", end {1e12 * (w['fall'] - later):6.1f} ps after the later edge" if later else ", no reference edge"))
    print(f"end_margin_ps = {result['end_margin'] * 1e12:.1f}")
    print(f"end_delay_ps = {result['end_delay'] * 1e12:.1f}")
    if "open_margin" in result:
        print(f"open_margin_ps = {result['open_margin'] * 1e12:.1f}")
    else:
        print("note: open_margin_ps not measured, no ring edge followed a window's opening")
    for key, label in (("timeout_aligned", "aligned"), ("timeout_acq", "ACQ"), ("timeout_lock", "locked")):
        if key not in result:
            print(f"note: {key} not measured, no {label} window ended without a reference edge")
    if "timeout_aligned" in result:
        print(f"timeout_aligned_ns = {result['timeout_aligned'] * 1e9:.2f}")
    if "timeout_acq" in result:
        print(f"timeout_acq_ns = {result['timeout_acq'] * 1e9:.2f}")
    if "timeout_lock" in result:
        print(f"timeout_lock_ns = {result['timeout_lock'] * 1e9:.3f}")

    with open(os.path.join(work, "current.txt")) as handle:
        words = handle.read().split()
    if len(words) == 2:
        print(f"power_uw = {-float(words[1]) * vdd * 1e6:.1f}")
    else:
        print("note: power_uw not measured, the supply current was not written")


def sel_rebound(t, sel, start, end, vdd):
    """SEL's largest rise between start and end once it has begun to fall: after it has stood over
    90% of the supply and first dropped under it again."""
    keep = (t >= start) & (t <= end)
    v = sel[keep]
    high = np.nonzero(v >= 0.9 * vdd)[0]
    if not high.size:
        return 0.0
    below = np.nonzero(v[high[0]:] < 0.9 * vdd)[0]
    if not below.size:
        return 0.0
    v = v[high[0] + below[0]:]
    return float(np.max(v - np.minimum.accumulate(v)))


def core_free_deck(env, vdd, band, vctrls, netlist):
    """The ring in the core's loads with INJ_EN low, one run per VCTRL, x3 written to free_K.txt."""
    lines = header(env, netlist) + core_lines(vdd, band, vctrls[0], NSEL) + [
        "vref refi 0 0",
        "rref refi ref_in 100",
        f"vrstb rstbi 0 pwl({control_pwl(vdd, 1e-9)})",
        "vinj inj_eni 0 0",
        f"vacq acqi 0 {vdd}",
        "vlos losi 0 0",
        f".ic v(x1p)={vdd:.2f} v(x1n)=0",
        ".save v(x3p) v(x3n)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, vctrl in enumerate(vctrls):
        lines += [f"alter vctrl dc = {vctrl:.4f}", f"tran {STEP * 1e12:.0f}p 14n 0 {STEP * 1e12:.0f}p",
                  f"wrdata free_{index}.txt v(x3p) v(x3n)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def close_ring(env, vdd, work, netlist):
    """Band from the ring's own search, then VCTRL for CLOSE_HZ from two free runs in the core's loads."""
    band, vctrl, _ = choose_ring(env, vdd, work, CLOSE_HZ, netlist, "close_search")
    points = [vctrl, vctrl - CLOSE_PROBE]
    ngspice(work, "close_free", core_free_deck(env, vdd, band, points, netlist))
    freqs = [ring_frequency(os.path.join(work, f"free_{index}.txt")) for index in range(len(points))]
    slope = (freqs[1] - freqs[0]) / (points[1] - points[0])
    if slope == 0:
        fail("close: the ring's frequency does not move with VCTRL in the core's loads")
    vctrl = float(np.clip(points[0] + (CLOSE_HZ - freqs[0]) / slope, 0.35, 1.45))
    print(f"# close case: band {band}, free runs in the core's loads {freqs[0] / 1e6:.1f} and {freqs[1] / 1e6:.1f} MHz "
          f"at {points[0]:.4f} and {points[1]:.4f} V")
    return band, vctrl


def close_figures(env, vdd, work, level):
    """The window's close with x3 and the reference 0 to 100 ps apart, either first."""
    try:
        netlist = kit_cells.netlist(env["SIGNOFF_NETLIST"], os.path.join(work, "cells_extracted.spice"),
                                    os.path.join(work, "kit_cells"))
    except kit_cells.ExtractionError as problem:
        fail(f"kit cells: {problem}")
    band, vctrl = close_ring(env, vdd, work, netlist)
    print(f"# close case: N = {N}, band {band}, VCTRL {vctrl:.4f} V for {CLOSE_HZ / 1e6:.0f} MHz, ACQ high, "
          "the kit's cells extracted from their layouts")

    # lead: the aligned window takes the one edge, and the ring's Nth x3 after it reaches the mux
    lead = [CLOSE_FIRST]
    ngspice(work, "close_lead", window_deck(env, vdd, band, vctrl, 0, (), CLOSE_FIRST + T_REF + 5e-9,
                                             netlist=netlist, ref_times=lead, output="close_lead.txt",
                                             save_only=True))
    table = measure.read_table(os.path.join(work, "close_lead.txt"))
    t = table["time"]
    ref_rises = measure.crossings(t, table["v(refdp)"] - table["v(refdn)"], 0.0, "rise")
    x3_rises = measure.crossings(t, table["v(x3p)"] - table["v(x3n)"], 0.0, "rise")
    ref_rises = ref_rises[ref_rises > CLOSE_FIRST]
    if not ref_rises.size:
        fail("close lead: the reference edge did not reach the mux")
    later = x3_rises[x3_rises > ref_rises[0]]
    if later.size < N:
        fail(f"close lead: {later.size} x3 edges after the replaced edge, {N} needed")
    period = float(np.median(np.diff(later[:N])))
    nth = later[np.argmin(np.abs(later - ref_rises[0] - N * period))]
    span = float(nth - ref_rises[0])
    path = float(ref_rises[0] - CLOSE_FIRST)
    print(f"close_ring_mhz = {N / span / 1e6:.1f}")
    print(f"# close lead: the ring's Nth x3 reaches the mux {span * 1e9:.4f} ns after the replaced edge at REFD")

    times = [CLOSE_FIRST]
    for spacing in CLOSE_SPACINGS:
        times.append(times[-1] + span - spacing)
    ngspice(work, "close", window_deck(env, vdd, band, vctrl, 0, (), times[-1] + path + 3e-9, netlist=netlist,
                                        ref_times=times, output="close.txt", save_only=True))
    close_report(os.path.join(work, "close.txt"), times[1:], path, vdd, level)


def close_report(path_txt, placed, path, vdd, level):
    """Each placed reference edge's window: the spacing of x3 and REFD at the mux, where SEL rises
    and falls against them, and whether SEL falls once and before x3 falls."""
    table = measure.read_table(path_txt)
    try:
        t, _, found = read_windows(path_txt, level)
    except ValueError as error:
        fail(f"close: {error}")
    fails, margins, rebounds, opens = 0, [], [], []
    for index, (target, ref_time) in enumerate(zip(CLOSE_SPACINGS, placed)):
        window = next((w for w in found if w["ref"] is not None and abs(w["ref"] - ref_time - path) < 1e-9), None)
        if window is None or window["x3"] is None or window["x3_fall"] is None:
            print(f"# close window {index}: the reference edge at {ref_time * 1e9:.3f} ns found no window with "
                  "both edges and x3's fall")
            fails += 1
            continue
        later = max(window["x3"], window["ref"])
        spacing = window["x3"] - window["ref"]
        margin = window["x3_fall"] - window["fall"]
        opened = min(window["x3"], window["ref"]) - window["rise"]
        rebound = sel_rebound(t, table["v(sel)"], window["rise"], window["fall"] + 0.5e-9, vdd)
        ok = margin > 0 and rebound < CLOSE_REBOUND * vdd
        fails += 0 if ok else 1
        margins.append(margin)
        rebounds.append(rebound)
        opens.append(opened)
        print(f"# close window {index}: x3 {spacing * 1e12:+.1f} ps from REFD (placed {target * 1e12:+.0f}); SEL "
              f"rises {opened * 1e12:.1f} ps before the earlier edge and falls {(window['fall'] - later) * 1e12:.1f} ps "
              f"after the later one and {margin * 1e12:.1f} ps before x3 falls, rebound {rebound * 1e3:.0f} mV"
              f"{'' if ok else ': fails'}")
        print(f"close_spacing_ps_{index} = {spacing * 1e12:.1f}")
        print(f"close_margin_ps_{index} = {margin * 1e12:.1f}")
    if margins:
        print(f"close_margin_ps = {min(margins) * 1e12:.1f}")
        print(f"close_rebound_mv = {max(rebounds) * 1e3:.0f}")
        print(f"close_open_ps = {min(opens) * 1e12:.1f}")
    print(f"close_fails = {fails}")


def count_figures(env, vdd, work, level):
    """The divider counting the top band at the low end of compliance, and a driven 1.8 GHz clock."""
    ngspice(work, "count", count_deck(env, vdd, 15))
    table = measure.read_table(os.path.join(work, "count.txt"))
    t = table["time"]
    try:
        fast_hz = measure.frequency(t[t > 4e-9], table["v(x3p)"][t > 4e-9], level, 10)
        ring_counts = count_ratio(t, table["v(x3p)"], table["v(div)"], level)
        driven_counts = count_ratio(t, table["v(fxp)"], table["v(fdiv)"], level)
    except ValueError as error:
        fail(f"count: {error}")
    print(f"ring_fastest_mhz = {fast_hz / 1e6:.1f}")
    print(f"count_fastest = {min(ring_counts)}")
    print(f"count_fastest_max = {max(ring_counts)}")
    print(f"count_1800mhz = {min(driven_counts)}")
    print(f"count_1800mhz_max = {max(driven_counts)}")
    print(f"count_expected = {N}")


if __name__ == "__main__":
    main()
