#!/usr/bin/env python3
"""Block characterisation at a corner: the real-number model's parameters from short block runs."""
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

FREF = 50e6
TARGET_HZ = 800e6
VMID = 0.9
NSELS = range(7)

RING_GRID = (0.35, 0.65, 0.9, 1.15, 1.45)
# VCTRL's load from the six stages on it: a 20 mV ramp over the second half of each grid run
LOAD_RAMP_V = 0.02
# the core's ring, loaded by seldiv and the reference path, against the bare ring of the grid
CORE_RUN = (7, 0.9, None, None)
# points about each lock voltage, and on the fast side down to where the preset starts the ring
LOCK_STEPS = (-0.12, -0.08, -0.04, 0.04)
# A run for the drift bench alone measures the curve and VCTRL's load in full only this far about
# each lock, the two nearer steps and the 5 mV within which a step gives way to a grid point.
LOCK_WINDOW_V = 0.045
# wide enough that UP and DN part at both ends, so the compliance is found inside the sweep
PUMP_GRID = (0.05, 1.85, 0.05)
LEAK_GRID = (0.35, 1.45, 0.55)
# band 0 and the one-bit bands; the rest follow from the legs (pump_superpose), but for UP up to
# UP_BOTTOM's end and DN from DN_TOP's start, where every band is swept
LEG_BANDS = (0, 1, 2, 4, 8)
UP_BOTTOM = (0.05, 0.5, 0.05)
DN_TOP = (1.05, 1.85, 0.05)
# band 15 at three points of PUMP_GRID, to check the sum of the legs in every run
CHECK_GRID = (0.35, 0.95, 0.3)
SUPERPOSITION_LIMIT = 0.01
SUPPLIES = (1.71, 1.89)
TEMPERATURES = (-40.0, 125.0)

# detector windows: error (s) of each, REF leading when positive
PFD_ERRORS = (300e-12, -300e-12, 100e-12, -100e-12, 30e-12, -30e-12, 0.0)
PFD_SPACING = 20e-9
# LDET's decks read no charge, so their windows need no quiet stretch for the leakage between them
LDET_SPACING = 10e-9
PFD_FIRST = 40e-9
# LDET's threshold: windows 10 ps apart on each side, then LDET_STEP apart where it turned
LDET_ERRORS = tuple(side * step * 1e-12 for side in (1, -1) for step in range(40, 91, 10))
LDET_STEP = 2e-12

# window timing not yet taken from a block run: the plan's figures
PLAN = {
    "window_end_fraction": 0.25,
    "timeout_aligned_s": 12e-9,
    "timeout_acq_s": 5e-9,
    "timeout_lock_extra_s": 100e-12,
}

CONTROL = [".control", "set num_threads=1"]


class CharacterisationError(RuntimeError):
    """A block run that failed or gave no usable figure."""


def fail(message):
    raise CharacterisationError(message)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("missing " + ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    # the runs work in SIGNOFF_DIR, so the paths must not depend on where we started
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        env[name] = str(pathlib.Path(env[name]).resolve())
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(env[name]).is_file():
            fail(f"{name}: no file {env[name]}")
    return env


# ngspice
IN_FLIGHT = threading.Condition()
in_flight = 0


def machine_full():
    """True when the machine already runs an ngspice for each of its cores."""
    running = 0
    for entry in os.scandir("/proc"):
        if entry.name.isdigit():
            try:
                with open(f"/proc/{entry.name}/comm") as handle:
                    running += handle.read().strip() == "ngspice"
            except OSError:
                pass
    return running >= (os.cpu_count() or 1)


def ngspice(deck_text, name, workdir):
    global in_flight
    workdir = pathlib.Path(workdir).resolve()
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"

    # A deck beside another of ours waits while every core has an ngspice, so that the side-by-side
    # decks speed up a run alone on the machine and do not crowd out the other benches in a
    # sign-off. The first deck always starts, and the figures do not depend on the order.
    with IN_FLIGHT:
        while in_flight > 0 and machine_full():
            IN_FLIGHT.wait(timeout=1.0)
        in_flight += 1
    try:
        with open(log, "w") as out:
            # at a lower priority than the loop bench's lock chain (loop.py, CHAIN)
            process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=workdir, stdout=out,
                                       stderr=subprocess.STDOUT, preexec_fn=lambda: os.nice(5))
            # wait4 for the deck's own CPU, kept in deck_cpu.txt to show where the time goes
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    finally:
        with IN_FLIGHT:
            in_flight -= 1
            IN_FLIGHT.notify_all()
    with IN_FLIGHT, open(workdir / "deck_cpu.txt", "a") as record:
        record.write(f"{name} {usage.ru_utime + usage.ru_stime:.1f}\n")
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        fail(f"{name}: ngspice exited {process.returncode}; see {log}")
    for pattern in (r"error", r"Timestep too small", r"simulation\(s\) aborted"):
        if re.search(pattern, text, re.IGNORECASE):
            fail(f"{name}: ngspice reported a problem; see {log}")
    return text


def preamble(env, library, ring):
    return "\n".join([
        f"* thorn-edge block characterisation, corner {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {library}",
        f".include {ring}",
        ".options method=trap klu",
        "",
    ])


def ports(library, cell):
    """Port names of a .subckt in the netlist, upper case."""
    lines = pathlib.Path(library).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return [word.upper() for word in words[2:] if "=" not in word]
    fail(f"{library} has no .subckt {cell}")


def instance(name, cell, cell_ports, nodes):
    missing = [port for port in cell_ports if port not in nodes]
    if missing:
        fail(f"no node for port {', '.join(missing)} of {cell}")
    return f"{name} {' '.join(nodes[port] for port in cell_ports)} {cell}"


def ring_frequency(path):
    table = measure.read_table(path)
    t = table["time"]
    v = table[[name for name in table.keys() if name != "time"][0]]
    return measure.frequency(t, v, 0.0, 6)


def free_frequency(path, settle=3e-9, least=4, end=None):
    """Frequency over every full period after the start-up, up to end if given."""
    table = measure.read_table(path)
    t = table["time"]
    v = table["v(x3p)-v(x3n)"] if "v(x3p)-v(x3n)" in table else table[[name for name in table.keys() if name != "time"][0]]
    keep = t >= settle
    if end is not None:
        keep &= t <= end
    rises = measure.crossings(t[keep], v[keep], 0.0, "rise")
    if rises.size < least + 1:
        raise ValueError(f"{path}: {max(rises.size - 1, 0)} full periods after {settle * 1e9:.0f} ns, "
                         f"need {least}")
    return (rises.size - 1) / (rises[-1] - rises[0])


def load_capacitance(path, t_ramp, ramp_v, ramp_s):
    """VCTRL's load (F): the source's current over whole ring periods on the ramp, against the
    same span just before it. The stages' gate currents repeat every period, so whole periods
    leave only the charge that the ramp moves."""
    table = measure.read_table(path)
    t, current = table["time"], table["i(vctrl)"]
    rises = measure.crossings(t, table["v(x3p)-v(x3n)"], 0.0, "rise")

    def mean_current(start, stop):
        edges = rises[(rises >= start) & (rises <= stop)]
        if edges.size < 3:
            raise ValueError(f"{path}: {max(edges.size - 1, 0)} ring periods from {start * 1e9:.1f} to "
                             f"{stop * 1e9:.1f} ns, need 2")
        span = (t >= edges[0]) & (t <= edges[-1])
        return measure.np.trapezoid(current[span], t[span]) / (edges[-1] - edges[0])

    before = mean_current(t_ramp - ramp_s, t_ramp)
    during = mean_current(t_ramp, t_ramp + ramp_s)
    # i(vctrl) flows into the source, so the ramp draws it negative
    return -(during - before) * ramp_s / ramp_v


def ramp_ns(band):
    return run_length_ns(band) / 2


def run_length_ns(band):
    # Five periods of the slowest ring (band 0 at ss and -40 C, about 200 MHz) after its start, and
    # more in the faster groups. Against runs half as long again the frequencies moved by 0.07% at
    # most (tt at -40 C, bands 0, 3, 4, 7, 8 and 15 at 0.35 and 1.45 V). VCTRL's load at 0.35 V
    # moved by up to 8% there, as much as it did between two runs of the longer ramp that started
    # at another phase of the ring, and by 0.5% at 1.45 V.
    return 28 if band < 4 else 16 if band < 8 else 12


def band_levels(band, vdd):
    return {f"b{bit}": vdd if band >> bit & 1 else 0.0 for bit in range(4)}


# ring. With reference_path, the reference path's three stages sit on VCTRL as in the core, for
# VCTRL's load. With core, the ring is loaded as the core loads it: the reference path also drives
# the mux's reference input, and seldiv, held in reset, senses x1 and x3. The core's ring runs 2.8%
# slower than the bare ring at the same VCTRL (hand decks side by side, tt, band 5, 0.83 V, schematic).
def ring_lines(env, library, ring, reference_path=False, core=False):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [preamble(env, library, ring),
             "vdd vdd 0 {vdd}",
             "xbias 0 ibn ibp vdd 0 bias",
             "vsel sel 0 0",
             "vselb selb 0 {vdd}",
             "vctrl vctrl vbase pwl(0 0 1 0)",
             "vbase vbase 0 0.9",
             "vlo lo 0 0",
             "vhi hi 0 {vdd}"]
    lines += [f"vb{bit} b{bit} 0 0" for bit in range(4)]
    if reference_path or core:
        lines += ["xse2d lo ibp refp refn refs vdd 0 se2d",
                  "xrefpre1 refp refn refp refn rf1p rf1n vctrlr b0 b1 b2 b3 vdd 0 vco_stage",
                  "xrefpre2 rf1p rf1n refp refn rf2p rf2n vctrlr b0 b1 b2 b3 vdd 0 vco_stage",
                  "xrefdrive rf2p rf2n rf1p rf1n refdp refdn vctrlr b0 b1 b2 b3 vdd 0 vco_stage",
                  "xrv vctrl vctrlr 0 sky130_fd_pr__res_xhigh_po_0p35 L=2.8 mult=1 m=1",
                  "xcv vctrlr 0 sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1 m=1"]
    if core:
        lines += ["xring refdp refdn sel selb vctrl b0 b1 b2 b3 x1p x1n x3p x3n vdd 0 ring",
                  "xd2sref refdp refdn ibp refc vdd 0 d2s",
                  "xseldiv x1p x1n x3p x3n refdp refdn rf2p rf2n refs lo lo hi lo lo lo lo"
                  " wsel wselb wrefw wfbw wdiv wmiss vdd 0 seldiv"]
    else:
        lines += ["xring lo hi sel selb vctrl b0 b1 b2 b3 x1p x1n x3p x3n vdd 0 ring",
                  "xd2sref lo hi ibp refc vdd 0 d2s"]
    lines += ["xd2sfb x3p x3n ibp ck3 vdd 0 d2s",
              "xd2sout x1p x1n ibp cko vdd 0 d2s_tap",
              ".ic v(x1p)=0 v(x1n)={vdd}",
              *CONTROL,
              "set wr_singlescale",
              "set wr_vecnames",
              "save v(x3p) v(x3n) i(vctrl)"]
    return lines


def ring_runs(env, library, ring, runs, name, workdir, load=False, core=False):
    """Frequency for each (band, vctrl, supply, temp) run, one deck; None keeps the corner's value.

    With load, each run goes on with a ramp on VCTRL, and gives (frequency, VCTRL's load).
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = ring_lines(env, library, ring, reference_path=load, core=core)
    for index, (band, vctrl, supply, temp) in enumerate(runs):
        supply = vdd if supply is None else supply
        length = run_length_ns(band)
        lines += [f"alter v{node} dc = {supply if level else 0}" for node, level in band_levels(band, 1).items()]
        lines += [f"alter vdd dc = {supply}", f"alter vhi dc = {supply}", f"alter vselb dc = {supply}",
                  f"alter vbase dc = {vctrl}",
                  f"option temp = {float(env['SIGNOFF_TEMP']) if temp is None else temp}"]
        if load:
            lines += [f"alter @vctrl[pwl] = [ 0 0 {length}n 0 {length + ramp_ns(band):g}n {LOAD_RAMP_V} ]",
                      f"tran 5p {length + ramp_ns(band):g}n 0 20p",
                      f"wrdata {name}_{index}.dat v(x3p)-v(x3n) i(vctrl)"]
        else:
            lines += [f"tran 5p {length}n 0 20p", f"wrdata {name}_{index}.dat v(x3p)-v(x3n)"]
        lines += ["destroy all"]
    lines += [".endc", ".end", ""]
    ngspice("\n".join(lines), name, workdir)
    values = []
    for index, run in enumerate(runs):
        path = pathlib.Path(workdir) / f"{name}_{index}.dat"
        length = run_length_ns(run[0]) * 1e-9
        try:
            frequency = free_frequency(path, end=length)
            values.append((frequency, load_capacitance(path, length, LOAD_RAMP_V, ramp_ns(run[0]) * 1e-9))
                          if load else frequency)
        except ValueError as problem:
            fail(f"{name} run {index} {run}: {problem}")
    return values


def choose_band(env, library, ring, workdir):
    """Band nearest 800 MHz at mid-compliance, and its gain, from short ring runs."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = ring_lines(env, library, ring)
    runs = [(band, VMID) for band in range(16)]
    for index, (band, vctrl) in enumerate(runs):
        lines += [f"alter vb{bit} dc = {vdd if band >> bit & 1 else 0}" for bit in range(4)]
        lines += [f"alter vbase dc = {vctrl}",
                  "tran 5p 24n 0 20p",
                  f"wrdata band_{index}.dat v(x3p)-v(x3n)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    ngspice("\n".join(lines), "band", workdir)

    freqs = [ring_frequency(workdir / f"band_{index}.dat") for index in range(len(runs))]
    band = min(range(16), key=lambda code: abs(freqs[code] - TARGET_HZ))
    for code, freq in enumerate(freqs):
        print(f"band_f_mid_mhz_{code} = {freq / 1e6:.2f}")

    # gain of the chosen band about mid-compliance
    gain_lines = [line for line in lines if not line.startswith(("alter", "tran", "wrdata", "destroy"))
                  and line not in (".endc", ".end", "")]
    for index, vctrl in enumerate((VMID - 0.1, VMID + 0.1)):
        gain_lines += [f"alter vb{bit} dc = {vdd if band >> bit & 1 else 0}" for bit in range(4)]
        gain_lines += [f"alter vbase dc = {vctrl}", "tran 5p 24n 0 20p",
                       f"wrdata gain_{index}.dat v(x3p)-v(x3n)", "destroy all"]
    gain_lines += [".endc", ".end", ""]
    ngspice("\n".join(gain_lines), "gain", workdir)
    f_low, f_high = (ring_frequency(workdir / f"gain_{index}.dat") for index in range(2))
    kappa = abs(f_high - f_low) / 0.2 / freqs[band]
    return band, freqs[band], kappa, f_high < f_low


# pump
def pump_nodes(cell_ports):
    """Node of each pump port; the preset ports are either VCP0 VCP1 or PRESET_EN PRESET0..2."""
    nodes = {"UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb", "IB": "ibp", "CP_EN": "cp_en", "LOS": "los",
             "VCTRL": "vctrl", "VDD": "vdd", "VSS": "0", "VCP0": "vcp0", "VCP1": "vcp1", "PRESET_EN": "preset_en"}
    nodes.update({f"B{bit}": f"b{bit}" for bit in range(4)})
    nodes.update({f"TRIM{bit}": f"trim{bit}" for bit in range(6)})
    nodes.update({f"PRESET{bit}": f"preset{bit}" for bit in range(3)})
    unknown = [port for port in cell_ports if port not in nodes]
    if unknown:
        fail(f"cp has ports this bench does not know: {', '.join(unknown)}")
    return nodes


def preset_levels(cell_ports, code):
    """Preset inputs for a code (None: off). The two-input pump has mid (VCP0) and fast (VCP1) only."""
    if "PRESET_EN" in cell_ports:
        levels = {"preset_en": int(code is not None)}
        levels.update({f"preset{bit}": (code or 0) >> bit & 1 for bit in range(3)})
        return levels
    if "VCP0" in cell_ports and "VCP1" in cell_ports:
        return {"vcp0": int(code == 0), "vcp1": int(code is not None and code > 0)}
    fail("cp has neither PRESET_EN PRESET0..2 nor VCP0 VCP1")


def trim_levels(code):
    return {f"trim{bit}": (code & 63) >> bit & 1 for bit in range(6)}


def pump_deck(env, library, ring, band, up, vcp1, cp_en=1, preset=7):
    """The pump alone with its bias; vcp1 asks for the fast preset, which is code `preset` on a coded pump."""
    vdd = float(env["SIGNOFF_VDD"])
    cell_ports = ports(library, "cp")
    lines = [preamble(env, library, ring),
             "vdd vdd 0 {vdd}",
             "xbias 0 ibn ibp vdd 0 bias"]
    codes = {f"b{bit}": band >> bit & 1 for bit in range(4)}
    codes.update(trim_levels(0))
    codes.update({"cp_en": cp_en, "los": 0, "dn": 0, "dnb": 1, "up": up, "upb": 1 - up})
    codes.update(preset_levels(cell_ports, preset if vcp1 else None))
    lines += [f"v{name} {name} 0 {vdd if level else 0}" for name, level in codes.items()]
    lines += [instance("xcp", "cp", cell_ports, pump_nodes(cell_ports))]
    return lines


def printed(text, name, deck):
    match = re.search(rf"{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        fail(f"{deck}: no {name} printed")
    return float(match.group(1))


def pump_gain(env, library, ring, band, workdir):
    """Pump current at mid-compliance, the loop capacitance, the fast preset voltage."""
    common = pump_deck(env, library, ring, band, up=1, vcp1=0)
    held = common + ["vhold vctrl 0 0.9", *CONTROL, "op",
                     "print -i(vhold)", ".endc", ".end", ""]
    text = ngspice("\n".join(held), "pump_held", workdir)
    icp = abs(printed(text, "-i(vhold)", "pump_held"))

    # capacitance: pump off, a known 10 uA into VCTRL
    idle = pump_deck(env, library, ring, band, up=0, vcp1=0, cp_en=0)
    idle += ["iramp 0 vctrl 10u", ".ic v(vctrl)=0.5", *CONTROL, "set wr_singlescale", "set wr_vecnames",
             "tran 1n 100n 0 1n", "wrdata ramp.dat v(vctrl)", ".endc", ".end", ""]
    ngspice("\n".join(idle), "pump_ramp", workdir)
    c_loop = ramp_capacitance(workdir / "ramp.dat", 10e-6)

    preset = pump_deck(env, library, ring, band, up=0, vcp1=1)
    text = ngspice("\n".join(preset + [*CONTROL, "op", "print v(vctrl)", ".endc", ".end", ""]),
                   "pump_preset", workdir)
    return icp, c_loop, printed(text, "v(vctrl)", "pump_preset")


def ramp_capacitance(path, current):
    table = measure.read_table(path)
    t, v = table["time"], table["v(vctrl)"]
    early, late = t.searchsorted(20e-9), t.searchsorted(80e-9)
    if late >= len(t) or v[late] == v[early]:
        fail(f"{path}: the ramp does not cover 20 to 80 ns")
    return current * (t[late] - t[early]) / (v[late] - v[early])


def settling_time(t, v, fraction):
    """First time v has gone `fraction` of the way from its start to its end."""
    target = v[0] + fraction * (v[-1] - v[0])
    rising = v[-1] > v[0]
    for index in range(1, len(t)):
        if (v[index] >= target) if rising else (v[index] <= target):
            return t[index]
    fail("the preset never settles")


def sweep(path):
    """(VCTRL, current into VCTRL) of a dc sweep of vc."""
    table = measure.read_table(path)
    scale = [name for name in table.keys() if name != "i(vc)"][0]
    return list(table[scale]), list(table["i(vc)"])


def pump_tables(env, library, ring, workdir, bands=LEG_BANDS, hold=True, trim=True, top=(), name="pump_tables",
                hold_bands=()):
    """Pump currents over VCTRL, idle and HOLD leakage in each of `bands`, HOLD leakage at the
    trim's end codes, the trim's step, the ends (UP over UP_BOTTOM, DN over DN_TOP) in each of
    `top`, and HOLD leakage alone in each of `hold_bands`."""
    vdd = float(env["SIGNOFF_VDD"])
    cell_ports = ports(library, "cp")
    levels = {f"b{bit}": 0 for bit in range(4)}
    levels.update(trim_levels(0))
    levels.update({"cp_en": 1, "los": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1})
    levels.update(preset_levels(cell_ports, None))
    lines = [preamble(env, library, ring), "vdd vdd 0 {vdd}", "xbias 0 ibn ibp vdd 0 bias"]
    lines += [f"v{name} {name} 0 {vdd if level else 0}" for name, level in levels.items()]
    lines += [instance("xcp", "cp", cell_ports, pump_nodes(cell_ports)), f"vc vctrl 0 {VMID}",
              *CONTROL, "set wr_singlescale", "set wr_vecnames"]

    def setting(**changes):
        return [f"alter v{name} dc = {vdd if level else 0}" for name, level in changes.items()]

    def run(grid, name):
        return [f"dc vc {grid[0]} {grid[1] + 1e-6} {grid[2]}", f"wrdata {name}.dat i(vc)", "destroy all"]

    def band_bits(band):
        return setting(**{f"b{bit}": band >> bit & 1 for bit in range(4)})

    for band in bands:
        lines += band_bits(band)
        lines += setting(up=1, upb=0) + run(PUMP_GRID, f"up_b{band}") + setting(up=0, upb=1)
        lines += setting(dn=1, dnb=0) + run(PUMP_GRID, f"dn_b{band}") + setting(dn=0, dnb=1)
        lines += run(LEAK_GRID, f"idle_b{band}")
        lines += setting(cp_en=0, los=1) + run(LEAK_GRID, f"hold_0_b{band}") + setting(cp_en=1, los=0)

    for band in hold_bands:
        lines += band_bits(band)
        lines += setting(cp_en=0, los=1) + run(LEAK_GRID, f"hold_0_b{band}") + setting(cp_en=1, los=0)

    for band in top:
        lines += band_bits(band)
        lines += setting(up=1, upb=0) + run(UP_BOTTOM, f"up_bottom_b{band}") + setting(up=0, upb=1)
        lines += setting(dn=1, dnb=0) + run(DN_TOP, f"dn_top_b{band}") + setting(dn=0, dnb=1)

    # the trim's end codes in HOLD in band 0 only: see pump_superpose
    if hold:
        lines += band_bits(0) + setting(cp_en=0, los=1)
        for label, code in (("m32", -32), ("p31", 31)):
            lines += setting(**trim_levels(code)) + run(LEAK_GRID, f"hold_{label}")
        lines += setting(cp_en=1, los=0, **trim_levels(0))

        # band 15 at a few points, against the sum of its legs
        lines += band_bits(15)
        lines += setting(up=1, upb=0) + run(CHECK_GRID, "check_up") + setting(up=0, upb=1)
        lines += setting(dn=1, dnb=0) + run(CHECK_GRID, "check_dn") + setting(dn=0, dnb=1)
        lines += setting(cp_en=0, los=1) + run(LEAK_GRID, "check_hold") + setting(cp_en=1, los=0)

    # trim steps in one band, pump on and idle
    if trim:
        lines += band_bits(7)
        for label, code in (("m32", -32), ("p31", 31)):
            lines += setting(**trim_levels(code)) + run(LEAK_GRID, f"trim_{label}")
    lines += [".endc", ".end", ""]
    ngspice("\n".join(lines), name, workdir)

    workdir = pathlib.Path(workdir)
    tables = {}
    for band in bands:
        grid, up = sweep(workdir / f"up_b{band}.dat")
        tables["pump_v"] = grid
        # UP takes current out of VCTRL, DN puts it in; both kept as magnitudes
        tables[f"up_b{band}"] = [-value for value in up]
        tables[f"dn_b{band}"] = sweep(workdir / f"dn_b{band}.dat")[1]
        tables["leak_v"], tables[f"idle_b{band}"] = sweep(workdir / f"idle_b{band}.dat")
        tables[f"hold_0_b{band}"] = sweep(workdir / f"hold_0_b{band}.dat")[1]
    if hold:
        for label in ("m32", "p31"):
            tables["leak_v"], tables[f"hold_{label}"] = sweep(workdir / f"hold_{label}.dat")
        tables["check_v"], up = sweep(workdir / "check_up.dat")
        tables["check_up"] = [-value for value in up]
        tables["check_dn"] = sweep(workdir / "check_dn.dat")[1]
        tables["check_hold"] = sweep(workdir / "check_hold.dat")[1]
    if trim:
        for label in ("m32", "p31"):
            tables["leak_v"], tables[f"trim_{label}"] = sweep(workdir / f"trim_{label}.dat")
    for band in hold_bands:
        tables["leak_v"], tables[f"hold_0_b{band}"] = sweep(workdir / f"hold_0_b{band}.dat")
    for band in top:
        tables["up_bottom_v"], up = sweep(workdir / f"up_bottom_b{band}.dat")
        tables[f"up_bottom_b{band}"] = [-value for value in up]
        tables["dn_top_v"], tables[f"dn_top_b{band}"] = sweep(workdir / f"dn_top_b{band}.dat")
    # Past the compliance a current may reverse (DN above VDD at ss), so the sense is checked
    # at VMID only, and the ends are left to compliance().
    for band in bands:
        middle = min(range(len(tables["pump_v"])), key=lambda i: abs(tables["pump_v"][i] - VMID))
        if tables[f"up_b{band}"][middle] <= 0 or tables[f"dn_b{band}"][middle] <= 0:
            fail(f"pump band {band}: UP or DN does not move VCTRL the planned way at {VMID} V")
    return tables


def pump_superpose(tables):
    """Every band's tables from band 0 and the four one-bit bands.

    Each band bit switches in one leg beside the always-on base leg, in the sources and in the
    sinks, so a band's current is band 0's plus each of its bits' legs, at every VCTRL:
    I(b) = I(0) + sum over the bits k of b of (I(2^k) - I(0)). The legs share only the switch
    nodes SP and SN, whose shift with the total current this leaves out. That shift matters only
    where the legs run out of headroom: against all sixteen bands swept one by one, DN was off by
    up to 2.9% at 1.45 V and 0.26% at 1.15 V at ss, so DN is swept in every band from DN_TOP up,
    and UP, whose sinks run out at the other end, up to UP_BOTTOM's end. Between them UP and DN
    were within 0.37% of the current and the idle leakage within 0.15 pA, at tt, ss and ff
    (schematic, model bench, on the pump before its legs were widened by 1.9).

    In HOLD the legs stay on and run into the dummy node, so the HOLD leakage at TRIM 0 follows
    from the legs as the idle leakage does. The trim DAC is parked in HOLD whatever the band, so
    the end codes add their band 0 difference to every band.
    """
    out = dict(tables)
    for kind in ("up", "dn", "idle", "hold_0"):
        base = tables[f"{kind}_b0"]
        legs = {bit: [value - zero for value, zero in zip(tables[f"{kind}_b{1 << bit}"], base)] for bit in range(4)}
        for band in range(16):
            if f"{kind}_b{band}" in tables:
                continue
            out[f"{kind}_b{band}"] = [base[i] + sum(legs[bit][i] for bit in range(4) if band >> bit & 1)
                                      for i in range(len(base))]
    grid = [round(value, 6) for value in tables["pump_v"]]
    for band in range(16):
        if band in LEG_BANDS:
            continue
        for kind, end, span in (("up", "bottom", f"up to {UP_BOTTOM[1]} V"), ("dn", "top", f"from {DN_TOP[0]} V up")):
            if f"{kind}_{end}_b{band}" not in tables:
                fail(f"pump band {band}: no {kind.upper()} sweep {span}")
            out[f"{kind}_b{band}"] = list(out[f"{kind}_b{band}"])
            for vctrl, current in zip(tables[f"{kind}_{end}_v"], tables[f"{kind}_{end}_b{band}"]):
                out[f"{kind}_b{band}"][grid.index(round(vctrl, 6))] = current
    for label in ("m32", "p31"):
        for band in range(16):
            out[f"hold_{label}_b{band}"] = [own + end - zero for own, end, zero in
                                            zip(out[f"hold_0_b{band}"], tables[f"hold_{label}"], tables["hold_0_b0"])]
    return out


def superposition_error(tables):
    """Largest relative error of UP and DN, and largest HOLD error (A), of band 15 from its legs."""
    grid = [round(value, 6) for value in tables["pump_v"]]
    current = 0.0
    for kind in ("up", "dn"):
        for vctrl, simulated in zip(tables["check_v"], tables[f"check_{kind}"]):
            index = grid.index(round(vctrl, 6))
            current = max(current, abs(tables[f"{kind}_b15"][index] / simulated - 1))
    hold = max(abs(derived - simulated) for derived, simulated in zip(tables["hold_0_b15"], tables["check_hold"]))
    return current, hold


def preset_runs(env, library, ring, workdir):
    """Preset voltage of each code, the loop capacitance, and the preset's time constant."""
    vdd = float(env["SIGNOFF_VDD"])
    cell_ports = ports(library, "cp")
    levels = {f"b{bit}": 7 >> bit & 1 for bit in range(4)}
    levels.update(trim_levels(0))
    levels.update({"cp_en": 0, "los": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1})
    levels.update(preset_levels(cell_ports, None))
    lines = [preamble(env, library, ring), "vdd vdd 0 {vdd}", "xbias 0 ibn ibp vdd 0 bias"]
    lines += [f"v{name} {name} 0 {vdd if level else 0}" for name, level in levels.items()]
    lines += [instance("xcp", "cp", cell_ports, pump_nodes(cell_ports)), "iramp 0 vctrl dc 0",
              ".ic v(vctrl)=0.5", *CONTROL, "set wr_singlescale", "set wr_vecnames"]
    off = preset_levels(cell_ports, None)
    for code in range(8):
        lines += [f"alter v{name} dc = {vdd if level else 0}" for name, level in preset_levels(cell_ports, code).items()]
        lines += ["op", f"print v(vctrl)"]
    lines += [f"alter v{name} dc = {vdd if level else 0}" for name, level in off.items()]
    lines += ["alter iramp dc = 10u", "tran 1n 100n 0 1n", "wrdata ramp.dat v(vctrl)", "destroy all",
              "alter iramp dc = 0"]
    lines += [f"alter v{name} dc = {vdd if level else 0}" for name, level in preset_levels(cell_ports, 0).items()]
    lines += ["tran 0.2n 300n 0 0.2n", "wrdata preset.dat v(vctrl)", ".endc", ".end", ""]
    text = ngspice("\n".join(lines), "pump_presets", workdir)

    voltages = [float(value) for value in re.findall(r"^v\(vctrl\)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)]
    if len(voltages) != 8:
        fail(f"pump_presets: {len(voltages)} preset voltages printed, expected 8")
    c_loop = ramp_capacitance(pathlib.Path(workdir) / "ramp.dat", 10e-6)
    table = measure.read_table(pathlib.Path(workdir) / "preset.dat")
    tau = settling_time(table["time"], table["v(vctrl)"], 1 - math.exp(-1))
    return voltages, c_loop, tau


# detector and pump
def detector_deck(env, library, ring, band, vctrl, errors, name, workdir, spacing=PFD_SPACING):
    """Detector and pump with one window for each error (s); times, VCTRL and LDET of the run."""
    vdd = float(env["SIGNOFF_VDD"])
    edge = 60e-12
    width = 300e-12
    cp_ports = ports(library, "cp")
    pfd_ports = ports(library, "pfd")
    levels = {f"b{bit}": band >> bit & 1 for bit in range(4)}
    levels.update(trim_levels(0))
    levels.update({"cp_en": 1, "los": 0})
    levels.update(preset_levels(cp_ports, None))
    lines = [preamble(env, library, ring), "vdd vdd 0 {vdd}", "xbias 0 ibn ibp vdd 0 bias"]
    lines += [f"v{name} {name} 0 {vdd if level else 0}" for name, level in levels.items()]

    # REF, FB and WIN through kit inverters, from inverted sources
    def pulses(times, length):
        points = [(0.0, vdd)]
        for start in times:
            points += [(start - edge / 2, vdd), (start + edge / 2, 0.0),
                       (start + length - edge / 2, 0.0), (start + length + edge / 2, vdd)]
        return "pwl(" + " ".join(f"{t * 1e9:.4f}n {v:g}" for t, v in points) + ")"

    centres = window_centres(errors, spacing)
    ref_times = [centre - error / 2 for centre, error in zip(centres, errors)]
    fb_times = [centre + error / 2 for centre, error in zip(centres, errors)]
    win_times = [centre - 2e-9 for centre in centres]
    lines += [f"vrefn refn 0 {pulses(ref_times, width)}",
              f"vfbn fbn 0 {pulses(fb_times, width)}",
              f"vwinn winn 0 {pulses(win_times, 5e-9)}",
              "xdr1 refn 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2",
              "xdr2 fbn 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2",
              "xdr3 winn 0 0 vdd vdd win sky130_fd_sc_hd__inv_2"]
    pfd_nodes = {"REF": "ref", "FB": "fb", "WIN": "win", "UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb",
                 "SIGN": "sign", "LDET": "ldet", "VDD": "vdd", "VSS": "0"}
    lines += [instance("xpfd", "pfd", pfd_ports, pfd_nodes),
              instance("xcp", "cp", cp_ports, pump_nodes(cp_ports)),
              # the detector's flip-flops load their outputs as the logic's inputs would
              "xls sign 0 0 vdd vdd sign_l sky130_fd_sc_hd__inv_1",
              "xll ldet 0 0 vdd vdd ldet_l sky130_fd_sc_hd__inv_1",
              f".ic v(vctrl)={vctrl:.4f}",
              *CONTROL, "set wr_singlescale", "set wr_vecnames",
              "save v(vctrl) v(ldet)",
              f"tran 10p {(centres[-1] + spacing / 2) * 1e9:.1f}n 0 10p",
              f"wrdata {name}.dat v(vctrl) v(ldet)", ".endc", ".end", ""]
    ngspice("\n".join(lines), name, workdir)
    table = measure.read_table(pathlib.Path(workdir) / f"{name}.dat")
    return table["time"], table["v(vctrl)"], table["v(ldet)"]


def window_centres(errors, spacing=PFD_SPACING):
    return [PFD_FIRST + k * spacing for k in range(len(errors))]


def ldet_levels(t, ldet, errors, vdd, spacing=PFD_SPACING):
    """LDET after each window, read 6 ns past its centre, once both flip-flops have taken it."""
    return [float(measure.np.interp(centre + 6e-9, t, ldet)) > vdd / 2
            for centre in window_centres(errors, spacing)]


def ldet_bracket(errors, levels, side):
    """(largest |e| with LDET low, smallest |e| with LDET high) on one side (+1: REF leads).

    LDET must be low at every error under the first high one, and high at every error past it.
    """
    points = sorted((abs(error), level) for error, level in zip(errors, levels) if error * side > 0)
    low = [error for error, level in points if not level]
    high = [error for error, level in points if level]
    name = "REF leading" if side > 0 else "REF lagging"
    if not low or not high:
        fail(f"LDET's threshold with {name} is not inside the windows' errors "
             f"({len(low)} low, {len(high)} high)")
    if max(low) > min(high):
        fail(f"LDET with {name} is high at {min(high) * 1e12:.1f} ps and low at {max(low) * 1e12:.1f} ps")
    return max(low), min(high)


def ldet_refine(brackets, step=LDET_STEP):
    """Errors inside each side's bracket, `step` apart, for the second run."""
    errors = []
    for side, (low, high) in zip((1, -1), brackets):
        count = max(1, int(round((high - low) / step)) - 1)
        errors += [side * (low + (high - low) * k / (count + 1)) for k in range(1, count + 1)]
    return errors


def ldet_threshold(errors, levels):
    """LDET's threshold (s) with REF leading and lagging, each the middle of its last bracket."""
    return tuple(0.5 * sum(ldet_bracket(errors, levels, side)) for side in (1, -1))


def detector_charge(env, library, ring, band, vctrl, c_loop, workdir):
    """Charge into VCTRL for each window error in PFD_ERRORS."""
    t, v, _ = detector_deck(env, library, ring, band, vctrl, PFD_ERRORS, "pfd_charge", workdir)

    # the pump's own leakage between windows is taken off at its rate just before each
    charges = []
    for centre in window_centres(PFD_ERRORS):
        early = float(measure.np.interp(centre - 9e-9, t, v))
        before = float(measure.np.interp(centre - 3e-9, t, v))
        after = float(measure.np.interp(centre + 6e-9, t, v))
        drift = (before - early) / 6e-9
        charges.append((after - before - drift * 9e-9) * c_loop)
    return {"charges": charges}


def ldet_thresholds(env, library, ring, band, vctrl, workdir):
    """LDET's threshold on each side, from decks of their own beside the detector's charge deck.

    LDET is read first at LDET_ERRORS and then LDET_STEP apart inside the errors where it turned.
    The threshold is the middle of the bracket left. The two sides' decks are independent, so each
    pair runs side by side; the lists keep the order lead then lag either way.
    """
    vdd = float(env["SIGNOFF_VDD"])

    # A deck holding every LDET window after the charge windows stopped on a time step too small
    # at 503 ns (tt), so each side has short decks of its own.
    def levels(errors, name):
        t, _, ldet = detector_deck(env, library, ring, band, vctrl, errors, name, workdir, LDET_SPACING)
        return ldet_levels(t, ldet, errors, vdd, LDET_SPACING)

    def both(sets):
        with ThreadPoolExecutor(2) as pool:
            futures = [pool.submit(levels, errors, name) for errors, name in sets]
        return [level for future in futures for level in future.result()]

    coarse = [[error for error in LDET_ERRORS if error * side > 0] for side in (1, -1)]
    errors = coarse[0] + coarse[1]
    found = both(zip(coarse, ("pfd_ldet_lead", "pfd_ldet_lag")))
    brackets = [ldet_bracket(errors, found, side) for side in (1, -1)]
    fine = ldet_refine(brackets)
    near = [[error for error in fine if error * side > 0] for side in (1, -1)]
    errors += near[0] + near[1]
    found += both(zip(near, ("pfd_ldet_lead_fine", "pfd_ldet_lag_fine")))
    lead, lag = ldet_threshold(errors, found)
    return {"ldet_threshold_lead_s": lead, "ldet_threshold_lag_s": lag}


def detector_fit(errors, charges):
    """Slopes with REF leading and lagging, charge at zero error, and the dead zone.

    Each side is fitted as q = q0 + slope (e - zone) over its windows, so a dead zone does not
    pull the slope down.
    """
    zero = [charge for error, charge in zip(errors, charges) if error == 0]
    if not zero:
        fail("no detector window at zero error")
    q0 = sum(zero) / len(zero)

    def side(sign):
        points = [(abs(error), (charge - q0) * sign) for error, charge in zip(errors, charges)
                  if error * sign > 0]
        if len({error for error, _ in points}) < 2:
            fail("the detector needs two errors on each side")
        mean_e = sum(error for error, _ in points) / len(points)
        mean_q = sum(charge for _, charge in points) / len(points)
        slope = (sum((error - mean_e) * (charge - mean_q) for error, charge in points)
                 / sum((error - mean_e) ** 2 for error, _ in points))
        return slope, mean_e - mean_q / slope if slope else 0.0

    lead, zone_lead = side(1)
    lag, zone_lag = side(-1)
    if lead >= 0 or lag >= 0:
        fail(f"detector and pump: charge does not fall as REF leads (slopes {lead:.3g}, {lag:.3g} A)")
    return lead, lag, q0, max(0.0, 0.5 * (zone_lead + zone_lag))


# tables and lock points
def tuning(points, vctrl):
    """Piecewise-linear f(VCTRL) through sorted (vctrl, f) points, as the model has it."""
    if len(points) < 2:
        raise ValueError("a tuning curve needs two points")
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if vctrl <= v1:
            return f0 + (f1 - f0) * (vctrl - v0) / (v1 - v0)
    (v0, f0), (v1, f1) = points[-2:]
    return f0 + (f1 - f0) * (vctrl - v0) / (v1 - v0)


def lock_voltage(points, frequency, low, high):
    """VCTRL in [low, high] where a falling tuning curve gives `frequency`, or None."""
    if not tuning(points, low) >= frequency >= tuning(points, high):
        return None
    for _ in range(60):
        middle = 0.5 * (low + high)
        if tuning(points, middle) > frequency:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def lock_points(chosen, bands=None, window=None):
    """(band, VCTRL) of the runs about each lock voltage of chosen ({N: (band, vlock)}), in `bands`
    only where given, and with window only those within window of a lock in their band. A point
    within 5 mV of a grid point is left to the grid."""
    points = sorted({(band, round(vlock + step, 4)) for band, vlock in chosen.values()
                     if vlock is not None and (bands is None or band in bands) for step in LOCK_STEPS})
    points = [(band, vctrl) for band, vctrl in points if all(abs(vctrl - grid) > 0.005 for grid in RING_GRID)]
    if window is None:
        return points
    return [(band, vctrl) for band, vctrl in points
            if any(code == band and vlock is not None and abs(vctrl - vlock) <= window + 1e-9
                   for code, vlock in chosen.values())]


def kappa(points, vctrl, step=0.005):
    return (tuning(points, vctrl - step) - tuning(points, vctrl + step)) / (2 * step) / tuning(points, vctrl)


def compliance(tables):
    """VCTRL span about VMID over which UP and DN agree within 10% in every band.

    Both ends must lie inside the sweep: a span that runs to the sweep's first or last point
    gives the sweep's ends, not the pump's, and fails.
    """
    grid = tables["pump_v"]
    good = [all(abs(tables[f"up_b{band}"][i] - tables[f"dn_b{band}"][i])
                <= 0.1 * 0.5 * (tables[f"up_b{band}"][i] + tables[f"dn_b{band}"][i]) for band in range(16))
            for i in range(len(grid))]
    middle = min(range(len(grid)), key=lambda i: abs(grid[i] - VMID))
    if not good[middle]:
        fail(f"UP and DN differ by over 10% at {grid[middle]:.2f} V")
    low = high = middle
    while low > 0 and good[low - 1]:
        low -= 1
    while high < len(grid) - 1 and good[high + 1]:
        high += 1
    if low == 0:
        fail(f"UP and DN still agree at {grid[0]:.2f} V, the sweep's lower end, so the compliance's low end is not found")
    if high == len(grid) - 1:
        fail(f"UP and DN still agree at {grid[-1]:.2f} V, the sweep's upper end, so the compliance's high end is not found")
    return grid[low], grid[high]


# decks side by side
def results(futures):
    """Each future's result, in order. The first failure cancels the decks not yet started and is raised."""
    wait(futures, return_when=FIRST_EXCEPTION)
    for future in futures:
        if future.done() and not future.cancelled() and future.exception() is not None:
            for other in futures:
                other.cancel()
            raise future.exception()
    return [future.result() for future in futures]


def part_names(name, count):
    return [name] if count == 1 else [f"{name}_part{index}" for index in range(count)]


def ring_parts(runs, parts):
    """Indices of runs in at most `parts` groups of about equal simulated time, each in run order."""
    groups = [[] for _ in range(max(1, min(parts, len(runs))))]
    load = [0] * len(groups)
    for index in sorted(range(len(runs)), key=lambda index: -run_length_ns(runs[index][0])):
        lightest = load.index(min(load))
        groups[lightest].append(index)
        load[lightest] += run_length_ns(runs[index][0])
    return [sorted(group) for group in groups]


def submit_ring_runs(pool, env, library, ring, runs, name, workdir, parts, load=False):
    if not runs:
        return []
    groups = ring_parts(runs, parts)
    return [(group, pool.submit(ring_runs, env, library, ring, [runs[index] for index in group], deck, workdir, load))
            for group, deck in zip(groups, part_names(name, len(groups)))]


def ring_results(parts, count):
    """Frequencies of submit_ring_runs's parts, back in the order of the runs."""
    frequencies = [None] * count
    for (group, _), values in zip(parts, results([future for _, future in parts])):
        for index, value in zip(group, values):
            frequencies[index] = value
    return frequencies


def pump_split(parts):
    """(bands, hold, trim, top) of at most `parts` pump decks of about equal DC points."""
    # DC points: UP and DN 37 each, idle and HOLD 3 each in a band, two HOLD sweeps of 3 and the
    # check of 9, two trim sweeps of 3, the bottom of UP 10 and the top of DN 17 in each other band
    items = [((band,), False, False, (), 80) for band in LEG_BANDS]
    items += [((), True, False, (), 15), ((), False, True, (), 6)]
    items += [((), False, False, (band,), 27) for band in range(16) if band not in LEG_BANDS]
    groups = [[(), False, False, (), 0] for _ in range(max(1, min(parts, len(items))))]
    for bands, hold, trim, top, points in items:
        group = min(groups, key=lambda group: group[4])
        group[0] += bands
        group[1] |= hold
        group[2] |= trim
        group[3] += top
        group[4] += points
    return [tuple(group[:4]) for group in groups if group[4]]


def pump_results(env, library, ring, workdir, processes, pump_futures):
    """Every band's pump tables from the parts' sweeps, sweeping the other bands where the legs do not add up."""
    tables = {}
    for future in pump_futures:
        tables.update(future.result())
    derived = pump_superpose(tables)
    current_error, hold_error = superposition_error(derived)
    largest_hold = max(abs(value) for value in tables["hold_0_b0"])
    others = tuple(band for band in range(16) if band not in LEG_BANDS)
    # every band swept where its legs do not add up, so such a corner costs time only
    sweep_currents = current_error > SUPERPOSITION_LIMIT
    sweep_hold = hold_error > SUPERPOSITION_LIMIT * largest_hold
    if sweep_currents:
        print(f"note: band 15 differs from the sum of its legs by {current_error:.2%} of the current, "
              "so every band's pump current is swept")
    elif sweep_hold:
        # Near the top of the compliance the legs' HOLD leakage need not add up (1.3 pA of 80 pA
        # at 1.45 V, ff and 125 C).
        print(f"note: band 15 leaks {hold_error * 1e12:.3f} pA more or less than the sum of its legs in HOLD, "
              "so every band's HOLD leakage is swept")
    if sweep_currents or sweep_hold:
        with ThreadPoolExecutor(processes) as pool:
            futures = [pool.submit(pump_tables, env, library, ring, workdir,
                                   others[index::processes] if sweep_currents else (), False, False, (), deck,
                                   () if sweep_currents else others[index::processes])
                       for index, deck in enumerate(part_names("pump_bands", min(processes, len(others))))]
            results(futures)
        for future in futures:
            tables.update(future.result())
        derived = pump_superpose(tables)
    return derived


def model_range(tables, curves, vmid):
    """(vmin, vmid, vmax) of the model's VCTRL: the pump's compliance, cut where a curve turns up.

    A curve may flatten but must never rise. At -40 C the lower bands turn up again past 1.15 V,
    inside the pump's compliance, so the model's VCTRL range ends where the first band turns and
    its assertion holds the loop below that. The search and the model start from the mid preset
    (code 0, vmid), which must lie inside the compliance.
    """
    vmin, vmax = compliance(tables)
    if not vmin < vmid < vmax:
        fail(f"the mid preset, {vmid:.3f} V, lies outside the pump's compliance ({vmin:.2f} to {vmax:.2f} V)")
    for band in range(16):
        inside = [(vctrl, f) for vctrl, f in curves[band] if vmin - 1e-9 <= vctrl <= vmax + 1e-9]
        for (v0, f0), (_, f1) in zip(inside, inside[1:]):
            if f1 > f0 * 1.002:
                print(f"note: band {band} speeds up again above {v0:.2f} V, so the model's VCTRL range ends there")
                vmax = v0
                break
    if vmax <= vmid:
        fail(f"the tuning curves turn at {vmax:.2f} V, below the middle of the pump's compliance")
    return vmin, vmid, vmax


def characterise(env, workdir, processes=1, drift_only=False, full_bands=(), step_band=None,
                 drift_bench_only=False):
    """Model parameters at the corner of env, from block runs in workdir, on up to `processes` ngspice at once.

    With drift_only, only what the drift and step benches read is measured (characterise_drift),
    with the whole tuning curves of full_bands beside the searched ones. With drift_bench_only it
    is cut further to what the drift bench alone reads. With step_band, only what a step response
    held in that band reads: the drift bench's runs, that band's whole curve, and the points about
    the lock voltages in that band alone.
    """
    if step_band is not None:
        return characterise_drift(env, workdir, processes, (step_band,), lock_bands=(step_band,))
    if drift_only or drift_bench_only:
        return characterise_drift(env, workdir, processes, full_bands, drift_bench_only=drift_bench_only)
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    library = env["SIGNOFF_NETLIST"]
    ring = ROOT / "spice" / "ring.spice"
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    processes = max(1, processes)

    # With more than one process the ring runs and the pump's bands are split into decks of their
    # own. A ring run sets every source before it starts and a pump band starts from the deck's rest
    # levels, so each run gives the same figures in any deck. The pump's parts are the longest and
    # go first, so the short ring parts fill in behind them.
    grid_runs = [(band, vctrl, None, None) for band in range(16) for vctrl in RING_GRID]
    pump_parts = pump_split(processes)
    with ThreadPoolExecutor(processes) as pool:
        pump_futures = [pool.submit(pump_tables, env, library, ring, workdir, bands, hold, trim, top, deck)
                        for (bands, hold, trim, top), deck in zip(pump_parts,
                                                                  part_names("pump_tables", len(pump_parts)))]
        preset_future = pool.submit(preset_runs, env, library, ring, workdir)
        grid_parts = submit_ring_runs(pool, env, library, ring, grid_runs, "ring_grid", workdir,
                                      1 if processes == 1 else 2 * processes, load=True)
        core_future = pool.submit(ring_runs, env, library, ring, [CORE_RUN], "ring_core", workdir, False, True)
        results(pump_futures + [preset_future, core_future] + [future for _, future in grid_parts])
    tables = pump_results(env, library, ring, workdir, processes, pump_futures)
    presets, c_loop, preset_tau = preset_future.result()
    grid = ring_results(grid_parts, len(grid_runs))
    # The bare ring runs faster than the core's, by a share that hardly moves with band or VCTRL
    # (0.971 to 0.976 at tt), so one run of the core's ring scales every curve.
    core_scale = core_future.result()[0] / grid[grid_runs.index(CORE_RUN)][0]
    curves = {band: [] for band in range(16)}
    loads = {band: [] for band in range(16)}
    for (band, vctrl, _, _), (frequency, load) in zip(grid_runs, grid):
        curves[band].append((vctrl, frequency * core_scale))
        loads[band].append(load)
        if not load > 0:
            fail(f"ring_grid: VCTRL's load at band {band}, {vctrl} V is {load * 1e12:.3f} pF, not positive")
    vmin, vmid, vmax = model_range(tables, curves, presets[0])

    # bands the search takes (count nearest M at mid-compliance) and their lock points
    chosen = {}
    for nsel in NSELS:
        n = 12 + nsel
        band = min(range(16), key=lambda code: abs(tuning(curves[code], vmid) - n * FREF))
        chosen[n] = (band, lock_voltage(curves[band], n * FREF, RING_GRID[0], RING_GRID[-1]))
    reference_n = 16
    reference_band = chosen[reference_n][0]

    # points about each lock voltage, then supply and temperature in the reference band
    extra_runs = [(band, vctrl, None, None) for band, vctrl in lock_points(chosen)]
    corner_runs = [(reference_band, VMID, supply, None) for supply in SUPPLIES]
    corner_runs += [(reference_band, VMID, None, t) for t in TEMPERATURES]
    lock_band, lock_v = chosen[reference_n]
    if lock_v is None:
        fail(f"N = {reference_n} does not lock in band {lock_band} within {RING_GRID[0]} to {RING_GRID[-1]} V")
    # the detector's runs take longest here: LDET's decks go beside the charge deck, and the lock
    # points follow in the processes left
    lock_runs = extra_runs + corner_runs
    with ThreadPoolExecutor(processes) as pool:
        charge_future = pool.submit(detector_charge, env, library, ring, lock_band, lock_v, c_loop, workdir)
        ldet_future = pool.submit(ldet_thresholds, env, library, ring, lock_band, lock_v, workdir)
        lock_parts = submit_ring_runs(pool, env, library, ring, lock_runs, "ring_lock", workdir,
                                      max(1, processes - 1))
        results([charge_future, ldet_future] + [future for _, future in lock_parts])
    detector = charge_future.result() | ldet_future.result()
    charges = detector["charges"]
    extra_f = ring_results(lock_parts, len(lock_runs))
    for (band, vctrl, _, _), frequency in zip(extra_runs, extra_f):
        curves[band] = sorted(curves[band] + [(vctrl, frequency * core_scale)])
    chosen = {n: (band, lock_voltage(curves[band], n * FREF, vmin, vmax)) for n, (band, _) in chosen.items()}
    if chosen[reference_n][1] is None:
        fail(f"N = {reference_n} does not lock in band {reference_band} within the compliance")
    f_reference = tuning(curves[reference_band], VMID) / core_scale
    supply_f = extra_f[len(extra_runs):len(extra_runs) + 2]
    temp_f = extra_f[len(extra_runs) + 2:]
    lead, lag, zero, dead_zone = detector_fit(PFD_ERRORS, charges)

    scales = {"ring_supply_lo": SUPPLIES[0], "ring_supply_hi": SUPPLIES[1],
              "ring_scale_supply_lo": supply_f[0] / f_reference,
              "ring_scale_supply_hi": supply_f[1] / f_reference,
              "ring_temp_lo": TEMPERATURES[0], "ring_temp_hi": TEMPERATURES[1],
              "ring_scale_temp_lo": temp_f[0] / f_reference, "ring_scale_temp_hi": temp_f[1] / f_reference,
              "ring_scale_band": reference_band, "ring_scale_core": core_scale}
    return model_params(vdd, temp, (vmin, vmid, vmax), curves, scales, loads, tables, presets, c_loop, preset_tau,
                        (lead, lag, zero, dead_zone, lock_band, lock_v), detector, chosen)


def model_params(vdd, temp, span, curves, scales, loads, tables, presets, c_loop, preset_tau, fit, detector,
                 chosen):
    """The params file's entries from the block runs."""
    vmin, vmid, vmax = span
    lead, lag, zero, dead_zone, lock_band, lock_v = fit
    params = {"vdd": vdd, "temp_c": temp, "f_ref": FREF, "vctrl_min": vmin, "vctrl_max": vmax,
              "vctrl_start": vmid}
    for band in range(16):
        params[f"ring_points_b{band}"] = len(curves[band])
        for index, (vctrl, frequency) in enumerate(curves[band]):
            params[f"ring_v_b{band}_{index}"] = vctrl
            params[f"ring_f_b{band}_{index}"] = frequency
    params.update(scales)
    # the stages' load, read on VCTRL's ramp from each grid point
    params["load_points"] = len(RING_GRID)
    params.update({f"load_v_{i}": vctrl + LOAD_RAMP_V / 2 for i, vctrl in enumerate(RING_GRID)})
    for band in range(16):
        params.update({f"load_c_b{band}_{i}": value for i, value in enumerate(loads[band])})
    params["pump_points"] = len(tables["pump_v"])
    params.update({f"pump_v_{i}": value for i, value in enumerate(tables["pump_v"])})
    for band in range(16):
        params.update({f"pump_up_b{band}_{i}": value for i, value in enumerate(tables[f"up_b{band}"])})
        params.update({f"pump_dn_b{band}_{i}": value for i, value in enumerate(tables[f"dn_b{band}"])})
    params["leak_points"] = len(tables["leak_v"])
    params.update({f"leak_v_{i}": value for i, value in enumerate(tables["leak_v"])})
    for band in range(16):
        params.update({f"leak_idle_b{band}_{i}": value for i, value in enumerate(tables[f"idle_b{band}"])})
        for label in ("m32", "0", "p31"):
            params.update({f"leak_hold_{label}_b{band}_{i}": value
                           for i, value in enumerate(tables[f"hold_{label}_b{band}"])})
    middle = tables["leak_v"].index(min(tables["leak_v"], key=lambda v: abs(v - VMID)))
    idle = tables["idle_b7"][middle]
    params["trim_lsb_up"] = (tables["trim_p31"][middle] - idle) / 31
    params["trim_lsb_down"] = (idle - tables["trim_m32"][middle]) / 32
    params.update({f"preset_v_{code}": value for code, value in enumerate(presets)})
    params.update({"c_loop": c_loop, "preset_tau_s": preset_tau,
                   "pfd_slope_ref_leads": lead, "pfd_slope_ref_lags": lag, "pfd_static_charge": zero,
                   "pfd_dead_zone_s": dead_zone, "pfd_band": lock_band, "pfd_vctrl": lock_v})
    params.update({name: detector[name] for name in ("ldet_threshold_lead_s", "ldet_threshold_lag_s")
                   if name in detector})
    params.update(PLAN)
    for n, (band, vlock) in chosen.items():
        params[f"band_n{n}"] = band
        if vlock is not None:
            params[f"vlock_n{n}"] = vlock
            params[f"kappa_n{n}"] = kappa(curves[band], vlock)
    return params


# drift only
def mid_segment(vmid):
    """The two grid points whose segment gives a tuning curve's frequency at vmid."""
    for index in range(1, len(RING_GRID)):
        if vmid <= RING_GRID[index]:
            return RING_GRID[index - 1], RING_GRID[index]
    return RING_GRID[-2], RING_GRID[-1]


def load_grid(locks, window):
    """Grid points whose load the model reads while VCTRL stays within window of one of locks.

    The model puts each load at its grid point plus half the ramp and holds it flat past the ends.
    """
    grid = [vctrl + LOAD_RAMP_V / 2 for vctrl in RING_GRID]
    needed = set()
    for vlock in locks:
        first = max([index for index, vctrl in enumerate(grid) if vctrl <= vlock - window], default=0)
        last = min([index for index, vctrl in enumerate(grid) if vctrl >= vlock + window], default=len(grid) - 1)
        needed.update(RING_GRID[first:last + 1])
    return needed


def characterise_drift(env, workdir, processes=1, full_bands=(), lock_bands=None, drift_bench_only=False):
    """Model parameters for the drift bench and the loop's step response, with the drift of a whole
    characterisation.

    The drift bench holds each N in its searched band, so only those bands (and full_bands, where
    a step response runs) get their whole tuning curve, the points about each lock and VCTRL's
    load. Every other band runs at the two grid points about mid-compliance, which is all that the
    band search reads. With lock_bands, only those bands get the points about their locks, and the
    others keep their grid, whose turns still end the model's VCTRL range. The supply and
    temperature runs are left out, since the drift bench runs at the run's own supply and
    temperature, where the model's ring takes no scale. LDET's decks are left out too, since the
    drift and step benches drive ACQ and read no LDET, and the model then gives an unknown LDET. The
    pump, presets, core ring and the detector's charge run as in a whole characterisation.

    With drift_bench_only, for the drift bench alone, VCTRL's load in a searched band is measured
    only at the grid points within LOCK_WINDOW_V of its locks, and the points about each lock only
    within LOCK_WINDOW_V of a lock. The bench starts 10 mV from the lock and stays within a few mV
    of it at any drift well under the limit, so it reads neither.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    library = env["SIGNOFF_NETLIST"]
    ring = ROOT / "spice" / "ring.spice"
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    processes = max(1, processes)
    ring_parts_count = 1 if processes == 1 else 2 * processes

    # pump, presets, core ring and every band about mid-compliance
    mid_runs = [(band, vctrl, None, None) for vctrl in mid_segment(VMID) for band in range(16)]
    if CORE_RUN not in mid_runs:
        fail(f"the core's ring run {CORE_RUN} is not among the mid-compliance runs")
    pump_parts = pump_split(processes)
    with ThreadPoolExecutor(processes) as pool:
        pump_futures = [pool.submit(pump_tables, env, library, ring, workdir, bands, hold, trim, top, deck)
                        for (bands, hold, trim, top), deck in zip(pump_parts,
                                                                  part_names("pump_tables", len(pump_parts)))]
        preset_future = pool.submit(preset_runs, env, library, ring, workdir)
        mid_parts = submit_ring_runs(pool, env, library, ring, mid_runs, "ring_mid", workdir, ring_parts_count,
                                     load=True)
        core_future = pool.submit(ring_runs, env, library, ring, [CORE_RUN], "ring_core", workdir, False, True)
        results(pump_futures + [preset_future, core_future] + [future for _, future in mid_parts])
    tables = pump_results(env, library, ring, workdir, processes, pump_futures)
    presets, c_loop, preset_tau = preset_future.result()
    measured = dict(zip(mid_runs, ring_results(mid_parts, len(mid_runs))))

    # A run without the ramp gives no load, kept as None.
    def run_more(*sets):
        sets = [(runs, name, load) for runs, name, load in sets if runs]
        if sets:
            with ThreadPoolExecutor(processes) as pool:
                parts = [submit_ring_runs(pool, env, library, ring, runs, name, workdir, ring_parts_count, load=load)
                         for runs, name, load in sets]
                results([future for part in parts for _, future in part])
            for (runs, _, load), part in zip(sets, parts):
                values = ring_results(part, len(runs))
                measured.update(zip(runs, values if load else [(frequency, None) for frequency in values]))

    # a compliance off its usual middle needs another segment in every band
    vmid = presets[0]
    run_more(([(band, vctrl, None, None) for vctrl in mid_segment(vmid) for band in range(16)
               if (band, vctrl, None, None) not in measured], "ring_mid_more", True))

    # the searched bands' whole curves
    core_scale = core_future.result()[0] / measured[CORE_RUN][0]
    mid_curves = {band: sorted((vctrl, values[0] * core_scale) for (code, vctrl, _, _), values in measured.items()
                               if code == band) for band in range(16)}
    nearest = {12 + nsel: min(range(16), key=lambda code: abs(tuning(mid_curves[code], vmid) - (12 + nsel) * FREF))
               for nsel in NSELS}
    searched = set(nearest.values()) | set(full_bands)
    searched_runs = [(band, vctrl, None, None) for band in sorted(searched) for vctrl in RING_GRID
                     if (band, vctrl, None, None) not in measured]
    if drift_bench_only:
        # VCTRL's load where each lock lies on the mid segment; a band locking elsewhere gets it in full.
        # The points about a lock move it by a few mV from the segment's, so 10 mV is added to
        # spare a second ring run.
        loaded = {(band, vctrl) for band in full_bands for vctrl in RING_GRID}
        for n, band in nearest.items():
            span = [vctrl for vctrl, _ in mid_curves[band]]
            vlock = lock_voltage(mid_curves[band], n * FREF, span[0], span[-1])
            grid = RING_GRID if vlock is None else load_grid([vlock], LOCK_WINDOW_V + 0.01)
            loaded |= {(band, vctrl) for vctrl in grid}
        run_more(([run for run in searched_runs if run[:2] in loaded], "ring_searched", True),
                 ([run for run in searched_runs if run[:2] not in loaded], "ring_searched_bare", False))
    else:
        run_more((searched_runs, "ring_searched", True))

    # The drift bench never runs a band it does not search, so such a band's load is held flat past
    # its two points. For the drift bench alone a searched band's is held flat past the points
    # about its locks as well. The model reads a value at every grid point.
    def band_loads(band):
        points = sorted((vctrl, values[1]) for (code, vctrl, _, _), values in measured.items()
                        if code == band and values[1] is not None)
        for vctrl, load in points:
            if not load > 0:
                fail(f"ring_mid: VCTRL's load at band {band}, {vctrl} V is {load * 1e12:.3f} pF, not positive")
        return [float(measure.np.interp(vctrl, [v for v, _ in points], [load for _, load in points]))
                for vctrl in RING_GRID]

    curves = {band: sorted((vctrl, values[0] * core_scale) for (code, vctrl, _, _), values in measured.items()
                           if code == band) for band in range(16)}
    loads = {band: band_loads(band) for band in range(16)}
    vmin, vmid, vmax = model_range(tables, curves, presets[0])

    chosen = {}
    for nsel in NSELS:
        n = 12 + nsel
        band = min(range(16), key=lambda code: abs(tuning(curves[code], vmid) - n * FREF))
        if len(curves[band]) != len(RING_GRID):
            fail(f"N = {n} searches band {band}, whose tuning curve was not run in full")
        chosen[n] = (band, lock_voltage(curves[band], n * FREF, RING_GRID[0], RING_GRID[-1]))
    partial = [band for band in range(16) if len(curves[band]) < len(RING_GRID)]
    print(f"note: drift only: bands {partial} are not searched, so they run at "
          f"{' and '.join(f'{vctrl:g}' for vctrl in mid_segment(vmid))} V only, and a turn of their curves "
          "above that does not end the model's VCTRL range")
    if lock_bands is not None:
        print(f"note: only bands {sorted(set(lock_bands))} run the points about their lock voltages, so the "
              "lock voltages in the other bands come from their grid alone")
    reference_n = 16
    reference_band = chosen[reference_n][0]

    # points about each lock voltage, beside the detector
    extra = lock_points(chosen, lock_bands, LOCK_WINDOW_V if drift_bench_only else None)
    if drift_bench_only:
        left_out = len(lock_points(chosen)) - len(extra)
        print(f"note: drift bench only: {left_out} of the points {-LOCK_STEPS[1]:g} and {-LOCK_STEPS[0]:g} V "
              f"below each lock are not run, being over {LOCK_WINDOW_V:g} V from every lock in their band")
    extra_runs = [(band, vctrl, None, None) for band, vctrl in extra]
    lock_band, lock_v = chosen[reference_n]
    if lock_v is None:
        fail(f"N = {reference_n} does not lock in band {lock_band} within {RING_GRID[0]} to {RING_GRID[-1]} V")
    with ThreadPoolExecutor(processes) as pool:
        charge_future = pool.submit(detector_charge, env, library, ring, lock_band, lock_v, c_loop, workdir)
        lock_parts = submit_ring_runs(pool, env, library, ring, extra_runs, "ring_lock", workdir,
                                      max(1, processes - 1))
        results([charge_future] + [future for _, future in lock_parts])
    extra_f = ring_results(lock_parts, len(extra_runs))
    for (band, vctrl, _, _), frequency in zip(extra_runs, extra_f):
        curves[band] = sorted(curves[band] + [(vctrl, frequency * core_scale)])
    first = chosen
    chosen = {n: (band, lock_voltage(curves[band], n * FREF, vmin, vmax)) for n, (band, _) in chosen.items()}
    if chosen[reference_n][1] is None:
        fail(f"N = {reference_n} does not lock in band {reference_band} within the compliance")
    detector = charge_future.result()
    lead, lag, zero, dead_zone = detector_fit(PFD_ERRORS, detector["charges"])

    if drift_bench_only:
        # a lock the mid segment did not foretell gets its load now
        wanted = set()
        for band in {band for band, _ in chosen.values()}:
            locks = [vlock for pick in (first, chosen) for code, vlock in pick.values()
                     if code == band and vlock is not None]
            wanted |= {(band, vctrl, None, None) for vctrl in load_grid(locks, LOCK_WINDOW_V)}
        missing = sorted(run for run in wanted if measured[run][1] is None)
        if missing:
            frequencies = {run: measured[run][0] for run in missing}
            run_more((missing, "ring_searched_load", True))
            # the curves keep the frequencies they were cut with
            measured.update({run: (frequencies[run], measured[run][1]) for run in missing})
            loads.update({band: band_loads(band) for band in {run[0] for run in missing}})
        flat = {band: [vctrl for vctrl in RING_GRID if measured[(band, vctrl, None, None)][1] is None]
                for band in sorted(searched)}
        flat = {band: points for band, points in flat.items() if points}
        if flat:
            def listed(words):
                return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]
            print("note: drift bench only: VCTRL's load is taken flat from the nearest grid point measured at "
                  + listed([f"band {band} {listed([f'{vctrl:g}' for vctrl in points])} V" for band, points in flat.items()])
                  + f", each over {LOCK_WINDOW_V:g} V from every lock in its band, where the drift bench never reads it")

    # the run's own supply and temperature at both ends, so the model's ring takes no scale
    scales = {"ring_supply_lo": vdd, "ring_supply_hi": vdd, "ring_scale_supply_lo": 1.0, "ring_scale_supply_hi": 1.0,
              "ring_temp_lo": temp, "ring_temp_hi": temp, "ring_scale_temp_lo": 1.0, "ring_scale_temp_hi": 1.0,
              "ring_scale_band": reference_band, "ring_scale_core": core_scale}
    return model_params(vdd, temp, (vmin, vmid, vmax), curves, scales, loads, tables, presets, c_loop, preset_tau,
                        (lead, lag, zero, dead_zone, lock_band, lock_v), detector, chosen)


PLAN_NOTE = ("window_end_fraction, timeout_aligned_s, timeout_acq_s and timeout_lock_extra_s "
             "are the plan's figures, not block runs")
