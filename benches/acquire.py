#!/usr/bin/env python3
"""Acquisition on transistors: the core at N = 18 from the band and preset code that the search
picks on the core's own free runs, through the logic's ACQUIRE sequence until the error settles.
The kit's standard cells are their netlists extracted from the kit's layouts, with junction areas
and the cells' own wiring, since the window's close at ss depends on those cells' delays."""
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import loop  # noqa: E402
import measure  # noqa: E402
import numpy as np  # noqa: E402

FREF = loop.FREF
NSEL = 6
N = 12 + NSEL
M = loop.M_SEARCH
# the search's counts (thorn_search): a band is slow at M or less, M + 2 starts the ring fast
# enough, and a band above the last slow one that counts past M + 4 gives way to that one
FAST = M + 2
TOO_FAST = M + 4
# 36 periods: a pull-in from about -680 ps with alpha about 0.12 (ss) is near 25 ps by the 26th,
# where the last 10 periods that row lock's limit reads begin
PERIODS = 36
JUDGED = 10
# The sequencer enters LOCKED on the 32nd logic clock in a row with LDET low, LDET reaching it
# through two flops; the trim's first decision follows 16 periods into LOCKED.
LOCK_PERIODS = 32
SYNC_FLOPS = 2
TRIM_PERIODS = 16
# the logic's outputs change on its clock's falling edge (REF falling), a flop's delay after it
T_LOGIC = 0.3e-9
T_FIRST_FALL = loop.T_REF_DELAY + 0.5 / FREF
DECAY_FLOOR = 20e-12
RERUNS = 2


def ref_rise(k):
    """REF_IN's k-th rising edge at the source, k = 0 the first."""
    return loop.T_REF_DELAY + k / FREF


def free_count(ctx, library, ring, runs, band, code, voltages):
    """The search's count over M periods at a band and preset code, from the core deck's free run."""
    if (band, code) not in runs:
        frequency = loop.free_run(ctx, library, ring, band, NSEL, voltages[code], f"free_b{band}_code{code}")
        runs[band, code] = M * frequency / (N * FREF)
        ctx.note("search", f"band {band}, preset code {code} ({voltages[code]:.4f} V): ring {frequency / 1e6:.3f} MHz, "
                           f"count {runs[band, code]:.2f} over {M} (core deck, free run)")
    return runs[band, code]


def band_search(count):
    """thorn_search at the mid preset: successive approximation to the last band that counts M or
    less, then the nearer of it and the band above, stepping down to the lower band where the upper
    one counts past M + 4. Returns the band and the fallback (the upper band at mid, or None)."""
    band = 0
    for bit in (3, 2, 1, 0):
        if count(band | 1 << bit, 0) <= M:
            band |= 1 << bit
    if band == 15 or (band == 0 and count(0, 0) > M):
        return band, None
    low, high = count(band, 0), count(band + 1, 0)
    if high - M < M - low:
        return (band, band + 1) if high > TOO_FAST else (band + 1, None)
    return band, None


def preset_search(count, band):
    """thorn_search's binary steps for the lowest code 1 to 7 whose count reaches M + 2, from the
    band's count at mid. Returns the code, or None where no code reaches it."""
    if count(band, 0) >= FAST:
        return 0
    low, high = 1, 8
    while low < high:
        code = (low + high) // 2
        if count(band, code) >= FAST:
            high = code
        else:
            low = code + 1
    return None if high == 8 else high


def samples_at_rises(t, v, level, rises):
    return np.array([np.interp(edge, t, v) > level for edge in rises], dtype=int)


def locked_edge(ldet):
    """The logic clock at which the sequencer enters LOCKED, counted from 1 at its first rising
    edge in ACQUIRE, or None. ldet[j] is LDET sampled at that clock, ldet[0] the one before."""
    run = 0
    for j in range(1, len(ldet)):
        seen = ldet[max(j - SYNC_FLOPS, 0)]
        run = 0 if seen else run + 1
        if run == LOCK_PERIODS:
            return j
    return None


def schedule_for(code, t_acquire, t_locked):
    """The controls from SEARCH into ACQUIRE, and out of it at LOCKED where that falls in the run."""
    rise = [(t_acquire, 1)]
    falls = [(t_locked, 0)] if t_locked is not None else []
    schedule = {"inj_en": (0, rise), "cp_en": (0, rise), "acq": (0, rise + falls), "hold": (0, rise + falls),
                "preset_en": (1, [(t_acquire + 2 / FREF, 0)])}
    schedule.update({f"preset{bit}": (code >> bit & 1, []) for bit in range(3)})
    return schedule


def acquisition(ctx, library, ring, band, code, v_preset):
    """The ACQUIRE deck, rerun with ACQ and HOLD falling where its own LDET puts LOCKED."""
    t_acquire = T_FIRST_FALL + T_LOGIC
    periods = PERIODS
    t_locked = None
    slow = {"v(xcore.vctrlr)": v_preset}
    for attempt in range(RERUNS + 1):
        wave = loop.loop_run(ctx, library, ring, band, NSEL, "acquire", acq=0, preset_code=code,
                             v_start=v_preset, hold=0, periods=periods, slow=slow,
                             schedule=schedule_for(code, t_acquire, t_locked),
                             extra_saves=["v(ldet)", "v(xcore.refs)", "v(xcore.xcp.vdum)"])
        table = wave["table"]
        # the logic's clock: REFS, rising edges from the first one in ACQUIRE
        rises = measure.crossings(table["time"], table["v(xcore.refs)"], ctx.vdd / 2, "rise")
        rises = rises[rises > ref_rise(0) - 0.5 / FREF]
        ldet = samples_at_rises(table["time"], table["v(ldet)"], ctx.vdd / 2, np.concatenate([[0.0], rises]))
        edge = locked_edge(ldet)
        # ACQ and HOLD fall on the logic clock's falling edge after the clock that follows LOCKED
        found = None if edge is None else ref_rise(edge) + 0.5 / FREF + T_LOGIC
        if edge is not None and edge + TRIM_PERIODS <= rises.size:
            loop.fail(f"acquire: LOCKED at the logic's clock {edge}, and the run reaches the trim's first "
                      "decision, which this bench does not follow")
        if found == t_locked:
            return wave, edge
        ctx.note("acquire", f"rerun {attempt + 1}: LOCKED moves from {t_locked} to {found} s")
        t_locked = found
    loop.fail(f"acquire: LOCKED did not settle in {RERUNS} reruns")


def mux_min_pulse_pct(t, mux, vdd, period):
    """The mux output's shortest half period after ACQUIRE starts, from edges that pass through
    the band of a quarter supply about zero: both halves sit low for a moment as the mux hands
    over, and the differential output dithers about zero there."""
    rises = measure.band_rises(t, mux, -vdd / 4, vdd / 4)
    falls = measure.band_rises(t, -mux, -vdd / 4, vdd / 4)
    edges = np.sort(np.concatenate([rises, falls]))
    edges = edges[edges > T_FIRST_FALL]
    if edges.size < 2:
        raise ValueError("fewer than two edges of the mux output after ACQUIRE starts")
    return 100 * float(np.min(np.diff(edges))) / period


def figures(ctx, wave, edge):
    run = "acquire"
    output = wave["output_errors"][1:]
    detector = wave["detector_errors"][1:]
    for k, (e_out, e_det) in enumerate(zip(output, detector), start=1):
        if np.isfinite(e_out):
            ctx.figure(run, f"e_ps_{k:02d}", e_out * 1e12, 1)
        if np.isfinite(e_det):
            ctx.figure(run, f"e_detector_ps_{k:02d}", e_det * 1e12, 1)
    finite = output[np.isfinite(output)]
    if finite.size:
        ctx.figure(run, "start_error_ps", finite[0] * 1e12, 1)
    ctx.measured(run, "lock_error_ps", lambda: measure.lock_error(output, JUDGED) * 1e12)
    ctx.measured(run, "window_rms_ps", lambda: measure.window_rms(output, JUDGED) * 1e12)
    ctx.measured(run, "judged_slope_ps", lambda: measure.window_slope(output, JUDGED) * 1e12, 3)

    # the pull-in's share removed a period, and the loop's bandwidth from it
    alpha = ctx.measured(run, "alpha_pull_in", lambda: measure.decay_alpha(finite, DECAY_FLOOR), 4)
    if alpha is not None:
        ctx.measured(run, "loop_bw_mhz", lambda: measure.loop_bandwidth(alpha, FREF) / 1e6, 3)
    # the share of the error about where it settles, since the loop settles on its untrimmed offset
    settled = float(np.mean(finite[-JUDGED:]))
    shares = [1 - (after - settled) / (now - settled) for now, after in zip(finite[:-1], finite[1:])
              if abs(now - settled) >= DECAY_FLOOR]
    ctx.figure(run, "settled_ps", settled * 1e12, 1)
    if shares:
        ctx.figure(run, "share_min", min(shares), 3)
        ctx.figure(run, "share_max", max(shares), 3)
    signs = np.sign(finite[np.abs(finite) >= DECAY_FLOOR])
    ctx.figure(run, "sign_changes", int(np.count_nonzero(np.diff(signs))), 0)

    # The corrector starts at its usual VC, not where SEARCH leaves it, and HOLD keeps that from
    # ACQUIRE on, so CLK_OUT's duty here is the corrector's start; the mux output's pulses are
    # the loop's own.
    n_period = 1 / (N * FREF)
    table = wave["table"]
    mux = table["v(xcore.xring.mp)"] - table["v(xcore.xring.mn)"]
    ctx.measured(run, "min_pulse_mux_pct", lambda: mux_min_pulse_pct(table["time"], mux, ctx.vdd, n_period))
    ctx.measured(run, "min_pulse_pct", lambda: measure.min_pulse_pct(
        wave["t"], wave["clk_out"], ctx.vdd / 2, n_period, T_FIRST_FALL))
    counts = measure.window_edge_counts(wave["t_fb"], wave["t_open"][1:])
    ctx.figure(run, "ring_edges_min", counts.min(), 0)
    ctx.figure(run, "ring_edges_max", counts.max(), 0)

    # the dummy node against VCTRL just before each window
    before = wave["t_open"] - 0.5e-9
    offsets = np.interp(before, table["time"], table["v(xcore.xcp.vdum)"] - table["v(vctrl)"])
    ctx.figure(run, "vdum_offset_max_mv", float(np.max(np.abs(offsets))) * 1e3, 2)
    if edge is None:
        ctx.note(run, f"LDET never stays low for {LOCK_PERIODS} logic clocks in the run, so ACQ and HOLD stay high "
                      "as the sequencer holds ACQUIRE")
    else:
        ctx.figure(run, "locked_clock", edge, 0)
        ctx.note(run, f"the sequencer enters LOCKED at its clock {edge} in ACQUIRE, and ACQ and HOLD fall on the "
                      "falling edge after the next one")


def main():
    env = loop.environment()
    workdir = pathlib.Path(env["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)
    ctx = loop.Context(env, workdir)
    try:
        library, ring = loop.cell_library(env["SIGNOFF_NETLIST"], workdir, extracted_kit=True)
        # The preset's divider does not depend on the band, so one set of voltages serves every band.
        voltages = loop.preset_voltages(ctx, library, ring, 8, "codes")
        runs = {}

        def count(band, code):
            return free_count(ctx, library, ring, runs, band, code, voltages)

        band, fallback = band_search(count)
        code = preset_search(count, band)
        if code is None and fallback is not None:
            band, code = fallback, 0
        if code is None:
            loop.fail("no preset code of the searched band counts M + 2; the search would stop at CAL_FAIL")
        ctx.figure("search", "band", band, 0)
        ctx.figure("search", "preset_code", code, 0)
        ctx.figure("search", "vctrl_preset_v", voltages[code], 4)
        ctx.figure("search", "free_runs", len(runs), 0)
        wave, edge = acquisition(ctx, library, ring, band, code, voltages[code])
        figures(ctx, wave, edge)
    except loop.BenchError as problem:
        print(f"acquire bench: {problem}", file=sys.stderr)
        sys.exit(1)

    titles = {"search": f"band and preset search on the core deck's free runs, N = {N}",
              "acquire": f"acquisition, transistors, N = {N}, TRIM 0, from SEARCH's preset through the logic's "
                         f"ACQUIRE sequence, {PERIODS} periods"}
    for run in ("search", "acquire"):
        print(f"# run {run}: {titles[run]}, {ctx.corner}, schematic, the kit's cells extracted from their layouts")
        for line in ctx.results.get(run, []):
            print(line)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s_acquire = {loop.CPU_S.get('acquire', 0):.0f}")
    print(f"cpu_s_total = {children.ru_utime + children.ru_stime:.0f}")


if __name__ == "__main__":
    main()
