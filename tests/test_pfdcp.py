import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import pfdcp

PS = 1e-12
UA = 1e-6


# charge curve
def test_lock_error_on_a_line():
    e = np.array([-30, -10, 0, 10, 30]) * PS
    q = -150 * UA * (e - 7 * PS)
    assert pfdcp.worst_lock_error(e, q, 0.0) == pytest.approx(7 * PS)
    # a steady source current of 1.5 nA over 20 ns moves the lock 0.2 ps later
    assert pfdcp.worst_lock_error(e, q, 1.5e-9 * 20e-9) == pytest.approx(7.2 * PS)
    assert pfdcp.charge_slope(e, q) == pytest.approx(-150 * UA)


def test_lock_error_in_a_dead_zone_takes_the_far_end():
    e = np.array([-20, -10, -4, 0, 4, 10, 20]) * PS
    q = np.array([2, 1, 0, 0, 0, -1, -2]) * 1e-15
    assert sorted(pfdcp.lock_errors(e, q, 0.0)) == [pytest.approx(-4 * PS), pytest.approx(0.0), pytest.approx(4 * PS)]
    assert abs(pfdcp.worst_lock_error(e, q, 0.0)) == pytest.approx(4 * PS)
    # unequal ends, given in either order, give the larger one
    q2 = np.array([2, 1, 0, 0, 0, 0, -2]) * 1e-15
    assert pfdcp.worst_lock_error(e, q2, 0.0) == pytest.approx(10 * PS)
    assert pfdcp.worst_lock_error(e[::-1], q2[::-1], 0.0) == pytest.approx(10 * PS)


def test_lock_error_refuses_swapped_pump():
    e = np.array([-20, 0, 20]) * PS
    with pytest.raises(ValueError, match="swapped"):
        pfdcp.lock_errors(e, 100 * UA * e, 0.0)


def test_lock_error_outside_the_simulated_errors_fails():
    e = np.array([-20, 0, 20]) * PS
    with pytest.raises(ValueError, match="outside"):
        pfdcp.lock_errors(e, -100 * UA * e - 5e-15, 0.0)


def test_lock_error_extended_past_the_simulated_errors():
    e = np.array([-20, 0, 20]) * PS
    error, extended = pfdcp.lock_error_extended(e, -100 * UA * e - 5e-15, 0.0)
    assert extended
    assert error == pytest.approx(-50 * PS)
    error, extended = pfdcp.lock_error_extended(e, -100 * UA * e + 3e-15, 0.0)
    assert extended
    assert error == pytest.approx(30 * PS)
    error, extended = pfdcp.lock_error_extended(e, -100 * UA * e - 1e-15, 0.0)
    assert not extended
    assert error == pytest.approx(-10 * PS)


@pytest.mark.parametrize("e, q", [([], []), ([1e-12, 2e-12], [1e-18, 0]),
                                  ([0, 1e-12, float("nan")], [0, -1, -2]), ([0, 1e-12, 2e-12], [0, -1e-18]),
                                  ([0, 0, 1e-12], [1, 0, -1])])
def test_lock_error_garbled(e, q):
    with pytest.raises(ValueError):
        pfdcp.lock_errors(e, q, 0.0)


# SIGN threshold
def test_sign_threshold_between_straddling_pair_in_any_order():
    e = np.array([5, -5, 1, -1, 3, -3]) * PS
    sign = (e > -2 * PS).astype(int)
    threshold, resolution = pfdcp.sign_threshold(e, sign)
    assert threshold == pytest.approx(-2 * PS)
    assert resolution == pytest.approx(2 * PS)


def test_sign_threshold_refuses_inverted_sign():
    e = np.array([-3, -1, 1, 3]) * PS
    with pytest.raises(ValueError, match="does not go"):
        pfdcp.sign_threshold(e, [1, 1, 0, 0])


def test_sign_threshold_refuses_two_flips():
    e = np.array([-3, -1, 1, 3]) * PS
    with pytest.raises(ValueError, match="changes 3 times"):
        pfdcp.sign_threshold(e, [0, 1, 0, 1])


# trim search
def test_trim_search_walks_down_to_the_threshold():
    # 20.5 ps offset, 2 ps a code: SIGN reverses after eleven steps down
    code, error, steps = pfdcp.trim_search(lambda c: (20.5 + 2 * c) * PS, 0.0)
    assert code == -11
    # it then dithers between -11 (-1.5 ps) and -10 (+0.5 ps): the worse one is kept
    assert error == pytest.approx(-1.5 * PS)
    assert steps == 11


def test_trim_search_walks_up_for_a_negative_offset():
    code, error, _ = pfdcp.trim_search(lambda c: (-9 + 2 * c) * PS, 0.0)
    assert code == 5
    assert error == pytest.approx(1 * PS)
    code, error, _ = pfdcp.trim_search(lambda c: (-9.5 + 2 * c) * PS, 0.0)
    assert error == pytest.approx(-1.5 * PS)


def test_trim_search_majority_of_sixteen():
    # SIGN right in 9 of 16 periods still steps the right way
    calls = {"n": 0}

    def noisy(error):
        calls["n"] += 1
        right = 1 if error > 0 else 0
        return right if calls["n"] % 16 < 9 else 1 - right

    code, _, _ = pfdcp.trim_search(lambda c: (6 + 2 * c) * PS, 0.0, sign_of=noisy)
    assert code == -3


def test_trim_search_starts_past_ldet():
    # 70 ps untrimmed, past LDET's window: the logic trims in ACQUIRE, so the search goes on
    code, error, _ = pfdcp.trim_search(lambda c: (70 + 2.5 * c) * PS, 0.0)
    assert code in (-28, -29)
    assert abs(error) <= 2.5 * PS


def test_trim_search_out_of_range_fails():
    with pytest.raises(ValueError, match="out of range"):
        pfdcp.trim_search(lambda c: (50 + 0.5 * c) * PS, 0.0)


# spur
def test_spur_of_a_sawtooth_matches_the_plan():
    # 15 ps at 900 MHz: 20 log10(f0 e) = -37.4 dBc
    flat = np.zeros(64)
    value = pfdcp.spur_dbc(900e6, 20e-9, 15 * PS, 0.0, flat, 0.5)
    assert value == pytest.approx(20 * math.log10(900e6 * 15 * PS), abs=0.1)


def test_spur_doubles_with_twice_the_error():
    flat = np.zeros(64)
    one = pfdcp.spur_dbc(800e6, 20e-9, 10 * PS, 0.0, flat, 0.5)
    two = pfdcp.spur_dbc(800e6, 20e-9, 5 * PS, 5 * PS, flat, 0.5)
    four = pfdcp.spur_dbc(800e6, 20e-9, 20 * PS, 0.0, flat, 0.5)
    assert two == pytest.approx(one)
    assert four - one == pytest.approx(6.02, abs=0.05)


def test_spur_grows_with_ripple():
    ripple = pfdcp.ripple_wave(-1e-15 * 20, 1e-6, 10e-12, 20e-9, 0.0)
    plain = pfdcp.spur_dbc(900e6, 20e-9, 5 * PS, 0.0, np.zeros(64), 0.5)
    rippled = pfdcp.spur_dbc(900e6, 20e-9, 5 * PS, 0.0, ripple, 0.5)
    assert rippled > plain


def test_spur_refuses_garbled_input():
    with pytest.raises(ValueError):
        pfdcp.spur_dbc(900e6, 20e-9, 5 * PS, -1 * PS, np.zeros(8), 0.5)
    with pytest.raises(ValueError):
        pfdcp.spur_dbc(900e6, 20e-9, 5 * PS, 0.0, np.zeros(8), 0.0)
    with pytest.raises(ValueError):
        pfdcp.spur_dbc(900e6, 20e-9, 5 * PS, 0.0, [], 0.5)


def test_ripple_wave_steps_then_ramps_back():
    v = pfdcp.ripple_wave(-2e-14, 1e-6, 10e-12, 20e-9, 0.0, points=100)
    assert v[0] == pytest.approx(-2e-3)
    assert v[-1] == pytest.approx(-2e-3 + 1e-6 * 20e-9 * 0.99 / 10e-12)


# compliance
def test_compliance_band_edges():
    v = np.arange(0.3, 1.51, 0.1)
    up = np.full(v.size, 100e-6)
    dn = np.full(v.size, 100e-6)
    dn[v < 0.45] = 80e-6          # too weak near VSS
    up[v > 1.25] = 85e-6          # too weak near VDD
    low, high = pfdcp.compliance(v, up, dn)
    assert low == pytest.approx(0.5)
    assert high == pytest.approx(1.2)


def test_compliance_sign_of_currents_does_not_matter():
    v = np.linspace(0.3, 1.5, 7)
    low, high = pfdcp.compliance(v, -np.full(7, 1e-4), np.full(7, 1e-4))
    assert (low, high) == (pytest.approx(0.3), pytest.approx(1.5))


def test_compliance_fails_when_mid_disagrees():
    v = np.linspace(0.3, 1.5, 7)
    with pytest.raises(ValueError, match="mid-compliance"):
        pfdcp.compliance(v, np.full(7, 1e-4), np.full(7, 0.5e-4))


def test_compliance_refuses_falling_sweep():
    v = np.linspace(1.5, 0.3, 7)
    with pytest.raises(ValueError):
        pfdcp.compliance(v, np.full(7, 1e-4), np.full(7, 1e-4))


# window end
def window(fall, x3_fall, x3=0.0, ref=0.0, kind="acq"):
    return {"kind": kind, "rise": -1e-9, "fall": fall, "x3": x3, "ref": ref, "x3_fall": x3_fall}


def test_window_overshoot_zero_when_every_window_ends_in_time():
    windows = [window(0.27e-9, 0.46e-9, kind="aligned"), window(0.28e-9, 0.45e-9), window(0.30e-9, 0.44e-9)]
    margin, overshoot = pfdcp.window_overshoot(windows)
    assert margin == pytest.approx(140 * PS)
    assert overshoot == 0.0


def test_window_overshoot_takes_the_worst_window():
    # the second window's SEL falls 35 ps after x3 has fallen
    windows = [window(0.27e-9, 0.46e-9), window(0.48e-9, 0.445e-9), window(0.44e-9, 0.43e-9)]
    margin, overshoot = pfdcp.window_overshoot(windows)
    assert margin == pytest.approx(-35 * PS)
    assert overshoot == pytest.approx(35 * PS)


def test_window_overshoot_skips_windows_without_both_edges():
    windows = [window(5e-9, None, ref=None, kind="aligned"), window(0.6e-9, None, x3=None),
               window(0.29e-9, 0.45e-9)]
    assert pfdcp.window_overshoot(windows) == (pytest.approx(160 * PS), 0.0)


def test_window_overshoot_fails_with_no_closed_window():
    with pytest.raises(ValueError, match="no window closed"):
        pfdcp.window_overshoot([window(5e-9, None, ref=None)])
    with pytest.raises(ValueError, match="no window closed"):
        pfdcp.window_overshoot([])


def test_bench_fails_without_seldiv_in_the_netlist(stub_corner):
    env = stub_corner("* no seldiv here\n.subckt vco_stage a b\n.ends\n")
    bench = Path(__file__).resolve().parent.parent / "benches" / "pfdcp.py"
    result = subprocess.run([sys.executable, str(bench)], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "the netlist lacks seldiv, seldiv_dff" in result.stderr
