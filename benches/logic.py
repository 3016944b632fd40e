#!/usr/bin/env python3
"""Logic bench: thorn_logic around the real-number model in Icarus, case by case, and the reset test."""
import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ["thorn_sync.sv", "thorn_reset_sync.sv", "thorn_clock_switch.sv", "thorn_ref_watch.sv", "thorn_trim.sv",
       "thorn_count.sv", "thorn_search.sv", "thorn_regs.sv", "thorn_sequencer.sv", "thorn_logic.sv"]
MODEL = ["mdll_params.sv", "ring_model.sv", "rmux_model.sv", "seldiv_model.sv", "pfd_model.sv",
         "cp_model.sv", "clkmux_model.sv", "pulse_check.sv", "mdll_model.sv"]
PARAMS = ROOT / "model" / "params_tt.txt"
CASES = ["lock_n12", "lock_n16", "lock_n18", "worst_start_n18", "cal_fail", "ref_stop_high",
         "ref_stop_low", "ramp_n12", "ramp_n18", "trim_ends_hold", "n_change", "nsel7", "bypass",
         "ref_stop_search", "ref_stop_search_start", "ref_stop_search_start_1", "ref_stop_search_start_2",
         "ref_stop_search_start_low", "ref_stop_search_start_low_1", "ref_stop_search_start_low_2",
         "run_off_in_hold",
         "lock_loss", "untrimmed_lead", "untrimmed_lag"]
JOBS = 4


class BenchError(RuntimeError):
    """A compile or a run that did not give its result."""


def compile_bench(sources, target, workdir):
    missing = [str(path) for path in sources if not pathlib.Path(path).is_file()]
    if missing:
        raise BenchError("missing sources: " + ", ".join(missing))
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, sources)],
                            cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def parse_case(name, text):
    """Checks, failures and figures of one case's log; a case that did not finish raises."""
    if re.search(r"FATAL|VVP ERROR|^ERROR", text, re.MULTILINE):
        raise BenchError(f"case {name} stopped:\n{text[-3000:]}")
    if not re.search(rf"^case_done {re.escape(name)}$", text, re.MULTILINE):
        raise BenchError(f"case {name} did not finish:\n{text[-3000:]}")
    summary = re.search(rf"^case {re.escape(name)} checks = (\d+) failures = (\d+) periods = (\d+)$",
                        text, re.MULTILINE)
    if not summary:
        raise BenchError(f"case {name} printed no summary")
    checks, failures, periods = (int(value) for value in summary.groups())
    if checks == 0:
        raise BenchError(f"case {name} made no check")
    figures = {}
    for figure, value in re.findall(r"^figure (\w+) = (\S+)$", text, re.MULTILINE):
        if figure in figures:
            raise BenchError(f"case {name} printed {figure} twice")
        figures[figure] = float(value)
    misses = re.findall(r"^FAIL .*$", text, re.MULTILINE)
    if len(misses) != failures:
        raise BenchError(f"case {name}: {failures} failures counted, {len(misses)} printed")
    return {"checks": checks, "failures": failures, "periods": periods, "figures": figures,
            "misses": misses}


def parse_reset(text):
    if re.search(r"FATAL|VVP ERROR|^ERROR", text, re.MULTILINE):
        raise BenchError(f"reset test stopped:\n{text[-2000:]}")
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"reset test printed {len(found)} reset_unknowns lines:\n{text[-2000:]}")
    return int(found[0])


def run(command, workdir):
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {result.returncode}:\n{text[-3000:]}")
    return text


def run_case(vvp, params, name, workdir):
    text = run(["vvp", "-n", str(vvp), f"+params={params}", f"+case={name}"], workdir)
    (workdir / f"{name}.log").write_text(text)
    return parse_case(name, text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(PARAMS), help="model parameters, name = value")
    parser.add_argument("--case", action="append", help="run only these cases")
    arguments = parser.parse_args()

    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    params = pathlib.Path(arguments.params).resolve()
    cases = arguments.case or CASES
    unknown = [name for name in cases if name not in CASES]
    if unknown:
        print(f"logic bench: no case {', '.join(unknown)}", file=sys.stderr)
        return 1
    started = time.monotonic()

    try:
        if not params.is_file():
            raise BenchError(f"no model parameters at {params}")
        rtl = [ROOT / "rtl" / name for name in RTL]
        reset_vvp = compile_bench(rtl + [ROOT / "tb" / "reset_test.sv"], workdir / "reset.vvp", workdir)
        bench_vvp = compile_bench([ROOT / "model" / name for name in MODEL] + rtl
                                  + [ROOT / "tb" / "logic_bench.sv"], workdir / "bench.vvp", workdir)

        unknowns = parse_reset(run(["vvp", "-n", str(reset_vvp)], workdir))

        results = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            futures = {name: pool.submit(run_case, bench_vvp, params, name, workdir) for name in cases}
            for name in cases:
                results[name] = futures[name].result()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name in cases:
        result = results[name]
        for miss in result["misses"]:
            print(miss)
        for figure, value in result["figures"].items():
            print(f"{figure} = {value:.3f}")
        print(f"note: case {name}: {result['checks']} checks, {result['failures']} failed, "
              f"{result['periods']} reference periods")
    print(f"failures = {sum(result['failures'] for result in results.values())}")
    print(f"cases = {len(results)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"note: wall time {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
