#!/usr/bin/env python3
"""Run a bench script and print the CPU and wall time it took, with every process it waited for."""
import os
import resource
import signal
import subprocess
import sys
import time

FORWARDED = (signal.SIGTERM, signal.SIGINT, signal.SIGHUP)


def main():
    if len(sys.argv) < 2:
        print("usage: cpu_time.py SCRIPT [ARGUMENT ...]", file=sys.stderr)
        return 2
    script = sys.argv[1]
    if not os.path.isfile(script):
        print(f"cpu_time: no script {script}", file=sys.stderr)
        return 2

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    child = subprocess.Popen([sys.executable, script, *sys.argv[2:]])

    # A time-out may stop only this process, so the signal is passed on to the bench
    # to avoid leaving it running on its own.
    def forward(number, _frame):
        child.send_signal(number)
    for number in FORWARDED:
        signal.signal(number, forward)

    status = child.wait()
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    sys.stdout.flush()
    print(f"cpu_s_run = {cpu:.2f}")
    print(f"wall_s_run = {wall:.2f}", flush=True)

    # a bench killed by a signal ends the same way here
    if status < 0:
        number = -status
        try:
            signal.signal(number, signal.SIG_DFL)
        except (OSError, ValueError):
            pass
        os.kill(os.getpid(), number)
        return 128 + number
    return status


if __name__ == "__main__":
    sys.exit(main())
