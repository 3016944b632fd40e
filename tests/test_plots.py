import struct
import subprocess
import sys
import zlib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PLOTS = ROOT / "tools" / "plots.py"


def run(*args):
    return subprocess.run([sys.executable, str(PLOTS), *map(str, args)],
                          capture_output=True, text=True)


def png_text(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    text, offset = {}, 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        if kind == b"tEXt":
            key, value = body.split(b"\0", 1)
            text[key.decode("latin-1")] = value.decode("latin-1")
        elif kind == b"zTXt":
            key, rest = body.split(b"\0", 1)
            text[key.decode("latin-1")] = zlib.decompress(rest[1:]).decode("latin-1")
        elif kind == b"IHDR":
            text["_size"] = struct.unpack(">II", body[:8])
        offset += 12 + length
    return text


@pytest.mark.parametrize("mode, csv", [("tuning", "tuning.csv"), ("lock", "lock.csv"),
                                       ("lock", "lock_runs.csv")])
def test_plot_written(tmp_path, mode, csv):
    png = tmp_path / f"{mode}.png"
    result = run(mode, CASES / csv, png, f"{mode} test")
    assert result.returncode == 0, result.stderr
    assert 0 < png.stat().st_size < 100_000

    text = png_text(png)
    assert text["Software"] == f"tools/plots.py {mode}"
    assert text["Description"] == f"generated from {csv}"
    assert text["_size"] == (800, 500)


def test_plot_missing_column(tmp_path):
    csv = tmp_path / "bad.csv"
    csv.write_text("band,vctrl_v\n0,0.5\n")
    result = run("tuning", csv, tmp_path / "bad.png")
    assert result.returncode != 0
    assert "freq_mhz" in result.stderr
    assert not (tmp_path / "bad.png").exists()


def test_plot_bad_value(tmp_path):
    csv = tmp_path / "bad.csv"
    csv.write_text("k,t_us,e_ps,vctrl_v\n0,0.02,abc,0.5\n")
    result = run("lock", csv, tmp_path / "bad.png")
    assert result.returncode != 0
    assert "bad.csv:2" in result.stderr


def test_plot_usage(tmp_path):
    result = run("spectrum", CASES / "lock.csv", tmp_path / "x.png")
    assert result.returncode == 2
    assert "usage" in result.stderr


def test_plot_lock_run_missing(tmp_path):
    csv = tmp_path / "bad.csv"
    csv.write_text("run,k,t_us,e_ps,vctrl_v\nsettling,1,0.04,-600,0.78\n,2,0.06,-500,0.79\n")
    result = run("lock", csv, tmp_path / "bad.png")
    assert result.returncode != 0
    assert "bad.csv:3" in result.stderr
    assert not (tmp_path / "bad.png").exists()


def test_plot_lock_missing_file(tmp_path):
    result = run("lock", tmp_path / "none.csv", tmp_path / "none.png")
    assert result.returncode == 1
    assert "no such file" in result.stderr
