import numpy as np
import pytest

from tools import pulses

PS = 1e-12
NS = 1e-9


def clock(period, high, cycles, start=0.0, edge=20 * PS):
    """Trapezoid clock; each high pulse lasts `high` between its 50% points."""
    t, v = [], []
    for k in range(cycles):
        rise = start + k * period
        t += [rise - edge / 2, rise + edge / 2, rise + high - edge / 2, rise + high + edge / 2]
        v += [0.0, 1.8, 1.8, 0.0]
    return np.array(t), np.array(v)


def joined(*pieces):
    t = np.concatenate([piece[0] for piece in pieces])
    v = np.concatenate([piece[1] for piece in pieces])
    return t, v


# duty cycle
def test_duty_known_answer():
    t, v = clock(1.25 * NS, 0.5 * NS, 30)
    assert pulses.duty_pct(t, v, 0.9, 0.0, 20) == pytest.approx(40.0, abs=1e-6)


def test_duty_inverted_clock():
    t, v = clock(1.25 * NS, 0.5 * NS, 30)
    assert pulses.duty_pct(t, 1.8 - v, 0.9, 0.0, 20) == pytest.approx(60.0, abs=1e-6)


def test_duty_takes_last_periods():
    first = clock(1 * NS, 0.3 * NS, 10)
    second = clock(2 * NS, 1.1 * NS, 10, start=10 * NS)
    t, v = joined(first, second)
    assert pulses.duty_pct(t, v, 0.9, 0.0, 5) == pytest.approx(55.0, abs=1e-6)


def test_duty_too_few_periods():
    t, v = clock(1 * NS, 0.5 * NS, 5)
    with pytest.raises(ValueError, match="periods"):
        pulses.duty_pct(t, v, 0.9, 0.0, 5)
    with pytest.raises(ValueError, match="periods"):
        pulses.duty_pct(t, v, 0.9, 0.0, 0)


def test_duty_garbled_input():
    t, v = clock(1 * NS, 0.5 * NS, 10)
    with pytest.raises(ValueError):
        pulses.duty_pct(t[:-1], v, 0.9, 0.0, 5)
    with pytest.raises(ValueError):
        pulses.duty_pct(t, v, 0.9, float("nan"), 5)
    broken = v.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        pulses.duty_pct(t, broken, 0.9, 0.0, 5)


def test_drift_ramp():
    t = np.linspace(0, 500 * NS, 5001)
    x = 0.5 + 0.1 * t / (500 * NS)
    assert pulses.drift(t, x, 100 * NS) == pytest.approx(0.02, rel=1e-9)
    assert pulses.drift(t, x[::-1], 100 * NS) == pytest.approx(0.02, rel=1e-9)
    assert pulses.drift(t, np.full(t.size, 0.5), 100 * NS) == 0.0


def test_drift_bad_span():
    t = np.linspace(0, 100 * NS, 101)
    with pytest.raises(ValueError, match="span"):
        pulses.drift(t, t, 200 * NS)
    with pytest.raises(ValueError, match="span"):
        pulses.drift(t, t, 0.0)
    with pytest.raises(ValueError):
        pulses.drift(t, t[:-1], 10 * NS)


# runt pulses
def test_source_period():
    t, v = clock(1.25 * NS, 0.6 * NS, 10)
    assert pulses.source_period(t, v, 0.9) == pytest.approx(1.25 * NS)
    with pytest.raises(ValueError, match="rising edges"):
        pulses.source_period(*clock(1 * NS, 0.5 * NS, 2), 0.9)


def test_min_pulse_clean_clock():
    a = clock(1.25 * NS, 0.625 * NS, 40)
    out = clock(1.25 * NS, 0.625 * NS, 40, start=0.3 * NS)
    share, _, name = pulses.min_pulse_pct(*out, 0.9, {"A": (*a, 0.3 * NS)}, 0.1 * NS, 2 * NS)
    assert share == pytest.approx(50.0, abs=1e-6)
    assert name == "A"


def runt_run(runt_first):
    """A 1.25 ns clock at 50%, with a 0.25 ns high runt and a 0.4 ns low gap at two places."""
    a = clock(1.25 * NS, 0.625 * NS, 40)
    t, v = [], []
    order = (("high", 10), ("low", 25)) if runt_first else (("low", 10), ("high", 25))
    kinds = dict((k, kind) for kind, k in order)
    for k in range(40):
        rise = 0.3 * NS + k * 1.25 * NS
        high = 0.625 * NS
        if kinds.get(k) == "high":
            high = 0.25 * NS
        if kinds.get(k) == "low":
            # the next rise comes 0.4 ns after this fall, and the clock skips back into step
            high = 1.25 * NS - 0.4 * NS
        t += [rise - 10 * PS, rise + 10 * PS, rise + high - 10 * PS, rise + high + 10 * PS]
        v += [0.0, 1.8, 1.8, 0.0]
    return a, (np.array(t), np.array(v))


@pytest.mark.parametrize("runt_first", [True, False])
def test_min_pulse_finds_shortest_in_either_order(runt_first):
    a, out = runt_run(runt_first)
    share, when, name = pulses.min_pulse_pct(*out, 0.9, {"A": (*a, 0.3 * NS)}, 0.1 * NS, 1 * NS)
    assert share == pytest.approx(20.0, abs=1e-6)
    assert name == "A"
    expected = 0.3 * NS + (10 if runt_first else 25) * 1.25 * NS
    assert when == pytest.approx(expected, abs=1 * PS)


def test_min_pulse_judged_against_its_own_source():
    # B runs at 20 ns; a 3 ns high pulse launched by B is a runt (15%), while A's 0.6 ns
    # pulses are not (48%)
    a = clock(1.25 * NS, 0.6 * NS, 80)
    b = clock(20 * NS, 10 * NS, 5, start=0.7 * NS)
    out_a = clock(1.25 * NS, 0.6 * NS, 20, start=0.3 * NS)
    runt = (np.array([40.7 * NS + 0.3 * NS - 10 * PS, 41.0 * NS + 10 * PS,
                      44.0 * NS - 10 * PS, 44.0 * NS + 10 * PS]), np.array([0.0, 1.8, 1.8, 0.0]))
    out = joined(out_a, runt)
    share, when, name = pulses.min_pulse_pct(*out, 0.9, {"A": (*a, 0.3 * NS), "B": (*b, 0.3 * NS)}, 0.1 * NS, 1 * NS)
    assert name == "B"
    assert share == pytest.approx(100 * 3.0 / 20.0, abs=0.1)
    assert when == pytest.approx(41.0 * NS, abs=1 * PS)
    # with B's pulse a full 10 ns, A's pulses are the shortest
    out = joined(out_a, clock(20 * NS, 10 * NS, 1, start=41.0 * NS))
    share, _, name = pulses.min_pulse_pct(*out, 0.9, {"A": (*a, 0.3 * NS), "B": (*b, 0.3 * NS)}, 0.1 * NS, 1 * NS)
    assert name == "A"
    assert share == pytest.approx(48.0, abs=1e-6)


def test_min_pulse_unlaunched_edges_take_longest_period():
    a = clock(1.25 * NS, 0.625 * NS, 8)
    b = clock(20 * NS, 10 * NS, 4)
    out = (np.array([3.33 * NS, 3.35 * NS, 5.33 * NS, 5.35 * NS]), np.array([0.0, 1.8, 1.8, 0.0]))
    share, _, name = pulses.min_pulse_pct(*out, 0.9, {"A": (*a, 0.3 * NS), "B": (*b, 0.3 * NS)}, 0.05 * NS, 0.0)
    assert name is None
    assert share == pytest.approx(10.0, abs=1e-6)


def test_min_pulse_bad_input():
    a = clock(1.25 * NS, 0.625 * NS, 10)
    out = clock(1.25 * NS, 0.625 * NS, 10, start=0.3 * NS)
    with pytest.raises(ValueError, match="source"):
        pulses.min_pulse_pct(*out, 0.9, {}, 0.1 * NS, 0.0)
    with pytest.raises(ValueError, match="slack"):
        pulses.min_pulse_pct(*out, 0.9, {"A": (*a, 0.3 * NS)}, 0.0, 0.0)
    with pytest.raises(ValueError, match="pulse"):
        pulses.min_pulse_pct(*out, 0.9, {"A": (*a, 0.3 * NS)}, 0.1 * NS, 100 * NS)
    with pytest.raises(ValueError):
        pulses.min_pulse_pct(out[0][:-1], out[1], 0.9, {"A": (*a, 0.3 * NS)}, 0.1 * NS, 0.0)


def test_min_pulse_bad_delay():
    a = clock(1.25 * NS, 0.625 * NS, 10)
    out = clock(1.25 * NS, 0.625 * NS, 10, start=0.3 * NS)
    with pytest.raises(ValueError, match="delay"):
        pulses.min_pulse_pct(*out, 0.9, {"A": (*a, -0.3 * NS)}, 0.1 * NS, 0.0)


def test_min_pulse_nearest_source_wins():
    # B's edge lands 0.08 ns off its own delay, A's 0.01 ns off: the edge is A's
    a = clock(1.25 * NS, 0.625 * NS, 20)
    b = (np.array([-0.01 * NS, 0.01 * NS, 9.99 * NS, 10.01 * NS, 19.99 * NS, 20.01 * NS,
                   29.99 * NS, 30.01 * NS, 39.99 * NS, 40.01 * NS]),
         np.array([0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8]))
    out = clock(1.25 * NS, 0.5 * NS, 20, start=0.31 * NS)
    share, _, name = pulses.min_pulse_pct(*out, 0.9, {"A": (*a, 0.3 * NS), "B": (*b, 0.23 * NS)},
                                          0.1 * NS, 0.0)
    assert name == "A"
    assert share == pytest.approx(40.0, abs=1e-6)


def test_path_delay():
    a = clock(1.25 * NS, 0.625 * NS, 20)
    out = clock(1.25 * NS, 0.625 * NS, 20, start=0.37 * NS)
    assert pulses.path_delay(*out, *a, 0.9, 0.0, 20 * NS) == pytest.approx(0.37 * NS)
    with pytest.raises(ValueError, match="output rises"):
        pulses.path_delay(*out, *a, 0.9, 30 * NS, 40 * NS)


def test_min_pulse_handover_takes_shorter_period():
    # B (20 ns) hands over to A (1.25 ns): the low gap from B's fall to A's first rise is 1.8 ns,
    # 144% of A's period; judged against B's it would read 9%
    a = clock(1.25 * NS, 0.625 * NS, 40)
    b = clock(20 * NS, 10 * NS, 3, start=0.7 * NS)
    sources = {"A": (*a, 0.3 * NS), "B": (*b, 0.3 * NS)}
    out = joined(clock(20 * NS, 10 * NS, 1, start=1.0 * NS),
                 clock(1.25 * NS, 0.625 * NS, 10, start=12.8 * NS))
    share, _, name = pulses.min_pulse_pct(*out, 0.9, sources, 0.05 * NS, 0.0)
    assert name == "A"
    assert share == pytest.approx(50.0, abs=1e-6)
    edges = pulses.edge_sources(*out, 0.9, sources, 0.05 * NS, 0.0)
    assert [source for _, _, source in edges[:3]] == ["B", "B", "A"]
    assert [rising for _, rising, _ in edges[:3]] == [True, False, True]

    # B's pulse 9 ns long and A taking over 0.3 ns after it: a runt against A's period
    b = clock(20 * NS, 9 * NS, 3, start=0.7 * NS)
    sources = {"A": (*a, 0.3 * NS), "B": (*b, 0.3 * NS)}
    out = joined(clock(20 * NS, 9 * NS, 1, start=1.0 * NS),
                 clock(1.25 * NS, 0.625 * NS, 10, start=10.3 * NS))
    share, when, name = pulses.min_pulse_pct(*out, 0.9, sources, 0.05 * NS, 0.0)
    assert name == "A"
    assert share == pytest.approx(100 * 0.3 / 1.25, abs=1e-6)
    assert when == pytest.approx(10.0 * NS, abs=1 * PS)
