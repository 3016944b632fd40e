"""The flow's report reader: known figures, both orders of a worst, and missing or garbled reports."""
import pathlib
import subprocess
import sys

import pytest

import flow_reports as fr

BANNER = "=" * 74
RULE = "-" * 74


def metrics_section(title, body):
    return f"\n{BANNER}\n{title}\n{RULE}\n{body}\n"


def path_text(slack):
    state = "MET" if slack >= 0 else "VIOLATED"
    return f"Startpoint: a\nEndpoint: b\n           1.00   data arrival time\n{slack:8.2f}   slack ({state})\n\n"


def power_table(total):
    return ("Group                  Internal  Switching    Leakage      Total\n"
            "                          Power      Power      Power      Power (Watts)\n"
            f"Sequential             {total:.2e}   0.00e+00   0.00e+00   {total:.2e} 100.0%\n"
            f"Total                  {total:.2e}   0.00e+00   0.00e+00   {total:.2e} 100.0%\n")


def finish_text(setup=0.35, holds=(0.12, 0.08, 1.02), power=(1.81e-3, 2.61e-3)):
    return (metrics_section("finish report_tns", "tns max 0.00")
            + metrics_section("finish report_power", f"Corner: slow\n{power_table(power[0])}"
                                                     f"Corner: fast\n{power_table(power[1])}")
            + metrics_section("finish report_worst_slack", f"worst slack max {setup:.2f}")
            + metrics_section("finish report_checks -path_delay min", "".join(path_text(s) for s in holds))
            + metrics_section("finish report_checks -path_delay max", path_text(setup)))


FINISH_LOG = """read_liberty -corner slow /lib/ss.lib
read_liberty -corner fast /lib/ff.lib
Design area 21120 um^2 41% utilization.
"""
SDC = "create_clock -name REF -period 20.0000 [get_ports {ref_clk}]\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
ANTENNA = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
ROUTE_LOG = ("[INFO DRT-0199]   Number of violations = 91.\n[INFO DRT-0199]   Number of violations = 0.\n"
             "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n" + ANTENNA)
STAT = "=== thorn_logic ===\n     1608 1.73E+04 cells\n"


@pytest.fixture
def flow_run(tmp_path):
    reports, logs, results = fr.run_folders(tmp_path)
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(finish_text())
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "drt_antennas.log").write_text("")
    (reports / "synth_stat.txt").write_text(STAT)
    (logs / "6_report.log").write_text(FINISH_LOG)
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    (results / "6_final.sdc").write_text(SDC)
    return tmp_path


def test_known_run(flow_run):
    figures = fr.read(flow_run)
    assert figures["setup_slack_ns"] == pytest.approx(0.35)
    assert figures["hold_slack_ns"] == pytest.approx(0.08)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["drc_violations"] == 0
    assert figures["antenna_violations"] == 0
    assert figures["design_area_um2"] == pytest.approx(21120)
    assert figures["synth_cells"] == 1608
    assert sorted(figures["corners"]) == ["fast", "slow"]
    assert figures["corners"]["slow"] == ["/lib/ss.lib"]
    assert figures["power_w"] == pytest.approx({"slow": 1.81e-3, "fast": 2.61e-3})


def test_power_by_corner_is_not_swapped():
    power = fr.corner_power_w(finish_text(power=(2.61e-3, 1.81e-3)))
    assert power == pytest.approx({"slow": 2.61e-3, "fast": 1.81e-3})


def test_power_of_one_corner_missing_fails():
    text = finish_text().replace("Corner: fast", "Corner: typical")
    with pytest.raises(fr.FlowReportError, match="fast"):
        fr.corner_power_w(text)


def test_negative_slack_is_kept():
    assert fr.worst_setup_ns(finish_text(setup=-0.13)) == pytest.approx(-0.13)


@pytest.mark.parametrize("holds", [(0.30, -0.05, 0.12), (0.12, -0.05, 0.30), (-0.05, 0.12, 0.30)])
def test_hold_worst_in_any_order(holds):
    assert fr.worst_hold_ns(finish_text(holds=holds)) == pytest.approx(-0.05)


def test_derate_is_the_smaller_side():
    assert fr.derate_pct("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\n") == pytest.approx(5.0)
    assert fr.derate_pct("set_timing_derate -early 0.9800\nset_timing_derate -late 1.1000\n") == pytest.approx(2.0)


def test_derate_needs_both_sides():
    with pytest.raises(fr.FlowReportError):
        fr.derate_pct("set_timing_derate -early 0.9500\n")
    with pytest.raises(fr.FlowReportError):
        fr.derate_pct("set_timing_derate -late 1.0500\n")


def test_drc_counts_the_last_iteration_and_the_report():
    assert fr.drc_violations(ROUTE_LOG, "") == 0
    assert fr.drc_violations("Number of violations = 4.\n", "") == 4
    assert fr.drc_violations(ROUTE_LOG, "  violation type: Short\n  violation type: Metal Spacing\n") == 2


def test_antenna_takes_the_last_check_and_the_larger_count():
    assert fr.antenna_violations(ROUTE_LOG) == 0
    text = ANTENNA + "Found 1 net violations.\nFound 3 pin violations.\n"
    assert fr.antenna_violations(text) == 3
    assert fr.antenna_violations(text.replace("1 net", "4 net")) == 4


@pytest.mark.parametrize("name", ["6_finish.rpt", "5_route_drc.rpt", "drt_antennas.log", "synth_stat.txt"])
def test_missing_report_fails(flow_run, name):
    reports, _, _ = fr.run_folders(flow_run)
    (reports / name).unlink()
    with pytest.raises(fr.FlowReportError, match="missing report"):
        fr.read(flow_run)


def test_missing_sdc_fails(flow_run):
    _, _, results = fr.run_folders(flow_run)
    (results / "6_final.sdc").unlink()
    with pytest.raises(fr.FlowReportError):
        fr.read(flow_run)


def test_missing_run_fails(tmp_path):
    with pytest.raises(fr.FlowReportError):
        fr.read(tmp_path / "nothing")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("worst slack max 0.35", "worst slack max nan"),
    lambda text: text.replace("worst slack max 0.35", "worst slack max"),
    lambda text: text.replace("finish report_worst_slack", "finish report_worst"),
    lambda text: text.replace("finish report_checks -path_delay min", "finish report_checks"),
    lambda text: text.replace("slack (MET)", "slack"),
])
def test_garbled_finish_report_fails(flow_run, garble):
    reports, _, _ = fr.run_folders(flow_run)
    path = reports / "6_finish.rpt"
    path.write_text(garble(path.read_text()))
    with pytest.raises(fr.FlowReportError):
        fr.read(flow_run)


@pytest.mark.parametrize("text", [
    ROUTE_LOG.replace("Found 0 net", "Found x net"),
    ROUTE_LOG.replace("[INFO ANT-0002] Found 0 net violations.\n", "").replace("Found 2 net", "Found two net"),
    "[INFO DRT-0199]   Number of violations = 0.\n",
])
def test_garbled_antenna_counts_fail(flow_run, text):
    _, logs, _ = fr.run_folders(flow_run)
    (logs / "5_2_route.log").write_text(text)
    with pytest.raises(fr.FlowReportError):
        fr.read(flow_run)


def test_route_log_without_count_fails(flow_run):
    _, logs, _ = fr.run_folders(flow_run)
    (logs / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(fr.FlowReportError):
        fr.read(flow_run)


def test_one_corner_only_fails(flow_run):
    _, logs, _ = fr.run_folders(flow_run)
    (logs / "6_report.log").write_text(FINISH_LOG.replace("read_liberty -corner fast /lib/ff.lib\n", ""))
    with pytest.raises(fr.FlowReportError, match="fast"):
        fr.read(flow_run)


BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "flow.py"


def bench(run):
    return subprocess.run([sys.executable, str(BENCH), "--from-run", str(run)], capture_output=True, text=True)


def test_bench_fails_without_the_routed_database(flow_run):
    """Reports alone are not enough: each corner's own timing session needs the routed logic."""
    result = bench(flow_run)
    assert result.returncode != 0
    assert "timing session failed" in result.stderr
    assert "setup_slack_ns" not in result.stdout


def test_corner_session_slacks():
    text = "worst slack max 0.49\nworst slack min -0.02\n"
    assert fr.session_slacks(text) == pytest.approx((0.49, -0.02))
    with pytest.raises(fr.FlowReportError):
        fr.session_slacks("worst slack max 0.49\n")
    with pytest.raises(fr.FlowReportError):
        fr.session_slacks("worst slack max 0.49\nworst slack min inf\n")


@pytest.mark.parametrize("name", ["6_finish.rpt", "drt_antennas.log"])
def test_bench_fails_on_a_missing_report(flow_run, name):
    reports, _, _ = fr.run_folders(flow_run)
    (reports / name).unlink()
    result = bench(flow_run)
    assert result.returncode != 0
    assert "missing report" in result.stderr
    assert "_ns =" not in result.stdout


def test_bench_fails_on_a_garbled_report(flow_run):
    reports, _, _ = fr.run_folders(flow_run)
    path = reports / "6_finish.rpt"
    path.write_text(path.read_text().replace("worst slack max 0.35", "worst slack max 0.3.5"))
    result = bench(flow_run)
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout
