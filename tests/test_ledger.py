"""The ledger adds up a run's CPU and wall time by bench and corner, and a broken run fails."""
import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

import pytest

import ledger

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "ledger_run"
START = 1_700_000_000

# seconds after the run's start at which these logs were last written; the others print wall_s_run
LOG_TIMES = {
    "spec/logic/tt/command.log": 40,
    "faults/pump_base_doubled/build.log": 30,
    "faults/nsel7_accepted/command.log": 5,
    "faults/clean-5f3a9c21.log": 6,
    "report.json": 3000,
}


@pytest.fixture
def run_dir(tmp_path):
    """A copy of the made-up run with its file times set, since git does not keep them."""
    copy = tmp_path / "mdll"
    shutil.copytree(CASE, copy)
    for path in copy.rglob("*"):
        if path.is_file():
            os.utime(path, (START, START))
    for name, seconds in LOG_TIMES.items():
        os.utime(copy / name, (START + seconds, START + seconds))
    return copy


def rows(text):
    """The ledger's table by bench and corner, each row as its list of cells."""
    table = {}
    for line in text.splitlines():
        if line.startswith("| "):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            table[cells[0], cells[1]] = cells
    return table


def test_bench_and_corner_rows(run_dir):
    table = rows(ledger.ledger(run_dir))
    planned = ledger.PLANNED_CPU_MIN["ring"]
    assert table["ring", "tt"] == ["ring", "tt", "1", "2.0", "5.8", "", "", f"{100 * 2.0 / planned:.0f}%"]
    assert table["ring", "all"] == ["ring", "all", "3", "6.0", "17.5", f"{planned:g}", f"{100 * planned / 400:.1f}%",
                                    f"{100 * 6.0 / planned:.0f}%"]
    assert table["pfdcp", "tt"][2:5] == ["2", "9.7", "8.5"]
    assert table["model", "tt"][2:5] == ["3", "34.0", "51.7"]


def test_run_without_cpu_figure_is_reported_not_zero(run_dir):
    table = rows(ledger.ledger(run_dir))
    assert table["logic", "tt"][2:5] == ["1", "not printed (1 of 1 runs)", "0.7"]
    assert table["logic", "all"][7] == "unknown"


def test_fault_runs_are_rows_of_their_own(run_dir):
    table = rows(ledger.ledger(run_dir))
    assert table["pump_base_doubled (fault): model", "tt"][2:5] == ["1", "11.7", "16.7"]
    assert table["pump_base_doubled (fault): build", ""][3] == "not printed (1 of 1 runs)"
    assert table["nsel7_accepted (fault): command", ""][4] == "0.1"
    assert ("faults' commands on the clean copy", "") in table
    faults = table["faults", "all"]
    assert faults[2:4] == ["4", "at least 11.7 (3 of 4 runs print none)"]
    assert faults[5] == f"{ledger.PLANNED_CPU_MIN['faults']:g}"


def test_planned_bench_without_runs(run_dir):
    table = rows(ledger.ledger(run_dir))
    line = table["seldiv", "no runs in this folder"]
    assert line[5] == f"{ledger.PLANNED_CPU_MIN['seldiv']:g}"


def test_totals_and_bounds(run_dir):
    text = ledger.ledger(run_dir)
    total = rows(text)["total", ""]
    cpu_s = 360 + 890 + 2040 + 700
    assert total[2] == "14"
    assert total[3] == f"at least {cpu_s / 60:.1f} (4 of 14 runs print none)"
    assert total[5] == f"{sum(ledger.PLANNED_CPU_MIN.values()):g}"
    assert "Wall time of the run, from its first file to report.json: 50.0 min against 75 min (within)." in text
    assert f"CPU of the run: at least {cpu_s / 60:.1f} min against 400 min on 8 cores" in text
    assert f"at least {cpu_s / 60 / 2:.1f} min of wall time (CPU / 2)" in text
    assert "4 runs print no cpu_s_run" in text


def test_bounds_missed_and_met(run_dir):
    log = run_dir / "spec" / "ring" / "tt" / "command.log"
    log.write_text("cpu_s_run = 30000\nwall_s_run = 350\n")
    text = ledger.ledger(run_dir)
    assert "on 8 cores (over)." in text
    assert "(CPU / 2) against 75 min (over)." in text

    log.write_text("cpu_s_run = 120\nwall_s_run = 350\n")
    shutil.rmtree(run_dir / "faults")
    shutil.rmtree(run_dir / "spec" / "logic")
    text = ledger.ledger(run_dir)
    assert f"CPU of the run: {(360 + 890 + 2040) / 60:.1f} min against 400 min on 8 cores (within)." in text
    assert "print no cpu_s_run" not in text


def test_bench_outside_the_plan(run_dir):
    point = run_dir / "spec" / "extra" / "tt"
    point.mkdir(parents=True)
    (point / "command.log.cmd").write_text("cd . && true\n")
    (point / "command.log").write_text("cpu_s_run = 60\nwall_s_run = 61\n")
    line = rows(ledger.ledger(run_dir))["extra", "all"]
    assert line[3] == "1.0" and line[5] == "none"


def test_missing_log_fails(run_dir):
    (run_dir / "spec" / "ring" / "ss" / "command.log").unlink()
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "ledger.py"), str(run_dir)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "ring/ss has no command.log" in result.stderr
    assert result.stdout == ""


def test_unfinished_run_fails(run_dir):
    (run_dir / "report.json").unlink()
    with pytest.raises(ValueError, match="no report.json"):
        ledger.ledger(run_dir)


def test_unreadable_cpu_line_fails(run_dir):
    (run_dir / "spec" / "ring" / "tt" / "command.log").write_text("cpu_s_run = n/a\n")
    with pytest.raises(ValueError, match="unreadable line"):
        ledger.ledger(run_dir)


def test_every_bench_has_a_plan():
    config = tomllib.loads((ROOT / "signoff" / "mdll.toml").read_text())
    for bench in config["bench"]:
        assert bench["name"] in ledger.PLANNED_CPU_MIN
