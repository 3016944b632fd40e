#!/usr/bin/env python3
"""Closed-loop bench on transistors: start runs from the searched preset, and a lock run."""
import argparse
import csv
import os
import pathlib
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import numpy as np  # noqa: E402
import blocks  # noqa: E402
import kit_cells  # noqa: E402
import model  # noqa: E402
import logic_power  # noqa: E402
from blocks import choose_band, ring_frequency  # noqa: E402

FREF = 50e6
TARGET_HZ = 800e6
VMID = 0.9
class BenchError(Exception):
    pass


def fail(message):
    raise BenchError(message)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def subckts(text):
    """Split SPICE text into (name, block) pairs and the lines outside any block."""
    try:
        return kit_cells.split_subckts(text)
    except ValueError as problem:
        fail(str(problem))


def cell_library(netlist_path, workdir, name="library", extracted_kit=False):
    """The cells' netlist as one file, and the ring above them. With extracted_kit, the kit's
    standard cells are their netlists extracted from the kit's layouts, with junction areas and
    the cells' own wiring, in place of the kit's plain netlists."""
    text = pathlib.Path(netlist_path).read_text()
    blocks, outside = subckts(text)
    if extracted_kit:
        try:
            blocks = kit_cells.swap(blocks, pathlib.Path(workdir) / "kit_cells")
        except kit_cells.ExtractionError as problem:
            fail(f"kit cells: {problem}")
    kept = [line for line in outside if line.strip().lower() != ".end"]
    kept += [block for _, block in blocks]
    if not any(name == "vco_stage" for name, _ in blocks):
        fail("the netlist has no vco_stage")
    path = workdir / f"{name}.spice"
    path.write_text("\n".join(kept) + "\n")
    return path, ROOT / "spice" / "ring.spice"


def spread_points(points, v_lock, spacing=0.005):
    """The point nearest v_lock and the others at least spacing apart, so that a few ppm of noise
    between close secant points does not set the local slope."""
    points = sorted(points, key=lambda point: abs(point[0] - v_lock))
    kept = []
    for point in points:
        if all(abs(point[0] - other[0]) >= spacing for other in kept):
            kept.append(point)
    return sorted(kept)


# At most five ngspice processes at once (two trim decks and a pump deck beside the two start runs); each one's
# CPU time is kept by deck name.
SLOTS = threading.Semaphore(5)
CPU_S = {}
LOCK_STARTED = threading.Event()


# In a whole sign-off the lock runs at the three corners end last, so the decks of their chain
# (bands, gain, presets, free and first-error runs, the lock run) keep the normal priority and the
# rest of this bench runs at a lower one, as every other bench's decks do. The priority moves
# only the order in which a full machine serves its processes, never a figure.
CHAIN = ("band", "gain", "preset_", "free_", "first_", "lock")
NICE = 5


def lower_priority():
    os.nice(NICE)


def ngspice(deck_text, name, workdir):
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"
    with SLOTS, open(log, "w") as out:
        if name == "lock" or name.startswith("lock_t"):
            LOCK_STARTED.set()
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=workdir,
                                   stdout=out, stderr=subprocess.STDOUT,
                                   preexec_fn=None if name.startswith(CHAIN) else lower_priority)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    CPU_S[name] = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        fail(f"{name}: ngspice exited with {process.returncode}; see {log}")
    text = log.read_text(errors="replace")
    for pattern in (r"error", r"Timestep too small", r"simulation\(s\) aborted"):
        if re.search(pattern, text, re.IGNORECASE):
            fail(f"{name}: ngspice reported a problem; see {log}")
    return text


def preamble(env, library, ring):
    return "\n".join([
        f"* thorn-edge loop bench, corner {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {library}",
        f".include {ring}",
        # KLU as the linear solver, for about a third less CPU. At a 25 ps step it moved the lock
        # run by the size of the solver's scatter; at 15 ps the figures stay (note on the solver's step)
        ".options method=trap klu",
        "",
    ])


CONTROL = [".control", "set num_threads=1"]


# split runs
M_SEARCH = 128
# the solver's largest step: at 25 ps the trapezoid's own step choices moved each ring edge by
# about 0.8 ps at ff and walked the output's error by 10.8 ps rms from window to window; at
# 15 ps by 0.25 ps (note on the solver's step in the lock runs)
T_STEP = 15e-12
T_EDGE = 100e-12
T_RSTB = 2e-9
T_INJECT = 12e-9
T_REF_DELAY = 5e-9
T_FIRST_REF = T_REF_DELAY + 1 / FREF
FREE_START = 5.5e-9
PERIODS = {"start_n18": 10, "start_n12": 6, "lock": 20}
N_LOCK = 16
KICK_SPAN = 2e-9
RIPPLE_DELAY = 5e-9
OUTPUTS = {"REF_IN", "CLK_OUT", "DIV", "MISS", "SIGN", "LDET", "VCTRL", "VDD", "VSS"}


def ports_of(text, cell):
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() in (".subckt", "**.subckt") and words[1].lower() == cell:
            return [word for word in words[2:] if "=" not in word]
    fail(f"no .subckt {cell}")


def preset_levels(ports, code):
    """Preset pins for a code: None is off, 0 mid, 1 to 7 step towards fast."""
    if "PRESET_EN" in ports:
        levels = {"preset_en": code is not None}
        levels.update({f"preset{bit}": code is not None and bool(code >> bit & 1) for bit in range(3)})
        return levels, range(8)

    # the pump before its coded preset: mid or one fast tap
    return {"vcp0": code == 0, "vcp1": bool(code)}, range(2)


class Context:
    def __init__(self, env, workdir):
        self.env = env
        self.workdir = workdir
        self.vdd = float(env["SIGNOFF_VDD"])
        self.corner = env["SIGNOFF_CORNER"]
        self.ports = ports_of((ROOT / "spice" / "mdll_core.spice").read_text(), "mdll_core")
        self.results = {}
        self.lock = threading.Lock()

    def figure(self, run, name, value, digits=2):
        with self.lock:
            self.results.setdefault(run, []).append(f"{name} = {value:.{digits}f}")

    def note(self, run, text):
        with self.lock:
            self.results.setdefault(run, []).append(f"note: {text}")

    def measured(self, run, name, measurement, digits=2):
        try:
            value = measurement()
        except ValueError as problem:
            self.note(run, f"{name} not measured: {problem}")
            return None
        self.figure(run, name, value, digits)
        return value


def source(name, level_before, level_after, vdd, t_switch):
    before, after = (vdd if level_before else 0), (vdd if level_after else 0)
    if t_switch is None or before == after:
        return f"v{name} {name}_src 0 {before}"
    return f"v{name} {name}_src 0 pwl(0 {before} {t_switch} {before} {t_switch + T_EDGE} {after})"


def scheduled_source(name, level, changes, vdd):
    """A control pin that starts at level and takes each (time, level) of changes in turn."""
    points = [f"0 {vdd if level else 0}"]
    for t_switch, after in changes:
        if t_switch <= 0 or (len(points) > 1 and t_switch <= last + T_EDGE):
            fail(f"the changes of {name} are not in order, T_EDGE apart and after 0")
        points += [f"{t_switch:.6e} {vdd if level else 0}", f"{t_switch + T_EDGE:.6e} {vdd if after else 0}"]
        level, last = after, t_switch
    return f"v{name} {name}_src 0 pwl({' '.join(points)})"


def trim_levels(code):
    """TRIM's six pins for a signed code, two's complement as thorn_trim drives them."""
    if not -32 <= code <= 31:
        fail(f"TRIM code {code} is outside -32 to 31")
    return {f"trim{bit}": (code & 63) >> bit & 1 for bit in range(6)}


def core_deck(ctx, library, ring, band, nsel, *, acq, cp_en, t_stop, t_inject, preset_code,
              v_start, hold_vctrl, saves, data, trim=0, hold=1, slow=None, schedule=None):
    """The core with its controls as sources. A pin in schedule takes its own first level and
    (time, level) changes, in place of its steady level or its switch at t_inject."""
    vdd = ctx.vdd
    steady = {f"band{bit}": band >> bit & 1 for bit in range(4)}
    steady.update({f"nsel{bit}": nsel >> bit & 1 for bit in range(3)})
    steady.update(trim_levels(trim))
    steady.update({"acq": acq, "cp_en": cp_en, "bypass": 0, "los": 0, "hold": hold, "enb": 0})
    before, _ = preset_levels(ctx.ports, preset_code)
    after, _ = preset_levels(ctx.ports, None)

    lines = [preamble(ctx.env, library, ring),
             f".include {ROOT / 'spice' / 'mdll_core.spice'}",
             "vdd vdd 0 {vdd}",
             # reference: 50 MHz, 100 ps edges, through 500 ohm
             f"vref refsrc 0 pulse(0 {vdd} {T_REF_DELAY} 100p 100p {0.5 / FREF - 100e-12} {1 / FREF})",
             "rref refsrc ref_in 500"]
    schedule = schedule or {}
    unknown = set(schedule) - {port.lower() for port in ctx.ports if port not in OUTPUTS}
    if unknown:
        fail(f"the schedule names pins the core does not have: {', '.join(sorted(unknown))}")
    for port in ctx.ports:
        name = port.lower()
        if port in OUTPUTS:
            continue
        if name in schedule:
            lines.append(scheduled_source(name, *schedule[name], vdd))
        elif name == "rstb":
            lines.append(source(name, 0, 1, vdd, T_RSTB))
        elif name == "inj_en":
            lines.append(source(name, 0, t_inject is not None, vdd, t_inject))
        elif name in before:
            lines.append(source(name, before[name], after[name], vdd, t_inject))
        elif name in steady:
            lines.append(source(name, steady[name], steady[name], vdd, None))
        else:
            fail(f"no level for the core's input {port}")
        lines.append(f"r{name} {name}_src {name} 1k")
    lines += ["xcore " + " ".join(port.lower() if port not in ("VSS",) else "0" for port in ctx.ports)
              + " mdll_core",
              "cload clk_out 0 200f"]
    # slow nodes at their running values where known (SLOW_NODES), else the corrector's usual start
    starts = {"v(xcore.xdcc.vc)": 0.57, "v(xcore.xdcc.avg)": vdd / 2, **(slow or {})}
    ic = f".ic v(xcore.x1p)=0 v(xcore.x1n)={vdd} " + " ".join(f"{node}={value:.6f}" for node, value in starts.items())
    if hold_vctrl:
        lines.append(f"vforce vctrl 0 {v_start}")
    else:
        ic += f" v(vctrl)={v_start}"
    lines += [ic, *CONTROL, "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"tran {T_STEP} {t_stop} 0 {T_STEP}",
              f"wrdata {data} " + " ".join(saves),
              ".endc", ".end", ""]
    return "\n".join(lines)


# free-running core deck: INJ_EN low, pump off, VCTRL held
def free_run(ctx, library, ring, band, nsel, vctrl, name):
    t_stop = FREE_START + 1 / FREF + 2.5e-9
    deck = core_deck(ctx, library, ring, band, nsel, acq=1, cp_en=0, t_stop=t_stop, t_inject=None,
                     preset_code=None, v_start=vctrl, hold_vctrl=True,
                     saves=["v(xcore.x3p)", "v(xcore.x3n)"], data=f"{name}.dat")
    ngspice(deck, name, ctx.workdir)
    table = measure.read_table(ctx.workdir / f"{name}.dat")
    try:
        return measure.mean_frequency(table["time"], table["v(xcore.x3p)"] - table["v(xcore.x3n)"],
                                      0.0, FREE_START, FREE_START + 1 / FREF)
    except ValueError as problem:
        fail(f"{name}: {problem}")


def preset_voltages(ctx, library, ring, band, tag):
    """VCTRL that each preset code holds with the pump off, from the pump alone."""
    ports = ports_of(pathlib.Path(library).read_text(), "cp")
    _, codes = preset_levels(ports, None)
    tail = [*CONTROL]
    for code in codes:
        levels, _ = preset_levels(ports, code)
        tail += [f"alter v{pin} dc = {ctx.vdd if level else 0}" for pin, level in levels.items()]
        tail += ["op", "let vpreset = v(vctrl)", f"set preset_v{code} = $&vpreset"]
    # echoed after the last analysis, where no solver note can land inside the line; a set
    # variable outlives its operating point's plot, where a let vector does not
    tail += [f"echo preset_code_{code} $preset_v{code}" for code in codes]
    text = ngspice(cp_deck(ctx, library, ring, band, tail), f"preset_{tag}", ctx.workdir)
    voltages = []
    for code in codes:
        match = re.search(rf"^preset_code_{code} ([-+0-9.eE]+)", text, re.MULTILINE)
        if not match:
            fail(f"preset_{tag}: no VCTRL printed for code {code}")
        voltages.append(float(match.group(1)))
    return voltages


def predicted_frequency(ctx, band, vctrl):
    sign = -1 if ctx.slows_with_vctrl else 1
    return ctx.band_freqs[band] * (1 + sign * ctx.kappa_mid * (vctrl - VMID))


def search_code(ctx, library, ring, band, nsel, run):
    """The first code from mid whose count over M periods reaches M + 2, as the search steps it.

    The count rises with the code, so the answer is the code that reaches M + 2 where the code
    below it does not. Each step runs the code predicted from the band run at mid-compliance and
    the one below it, side by side, and the next prediction is scaled by what the core deck gave,
    since the band run's ring is a few percent off the core's. The code found is the one a search
    stepping up from mid finds; only the free runs needed to show it are run.
    """
    n = 12 + nsel
    threshold = (M_SEARCH + 2) / M_SEARCH * n * FREF
    voltages = preset_voltages(ctx, library, ring, band, run)
    measured = {}

    def counts(codes):
        codes = [code for code in codes if 0 <= code < len(voltages) and code not in measured]
        with ThreadPoolExecutor(max_workers=max(1, len(codes))) as pool:
            runs = {code: pool.submit(free_run, ctx, library, ring, band, nsel, voltages[code],
                                      f"free_{run}_code{code}") for code in codes}
            for code, future in runs.items():
                measured[code] = future.result()
                count = M_SEARCH * measured[code] / (n * FREF)
                ctx.note(run, f"preset code {code}: VCTRL {voltages[code]:.4f} V, ring "
                              f"{measured[code] / 1e6:.3f} MHz, count {count:.2f} over {M_SEARCH} "
                              f"(core deck, free run, {ctx.corner})")

    def predicted(scale):
        for code, vctrl in enumerate(voltages):
            if scale * predicted_frequency(ctx, band, vctrl) >= threshold:
                return code
        return len(voltages) - 1

    # highest code known to miss M + 2 and lowest known to reach it
    low, high = -1, len(voltages)
    code = predicted(1.0)
    while True:
        code = min(max(code, low + 1), high - 1)
        counts([code - 1, code])
        for known, freq in measured.items():
            if freq >= threshold:
                high = min(high, known)
            else:
                low = max(low, known)
        if low == len(voltages) - 1:
            fail(f"{run}: no preset code brings the count to {M_SEARCH + 2}; the search would stop at CAL_FAIL")
        # the search below rests on counts that rise with the code; where they do not, it stops
        if low >= high:
            fail(f"{run}: code {low} misses M + 2 while code {high} below it reaches it; "
                 "the count does not rise with the preset code")
        if high == low + 1:
            break
        nearest = min(measured, key=lambda known: abs(measured[known] - threshold))
        code = predicted(measured[nearest] / predicted_frequency(ctx, band, voltages[nearest]))

    code = high
    vctrl, freq = voltages[code], measured[code]
    points = [(voltages[index], measured[index]) for index in sorted(measured)]
    ctx.figure(run, "preset_code", code, 0)
    ctx.figure(run, "vctrl_preset_v", vctrl, 4)
    ctx.figure(run, "free_runs", len(measured), 0)
    fast = 100 * (freq / (n * FREF) - 1)
    ctx.figure(run, "start_fast_pct", fast, 2)
    if fast > 5:
        ctx.note(run, f"the ring starts {fast:.1f}% fast, over the 5% the search should give; "
                      "the band chosen at mid-compliance lies that far above N f_ref")
    return code, vctrl, points


def lock_voltage(ctx, library, ring, band, nsel, points, kappa_mid, slows_with_vctrl, run):
    """VCTRL where the free-running core deck runs at N f_ref: three free runs side by side about
    the estimate from the ring's gain at mid-compliance, and a line through them."""
    target = (12 + nsel) * FREF
    v_near, f_near = min(points, key=lambda point: abs(point[1] - target))
    estimate = v_near + (1 if slows_with_vctrl else -1) * (f_near - target) / (kappa_mid * f_near)
    voltages = [estimate + step for step in (-0.004, 0.0, 0.004)]
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = [pool.submit(free_run, ctx, library, ring, band, nsel, vctrl, f"free_{run}_{index}")
                for index, vctrl in enumerate(voltages)]
        fresh = [(vctrl, future.result()) for vctrl, future in zip(voltages, runs)]
    slope, intercept = np.polyfit([v for v, _ in fresh], [f for _, f in fresh], 1)
    if slope == 0 or (slope < 0) != slows_with_vctrl:
        fail(f"{run}: the free runs about {estimate:.4f} V do not follow the ring's gain")
    v_lock = (target - intercept) / slope
    index = min(range(3), key=lambda i: abs(fresh[i][0] - v_lock))
    if abs(v_lock - estimate) > 0.012:
        ctx.note(run, f"the lock point {v_lock:.4f} V lies outside the three free runs about {estimate:.4f} V")
    return v_lock, fresh[index], points + fresh


def first_error(ctx, library, ring, band, nsel, vctrl, name):
    """Errors in the window after the aligned one, started as the lock run starts but with the pump off.

    Returns the detector's error (REFW against FBW), where the loop settles, the error at the mux
    inputs (REFD against x3), and VCTRL as the ring runs between the two windows. VCTRL is not held:
    the ring's start from its kick and its stop in the aligned window move it by several millivolts
    through the stages' gate capacitance, and the lock run sees the same.
    """
    t_stop = T_FIRST_REF + 1 / FREF + 2e-9
    deck = core_deck(ctx, library, ring, band, nsel, acq=0, cp_en=0, t_stop=t_stop, t_inject=T_INJECT,
                     preset_code=None, v_start=vctrl, hold_vctrl=False, hold=0,
                     saves=LOOP_SAVES[:6] + ["v(xcore.refw)", "v(xcore.fbw)"], data=f"{name}.dat")
    ngspice(deck, name, ctx.workdir)
    table = measure.read_table(ctx.workdir / f"{name}.dat")
    t = table["time"]
    t_open = measure.crossings(t, table["v(xcore.sel)"], ctx.vdd / 2, "rise")
    t_close = measure.crossings(t, table["v(xcore.sel)"], ctx.vdd / 2, "fall")
    if t_open.size < 2:
        fail(f"{name}: {t_open.size} windows opened, the aligned one and the next are needed")
    t_close = t_close[t_close > t_open[0]]
    mux = measure.window_errors(
        measure.crossings(t, table["v(xcore.refdp)"] - table["v(xcore.refdn)"], 0.0, "rise"),
        measure.crossings(t, table["v(xcore.x3p)"] - table["v(xcore.x3n)"], 0.0, "rise"),
        t_open, t_close)
    detector = measure.window_errors(
        measure.crossings(t, table["v(xcore.refw)"], ctx.vdd / 2, "rise"),
        measure.crossings(t, table["v(xcore.fbw)"], ctx.vdd / 2, "rise"),
        t_open, t_close + measure.DETECTOR_LATE)
    if detector.size < 2 or not np.isfinite(detector[1]):
        fail(f"{name}: the window after the aligned one has no detector error")
    try:
        running = measure.time_mean(t, table["v(vctrl)"], t_close[0] + 1e-9, t_open[1])
    except ValueError as problem:
        fail(f"{name}: VCTRL between the aligned window and the next one not measured: {problem}")
    return detector[1], (mux[1] if mux.size > 1 else np.nan), running


def lock_start(ctx, library, ring, band, nsel, v_free, kappa, slows_with_vctrl, run):
    """Starting VCTRL whose first window after the aligned one has no error at the detector, from
    the free-running lock point. The loop settles where the detector's error is zero, which lies
    40 ps or more from the mux inputs' zero, so the line is fitted through the detector's errors.
    The ring under injection need not run as it runs free at the same VCTRL, so three starts about
    the estimate run side by side and a line through their first errors gives the start. Also
    returns VCTRL as the ring runs from that start, on the line through the three decks' own, which
    is where the reference copies' VCTRLR must start for the lock deck to start settled.
    """
    gain = (1 if slows_with_vctrl else -1) * kappa / FREF
    step = 0.006
    voltages = [min(max(v_free + offset, 0.2), ctx.vdd - 0.2) for offset in (-step, 0.0, step)]
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = [pool.submit(first_error, ctx, library, ring, band, nsel, vctrl, f"first_{run}_{index}")
                for index, vctrl in enumerate(voltages)]
        points = [(vctrl, *future.result()) for vctrl, future in zip(voltages, runs)]
    for vctrl, error, mux, running in points:
        ctx.note(run, f"first error {error * 1e12:+.1f} ps at the detector ({mux * 1e12:+.1f} ps at the mux "
                      f"inputs) from VCTRL {vctrl:.5f} V at the start, running at {running:.5f} V "
                      f"(core deck, pump off, {ctx.corner})")
    drop = np.polyfit([v for v, *_ in points], [r for *_, r in points], 1)
    points = [(vctrl, error) for vctrl, error, *_ in points]
    slope, intercept = np.polyfit([v for v, _ in points], [e for _, e in points], 1)
    if slope == 0 or (slope > 0) != (gain > 0):
        best = min(points, key=lambda point: abs(point[1]))
        ctx.note(run, "the three first errors do not follow the ring's gain; the lock run starts from the "
                      "nearest of them")
        return best[0], best, gain, float(np.polyval(drop, best[0]))
    vctrl = min(max(-intercept / slope, voltages[0] - step), voltages[-1] + step)
    running = float(np.polyval(drop, vctrl))
    ctx.note(run, f"lock run started from {vctrl:.5f} V, on the line through the three first errors at the "
                  f"detector, with VCTRLR at {running:.5f} V, where VCTRL runs from that start")
    return vctrl, min(points, key=lambda point: abs(point[1])), slope, running


def cp_deck(ctx, library, ring, band, tail, up=0, dn=0, cp_en=0, preset_code=None):
    ports = ports_of(pathlib.Path(library).read_text(), "cp")
    levels = {f"b{bit}": band >> bit & 1 for bit in range(4)}
    levels.update({f"trim{bit}": 0 for bit in range(6)})
    levels.update(preset_levels(ports, preset_code)[0])
    levels.update({"cp_en": cp_en, "los": 0, "up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn})
    lines = [preamble(ctx.env, library, ring), "vdd vdd 0 {vdd}", "xbias 0 ibn ibp vdd 0 bias"]
    nets = {"IB": "ibp", "VCTRL": "vctrl", "VDD": "vdd", "VSS": "0"}
    for port in ports:
        if port in nets:
            continue
        if port.lower() not in levels:
            fail(f"no level for the pump's input {port}")
        lines.append(f"v{port.lower()} {port.lower()} 0 {ctx.vdd if levels[port.lower()] else 0}")
    lines.append("xcp " + " ".join(nets.get(port, port.lower()) for port in ports) + " cp")
    return "\n".join(lines + tail + [".endc", ".end", ""])


def pump_at(ctx, library, ring, band, vctrl, tag):
    """Pump currents up and down with VCTRL held at the lock point, and the loop capacitance."""
    currents = []
    for name, up, dn in (("up", 1, 0), ("dn", 0, 1)):
        tail = [f"vforce vctrl 0 {vctrl}", *CONTROL, "op", "let ipump = i(vforce)", "echo pump_current $&ipump"]
        deck = f"pump_{name}_{tag}"
        text = ngspice(cp_deck(ctx, library, ring, band, tail, up=up, dn=dn, cp_en=1), deck, ctx.workdir)
        match = re.search(r"^pump_current ([-+0-9.eE]+)", text, re.MULTILINE)
        if not match:
            fail(f"{deck}: no current printed")
        currents.append(abs(float(match.group(1))))

    # capacitance: pump off, a known 10 uA into VCTRL, across the lock point
    v_from = vctrl - 0.03
    tail = ["iramp 0 vctrl 10u", f".ic v(vctrl)={v_from}", *CONTROL, "set wr_singlescale", "set wr_vecnames",
            "tran 1n 80n 0 1n", f"wrdata ramp_{tag}.dat v(vctrl)"]
    ngspice(cp_deck(ctx, library, ring, band, tail), f"pump_ramp_{tag}", ctx.workdir)
    table = measure.read_table(ctx.workdir / f"ramp_{tag}.dat")
    t, v = table["time"], table["v(vctrl)"]
    early, late = t.searchsorted(10e-9), t.searchsorted(70e-9)
    return currents[0], currents[1], 10e-6 * (t[late] - t[early]) / (v[late] - v[early])


def predicted_alpha(ctx, library, ring, band, vctrl, kappa, run):
    """alpha = kappa Icp / (C f_ref) at vctrl: the pump where it sits, and C as the pump's own
    capacitor plus the six stages' gates at that voltage and band."""
    icp_up, icp_dn, c_loop = pump_at(ctx, library, ring, band, vctrl, run)
    icp = icp_up if ctx.slows_with_vctrl else icp_dn
    try:
        _, c_stages = blocks.ring_runs(ctx.env, library, ring, [(band, vctrl, None, None)], f"stage_load_{run}",
                                       ctx.workdir, load=True)[0]
    except blocks.CharacterisationError as problem:
        fail(f"stage_load_{run}: {problem}")
    if not c_stages > 0:
        fail(f"stage_load_{run}: the stages' load on VCTRL is {c_stages * 1e12:.3f} pF, not positive")
    ctx.figure(run, "kappa_lock_per_v", kappa, 4)
    ctx.figure(run, "icp_up_ua", icp_up * 1e6, 2)
    ctx.figure(run, "icp_dn_ua", icp_dn * 1e6, 2)
    ctx.figure(run, "c_loop_pf", c_loop * 1e12, 3)
    ctx.figure(run, "c_stages_pf", c_stages * 1e12, 3)
    ctx.measured(run, "alpha_predicted", lambda: measure.loop_alpha(kappa, icp, c_loop + c_stages, FREF), 4)


# a loop run: injection from the aligned window on
LOOP_SAVES = ["v(xcore.x3p)", "v(xcore.x3n)", "v(xcore.refdp)", "v(xcore.refdn)", "v(xcore.sel)",
              "v(vctrl)", "v(clk_out)", "i(vdd)", "v(vdd)"]

# the mux output, x1, the detector's inputs, the detector's delayed window end and the reference pin
OUTPUT_SAVES = ["v(xcore.xring.mp)", "v(xcore.xring.mn)", "v(xcore.x1p)", "v(xcore.x1n)", "v(xcore.refw)",
                "v(xcore.fbw)", "v(ref_in)", "v(xcore.xpfd.winx)", "v(sign)"]

# The nodes that settle over many reference periods: the reference copies' VCTRLR (about 100 ns)
# and the corrector's integrator and average. A deck that starts them where the loop runs judges
# no start transient.
SLOW_NODES = ["v(xcore.vctrlr)", "v(xcore.xdcc.vc)", "v(xcore.xdcc.avg)"]

# SIGN is read this long after each window's SEL falls, past the detector's late edges
SIGN_SETTLE = 3e-9


def loop_run(ctx, library, ring, band, nsel, run, *, acq, preset_code, v_start, trim=0, hold=1,
             periods=None, slow=None, schedule=None, extra_saves=()):
    t_stop = T_FIRST_REF + (periods or PERIODS[run]) / FREF + 6e-9
    deck = core_deck(ctx, library, ring, band, nsel, acq=acq, cp_en=1, t_stop=t_stop,
                     t_inject=T_INJECT, preset_code=preset_code, v_start=v_start, hold_vctrl=False,
                     saves=LOOP_SAVES + OUTPUT_SAVES + SLOW_NODES + list(extra_saves), data=f"{run}.dat",
                     trim=trim, hold=hold, slow=slow, schedule=schedule)
    ngspice(deck, run, ctx.workdir)
    table = measure.read_table(ctx.workdir / f"{run}.dat")
    wave = loop_wave(ctx, table, run, t_stop)
    wave["trim"] = trim
    wave["table"] = table
    return wave


def loop_wave(ctx, table, run, t_stop):
    """A loop deck's windows, errors at the mux inputs, the mux output and the detector, the
    detector's end margin, the slow nodes' ends and SIGN once a window."""
    t = table["time"]
    wave = {
        "t": t,
        "x3": table["v(xcore.x3p)"] - table["v(xcore.x3n)"],
        "refd": table["v(xcore.refdp)"] - table["v(xcore.refdn)"],
        "sel": table["v(xcore.sel)"],
        "vctrl": table["v(vctrl)"],
        "clk_out": table["v(clk_out)"],
        "i_vdd": table["i(vdd)"],
        "v_vdd": table["v(vdd)"],
        "t_stop": t_stop,
    }
    t_fb = measure.crossings(t, wave["x3"], 0.0, "rise")
    t_ref = measure.crossings(t, wave["refd"], 0.0, "rise")
    t_open = measure.crossings(t, wave["sel"], ctx.vdd / 2, "rise")
    t_close = measure.crossings(t, wave["sel"], ctx.vdd / 2, "fall")
    if t_open.size == 0:
        fail(f"{run}: no window opened")
    t_close = t_close[t_close > t_open[0]]
    wave.update(t_fb=t_fb, t_open=t_open,
                errors=measure.window_errors(t_ref, t_fb, t_open, t_close))
    ctx.figure(run, "windows", len(wave["errors"]), 0)

    # error at the mux output and the detector's own view of it
    out = table["v(xcore.xring.mp)"] - table["v(xcore.xring.mn)"]
    t_refw = measure.crossings(t, table["v(xcore.refw)"], ctx.vdd / 2, "rise")
    t_fbw = measure.crossings(t, table["v(xcore.fbw)"], ctx.vdd / 2, "rise")
    try:
        rises = measure.band_rises(t, out, -ctx.vdd / 4, ctx.vdd / 4)
        wave["mux_rises"] = rises
        wave["x1_rises"] = measure.crossings(t, table["v(xcore.x1p)"] - table["v(xcore.x1n)"], 0.0, "rise")
        wave["ref_falls"] = measure.crossings(t, table["v(ref_in)"], ctx.vdd / 2, "fall")
        wave["output_errors"] = measure.output_errors(rises, t_open, t_close)
        wave["detector_errors"] = measure.window_errors(t_refw, t_fbw, t_open, t_close + measure.DETECTOR_LATE)
    except ValueError as problem:
        fail(f"{run}: output or detector error not measured: {problem}")

    # how long the detector's window stays open after its later edge, since WINX falling
    # before it would cut the earlier edge's pulse short
    t_winx = measure.crossings(t, table["v(xcore.xpfd.winx)"], ctx.vdd / 2, "fall")
    margins = []
    for opened, closed in zip(t_open[1:], t_close[1:]):
        refw = t_refw[(t_refw >= opened) & (t_refw <= closed + measure.DETECTOR_LATE)]
        fbw = t_fbw[(t_fbw >= opened) & (t_fbw <= closed + measure.DETECTOR_LATE)]
        ends = t_winx[t_winx > closed]
        if refw.size and fbw.size and ends.size:
            margins.append(ends[0] - max(refw[0], fbw[0]))
    if margins:
        ctx.figure(run, "detector_end_margin_ps", min(margins) * 1e12, 1)

    # VCTRL and the slow nodes where the deck ends, over its last five reference periods
    try:
        wave["end"] = {node: measure.time_mean(t, table[node], t_open[-1] - 5 / FREF, t_open[-1])
                       for node in ["v(vctrl)", *SLOW_NODES]}
    except ValueError as problem:
        fail(f"{run}: the slow nodes' ends not measured: {problem}")

    # SIGN as the logic samples it once a window: settled well after the window's last edge
    sign = table["v(sign)"]
    wave["signs"] = np.array([np.interp(closed + SIGN_SETTLE, t, sign) > ctx.vdd / 2
                              for closed in t_close if closed + SIGN_SETTLE < t[-1]], dtype=int)
    return wave


def window_figures(ctx, run, wave, slows_with_vctrl, n, settled=0.0):
    errors, t_open = wave["errors"], wave["t_open"]
    if len(errors) < 2:
        ctx.note(run, f"only {len(errors)} windows closed")
        return
    ctx.figure(run, "aligned_wait_ps", -errors[0] * 1e12, 1)

    # ring edges between the windows after the aligned one
    counts = measure.window_edge_counts(wave["t_fb"], t_open[1:])
    ctx.figure(run, "ring_edges_min", counts.min(), 0)
    ctx.figure(run, "ring_edges_max", counts.max(), 0)
    if np.any(counts != n):
        ctx.note(run, f"windows without exactly N = {n} ring edges: {counts.tolist()}")

    # The pump's correction in each window against the sign of the error. A settled run is judged
    # about its own settled error, since the detector's zero need not be the mux's.
    vctrl_open = np.interp(t_open, wave["t"], wave["vctrl"])
    judged = wrong = 0
    for k in range(1, min(len(errors), len(t_open) - 1)):
        offset = errors[k] - settled
        if not np.isfinite(offset) or abs(offset) < 10e-12:
            continue
        step = vctrl_open[k + 1] - vctrl_open[k]
        wanted = -np.sign(offset) if slows_with_vctrl else np.sign(offset)
        judged += 1
        wrong += np.sign(step) != wanted
    if judged:
        ctx.figure(run, "wrong_corrections", wrong, 0)
    else:
        ctx.note(run, "correction sign not judged: no window with an error of 10 ps or more")


def write_lock_csv(path, runs):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "k", "t_us", "e_ps", "vctrl_v"])
        for run, wave in runs:
            for k, (opened, e) in enumerate(zip(wave["t_open"], wave["errors"])):
                if k > 0 and np.isfinite(e):
                    writer.writerow([run, k, f"{opened * 1e6:.5f}", f"{e * 1e12:.2f}",
                                     f"{np.interp(opened, wave['t'], wave['vctrl']):.4f}"])


def start_branch(ctx, transistors, ring, bands, nsel, slows_with_vctrl):
    run = f"start_n{12 + nsel}"
    band = bands[12 + nsel]
    code, vctrl, points = search_code(ctx, transistors, ring, band, nsel, run)
    if nsel == 6:
        start_alpha_predicted(ctx, transistors, ring, band, 12 + nsel, points, run)

    # the lock run is at the end of the longest chain, so it takes its slot first
    LOCK_STARTED.wait()
    wave = loop_run(ctx, transistors, ring, band, nsel, run, acq=1, preset_code=code, v_start=vctrl)
    n = 12 + nsel
    window_figures(ctx, run, wave, slows_with_vctrl, n)
    for k, e in enumerate(wave["errors"][1:], start=1):
        if np.isfinite(e):
            ctx.figure(run, f"e_ps_{k:02d}", e * 1e12, 1)
    if len(wave["errors"]) > 1:
        ctx.figure(run, "start_error_ps", wave["errors"][1] * 1e12, 1)
    ctx.measured(run, "min_pulse_pct", lambda: measure.min_pulse_pct(
        wave["t"], wave["clk_out"], ctx.vdd / 2, 1 / (n * FREF), T_INJECT))
    if nsel == 6:
        errors = wave["errors"][1:]
        ctx.measured(run, "alpha_start", lambda: measure.decay_alpha(errors[np.isfinite(errors)], 20e-12), 4)
    return wave


def start_alpha_predicted(ctx, library, ring, band, n, points, run):
    """alpha predicted where the start run ends up: the lock voltage on the line through the
    search's two free runs nearest N f_ref, with kappa from the same line."""
    target = n * FREF
    near = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    if len(near) < 2 or near[0][0] == near[1][0]:
        fail(f"{run}: fewer than two free runs to predict alpha from")
    slope, intercept = np.polyfit([v for v, _ in near], [f for _, f in near], 1)
    if slope == 0:
        fail(f"{run}: the free runs give no tuning slope")
    v_lock = (target - intercept) / slope
    ctx.figure(run, "vctrl_lock_v", v_lock, 4)
    predicted_alpha(ctx, library, ring, band, v_lock, abs(slope) / target, run)


def lock_branch(ctx, transistors, ring, bands, kappa_mid, slows_with_vctrl, pool):
    try:
        return lock_runs(ctx, transistors, ring, bands, kappa_mid, slows_with_vctrl, pool)
    finally:
        LOCK_STARTED.set()


def lock_runs(ctx, transistors, ring, bands, kappa_mid, slows_with_vctrl, pool):
    nsel = N_LOCK - 12
    band = bands[N_LOCK]
    _, _, points = search_code(ctx, transistors, ring, band, nsel, "lock")
    v_lock, (v_point, _), points = lock_voltage(ctx, transistors, ring, band, nsel, points,
                                                   kappa_mid, slows_with_vctrl, "lock")
    f_lock = N_LOCK * FREF
    ctx.figure("lock", "vctrl_free_v", v_lock, 4)
    curve = spread_points(points, v_point, 0.003)
    if len(curve) < 2:
        fail("lock: fewer than two points 3 mV apart on the ring's curve")
    near = [point for point in curve if abs(point[0] - v_lock) <= 0.03] or curve
    near = near if len(near) >= 2 else sorted(curve, key=lambda point: abs(point[0] - v_lock))[:2]
    kappa = abs(np.polyfit([v for v, _ in near], [f for _, f in near], 1)[0]) / f_lock

    v_start, (_, error), slope, running = lock_start(ctx, transistors, ring, band, nsel, v_lock, kappa,
                                                     slows_with_vctrl, "lock")
    ctx.figure("lock", "vctrl_lock_v", v_start, 4)
    ctx.figure("lock", "vctrl_running_v", running, 4)
    ctx.figure("lock", "nearest_first_error_ps", error * 1e12, 1)
    params = model_params(ctx, band)
    if isinstance(params, Exception):
        fail(f"lock: the trim search's first codes need the model's parameters: {params}")
    try:
        offset = model.untrimmed_offset(params, band, v_start)
    except (KeyError, model.ModelError) as problem:
        fail(f"lock: the model's untrimmed offset at band {band}, {v_start:.4f} V not computed: {problem}")
    return trim_search(ctx, transistors, ring, band, nsel, v_start, slope, kappa, running, offset)


# The trim as thorn_trim runs it once LOCKED: the majority of SIGN over 16 periods moves the code
# one step against it (more than 8 ones, REF leading, steps down; fewer steps up; 8 holds), so
# the code comes to rest where the majority turns, stepping between the two codes either side.
TRIM_PERIODS = 16
# rounds of two decks side by side that the search may run past the first; each round is a whole
# lock deck long on the bench's longest chain, so none is run and the rows are judged on the first
TRIM_EXTRA = 0
# A deck's SIGN majority counts only where the output's error over those 16 windows moves less
# than this a window. A settled deck still swings about 1 ps over 8 to 10 windows (VCTRL against
# the copies' VCTRLR), which moves it 0.12 to 0.15 ps a window; a deck still carrying its start
# moved 0.4 to 0.9 ps a window.
SETTLED_SLOPE = 0.25e-12
# One code has moved the detector by 0.70 to 0.79 of the shift that the DAC's current predicts at
# every corner run so far, so the first prediction takes three quarters of it.
DETECTOR_SHARE = 0.75


def trim_deck_name(code):
    return "lock" if code == 0 else f"lock_t{'p' if code > 0 else 'm'}{abs(code)}"


def trim_step(signs):
    """thorn_trim's decision on the last 16 SIGN samples: +1 up, -1 down, 0 hold; and the ones."""
    if signs.size < TRIM_PERIODS:
        fail(f"{signs.size} SIGN samples, fewer than the {TRIM_PERIODS} a trim decision takes")
    ones = int(signs[-TRIM_PERIODS:].sum())
    half = TRIM_PERIODS // 2
    return (-1 if ones > half else 1 if ones < half else 0), ones


def trim_shifts(ctx, library, ring, band, vctrl):
    """The settled detector error each TRIM code adds to code 0's: the trim DAC's current at every
    code with VCTRL at the lock point, against code 0's, over a reference period, divided by the
    pump's mean current. A positive code slows the ring, so the loop settles with the ring later.
    The DAC is binary, so its steps are not all one size (the carry from -1 to 0 is the largest)."""
    tail = [f"vforce vctrl 0 {vctrl}", *CONTROL]
    labels = []

    # each current is echoed after the last analysis, since ngspice's notes during an operating
    # point can land inside a line echoed between analyses; a set variable outlives its plot
    def op(label):
        labels.append(label)
        return ["op", "let current = i(vforce)", f"set current_{label} = $&current"]

    for code in range(-32, 32):
        tail += [f"alter v{pin} dc = {ctx.vdd if level else 0}" for pin, level in trim_levels(code).items()]
        tail += op(f"c{code & 63}")
    tail += [f"alter v{pin} dc = 0" for pin in trim_levels(0)]
    tail += [f"alter vup dc = {ctx.vdd}", "alter vupb dc = 0", *op("up")]
    tail += ["alter vup dc = 0", f"alter vupb dc = {ctx.vdd}", f"alter vdn dc = {ctx.vdd}", "alter vdnb dc = 0",
             *op("dn")]
    tail += [f"echo trim_current_{label} $current_{label}" for label in labels]
    text = ngspice(cp_deck(ctx, library, ring, band, tail, cp_en=1), "trim_dac_lock", ctx.workdir)

    def current(label):
        match = re.search(rf"^trim_current_{label} ([-+0-9.eE]+)", text, re.MULTILINE)
        if not match:
            fail(f"trim_dac_lock: no current printed for {label}")
        return float(match.group(1))

    codes = {code: current(f"c{code & 63}") for code in range(-32, 32)}
    pump = 0.5 * (abs(current("up") - codes[0]) + abs(current("dn") - codes[0]))
    if not pump > 0:
        fail("trim_dac_lock: the pump gives no current")
    shifts = {code: (codes[code] - codes[0]) / FREF / pump for code in codes}
    if any(shifts[code + 1] <= shifts[code] for code in range(-32, 31)):
        ctx.note("trim", "the trim DAC's current does not rise with every code at the lock point")
    ctx.figure("trim", "trim_step_na", (codes[1] - codes[0]) * 1e9, 3)
    ctx.figure("trim", "trim_carry_na", (codes[0] - codes[-1]) * 1e9, 3)
    return shifts


def trim_search(ctx, transistors, ring, band, nsel, v_start, slope, kappa, running, offset):
    """The TRIM code at which SIGN's majority turns on this core, and lock decks at it.

    Each deck is the lock run at one code with HOLD low, as LOCKED leaves it, started where that
    code's loop settles: the detector's error moves by the DAC's predicted shift, and the first
    window's error moves with the starting VCTRL along the line of the three first errors.
    thorn_trim steps one code a decision from 0 and rests where the majority turns. Where TRIM 0
    settles is the model's untrimmed offset at this corner (offset: a window's charge and a period
    of the pump's idle current cancel), so the first round runs the two codes between which that
    offset and the DAC's shifts put the turn, side by side, with SIGN's threshold at the detector's
    zero; no deck runs code 0 first. A code's majority counts only where its deck's output error
    has stopped moving (SETTLED_SLOPE).
    """
    waves, steps = {}, {}
    shifts = {}
    # the settled detector error as offset + scale * shift: TRIM 0 at the model's untrimmed offset,
    # and each later round where the decks run so far put its code
    fit = [offset, DETECTOR_SHARE]

    def deck(code):
        predicted = fit[0] + fit[1] * shifts[code]
        start = v_start + predicted / slope
        if 0 in waves and code != 0:
            # a later round, from code 0's end where code 0 has run
            slow = {node: value for node, value in waves[0]["end"].items() if node in SLOW_NODES}
            slow["v(xcore.vctrlr)"] = waves[0]["end"]["v(vctrl)"] + (predicted - fit[0]) / slope
        else:
            slow = {"v(xcore.vctrlr)": running + predicted / slope}
        wave = loop_run(ctx, transistors, ring, band, nsel, trim_deck_name(code), acq=0, preset_code=None,
                        v_start=start, trim=code, hold=0, periods=PERIODS["lock"], slow=slow)
        detector = wave["detector_errors"][1:]
        wave["detector_mean"] = float(np.nanmean(detector[-10:])) if detector.size else np.nan
        try:
            wave["judged_slope"] = measure.window_slope(wave["output_errors"][1:], TRIM_PERIODS)
        except ValueError as problem:
            ctx.note("trim", f"code {code:+d}: the output's error over the judged windows not measured: {problem}")
            wave["judged_slope"] = np.nan
        wave["settled"] = bool(abs(wave["judged_slope"]) < SETTLED_SLOPE)
        waves[code] = wave
        steps[code] = trim_step(wave["signs"])
        wave["sign_ones"] = steps[code][1]
        return code

    # the DAC first, since each deck starts where its code settles
    with ThreadPoolExecutor(max_workers=1) as side:
        alpha = side.submit(predicted_alpha, ctx, transistors, ring, band, v_start, kappa, "lock")
        shifts.update(trim_shifts(ctx, transistors, ring, band, v_start))
        ctx.figure("trim", "trim_lsb_predicted_ps", shifts[1] * 1e12, 2)
        ctx.figure("trim", "untrimmed_offset_predicted_ps", offset * 1e12, 1)
        first = first_codes({code: fit[0] + fit[1] * shifts[code] for code in shifts})
        with ThreadPoolExecutor(max_workers=len(first)) as decks:
            list(decks.map(deck, first))
        alpha.result()

    extra = 0
    accepted = True
    while True:
        pair = trim_pair(steps, {code: wave["settled"] for code, wave in waves.items()})
        if pair is not None:
            accepted = len(pair) == 2 or steps[pair[0]][0] == 0
            break
        following = []
        if extra < TRIM_EXTRA:
            fit[:] = settled_line(waves, shifts)
            following = next_codes(waves, steps, {code: fit[0] + fit[1] * shifts[code] for code in shifts})
        if not following:
            accepted = False
            up = [code for code, (step, _) in steps.items() if step > 0]
            down = [code for code, (step, _) in steps.items() if step < 0]
            if up and down and max(up) < min(down):
                # the turn lies between codes run, and the logic rests somewhere between them
                pair = (max(up), min(down))
                judged = f"at the worse of codes {pair[0]:+d} and {pair[1]:+d}, between which the turn lies"
            elif up or down:
                pair = (max(up) if not down else min(down),)
                judged = f"at code {pair[0]:+d}, the last one toward the turn, from which the logic would step on"
            else:
                pair = (min(steps, key=abs),)
                judged = f"at code {pair[0]:+d}, where the logic holds though its deck has not settled"
            ctx.note("trim", f"no two neighbouring codes run with settled decks gave SIGN majorities of opposite "
                             f"sense within the {len(steps)} codes run; the rows are judged {judged}")
            break
        with ThreadPoolExecutor(max_workers=len(following)) as decks:
            list(decks.map(deck, following))
        extra += 1

    if len(steps) > 1 and all(np.isfinite(waves[code]["detector_mean"]) for code in (min(steps), max(steps))):
        span = max(steps) - min(steps)
        ctx.figure("trim", "trim_lsb_measured_ps",
                   (waves[max(steps)]["detector_mean"] - waves[min(steps)]["detector_mean"]) / span * 1e12, 2)
    ctx.figure("trim", "trim_turn_found", int(accepted), 0)
    for code in sorted(steps):
        step, ones = steps[code]
        ctx.note("trim", f"code {code:+d}: SIGN high in {ones} of the last {TRIM_PERIODS} windows, so the logic "
                         f"{'steps up' if step > 0 else 'steps down' if step < 0 else 'holds'}; detector error "
                         f"{waves[code]['detector_mean'] * 1e12:+.1f} ps over the last 10; output error moving "
                         f"{waves[code]['judged_slope'] * 1e12:+.3f} ps a window over the judged windows"
                         f"{'' if waves[code]['settled'] else ', not settled'} (deck {trim_deck_name(code)})")
    ctx.note("trim", f"the decks ran codes {', '.join(f'{code:+d}' for code in sorted(steps))}: the two codes "
                     "between which the model's untrimmed offset and the DAC's shift at each code put the turn, "
                     "side by side, each started where it is predicted to settle")
    return waves, pair, accepted


def first_codes(predicted):
    """The two codes between which the predicted settled detector error crosses SIGN's threshold,
    taken at the detector's zero before any deck has run; the end codes where it lies past them."""
    line = [predicted[code] for code in range(-32, 32)]
    if not np.all(np.diff(line) > 0):
        fail("the trim DAC's predicted shift does not rise with every code")
    turn = float(np.interp(0.0, line, np.arange(-32, 32)))
    low = min(max(int(np.floor(turn)), -32), 30)
    return [low, low + 1]


def settled_line(waves, shifts):
    """Settled detector error against the DAC's shift over the decks run: offset and scale. The
    scale is the detector's charge slope against the pump's current; with one deck it is taken as
    DETECTOR_SHARE, and a fitted scale that is not positive is not used."""
    points = [(shifts[code], waves[code]["detector_mean"]) for code in waves
              if np.isfinite(waves[code]["detector_mean"])]
    if not points:
        return [0.0, DETECTOR_SHARE]
    if len({shift for shift, _ in points}) > 1:
        scale, offset = np.polyfit([shift for shift, _ in points], [error for _, error in points], 1)
        if scale > 0:
            return [float(offset), float(scale)]
    return [float(np.mean([error - DETECTOR_SHARE * shift for shift, error in points])), DETECTOR_SHARE]


def next_codes(waves, steps, predicted):
    """Two codes for one more round, about the code where the predicted settled detector
    error (settled_line) reaches SIGN's threshold. The threshold lies above every error that gave
    SIGN 0 and below every error that gave 1; it is taken at the detector's zero where they allow
    that, else at the nearest error they allow, and midway where the two overlap. Where
    codes on both sides of the turn have run, the two codes between them nearest that point;
    otherwise the code nearest it and the next one onward."""
    up = sorted(code for code, (step, _) in steps.items() if step > 0)
    down = sorted(code for code, (step, _) in steps.items() if step < 0)
    onward = 1 if not down else -1
    frontier = up[-1] if not down else down[0]
    low_ones, high_zeros = [], []
    for code in waves:
        detector = waves[code]["detector_errors"]
        signs = waves[code]["signs"]
        count = min(detector.size, signs.size)
        for error, sign in zip(detector[count - TRIM_PERIODS:count], signs[count - TRIM_PERIODS:count]):
            if np.isfinite(error):
                (low_ones if sign else high_zeros).append(error)
    # the detector's zero where the windows allow it, else the nearest error they allow
    below = max(high_zeros) if high_zeros else -np.inf
    above = min(low_ones) if low_ones else np.inf
    threshold = 0.5 * (below + above) if below >= above else float(np.clip(0.0, below, above))

    # the point between two codes where the predicted error crosses the threshold
    line = [predicted[code] for code in range(-32, 32)]
    turn = float(np.interp(threshold, line, np.arange(-32, 32))) if np.all(np.diff(line) > 0) \
        else frontier + onward
    if up and down:
        between = [code for code in range(up[-1] + 1, down[0]) if code not in steps]
        return sorted(sorted(between, key=lambda code: abs(code + 0.5 - turn))[:2])

    # the code nearest that point and the one past it: the detector's step has come out under
    # the DAC's prediction at every corner run (1.16 against 1.57 ps at ss), so the turn tends to
    # lie past the point; none on the near side of the codes run
    centre = int(round(turn))
    row = sorted((centre, centre + onward))
    shift = max(0, frontier + 1 - row[0]) if onward > 0 else min(0, frontier - 1 - row[-1])
    return [code + shift for code in row if -32 <= code + shift <= 31 and code + shift not in steps]


def trim_pair(steps, settled):
    """The code where the logic holds, or the two codes between which it steps, once known from
    settled decks: neighbours whose SIGN majorities have opposite sense."""
    steps = {code: value for code, value in steps.items() if settled[code]}
    held = [code for code, (step, _) in steps.items() if step == 0]
    if held:
        return (min(held, key=abs),)
    turns = [code for code, (step, _) in steps.items()
             if step > 0 and code + 1 in steps and steps[code + 1][0] < 0]
    if turns:
        low = min(turns, key=abs)
        return (low, low + 1)
    ends = [code for code, (step, _) in steps.items() if (code == 31 and step > 0) or (code == -32 and step < 0)]
    if ends:
        return (ends[0],)
    return None


def output_figures(ctx, run, wave):
    """The error the output carries, which the rows judge, and the detector's zero against it."""
    if "output_errors" not in wave:
        fail(f"{run}: no mux output saved, so the output's error is not measured")
    output = wave["output_errors"][1:]
    ctx.measured(run, "lock_error_ps", lambda: measure.lock_error(output, 10) * 1e12)
    ctx.measured(run, "window_rms_ps", lambda: measure.window_rms(output, 10) * 1e12)
    tail = output[-10:]
    if tail.size == 10 and np.all(np.isfinite(tail)):
        ctx.figure(run, "static_output_ps", float(np.mean(tail)) * 1e12, 1)
    ctx.measured(run, "detector_offset_ps", lambda: measure.detector_offset(
        wave["detector_errors"][1:], output, 10) * 1e12, 1)


def lock_figures(ctx, wave, slows_with_vctrl, run):
    errors = wave["errors"][1:]
    window_figures(ctx, run, wave, slows_with_vctrl, N_LOCK, float(np.nanmean(errors[-5:])))
    # the first error as the loop sees it, the detector's, on which the lock run's start is fitted
    detector = wave.get("detector_errors", np.array([]))[1:]
    if detector.size and np.isfinite(detector[0]):
        ctx.figure(run, "first_error_ps", detector[0] * 1e12, 1)
        ctx.note(run, "first_error_ps is the detector's error (REFW against FBW) in the first window after "
                      "the aligned one")
        if abs(detector[0]) >= 10e-12:
            ctx.note(run, "the first error is 10 ps or more, so the run does not start in lock")
    if errors.size and np.isfinite(errors[0]):
        ctx.figure(run, "first_mux_error_ps", errors[0] * 1e12, 1)
    output_figures(ctx, run, wave)
    ctx.figure(run, "trim_code", wave["trim"], 0)
    if np.isfinite(wave.get("judged_slope", np.nan)):
        ctx.figure(run, "judged_slope_ps", wave["judged_slope"] * 1e12, 3)
    if "sign_ones" in wave:
        ctx.figure(run, "sign_ones", wave["sign_ones"], 0)
        ctx.note(run, f"judged_slope_ps and sign_ones: the output error's least-squares slope a window and the "
                      f"windows with SIGN high, over the last {TRIM_PERIODS} windows, which the trim decision reads")
    ctx.note(run, f"TRIM is held at code {wave['trim']} through the deck, with HOLD low as LOCKED leaves it")
    tail = errors[-10:]
    if tail.size == 10 and np.all(np.isfinite(tail)):
        ctx.figure(run, "static_mux_ps", float(np.mean(tail)) * 1e12, 1)
    t_stop = wave["t_stop"]
    t_from = t_stop - 10 / FREF
    rises = measure.crossings(wave["t"], wave["clk_out"], ctx.vdd / 2, "rise")
    ctx.measured(run, "spur_dbc", lambda: measure.edge_spur_dbc(rises, FREF, t_from, t_stop))
    ctx.measured(run, "spur_mux_dbc", lambda: measure.edge_spur_dbc(wave["mux_rises"], FREF, t_from, t_stop))
    ctx.measured(run, "spur_x1_dbc", lambda: measure.edge_spur_dbc(wave["x1_rises"], FREF, t_from, t_stop))
    ctx.measured(run, "dj_pp_ps", lambda: measure.edge_pp_per_period(rises, FREF, t_from, t_stop) * 1e12, 1)
    ctx.measured(run, "vctrl_kick_mv", lambda: measure.excursion_after(
        wave["t"], wave["vctrl"], wave["ref_falls"], KICK_SPAN, t_from, t_stop) * 1e3, 3)

    # The ring's own stages ripple VCTRL at every ring edge, evenly through the period, so the
    # same measure away from REF's edges, and on VCTRL averaged over one ring period, tell that
    # ripple from a kick at the reference rate.
    ctx.measured(run, "vctrl_ripple_mv", lambda: measure.excursion_after(
        wave["t"], wave["vctrl"], wave["ref_falls"] + RIPPLE_DELAY, KICK_SPAN, t_from, t_stop) * 1e3, 3)
    ctx.measured(run, "vctrl_kick_avg_mv", lambda: measure.excursion_after(
        wave["t"], measure.running_mean(wave["t"], wave["vctrl"], 1 / (N_LOCK * FREF)), wave["ref_falls"],
        KICK_SPAN, t_from, t_stop) * 1e3, 3)
    return ctx.measured(run, "analog_power_mw", lambda: measure.mean_power(
        wave["t"], wave["v_vdd"], wave["i_vdd"], t_from, t_stop) * 1e3, 3)


def figure_of(lines, name):
    for line in lines:
        if line.startswith(f"{name} = "):
            return float(line.split("=", 1)[1])
    return None


def prefixed(lines, prefix):
    return [line if line.startswith("note:") else prefix + line for line in lines]


def trimmed_figures(ctx, waves, pair, accepted):
    """The lock run's figures at the trimmed code. Where the logic steps between two codes, or the
    turn lies between two codes run that are not neighbours (not accepted), the rows take the worse
    of the two: the deck with the larger lock error gives the run's figures, and the spur is the
    larger of the two decks'. Returns the code whose deck the run reports."""
    decks = {code: ctx.results.pop(f"lock@{code}") for code in waves}

    def lock_error(code):
        value = figure_of(decks[code], "lock_error_ps")
        return -np.inf if value is None else value

    chosen = max(pair, key=lock_error)
    lines = decks[chosen]
    if len(pair) == 2:
        other = pair[1] if chosen == pair[0] else pair[0]
        ctx.results["pair"] = prefixed(decks[other], "pair_")
        spurs = {code: figure_of(decks[code], "spur_dbc") for code in pair}
        if spurs[other] is not None and spurs[chosen] is not None and spurs[other] > spurs[chosen]:
            lines = [f"spur_dbc = {spurs[other]:.2f}" if line.startswith("spur_dbc = ") else line for line in lines]
            lines.append(f"note: spur_dbc is code {other:+d}'s, the larger of the two codes' "
                         f"({spurs[chosen]:.2f} dBc at code {chosen:+d})")
        rest = "steps between codes" if accepted else "rests somewhere between codes"
        lines.append(f"note: the logic {rest} {pair[0]:+d} and {pair[1]:+d}; the run's figures are "
                     f"code {chosen:+d}'s, whose lock error is the larger, and run pair gives code {other:+d}'s")
    ctx.results.setdefault("lock", []).extend(lines)
    if 0 in decks:
        ctx.results["untrimmed"] = prefixed(decks[0], "untrimmed_")
    trim = ctx.results.setdefault("trim", [])
    if len(pair) == 2:
        trim.insert(0, f"trim_code_pair = {other:d}")
    for name, code in (("untrimmed_output_ps", 0), ("trimmed_output_ps", chosen)):
        value = figure_of(decks.get(code, []), "static_output_ps")
        if value is not None:
            trim.append(f"{name} = {value:.1f}")
    return chosen


def model_params(ctx, band):
    """The model's parameters at this corner: the model bench's whole characterisation, committed
    as model/params_CORNER.txt by make params (its first line names the run). The model bench
    writes the same file in every sign-off run and row model_params_current holds the two equal,
    so the step response here reads what the corner's cells give without characterising them a
    second time. The step response reads the pump, the detector and the ring in the start run's
    band. A file that is missing or made at another supply or temperature leaves model_match
    unmeasured (a note, so the row fails), and the transistor runs' figures stand.
    """
    path = ROOT / "model" / f"params_{ctx.corner}.txt"
    try:
        params = model.read_params(path)
    except (OSError, ValueError) as problem:
        return ValueError(f"no model parameters for corner {ctx.corner}: {problem}")
    for name, value in (("vdd", ctx.vdd), ("temp_c", float(ctx.env["SIGNOFF_TEMP"]))):
        if name not in params or abs(params[name] - value) > 1e-9:
            return ValueError(f"{path.name} was made at {name} = {params.get(name)}, not {value}")
    return params


def model_comparison(ctx, wave, params, band):
    run = "start_n18"
    if isinstance(params, Exception):
        ctx.note(run, f"model_error_pct not measured: {params}")
        return
    errors = wave["errors"][1:]
    if errors.size < 3 or not np.all(np.isfinite(errors)):
        ctx.note(run, "model_error_pct not measured: the start run has fewer than 3 complete windows")
        return
    try:
        response = model.step_response(params, float(errors[0]), 6, int(errors.size), ctx.workdir / "model",
                                       band=band)
    except (model.ModelError, ValueError) as problem:
        ctx.note(run, f"model_error_pct not measured: the model's step response failed: {problem}")
        return
    for k, e in enumerate(response, start=1):
        ctx.figure(run, f"model_e_ps_{k:02d}", e * 1e12, 1)
    ctx.measured(run, "model_error_pct", lambda: measure.model_gap_pct(errors, response, 20e-12))


def measure_logic_power(ctx):
    """The logic's power at typical, from its own synthesis and OpenSTA, at the lock run's DIV."""
    try:
        watts, area, _ = logic_power.power_report(ctx.workdir / "logic_power", N_LOCK, FREF)
    except (logic_power.PowerError, OSError) as problem:
        fail(f"logic power: {problem}")
    ctx.figure("logic_power", "logic_area_um2", area, 0)
    ctx.figure("logic_power", "logic_power_mw", watts * 1e3, 3)
    return watts


RUN_TITLES = {
    "bands": "band choice, ring with its converters, transistors",
    "start_n18": "start run, transistors, N = 18, from the searched preset code through the aligned window",
    "start_n12": "start run, transistors, N = 12, from the searched preset code through the aligned window",
    "lock": "lock run, transistors, N = 16, LOCKED codes with HOLD low, TRIM at the code where SIGN's majority "
            "turns (run trim), from the lock VCTRL of the core deck",
    "trim": "trim search, transistors, N = 16: lock decks at TRIM codes about the predicted turn, HOLD low",
    "pair": "lock deck at the other code of the two the trim steps between, transistors, N = 16, HOLD low",
    "untrimmed": "lock deck at TRIM 0, transistors, N = 16, HOLD low",
    "logic_power": f"thorn_logic synthesised against {logic_power.LIBERTY}, OpenSTA report_power, REF 50 MHz, "
                   f"DIV at N = 16 as locked, data inputs at activity {logic_power.INPUT_ACTIVITY} a period",
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    env = environment()
    workdir = pathlib.Path(env["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)
    ctx = Context(env, workdir)
    problems = []

    try:
        transistors, ring = cell_library(env["SIGNOFF_NETLIST"], workdir)
        print(f"# run bands: {RUN_TITLES['bands']}, {ctx.corner}, schematic")
        band, f_band, kappa_mid, slows_with_vctrl = choose_band(env, transistors, ring, workdir)
        if not slows_with_vctrl:
            fail("the ring speeds up as VCTRL rises; the pump's polarity assumes the opposite")
        freqs = [ring_frequency(workdir / f"band_{code}.dat") for code in range(16)]
        ctx.band_freqs, ctx.kappa_mid, ctx.slows_with_vctrl = freqs, kappa_mid, slows_with_vctrl
        bands = {n: min(range(16), key=lambda code: abs(freqs[code] - n * FREF)) for n in (12, 16, 18)}
        for n, code in bands.items():
            ctx.figure("bands", f"band_n{n}", code, 0)
    except (BenchError, blocks.CharacterisationError) as problem:
        print(f"loop bench: {problem}", file=sys.stderr)
        sys.exit(1)

    # The power row is the typical corner's, so the logic's power is taken there alone, before
    # the long runs.
    logic_w = None
    if ctx.corner == "tt":
        try:
            logic_w = measure_logic_power(ctx)
        except BenchError as problem:
            problems.append(str(problem))

    # three ngspice processes at most, the long runs side by side
    with ThreadPoolExecutor(max_workers=7) as pool:
        start_18 = pool.submit(start_branch, ctx, transistors, ring, bands, 6, slows_with_vctrl)
        start_12 = pool.submit(start_branch, ctx, transistors, ring, bands, 0, slows_with_vctrl)
        params = pool.submit(model_params, ctx, bands[18])
        branch = pool.submit(lock_branch, ctx, transistors, ring, bands, kappa_mid,
                             slows_with_vctrl, pool)
        outcome = {}
        for name, future in (("start_n18", start_18), ("start_n12", start_12)):
            try:
                outcome[name] = future.result()
            except BenchError as problem:
                problems.append(str(problem))
        try:
            trimmed = branch.result()
        except BenchError as problem:
            problems.append(str(problem))
            trimmed = None

    analog_mw = None
    try:
        if trimmed is not None:
            waves, pair, accepted = trimmed
            powers = {code: lock_figures(ctx, wave, slows_with_vctrl, f"lock@{code}") for code, wave in waves.items()}
            chosen = trimmed_figures(ctx, waves, pair, accepted)
            outcome["lock"] = waves[chosen]
            analog_mw = powers[chosen]
        write_lock_csv(workdir / "lock.csv", [(name, outcome[name]) for name in ("start_n18", "lock")
                                              if name in outcome])
        if "start_n18" in outcome:
            model_comparison(ctx, outcome["start_n18"], params.result(), bands[18])
    except BenchError as problem:
        problems.append(str(problem))

    # the runt row takes the shorter pulse of the two start runs
    pulses = [float(line.split("=")[1]) for name in ("start_n18", "start_n12")
              for line in ctx.results.get(name, []) if line.startswith("min_pulse_pct =")]
    for run in ("bands", "start_n18", "start_n12", "lock", "trim", "pair", "untrimmed", "logic_power"):
        if run in ("pair", "untrimmed", "logic_power") and run not in ctx.results:
            continue
        corner_kind = "tt" if run == "logic_power" else f"{ctx.corner}, schematic"
        print(f"# run {run}: {RUN_TITLES[run]}, {corner_kind}")
        for line in ctx.results.get(run, []):
            if line.startswith("min_pulse_pct ="):
                line = line.replace("min_pulse_pct", f"min_pulse_pct_n{run[-2:]}", 1)
            print(line)
    if len(pulses) == 2:
        print("# min_pulse_pct: the shorter of the two start runs")
        print(f"min_pulse_pct = {min(pulses):.2f}")
    else:
        print("note: min_pulse_pct not printed: a start run gave no pulse figure")
    # The power row is the typical corner's: the lock run's supply power with CLK_OUT into 200 fF,
    # and the logic's from the typical Liberty.
    if ctx.corner == "tt":
        if analog_mw is None:
            print("note: power_mw is not printed because the lock run gave no analog power")
        elif logic_w is not None:
            print("# power_mw: analog_power_mw of the lock run (N = 16, 800 MHz, LOCKED codes, trimmed, "
                  "CLK_OUT into 200 fF) plus logic_power_mw")
            print(f"power_mw = {analog_mw + logic_w * 1e3:.3f}")

    # CPU time of each run; the rest are the short free runs and block decks
    print("# CPU time of each ngspice process, user and system")
    for run in ("start_n18", "start_n12", "lock"):
        if run in CPU_S:
            print(f"cpu_s_{run} = {CPU_S[run]:.0f}")
    trim_decks = [name for name in CPU_S if name.startswith("lock_t")]
    print(f"cpu_s_trim_decks = {sum(CPU_S[name] for name in trim_decks):.0f}")
    others = sum(cpu for name, cpu in CPU_S.items() if name not in PERIODS and name not in trim_decks)
    print(f"cpu_s_calibration = {others:.0f}")
    print("# all child processes, the model's characterisation and step response included")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s_total = {children.ru_utime + children.ru_stime:.0f}")
    for problem in problems:
        print(f"loop bench: {problem}", file=sys.stderr)
    if problems:
        sys.exit(1)


if __name__ == "__main__":
    main()
