#!/usr/bin/env python3
"""Detector-and-pump bench: static error after trim at the mux inputs, spur terms, compliance."""

import os
import re
import resource
import subprocess
import sys

import numpy as np

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, REPO)
from tools import measure, pfdcp  # noqa: E402
import seldiv  # noqa: E402

T_REF = 20e-9
C_LOOP = 10.18e-12          # MIM of cp, from its W and L at 2 fF/um2 plus wire load
F_TARGET = 800e6
F_WORST = 900e6             # N = 18, where a timing error gives the largest spur
RING_PERIOD = 1.25e-9

# Each simulated reference period is 6 ns; the rest of the 20 ns period is idle and is added as
# the idle current measured at DC for the same trim code. The first period only warms up.
T_SIM = 6e-9
T_FIRST = 4e-9
SPAN_END = 3.1e-9           # a period's charge span ends this long after its compared edges
# The two outermost errors come last, so the periods before them read as they did without them.
# SIGN's threshold lay past -58 ps in one ff mismatch sample, whose d2s copies skew by -69 ps; out
# there the errors are 70 ps apart, so such a threshold is found to within 70 ps.
ERRORS_PS = (0, -70, -35, -18, -12, -8, -4, 0, 4, 8, 12, 16, 20, 26, 35, 70, -140, 140)
MAX_STEP = "10p"

BAND_VCTRL = 0.9
GAIN_POINTS = (0.8, 1.0)
RING_STOP_NS = 16
RING_SETTLE_NS = 4

COMPLIANCE_SWEEP = (0.3, 1.5, 0.1)

# seldiv's window at N = 18 with the ring at its fastest there, as the seldiv bench runs it. The
# first reference edge comes soon after INJ_EN, so the aligned window closes on it, and the ACQ
# window after it closes on both edges. The run stops once x3 has fallen after that one. A second
# ACQ window gave the first's end margin within 0.2 ps (this bench, schematic, tt, ss and ff, and
# one tt mismatch sample), so it is not run.
WINDOW_CELLS = ("seldiv", "seldiv_dff")
WINDOW_REF_FIRST = 6e-9
WINDOW_REF_EDGES = (0, 1)
WINDOW_STOP = WINDOW_REF_FIRST + WINDOW_REF_EDGES[-1] * T_REF + 2.5e-9
WINDOW_SLOPE_STEP = 0.2
WINDOW_VCTRL = (0.35, 1.45)


def fail(message):
    print(f"pfdcp bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_DIR")
    env = {}
    for name in names:
        value = os.environ.get(name, "").strip()
        if not value:
            fail(f"{name} is not set")
        env[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[name]):
            fail(f"{name}: no file {env[name]}")
    try:
        vdd = float(env["SIGNOFF_VDD"])
    except ValueError:
        fail(f"SIGNOFF_VDD is not a number: {env['SIGNOFF_VDD']!r}")
    os.makedirs(env["SIGNOFF_DIR"], exist_ok=True)
    return env, vdd


def ngspice(env, name, lines):
    work = env["SIGNOFF_DIR"]
    deck = os.path.join(work, f"{name}.spice")
    log = os.path.join(work, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(log, "w") as handle:
        # at a lower priority than the loop bench's lock chain (loop.py, CHAIN); no figure moves
        result = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=handle, stderr=subprocess.STDOUT,
                                preexec_fn=lambda: os.nice(5))
    text = open(log, errors="replace").read()
    if result.returncode != 0:
        fail(f"ngspice exited {result.returncode} on {name}, see {log}")
    for pattern in (r"(?im)^\s*error\b.*", r"(?i)simulation interrupted", r"(?i)timestep too small"):
        match = re.search(pattern, text)
        if match:
            fail(f"{name}: {match.group(0).strip()} (see {log})")
    return text


def printed(text, name):
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not match:
        fail(f"ngspice printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        fail(f"{name} is not a number: {match.group(1)!r}")


def head(env, title):
    return [f"* {title}", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


# ring: band nearest 800 MHz at mid, its gain and the lock voltage
def ring_lines(env, vdd):
    lines = head(env, "pfdcp bench: ring for band, gain and lock voltage")
    lines += [f".include {os.path.join(REPO, 'spice', 'ring.spice')}", f"vsup VDD 0 {vdd}", "vctrl VCTRL 0 0.9"]
    lines += [f"vb{bit} B{bit} 0 0" for bit in range(4)]
    lines += ["vlo LO 0 0", f"vhi HI 0 {vdd}", "rsel SEL LO 1k", "rselb SELB HI 1k", "rrefp REFP LO 1k", "rrefn REFN HI 1k",
              "xring REFP REFN SEL SELB VCTRL B0 B1 B2 B3 X1P X1N X3P X3N VDD 0 ring",
              "iib IB 0 10u", "xpib IB IB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "xd1 X1P X1N IB D1 VDD 0 d2s_tap", "xd3 X3P X3N IB D3 VDD 0 d2s", "xd3r X3P X3N IB D3R VDD 0 d2s",
              f".ic v(X1P)={vdd:.2f} v(X1N)=0", ".options method=trap klu", ".save v(X3P) v(X3N)",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    return lines


def band_probe(env, vdd):
    """Ring frequency of a band at mid VCTRL, one deck a band, each band run once a sample."""
    work = env["SIGNOFF_DIR"]
    freqs = {}

    # The decks differ only in their control lines, so every run draws the same mismatch.
    def probe(band):
        if band not in freqs:
            lines = ring_lines(env, vdd)
            lines += [f"alter vb{bit} {vdd * level}" for bit, level in enumerate(bits(band, 4))]
            lines += [f"tran 13p {RING_STOP_NS}n 0 13p", f"wrdata ring_b{band}.txt v(X3P) v(X3N)", ".endc", ".end"]
            ngspice(env, f"ring_b{band}", lines)
            freqs[band] = ring_frequency(os.path.join(work, f"ring_b{band}.txt"))
        return freqs[band]

    probe.freqs = freqs
    return probe


def nearest_band(probe, target):
    # Every band runs faster than the one below it (ring bench), so the band is found by
    # bisection.
    low, high = 0, 16
    while low < high:
        middle = (low + high) // 2
        if probe(middle) >= target:
            high = middle
        else:
            low = middle + 1
    neighbours = [code for code in (low - 1, low) if 0 <= code < 16]
    band = min(neighbours, key=lambda code: abs(probe(code) - target))
    freqs = probe.freqs
    probed = sorted(freqs)
    for below, above in zip(probed, probed[1:]):
        if not freqs[above] > freqs[below]:
            fail(f"band {above} runs no faster than band {below} ({freqs[above]:.4g}, {freqs[below]:.4g} Hz)")
    return band


def ring_runs(env, vdd, probe):
    work = env["SIGNOFF_DIR"]
    freqs = probe.freqs
    band = nearest_band(probe, F_TARGET)
    probed = sorted(freqs)
    print(f"# bands run: {', '.join(f'{code} at {freqs[code] / 1e6:.1f} MHz' for code in probed)}")

    lines = ring_lines(env, vdd)
    lines += [f"alter vb{bit} {vdd * level}" for bit, level in enumerate(bits(band, 4))]
    for index, vctrl in enumerate(GAIN_POINTS):
        lines += [f"alter vctrl {vctrl}", f"tran 13p {RING_STOP_NS}n 0 13p",
                  f"wrdata ring_g{index}.txt v(X3P) v(X3N)", "destroy all"]
    lines += [".endc", ".end"]
    ngspice(env, "ring_gain", lines)
    f_low, f_high = (ring_frequency(os.path.join(work, f"ring_g{index}.txt")) for index in range(2))
    if not f_low > freqs[band] > f_high:
        fail(f"band {band}: frequency does not fall as VCTRL rises ({f_low:.4g}, {freqs[band]:.4g}, {f_high:.4g} Hz)")
    kappa = (f_low - f_high) / (GAIN_POINTS[1] - GAIN_POINTS[0]) / freqs[band]

    # lock voltage for 800 MHz on the line through the three points
    points = sorted([(GAIN_POINTS[0], f_low), (BAND_VCTRL, freqs[band]), (GAIN_POINTS[1], f_high)])
    volts, hertz = zip(*points)
    v_lock = float(np.interp(-F_TARGET, [-f for f in hertz], volts))
    return band, freqs[band], kappa, v_lock


def ring_frequency(path):
    table = measure.read_table(path)
    t = table["time"]
    keep = t >= RING_SETTLE_NS * 1e-9
    v = table["v(X3P)"][keep] - table["v(X3N)"][keep]
    rises = measure.crossings(t[keep], v, 0.0, "rise")
    if rises.size < 3:
        raise SystemExit(f"pfdcp bench: {path}: the ring did not run")
    return measure.frequency(t[keep], v, 0.0, rises.size - 1)


# seldiv's own window at N = 18 with the ring at its fastest there
def window_ring(env, vdd, probe):
    """Band nearest the target at mid VCTRL, then VCTRL on the line through a second point."""
    target = seldiv.TARGET_HZ
    band = nearest_band(probe, target)
    f_mid = probe(band)
    step = -WINDOW_SLOPE_STEP if f_mid < target else WINDOW_SLOPE_STEP
    lines = ring_lines(env, vdd)
    lines += [f"alter vb{bit} {vdd * level}" for bit, level in enumerate(bits(band, 4))]
    lines += [f"alter vctrl {BAND_VCTRL + step}", f"tran 13p {RING_STOP_NS}n 0 13p",
              "wrdata ring_w.txt v(X3P) v(X3N)", ".endc", ".end"]
    ngspice(env, "ring_window", lines)
    f_step = ring_frequency(os.path.join(env["SIGNOFF_DIR"], "ring_w.txt"))
    slope = (f_step - f_mid) / step
    if not slope < 0:
        fail(f"band {band}: frequency does not fall as VCTRL rises ({f_mid:.4g} Hz at {BAND_VCTRL} V,"
             f" {f_step:.4g} Hz at {BAND_VCTRL + step:.2f} V)")
    vctrl = BAND_VCTRL + (target - f_mid) / slope
    return band, float(np.clip(vctrl, *WINDOW_VCTRL))


def window_run(env, vdd, probe):
    """Worst end margin and overshoot of the windows closed by both edges."""
    band, vctrl = window_ring(env, vdd, probe)
    print(f"# window run: N = {seldiv.N}, band {band}, VCTRL {vctrl:.3f} V for {seldiv.TARGET_HZ / 1e6:.0f} MHz")

    deck = seldiv.window_deck(env, vdd, band, vctrl, WINDOW_REF_FIRST, WINDOW_REF_EDGES, WINDOW_STOP,
                              save_only=True).split("\n")
    deck[0] = f"* pfdcp bench: seldiv's window at N = {seldiv.N}, corner {env['SIGNOFF_CORNER']}"
    ngspice(env, "window", deck)
    try:
        t, x3, found = seldiv.read_windows(os.path.join(env["SIGNOFF_DIR"], "windows.txt"), vdd / 2)
        margin, overshoot = pfdcp.window_overshoot(found)
    except ValueError as error:
        fail(f"window run: {error}")
    for window in found:
        closed = window["x3_fall"] is not None
        print(f"# window {window['kind']:7s} {window['rise'] * 1e9:7.3f} to {window['fall'] * 1e9:7.3f} ns, "
              + (f"end margin {(window['x3_fall'] - window['fall']) * 1e12:6.1f} ps" if closed
                 else "not closed on both edges"))
    if not any(window["kind"] == "acq" and window["x3_fall"] is not None for window in found):
        fail("window run: no ACQ window closed on both the ring's edge and the reference")

    # ring period after the aligned window, where the median leaves out the held periods
    rises = measure.crossings(t, x3, 0.0, "rise")
    gaps = np.diff(rises[rises > WINDOW_REF_FIRST])
    if gaps.size == 0:
        fail("window run: the ring did not run after the aligned window")
    print(f"window_ring_mhz = {1e-6 / np.median(gaps):.1f}")
    return margin, overshoot


# pump alone: compliance and current in the lock band, leakage in HOLD. Each DC point of the pump
# converges by gmin stepping under the sign-off's simulator settings (the note on the pump's DC
# sweeps), so the bench sweeps only what its figures need; the model bench has the pump's every
# band and the presets.
def pump_dc(env, vdd, band, v_lock):
    lines = head(env, "pfdcp bench: pump at DC")
    lines += [f"vsup VDD 0 {vdd}", "venb ENB 0 0", "xbias ENB IBN IBP VDD 0 bias"]
    names = ["up", "upb", "dn", "dnb", "b0", "b1", "b2", "b3"] + [f"t{bit}" for bit in range(6)] + \
            ["cpen", "los"]
    start = {"upb": 1, "dnb": 1, "cpen": 1}
    for name in names:
        lines += [f"v{name} {name}_s 0 {vdd * start.get(name, 0)}", f"r{name} {name}_s {name} 1k"]
    ports = "up upb dn dnb IBP b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 cpen los"
    lines += [f"vhold vc 0 {v_lock}",
              f"xcp {ports} 0 0 0 0 vc VDD 0 cp"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    def level(name, value):
        return f"alter v{name} {vdd * value}"

    # the whole sweep in the lock band
    lines += [level(f"b{bit}", value) for bit, value in enumerate(bits(band, 4))]
    sweep = f"dc vhold {COMPLIANCE_SWEEP[0]} {COMPLIANCE_SWEEP[1]} {COMPLIANCE_SWEEP[2]}"
    lines += [level("up", 1), level("upb", 0), sweep, "wrdata icp_up.txt i(vhold)", level("up", 0), level("upb", 1),
              level("dn", 1), level("dnb", 0), sweep, "wrdata icp_dn.txt i(vhold)", level("dn", 0), level("dnb", 1)]

    # hold: pump off, trim at both ends, at the lock voltage
    lines += [f"alter vhold {v_lock}", level("cpen", 0)]
    for name, code in (("hold_trim_high", 31), ("hold_trim_low", -32)):
        lines += [level(f"t{bit}", value) for bit, value in enumerate(bits(code & 63, 6))]
        lines += ["op", f"let {name} = i(vhold)", f"print {name}"]
    lines += [level(f"t{bit}", 0) for bit in range(6)]
    lines += [".endc", ".end"]
    text = ngspice(env, "pump_dc", lines)

    up = measure.read_table(os.path.join(env["SIGNOFF_DIR"], "icp_up.txt"))
    dn = measure.read_table(os.path.join(env["SIGNOFF_DIR"], "icp_dn.txt"))
    scale = list(up)[0]
    holds = [printed(text, name) for name in ("hold_trim_high", "hold_trim_low")]
    return up[scale], up["i(vhold)"], dn["i(vhold)"], holds


# detector and pump through the mux-input paths
def path_deck(env, vdd, band, v_lock):
    lines = head(env, "pfdcp bench: detector and pump through the mux-input paths")
    lines += [f"vsup VDD 0 {vdd}", "venb ENB 0 0", "xbias ENB IBN IBP VDD 0 bias"]
    lines += [f"vb{bit} B{bit} 0 {vdd * level}" for bit, level in enumerate(bits(band, 4))]

    # reference: one rising edge a simulated period
    ref = ["0 0"]
    fb = ["0 0"]
    window = ["0 0"]
    rise = 80e-12

    def edge(points, t, low_to_high):
        a, b = (0, vdd) if low_to_high else (vdd, 0)
        points += [f"{t * 1e9:.6f}n {a}", f"{(t + rise) * 1e9:.6f}n {b}"]

    for index, error_ps in enumerate(ERRORS_PS):
        t0 = T_FIRST + index * T_SIM
        edge(ref, t0, True)
        edge(ref, t0 + T_SIM / 2, False)
        # one ring period two periods before the compared edge, the one between skipped so that
        # the window can open while x3 is low at every corner
        for back in (2,):
            start = t0 + error_ps * 1e-12 - back * RING_PERIOD
            edge(fb, start, True)
            edge(fb, start + RING_PERIOD / 2, False)
        edge(fb, t0 + error_ps * 1e-12, True)
        edge(fb, t0 + error_ps * 1e-12 + 2.6e-9, False)
        edge(window, t0 + 0.1e-9, True)
        edge(window, t0 + 2.2e-9, False)
    lines += [f"vrefs REFS_SRC 0 pwl({' '.join(ref)})", "rrefs REFS_SRC REF_IN 200",
              f"vfbs FBS_SRC 0 pwl({' '.join(fb)})", "rfbs FBS_SRC FB_IN 200",
              f"vwin WIN_SRC 0 pwl({' '.join(window)})", "rwin WIN_SRC WINA 200",
              "xwin1 WINA 0 0 VDD VDD WINB sky130_fd_sc_hd__inv_2",
              "xwin2 WINB 0 0 VDD VDD SEL sky130_fd_sc_hd__inv_2",
              "xwin3 SEL 0 0 VDD VDD SELB sky130_fd_sc_hd__inv_2"]

    # reference path as in mdll_core
    lines += ["xse2d REF_IN IBP REFP REFN REFS VDD 0 se2d",
              "xrefpre1 REFP REFN REFP REFN RF1P RF1N VSTAGER B0 B1 B2 B3 VDD 0 vco_stage",
              "xrefpre2 RF1P RF1N REFP REFN RF2P RF2N VSTAGER B0 B1 B2 B3 VDD 0 vco_stage",
              "xrefdrive RF2P RF2N RF1P RF1N REFDP REFDN VSTAGER B0 B1 B2 B3 VDD 0 vco_stage",
              "xrv VSTAGE VSTAGER 0 sky130_fd_pr__res_xhigh_po_0p35 L=2.8 mult=1 m=1",
              "xcv VSTAGER 0 sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1 m=1"]
    # ring side: stages wired as the ring's, driven from a CMOS copy of the ring's clock
    lines += ["xse2dfb FB_IN IBP FBP FBN FBS VDD 0 se2d",
              "xstage1 FBP FBN FBP FBN X1P X1N VSTAGE B0 B1 B2 B3 VDD 0 vco_stage",
              "xstage2 X1P X1N FBP FBN X2P X2N VSTAGE B0 B1 B2 B3 VDD 0 vco_stage",
              "xstage3 X2P X2N X1P X1N X3P X3N VSTAGE B0 B1 B2 B3 VDD 0 vco_stage"]
    # mux with its next stage, then the d2s copies and seldiv's gates on their outputs
    lines += ["xmux X3P X3N REFDP REFDN SEL SELB MP MN VDD 0 rmux",
              "xnext MN MP MN MP NXP NXN VSTAGE B0 B1 B2 B3 VDD 0 vco_stage",
              "xd2sref REFDP REFDN IBP REFC VDD 0 d2s",
              "xd2sfb X3P X3N IBP CK3 VDD 0 d2s",
              "xrfb REFC 0 0 VDD VDD REFCB sky130_fd_sc_hd__inv_1",
              "xc3b CK3 0 0 VDD VDD CK3B sky130_fd_sc_hd__inv_1",
              "xrn REFC VDD 0 0 VDD VDD RN sky130_fd_sc_hd__nand2_2",
              "xh3 CK3 VDD 0 0 VDD VDD H3 sky130_fd_sc_hd__nand2_2",
              "xrw REFC SEL 0 0 VDD VDD REFW sky130_fd_sc_hd__and2_1",
              "xfw CK3 SEL 0 0 VDD VDD FBW sky130_fd_sc_hd__and2_1",
              "cwrw REFW 0 2f", "cwfw FBW 0 2f"]
    # detector and pump. The pump's VCTRL is held at the lock voltage so that its current is the
    # pump's charge; the stages sit on a source of their own, whose gate currents would swamp it.
    names = [f"t{bit}" for bit in range(6)] + ["cpen"]
    for name in names:
        lines += [f"v{name} {name}_s 0 {vdd if name == 'cpen' else 0}", f"r{name} {name}_s {name} 1k"]
    lines += ["xpfd REFW FBW SEL UP UPB DN DNB SIGN LDET VDD 0 pfd",
              "xsl SIGN 0 0 VDD VDD SIGNL sky130_fd_sc_hd__inv_1",
              "xll LDET 0 0 VDD VDD LDETL sky130_fd_sc_hd__inv_1",
              "vlos los 0 0",
              "xcp UP UPB DN DNB IBP B0 B1 B2 B3 t0 t1 t2 t3 t4 t5 cpen los 0 0 0 0 VHOLD VDD 0 cp",
              f"vhold VHOLD 0 {v_lock}", f"vstage VSTAGE 0 {v_lock}"]
    lines += [".options method=trap klu", ".save i(vhold) v(REFDP) v(REFDN) v(X3P) v(X3N) v(REFC) v(CK3) v(SIGN) v(LDET)",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    # idle current by trim bit: the DAC's legs are independent, so a code's current is the sum.
    # With no trim it is the transient's first point.
    for bit in range(6):
        lines += [f"alter vt{bit} {vdd}", "op", f"let idle_bit{bit} = i(vhold)", f"print idle_bit{bit}", f"alter vt{bit} 0"]
    # the run ends just after the last period's charge span and SIGN sample
    t_stop = T_FIRST + (len(ERRORS_PS) - 1) * T_SIM + SPAN_END + 0.1e-9
    lines += [f"tran {MAX_STEP} {t_stop * 1e9:.3f}n 0 {MAX_STEP}",
              "wrdata paths.txt i(vhold) v(REFDP) v(REFDN) v(X3P) v(X3N) v(REFC) v(CK3) v(SIGN) v(LDET)",
              ".endc", ".end"]
    return lines


def analyse_paths(path, vdd):
    """Per compared period: mux-input error, pump charge, SIGN, LDET and the d2s copies' skew."""
    table = measure.read_table(path)
    t = table["time"]
    current = table["i(vhold)"]
    rises = {
        "refd": measure.crossings(t, table["v(REFDP)"] - table["v(REFDN)"], 0.0, "rise"),
        "x3": measure.crossings(t, table["v(X3P)"] - table["v(X3N)"], 0.0, "rise"),
        "refc": measure.crossings(t, table["v(REFC)"], vdd / 2, "rise"),
        "ck3": measure.crossings(t, table["v(CK3)"], vdd / 2, "rise"),
    }
    rows = []
    for index in range(1, len(ERRORS_PS)):
        t0 = T_FIRST + index * T_SIM
        edges = {}
        for name, times in rises.items():
            found = times[(times > t0 - 0.5e-9) & (times < t0 + 2.5e-9)]
            if found.size != 1:
                raise ValueError(f"period {index}: {found.size} rising edges on {name}, not one")
            edges[name] = found[0]
        if t[-1] < t0 + SPAN_END:
            raise ValueError(f"period {index}: the run ends at {t[-1] * 1e9:.3f} ns, before the period does")
        span = (t >= t0 + SPAN_END - T_SIM) & (t < t0 + SPAN_END)
        # i(vhold) runs from the held node into the source: the charge the pump gives VCTRL
        charge = np.trapezoid(current[span], t[span])
        settle = t0 + SPAN_END - 0.1e-9
        sign = np.interp(settle, t, table["v(SIGN)"]) > vdd / 2
        ldet = np.interp(settle, t, table["v(LDET)"]) > vdd / 2
        skew = (edges["refc"] - edges["refd"]) - (edges["ck3"] - edges["x3"])
        rows.append((edges["x3"] - edges["refd"], charge, int(sign), int(ldet), skew))
    return np.array(rows), current[0]


def main():
    env, vdd = environment()
    corner = env["SIGNOFF_CORNER"]
    missing = [cell for cell in WINDOW_CELLS if cell not in seldiv.subckt_names(env["SIGNOFF_NETLIST"])]
    if missing:
        fail("the netlist lacks " + ", ".join(missing))

    probe = band_probe(env, vdd)
    band, f_mid, kappa, v_lock = ring_runs(env, vdd, probe)
    print(f"band = {band}")
    print(f"band_f_mid_mhz = {f_mid / 1e6:.2f}")
    print(f"kappa_per_v = {kappa:.4f}")
    print(f"vctrl_lock_v = {v_lock:.4f}")

    # the up leg sinks from VCTRL, the down leg sources into it
    vctrl, i_up, i_dn, holds = pump_dc(env, vdd, band, v_lock)
    # no row rests on the compliance, so a sample without one still goes on to the static error
    try:
        low, high = pfdcp.compliance(vctrl, i_up, i_dn)
        print(f"compliance_low_v = {low:.3f}")
        print(f"compliance_high_v = {high:.3f}")
    except ValueError as error:
        print(f"note: compliance_low_v and compliance_high_v are not printed: {error}")
    icp_lock = 0.5 * (abs(np.interp(v_lock, vctrl, i_up)) + abs(np.interp(v_lock, vctrl, i_dn)))
    print(f"icp_lock_ua = {icp_lock * 1e6:.2f}")
    print(f"alpha_lock = {kappa * icp_lock / (C_LOOP / T_REF):.4f}")
    print(f"hold_leak_na = {max(abs(value) for value in holds) * 1e9:.3f}")

    text = ngspice(env, "paths", path_deck(env, vdd, band, v_lock))
    try:
        rows, idle0 = analyse_paths(os.path.join(env["SIGNOFF_DIR"], "paths.txt"), vdd)
    except ValueError as error:
        fail(str(error))
    per_bit = [printed(text, f"idle_bit{bit}") - idle0 for bit in range(6)]
    e_mux, charge_sim, sign, ldet, skew = rows.T

    # a period's charge: its simulated part plus the idle current over the rest of 20 ns
    idle_current = idle0
    charge = charge_sim + idle_current * (T_REF - T_SIM)
    try:
        slope = pfdcp.charge_slope(e_mux, charge)
        e_zero, extended = pfdcp.lock_error_extended(e_mux, charge, 0.0)
        threshold, resolution = pfdcp.sign_threshold(e_mux, sign.astype(int))
    except ValueError as error:
        fail(str(error))
    for e_value, q_value, s_value in sorted(zip(e_mux, charge, sign)):
        print(f"# e {e_value * 1e12:7.2f} ps at the mux inputs: {q_value * 1e15:8.3f} fC a period, SIGN {int(s_value)}")
    print(f"# SIGN threshold {threshold * 1e12:.2f} ps at the mux inputs, resolution {resolution * 1e12:.1f} ps")
    print(f"charge_slope_fc_per_ps = {-slope * 1e3:.4f}")
    print(f"d2s_skew_ps = {np.mean(skew) * 1e12:.2f}")
    print(f"# d2s skew over the periods {np.min(skew) * 1e12:.2f} to {np.max(skew) * 1e12:.2f} ps")
    print(f"error_trim0_ps = {e_zero * 1e12:.2f}")
    if extended:
        print("note: with TRIM at zero no error simulated gives zero charge, so the untrimmed error is the zero "
              "of the charge line extended from the outermost errors")

    def trim_current(code):
        # current the code adds into VCTRL
        word = code & 63
        return sum(per_bit[bit] for bit in range(6) if word >> bit & 1)

    extended_codes = set()

    def lock_error_of(code):
        error, extended = pfdcp.lock_error_extended(e_mux, charge, trim_current(code) * T_REF)
        if extended:
            extended_codes.add(code)
        return error

    # SIGN's threshold is known to lie between two simulated errors: search with both ends and
    # keep the worse outcome
    outcomes = []
    for end in (threshold - resolution / 2, threshold + resolution / 2):
        try:
            outcomes.append(pfdcp.trim_search(lock_error_of, end, hold_at_end=True))
        except ValueError as error:
            fail(f"trim search: {error}")
    code, e_final, steps = max(outcomes, key=lambda outcome: abs(outcome[1]))
    print(f"trim_code = {code}")
    if code in (-32, 31):
        print(f"note: the trim stops at its end code {code}, where the logic holds it, so what is left is the "
              "design's static error")
    print(f"trim_steps = {steps}")
    print(f"trim_lsb_ps = {per_bit[0] * T_REF / -slope * 1e12:.3f}")
    print(f"static_error_ps = {abs(e_final) * 1e12:.2f}")
    if extended_codes:
        print(f"note: at codes {sorted(extended_codes)} the loop settles past the errors simulated, on the charge "
              "line extended from the outermost errors")

    # ripple at lock: the detector's net charge in one step, then the idle ramp back
    idle_lock = idle_current + trim_current(code)
    ripple = pfdcp.ripple_wave(-idle_lock * T_REF, idle_lock, C_LOOP, T_REF, 0.0)
    print(f"ripple_mv = {np.ptp(ripple) * 1e3:.4f}")
    spur_terms = pfdcp.spur_dbc(F_WORST, T_REF, e_final, 0.0, ripple, kappa)
    print(f"spur_static_ripple_dbc = {spur_terms:.2f}")

    # window overshoot, then the spur with every term
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    margin, overshoot = window_run(env, vdd, probe)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"window_end_margin_ps = {margin * 1e12:.1f}")
    print(f"window_overshoot_ps = {overshoot * 1e12:.1f}")
    print(f"spur_dbc = {pfdcp.spur_dbc(F_WORST, T_REF, e_final, overshoot, ripple, kappa):.2f}")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"# window run CPU {cpu:.0f} s (ngspice: its band and VCTRL runs and the window deck)")
    print(f"# corner {corner}, band {band}, lock at {v_lock:.3f} V, LDET high in {int(ldet.sum())} of {ldet.size} periods")


if __name__ == "__main__":
    main()
