"""Duty cycle and runt pulses of a clock that may come from more than one source."""

import math

import numpy as np

import measure


def _edges(t, v, level):
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    times = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(times, kind="stable")
    return times[order], rising[order]


def _span(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    if not math.isfinite(number):
        raise ValueError(f"{name} must be a finite time, got {value!r}")
    return number


# duty cycle
def _duty_of(rises, falls, first, periods):
    high = 0.0
    for start, end in zip(rises[first:first + periods], rises[first + 1:first + periods + 1]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise ValueError(
                f"{inside.size} falling edges between the rises at {start:.6e} and {end:.6e} s"
            )
        high += inside[0] - start
    return 100.0 * high / (rises[first + periods] - rises[first])


def duty_pct(t, v, level, t_start, periods):
    """Mean duty cycle of the last `periods` whole periods (rise to rise) after t_start."""
    periods = measure._count(periods, "periods")
    t_start = _span(t_start, "t_start")
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = rises[rises >= t_start]
    if rises.size < periods + 1:
        raise ValueError(
            f"{periods} periods asked for but only {max(rises.size - 1, 0)} whole periods "
            f"after t = {t_start!r} s"
        )
    return _duty_of(rises, falls, rises.size - 1 - periods, periods)


def drift(t, x, span):
    """How far x moved over the last `span` seconds of the run."""
    t, x = measure._waveform(t, x)
    span = _span(span, "span")
    if not 0 < span < t[-1] - t[0]:
        raise ValueError(f"span {span!r} s does not fit in a run of {t[-1] - t[0]!r} s")
    return float(abs(x[-1] - np.interp(t[-1] - span, t, x)))


# runt pulses
def source_period(t, v, level):
    """Median rise-to-rise period of a source clock."""
    rises = measure.crossings(t, v, level, "rise")
    if rises.size < 3:
        raise ValueError(f"a source needs at least 3 rising edges for its period, found {rises.size}")
    return float(np.median(np.diff(rises)))


def path_delay(t, out, source_t, source_v, level, t_start, t_stop):
    """Median delay from a source's rising edge to the next output rise, for outputs in the span."""
    t_start = _span(t_start, "t_start")
    t_stop = _span(t_stop, "t_stop")
    launched = measure.crossings(source_t, source_v, level, "rise")
    outs = measure.crossings(t, out, level, "rise")
    outs = outs[(outs >= t_start) & (outs <= t_stop)]
    delays = []
    for edge in outs:
        before = launched[launched < edge]
        if before.size:
            delays.append(edge - before[-1])
    if len(delays) < 3:
        raise ValueError(f"{len(delays)} output rises follow a source rise between {t_start!r} and {t_stop!r} s")
    return float(np.median(delays))


def _source_of(edge, rising, sources, slack):
    """The source with an edge of the same sense its own delay (within slack) before this edge."""
    best, best_miss = None, math.inf
    for name, (times, senses, delay, _) in sources.items():
        same = times[senses == rising]
        if same.size:
            miss = np.min(np.abs(edge - delay - same))
            if miss <= slack and miss < best_miss:
                best, best_miss = name, miss
    return best


def _known(sources, level):
    if not sources:
        raise ValueError("no source clocks given")
    known = {}
    for name, (source_t, source_v, delay) in sources.items():
        delay = _span(delay, f"delay of {name}")
        if delay < 0:
            raise ValueError(f"delay of {name} must be at least 0, got {delay!r}")
        times, senses = _edges(source_t, source_v, level)
        known[name] = (times, senses, delay, source_period(source_t, source_v, level))
    return known


def edge_sources(t, out, level, sources, slack, t_start, t_stop=math.inf):
    """Each output edge in the span as (time, rising, source name or None).

    sources maps a name to that input's (t, v, delay), where delay is its path delay to the
    output. An output edge comes from a source when the source has an edge of the same sense
    that delay (within slack) before it, the nearest match winning.
    """
    slack = _span(slack, "slack")
    t_start = _span(t_start, "t_start")
    if slack <= 0:
        raise ValueError(f"slack must be positive, got {slack!r}")
    known = _known(sources, level)
    times, senses = _edges(t, out, level)
    keep = (times >= t_start) & (times <= t_stop)
    return [(float(edge), bool(sense), _source_of(edge, sense, known, slack))
            for edge, sense in zip(times[keep], senses[keep])]


def min_pulse_pct(t, out, level, sources, slack, t_start, t_stop=math.inf):
    """Shortest output pulse as a share of the period of the clock it comes from.

    Edges are matched to sources as in edge_sources. A pulse between edges of one source is
    judged against that source's period. A pulse that hands over from one clock to another is
    judged against the shorter of their periods, since either clock's own pulses may be that
    short. An edge that no clock launched (an asynchronous release) leaves the pulse to the
    source of its other edge, and a pulse that no clock launched at all takes the longest
    source period.
    Returns (percent, start time of that pulse, source name or None).
    """
    edges = edge_sources(t, out, level, sources, slack, t_start, t_stop)
    if len(edges) < 2:
        raise ValueError(f"no whole output pulse between {t_start!r} and {t_stop!r} s")
    periods = {name: entry[3] for name, entry in _known(sources, level).items()}
    longest = max(periods.values())

    worst = (math.inf, None, None)
    for (start, _, first), (end, _, second) in zip(edges[:-1], edges[1:]):
        named = [name for name in (first, second) if name]
        name = min(named, key=periods.get) if named else None
        share = 100.0 * (end - start) / (periods[name] if name else longest)
        if share < worst[0]:
            worst = (share, start, name)
    return worst
