#!/usr/bin/env python3
"""Model bench: block characterisation at the corner, then the real-number model in Icarus."""
import argparse
import concurrent.futures
import csv
import datetime
import hashlib
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
SOURCES = ["mdll_params.sv", "ring_model.sv", "rmux_model.sv", "seldiv_model.sv", "pfd_model.sv",
           "cp_model.sv", "clkmux_model.sv", "pulse_check.sv", "mdll_model.sv"]
NSELS = range(7)
LIMITS = ROOT / "signoff" / "mdll.limits.toml"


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
    pathlib.Path(workdir).mkdir(parents=True, exist_ok=True)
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
    # at a lower priority than the loop bench's lock chain, as every other deck off that chain
    result = subprocess.run(["vvp", "-n", str(vvp), *arguments], cwd=workdir, capture_output=True, text=True,
                            preexec_fn=lambda: os.nice(5))
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"FATAL|ERROR", text):
        raise ModelError(f"vvp {vvp.name} {' '.join(arguments[1:])} failed (exit {result.returncode}):\n{text}")
    return text


# The model's cases are independent runs of one compiled bench that write no files, so they run
# this many at once, one a core; their texts come back in the order of the cases.
MODEL_JOBS = 8


def run_cases(vvp, params_path, cases, workdir):
    with concurrent.futures.ThreadPoolExecutor(max_workers=MODEL_JOBS) as pool:
        return list(pool.map(lambda plusargs: run_model(vvp, params_path, plusargs, workdir), cases))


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
    text = run_model(vvp, path, step_case(band, nsel, start_error_s, periods), workdir)
    return step_errors(text, periods)


def step_case(band, nsel, start_error_s, periods):
    return {"band": band, "nsel": nsel, "start_error_ps": f"{start_error_s * 1e12:.3f}", "periods": periods}


def step_errors(text, periods):
    """Each window's error from the step bench's text, with its assertions checked."""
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


# bench cases
def alpha_table(params_path, params, workdir, largest_step_s=100e-12, span_v=0.02, periods=16):
    """alpha from the step response for every N and every band that locks within compliance.

    The step moves VCTRL by at most span_v, so it stays on the tuning curve's local slope, and it
    starts on the fast side unless that leaves the compliance, where it starts on the slow side.
    """
    found = []
    sys.path.insert(0, str(ROOT / "benches"))
    import blocks
    for nsel in NSELS:
        n = 12 + nsel
        for band in range(16):
            points = [(params[f"ring_v_b{band}_{i}"], params[f"ring_f_b{band}_{i}"])
                      for i in range(int(params[f"ring_points_b{band}"]))]
            # The compliance reaches past the ring's own runs, where its curve is only extended, so
            # no alpha is taken there.
            low = max(params["vctrl_min"], points[0][0])
            high = min(params["vctrl_max"], points[-1][0])
            vlock = blocks.lock_voltage(points, n * params["f_ref"], low, high)
            if vlock is None or blocks.kappa(points, vlock) <= 0:
                continue
            margin = 0.005
            size = min(largest_step_s, span_v * blocks.kappa(points, vlock) / params["f_ref"])
            usable = [error for error in (-size, 0.6 * size)
                      if blocks.lock_voltage(points, n / (1 / params["f_ref"] + error), low + margin, high - margin)]
            if not usable:
                continue
            found.append((n, nsel, band, points, vlock, usable[0]))
    vvp = compile_model(workdir, MODEL / "step_bench.sv")
    texts = run_cases(vvp, params_file(params_path, workdir),
                      [step_case(band, nsel, step, periods) for _, nsel, band, _, _, step in found], workdir)
    rows = []
    for (n, nsel, band, points, vlock, step), text in zip(found, texts):
        errors = step_errors(text, periods)
        # Where the curve is nearly flat the step is no larger than the dead zone and static
        # offset, and the settling says nothing; there alpha is taken from its gains.
        method = "step"
        try:
            alpha = fit_alpha(errors, floor_s=2e-12)
        except ValueError:
            alpha = 0.0
        if not 0 < alpha < 1:
            alpha = predicted_alpha(params, band, vlock, blocks.kappa(points, vlock))
            method = "gains"
        rows.append({"n": n, "band": band, "vlock_v": vlock, "step_ps": step * 1e12, "method": method, "kappa_per_v": blocks.kappa(points, vlock),
                     "alpha": alpha, "bw_mhz": loop_bandwidth_hz(alpha, params["f_ref"]) / 1e6,
                     "searched": int(params[f"band_n{n}"]) == band})
    if not rows:
        raise ModelError("no N locks in any band within the pump's compliance")
    return rows


def pump_mean(params, band, vctrl):
    grid = [params[f"pump_v_{i}"] for i in range(int(params["pump_points"]))]
    both = [0.5 * (params[f"pump_up_b{band}_{i}"] + params[f"pump_dn_b{band}_{i}"]) for i in range(len(grid))]
    if vctrl <= grid[0]:
        return both[0]
    for i in range(1, len(grid)):
        if vctrl <= grid[i]:
            return both[i - 1] + (both[i] - both[i - 1]) * (vctrl - grid[i - 1]) / (grid[i] - grid[i - 1])
    return both[-1]


def stage_load(params, band, vctrl):
    """The stages' capacitance on VCTRL at (band, vctrl), as the model interpolates it."""
    grid = [params[f"load_v_{i}"] for i in range(int(params["load_points"]))]
    values = [params[f"load_c_b{band}_{i}"] for i in range(len(grid))]
    return float(np.interp(vctrl, grid, values))


def predicted_alpha(params, band, vctrl, kappa):
    """kappa g / (C f_ref), g the detector's mean slope scaled to the pump's current at (band, vctrl),
    C the pump's own and the stages' load there."""
    slope = 0.5 * abs(params["pfd_slope_ref_leads"] + params["pfd_slope_ref_lags"])
    scale = pump_mean(params, band, vctrl) / pump_mean(params, int(params["pfd_band"]), params["pfd_vctrl"])
    capacitance = params["c_loop"] + stage_load(params, band, vctrl)
    return kappa * slope * scale / (capacitance * params["f_ref"])


def idle_current(params, band, vctrl):
    grid = [params[f"leak_v_{i}"] for i in range(int(params["leak_points"]))]
    return float(np.interp(vctrl, grid, [params[f"leak_idle_b{band}_{i}"] for i in range(len(grid))]))


def untrimmed_offset(params, band, vctrl):
    """Error (s, REF leading positive) where a window's charge and a period of the pump's idle
    current cancel, TRIM at zero: (q0 + I_idle T) / g, g the detector's mean slope at (band, vctrl)."""
    slope = 0.5 * abs(params["pfd_slope_ref_leads"] + params["pfd_slope_ref_lags"])
    slope *= pump_mean(params, band, vctrl) / pump_mean(params, int(params["pfd_band"]), params["pfd_vctrl"])
    if not slope > 0:
        raise ModelError("the detector's slope is not positive")
    return (params["pfd_static_charge"] + idle_current(params, band, vctrl) / params["f_ref"]) / slope


def write_alpha_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["n", "band", "searched", "vlock_v", "step_ps", "method", "kappa_per_v", "alpha", "bw_mhz"])
        for row in rows:
            writer.writerow([row["n"], row["band"], int(row["searched"]), f"{row['vlock_v']:.4f}",
                             f"{row['step_ps']:.0f}", row["method"],
                             f"{row['kappa_per_v']:.4f}", f"{row['alpha']:.4f}", f"{row['bw_mhz']:.3f}"])


def drift_cases(params_path, params, workdir):
    """Free-running change over 10 us after REF stops (drift_pct, N, TRIM, stopped level) for every
    N, trim end and stopped level, and the assertions that failed."""
    vvp = compile_model(workdir, MODEL / "drift_bench.sv")
    runs = []
    for nsel in NSELS:
        n = 12 + nsel
        # the bench starts 10 mV fast of the lock point, inside the compliance
        vlock = params.get(f"vlock_n{n}")
        if vlock is None or not params["vctrl_min"] + 0.01 <= vlock <= params["vctrl_max"]:
            continue
        runs += [{"band": int(params[f"band_n{n}"]), "nsel": nsel, "trim": trim, "stop_high": stop_high}
                 for trim in (31, 32) for stop_high in (1, 0)]
    cases, failures = [], []
    for run, text in zip(runs, run_cases(vvp, params_path, runs, workdir)):
        n, trim, stop_high = 12 + run["nsel"], run["trim"], run["stop_high"]
        drift = re.search(r"^drift_pct = (\S+)", text, re.MULTILINE)
        count = re.search(r"^assertion_failures = (\d+)", text, re.MULTILINE)
        if not drift or not count:
            raise ModelError(f"drift bench printed no drift:\n{text}")
        # a VCTRL pinned at a rail still gives a drift, so its assertions are only counted
        failures += re.findall(r"^assertion failed.*$", text, re.MULTILINE)
        cases.append((float(drift.group(1)), n, trim - 64 if trim >= 32 else trim,
                       "high" if stop_high else "low"))
    return cases, failures


def worst(cases):
    """The case with the largest first entry."""
    if not cases:
        raise ValueError("no cases to pick the worst from")
    return max(cases, key=lambda case: case[0])


def logic_sources():
    rtl = ROOT / "rtl"
    top = rtl / "thorn_logic.sv"
    return sorted(rtl.glob("*.sv")) if top.exists() else None


def header_line(env, command):
    def shown(path):
        path = pathlib.Path(path).resolve()
        return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return (f"written by {command} at corner {env['SIGNOFF_CORNER']} ({os.environ.get('SIGNOFF_PROCESS', '?')}, "
            f"{env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C) on {stamp}, with the corner header "
            f"{shown(env['SIGNOFF_HEADER'])} and block runs in {shown(env['SIGNOFF_DIR'])}")


def corner_temperature(corner):
    """The corner's own temperature in the locked limits, or None where it cannot be read."""
    try:
        with open(LIMITS, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError):
        return None
    for entry in corners:
        if isinstance(entry, dict) and entry.get("name") == corner and isinstance(entry.get("temp"), (int, float)):
            return float(entry["temp"])
    return None


def committed_params_path(env, alone):
    """The committed parameter file of this run: model/params_CORNER.txt for the corner's whole run,
    model/params_CORNER_drift_TEMP.txt for a run that only the drift row judges."""
    corner = env["SIGNOFF_CORNER"]
    name = f"params_{corner}_drift_{float(env['SIGNOFF_TEMP']):g}.txt" if alone else f"params_{corner}.txt"
    return ROOT / "model" / name


def inputs_digest(env, alone):
    """sha256 of all that the characterisation reads: the corner's header (models, supply,
    temperature), the cells' netlist, the project's SPICE levels, the characterisation's code,
    ngspice's version, and whether the run is whole or for the drift row alone. ngspice gives the
    same figures for the same inputs, so equal digests mean equal parameters."""
    digest = hashlib.sha256()
    paths = [pathlib.Path(env["SIGNOFF_HEADER"]), pathlib.Path(env["SIGNOFF_NETLIST"]),
             *sorted((ROOT / "spice").glob("*.spice")), ROOT / "benches" / "blocks.py", ROOT / "tools" / "measure.py"]
    for path in paths:
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=True).stdout
    digest.update(version.encode())
    digest.update(f"{env['SIGNOFF_CORNER']} {env['SIGNOFF_VDD']} {env['SIGNOFF_TEMP']} drift_only={alone}".encode())
    return digest.hexdigest()


def recorded_digest(path):
    """The inputs' digest a committed parameter file was written with, or None."""
    try:
        with open(path) as handle:
            for line in handle:
                match = re.fullmatch(r"#\s*inputs sha256 ([0-9a-f]{64})\s*", line)
                if match:
                    return match.group(1)
    except OSError:
        return None
    return None


def drift_only(env):
    """True in a run that only the drift row judges: one at another temperature than the corner's
    own, or one of that row's own temperature runs (folder CORNER_temp_T) at the corner's own.

    A run whose corner the limits do not give is a whole run.
    """
    own = corner_temperature(env["SIGNOFF_CORNER"])
    if own is None:
        return False
    if float(env["SIGNOFF_TEMP"]) != own:
        return True
    return temperature_run(env)


def temperature_run(env):
    """True when the run's folder is named as a run at a given temperature (ss_temp_125.0).

    The plain corner run (folder ss) judges every model row, so any other name is taken as one.
    """
    folder = pathlib.Path(env.get("SIGNOFF_DIR", "")).name
    match = re.fullmatch(rf"{re.escape(env['SIGNOFF_CORNER'])}_temp_(-?[0-9]+(?:\.[0-9]*)?)", folder)
    return match is not None and float(match.group(1)) == float(env["SIGNOFF_TEMP"])


def print_drift(params_path, params, workdir, window=None):
    """The largest drift. With window, the span (V) about each lock whose curve was measured in
    full, a drift whose VCTRL moves over half of it is noted."""
    cases, drift_failures = drift_cases(params_path, params, workdir)
    drift, n, trim, level = worst(cases)
    print(f"freerun_drift_pct = {drift:.4f}")
    print(f"# largest drift: N = {n}, TRIM {trim}, REF stopped {level}, HOLD codes from the bench")
    print(f"drift_assertion_failures = {len(drift_failures)}")
    for line in drift_failures[:10]:
        print(f"# {line}")
    if window is not None:
        moves = {}
        for case_drift, case_n, _, _ in cases:
            moves[case_n] = max(moves.get(case_n, 0.0), case_drift / 100 / params[f"kappa_n{case_n}"])
        far = {case_n: move for case_n, move in moves.items() if move > window / 2}
        if far:
            print(f"note: the drift moves VCTRL by up to {max(far.values()):.3f} V at N = {sorted(far)}, over half "
                  f"the {window:g} V about the lock whose curve and load were measured in full, so it may differ "
                  "from a whole characterisation's")


def model_runs(run, cpu_blocks):
    """run() the model's benches, then print the CPU of the block runs and of the model's."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        run()
    except (ModelError, ValueError) as problem:
        fail(str(problem))
    cpu_model = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"cpu_s_blocks = {cpu_blocks:.0f}")
    print(f"cpu_s_model = {cpu_model:.0f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write-params", metavar="FILE", help="characterise the corner and write its params file")
    parser.add_argument("--params", metavar="FILE",
                        help="run the model on this params file instead of characterising (not for sign-off)")
    parser.add_argument("--processes", type=int, default=4, metavar="N",
                        help="ngspice runs side by side in the characterisation (default 4)")
    args = parser.parse_args()

    sys.path.insert(0, str(ROOT / "benches"))
    import blocks
    if args.params:
        workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model")).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        try:
            params = read_params(args.params)
        except (OSError, ValueError) as problem:
            fail(str(problem))
        params_path = pathlib.Path(args.params).resolve()
        print(f"note: parameters from {args.params}, not characterised in this run")
        cpu_blocks = 0.0
    else:
        try:
            env = blocks.environment()
            workdir = pathlib.Path(env["SIGNOFF_DIR"])
            workdir.mkdir(parents=True, exist_ok=True)
            alone = not args.write_params and drift_only(env)
            digest = inputs_digest(env, alone)
            committed = committed_params_path(env, alone)
            reused = not args.write_params and recorded_digest(committed) == digest
            before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            if reused:
                # the committed file was characterised from these same inputs
                params = read_params(committed)
                print(f"note: parameters from {committed.relative_to(ROOT)}, characterised from the same inputs "
                      f"(sha256 {digest[:12]}), so the blocks are not run again")
            else:
                params = blocks.characterise(env, workdir, processes=args.processes, drift_bench_only=alone)
            cpu_blocks = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        except (blocks.CharacterisationError, OSError, ValueError, subprocess.CalledProcessError) as problem:
            fail(f"characterisation: {problem}")
        command = "python3 benches/model.py" + (f" --write-params {args.write_params}" if args.write_params else "")
        params_path = workdir / "model_params.txt"
        first = header_line(env, command) if not reused else next(
            line[1:].strip() for line in committed.read_text().splitlines() if line.startswith("#"))
        write_params(params, params_path, f"{first}\n# inputs sha256 {digest}")
    if args.write_params:
        write_params(params, args.write_params, f"{header_line(env, command)}\n# inputs sha256 {digest}")
        print(f"note: {blocks.PLAN_NOTE}")
        return
    unlocked = [12 + nsel for nsel in NSELS
                if not params["vctrl_min"] + 0.01 <= params.get(f"vlock_n{12 + nsel}", -1) <= params["vctrl_max"]]
    if unlocked:
        print(f"note: N = {unlocked} has no lock point in its searched band within the pump's compliance "
              f"({params['vctrl_min']:.2f} to {params['vctrl_max']:.2f} V), so its drift is not measured")

    if not args.params and alone:
        print(f"note: the run at {env['SIGNOFF_TEMP']} C (corner's own {corner_temperature(env['SIGNOFF_CORNER']):g} C) "
              "is judged on the free-running drift only, so it gives only that")
        model_runs(lambda: print_drift(params_path, params, workdir, blocks.LOCK_STEPS[-1]), cpu_blocks)
        return

    # characterisation figures
    reference = 16
    print(f"band_n{reference} = {params[f'band_n{reference}']:.0f}")
    print(f"kappa_lock_per_v = {params[f'kappa_n{reference}']:.4f}")
    print(f"vlock_v = {params[f'vlock_n{reference}']:.4f}")
    print(f"c_loop_pf = {params['c_loop'] * 1e12:.3f}")
    load = stage_load(params, int(params[f"band_n{reference}"]), params[f"vlock_n{reference}"])
    print(f"c_stages_lock_pf = {load * 1e12:.3f}")
    print(f"detector_ua_ref_leads = {-params['pfd_slope_ref_leads'] * 1e6:.2f}")
    print(f"detector_ua_ref_lags = {-params['pfd_slope_ref_lags'] * 1e6:.2f}")
    print(f"detector_static_fc = {params['pfd_static_charge'] * 1e15:.3f}")
    print(f"detector_dead_zone_ps = {params['pfd_dead_zone_s'] * 1e12:.2f}")
    print(f"compliance_low_v = {params['vctrl_min']:.2f}")
    print(f"compliance_high_v = {params['vctrl_max']:.2f}")
    holds = [abs(params[f"leak_hold_{label}_b{band}_{i}"]) for label in ("m32", "0", "p31")
             for band in range(16) for i in range(int(params["leak_points"]))]
    print(f"hold_leak_na = {max(holds) * 1e9:.4f}")
    print(f"note: {blocks.PLAN_NOTE}")
    if not args.params:
        if reused:
            print("params_differ = 0")
            print("note: params_differ is 0 since the committed file's inputs are this run's")
        else:
            committed_params(params_path, committed)

    model_runs(lambda: model_figures(params_path, params, workdir), cpu_blocks)


def committed_params(written, committed):
    """The loop bench's step response reads the corner's committed parameter file in place of its
    own characterisation: print how many parameters this run's whole characterisation gives
    otherwise (row model_params_current), with the first few named."""
    try:
        fresh, kept = read_params(written), read_params(committed)
    except (OSError, ValueError) as problem:
        print(f"note: params_differ not printed: {problem}")
        return
    # to ngspice's printed precision: another machine's floating point may move the last digit
    differ = sorted(set(fresh) ^ set(kept)) + [name for name in fresh if name in kept
                                               and not math.isclose(fresh[name], kept[name], rel_tol=1e-6, abs_tol=1e-30)]
    print(f"params_differ = {len(differ)}")
    if differ:
        print(f"note: {committed.relative_to(ROOT)} differs from this run in {len(differ)} parameters "
              f"({', '.join(differ[:5])}); make params writes it again")


def model_figures(params_path, params, workdir):
    """The model's figures at the corner's own temperature: alpha over band and N, drift, logic."""
    rows = alpha_table(params_path, params, workdir)
    write_alpha_csv(rows, workdir / "alpha.csv")
    without = [12 + nsel for nsel in NSELS if not any(row["n"] == 12 + nsel for row in rows)]
    if without:
        print(f"note: alpha_min, alpha_max and loop_bw_mhz leave out N = {without}, "
              "which locks in no band within the pump's compliance")
    alphas = [row["alpha"] for row in rows]
    worst_row = max(rows, key=lambda row: row["alpha"])
    print(f"alpha_min = {min(alphas):.4f}")
    print(f"alpha_max = {max(alphas):.4f}")
    print(f"loop_bw_mhz = {worst_row['bw_mhz']:.3f}")
    print(f"# widest loop: N = {worst_row['n']}, band {worst_row['band']}, lock at {worst_row['vlock_v']:.3f} V")
    searched = [row["alpha"] for row in rows if row["searched"]]
    if searched:
        print(f"alpha_searched_min = {min(searched):.4f}")
        print(f"alpha_searched_max = {max(searched):.4f}")
    else:
        print("note: alpha_searched_min and alpha_searched_max not printed: no searched band locks within the compliance")

    # the pump and the untrimmed offset where each N locks in its searched band
    locks = [(int(params[f"band_n{12 + nsel}"]), params[f"vlock_n{12 + nsel}"]) for nsel in NSELS
             if f"vlock_n{12 + nsel}" in params]
    if locks:
        currents = [pump_mean(params, band, vlock) for band, vlock in locks]
        offsets = [untrimmed_offset(params, band, vlock) for band, vlock in locks]
        print(f"icp_lock_min_ua = {min(currents) * 1e6:.2f}")
        print(f"icp_lock_max_ua = {max(currents) * 1e6:.2f}")
        print(f"untrimmed_offset_min_ps = {min(offsets) * 1e12:.2f}")
        print(f"untrimmed_offset_max_ps = {max(offsets) * 1e12:.2f}")
        lsb = 0.5 * (params["trim_lsb_up"] + params["trim_lsb_down"]) / params["f_ref"]
        print(f"trim_lsb_min_ps = {lsb / max(currents) * 1e12:.2f}")
        print(f"trim_lsb_max_ps = {lsb / min(currents) * 1e12:.2f}")

    print_drift(params_path, params, workdir)

    if logic_sources() is None:
        print("note: lock_time_us not printed: the logic (rtl/thorn_logic.sv) is not in this tree")
        print("note: los_periods not printed: the logic (rtl/thorn_logic.sv) is not in this tree")
    else:
        logic_figures(params_path, params, workdir)


def logic_figures(params_path, params, workdir, limit_periods=5000):
    """Lock time from reset (worst N) and the loss flag's delay (worst N and stopped level)."""
    vvp = compile_model(workdir, MODEL / "lock_bench.sv", extra=logic_sources())
    locks, losses, failures, unlocked, unflagged = [], [], [], [], []
    cases = [(nsel, stop_high) for nsel in NSELS for stop_high in (1, 0)]
    texts = run_cases(vvp, params_path, [{"nsel": nsel, "stop_high": stop_high, "limit": limit_periods}
                                         for nsel, stop_high in cases], workdir)
    for (nsel, stop_high), text in zip(cases, texts):
        count = re.search(r"^assertion_failures = (\d+)", text, re.MULTILINE)
        if not count:
            raise ModelError(f"lock bench printed no assertion count:\n{text}")
        failures += re.findall(r"^assertion failed.*$", text, re.MULTILINE)
        lock = re.search(r"^lock_us = (\S+)", text, re.MULTILINE)
        if not lock:
            unlocked.append(12 + nsel)
            continue
        locks.append((float(lock.group(1)), 12 + nsel))
        flag = re.search(r"^los_periods = (\S+)", text, re.MULTILINE)
        if flag:
            losses.append((float(flag.group(1)), 12 + nsel, "high" if stop_high else "low"))
        else:
            unflagged.append(f"N = {12 + nsel}, REF stopped {'high' if stop_high else 'low'}")

    if unlocked:
        print(f"note: lock_time_us not printed: no lock within {limit_periods} reference periods "
              f"at N = {sorted(set(unlocked))}")
    else:
        lock_us, n = worst(locks)
        print(f"lock_time_us = {lock_us:.3f}")
        print(f"# slowest lock: N = {n}")
    if unflagged or not losses:
        print(f"note: los_periods not printed: no flag within 100 periods ({'; '.join(unflagged) or 'no lock'})")
    else:
        if unlocked:
            print(f"note: los_periods leaves out N = {sorted(set(unlocked))}, which did not lock")
        periods, n, level = worst(losses)
        print(f"los_periods = {periods:.3f}")
        print(f"# slowest flag: N = {n}, REF stopped {level}")
    print(f"model_assertion_failures = {len(failures)}")
    for line in failures[:10]:
        print(f"# {line}")


if __name__ == "__main__":
    main()
