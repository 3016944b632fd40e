import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402

CASES = Path(__file__).parent / "cases"
PS = 1e-12


def linear_curve(f_mid=800e6, gain=0.7, points=(0.35, 0.65, 0.9, 1.15, 1.45)):
    return [(v, f_mid * (1 - gain * (v - 0.9))) for v in points]


# tuning curves
def test_tuning_interpolates_and_extends():
    curve = [(0.5, 900e6), (1.0, 700e6)]
    assert blocks.tuning(curve, 0.75) == pytest.approx(800e6)
    assert blocks.tuning(curve, 1.25) == pytest.approx(600e6)
    assert blocks.tuning(curve, 0.25) == pytest.approx(1000e6)


def test_tuning_needs_two_points():
    with pytest.raises(ValueError):
        blocks.tuning([(0.9, 800e6)], 0.9)


def test_lock_voltage_and_kappa_on_a_line():
    curve = linear_curve()
    assert blocks.lock_voltage(curve, 800e6, 0.35, 1.45) == pytest.approx(0.9, abs=1e-6)
    # 5% slow of the middle: 0.05 / 0.7 V above it
    assert blocks.lock_voltage(curve, 760e6, 0.35, 1.45) == pytest.approx(0.9 + 0.05 / 0.7, abs=1e-6)
    assert blocks.kappa(curve, 0.9) == pytest.approx(0.7, rel=1e-6)


def test_lock_voltage_out_of_reach():
    curve = linear_curve()
    assert blocks.lock_voltage(curve, 1.5e9, 0.35, 1.45) is None
    assert blocks.lock_voltage(curve, 100e6, 0.35, 1.45) is None


# detector and pump
def charges_for(errors, lead=-120e-6, lag=-110e-6, zero=-1e-15, dead_zone=0.0):
    result = []
    for e in errors:
        effective = math.copysign(max(abs(e) - dead_zone, 0.0), e)
        result.append(zero + (lead if e > 0 else lag) * effective)
    return result


def test_detector_fit_recovers_slopes_and_offset():
    errors = blocks.PFD_ERRORS
    lead, lag, zero, dead_zone = blocks.detector_fit(errors, charges_for(errors))
    assert lead == pytest.approx(-120e-6)
    assert lag == pytest.approx(-110e-6)
    assert zero == pytest.approx(-1e-15)
    assert dead_zone == pytest.approx(0.0, abs=1e-15)


def test_detector_fit_sees_a_dead_zone():
    errors = blocks.PFD_ERRORS
    charges = charges_for(errors, dead_zone=10 * PS)
    lead, lag, zero, dead_zone = blocks.detector_fit(errors, charges)
    assert lead == pytest.approx(-120e-6)
    assert lag == pytest.approx(-110e-6)
    assert dead_zone == pytest.approx(10 * PS)


def test_detector_fit_refuses_a_pump_of_the_wrong_sense():
    errors = blocks.PFD_ERRORS
    with pytest.raises(blocks.CharacterisationError):
        blocks.detector_fit(errors, charges_for(errors, lead=120e-6, lag=110e-6))


def test_detector_fit_needs_the_zero_window():
    errors = [e for e in blocks.PFD_ERRORS if e != 0]
    with pytest.raises(blocks.CharacterisationError):
        blocks.detector_fit(errors, charges_for(errors))


# compliance
def pump(up, dn):
    grid = [round(0.05 + 0.05 * i, 2) for i in range(37)]
    tables = {"pump_v": grid}
    for band in range(16):
        tables[f"up_b{band}"] = [up(v) for v in grid]
        tables[f"dn_b{band}"] = [dn(v) for v in grid]
    return tables


def test_compliance_where_up_and_dn_agree():
    # DN sags at both ends: agreement within 10% from 0.55 to 1.25 V
    tables = pump(lambda v: 100e-6, lambda v: 100e-6 * (0.8 if v < 0.5 or v > 1.3 else 1.0))
    assert blocks.compliance(tables) == (pytest.approx(0.5), pytest.approx(1.3))


def test_compliance_ends_found_on_either_side():
    # UP gives out low, DN high: the ends are the last points within 10% on each side
    tables = pump(lambda v: 100e-6 * min(1.0, v / 0.2), lambda v: 100e-6 * min(1.0, (1.8 - v) / 0.25))
    assert blocks.compliance(tables) == (pytest.approx(0.2), pytest.approx(1.55))
    tables = pump(lambda v: 100e-6 * min(1.0, (1.8 - v) / 0.25), lambda v: 100e-6 * min(1.0, v / 0.2))
    assert blocks.compliance(tables) == (pytest.approx(0.2), pytest.approx(1.55))


def test_compliance_is_the_worst_band():
    tables = pump(lambda v: 100e-6, lambda v: 100e-6 * (0.8 if v < 0.5 or v > 1.3 else 1.0))
    tables["dn_b11"] = [100e-6 * (0.8 if v < 0.7 else 1.0) for v in tables["pump_v"]]
    assert blocks.compliance(tables) == (pytest.approx(0.7), pytest.approx(1.3))


@pytest.mark.parametrize("sag", [lambda v: v < 0.5, lambda v: v > 1.3])
def test_compliance_fails_when_an_end_is_not_in_the_sweep(sag):
    # agreement right to one end of the sweep: that end is the sweep's, not the pump's
    tables = pump(lambda v: 100e-6, lambda v: 100e-6 * (0.8 if sag(v) else 1.0))
    with pytest.raises(blocks.CharacterisationError, match="not found"):
        blocks.compliance(tables)


def test_compliance_fails_when_the_middle_disagrees():
    tables = pump(lambda v: 100e-6, lambda v: 80e-6)
    with pytest.raises(blocks.CharacterisationError):
        blocks.compliance(tables)


# decks side by side
def test_ring_parts_take_every_run_once_and_share_the_time():
    runs = [(band, vctrl, None, None) for band in range(16) for vctrl in blocks.RING_GRID]
    parts = blocks.ring_parts(runs, 8)
    assert sorted(index for part in parts for index in part) == list(range(len(runs)))
    assert all(part == sorted(part) for part in parts)
    loads = [sum(blocks.run_length_ns(runs[index][0]) for index in part) for part in parts]
    assert max(loads) - min(loads) <= 36
    assert blocks.ring_parts(runs, 1) == [list(range(len(runs)))]
    assert len(blocks.ring_parts(runs[:3], 8)) == 3


def test_results_in_order_and_the_failure_raised():
    from concurrent.futures import ThreadPoolExecutor

    def deck(value):
        if value == 2:
            blocks.fail("deck 2 broke")
        return value * 10

    with ThreadPoolExecutor(2) as pool:
        assert blocks.results([pool.submit(deck, value) for value in (0, 1, 3)]) == [0, 10, 30]
        with pytest.raises(blocks.CharacterisationError, match="deck 2"):
            blocks.results([pool.submit(deck, value) for value in (0, 1, 2, 3)])


# pump ports
def test_pump_built_by_port_name_for_both_preset_styles():
    for cell, expected in (("cp", "vcp0 vcp1 vctrl"), ("cp_coded", "preset_en preset0 preset1 preset2 vctrl")):
        ports = blocks.ports(CASES / "cp_ports.spice", cell)
        line = blocks.instance("xcp", cell, ports, blocks.pump_nodes(ports))
        assert line.startswith("xcp up upb dn dnb ibp b0 b1 b2 b3 trim0")
        assert f"los {expected} vdd 0 {cell}" in line


def test_preset_codes_for_both_preset_styles():
    old = blocks.ports(CASES / "cp_ports.spice", "cp")
    new = blocks.ports(CASES / "cp_ports.spice", "cp_coded")
    assert blocks.preset_levels(old, None) == {"vcp0": 0, "vcp1": 0}
    assert blocks.preset_levels(old, 0) == {"vcp0": 1, "vcp1": 0}
    assert blocks.preset_levels(old, 5) == {"vcp0": 0, "vcp1": 1}
    assert blocks.preset_levels(new, None)["preset_en"] == 0
    assert blocks.preset_levels(new, 6) == {"preset_en": 1, "preset0": 0, "preset1": 1, "preset2": 1}


def test_pump_with_an_unknown_port_fails():
    ports = blocks.ports(CASES / "cp_ports.spice", "cp_odd")
    with pytest.raises(blocks.CharacterisationError):
        blocks.pump_nodes(ports)


def test_missing_cell_fails():
    with pytest.raises(blocks.CharacterisationError):
        blocks.ports(CASES / "cp_ports.spice", "pfd")


def test_trim_codes_are_twos_complement():
    assert blocks.trim_levels(31) == {"trim0": 1, "trim1": 1, "trim2": 1, "trim3": 1, "trim4": 1, "trim5": 0}
    assert blocks.trim_levels(-32) == {"trim0": 0, "trim1": 0, "trim2": 0, "trim3": 0, "trim4": 0, "trim5": 1}
    assert blocks.trim_levels(-1)["trim5"] == 1 and blocks.trim_levels(-1)["trim0"] == 1


# waveforms
def test_ring_frequency_of_a_sine(tmp_path):
    t = np.arange(0, 20e-9, 5e-12)
    v = np.sin(2 * math.pi * 800e6 * t + 0.3)
    path = tmp_path / "ring.dat"
    path.write_text("time v(x3p)-v(x3n)\n" + "".join(f"{a:.6e} {b:.6e}\n" for a, b in zip(t, v)))
    assert blocks.ring_frequency(path) == pytest.approx(800e6, rel=1e-3)


def test_ring_frequency_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "ring.dat"
    path.write_text("time v(x3p)-v(x3n)\n1e-12 0.1\n2e-12 nonsense\n")
    with pytest.raises(ValueError):
        blocks.ring_frequency(path)


def test_settling_time_of_an_exponential():
    t = np.linspace(0, 1e-6, 10001)
    rising = 0.5 + 0.4 * (1 - np.exp(-t / 100e-9))
    falling = 1.2 - 0.3 * (1 - np.exp(-t / 50e-9))
    assert blocks.settling_time(t, rising, 1 - math.exp(-1)) == pytest.approx(100e-9, rel=0.01)
    assert blocks.settling_time(t, falling, 1 - math.exp(-1)) == pytest.approx(50e-9, rel=0.01)


def test_ramp_capacitance(tmp_path):
    t = np.linspace(0, 100e-9, 101)
    v = 0.5 + 10e-6 * t / 10e-12
    path = tmp_path / "ramp.dat"
    path.write_text("time v(vctrl)\n" + "".join(f"{a:.6e} {b:.6e}\n" for a, b in zip(t, v)))
    assert blocks.ramp_capacitance(path, 10e-6) == pytest.approx(10e-12, rel=1e-6)


def test_sweep_reads_a_dc_table(tmp_path):
    path = tmp_path / "up.dat"
    path.write_text("v-sweep i(vc)\n0.35 -1.2e-4\n0.9 -1.3e-4\n1.45 -1.1e-4\n")
    assert blocks.sweep(path) == ([0.35, 0.9, 1.45], [-1.2e-4, -1.3e-4, -1.1e-4])


def test_sweep_without_the_current_fails(tmp_path):
    path = tmp_path / "up.dat"
    path.write_text("v-sweep v(vctrl)\n0.35 0.35\n0.9 0.9\n")
    with pytest.raises(ValueError):
        blocks.sweep(path)


def test_loop_bench_takes_the_moved_runs():
    import loop
    assert loop.choose_band is blocks.choose_band
    assert loop.ring_frequency is blocks.ring_frequency


def test_free_frequency_counts_every_period_after_the_start(tmp_path):
    t = np.arange(0, 24e-9, 5e-12)
    v = np.sin(2 * math.pi * 210e6 * t)
    path = tmp_path / "ring.dat"
    path.write_text("time v(x3p)-v(x3n)\n" + "".join(f"{a:.6e} {b:.6e}\n" for a, b in zip(t, v)))
    assert blocks.free_frequency(path) == pytest.approx(210e6, rel=1e-3)
    with pytest.raises(ValueError):
        blocks.free_frequency(path, least=5)


# pump bands from the legs
def leg_tables(leg=lambda bit, v: 10e-6 * (1 << bit) * (1 + 0.1 * v)):
    grid = [round(0.05 + 0.05 * i, 2) for i in range(37)]
    tables = {"pump_v": grid, "leak_v": [0.35, 0.9, 1.45]}
    for band in blocks.LEG_BANDS:
        for kind in ("up", "dn"):
            tables[f"{kind}_b{band}"] = [44e-6 + sum(leg(bit, v) for bit in range(4) if band >> bit & 1)
                                         for v in grid]
        tables[f"idle_b{band}"] = [1e-12 * (1 + band)] * 3
        tables[f"hold_0_b{band}"] = [value + 0.1e-12 * band for value in (2e-12, 3e-12, 4e-12)]
    tables["hold_m32"] = [1e-12, 2e-12, 3e-12]
    tables["hold_p31"] = [5e-12, 6e-12, 7e-12]
    tables["dn_top_v"] = [round(1.05 + 0.05 * i, 2) for i in range(17)]
    tables["up_bottom_v"] = [round(0.05 + 0.05 * i, 2) for i in range(10)]
    for band in range(16):
        if band not in blocks.LEG_BANDS:
            for kind, end in (("dn", "top"), ("up", "bottom")):
                tables[f"{kind}_{end}_b{band}"] = [44e-6 + sum(leg(bit, v) for bit in range(4) if band >> bit & 1)
                                                   for v in tables[f"{kind}_{end}_v"]]
    return tables


def test_superposed_bands_add_their_legs():
    tables = blocks.pump_superpose(leg_tables())
    for band in range(16):
        expected = [44e-6 + sum(10e-6 * (1 << bit) * (1 + 0.1 * v) for bit in range(4) if band >> bit & 1)
                    for v in tables["pump_v"]]
        assert tables[f"up_b{band}"] == pytest.approx(expected, rel=1e-12)
        assert tables[f"dn_b{band}"] == pytest.approx(expected, rel=1e-12)
        # the legs' HOLD leakage adds up, and the end codes add their band 0 difference
        own = [value + 0.1e-12 * band for value in (2e-12, 3e-12, 4e-12)]
        assert tables[f"hold_0_b{band}"] == pytest.approx(own, rel=1e-9)
        assert tables[f"hold_p31_b{band}"] == pytest.approx([value + 3e-12 for value in own], rel=1e-9)
        assert tables[f"hold_m32_b{band}"] == pytest.approx([value - 1e-12 for value in own], rel=1e-9)
    assert tables["idle_b15"] == pytest.approx([16e-12] * 3)


def test_superposition_keeps_the_simulated_bands():
    simulated = leg_tables()
    top = [1e-6 * (1 + i) for i in range(17)]
    bottom = [2e-6 * (1 + i) for i in range(10)]
    simulated["dn_top_b15"] = top
    simulated["up_bottom_b15"] = bottom
    tables = blocks.pump_superpose(simulated)
    for band in blocks.LEG_BANDS:
        assert tables[f"up_b{band}"] == simulated[f"up_b{band}"]
    assert tables["dn_b15"][-17:] == top
    assert tables["dn_b15"][-18] == pytest.approx(44e-6 + sum(10e-6 * (1 << bit) * 1.1 for bit in range(4)))
    assert tables["up_b15"][:10] == bottom
    assert tables["up_b15"][10] == pytest.approx(44e-6 + sum(10e-6 * (1 << bit) * 1.055 for bit in range(4)))
    assert tables["dn_b15"][:10] != bottom


@pytest.mark.parametrize("end", ["dn_top_b9", "up_bottom_b3"])
def test_superposition_needs_both_ends(end):
    simulated = leg_tables()
    del simulated[end]
    with pytest.raises(blocks.CharacterisationError):
        blocks.pump_superpose(simulated)


def test_pump_parts_hold_every_sweep_once():
    for parts in (1, 2, 4, 16):
        split = blocks.pump_split(parts)
        assert len(split) <= max(1, parts)
        assert sorted(band for bands, _, _, _ in split for band in bands) == sorted(blocks.LEG_BANDS)
        assert sorted(band for _, _, _, top in split for band in top) == [
            band for band in range(16) if band not in blocks.LEG_BANDS]
        assert sum(hold for _, hold, _, _ in split) == 1
        assert sum(trim for _, _, trim, _ in split) == 1


def test_band_15_is_checked_against_its_legs():
    simulated = leg_tables()
    simulated["check_v"] = [0.35, 0.65, 0.95]
    for kind in ("up", "dn"):
        simulated[f"check_{kind}"] = [44e-6 + sum(10e-6 * (1 << bit) * (1 + 0.1 * v) for bit in range(4))
                                      for v in simulated["check_v"]]
    simulated["check_hold"] = [value + 1.5e-12 for value in (2e-12, 3e-12, 4e-12)]
    current, hold = blocks.superposition_error(blocks.pump_superpose(simulated))
    assert current == pytest.approx(0, abs=1e-12) and hold == pytest.approx(0, abs=1e-24)
    simulated["check_dn"][2] *= 1.03
    simulated["check_hold"][0] = 6.5e-12
    current, hold = blocks.superposition_error(blocks.pump_superpose(simulated))
    assert current == pytest.approx(0.03 / 1.03, rel=1e-6)
    assert hold == pytest.approx(3e-12)


# drift only
@pytest.mark.parametrize("vmid, segment", [(0.9, (0.65, 0.9)), (0.95, (0.9, 1.15)), (0.3, (0.35, 0.65)),
                                           (1.5, (1.15, 1.45)), (0.65, (0.35, 0.65))])
def test_mid_segment_is_the_one_tuning_reads(vmid, segment):
    assert blocks.mid_segment(vmid) == segment
    # the two points alone give the whole curve's frequency there
    curve = [(vctrl, 1e9 - 4e8 * vctrl + 1e8 * vctrl ** 2) for vctrl in blocks.RING_GRID]
    alone = [point for point in curve if point[0] in segment]
    assert blocks.tuning(alone, vmid) == blocks.tuning(curve, vmid)


def test_model_range_cut_where_a_curve_turns_up():
    # UP and DN agree from 0.35 to 1.45 V, and part at the sweep's two ends
    grid = [0.25 + 0.1 * index for index in range(14)]
    tables = {"pump_v": grid}
    for band in range(16):
        tables[f"up_b{band}"] = [5e-6] + [10e-6] * (len(grid) - 2) + [5e-6]
        tables[f"dn_b{band}"] = [10.5e-6] * len(grid)
    falling = [(vctrl, 1e9 - 2e8 * vctrl) for vctrl in blocks.RING_GRID]
    curves = {band: falling for band in range(16)}
    assert blocks.model_range(tables, curves, 0.9) == pytest.approx((0.35, 0.9, 1.45))
    curves[3] = falling[:4] + [(1.45, falling[3][1] * 1.01)]
    assert blocks.model_range(tables, curves, 0.9) == pytest.approx((0.35, 0.9, 1.15))
    # a turn at the middle leaves no range above it
    curves[5] = falling[:3] + [(1.15, falling[2][1] * 1.01), (1.45, falling[2][1] * 1.02)]
    with pytest.raises(blocks.CharacterisationError):
        blocks.model_range(tables, curves, 0.9)


def test_lock_points_about_each_lock_and_off_the_grid():
    chosen = {12: (3, 0.97), 13: (3, 0.8), 16: (5, 0.94), 17: (6, None)}
    points = blocks.lock_points(chosen)
    assert points == sorted(points)
    assert [vctrl for band, vctrl in points if band == 3] == pytest.approx([0.68, 0.72, 0.76, 0.84, 0.85, 0.89,
                                                                             0.93, 1.01])
    # 0.94 - 0.04 lies on the grid point 0.9, so the grid gives it
    assert [vctrl for band, vctrl in points if band == 5] == pytest.approx([0.82, 0.86, 0.98])
    assert all(band != 6 for band, _ in points)


def test_lock_points_in_the_bands_asked_for():
    chosen = {12: (3, 0.97), 16: (5, 0.94), 18: (5, 0.8)}
    assert {band for band, _ in blocks.lock_points(chosen, (5,))} == {5}
    assert blocks.lock_points(chosen, (5,)) == [point for point in blocks.lock_points(chosen) if point[0] == 5]
    assert blocks.lock_points(chosen, (9,)) == []


def test_step_band_takes_its_band_in_full_and_its_locks_alone(monkeypatch):
    calls = []
    monkeypatch.setattr(blocks, "characterise_drift", lambda *args, **kwargs: calls.append((args, kwargs)))
    blocks.characterise({}, "work", processes=4, step_band=5)
    assert calls == [(({}, "work", 4, (5,)), {"lock_bands": (5,)})]


# drift bench only
def curve_through(points):
    return sorted((vctrl, 1e9 - 4e8 * vctrl + 1e8 * vctrl ** 2) for vctrl in points)


def test_lock_points_about_each_lock_clear_of_the_grid():
    chosen = {12: (3, 0.9341), 16: (6, 0.862), 18: (9, None)}
    points = blocks.lock_points(chosen)
    assert points == [(3, 0.8141), (3, 0.8541), (3, 0.8941), (3, 0.9741), (6, 0.742), (6, 0.782), (6, 0.822)]
    # 0.862 + 0.04 lies within 5 mV of the grid's 0.9, which stands in for it
    assert (6, 0.902) not in points


def test_drift_bench_lock_points_keep_the_curve_about_each_lock():
    chosen = {12: (3, 0.9341), 13: (3, 0.8312), 16: (6, 0.8688)}
    every = blocks.lock_points(chosen)
    kept = blocks.lock_points(chosen, window=blocks.LOCK_WINDOW_V)
    assert sorted(set(every) - set(kept)) == [(3, 0.7112), (3, 0.7512), (6, 0.7488), (6, 0.7888)]
    # N = 12's points 0.12 and 0.08 V below its lock lie about N = 13's, so they stay
    assert (3, 0.8141) in kept and (3, 0.8541) in kept
    for band, vlock in chosen.values():
        whole = curve_through(list(blocks.RING_GRID) + [vctrl for code, vctrl in every if code == band])
        cut = curve_through(list(blocks.RING_GRID) + [vctrl for code, vctrl in kept if code == band])
        for vctrl in np.linspace(vlock - 0.04, vlock + 0.04, 41):
            assert blocks.tuning(cut, vctrl) == blocks.tuning(whole, vctrl)


@pytest.mark.parametrize("locks, grid", [([0.8], {0.65, 0.9}), ([0.87], {0.65, 0.9, 1.15}),
                                         ([0.3], {0.35}), ([1.6], {1.45}), ([0.8, 1.2], {0.65, 0.9, 1.15, 1.45})])
def test_load_grid_is_what_the_model_reads_about_the_locks(locks, grid):
    assert blocks.load_grid(locks, blocks.LOCK_WINDOW_V) == grid
    # the model's lookup about each lock is the same with every other point held flat
    load_v = [vctrl + blocks.LOAD_RAMP_V / 2 for vctrl in blocks.RING_GRID]
    every = [1e-12 * (1 + index) ** 2 for index in range(len(load_v))]
    measured = [(v, load) for vctrl, v, load in zip(blocks.RING_GRID, load_v, every) if vctrl in grid]
    flat = np.interp(load_v, [v for v, _ in measured], [load for _, load in measured])
    for vlock in locks:
        for vctrl in np.linspace(vlock - blocks.LOCK_WINDOW_V, vlock + blocks.LOCK_WINDOW_V, 19):
            assert np.interp(vctrl, load_v, flat) == pytest.approx(np.interp(vctrl, load_v, every), rel=1e-12)


# LDET's threshold
def ldet_flags(errors, lead=63 * PS, lag=57 * PS):
    return [error > lead or error < -lag for error in errors]


def test_ldet_threshold_on_each_side():
    errors = list(blocks.LDET_ERRORS)
    flags = ldet_flags(errors)
    brackets = [blocks.ldet_bracket(errors, flags, side) for side in (1, -1)]
    assert brackets == [pytest.approx((60 * PS, 70 * PS)), pytest.approx((50 * PS, 60 * PS))]
    fine = blocks.ldet_refine(brackets)
    assert sorted(round(e / PS) for e in fine) == [-58, -56, -54, -52, 62, 64, 66, 68]
    lead, lag = blocks.ldet_threshold(errors + fine, flags + ldet_flags(fine))
    assert lead == pytest.approx(63 * PS)
    assert lag == pytest.approx(57 * PS)


def test_ldet_threshold_swapped_sides():
    errors = list(blocks.LDET_ERRORS)
    flags = ldet_flags(errors, lead=45 * PS, lag=85 * PS)
    assert blocks.ldet_threshold(errors, flags) == pytest.approx((45 * PS, 85 * PS))


def test_ldet_threshold_needs_both_levels_on_each_side():
    errors = list(blocks.LDET_ERRORS)
    with pytest.raises(blocks.CharacterisationError):
        blocks.ldet_threshold(errors, ldet_flags(errors, lead=200 * PS))
    with pytest.raises(blocks.CharacterisationError):
        blocks.ldet_threshold(errors, [True] * len(errors))


def test_ldet_threshold_refuses_a_flag_that_turns_back():
    errors = list(blocks.LDET_ERRORS)
    flags = ldet_flags(errors)
    flags[errors.index(90 * PS)] = False
    with pytest.raises(blocks.CharacterisationError):
        blocks.ldet_threshold(errors, flags)


def test_ldet_levels_read_after_each_window():
    errors = [50 * PS, -80 * PS, 70 * PS]
    centres = blocks.window_centres(errors)
    t = np.linspace(0, centres[-1] + 10e-9, 20001)
    ldet = np.zeros_like(t)
    for centre, high in zip(centres, (False, True, True)):
        ldet[(t > centre + 1e-9) & (t < centre + 15e-9)] = 1.8 if high else 0.0
    assert blocks.ldet_levels(t, ldet, errors, 1.8) == [False, True, True]
