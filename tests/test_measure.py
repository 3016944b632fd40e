import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import measure

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def square(period, high, cycles, rise=10 * PS, start=0.0):
    """Trapezoid clock: rises at start + k*period, 50% to 50% high time `high`."""
    t, v = [], []
    for k in range(cycles):
        edge = start + k * period
        t += [edge, edge + rise, edge + high, edge + high + rise]
        v += [0.0, 1.8, 1.8, 0.0]
    return np.array(t), np.array(v)


# read_table
def test_read_table_ngspice_file():
    table = measure.read_table(CASES / "wrdata_rc.txt")
    assert list(table) == ["time", "v(a)", "v(b)", "i(V1)"]
    assert table["time"].size == 80
    assert table["time"][1] == pytest.approx(2e-12)
    assert table["v(a)"][1] == pytest.approx(3.6e-3)
    assert table["i(V1)"][1] == pytest.approx(-3.59281437e-06)


def test_read_table_case_fallback():
    table = measure.read_table(CASES / "wrdata_rc.txt")
    assert table["i(v1)"] is table["i(V1)"]


def test_read_table_unknown_column():
    table = measure.read_table(CASES / "wrdata_rc.txt")
    with pytest.raises(KeyError, match=r"v\(c\)"):
        table["v(c)"]
    with pytest.raises(ValueError, match=r"v\(c\)"):
        table["v(c)"]


def test_read_table_live_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    deck = (CASES / "wrdata_rc.cir").read_text()
    (tmp_path / "deck.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, check=True,
                   capture_output=True)
    fresh = measure.read_table(tmp_path / "wrdata_rc.txt")
    kept = measure.read_table(CASES / "wrdata_rc.txt")
    assert list(fresh) == list(kept)
    for name in kept:
        np.testing.assert_allclose(fresh[name], kept[name], rtol=1e-6, atol=1e-15)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("time v(a)\n", "no data"),
    ("time v(a)\n0 1\n1e-9\n", "2 fields|1 fields"),
    ("time v(a)\n0 1\n1e-9 2 3\n", "3 fields"),
    ("time v(a)\n0 1\n1e-9 abc\n", "not a number"),
    ("time v(a)\n0 1\n1e-9 nan\n", "non-finite"),
    ("0 1\n1e-9 2\n", "wr_vecnames"),
    ("time v(a) time v(b)\n0 1 0 2\n", "wr_singlescale"),
])
def test_read_table_garbled(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        measure.read_table(write(tmp_path, text))


# crossings
def test_crossings_triangle():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    np.testing.assert_allclose(measure.crossings(t, v, 0.5), [0.25, 2.25])
    np.testing.assert_allclose(measure.crossings(t, v, 0.5, "fall"), [1.75, 3.75])


def test_crossings_touching_level_is_no_edge():
    t = np.arange(5.0)
    v = np.array([0.0, 1.0, 0.0, 1.0, 2.0])
    np.testing.assert_allclose(measure.crossings(t, v, 1.0), [3.0])
    assert measure.crossings(t, v, 1.0, "fall").size == 0


def test_crossings_bad_input():
    with pytest.raises(ValueError, match="edge"):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(ValueError, match="samples"):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError, match="monotonic"):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)


# frequency
def test_frequency_sine():
    t = np.linspace(0, 100 * NS, 20001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 123e6 * t)
    assert measure.frequency(t, v, 0.9, 10) == pytest.approx(123e6, rel=1e-5)


def test_frequency_uses_last_periods():
    t1, v1 = square(2 * NS, 1 * NS, 10)
    t2, v2 = square(1 * NS, 0.5 * NS, 10, start=20 * NS)
    t, v = np.concatenate([t1, t2]), np.concatenate([v1, v2])
    assert measure.frequency(t, v, 0.9, 5) == pytest.approx(1e9, rel=1e-9)


def test_frequency_too_few_periods():
    t, v = square(1 * NS, 0.5 * NS, 4)
    assert measure.frequency(t, v, 0.9, 3) == pytest.approx(1e9)
    with pytest.raises(ValueError, match="periods"):
        measure.frequency(t, v, 0.9, 4)


# band_overlap_pct
def test_band_overlap():
    low, high = (600e6, 700e6), (660e6, 800e6)
    expected = 100 * 40 / 660
    assert measure.band_overlap_pct(low, high) == pytest.approx(expected)
    assert measure.band_overlap_pct(high, low) == pytest.approx(expected)


def test_band_gap_is_negative():
    low, high = (600e6, 650e6), (660e6, 800e6)
    expected = -100 * 10 / 660
    assert measure.band_overlap_pct(low, high) == pytest.approx(expected)
    assert measure.band_overlap_pct(high, low) == pytest.approx(expected)


def test_band_nested():
    outer, inner = (600e6, 900e6), (700e6, 800e6)
    assert measure.band_overlap_pct(outer, inner) == pytest.approx(100 * 100 / 700)
    assert measure.band_overlap_pct(inner, outer) == pytest.approx(100 * 100 / 700)


@pytest.mark.parametrize("band", [(700e6, 600e6), (0.0, 600e6), (-1.0, 600e6), (600e6,), None])
def test_band_bad_input(band):
    with pytest.raises(ValueError):
        measure.band_overlap_pct(band, (600e6, 700e6))
    with pytest.raises(ValueError):
        measure.band_overlap_pct((600e6, 700e6), band)


# window_errors
def test_window_errors():
    period = 20 * NS
    rises = [k * period for k in range(4)] + [4 * period]
    falls = [-5 * NS] + [k * period + 10 * NS for k in range(4)]
    ref = [k * period + 5 * NS for k in range(4)]
    ref[2] = 2 * period + 15 * NS
    fb = [0 * period + 5 * NS + 30 * PS, 1 * period + 5 * NS - 20 * PS,
          2 * period + 6 * NS, 3 * period - 2 * NS, 3 * period + 5 * NS, 3 * period + 7 * NS]

    e = measure.window_errors(ref, fb, rises, falls)
    assert e.size == 4
    assert e[0] == pytest.approx(30 * PS, abs=1e-16)
    assert e[1] == pytest.approx(-20 * PS, abs=1e-16)
    assert math.isnan(e[2])
    assert e[3] == pytest.approx(0.0, abs=1e-16)


def test_window_errors_no_fb_edge():
    e = measure.window_errors([5 * NS], [], [0.0], [10 * NS])
    assert e.size == 1 and math.isnan(e[0])


def test_window_errors_overlapping_windows():
    with pytest.raises(ValueError, match="opens again"):
        measure.window_errors([5 * NS], [6 * NS], [0.0, 2 * NS], [10 * NS, 12 * NS])


def test_band_rises_ignore_dither():
    t = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10], dtype=float) * NS
    v = np.array([-1, -1, 0.02, -0.02, 0.02, 1, 1, -1, -1, 1, 1])
    rises = measure.band_rises(t, v, -0.5, 0.5)
    assert rises.size == 2
    assert rises[0] == pytest.approx(0.5 * (1 + 0.5 / 1.02 + 4 + 0.48 / 0.98) * NS, rel=1e-9)
    assert rises[1] == pytest.approx(8.5 * NS)
    assert measure.crossings(t, v, 0.0, "rise").size == 3
    with pytest.raises(ValueError, match="not below"):
        measure.band_rises(t, v, 0.5, -0.5)
    with pytest.raises(ValueError, match="NaN"):
        measure.band_rises(t, np.append(v[:-1], np.nan), -0.5, 0.5)

# output_errors and detector_offset
def replaced_ring(errors, n=16, period=1.25 * NS, drift=0.0):
    """Output rises of a ring whose edge k of each window comes from the reference.

    Each window's replaced edge sits errors[k] ahead of where the ring's own edge would have
    been, and the ring runs on from it. drift lengthens every period by that much per edge.
    """
    edges, opens, closes = [], [], []
    t = 10 * NS
    for error in [0.0] + list(errors):
        replaced = t - error
        opens.append(replaced - 300 * PS)
        closes.append(replaced + 200 * PS)
        edges.append(replaced)
        t, step = replaced, period
        for _ in range(n):
            t += step
            step += drift
            edges.append(t)
        edges.pop()
    return np.array(edges), np.array(opens), np.array(closes)


def test_output_errors_known_answer():
    edges, opens, closes = replaced_ring([40 * PS, -25 * PS, 7 * PS])
    e = measure.output_errors(edges, opens, closes)
    assert e.size == 4 and math.isnan(e[0])
    np.testing.assert_allclose(e[1:], [40 * PS, -25 * PS, 7 * PS], atol=0.01 * PS)


def test_output_errors_fit_through_jitter():
    edges, opens, closes = replaced_ring([-60 * PS], period=1.11 * NS)
    shaken = edges.copy()
    own = (edges > closes[0]) & (edges < opens[1])
    shaken[own] += np.where(np.arange(edges.size)[own] % 2, 4 * PS, -4 * PS)
    e = measure.output_errors(shaken, opens, closes)
    assert e[1] == pytest.approx(-60 * PS, abs=3 * PS)


def test_output_errors_skip_the_settling_periods():
    edges, opens, closes = replaced_ring([50 * PS])
    after = (edges > closes[0]) & (edges < opens[1])
    index = np.cumsum(after)
    edges[after] += 12 * PS * (1 - 0.5 ** index[after]) * 2
    e = measure.output_errors(edges, opens, closes)
    assert e[1] == pytest.approx(50 * PS + 24 * PS, abs=0.5 * PS)

def test_output_errors_missing_edges_give_nan():
    edges, opens, closes = replaced_ring([40 * PS, 40 * PS])
    gone = edges[(edges < opens[1]) | (edges > closes[1] + 1 * NS)]
    e = measure.output_errors(gone, opens, closes)
    assert math.isnan(e[1])
    few = measure.output_errors(edges, opens, closes, fit_edges=20)
    assert np.all(np.isnan(few))


def test_output_errors_reject_garbled_input():
    edges, opens, closes = replaced_ring([40 * PS])
    with pytest.raises(ValueError, match="NaN"):
        measure.output_errors(np.append(edges, np.nan), opens, closes)
    with pytest.raises(ValueError, match="opens again"):
        measure.output_errors(edges, [0.0, 1 * NS], [5 * NS, 6 * NS])
    with pytest.raises(ValueError, match="one-dimensional"):
        measure.output_errors(edges.reshape(1, -1), opens, closes)
    with pytest.raises(ValueError, match="2 or more"):
        measure.output_errors(edges, opens, closes, fit_edges=1)


def test_detector_offset():
    detector = [900 * PS, 12 * PS, 20 * PS]
    output = [np.nan, 2 * PS, -10 * PS]
    assert measure.detector_offset(detector, output, 2) == pytest.approx(20 * PS)
    assert measure.detector_offset(output, detector, 2) == pytest.approx(-20 * PS)
    with pytest.raises(ValueError, match="only 3"):
        measure.detector_offset(detector, output, 4)
    with pytest.raises(ValueError, match="no detector or output"):
        measure.detector_offset(detector, output, 3)
    with pytest.raises(ValueError, match="against"):
        measure.detector_offset(detector, output[1:], 2)

# lock_error
def test_lock_error_worst_of_tail():
    assert measure.lock_error([-900 * PS, 5 * PS, -8 * PS], 2) == pytest.approx(8 * PS)
    assert measure.lock_error([-900 * PS, -8 * PS, 5 * PS], 2) == pytest.approx(8 * PS)
    assert measure.lock_error([-900 * PS, 8 * PS, -5 * PS], 2) == pytest.approx(8 * PS)


def test_lock_error_nan_before_tail_is_ignored():
    assert measure.lock_error([np.nan, 3 * PS, 4 * PS], 2) == pytest.approx(4 * PS)


def test_lock_error_rejects():
    with pytest.raises(ValueError, match="only 2"):
        measure.lock_error([1 * PS, 2 * PS], 3)
    with pytest.raises(ValueError, match="no ref or fb edge"):
        measure.lock_error([1 * PS, 2 * PS, np.nan], 2)



# window_rms
def test_window_rms_about_its_own_mean():
    # +-5 ps about a 40 ps mean: 5 ps rms whatever the mean, and the windows before are left out
    e = [-900 * PS] + [45 * PS, 35 * PS] * 5
    assert measure.window_rms(e, 10) == pytest.approx(5 * PS)
    assert measure.window_rms([7 * PS] * 10, 10) == pytest.approx(0.0)


def test_window_rms_rejects():
    with pytest.raises(ValueError, match="only 2"):
        measure.window_rms([1 * PS, 2 * PS], 3)
    with pytest.raises(ValueError, match="no ref or fb edge"):
        measure.window_rms([1 * PS, np.nan, 2 * PS], 2)


# window_slope
def test_window_slope_of_tail():
    # falling 0.5 ps a window over the last four, after a start that is left out
    e = [60 * PS, 30 * PS, 10 * PS, 9.5 * PS, 9 * PS, 8.5 * PS]
    assert measure.window_slope(e, 4) == pytest.approx(-0.5 * PS)
    assert measure.window_slope(e[::-1][:4], 4) == pytest.approx(0.5 * PS)
    # an even scatter leaves a small slope of its own: +-3 ps alternating over 8 windows gives -2/7 ps
    assert measure.window_slope([3 * PS, -3 * PS] * 4, 8) == pytest.approx(-2 / 7 * PS)
    assert measure.window_slope([2 * PS] * 16, 16) == pytest.approx(0.0)


def test_window_slope_rejects():
    with pytest.raises(ValueError, match="only 3"):
        measure.window_slope([1 * PS, 2 * PS, 3 * PS], 4)
    with pytest.raises(ValueError, match="no ref or fb edge"):
        measure.window_slope([1 * PS, np.nan, 2 * PS], 2)
    with pytest.raises(ValueError, match="two windows"):
        measure.window_slope([1 * PS, 2 * PS], 1)


# time_mean
def test_time_mean_weights_time_not_samples():
    # 1 V for 1 ns on a fine grid, 0 V for 3 ns on a coarse one: 0.25 V, where the samples' mean is near 1
    t = np.r_[np.linspace(0, 1 * NS, 101), np.linspace(1.001 * NS, 4 * NS, 4)]
    v = np.r_[np.ones(101), np.zeros(4)]
    assert measure.time_mean(t, v, 0.0, 4 * NS) == pytest.approx(0.25, abs=0.001)
    assert measure.time_mean(t, v, 2 * NS, 4 * NS) == pytest.approx(0.0)


def test_time_mean_rejects():
    t = np.linspace(0, 4 * NS, 5)
    with pytest.raises(ValueError, match="not before"):
        measure.time_mean(t, t, 3 * NS, 1 * NS)
    with pytest.raises(ValueError, match="not inside"):
        measure.time_mean(t, t, 1 * NS, 5 * NS)


# pulse_widths and min_pulse_pct
def test_pulse_widths():
    t, v = square(10 * NS, 3 * NS, 4)
    highs, lows = measure.pulse_widths(t, v, 0.9, 0.0)
    np.testing.assert_allclose(highs, [3 * NS] * 4, rtol=1e-9)
    np.testing.assert_allclose(lows, [7 * NS] * 3, rtol=1e-9)


def test_pulse_widths_skip_partial_pulse():
    t, v = square(10 * NS, 3 * NS, 4)
    highs, lows = measure.pulse_widths(t, v, 0.9, 1 * NS)
    np.testing.assert_allclose(highs, [3 * NS] * 3, rtol=1e-9)
    np.testing.assert_allclose(lows, [7 * NS] * 3, rtol=1e-9)


def test_min_pulse_short_high():
    t, v = square(10 * NS, 3 * NS, 4)
    assert measure.min_pulse_pct(t, v, 0.9, 10 * NS, 0.0) == pytest.approx(30.0)


def test_min_pulse_short_low():
    t, v = square(10 * NS, 8 * NS, 4)
    assert measure.min_pulse_pct(t, v, 0.9, 10 * NS, 0.0) == pytest.approx(20.0)


def test_min_pulse_single_short_pulse():
    t, v = square(10 * NS, 5 * NS, 6)
    t[(t > 34.5 * NS) & (t < 36 * NS)] -= 1 * NS
    assert measure.min_pulse_pct(t, v, 0.9, 10 * NS, 0.0) == pytest.approx(40.0)
    assert measure.min_pulse_pct(t, v, 0.9, 10 * NS, 36 * NS) == pytest.approx(50.0)


def test_min_pulse_none():
    t, v = square(10 * NS, 3 * NS, 2)
    with pytest.raises(ValueError, match="no full pulse"):
        measure.min_pulse_pct(t, v, 0.9, 10 * NS, 12 * NS)


# mean_power
def test_mean_power_sign():
    t = np.linspace(0, 10 * NS, 11)
    v = np.full_like(t, 1.8)
    i = np.full_like(t, -1e-3)
    assert measure.mean_power(t, v, i, 2 * NS, 8 * NS) == pytest.approx(1.8e-3)
    assert measure.mean_power(t, v, -i, 2 * NS, 8 * NS) == pytest.approx(-1.8e-3)


def test_mean_power_interpolates_ends():
    t = np.arange(11.0)
    v = np.ones_like(t)
    i = -t
    assert measure.mean_power(t, v, i, 2.5, 7.5) == pytest.approx(5.0)
    assert measure.mean_power(t, v, i, 0.0, 2.5) == pytest.approx(1.25)


def test_mean_power_rejects():
    t = np.arange(11.0)
    v = np.ones_like(t)
    with pytest.raises(ValueError, match="not inside"):
        measure.mean_power(t, v, -t, 5.0, 11.0)
    with pytest.raises(ValueError, match="not inside"):
        measure.mean_power(t, v, -t, -1.0, 5.0)
    with pytest.raises(ValueError, match="not before"):
        measure.mean_power(t, v, -t, 5.0, 5.0)
    with pytest.raises(ValueError, match="samples"):
        measure.mean_power(t, v, -t[:-1], 1.0, 5.0)


# loop_alpha and loop_bandwidth
def test_loop_alpha():
    assert measure.loop_alpha(0.18, 140e-6, 10e-12, 50e6) == pytest.approx(0.0504)


def test_loop_bandwidth():
    assert measure.loop_bandwidth(0.2, 50e6) == pytest.approx(1.7757e6, rel=1e-4)
    assert measure.loop_bandwidth(0.05, 50e6) == pytest.approx(408.2e3, rel=1e-3)


@pytest.mark.parametrize("alpha", [0.0, 1.0, -0.1, 1.5, float("nan")])
def test_loop_bandwidth_rejects(alpha):
    with pytest.raises(ValueError, match="outside"):
        measure.loop_bandwidth(alpha, 50e6)


def test_loop_alpha_rejects():
    with pytest.raises(ValueError, match="outside"):
        measure.loop_alpha(4.0, 140e-6, 10e-12, 50e6)
    with pytest.raises(ValueError, match="icp"):
        measure.loop_alpha(0.18, 0.0, 10e-12, 50e6)


# mean_frequency
def test_mean_frequency_counts_span():
    t = np.linspace(0, 30 * NS, 30001)
    v = np.sin(2 * math.pi * 800e6 * t)
    assert measure.mean_frequency(t, v, 0.0, 5.1 * NS, 25.1 * NS) == pytest.approx(800e6, rel=1e-5)


def test_mean_frequency_averages_a_whole_disturbance_period():
    # the period swings 4% at 50 MHz; over 20 ns the mean is the mean rate, whatever the start
    t = np.linspace(0, 60 * NS, 600001)
    phase = 800e6 * t + 0.04 * 800e6 / (2 * math.pi * 50e6) * np.sin(2 * math.pi * 50e6 * t)
    v = np.sin(2 * math.pi * phase)
    for start in (5.0, 7.3, 11.9):
        assert measure.mean_frequency(t, v, 0.0, start * NS, (start + 20) * NS) == pytest.approx(
            800e6, rel=2e-5)


def test_mean_frequency_rejects():
    t = np.linspace(0, 5 * NS, 5001)
    v = np.sin(2 * math.pi * 300e6 * t)
    with pytest.raises(ValueError, match="do not cover"):
        measure.mean_frequency(t, v, 0.0, 0.0, 4 * NS)
    with pytest.raises(ValueError, match="not inside"):
        measure.mean_frequency(t, v, 0.0, 1 * NS, 6 * NS)
    with pytest.raises(ValueError, match="not before"):
        measure.mean_frequency(t, v, 0.0, 3 * NS, 1 * NS)


# window_edge_counts
def test_window_edge_counts():
    t_open = np.array([0.0, 20.0, 40.0, 60.0]) * NS
    t_fb = np.concatenate([np.arange(16) * 1.25 + 0.5, np.arange(15) * 1.3 + 20.5,
                           np.arange(17) * 1.17 + 40.5]) * NS
    assert measure.window_edge_counts(t_fb, t_open).tolist() == [16, 15, 17]


def test_window_edge_counts_rejects():
    with pytest.raises(ValueError, match="at least 2"):
        measure.window_edge_counts([1 * NS], [0.0])
    with pytest.raises(ValueError, match="NaN"):
        measure.window_edge_counts([1 * NS, math.nan], [0.0, 2 * NS])


# edge_spur_dbc
def grid_edges(f0, periods, deviation):
    t = np.arange(int(f0 / 50e6) * periods) / f0 + 3 * NS
    return t + deviation(t)


def test_edge_spur_sine():
    # 10 ps at 50 MHz on an 800 MHz clock: 20 log10(pi 800e6 10e-12) = -32.0 dBc
    edges = grid_edges(800e6, 10, lambda t: 10 * PS * np.sin(2 * math.pi * 50e6 * t + 0.3))
    spur = measure.edge_spur_dbc(edges, 50e6, 0.0, 1.0)
    assert spur == pytest.approx(20 * math.log10(math.pi * 800e6 * 10 * PS), abs=0.05)
    assert spur == pytest.approx(-32.0, abs=0.05)


def test_edge_spur_sawtooth_matches_plan():
    # a sawtooth of 15 ps peak to peak a reference period at 900 MHz sits near -37.4 dBc
    edges = grid_edges(900e6, 10, lambda t: 15 * PS * ((t * 50e6) % 1.0))
    spur = measure.edge_spur_dbc(edges, 50e6, 0.0, 1.0)
    assert spur == pytest.approx(20 * math.log10(900e6 * 15 * PS), abs=0.3)


def test_edge_spur_ignores_grid_and_other_harmonics():
    slow = grid_edges(800e6 * (1 + 3e-4), 10,
                      lambda t: 10 * PS * np.sin(2 * math.pi * 100e6 * t))
    assert measure.edge_spur_dbc(slow, 50e6, 0.0, 1.0) < -70
    doubled = grid_edges(800e6, 10, lambda t: 20 * PS * np.sin(2 * math.pi * 50e6 * t))
    single = grid_edges(800e6, 10, lambda t: 10 * PS * np.sin(2 * math.pi * 50e6 * t))
    gap = measure.edge_spur_dbc(doubled, 50e6, 0.0, 1.0) - measure.edge_spur_dbc(single, 50e6, 0.0, 1.0)
    assert gap == pytest.approx(6.02, abs=0.05)


def test_edge_spur_on_sampled_differential_output():
    # the mux output's spur: rises found on the waveform, then the same method
    f0 = 800e6
    t = np.arange(0, 220 * NS, 1 * PS)
    shift = 10 * PS * np.sin(2 * math.pi * 50e6 * t)
    v = 0.6 * np.sin(2 * math.pi * f0 * (t - shift))
    rises = measure.band_rises(t, v, -0.45, 0.45)
    spur = measure.edge_spur_dbc(rises, 50e6, 10 * NS, 210 * NS)
    assert spur == pytest.approx(-32.0, abs=0.1)


def test_edge_spur_span_selects_edges():
    edges = grid_edges(800e6, 12, lambda t: 30 * PS * np.sin(2 * math.pi * 50e6 * t) * (t < 60 * NS))
    late = measure.edge_spur_dbc(edges, 50e6, 80 * NS, 1.0)
    early = measure.edge_spur_dbc(edges, 50e6, 0.0, 55 * NS)
    assert early == pytest.approx(20 * math.log10(math.pi * 800e6 * 30 * PS), abs=0.1)
    assert late < -70


def test_edge_spur_rejects():
    edges = grid_edges(800e6, 10, lambda t: 0 * t)
    with pytest.raises(ValueError, match="two reference periods"):
        measure.edge_spur_dbc(edges[:20], 50e6, 0.0, 1.0)
    with pytest.raises(ValueError, match="need at least 8"):
        measure.edge_spur_dbc(edges, 50e6, 2.0, 3.0)
    with pytest.raises(ValueError, match="NaN"):
        measure.edge_spur_dbc(np.append(edges, math.nan), 50e6, 0.0, 1.0)
    with pytest.raises(ValueError, match="repeated"):
        measure.edge_spur_dbc(np.append(edges, edges[5]), 50e6, 0.0, 1.0)
    with pytest.raises(ValueError, match="f_ref"):
        measure.edge_spur_dbc(edges, 0.0, 0.0, 1.0)


# decay_alpha and model_gap_pct
def decay(alpha, start, periods):
    return start * (1 - alpha) ** np.arange(periods)


def test_decay_alpha_known():
    assert measure.decay_alpha(decay(0.13, -800 * PS, 10), 10 * PS) == pytest.approx(0.13, rel=1e-9)
    assert measure.decay_alpha(decay(0.26, 800 * PS, 10), 10 * PS) == pytest.approx(0.26, rel=1e-9)


def test_decay_alpha_uses_periods_above_floor():
    e = np.append(decay(0.13, -800 * PS, 10), [3 * PS, -2 * PS, 1 * PS])
    assert measure.decay_alpha(e[:11], 10 * PS) == pytest.approx(
        1 - np.polyfit(e[:10], e[1:11], 1)[0], rel=1e-9)
    assert measure.decay_alpha(decay(0.13, -800 * PS, 10), 10 * PS) == pytest.approx(0.13, rel=1e-9)


def test_decay_alpha_static_error():
    # settling towards -5 ps: e[k+1] + 5 = 0.88 (e[k] + 5)
    e = -400 * PS * 0.88 ** np.arange(30) - 5 * PS
    assert measure.decay_alpha(e, 10 * PS) == pytest.approx(0.12, rel=1e-6)


def test_decay_alpha_rejects():
    with pytest.raises(ValueError, match="need at least 3"):
        measure.decay_alpha([800 * PS, 5 * PS, 1 * PS], 10 * PS)
    with pytest.raises(ValueError, match="does not move"):
        measure.decay_alpha([400 * PS] * 5, 10 * PS)
    with pytest.raises(ValueError, match="NaN"):
        measure.decay_alpha([800 * PS, math.nan, 400 * PS, 300 * PS], 10 * PS)


def test_model_gap_equal_is_zero():
    e = decay(0.13, -800 * PS, 10)
    assert measure.model_gap_pct(e, e, 10 * PS) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("scale", [1.25, 0.75])
def test_model_gap_alpha_25_pct_off_fails(scale):
    transistors = decay(0.13, -800 * PS, 11)
    model = decay(0.13 * scale, -800 * PS, 11)
    gap = measure.model_gap_pct(transistors, model, 10 * PS)
    assert gap > 20
    assert gap == pytest.approx(max(25.0, 100 * abs(((1 - 0.13 * scale) / 0.87) ** 10 - 1)), rel=1e-6)


def test_model_gap_order_of_worst():
    # a model off in its first period only is caught by the per-period share, in either order
    transistors = decay(0.13, -800 * PS, 11)
    model = transistors.copy()
    model[2] *= 1.3
    assert measure.model_gap_pct(transistors, model, 10 * PS) == pytest.approx(30.0, rel=1e-6)
    model = transistors.copy()
    model[9] *= 0.7
    assert measure.model_gap_pct(transistors, model, 10 * PS) == pytest.approx(30.0, rel=1e-6)


def test_model_gap_small_alpha_error_passes():
    transistors = decay(0.13, -800 * PS, 11)
    model = decay(0.13 * 1.05, -800 * PS, 11)
    assert 4 < measure.model_gap_pct(transistors, model, 10 * PS) < 8


def test_model_gap_sign_swapped_fails():
    transistors = decay(0.13, -800 * PS, 11)
    assert measure.model_gap_pct(transistors, -transistors, 10 * PS) >= 200


def test_model_gap_rejects():
    e = decay(0.13, -800 * PS, 10)
    with pytest.raises(ValueError, match="against"):
        measure.model_gap_pct(e, e[:-1], 10 * PS)
    with pytest.raises(ValueError, match="NaN"):
        measure.model_gap_pct(e, np.append(e[:-1], math.nan), 10 * PS)
    with pytest.raises(ValueError, match="fewer than 3"):
        measure.model_gap_pct(e * 1e-3, e * 1e-3, 10 * PS)


# edge_pp_per_period
def test_edge_pp_sawtooth():
    # 15 ps a reference period in 16 steps: 15 * 15/16 ps peak to peak, less the line's small tilt
    edges = grid_edges(800e6, 10, lambda t: 15 * PS * ((t * 50e6) % 1.0))
    pp = measure.edge_pp_per_period(edges, 50e6, 3 * NS, 3 * NS + 200 * NS)
    assert pp == pytest.approx(15 * 15 / 16 * PS, abs=0.4 * PS)


def test_edge_pp_one_late_edge_a_period():
    def late(t):
        return 6 * PS * (np.round((t - 3 * NS) * 800e6) % 16 == 5)
    edges = grid_edges(800e6, 10, late)
    pp = measure.edge_pp_per_period(edges, 50e6, 3 * NS, 3 * NS + 200 * NS)
    assert pp == pytest.approx(6 * PS, abs=0.1 * PS)


def test_edge_pp_ignores_a_steady_period_error():
    edges = grid_edges(800e6 * (1 + 1e-3), 10, lambda t: 0 * t)
    assert measure.edge_pp_per_period(edges, 50e6, 3 * NS, 200 * NS) < 0.01 * PS


def test_edge_pp_rejects():
    edges = grid_edges(800e6, 10, lambda t: 0 * t)
    with pytest.raises(ValueError):
        measure.edge_pp_per_period(edges, 50e6, 50 * NS, 40 * NS)
    with pytest.raises(ValueError):
        measure.edge_pp_per_period(edges[:3], 50e6, 0.0, 1.0)
    with pytest.raises(ValueError):
        measure.edge_pp_per_period(edges, 50e6, 3 * NS, 3 * NS + 19 * NS)


# excursion_after
def dips(t, edges, depth, delay=0.6 * NS, width=1 * NS):
    v = np.full_like(t, 0.9)
    for edge in edges:
        shape = 1 - np.abs(t - edge - delay) / (width / 2)
        v -= depth * np.clip(shape, 0, None)
    return v


def test_excursion_triangle_dip():
    t = np.arange(0, 200 * NS, 5 * PS)
    edges = 13 * NS + np.arange(10) * 20 * NS
    v = dips(t, edges, 3e-3)
    # a larger bump 6 ns after each edge lies outside the 2 ns span
    v += dips(t, edges + 6 * NS, -10e-3) - 0.9
    assert measure.excursion_after(t, v, edges, 2 * NS, 0.0, 200 * NS) == pytest.approx(3e-3, rel=1e-3)


def test_excursion_worst_edge_and_ramp():
    t = np.arange(0, 200 * NS, 5 * PS)
    edges = 13 * NS + np.arange(10) * 20 * NS
    depth = np.where(np.arange(10) == 7, 5e-3, 1e-3)
    v = np.full_like(t, 0.9)
    for edge, d in zip(edges, depth):
        v += dips(t, [edge], d) - 0.9
    assert measure.excursion_after(t, v, edges, 2 * NS, 0.0, 200 * NS) == pytest.approx(5e-3, rel=1e-3)
    # edges before t0 are left out
    assert measure.excursion_after(t, v, edges, 2 * NS, 160 * NS, 200 * NS) == pytest.approx(1e-3, rel=1e-3)
    ramp = 0.9 + 1e6 * t
    assert measure.excursion_after(t, ramp, edges, 2 * NS, 0.0, 200 * NS) == pytest.approx(2e-3, rel=1e-3)


def test_excursion_rejects():
    t = np.arange(0, 20 * NS, 5 * PS)
    v = np.full_like(t, 0.9)
    with pytest.raises(ValueError):
        measure.excursion_after(t, v, [19.5 * NS], 2 * NS, 0.0, 20 * NS)
    with pytest.raises(ValueError):
        measure.excursion_after(t, v, [5 * NS], 0.0, 0.0, 20 * NS)


# running_mean
def test_running_mean_removes_a_ripple_of_its_own_period():
    t = np.arange(0, 100 * NS, 2 * PS)
    ripple = 0.9 + 0.6e-3 * np.sin(2 * math.pi * 800e6 * t)
    mean = measure.running_mean(t, ripple, 1.25 * NS)
    assert np.max(np.abs(mean[t > 2 * NS] - 0.9)) < 1e-6


def test_running_mean_of_a_ramp_lags_by_half_the_width():
    t = np.sort(np.concatenate([np.arange(0, 50 * NS, 7 * PS), [12.3456 * NS]]))
    ramp = 1e6 * t
    mean = measure.running_mean(t, ramp, 2 * NS)
    late = t > 3 * NS
    assert np.allclose(mean[late], 1e6 * (t[late] - 1 * NS), atol=1e-9)


def test_running_mean_keeps_a_kick_beneath_a_ripple():
    t = np.arange(0, 200 * NS, 2 * PS)
    edges = 13 * NS + np.arange(10) * 20 * NS
    v = dips(t, edges, 2e-3, delay=1.5 * NS, width=3 * NS) + 0.6e-3 * np.sin(2 * math.pi * 800e6 * t)
    raw = measure.excursion_after(t, v, edges, 4 * NS, 0.0, 200 * NS)
    smooth = measure.excursion_after(t, measure.running_mean(t, v, 1.25 * NS), edges, 4 * NS, 0.0, 200 * NS)
    assert raw > 2.4e-3
    assert 1.2e-3 < smooth < 2.0e-3


def test_running_mean_rejects():
    t = np.arange(0, 10 * NS, 5 * PS)
    with pytest.raises(ValueError):
        measure.running_mean(t, np.zeros_like(t), 0.0)
    with pytest.raises(ValueError):
        measure.running_mean(t, np.zeros(3), 1 * NS)
