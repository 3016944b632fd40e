#!/usr/bin/env python3
"""Ring tuning bench: the pump's compliance, frequency against VCTRL for every band, and the mux's isolation."""

import os
import re
import subprocess
import sys

import numpy as np

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, REPO)
from tools import measure  # noqa: E402

BANDS = range(16)
VCTRL_MID = 0.9
VCTRL_STEP = 0.15
F_TYPICAL = 800e6

# Compliance: the pump's least and largest leg currents, VCTRL from rail to rail. The replica loop
# keeps UP and DN together well past the point where both have sagged, so each must also stay
# within 10% of its own current at mid-compliance.
PUMP_BANDS = (0, 15)
SWEEP_STEP = 0.025
MATCH_PCT = 10.0

# Start-up is discarded, the rest of the run is averaged. The two halves of a stage take up to
# about 18 ns to pull together in band 0 (ss), and the period moves by 0.1% until then. 13 ps keeps
# 50 steps a period up to 1.5 GHz, and 22 ns leaves 4 periods at 180 MHz.
T_STOP_NS = 40
T_SETTLE_NS = 18
MAX_STEP_PS = 13
MIN_PERIODS = 4

# Isolation runs: 4 ps steps and 18 ns of periods resolve a period change of 0.01%. The toggling
# run holds two whole high and two whole low halves of the 50 MHz input after start-up.
ISO_STEP_PS = 4
ISO_SETTLE_NS = 18
ISO_STOP_NS = 36
TOGGLE_STOP_NS = 60
TOGGLE_FREQ = 50e6


def fail(message):
    print(f"ring bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_DIR")
    values = {}
    for name in names:
        value = os.environ.get(name, "").strip()
        if not value:
            fail(f"{name} is not set")
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[name]):
            fail(f"{name}: no file {values[name]}")
    try:
        vdd = float(values["SIGNOFF_VDD"])
    except ValueError:
        fail(f"SIGNOFF_VDD is not a number: {values['SIGNOFF_VDD']!r}")
    os.makedirs(values["SIGNOFF_DIR"], exist_ok=True)
    return values, vdd


# netlist
def subckt_ports(netlist, name, depth=0):
    """Ports of a .subckt in the netlist or its includes, continuation lines joined; None if absent."""
    with open(netlist) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
        if depth < 2 and words[:1] and words[0].lower() == ".include" and len(words) > 1:
            path = words[1].strip("'\"")
            if os.path.isfile(path):
                found = subckt_ports(path, name, depth + 1)
                if found is not None:
                    return found
    return None


def pump_nodes(ports, band):
    """Node for every port of cp, by name. Preset ports are tied low (off), the pump is on."""
    nodes = []
    for port in ports:
        key = port.upper()
        if key in ("UP", "UPB", "DN", "DNB", "VCTRL", "VDD", "IB"):
            nodes.append(key)
        elif key == "VSS":
            nodes.append("0")
        elif re.fullmatch(r"B[0-3]", key):
            nodes.append("HI" if band >> int(key[1]) & 1 else "LO")
        elif re.fullmatch(r"TRIM\d", key) or key == "LOS":
            nodes.append("LO")
        elif key == "CP_EN":
            nodes.append("HI")
        elif re.fullmatch(r"VCP\d|PRESET(_EN|\d)", key):
            nodes.append("LO")
        else:
            raise ValueError(f"cp port {port} has no rule in this bench")
    for needed in ("UP", "UPB", "DN", "DNB", "VCTRL", "IB", "VDD"):
        if needed not in nodes:
            raise ValueError(f"cp has no port {needed}")
    return nodes


def compliance(vctrl, i_up, i_dn, mid=VCTRL_MID, match_pct=MATCH_PCT):
    """Band of VCTRL around mid where the UP and DN currents agree within match_pct and each stays
    within match_pct of its own value at mid.

    Currents are magnitudes in the sense each should flow, so a point where either is not positive
    is out. Returns (low, high) on the sweep's own points."""
    vctrl, i_up, i_dn = (np.asarray(x, dtype=float) for x in (vctrl, i_up, i_dn))
    if not (vctrl.ndim == 1 and vctrl.size >= 3 and vctrl.shape == i_up.shape == i_dn.shape):
        raise ValueError("compliance needs three equal sweeps of three points or more")
    if not np.all(np.isfinite(vctrl)) or np.any(np.diff(vctrl) <= 0):
        raise ValueError("VCTRL must rise through the sweep")
    if not (np.all(np.isfinite(i_up)) and np.all(np.isfinite(i_dn))):
        raise ValueError("a pump current is not a number")
    centre = int(np.argmin(np.abs(vctrl - mid)))
    share = match_pct / 100
    up_mid, dn_mid = i_up[centre], i_dn[centre]
    good = (i_up > 0) & (i_dn > 0)
    good &= np.abs(i_up - i_dn) <= share * 0.5 * np.abs(i_up + i_dn)
    good &= (np.abs(i_up - up_mid) <= share * abs(up_mid)) & (np.abs(i_dn - dn_mid) <= share * abs(dn_mid))
    if not good[centre]:
        raise ValueError(f"the pump's currents disagree by more than {match_pct}% at {vctrl[centre]:.3f} V")
    low = centre
    while low > 0 and good[low - 1]:
        low -= 1
    high = centre
    while high < vctrl.size - 1 and good[high + 1]:
        high += 1
    return float(vctrl[low]), float(vctrl[high])


def shared_window(windows):
    """The VCTRL band that every (low, high) window holds."""
    windows = list(windows)
    if not windows:
        raise ValueError("no compliance window")
    low, high = max(w[0] for w in windows), min(w[1] for w in windows)
    if low >= high:
        raise ValueError(f"the compliance windows share no VCTRL ({low:.3f} to {high:.3f} V)")
    return low, high


def vctrl_points(low, high, mid=VCTRL_MID, step=VCTRL_STEP):
    if not low < mid - step < mid + step < high:
        raise ValueError(f"compliance {low:.3f} to {high:.3f} V leaves no room for the gain at {mid} V")
    return (low, mid - step, mid, mid + step, high)


# measurements
def tuning_figures(curves, vctrl, mid=VCTRL_MID):
    """Figures from {band: [f at each vctrl]}, vctrl rising and holding mid and its two neighbours."""
    vctrl = list(vctrl)
    index = vctrl.index(mid)
    bands = sorted(curves)
    freqs = {band: np.asarray(curves[band], dtype=float) for band in bands}
    for band in bands:
        if freqs[band].shape != (len(vctrl),) or not np.all(freqs[band] > 0):
            raise ValueError(f"band {band}: one positive frequency a VCTRL point is needed")

    ranges = {band: (freqs[band].min(), freqs[band].max()) for band in bands}
    figures = {
        "fmin": ranges[bands[0]][0],
        "fmax": ranges[bands[-1]][1],
        "f_bottom_mid": freqs[bands[0]][index],
        "f_top_mid": freqs[bands[-1]][index],
        "overlap_pct": [measure.band_overlap_pct(ranges[a], ranges[b]) for a, b in zip(bands, bands[1:])],
        # the least step from one band to the next at any VCTRL point; negative where the order breaks
        "band_step_min_pct": min(
            float(np.min(100 * (freqs[b] / freqs[a] - 1))) for a, b in zip(bands, bands[1:])
        ),
        "f_mid": {band: freqs[band][index] for band in bands},
        "kappa": {},
        "tuning_up_pct": {},
        "tuning_down_pct": {},
    }
    for band in bands:
        f = freqs[band]
        slope = (f[index + 1] - f[index - 1]) / (vctrl[index + 1] - vctrl[index - 1])
        figures["kappa"][band] = abs(slope) / f[index]
        # faster at low VCTRL: room above the lock point at the low edge, below it at the high edge
        figures["tuning_up_pct"][band] = 100 * (f[0] / f[index] - 1)
        figures["tuning_down_pct"][band] = 100 * (1 - f[-1] / f[index])
    return figures


def power_at(freq, curve_f, curve_p):
    """Power where one band's curve passes freq, linear between its two nearest points."""
    curve_f, curve_p = np.asarray(curve_f, dtype=float), np.asarray(curve_p, dtype=float)
    order = np.argsort(curve_f)
    curve_f, curve_p = curve_f[order], curve_p[order]
    if not curve_f[0] <= freq <= curve_f[-1]:
        raise ValueError(f"{freq / 1e6:.1f} MHz is outside the band, {curve_f[0] / 1e6:.1f} to {curve_f[-1] / 1e6:.1f} MHz")
    return float(np.interp(freq, curve_f, curve_p))


def period_shift_pct(period_held_high, period_held_low):
    """Change of the ring's period with the deselected input held high against held low, in %."""
    high = measure._positive(period_held_high, "period with the input high")
    low = measure._positive(period_held_low, "period with the input low")
    return 100 * (high - low) / low


def mean_period(t, v, t_from, min_periods=MIN_PERIODS):
    rises = measure.crossings(t, v, 0.0, "rise")
    rises = rises[rises >= t_from]
    if rises.size - 1 < min_periods:
        raise ValueError(f"{max(rises.size - 1, 0)} periods after {t_from * 1e9:.1f} ns, the ring did not run")
    return (rises[-1] - rises[0]) / (rises.size - 1)


def toggle_shift_pct(t, v, t_ref, level_ref, t_from):
    """Mean period while a toggling input is high against while it is low, in %.

    A period counts for a level when the input holds that level through the whole period."""
    rises = measure.crossings(t, v, 0.0, "rise")
    rises = rises[rises >= t_from]
    starts, ends = rises[:-1], rises[1:]
    ref_at = np.interp(np.concatenate([starts, ends]), t_ref, level_ref)
    ref_start, ref_end = ref_at[: starts.size], ref_at[starts.size:]
    high = (ref_start > 0.5) & (ref_end > 0.5)
    low = (ref_start < 0.5) & (ref_end < 0.5)
    # a period spanning an input edge is neither
    edges = np.flatnonzero(np.diff(level_ref > 0.5))
    for edge in t_ref[edges]:
        across = (starts <= edge) & (ends >= edge)
        high &= ~across
        low &= ~across
    if high.sum() < MIN_PERIODS or low.sum() < MIN_PERIODS:
        raise ValueError("too few whole periods at each level of the toggling input")
    return period_shift_pct(np.mean((ends - starts)[high]), np.mean((ends - starts)[low]))


# decks
def loads(vdd):
    return [
        "* converter taps as in the loop, unit bias from 10 uA, on their own supply",
        "* so that i(vsup) is the ring and mux alone",
        f"vload VDDL 0 {vdd}",
        "iib IB 0 10u",
        "xpib IB IB VDDL VDDL sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xd2s1 X1P X1N IB D1 VDDL 0 d2s_tap",
        "xd2s3 X3P X3N IB D3 VDDL 0 d2s",
        "cd1 D1 0 5f",
        "cd3 D3 0 5f",
    ]


def pump_compliance(env, vdd, ports, work):
    """Compliance at the least and largest pump legs: UP and DN each held on, VCTRL swept by a source."""
    lines = [
        "* pump compliance: UP held on, then DN held on, at the least and largest legs",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "",
        f"vdd VDD 0 {vdd}",
        f"vhi HI 0 {vdd}",
        "vlo LO 0 0",
        "* pump bias: a unit pMOS diode fed with 10 uA, as the bias cell gives it",
        "iib IB 0 10u",
        "xpib IB IB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "vup UPS 0 0",
        f"vupb UPBS 0 {vdd}",
        "vdn DNS 0 0",
        f"vdnb DNBS 0 {vdd}",
        "rup UPS UP 1k",
        "rupb UPBS UPB 1k",
        "rdn DNS DN 1k",
        "rdnb DNBS DNB 1k",
        f"vc VCTRL 0 {VCTRL_MID}",
    ]
    for bit in range(4):
        lines.append(f"vb{bit} BS{bit} 0 0")
    nodes = pump_nodes(ports, 0)
    nodes = [f"BS{port[1]}" if re.fullmatch(r"B[0-3]", port.upper()) else node for port, node in zip(ports, nodes)]
    lines += [
        f"xcp {' '.join(nodes)} cp",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for band in PUMP_BANDS:
        for bit in range(4):
            lines.append(f"alter vb{bit} {vdd if band >> bit & 1 else 0}")
        for direction, (up, dn) in (("up", (vdd, 0)), ("dn", (0, vdd))):
            lines += [
                f"alter vup {up}",
                f"alter vupb {vdd - up}",
                f"alter vdn {dn}",
                f"alter vdnb {vdd - dn}",
                f"dc vc 0 {vdd} {SWEEP_STEP}",
                f"wrdata {pump_name(band, direction)} i(vc)",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]

    deck_path = os.path.join(work, "pump_compliance.spice")
    with open(deck_path, "w") as handle:
        handle.write("\n".join(lines))
    for band in PUMP_BANDS:
        for direction in ("up", "dn"):
            stale = os.path.join(work, pump_name(band, direction))
            if os.path.exists(stale):
                os.remove(stale)
    run_ngspice(deck_path, os.path.join(work, "pump_compliance.log"), work)

    windows = {}
    for band in PUMP_BANDS:
        sweeps = {}
        for direction in ("up", "dn"):
            table = measure.read_table(os.path.join(work, pump_name(band, direction)))
            names = [name for name in table if name.lower() != "v-sweep" and name != "time"]
            if "v-sweep" not in table or len(names) != 1:
                raise ValueError(f"{pump_name(band, direction)}: expected v-sweep and one current")
            sweeps[direction] = (table["v-sweep"], table[names[0]])
        vctrl = sweeps["up"][0]
        # UP sinks from VCTRL (current out of the source), DN sources into it
        windows[band] = compliance(vctrl, -sweeps["up"][1], sweeps["dn"][1])
    return windows


def pump_name(band, direction):
    return f"cp_b{band:02d}_{direction}.txt"


def run_name(band, vctrl):
    return f"b{band:02d}_v{int(round(vctrl * 1000)):04d}.txt"


def ring_deck(env, vdd, points):
    lines = [
        "* ring tuning bench",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {os.path.join(REPO, 'spice', 'ring.spice')}",
        "",
        f"vsup VDD 0 {vdd}",
        f"vctrl VCTRL 0 {VCTRL_MID}",
    ]
    for bit in range(4):
        lines.append(f"vb{bit} B{bit} 0 0")

    # SEL low, REF parked low, all through a source impedance
    lines += [
        "vlo LO 0 0",
        f"vhi HI 0 {vdd}",
        "rsel SEL LO 1k",
        "rselb SELB HI 1k",
        "rrefp REFP LO 1k",
        "rrefn REFN HI 1k",
        "",
        "xring REFP REFN SEL SELB VCTRL B0 B1 B2 B3 X1P X1N X3P X3N VDD 0 ring",
        "",
    ]
    lines += loads(vdd)

    # Differential kick on the stage-1 output. Without uic the operating point is solved with X1
    # held, so every other node starts consistent with it, and the hold is gone after t = 0.
    lines += [
        "",
        f".ic v(X1P)={vdd:.2f} v(X1N)=0",
        ".options method=trap klu",
        ".save v(X1P) v(X1N) v(X3P) v(X3N) i(vsup)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for band in BANDS:
        for bit in range(4):
            level = vdd if (band >> bit) & 1 else 0.0
            lines.append(f"alter vb{bit} {level}")
        for vctrl in points:
            lines += [
                f"alter vctrl {vctrl}",
                f"tran {MAX_STEP_PS}p {T_STOP_NS}n 0 {MAX_STEP_PS}p",
                f"wrdata {run_name(band, vctrl)} v(X1P) v(X1N) v(X3P) v(X3N) i(vsup)",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def isolation_deck(env, vdd, band, toggle):
    """Ring with SEL low and the reference input from its driver stage: held high and held low, or toggling."""
    half = 0.5 / TOGGLE_FREQ * 1e9
    lines = [
        "* mux isolation: the deselected reference input against the ring's period",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {os.path.join(REPO, 'spice', 'ring.spice')}",
        "",
        f"vsup VDD 0 {vdd}",
        f"vctrl VCTRL 0 {VCTRL_MID}",
    ]
    for bit in range(4):
        lines.append(f"vb{bit} B{bit} 0 {vdd if band >> bit & 1 else 0}")
    if toggle:
        edges = f"{half / 2:.3f}n 80p 80p {half - 0.08:.3f}n {2 * half:.3f}n"
        sources = [f"vref REFTS 0 PULSE(0 {vdd} {edges})", f"vrefb REFBS 0 PULSE({vdd} 0 {edges})"]
    else:
        sources = ["vref REFTS 0 0", f"vrefb REFBS 0 {vdd}"]
    lines += [
        "vlo LO 0 0",
        f"vhi HI 0 {vdd}",
        "rsel SEL LO 1k",
        "rselb SELB HI 1k",
        "",
        "* the reference's CMOS edges (80 ps, 500 ohm) into a copy of the stage, as in the loop,",
        "* on its own supply so that i(vsup) stays the ring's",
        f"vdrv VDDR 0 {vdd}",
        *sources,
        "rref REFTS REFT 500",
        "rrefb REFBS REFB 500",
        "xrefd REFT REFB REFT REFB REFP REFN VCTRL B0 B1 B2 B3 VDDR 0 vco_stage",
        "",
        "xring REFP REFN SEL SELB VCTRL B0 B1 B2 B3 X1P X1N X3P X3N VDD 0 ring",
        "",
    ]
    lines += loads(vdd)
    lines += [
        "xd2sr REFP REFN IB DR VDDL 0 d2s",
        "cdr DR 0 5f",
        "",
        f".ic v(X1P)={vdd:.2f} v(X1N)=0",
        ".options method=trap klu",
        ".save v(X1P) v(X1N) v(REFT)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    if toggle:
        lines += [
            f"tran {ISO_STEP_PS}p {TOGGLE_STOP_NS}n 0 {ISO_STEP_PS}p",
            "wrdata iso_toggle.txt v(X1P) v(X1N) v(REFT)",
        ]
    else:
        for name, high in (("held_high", True), ("held_low", False)):
            lines += [
                f"alter vref {vdd if high else 0}",
                f"alter vrefb {0 if high else vdd}",
                f"tran {ISO_STEP_PS}p {ISO_STOP_NS}n 0 {ISO_STEP_PS}p",
                f"wrdata iso_{name}.txt v(X1P) v(X1N) v(REFT)",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(deck_path, log_path, work):
    with open(log_path, "w") as log:
        # at a lower priority than the loop bench's lock chain (loop.py, CHAIN); no figure moves
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                preexec_fn=lambda: os.nice(5))
    if result.returncode != 0:
        fail(f"ngspice exited {result.returncode}, see {log_path}")
    with open(log_path) as log:
        for line in log:
            if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line):
                fail(f"ngspice reported '{line.strip()}', see {log_path}")


def analyse(path):
    table = measure.read_table(path)
    t = table["time"]
    keep = t >= T_SETTLE_NS * 1e-9
    t = t[keep]
    x1p, x1n = table["v(X1P)"][keep], table["v(X1N)"][keep]
    x3p, x3n = table["v(X3P)"][keep], table["v(X3N)"][keep]
    supply = table["i(vsup)"][keep]

    rises = measure.crossings(t, x1p - x1n, 0.0, "rise")
    periods = rises.size - 1
    if periods < MIN_PERIODS:
        raise ValueError(f"{path}: {max(periods, 0)} periods after start-up, the ring did not run")
    freq = measure.frequency(t, x1p - x1n, 0.0, periods)

    # averages over whole periods only
    window = (t >= rises[0]) & (t <= rises[-1])
    return {
        "freq": freq,
        "current": -np.trapezoid(supply[window], t[window]) / (rises[-1] - rises[0]),
        "x1_swing": 0.5 * ((x1p[window].max() - x1p[window].min()) + (x1n[window].max() - x1n[window].min())),
        "x1_cm": 0.5 * (x1p[window].mean() + x1n[window].mean()),
        "x3_swing": 0.5 * ((x3p[window].max() - x3p[window].min()) + (x3n[window].max() - x3n[window].min())),
        "x3_cm": 0.5 * (x3p[window].mean() + x3n[window].mean()),
    }


def isolation(work, vdd):
    periods = {}
    for name in ("held_high", "held_low"):
        table = measure.read_table(os.path.join(work, f"iso_{name}.txt"))
        periods[name] = mean_period(table["time"], table["v(X1P)"] - table["v(X1N)"], ISO_SETTLE_NS * 1e-9)
    table = measure.read_table(os.path.join(work, "iso_toggle.txt"))
    toggle = toggle_shift_pct(table["time"], table["v(X1P)"] - table["v(X1N)"],
                              table["time"], table["v(REFT)"] / vdd, ISO_SETTLE_NS * 1e-9)
    return periods, toggle


def main():
    env, vdd = environment()
    work = env["SIGNOFF_DIR"]
    # the ring is judged under its real next stage, never a stand-in load
    for cell in ("d2s", "d2s_tap"):
        if subckt_ports(env["SIGNOFF_NETLIST"], cell) is None:
            fail(f"the netlist has no {cell}, one of the ring's next stages")
    ports = subckt_ports(env["SIGNOFF_NETLIST"], "cp")
    if ports is None:
        fail("the netlist has no cp, whose compliance bounds the sweep")

    # the pump's compliance at this corner, the band that both leg settings share
    try:
        windows = pump_compliance(env, vdd, ports, work)
    except ValueError as error:
        fail(str(error))
    try:
        low, high = shared_window(windows.values())
        points = vctrl_points(low, high)
    except ValueError as error:
        fail(str(error))
    print(f"compliance_low_v = {low:.3f}")
    print(f"compliance_high_v = {high:.3f}")

    deck_path = os.path.join(work, "ring_tuning.spice")
    with open(deck_path, "w") as handle:
        handle.write(ring_deck(env, vdd, points))
    for band in BANDS:
        for vctrl in points:
            stale = os.path.join(work, run_name(band, vctrl))
            if os.path.exists(stale):
                os.remove(stale)
    run_ngspice(deck_path, os.path.join(work, "ring_tuning.log"), work)

    runs = {}
    for band in BANDS:
        for vctrl in points:
            try:
                runs[band, vctrl] = analyse(os.path.join(work, run_name(band, vctrl)))
            except ValueError as error:
                fail(str(error))

    with open(os.path.join(work, "tuning.csv"), "w") as handle:
        handle.write("band,vctrl_v,freq_mhz\n")
        for (band, vctrl), run in sorted(runs.items()):
            handle.write(f"{band},{vctrl:.3f},{run['freq'] / 1e6:.3f}\n")

    curves = {band: [runs[band, vctrl]["freq"] for vctrl in points] for band in BANDS}
    figures = tuning_figures(curves, points)
    print(f"fmin_mhz = {figures['fmin'] / 1e6:.2f}")
    print(f"fmax_mhz = {figures['fmax'] / 1e6:.2f}")
    print(f"f_bottom_mid_mhz = {figures['f_bottom_mid'] / 1e6:.2f}")
    print(f"f_top_mid_mhz = {figures['f_top_mid'] / 1e6:.2f}")
    for value in figures["overlap_pct"]:
        print(f"overlap_pct = {value:.2f}")
    print(f"band_step_min_pct = {figures['band_step_min_pct']:.2f}")
    print(f"tuning_up_min_pct = {min(figures['tuning_up_pct'].values()):.2f}")
    print(f"tuning_down_min_pct = {min(figures['tuning_down_pct'].values()):.2f}")
    for band in BANDS:
        print(f"kappa_per_v_band{band} = {figures['kappa'][band]:.4f}")
        print(f"f_mid_mhz_band{band} = {figures['f_mid'][band] / 1e6:.2f}")

    # the band the search picks for 800 MHz, and the ring's power where its curve passes 800 MHz
    band_800 = min(BANDS, key=lambda band: abs(figures["f_mid"][band] - F_TYPICAL))
    curve_p = [runs[band_800, vctrl]["current"] * vdd for vctrl in points]
    try:
        power = power_at(F_TYPICAL, curves[band_800], curve_p)
        print(f"ring_power_800_mw = {power * 1e3:.3f}")
    except ValueError as error:
        print(f"note: no ring power at 800 MHz: {error}")
    print(f"# 800 MHz in band {band_800}")
    swings = [(run["x1_swing"], run["x3_swing"]) for run in runs.values()]
    cms = [(run["x1_cm"], run["x3_cm"]) for run in runs.values()]
    print(f"# x1/x3 single-ended swing {min(map(min, swings)):.3f} to {max(map(max, swings)):.3f} V,"
          f" common mode {min(map(min, cms)):.3f} to {max(map(max, cms)):.3f} V"
          " (d2s loads)")

    # mux isolation in that band at mid-compliance
    for name in ("held_high", "held_low", "toggle"):
        stale = os.path.join(work, f"iso_{name}.txt")
        if os.path.exists(stale):
            os.remove(stale)
    for name, toggle in (("ring_isolation", False), ("ring_isolation_toggle", True)):
        iso_path = os.path.join(work, f"{name}.spice")
        with open(iso_path, "w") as handle:
            handle.write(isolation_deck(env, vdd, band_800, toggle))
        run_ngspice(iso_path, os.path.join(work, f"{name}.log"), work)
    try:
        periods, toggle = isolation(work, vdd)
    except ValueError as error:
        fail(str(error))
    print(f"period_shift_pct = {abs(period_shift_pct(periods['held_high'], periods['held_low'])):.4f}")
    print(f"period_shift_toggle_pct = {abs(toggle):.4f}")
    print(f"# isolation in band {band_800} at {VCTRL_MID} V: period {periods['held_high'] * 1e12:.2f} ps"
          f" with the reference input high, {periods['held_low'] * 1e12:.2f} ps low")


if __name__ == "__main__":
    main()
