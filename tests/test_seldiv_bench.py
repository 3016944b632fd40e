import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import seldiv  # noqa: E402

NS = 1e-9
PS = 1e-12
EDGE = 20 * PS
VDD = 1.8
GRID = np.arange(0.0, 100 * NS, 2 * PS)


def wave(edges, high=VDD, low=0.0, start_low=True):
    """Trapezoid that toggles at each time in edges, starting low."""
    times, levels = [0.0], [low if start_low else high]
    level = levels[0]
    for edge in edges:
        times += [edge - EDGE / 2, edge + EDGE / 2]
        nxt = high if level == low else low
        levels += [level, nxt]
        level = nxt
    times.append(GRID[-1])
    levels.append(level)
    return np.interp(GRID, times, levels)


def differential(edges):
    """Ring-like differential voltage, -1.8 V low and +1.8 V high."""
    return wave(edges, high=VDD, low=-VDD)


def scene(windows, x3_edges, ref_edges, acq_off=None, aligned=()):
    """SEL pulses, the two mux inputs, FBW (held low in aligned windows) and ACQ."""
    sel = wave([edge for pair in windows for edge in pair])
    fbw_edges = [edge for index, pair in enumerate(windows) if index not in aligned for edge in pair]
    fbw = wave(fbw_edges)
    acq = VDD - wave([acq_off]) if acq_off else np.full_like(GRID, VDD)
    return GRID, sel, differential(x3_edges), differential(ref_edges), fbw, acq


def found_figures(*args, **kwargs):
    t, sel, x3, ref, fbw, acq = scene(*args, **kwargs)
    found = seldiv.classify(t, sel, x3, ref, fbw, acq, VDD / 2)
    return found, seldiv.figures(found)


def test_window_end_and_open_margins():
    # x3 rises at 10.3 ns, REF at 11.0 ns (later), SEL falls 250 ps after REF, x3 falls 500 ps after REF
    found, result = found_figures([(10 * NS, 11.25 * NS)], [10.3 * NS, 11.5 * NS], [11.0 * NS, 21 * NS])
    assert found[0]["kind"] == "acq"
    assert result["end_delay"] == pytest.approx(250 * PS, abs=2 * PS)
    assert result["end_margin"] == pytest.approx(250 * PS, abs=2 * PS)
    assert result["open_margin"] == pytest.approx(300 * PS, abs=2 * PS)


def test_end_is_timed_from_the_later_edge_whichever_it_is():
    # REF first at 10.2 ns, x3 later at 10.35 ns: the end delay counts from x3
    _, result = found_figures([(10 * NS, 10.6 * NS)], [10.35 * NS, 10.9 * NS], [10.2 * NS, 20 * NS])
    assert result["end_delay"] == pytest.approx(250 * PS, abs=2 * PS)
    assert result["end_margin"] == pytest.approx(300 * PS, abs=2 * PS)


def test_overshoot_gives_a_negative_margin():
    # SEL falls 100 ps after x3 has fallen
    _, result = found_figures([(10 * NS, 11.6 * NS)], [10.3 * NS, 11.5 * NS], [11.0 * NS, 21 * NS])
    assert result["end_margin"] == pytest.approx(-100 * PS, abs=2 * PS)


@pytest.mark.parametrize("order", [(150, 250), (250, 150)])
def test_worst_end_margin_in_both_orders(order):
    first, second = order
    windows = [(10 * NS, 11.5 * NS - first * PS), (30 * NS, 31.5 * NS - second * PS)]
    x3 = [10.3 * NS, 11.5 * NS, 30.3 * NS, 31.5 * NS]
    ref = [11.0 * NS, 20 * NS, 31.0 * NS, 40 * NS]
    _, result = found_figures(windows, x3, ref)
    assert result["end_margin"] == pytest.approx(150 * PS, abs=2 * PS)
    assert result["windows_closed"] == 2


def test_three_time_outs():
    windows = [
        (10 * NS, 11.25 * NS),   # acq, closed by REF
        (30 * NS, 35.3 * NS),    # acq, no REF: 5.0 ns from x3
        (50 * NS, 63 * NS),      # aligned, no REF: 13 ns from SEL's rise
        (70 * NS, 70.7 * NS),    # locked, no REF: 400 ps from x3
    ]
    x3 = [10.3 * NS, 11.5 * NS, 30.3 * NS, 35.6 * NS, 50.4 * NS, 63.3 * NS, 70.3 * NS, 71 * NS]
    ref = [11.0 * NS, 21 * NS]
    found, result = found_figures(windows, x3, ref, acq_off=68 * NS, aligned=(2,))
    assert [w["kind"] for w in found] == ["acq", "acq", "aligned", "lock"]
    assert result["timeout_acq"] == pytest.approx(5.0 * NS, abs=2 * PS)
    assert result["timeout_aligned"] == pytest.approx(13 * NS, abs=2 * PS)
    assert result["timeout_lock"] == pytest.approx(400 * PS, abs=2 * PS)


def test_no_closed_window_fails():
    with pytest.raises(ValueError):
        found_figures([(30 * NS, 35.3 * NS)], [30.3 * NS, 35.6 * NS], [])


def test_count_ratio_known_answer():
    period = 1 / 1.8e9
    clock_edges = np.arange(1 * NS, 95 * NS, period / 2)
    clock = wave(clock_edges)
    rises = clock_edges[::2]
    div_edges = []
    for start in range(0, rises.size - 18, 18):
        div_edges += [rises[start] + 30 * PS, rises[start + 9] + 30 * PS]
    div = wave(div_edges)
    assert seldiv.count_ratio(GRID, clock, div, VDD / 2) == [18, 18]
    # the same divider on a clock at half the rate reads 9
    assert seldiv.count_ratio(GRID, wave(clock_edges[::2]), div, VDD / 2) == [9, 9]


def test_count_ratio_needs_two_div_periods():
    clock = wave(np.arange(1 * NS, 20 * NS, 0.3 * NS))
    div = wave([5 * NS, 10 * NS])
    with pytest.raises(ValueError):
        seldiv.count_ratio(GRID, clock, div, VDD / 2)


def test_bench_fails_without_its_environment(tmp_path):
    script = Path(seldiv.__file__)
    result = subprocess.run([sys.executable, str(script)], cwd=tmp_path, env={"PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr


def test_bench_fails_on_a_garbled_netlist(stub_corner):
    env = stub_corner("* no cells here\n.subckt vco_stage a b\n.ends\n")
    result = subprocess.run([sys.executable, str(Path(seldiv.__file__))], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "lacks" in result.stderr


def test_reference_already_high_at_the_opening_is_not_a_time_out():
    # REF rises at 9.8 ns, before SEL opens at 10 ns; x3 is the later edge at 10.3 ns
    found, result = found_figures([(10 * NS, 10.6 * NS)], [10.3 * NS, 10.8 * NS], [9.8 * NS, 20 * NS])
    assert found[0]["ref"] == pytest.approx(9.8 * NS, abs=2 * PS)
    assert "timeout_acq" not in result
    assert result["end_delay"] == pytest.approx(300 * PS, abs=2 * PS)


def test_sel_rebound_reads_a_dip_after_the_fall_begins():
    # SEL high from 10 ns, starts to fall at 20 ns, dips to 0.75 V, rises to 1.2 V, then falls
    t = np.array([0, 10, 10.05, 20, 20.2, 20.4, 20.6, 21, 30]) * NS
    v = np.array([0, 0, VDD, VDD, 0.75, 1.2, 0.0, 0.0, 0.0])
    rebound = seldiv.sel_rebound(t, v, 5 * NS, 25 * NS, VDD)
    assert rebound == pytest.approx(0.45, abs=1e-9)


def test_sel_rebound_leaves_out_the_rise_of_a_late_opening():
    # SEL still rising at the start of the span: no rebound, and a clean fall gives none either
    t = np.array([0, 1, 1.3, 5, 5.2, 9]) * NS
    v = np.array([0, 0.9, VDD, VDD, 0.0, 0.0])
    assert seldiv.sel_rebound(t, v, 1 * NS, 8 * NS, VDD) == 0.0
