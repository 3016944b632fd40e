"""The registers refuse NSEL = 7, with the logic closed around the model."""
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_nsel7_refused_around_the_model():
    result = subprocess.run([sys.executable, "benches/logic.py", "--case", "nsel7"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    failures = re.search(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert failures, "the logic bench printed no failure count"
    failed = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    assert failures.group(1) == "0", "case nsel7 failed:\n" + "\n".join(failed)
