"""The logic's power reading: OpenSTA's report, DIV's waveform, and what must fail."""
import pytest

import logic_power as lp

REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             7.67e-04   2.82e-05   4.67e-09   7.95e-04  80.4%
Combinational          4.83e-05   6.27e-05   2.71e-09   1.11e-04  11.2%
Clock                  1.94e-06   8.11e-05   9.96e-12   8.30e-05   8.4%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  8.17e-04   1.72e-04   7.39e-09   9.89e-04 100.0%
                          82.6%      17.4%       0.0%
"""


def test_total_of_a_known_report():
    assert lp.parse_power(REPORT) == pytest.approx(9.89e-4)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("Power (Watts)", "Power"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Total")),
    lambda text: text.replace("9.89e-04 100.0%", "1.98e-03 100.0%"),
    lambda text: text.replace("7.95e-04  80.4%", "3.95e-04  80.4%"),
    lambda text: text.replace("1.72e-04", "1.72e-0x"),
    lambda text: "",
])
def test_garbled_report_fails(garble):
    with pytest.raises(lp.PowerError):
        lp.parse_power(garble(REPORT))


def test_div_waveform_at_12_and_16():
    period, rise, fall = lp.div_waveform(12, 50e6)
    assert (period, rise, fall) == pytest.approx((20.0, 8 * 20 / 12, 11 * 20 / 12))
    period, rise, fall = lp.div_waveform(16, 50e6)
    assert (period, rise, fall) == pytest.approx((20.0, 10.0, 18.75))


def test_div_never_high_past_count_15():
    period, rise, fall = lp.div_waveform(18, 50e6)
    assert fall == pytest.approx(16 * period / 18)


@pytest.mark.parametrize("n", [11, 19])
def test_n_outside_range_fails(n):
    with pytest.raises(lp.PowerError):
        lp.div_waveform(n, 50e6)


def test_area_from_the_log():
    assert lp.cell_area_um2("   Chip area for module '\\thorn_logic': 16106.697600\n") == pytest.approx(16106.6976)
    with pytest.raises(lp.PowerError):
        lp.cell_area_um2("no area here\n")


def test_loop_bench_logic_power_on_the_rtl(tmp_path):
    """The loop bench's own step: the RTL synthesised and reported, figures under its run name."""
    import pathlib
    import sys
    import threading
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
    import loop

    class Run:
        workdir = tmp_path
        results = {}
        lock = threading.Lock()
        figure = loop.Context.figure

    run = Run()
    watts = loop.measure_logic_power(run)
    lines = run.results["logic_power"]
    assert f"logic_power_mw = {watts * 1e3:.3f}" in lines
    assert any(line.startswith("logic_area_um2 = ") for line in lines)
    assert (tmp_path / "logic_power" / "power.rpt").is_file()
    assert 1e-5 < watts < 1e-2


def test_failed_synthesis_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lp, "ROOT", tmp_path)
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "thorn_logic.sv").write_text("module thorn_logic (input logic a; endmodule\n")
    with pytest.raises(lp.PowerError):
        lp.power_report(tmp_path / "run", 16, 50e6)
