#!/usr/bin/env python3
"""Model bench: block characterisation at the corner, then the real-number model in Icarus."""
import argparse
import csv
import datetime
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
SOURCES = ["mdll_params.sv", "ring_model.sv", "rmux_model.sv", "seldiv_model.sv", "pfd_model.sv",
           "cp_model.sv", "clkmux_model.sv", "pulse_check.sv", "mdll_model.sv"]
NSELS = range(7)


class ModelError(RuntimeError):
    """A model run that failed or printed something it should not."""


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


# params files
def read_params(path):
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", text)
            if not match:
                raise ValueError(f"{path}:{number}: not a 'name = value' line: {line.rstrip()!r}")
            name, value = match.groups()
            try:
                number_value = float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} is not a number: {value!r}") from None
            if not math.isfinite(number_value):
                raise ValueError(f"{path}:{number}: {name} is not finite")
            if name in params:
                raise ValueError(f"{path}:{number}: {name} given twice")
            params[name] = number_value
    if not params:
        raise ValueError(f"{path}: no parameters")
    return params


def write_params(params, path, first_line):
    lines = [f"# {first_line}"]
    for name, value in params.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"{name} = {value!r} is not a finite number")
        lines.append(f"{name} = {value:.9g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def params_file(params, workdir):
    """A params file for the model: the path given, or the dict written into workdir."""
    if isinstance(params, (str, os.PathLike)):
        return pathlib.Path(params).resolve()
    path = pathlib.Path(workdir) / "model_params.txt"
    write_params(params, path, "written by benches/model.py for one model run")
    return path.resolve()


# Icarus
def compile_model(workdir, bench, extra=()):
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    target = workdir / f"{pathlib.Path(bench).stem}.vvp"
    sources = [str(MODEL / name) for name in SOURCES] + [str(path) for path in extra] + [str(bench)]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), *sources],
                            cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on {bench}:\n{result.stdout}{result.stderr}")
    return target


def run_model(vvp, params_path, plusargs, workdir):
    arguments = [f"+params={params_path}"] + [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(["vvp", "-n", str(vvp), *arguments], cwd=workdir, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"FATAL|ERROR", text):
        raise ModelError(f"vvp {vvp.name} {' '.join(arguments[1:])} failed (exit {result.returncode}):\n{text}")
    return text


def step_response(params, start_error_s, nsel, periods, workdir, band=None):
    """Error at the mux in each window after the aligned one, from start_error_s, codes as in acquisition."""
    if not 0 <= nsel <= 6:
        raise ValueError(f"nsel = {nsel} is outside 0 to 6")
    if periods < 2:
        raise ValueError(f"periods = {periods}, need at least 2")
    workdir = pathlib.Path(workdir)
    path = params_file(params, workdir)
    if band is None:
        band = int(read_params(path)[f"band_n{12 + nsel}"])
    vvp = compile_model(workdir, MODEL / "step_bench.sv")
    text = run_model(vvp, path, {"band": band, "nsel": nsel, "start_error_ps": f"{start_error_s * 1e12:.3f}",
                                 "periods": periods}, workdir)
    errors = [float(value) * 1e-12 for value in re.findall(r"^window \d+ error_ps = (\S+)", text, re.MULTILINE)]
    failures = re.search(r"^assertion_failures = (\d+)", text, re.MULTILINE)
    if len(errors) != periods or not failures:
        raise ModelError(f"step bench gave {len(errors)} of {periods} windows:\n{text}")
    if int(failures.group(1)):
        raise ModelError(f"step bench: {failures.group(1)} assertions failed:\n{text}")
    return errors


def fit_alpha(errors, floor_s=20e-12):
    """alpha from e[k+1] = (1 - alpha) e[k] + c, fitted over the windows whose error is above floor_s."""
    pairs = [(now, after) for now, after in zip(errors, errors[1:]) if abs(now) > floor_s]
    if len(pairs) < 3:
        raise ValueError(f"{len(pairs)} windows above {floor_s * 1e12:.0f} ps, need 3 to fit alpha")
    mean_x = sum(now for now, _ in pairs) / len(pairs)
    mean_y = sum(after for _, after in pairs) / len(pairs)
    spread = sum((now - mean_x) ** 2 for now, _ in pairs)
    if spread == 0:
        raise ValueError("the error does not move, so alpha cannot be fitted")
    slope = sum((now - mean_x) * (after - mean_y) for now, after in pairs) / spread
    return 1.0 - slope


def loop_bandwidth_hz(alpha, f_ref):
    if not 0 < alpha < 1:
        raise ValueError(f"alpha = {alpha} is outside (0, 1)")
    return -math.log(1.0 - alpha) * f_ref / (2.0 * math.pi)
