import shutil
import subprocess
from pathlib import Path

import pytest

from benches import logic

CASES = Path(__file__).parent / "cases"
TB = Path(__file__).parent.parent / "tb"


def case_log():
    return (CASES / "logic_case.log").read_text()


# one case's log
def test_parse_case_counts_and_figures():
    result = logic.parse_case("lock_n16", case_log())
    assert result["checks"] == 12
    assert result["failures"] == 1
    assert result["periods"] == 2035
    assert result["figures"] == {"start_fast_pct_lock_n16": 2.85, "lock_us_lock_n16": 23.66}
    assert result["misses"] == ["FAIL lock_n16 at 23.600 us: error 16.2 ps after trim, over 15 ps"]


def test_parse_case_unfinished_fails():
    text = case_log().replace("case_done lock_n16\n", "")
    with pytest.raises(logic.BenchError, match="did not finish"):
        logic.parse_case("lock_n16", text)


def test_parse_case_other_case_fails():
    with pytest.raises(logic.BenchError, match="did not finish"):
        logic.parse_case("lock_n12", case_log())


def test_parse_case_fatal_fails():
    text = case_log() + "FATAL: logic bench: case lock_n16 did not finish in 40000 periods\n"
    with pytest.raises(logic.BenchError, match="stopped"):
        logic.parse_case("lock_n16", text)


def test_parse_case_failures_must_match_printed():
    text = case_log().replace("failures = 1", "failures = 0")
    with pytest.raises(logic.BenchError, match="0 failures counted, 1 printed"):
        logic.parse_case("lock_n16", text)


def test_parse_case_garbled_summary_fails():
    text = case_log().replace("checks = 12", "checks = twelve")
    with pytest.raises(logic.BenchError, match="no summary"):
        logic.parse_case("lock_n16", text)


def test_parse_case_twice_printed_figure_fails():
    text = "figure lock_us_lock_n16 = 1.000\n" + case_log()
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse_case("lock_n16", text)


# reset test
def test_parse_reset():
    assert logic.parse_reset("unknown hold in reset\nreset_unknowns = 3\n") == 3


@pytest.mark.parametrize("text", ["", "reset_unknowns = 1\nreset_unknowns = 0\n", "reset_unknowns = x\n",
                                  "VVP ERROR: bad\nreset_unknowns = 0\n"])
def test_parse_reset_missing_or_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


def test_reset_test_counts_unknown_outputs(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on the PATH"
    vvp = logic.compile_bench([CASES / "logic_unreset.sv", TB / "reset_test.sv"], tmp_path / "reset.vvp",
                              tmp_path)
    text = subprocess.run(["vvp", "-n", str(vvp)], cwd=tmp_path, capture_output=True, text=True).stdout
    assert logic.parse_reset(text) == 20
    assert "unknown hold in reset before any clock" in text
    assert "unknown cal_fail after reset, address 7" in text


def test_compile_missing_source_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="missing sources"):
        logic.compile_bench([tmp_path / "nothing.sv"], tmp_path / "x.vvp", tmp_path)


# the command itself
def test_main_unknown_case_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["logic.py", "--case", "no_such_case"])
    assert logic.main() == 1


def test_main_missing_params_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["logic.py", "--params", str(tmp_path / "none.txt")])
    assert logic.main() == 1
    assert "no model parameters" in capsys.readouterr().err
