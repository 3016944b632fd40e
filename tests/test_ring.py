import os
import subprocess
import sys

import numpy as np
import pytest

from benches import ring

PS = 1e-12
NS = 1e-9
OLD_CP = ("UP UPB DN DNB IB B0 B1 B2 B3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CP_EN LOS VCP0 VCP1 "
          "VCTRL VDD VSS").split()
NEW_CP = ("UP UPB DN DNB IB B0 B1 B2 B3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CP_EN LOS PRESET_EN "
          "PRESET0 PRESET1 PRESET2 VCTRL VDD VSS").split()


# pump compliance
def pump_currents():
    vctrl = np.round(np.arange(0, 1.8001, 0.025), 3)
    i_up = np.full(vctrl.shape, 100e-6)
    i_dn = np.full(vctrl.shape, 100e-6)
    i_up[vctrl < 0.3] = 80e-6
    i_dn[vctrl < 0.3] = 80e-6
    # DN sags first at the top, UP follows it 50 mV later
    i_dn[vctrl > 1.3] = 85e-6
    i_up[vctrl > 1.35] = 85e-6
    return vctrl, i_up, i_dn


def test_compliance_known_window():
    vctrl, i_up, i_dn = pump_currents()
    assert ring.compliance(vctrl, i_up, i_dn) == pytest.approx((0.3, 1.3))


def test_compliance_agreement_alone_is_not_enough():
    # both sag together below 0.3 V: they agree, but neither is the pump's current any more
    vctrl, i_up, i_dn = pump_currents()
    i_dn[vctrl > 1.3] = 100e-6
    i_up[vctrl > 1.35] = 100e-6
    i_up[vctrl > 1.5] = 60e-6
    i_dn[vctrl > 1.5] = 60e-6
    assert ring.compliance(vctrl, i_up, i_dn) == pytest.approx((0.3, 1.5))


def test_compliance_mismatch_closes_window():
    vctrl, i_up, i_dn = pump_currents()
    i_up[vctrl > 1.0] = 108e-6
    i_dn[vctrl > 1.0] = 95e-6
    assert ring.compliance(vctrl, i_up, i_dn)[1] == pytest.approx(1.0)


def test_compliance_wrong_sign_fails():
    vctrl, i_up, i_dn = pump_currents()
    with pytest.raises(ValueError):
        ring.compliance(vctrl, -i_up, i_dn)


@pytest.mark.parametrize("garble", ["nan", "short", "falling"])
def test_compliance_garbled_input_fails(garble):
    vctrl, i_up, i_dn = pump_currents()
    if garble == "nan":
        i_dn[10] = np.nan
    elif garble == "short":
        i_up = i_up[:-1]
    else:
        vctrl = vctrl[::-1]
    with pytest.raises(ValueError):
        ring.compliance(vctrl, i_up, i_dn)


def test_shared_window_either_order():
    first, second = (0.30, 1.45), (0.35, 1.40)
    assert ring.shared_window([first, second]) == (0.35, 1.40)
    assert ring.shared_window([second, first]) == (0.35, 1.40)
    with pytest.raises(ValueError):
        ring.shared_window([(0.3, 0.6), (0.7, 1.4)])
    with pytest.raises(ValueError):
        ring.shared_window([])


def test_vctrl_points_need_room():
    assert ring.vctrl_points(0.3, 1.45) == (0.3, 0.75, 0.9, 1.05, 1.45)
    with pytest.raises(ValueError):
        ring.vctrl_points(0.8, 1.45)


# pump instance
@pytest.mark.parametrize("ports", [OLD_CP, NEW_CP])
def test_pump_nodes_by_name(ports):
    nodes = dict(zip(ports, ring.pump_nodes(ports, 0b1010)))
    assert [nodes[f"B{bit}"] for bit in range(4)] == ["LO", "HI", "LO", "HI"]
    assert nodes["CP_EN"] == "HI" and nodes["LOS"] == "LO" and nodes["VSS"] == "0"
    assert all(nodes[port] == "LO" for port in ports if port.startswith(("VCP", "PRESET", "TRIM")))
    assert nodes["VCTRL"] == "VCTRL" and nodes["UP"] == "UP" and nodes["DNB"] == "DNB"


def test_pump_nodes_unknown_or_missing_port_fails():
    with pytest.raises(ValueError):
        ring.pump_nodes(OLD_CP + ["SPARE"], 0)
    with pytest.raises(ValueError):
        ring.pump_nodes([port for port in OLD_CP if port != "DN"], 0)


def test_subckt_ports(tmp_path):
    child = tmp_path / "child.spice"
    child.write_text(".subckt cp UP UPB DN\n+ DNB VCTRL VDD VSS\nR1 UP DN 1k\n.ends\n")
    top = tmp_path / "top.spice"
    top.write_text(f".subckt d2s INP INN IB OUT VDD VSS\n.ends\n.include {child}\n")
    assert ring.subckt_ports(str(top), "cp") == "UP UPB DN DNB VCTRL VDD VSS".split()
    assert ring.subckt_ports(str(top), "d2s") == "INP INN IB OUT VDD VSS".split()
    assert ring.subckt_ports(str(top), "vco_stage") is None


# tuning
POINTS = (0.35, 0.75, 0.9, 1.05, 1.45)


def curves(kappa=0.5, bands=4, f0=500e6, step=1.2):
    # f falls linearly with VCTRL, slope kappa * f at 0.9 V
    return {band: [f0 * step ** band * (1 - kappa * (v - 0.9)) for v in POINTS] for band in range(bands)}


def test_tuning_figures_known_curves():
    figures = ring.tuning_figures(curves(), POINTS)
    assert figures["kappa"][0] == pytest.approx(0.5)
    assert figures["f_bottom_mid"] == pytest.approx(500e6)
    assert figures["f_top_mid"] == pytest.approx(500e6 * 1.2 ** 3)
    assert figures["fmin"] == pytest.approx(500e6 * (1 - 0.5 * 0.55))
    assert figures["fmax"] == pytest.approx(500e6 * 1.2 ** 3 * (1 + 0.5 * 0.55))
    assert figures["tuning_up_pct"][2] == pytest.approx(27.5)
    assert figures["tuning_down_pct"][2] == pytest.approx(27.5)
    assert figures["band_step_min_pct"] == pytest.approx(20.0)


def test_tuning_figures_broken_order_goes_negative():
    data = curves()
    data[1], data[2] = data[2], data[1]
    assert ring.tuning_figures(data, POINTS)["band_step_min_pct"] < 0


def test_tuning_figures_bad_input_fails():
    data = curves()
    data[3] = data[3][:-1]
    with pytest.raises(ValueError):
        ring.tuning_figures(data, POINTS)
    data = curves()
    data[0][2] = -1.0
    with pytest.raises(ValueError):
        ring.tuning_figures(data, POINTS)


def test_power_at():
    assert ring.power_at(800e6, [900e6, 800e6, 700e6], [3e-3, 2e-3, 1e-3]) == pytest.approx(2e-3)
    assert ring.power_at(750e6, [700e6, 800e6], [1e-3, 2e-3]) == pytest.approx(1.5e-3)
    with pytest.raises(ValueError):
        ring.power_at(950e6, [900e6, 700e6], [3e-3, 1e-3])


# isolation
def test_period_shift_sign_and_size():
    assert ring.period_shift_pct(1001 * PS, 1000 * PS) == pytest.approx(0.1)
    assert ring.period_shift_pct(1000 * PS, 1001 * PS) == pytest.approx(-0.0999, abs=1e-4)
    with pytest.raises(ValueError):
        ring.period_shift_pct(0.0, 1000 * PS)


def chirped(t_ref, level_ref, period_high, period_low, t_stop, step=2 * PS):
    """Sine whose period is period_high while the reference is high and period_low while low."""
    t = np.arange(0, t_stop, step)
    level = np.interp(t, t_ref, level_ref) > 0.5
    phase = np.cumsum(np.where(level, 1 / period_high, 1 / period_low)) * step
    return t, np.sin(2 * np.pi * phase)


def test_mean_period_known():
    t, v = chirped([0, 1], [0, 0], 1000 * PS, 1250 * PS, 30 * NS)
    assert ring.mean_period(t, v, 5 * NS) == pytest.approx(1250 * PS, rel=1e-4)
    with pytest.raises(ValueError):
        ring.mean_period(t, v, 28 * NS)


def test_toggle_shift_known():
    t_ref = np.array([0, 10, 10.08, 20, 20.08, 30, 30.08, 40]) * NS
    level = np.array([0, 0, 1, 1, 0, 0, 1, 1])
    t, v = chirped(t_ref, level, 1010 * PS, 1000 * PS, 40 * NS)
    assert ring.toggle_shift_pct(t, v, t_ref, level, 2 * NS) == pytest.approx(1.0, rel=0.02)
    # the same run with the reference read upside down gives the opposite sign
    assert ring.toggle_shift_pct(t, v, t_ref, 1 - level, 2 * NS) == pytest.approx(-0.99, rel=0.02)


def test_toggle_shift_needs_both_levels():
    t_ref = np.array([0, 40]) * NS
    level = np.array([1, 1])
    t, v = chirped(t_ref, level, 1000 * PS, 1000 * PS, 40 * NS)
    with pytest.raises(ValueError):
        ring.toggle_shift_pct(t, v, t_ref, level, 2 * NS)


# missing cells
def run_bench(tmp_path, netlist_text):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.8",
               SIGNOFF_CORNER="tt", SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, ring.__file__], env=env, capture_output=True, text=True)


D2S_REF = ".subckt d2s INP INN IB OUT VDD VSS\n.ends\n"
D2S = D2S_REF + ".subckt d2s_tap INP INN IB OUT VDD VSS\n.ends\n"
CP = ".subckt cp " + " ".join(OLD_CP) + "\n.ends\n"


def test_bench_fails_without_pump(tmp_path):
    result = run_bench(tmp_path, D2S)
    assert result.returncode != 0 and "no cp" in result.stderr


def test_bench_fails_without_d2s(tmp_path):
    result = run_bench(tmp_path, CP)
    assert result.returncode != 0 and "no d2s" in result.stderr


def test_bench_fails_without_output_tap(tmp_path):
    result = run_bench(tmp_path, CP + D2S_REF)
    assert result.returncode != 0 and "no d2s_tap" in result.stderr
