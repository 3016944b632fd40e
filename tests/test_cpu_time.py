"""The bench wrapper passes a bench's output and status through and adds its CPU and wall time."""
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "tools" / "cpu_time.py"

BURN = """
import subprocess, sys, time
def burn(seconds):
    end = time.process_time() + seconds
    while time.process_time() < end:
        pass
child = subprocess.Popen([sys.executable, "-c", {grandchild!r}])
burn(0.4)
child.wait()
print("burned = 1")
"""
GRANDCHILD = """
import time
end = time.process_time() + 0.4
while time.process_time() < end:
    pass
"""


def run(tmp_path, text, *arguments):
    script = tmp_path / "bench.py"
    script.write_text(text)
    return subprocess.run([sys.executable, str(WRAPPER), str(script), *arguments], capture_output=True,
                          text=True, cwd=tmp_path, timeout=60)


def figure(text, name):
    values = re.findall(rf"^{name} = ([\d.]+)$", text, re.M)
    assert len(values) == 1, text
    return float(values[0])


def test_cpu_of_the_bench_and_its_children(tmp_path):
    result = run(tmp_path, BURN.format(grandchild=GRANDCHILD))
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("burned = 1\n")
    cpu = figure(result.stdout, "cpu_s_run")
    assert 0.75 <= cpu <= 2.0
    assert figure(result.stdout, "wall_s_run") >= 0.4
    assert result.stdout.splitlines()[-2].startswith("cpu_s_run = ")


def test_failing_bench_keeps_its_status_and_output(tmp_path):
    result = run(tmp_path, "import sys\nprint('lock_error_ps = 12.5')\nprint('deck failed', file=sys.stderr)\n"
                           "sys.exit(3)\n")
    assert result.returncode == 3
    assert result.stdout.startswith("lock_error_ps = 12.5\n")
    assert result.stderr == "deck failed\n"
    figure(result.stdout, "cpu_s_run")


def test_arguments_reach_the_bench(tmp_path):
    result = run(tmp_path, "import sys\nprint(' '.join(sys.argv[1:]))\n", "--write-params", "x")
    assert result.returncode == 0
    assert result.stdout.startswith("--write-params x\n")


def test_bench_killed_by_a_signal(tmp_path):
    result = run(tmp_path, "import os, signal\nos.kill(os.getpid(), signal.SIGTERM)\n")
    assert result.returncode == -15
    figure(result.stdout, "cpu_s_run")


def test_missing_script_fails(tmp_path):
    result = subprocess.run([sys.executable, str(WRAPPER), str(tmp_path / "benches" / "none.py")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no script" in result.stderr
    assert "cpu_s_run" not in result.stdout


def test_every_bench_of_the_sign_off_is_timed():
    config = tomllib.loads((ROOT / "signoff" / "mdll.toml").read_text())
    for bench in config["bench"]:
        assert bench["command"].startswith("python3 tools/cpu_time.py benches/"), bench["name"]
