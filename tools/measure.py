"""Waveform measurements shared by the benches (ngspice wrdata tables, edges, loop figures)."""

import math
import os

import numpy as np


class MissingColumn(KeyError, ValueError):
    """A column asked for is not in the table."""

    def __str__(self):
        return str(self.args[0]) if self.args else ""


class Table(dict):
    """Columns of one wrdata file, keyed by the names ngspice wrote.

    ngspice writes each name as it was typed on the wrdata line, so an unknown key falls back to
    a case-insensitive match (v(out) finds v(OUT)). A name with no match raises MissingColumn.
    """

    def __init__(self, columns, source):
        super().__init__(columns)
        self.source = source

    def __missing__(self, key):
        if isinstance(key, str):
            matches = [name for name in self if name.lower() == key.lower()]
            if len(matches) == 1:
                return dict.__getitem__(self, matches[0])
        raise MissingColumn(
            f"{self.source}: no column {key!r} (columns: {', '.join(self)})"
        )


# REFW and FBW come from seldiv's armed mux copies and can rise after SEL has fallen, while the
# detector's own window and the pump gate are still open, so each window's detector edges are
# looked for this long after SEL falls (the seldiv and loop benches both use it)
DETECTOR_LATE = 0.6e-9


# table reader
def read_table(path):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")

    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header_line, names = lines[0]
    if all(_is_number(name) for name in names):
        raise ValueError(
            f"{path}: first line holds numbers, not vector names (was wr_vecnames set?)"
        )
    if len(set(names)) != len(names):
        raise ValueError(
            f"{path}: repeated column names {names} (was wr_singlescale set?)"
        )

    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header but no data rows")

    data = np.empty((len(rows), len(names)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise ValueError(
                f"{path}:{number}: {len(fields)} fields, expected {len(names)}"
            )
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: non-finite value {field!r}")
            data[row, column] = value

    return Table({name: data[:, column].copy() for column, name in enumerate(names)}, path)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# argument checks
def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional arrays")
    if t.shape != v.shape:
        raise ValueError(f"time has {t.size} samples but value has {v.size}")
    if t.size < 2:
        raise ValueError(f"waveform has {t.size} samples, need at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite samples")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    return t, v


def _edge_times(times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional array")
    if np.any(np.isnan(times)):
        raise ValueError(f"{name} holds NaN")
    return np.sort(times)


def _count(value, name):
    try:
        whole = int(value) == value and not isinstance(value, bool) and value >= 1
    except (TypeError, ValueError):
        whole = False
    if not whole:
        raise ValueError(f"{name} must be a positive integer, got {value!r}")
    return int(value)


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    if not (math.isfinite(number) and number > 0):
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return number


# edges
def crossings(t, v, level, edge="rise"):
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v = _waveform(t, v)
    if not math.isfinite(level):
        raise ValueError(f"level must be finite, got {level!r}")

    # A sample exactly at the level counts as below it, so rises and falls always alternate.
    above = v > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def band_rises(t, v, low, high):
    """Rises that pass from below low to above high, each timed midway between the two.

    A differential output whose halves are both low for a while sits at zero and dithers there,
    so a plain zero crossing would count its noise as edges.
    """
    if not low < high:
        raise ValueError(f"low = {low!r} is not below high = {high!r}")
    lows = crossings(t, v, low, "rise")
    highs = crossings(t, v, high, "rise")
    times, previous = [], -math.inf
    for top in highs:
        start = lows[(lows > previous) & (lows < top)]
        if start.size:
            times.append(0.5 * (start[-1] + top))
        previous = top
    return np.array(times, dtype=float)

def frequency(t, v, level, periods):
    periods = _count(periods, "periods")
    rises = crossings(t, v, level, "rise")
    if rises.size < periods + 1:
        raise ValueError(
            f"{periods} periods asked for but only {max(rises.size - 1, 0)} full periods found"
        )
    span = rises[-1] - rises[-1 - periods]
    if span <= 0:
        raise ValueError("rising crossings do not advance in time")
    return periods / span


def pulse_widths(t, v, level, t_start):
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= t_start]
    falls = falls[falls >= t_start]

    times = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(times, kind="stable")
    times, rising = times[order], rising[order]

    widths = np.diff(times)
    highs = widths[rising[:-1]]
    lows = widths[~rising[:-1]]
    return highs, lows


def min_pulse_pct(t, v, level, period, t_start):
    period = _positive(period, "period")
    highs, lows = pulse_widths(t, v, level, t_start)
    if highs.size + lows.size == 0:
        raise ValueError(f"no full pulse after t = {t_start!r} s")
    return 100.0 * np.concatenate([highs, lows]).min() / period


# bands
def band_overlap_pct(range_a, range_b):
    bands = []
    for name, band in (("range_a", range_a), ("range_b", range_b)):
        try:
            fmin, fmax = (float(f) for f in band)
        except (TypeError, ValueError):
            raise ValueError(f"{name} must be an (fmin, fmax) pair, got {band!r}") from None
        _positive(fmin, f"{name} fmin")
        _positive(fmax, f"{name} fmax")
        if fmin > fmax:
            raise ValueError(f"{name} has fmin {fmin} above fmax {fmax}")
        bands.append((fmin, fmax))

    (fmin_a, fmax_a), (fmin_b, fmax_b) = bands
    low = max(fmin_a, fmin_b)
    return 100.0 * (min(fmax_a, fmax_b) - low) / low


# loop error
def window_errors(t_ref, t_fb, t_win_rise, t_win_fall):
    t_ref = _edge_times(t_ref, "t_ref")
    t_fb = _edge_times(t_fb, "t_fb")
    rises = _edge_times(t_win_rise, "t_win_rise")
    falls = _edge_times(t_win_fall, "t_win_fall")

    errors = []
    for k, opened in enumerate(rises):
        later = falls[falls > opened]
        if later.size == 0:
            break
        closed = later[0]
        if k + 1 < rises.size and rises[k + 1] < closed:
            raise ValueError(
                f"window opened at {opened:.6e} s opens again at {rises[k + 1]:.6e} s "
                f"before it closes at {closed:.6e} s"
            )
        ref = t_ref[(t_ref >= opened) & (t_ref <= closed)]
        fb = t_fb[(t_fb >= opened) & (t_fb <= closed)]
        errors.append(fb[0] - ref[0] if ref.size and fb.size else np.nan)
    return np.array(errors, dtype=float)


def output_errors(t_out, t_win_rise, t_win_fall, fit_edges=8, late=0.5e-9):
    """Error of each window's replaced edge as the mux output carries it.

    The last fit_edges of the ring's own rising edges at the output since the previous window's
    replaced edge are fitted with a straight line over their index and extrapolated one period on,
    to where the ring's own edge would have been. The first edges after a replacement are left out
    because the ring's period takes about six periods to settle from it (10 to 14 ps long at tt). The error is that point minus the replaced edge, the sign of
    window_errors (positive when the reference leads). The first window, and any window without
    a replaced edge or with fewer than fit_edges own edges before it, gives NaN. The replaced edge
    is the output's first rise after the window opens and at most late after it closes, because
    the output follows the mux inputs by the mux's delay.
    """
    edges = _edge_times(t_out, "t_out")
    rises = _edge_times(t_win_rise, "t_win_rise")
    falls = _edge_times(t_win_fall, "t_win_fall")
    fit_edges = _count(fit_edges, "fit_edges")
    late = _positive(late, "late")
    if fit_edges < 2:
        raise ValueError(f"a line needs 2 or more edges, got fit_edges = {fit_edges}")

    replaced = []
    for k, opened in enumerate(rises):
        later = falls[falls > opened]
        if later.size == 0:
            break
        following = rises[k + 1] if k + 1 < rises.size else math.inf
        if following < later[0]:
            raise ValueError(
                f"window opened at {opened:.6e} s opens again at {following:.6e} s "
                f"before it closes at {later[0]:.6e} s"
            )
        inside = edges[(edges >= opened) & (edges < min(following, later[0] + late))]
        replaced.append(inside[0] if inside.size else math.nan)

    errors = []
    for k, edge in enumerate(replaced):
        previous = replaced[k - 1] if k else math.nan
        if math.isnan(edge) or math.isnan(previous):
            errors.append(math.nan)
            continue
        own = edges[(edges > previous) & (edges < edge)]
        if own.size < fit_edges:
            errors.append(math.nan)
            continue
        index = np.arange(own.size - fit_edges + 1, own.size + 1, dtype=float)
        slope, intercept = np.polyfit(index, own[-fit_edges:], 1)
        errors.append(intercept + slope * (own.size + 1) - edge)
    return np.array(errors, dtype=float)


def detector_offset(detector, output, last):
    """Mean of the detector's own error less the output's over the last windows."""
    last = _count(last, "last")
    detector = np.asarray(detector, dtype=float)
    output = np.asarray(output, dtype=float)
    if detector.ndim != 1 or output.ndim != 1:
        raise ValueError("the errors must be one-dimensional arrays")
    if detector.size != output.size:
        raise ValueError(f"{detector.size} detector errors against {output.size} output errors")
    if detector.size < last:
        raise ValueError(f"{last} windows asked for but only {detector.size} measured")
    tail = detector[-last:] - output[-last:]
    missing = np.flatnonzero(np.isnan(tail))
    if missing.size:
        raise ValueError(f"{missing.size} of the last {last} windows have no detector or output error")
    return float(np.mean(tail))

def _last_windows(e, last):
    """The last windows' errors, each one measured."""
    last = _count(last, "last")
    e = np.asarray(e, dtype=float)
    if e.ndim != 1:
        raise ValueError("e must be a one-dimensional array")
    if e.size < last:
        raise ValueError(f"{last} windows asked for but only {e.size} measured")
    tail = e[-last:]
    missing = np.flatnonzero(np.isnan(tail))
    if missing.size:
        raise ValueError(
            f"{missing.size} of the last {last} windows have no ref or fb edge "
            f"(first at index {e.size - last + missing[0]})"
        )
    return tail


def lock_error(e, last):
    return float(np.max(np.abs(_last_windows(e, last))))


def window_rms(e, last):
    """Spread of the error about its own mean over the last windows (rms, population)."""
    tail = _last_windows(e, last)
    return float(np.sqrt(np.mean((tail - np.mean(tail)) ** 2)))


def window_slope(e, last):
    """How far the error moves a window over the last windows: the least-squares slope."""
    tail = _last_windows(e, last)
    if tail.size < 2:
        raise ValueError("a slope needs two windows or more")
    return float(np.polyfit(np.arange(tail.size, dtype=float), tail, 1)[0])


def _span_grid(t, t0, t1):
    if not t0 < t1:
        raise ValueError(f"t0 = {t0!r} s is not before t1 = {t1!r} s")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(
            f"[{t0!r}, {t1!r}] s is not inside the simulated [{t[0]!r}, {t[-1]!r}] s"
        )
    inside = (t > t0) & (t < t1)
    return np.concatenate([[t0], t[inside], [t1]])


def time_mean(t, v, t0, t1):
    """Mean of v over [t0, t1] in time, not over the solver's samples, which crowd at edges."""
    t, v = _waveform(t, v)
    grid = _span_grid(t, t0, t1)
    level = np.interp(grid, t, v)
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid)) / (t1 - t0))


# power
def mean_power(t, v, i, t0, t1):
    t, v = _waveform(t, v)
    _, i = _waveform(t, i)
    grid = _span_grid(t, t0, t1)
    power = -np.interp(grid, t, v) * np.interp(grid, t, i)
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))
    return float(energy / (t1 - t0))


# loop design
def loop_alpha(kappa_per_v, icp, c, fref):
    kappa = _positive(kappa_per_v, "kappa_per_v")
    icp = _positive(icp, "icp")
    c = _positive(c, "c")
    fref = _positive(fref, "fref")
    alpha = kappa * icp / (c * fref)
    _check_alpha(alpha)
    return alpha


def loop_bandwidth(alpha, fref):
    _check_alpha(alpha)
    fref = _positive(fref, "fref")
    return -math.log(1.0 - alpha) * fref / (2.0 * math.pi)


def _check_alpha(alpha):
    if not (isinstance(alpha, (int, float, np.floating, np.integer)) and 0.0 < alpha < 1.0):
        raise ValueError(f"alpha = {alpha!r} is outside (0, 1)")


# free-running frequency over a span
def mean_frequency(t, v, level, t0, t1):
    """Cycles between t0 and t1 over the span, with fractional cycles taken between edges.

    Over exactly one period of a disturbance (the reference at the mux's other input) its effect
    on the period averages out, which a count of whole edges inside the span would not give.
    """
    if not t0 < t1:
        raise ValueError(f"t0 = {t0!r} s is not before t1 = {t1!r} s")
    t, v = _waveform(t, v)
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"[{t0!r}, {t1!r}] s is not inside the simulated [{t[0]!r}, {t[-1]!r}] s")
    rises = crossings(t, v, level, "rise")
    inside = np.count_nonzero((rises >= t0) & (rises <= t1))
    if inside < 2 or rises[0] > t0 or rises[-1] < t1:
        raise ValueError(f"the rising crossings do not cover [{t0!r}, {t1!r}] s with 2 or more inside")
    index = np.arange(rises.size, dtype=float)
    return (np.interp(t1, rises, index) - np.interp(t0, rises, index)) / (t1 - t0)


# ring edges between window openings
def window_edge_counts(t_fb, t_open):
    t_fb = _edge_times(t_fb, "t_fb")
    t_open = _edge_times(t_open, "t_open")
    if t_open.size < 2:
        raise ValueError(f"{t_open.size} window openings, need at least 2")
    return np.array([np.count_nonzero((t_fb >= start) & (t_fb < end))
                     for start, end in zip(t_open[:-1], t_open[1:])])


# reference spur from edge timing
def edge_spur_dbc(t_edges, f_ref, t0, t1):
    """Sideband at f_ref from the first harmonic of the edges' deviation from an even grid."""
    f_ref = _positive(f_ref, "f_ref")
    if not t0 < t1:
        raise ValueError(f"t0 = {t0!r} s is not before t1 = {t1!r} s")
    edges = _edge_times(t_edges, "t_edges")
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size and (edges[-1] - edges[0]) * f_ref < 2:
        raise ValueError("the edges span less than two reference periods")
    if edges.size < 8:
        raise ValueError(f"{edges.size} edges in [{t0!r}, {t1!r}] s, need at least 8")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("repeated edge times")

    # The grid and the harmonic are fitted together, so a span that is not a whole number of
    # reference periods does not leak the grid's slope into the harmonic.
    index = np.arange(edges.size, dtype=float)
    phase = 2 * math.pi * f_ref * edges
    basis = np.column_stack([np.ones_like(index), index, np.cos(phase), np.sin(phase)])
    solution, *_ = np.linalg.lstsq(basis, edges, rcond=None)
    period = solution[1]
    if period <= 0:
        raise ValueError("the edges do not advance")
    amplitude = math.hypot(solution[2], solution[3])
    if amplitude == 0:
        raise ValueError("no deviation at the reference frequency")
    return 20 * math.log10(math.pi * amplitude / period)


# periodic error within a reference period
def edge_pp_per_period(t_edges, f_ref, t0, t1):
    """Mean over the reference periods in [t0, t1] of the edges' peak-to-peak deviation from one
    line fitted through all of them."""
    f_ref = _positive(f_ref, "f_ref")
    if not t0 < t1:
        raise ValueError(f"t0 = {t0!r} s is not before t1 = {t1!r} s")
    edges = _edge_times(t_edges, "t_edges")
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size < 4:
        raise ValueError(f"{edges.size} edges in [{t0!r}, {t1!r}] s, need at least 4")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("repeated edge times")

    index = np.arange(edges.size, dtype=float)
    slope, intercept = np.polyfit(index, edges, 1)
    deviation = edges - (intercept + slope * index)
    period = np.floor((edges - t0) * f_ref).astype(int)
    spans = [np.ptp(deviation[period == k]) for k in np.unique(period)
             if np.count_nonzero(period == k) >= 2]
    if len(spans) < 2:
        raise ValueError("fewer than two reference periods hold two edges or more")
    return float(np.mean(spans))


# excursion of a node after an edge
def running_mean(t, v, width):
    """Mean of v over the width before each sample, from the trapezoid integral (the first samples
    average over what there is)."""
    t, v = _waveform(t, v)
    width = _positive(width, "width")
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    start = np.maximum(t - width, t[0])
    span = t - start
    before = np.interp(start, t, integral)
    mean = v.copy()
    inside = span > 0
    mean[inside] = (integral[inside] - before[inside]) / span[inside]
    return mean


def excursion_after(t, v, t_edges, span, t0, t1):
    """Largest |v(t) - v(t_edge)| within span after each edge in [t0, t1 - span], worst edge."""
    t, v = _waveform(t, v)
    span = _positive(span, "span")
    edges = _edge_times(t_edges, "t_edges")
    edges = edges[(edges >= max(t0, t[0])) & (edges + span <= min(t1, t[-1]))]
    if edges.size == 0:
        raise ValueError(f"no edge in [{t0!r}, {t1!r} - span] s")
    worst = 0.0
    for edge in edges:
        start = np.interp(edge, t, v)
        inside = v[(t > edge) & (t <= edge + span)]
        if inside.size:
            worst = max(worst, float(np.max(np.abs(inside - start))))
    return worst


# decay of a step response
def decay_alpha(e, floor):
    """Share of the error removed each period, from e[k+1] = (1 - alpha) e[k] + c over the periods
    whose error is above floor; c takes up a static error, which a fit of log |e| would not."""
    floor = _positive(floor, "floor")
    e = np.asarray(e, dtype=float)
    if e.ndim != 1:
        raise ValueError("e must be a one-dimensional array")
    if np.any(~np.isfinite(e)):
        raise ValueError("e holds NaN or infinite values")
    now, after = e[:-1], e[1:]
    used = np.abs(now) >= floor
    if np.count_nonzero(used) < 3:
        raise ValueError(f"{np.count_nonzero(used)} periods with an error of at least {floor!r} s "
                         "and one after, need at least 3")
    if np.ptp(now[used]) == 0:
        raise ValueError("the error does not move, so no decay can be fitted")
    slope = np.polyfit(now[used], after[used], 1)[0]
    return 1.0 - slope


def model_gap_pct(e_transistor, e_model, floor):
    """Larger of each period's gap as a share of that period's error and the gap in decay."""
    floor = _positive(floor, "floor")
    e_transistor = np.asarray(e_transistor, dtype=float)
    e_model = np.asarray(e_model, dtype=float)
    if e_transistor.ndim != 1 or e_model.ndim != 1:
        raise ValueError("both step responses must be one-dimensional arrays")
    if e_transistor.size != e_model.size:
        raise ValueError(f"{e_transistor.size} transistor periods against {e_model.size} model periods")
    if np.any(~np.isfinite(e_transistor)) or np.any(~np.isfinite(e_model)):
        raise ValueError("a step response holds NaN or infinite values")

    used = np.abs(e_transistor) >= floor
    if np.count_nonzero(used) < 3:
        raise ValueError(f"fewer than 3 periods with an error of at least {floor!r} s")
    per_period = np.max(np.abs(e_model[used] - e_transistor[used]) / np.abs(e_transistor[used]))
    alpha_transistor = decay_alpha(e_transistor, floor)
    alpha_model = decay_alpha(e_model, floor)
    if alpha_transistor <= 0:
        raise ValueError(f"the transistor error does not decay (alpha {alpha_transistor:.4f})")
    decay = abs(alpha_model - alpha_transistor) / alpha_transistor
    return 100.0 * max(per_period, decay)
