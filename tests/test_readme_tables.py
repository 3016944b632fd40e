"""The README's tables are taken from a run's own logs, and a broken run fails."""
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

import readme_tables

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "tests" / "cases" / "signoff_run"
LIMITS = ROOT / "signoff" / "mdll.limits.toml"


def test_figures_of_a_log_in_order():
    figures = readme_tables.read_figures(RUN / "spec" / "loop" / "tt" / "command.log")
    assert figures["lock_error_ps"] == [12.5, 14.0]
    assert figures["band"] == [7.0]
    assert "this line" not in figures


def test_corner_table_puts_each_value_under_its_corner():
    runs = readme_tables.bench_runs(RUN, "loop")
    table = readme_tables.corner_table(runs, ["tt", "ss", "ff"], [("error", "lock_error_ps", "{:.1f}"),
                                                                  ("band", "band", "{:.0f}")])
    lines = table.splitlines()
    assert lines[0] == "| figure | tt | ss | ff |"
    assert lines[2] == "| error | 12.5, 14.0 | 61.2 | not printed |"
    assert lines[3] == "| band | 7 | 15 | not printed |"


def test_corner_order_follows_the_request():
    runs = {"tt": {"x": [1.0]}, "ss": {"x": [2.0]}}
    forward = readme_tables.corner_table(runs, ["tt", "ss"], [("x", "x", "{:.0f}")]).splitlines()[2]
    backward = readme_tables.corner_table(runs, ["ss", "tt"], [("x", "x", "{:.0f}")]).splitlines()[2]
    assert forward == "| x | 1 | 2 |"
    assert backward == "| x | 2 | 1 |"


def test_results_table_names_each_rows_bench():
    lines = readme_tables.results_table(RUN, LIMITS).splitlines()
    assert lines[0].startswith("| Row | Bench | Limit |")
    assert lines[2].startswith("| largest phase error in the last 10 reference periods (transistors) | loop | at most 50 | 61.2 |")
    assert lines[3].startswith("| lowest frequency reached, lowest band, Vctrl within the pump's compliance | ring | at most 600 |")


def test_results_table_refuses_a_row_it_does_not_know(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    table = tmp_path / "run" / "spec" / "table.md"
    table.write_text(table.read_text() + "| a row nobody wrote | at most 1 | 2 | ps | tt | 2 | 2 | missed |\n")
    with pytest.raises(ValueError, match="a row nobody wrote"):
        readme_tables.results_table(tmp_path / "run", LIMITS)


def test_results_table_reads_the_projects_own_rows_too(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    table = tmp_path / "run" / "spec" / "table.md"
    about = "a row of the project's own"
    table.write_text(table.read_text() + f"| {about} | at most 0 | 0 | windows | tt | 0 | 0 | met |\n")
    own = tmp_path / "own.toml"
    own.write_text(f'[[spec]]\nname = "own"\nfigure = "seldiv.close_fails"\nmax = 0\nabout = "{about}"\n')
    lines = readme_tables.results_table(tmp_path / "run", [LIMITS, own]).splitlines()
    assert lines[-1].startswith(f"| {about} | seldiv | at most 0 |")
    with pytest.raises(ValueError, match=about):
        readme_tables.results_table(tmp_path / "run", LIMITS)


def test_missing_bench_fails():
    with pytest.raises(ValueError, match="no runs of bench pfdcp"):
        readme_tables.bench_runs(RUN, "pfdcp")


def test_run_with_no_log_fails(tmp_path):
    (tmp_path / "spec" / "loop" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError, match="no command.log"):
        readme_tables.bench_runs(tmp_path, "loop")


def test_wall_time_from_the_files(tmp_path):
    (tmp_path / "command.log.cmd").write_text("cd . && true\n")
    (tmp_path / "command.log").write_text("x = 1\n")
    os.utime(tmp_path / "command.log.cmd", (1000, 1000))
    os.utime(tmp_path / "command.log", (1125, 1125))
    assert readme_tables.wall_seconds(tmp_path) == pytest.approx(125)


def test_readme_sections_are_replaced_and_unmarked_text_kept(tmp_path):
    text = "intro\n" + "".join(f"{readme_tables.BEGIN.format(name=name)}\nold\n{readme_tables.END.format(name=name)}\n"
                               for name in ("results", "loop", "model", "runtime")) + "outro\n"
    readme = tmp_path / "README.md"
    readme.write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "readme_tables.py"), str(RUN), str(readme),
                             "--limits", str(LIMITS)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    written = readme.read_text()
    assert written.startswith("intro\n") and written.endswith("outro\n")
    assert "old" not in written
    assert "| alpha, least over band and N | 0.101 | not printed | not printed |" in written


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no markers here\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "readme_tables.py"), str(RUN), str(readme),
                             "--limits", str(LIMITS)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "exactly one" in result.stderr
    assert readme.read_text() == "no markers here\n"
