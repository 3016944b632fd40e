#!/usr/bin/env python3
"""Pump bench: the charge of each window from CP_EN's rise as ACQUIRE starts, and the dummy node
against VCTRL, with equal pulses of either sign while VCTRL moves."""
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

T_REF = 20e-9
# ACQUIRE at N = 18 and ss: the band and preset code the search picks there
BAND = 9
PRESET_CODE = 1
# the six stages' gates on VCTRL in that band
C_STAGES = 1.7e-12
# CP_EN rises on a REF falling edge, PRESET_EN falls two periods later, windows on REF's rises
T_CP_EN = 10e-9
T_PRESET_OFF = T_CP_EN + 2 * T_REF
WINDOWS = 40
# each window: the leading half for LONG, the other half for the last OVERLAP (the reset)
LONG = 400e-12
OVERLAP = 100e-12
EDGE = 50e-12
FIRST_RELEASED = 3
RAMP_CURRENT = 10e-6
T_STEP = "25p"
CASES = {"lag": "dn", "lead": "up"}


class BenchError(Exception):
    pass


def fail(message):
    raise BenchError(message)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR")
    values = {name: os.environ.get(name, "").strip() for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        fail("missing " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[name]):
            fail(f"{name}: no file {values[name]}")
    try:
        vdd = float(values["SIGNOFF_VDD"])
    except ValueError:
        fail(f"SIGNOFF_VDD is not a number: {values['SIGNOFF_VDD']!r}")
    os.makedirs(values["SIGNOFF_DIR"], exist_ok=True)
    return values, vdd


def window_start(k):
    """REF's k-th rising edge after CP_EN, k = 1 the first."""
    return T_CP_EN + (k - 0.5) * T_REF


def deck(env, vdd, case):
    """The pump with its bias from SEARCH into ACQUIRE: pulses of one sign (case 'lag', DN first,
    or 'lead', UP first), or none with a known current into VCTRL for its capacitance ('ramp')."""
    lines = [f"* pump bench: {case}", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             f"vdd vdd 0 {vdd}", "xbias 0 ibn ibp vdd 0 bias"]
    lines += [f"vb{bit} b{bit} 0 {vdd * (BAND >> bit & 1)}" for bit in range(4)]
    lines += [f"vp{bit} preset{bit} 0 {vdd * (PRESET_CODE >> bit & 1)}" for bit in range(3)]
    lines += [f"vt{bit} trim{bit} 0 0" for bit in range(6)]
    lines += ["vlos los 0 0",
              f"vcpen cp_en_s 0 pwl(0 0 {T_CP_EN:.6e} 0 {T_CP_EN + EDGE:.6e} {vdd})", "rcpen cp_en_s cp_en 1k",
              f"vpren preset_en_s 0 pwl(0 {vdd} {T_PRESET_OFF:.6e} {vdd} {T_PRESET_OFF + EDGE:.6e} 0)",
              "rpren preset_en_s preset_en 1k"]

    # Each of UP, UPB, DN and DNB through a kit inverter from its own source, as the detector
    # drives them from its flops' two outputs, so that a signal and its complement switch together.
    first = window_start(1)
    for name in ("up", "dn"):
        leading = case != "ramp" and CASES[case] == name
        start = first if leading else first + LONG - OVERLAP
        width = (LONG if leading else OVERLAP) - EDGE
        for node, idle, active in ((name, vdd, 0), (f"{name}b", 0, vdd)):
            if case == "ramp":
                lines.append(f"v{node} {node}_s 0 {idle}")
            else:
                lines.append(f"v{node} {node}_s 0 pulse({idle} {active} {start:.6e} {EDGE:.3e} {EDGE:.3e} "
                             f"{width:.6e} {T_REF:.6e} {WINDOWS})")
            lines.append(f"x{node} {node}_s 0 0 vdd vdd {node} sky130_fd_sc_hd__inv_1")
    lines += ["xcp up upb dn dnb ibp b0 b1 b2 b3 trim0 trim1 trim2 trim3 trim4 trim5 cp_en los preset_en "
              "preset0 preset1 preset2 vctrl vdd 0 cp", f"cstages vctrl 0 {C_STAGES}"]
    t_stop = window_start(WINDOWS + 1)
    if case == "ramp":
        # once the preset has let go: a known current for one period
        t_on = T_PRESET_OFF + T_REF
        lines.append(f"iramp 0 vctrl pwl(0 0 {t_on:.6e} 0 {t_on + EDGE:.6e} {RAMP_CURRENT} "
                     f"{t_on + T_REF:.6e} {RAMP_CURRENT} {t_on + T_REF + EDGE:.6e} 0)")
        t_stop = t_on + 2 * T_REF
    lines += [".options method=trap klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(vctrl) v(xcp.vdum)", f"tran {T_STEP} {t_stop:.6e} 0 {T_STEP}",
              f"wrdata {case}.dat v(vctrl) v(xcp.vdum)", ".endc", ".end", ""]
    return "\n".join(lines)


def ngspice(env, vdd, case):
    work = pathlib.Path(env["SIGNOFF_DIR"])
    path = work / f"{case}.sp"
    path.write_text(deck(env, vdd, case))
    log = work / f"{case}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        fail(f"{case}: ngspice exited with {result.returncode}; see {log}")
    match = re.search(r"(?im)^\s*error\b.*|timestep too small|simulation\(s\) aborted", text)
    if match:
        fail(f"{case}: {match.group(0).strip()} (see {log})")
    return measure.read_table(work / f"{case}.dat")


def capacitance(table):
    """VCTRL's capacitance from the known current's ramp, over its middle half."""
    t, v = table["time"], table["v(vctrl)"]
    t_on = T_PRESET_OFF + T_REF
    early, late = t_on + 0.25 * T_REF, t_on + 0.75 * T_REF
    dv = np.interp(late, t, v) - np.interp(early, t, v)
    if not dv > 0:
        fail(f"ramp: VCTRL moved by {dv * 1e3:.3f} mV under {RAMP_CURRENT * 1e6:.0f} uA")
    return RAMP_CURRENT * (late - early) / dv


def windows(table, c_total):
    """Charge into VCTRL over each window (VCTRL just before it to just before the next, times the
    capacitance) and VDUM less VCTRL as it starts."""
    t, v, dummy = table["time"], table["v(vctrl)"], table["v(xcp.vdum)"]
    before = np.array([window_start(k) - 0.5e-9 for k in range(1, WINDOWS + 2)])
    if t[-1] < before[-1]:
        fail(f"the run ends at {t[-1] * 1e9:.2f} ns, before its last window")
    levels = np.interp(before, t, v)
    offsets = np.interp(before[:-1], t, dummy - v)
    return c_total * np.diff(levels), offsets


def main():
    try:
        env, vdd = environment()
        # the three decks side by side, one ngspice thread each
        with ThreadPoolExecutor(max_workers=1 + len(CASES)) as pool:
            futures = {case: pool.submit(ngspice, env, vdd, case) for case in ("ramp", *CASES)}
            tables = {case: future.result() for case, future in futures.items()}
        c_total = capacitance(tables["ramp"])
        print(f"c_vctrl_pf = {c_total * 1e12:.3f}")
        for case, leading in CASES.items():
            charges, offsets = windows(tables[case], c_total)
            net = LONG - OVERLAP
            print(f"# case {case}: {leading.upper()} leads by {net * 1e12:.0f} ps in every window from CP_EN's "
                  f"rise, PRESET_EN low from window {FIRST_RELEASED}, band {BAND}, preset code {PRESET_CODE}")
            for k, (charge, offset) in enumerate(zip(charges, offsets), start=1):
                print(f"{case}_charge_fc_{k:02d} = {charge * 1e15:.3f}")
                print(f"{case}_vdum_mv_{k:02d} = {offset * 1e3:.2f}")
            # The charge follows the pump's current at the VCTRL each window sits at, which moves by
            # about 5 mV a window, so the windows once the preset has let go are judged against a
            # line through them.
            released = np.abs(charges[FIRST_RELEASED - 1:])
            index = np.arange(released.size)
            line = np.polyval(np.polyfit(index, released, 1), index)
            print(f"{case}_current_ua = {np.median(released) / net * 1e6:.2f}")
            print(f"{case}_charge_spread_pct = {100 * np.ptp(released) / np.median(released):.3f}")
            print(f"{case}_charge_off_line_pct = {100 * np.max(np.abs(released - line)) / np.median(released):.3f}")
            print(f"{case}_vdum_max_mv = {np.max(np.abs(offsets)) * 1e3:.2f}")
    except BenchError as problem:
        print(f"pump bench: {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
