import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402

PS = 1e-12
F_REF = 50e6


def linear_params(gain=0.7, detector=120e-6, c_loop=10e-12, hold_leak=0.0, static=0.0, load=0.0):
    """A ring whose every band runs 800 MHz at 0.9 V with kappa = gain there, and a plain pump."""
    params = {"vdd": 1.8, "temp_c": 27, "f_ref": F_REF, "vctrl_min": 0.35, "vctrl_max": 1.45, "vctrl_start": 0.9}
    for band in range(16):
        params[f"ring_points_b{band}"] = 2
        for index, v in enumerate((0.35, 1.45)):
            params[f"ring_v_b{band}_{index}"] = v
            params[f"ring_f_b{band}_{index}"] = 800e6 * (1 - gain * (v - 0.9))
    params.update({"ring_supply_lo": 1.71, "ring_supply_hi": 1.89, "ring_scale_supply_lo": 1.0,
                   "ring_scale_supply_hi": 1.0, "ring_temp_lo": -40, "ring_temp_hi": 125,
                   "ring_scale_temp_lo": 1.0, "ring_scale_temp_hi": 1.0, "ring_scale_band": 7})
    params["pump_points"] = 2
    params["leak_points"] = 2
    params["load_points"] = 2
    for index, v in enumerate((0.35, 1.45)):
        params[f"pump_v_{index}"] = v
        params[f"leak_v_{index}"] = v
        params[f"load_v_{index}"] = v
        for band in range(16):
            params[f"load_c_b{band}_{index}"] = load
        for band in range(16):
            params[f"pump_up_b{band}_{index}"] = detector
            params[f"pump_dn_b{band}_{index}"] = detector
            params[f"leak_idle_b{band}_{index}"] = 0.0
            for label in ("m32", "0", "p31"):
                params[f"leak_hold_{label}_b{band}_{index}"] = hold_leak
    params.update({f"preset_v_{code}": 0.9 - 0.02 * code for code in range(8)})
    params.update({"c_loop": c_loop, "preset_tau_s": 20e-9, "trim_lsb_up": 0.0, "trim_lsb_down": 0.0,
                   "pfd_slope_ref_leads": -detector, "pfd_slope_ref_lags": -detector,
                   "pfd_static_charge": static, "pfd_dead_zone_s": 0.0, "pfd_band": 7, "pfd_vctrl": 0.9,
                   "window_end_fraction": 0.25, "timeout_aligned_s": 12e-9, "timeout_acq_s": 5e-9,
                   "timeout_lock_extra_s": 100e-12, "ldet_threshold_lead_s": 60e-12,
                   "ldet_threshold_lag_s": 60e-12})
    for n in range(12, 19):
        params[f"band_n{n}"] = 7
        vlock = 0.9 + (1 - n * F_REF / 800e6) / gain
        params[f"vlock_n{n}"] = vlock
        params[f"kappa_n{n}"] = gain * 800e6 / (n * F_REF)
    return params


# params files
def test_params_round_trip(tmp_path):
    path = tmp_path / "p.txt"
    model.write_params({"alpha": 0.15, "c_loop": 1.0182e-11}, path, "written by a test")
    assert path.read_text().splitlines()[0] == "# written by a test"
    assert model.read_params(path) == {"alpha": 0.15, "c_loop": 1.0182e-11}


@pytest.mark.parametrize("text", ["alpha 0.15\n", "alpha = fast\n", "alpha = 0.1\nalpha = 0.2\n",
                                  "alpha = nan\n", "# only a comment\n"])
def test_garbled_params_fail(tmp_path, text):
    path = tmp_path / "p.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.read_params(path)


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_params(tmp_path / "none.txt")


def test_write_params_refuses_a_non_number(tmp_path):
    with pytest.raises(ValueError):
        model.write_params({"alpha": math.inf}, tmp_path / "p.txt", "test")


# alpha and bandwidth
def test_fit_alpha_of_a_geometric_settling():
    errors = [-800 * PS * 0.85 ** k - 10 * PS * (1 - 0.85 ** k) for k in range(15)]
    assert model.fit_alpha(errors) == pytest.approx(0.15, abs=1e-9)


def test_fit_alpha_of_a_settling_from_the_slow_side():
    errors = [300 * PS * 0.9 ** k for k in range(15)]
    assert model.fit_alpha(errors) == pytest.approx(0.10, abs=1e-9)


def test_fit_alpha_needs_windows_above_the_floor():
    with pytest.raises(ValueError):
        model.fit_alpha([30 * PS, 15 * PS, 5 * PS, 1 * PS])


def test_loop_bandwidth():
    assert model.loop_bandwidth_hz(0.2, F_REF) == pytest.approx(1.7757e6, rel=1e-4)
    with pytest.raises(ValueError):
        model.loop_bandwidth_hz(1.2, F_REF)


def test_worst_case_in_either_order():
    low, high = (0.1, 12, 31, "low"), (0.3, 18, -32, "high")
    assert model.worst([low, high]) == high
    assert model.worst([high, low]) == high
    with pytest.raises(ValueError):
        model.worst([])


# the model itself, in Icarus
def test_step_response_settles_with_the_predicted_alpha(tmp_path):
    params = linear_params()
    # alpha = kappa g / (C f_ref), kappa at the lock point (N = 16, 800 MHz)
    expected = 0.7 * 120e-6 / (10e-12 * F_REF)
    errors = model.step_response(params, -100 * PS, 4, 12, tmp_path)
    assert errors[0] == pytest.approx(-100 * PS, abs=1 * PS)
    assert all(abs(later) < abs(earlier) for earlier, later in zip(errors, errors[1:]))
    assert model.fit_alpha(errors, floor_s=5 * PS) == pytest.approx(expected, rel=0.03)


def test_stage_load_slows_the_step_response(tmp_path):
    # the stages' load adds to the pump's capacitor: 10 pF of load acts as 10 pF more capacitor
    loaded = model.step_response(linear_params(load=10e-12), -100 * PS, 4, 12, tmp_path)
    larger = model.step_response(linear_params(c_loop=20e-12), -100 * PS, 4, 12, tmp_path)
    bare = model.step_response(linear_params(), -100 * PS, 4, 12, tmp_path)
    assert loaded == pytest.approx(larger, abs=0.01 * PS)
    assert model.fit_alpha(loaded, floor_s=5 * PS) < 0.6 * model.fit_alpha(bare, floor_s=5 * PS)
    expected = 0.7 * 120e-6 / (20e-12 * F_REF)
    assert model.predicted_alpha(linear_params(load=10e-12), 7, 0.9, 0.7) == pytest.approx(expected, rel=1e-6)


def test_step_response_from_the_slow_side(tmp_path):
    params = linear_params(detector=60e-6)
    expected = 0.7 * 60e-6 / (10e-12 * F_REF)
    errors = model.step_response(params, 50 * PS, 4, 12, tmp_path)
    assert errors[0] == pytest.approx(50 * PS, abs=1 * PS)
    assert model.fit_alpha(errors, floor_s=5 * PS) == pytest.approx(expected, rel=0.03)


def test_step_response_with_a_missing_parameter_fails(tmp_path):
    params = linear_params()
    del params["c_loop"]
    with pytest.raises(model.ModelError):
        model.step_response(params, -100 * PS, 4, 5, tmp_path)


def test_step_response_reports_a_broken_assertion(tmp_path):
    # a start 40% fast of the compliance edge drives VCTRL outside it
    params = linear_params()
    params["vctrl_min"] = 0.85
    with pytest.raises(model.ModelError, match="assertions failed"):
        model.step_response(params, -900 * PS, 4, 5, tmp_path)


def turned_params(turn_v):
    """Every band falls as linear_params's up to turn_v and rises again above it."""
    params = linear_params()
    for band in range(16):
        f_turn = 800e6 * (1 - 0.7 * (turn_v - 0.9))
        points = [(0.35, 800e6 * (1 - 0.7 * (0.35 - 0.9))), (turn_v, f_turn), (1.45, f_turn * 1.1)]
        params[f"ring_points_b{band}"] = len(points)
        for index, (v, f) in enumerate(points):
            params[f"ring_v_b{band}_{index}"] = v
            params[f"ring_f_b{band}_{index}"] = f
    return params


def test_vctrl_above_a_turned_curve_is_an_assertion(tmp_path):
    # the run starts at 0.9 V, above the turn at 0.85 V
    with pytest.raises(model.ModelError, match="turn at 0.850 V"):
        model.step_response(turned_params(0.85), -100 * PS, 4, 5, tmp_path)


def test_a_turn_the_loop_never_reaches_is_no_assertion(tmp_path):
    errors = model.step_response(turned_params(1.3), -100 * PS, 4, 12, tmp_path)
    assert abs(errors[-1]) < abs(errors[0])


def drift_end(tmp_path, hold_leak):
    params = linear_params(hold_leak=hold_leak)
    path = model.params_file(params, tmp_path)
    vvp = model.compile_model(tmp_path, model.MODEL / "drift_bench.sv")
    text = model.run_model(vvp, path, {"band": 7, "nsel": 4, "trim": 0, "stop_high": 0}, tmp_path)
    values = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    return float(values["f_lock_hz"]), float(values["f_end_hz"])


def test_hold_leakage_moves_the_free_running_ring(tmp_path):
    # 20 nA into 10 pF for 10 us is 20 mV, which slows the ring by kappa * 20 mV
    f_lock, still = drift_end(tmp_path / "still", 0.0)
    _, leaking = drift_end(tmp_path / "leaking", 20e-9)
    kappa = 0.7
    assert (leaking - still) / f_lock == pytest.approx(-kappa * 20e-3, rel=0.05)


def test_predicted_alpha_from_the_gains():
    params = linear_params()
    assert model.predicted_alpha(params, 7, 0.9, 0.7) == pytest.approx(0.7 * 120e-6 / (10e-12 * F_REF))
    # half the pump's current in a band halves alpha
    for index in range(2):
        params[f"pump_up_b3_{index}"] = 60e-6
        params[f"pump_dn_b3_{index}"] = 60e-6
    assert model.predicted_alpha(params, 3, 0.9, 0.7) == pytest.approx(0.5 * 0.7 * 120e-6 / (10e-12 * F_REF))


def test_untrimmed_offset_balances_the_static_charge_and_the_idle_current():
    # -2 fC a window against 50 nA for 20 ns (+1 fC) leaves -1 fC for a 120 uA slope: REF lags 8.33 ps
    params = linear_params(static=-2e-15)
    for index in range(2):
        params[f"leak_idle_b7_{index}"] = 50e-9
    assert model.untrimmed_offset(params, 7, 0.9) == pytest.approx(-1e-15 / 120e-6)
    params["pfd_static_charge"] = -0.5e-15
    assert model.untrimmed_offset(params, 7, 0.9) == pytest.approx(0.5e-15 / 120e-6)
    # the idle current only in band 7, and half the pump in band 3: twice the offset there
    for index in range(2):
        params[f"pump_up_b3_{index}"] = 60e-6
        params[f"pump_dn_b3_{index}"] = 60e-6
    assert model.untrimmed_offset(params, 3, 0.9) == pytest.approx(-0.5e-15 / 60e-6)


def test_untrimmed_offset_needs_a_slope():
    params = linear_params()
    params["pfd_slope_ref_leads"] = params["pfd_slope_ref_lags"] = 0.0
    with pytest.raises(model.ModelError):
        model.untrimmed_offset(params, 7, 0.9)


# runs beside the corner's own
@pytest.mark.parametrize("corner, temp, alone", [("tt", "27", False), ("tt", "-40", True), ("tt", "125", True),
                                                 ("ss", "125", False), ("ff", "-40", False), ("ff", "125", True),
                                                 ("no_such_corner", "125", False)])
def test_drift_only_away_from_the_corners_own_temperature(corner, temp, alone):
    assert model.drift_only({"SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": temp}) is alone


def test_unreadable_limits_give_a_whole_run(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "LIMITS", tmp_path / "missing.toml")
    assert not model.drift_only({"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "125"})


@pytest.mark.parametrize("folder, alone", [("ss_temp_125.0", True), ("ss_temp_125", True), ("ss", False),
                                           ("ss_temp_-40.0", False), ("tt_temp_125.0", False), ("", False)])
def test_the_drift_rows_own_run_at_the_corners_temperature(tmp_path, folder, alone):
    env = {"SIGNOFF_CORNER": "ss", "SIGNOFF_TEMP": "125", "SIGNOFF_DIR": str(tmp_path / "model" / folder)}
    assert model.drift_only(env) is alone


def digest_env(tmp_path, netlist="* cells\n"):
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    (tmp_path / "cells.spice").write_text(netlist)
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}


def test_inputs_digest_follows_the_cells_and_the_run_kind(tmp_path):
    env = digest_env(tmp_path)
    whole = model.inputs_digest(env, False)
    assert whole == model.inputs_digest(env, False)
    assert whole != model.inputs_digest(env, True)
    assert whole != model.inputs_digest(digest_env(tmp_path, "* cells, one device resized\n"), False)


def test_committed_parameters_name_the_run_and_carry_their_digest(tmp_path):
    env = {"SIGNOFF_CORNER": "ss", "SIGNOFF_TEMP": "125.0"}
    assert model.committed_params_path(env, False).name == "params_ss.txt"
    assert model.committed_params_path(env, True).name == "params_ss_drift_125.txt"
    path = tmp_path / "params.txt"
    model.write_params({"vdd": 1.71}, path, "written by a test\n# inputs sha256 " + "ab" * 32)
    assert model.recorded_digest(path) == "ab" * 32
    assert model.read_params(path) == {"vdd": 1.71}
    assert model.recorded_digest(tmp_path / "none.txt") is None


def test_committed_parameters_differ_only_past_the_printed_digits(tmp_path, capsys):
    written, committed = tmp_path / "written.txt", tmp_path / "committed.txt"
    model.write_params({"a": 1.0, "b": 2.0}, written, "run")
    model.write_params({"a": 1.0000000001, "b": 2.1}, committed, "kept")
    model.ROOT, root = tmp_path, model.ROOT
    try:
        model.committed_params(written, committed)
    finally:
        model.ROOT = root
    assert "params_differ = 1" in capsys.readouterr().out
