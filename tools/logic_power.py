"""The logic's power at typical: thorn_logic synthesised against the typical sky130hd Liberty,
then OpenSTA's power report with REF and DIV running and a stated switching activity."""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80"

# Data inputs toggle once in ten clock periods; OpenSTA carries that through the flops and gates.
INPUT_ACTIVITY = 0.1


class PowerError(RuntimeError):
    """Synthesis or the power report did not give a figure."""


def liberty_path():
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"{LIBERTY}.lib"
    if not path.is_file():
        raise PowerError(f"no Liberty at {path}")
    return path


def div_waveform(n, f_ref):
    """DIV's rising and falling edges in ns within its period: high for counts 8 to N - 2."""
    if not 12 <= n <= 18:
        raise PowerError(f"N = {n} is outside 12 to 18")
    ring_ns = 1e9 / (n * f_ref)
    return n * ring_ns, 8 * ring_ns, min(n - 1, 16) * ring_ns


def synthesise(workdir, liberty):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise PowerError("no RTL in rtl/")
    netlist = workdir / "thorn_logic.v"
    script = "; ".join([
        f"read_slang {' '.join(sources)} --top thorn_logic",
        "synth -top thorn_logic -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr {netlist}",
    ])
    log = workdir / "yosys.log"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], cwd=workdir,
                            capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
    if result.returncode != 0 or not netlist.is_file():
        raise PowerError(f"yosys failed ({result.returncode}): {result.stderr.strip()[-400:]}")
    return netlist, log


def cell_area_um2(log_text):
    match = re.search(r"Chip area for module '\\?thorn_logic':\s*([0-9.]+)", log_text)
    if not match:
        raise PowerError("yosys's log has no chip area for thorn_logic")
    return float(match.group(1))


def parse_power(text):
    """Total power in W from OpenSTA's report_power: internal, switching, leakage and total."""
    if "Power (Watts)" not in text:
        raise PowerError("no power report (no 'Power (Watts)' header)")
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 5 and words[0] in ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total"):
            try:
                rows[words[0]] = [float(word) for word in words[1:5]]
            except ValueError:
                raise PowerError(f"unreadable power row: {line.strip()}") from None
    if "Total" not in rows:
        raise PowerError("the power report has no Total row")
    internal, switching, leakage, total = rows["Total"]
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise PowerError(f"the Total row does not add up: {rows['Total']}")
    groups = sum(values[3] for name, values in rows.items() if name != "Total")
    if groups and abs(groups - total) > 0.02 * total:
        raise PowerError(f"the groups add to {groups:.3e} W, not the Total's {total:.3e} W")
    return total


def power_report(workdir, n, f_ref):
    """Synthesise, run OpenSTA at typical, and return (total W, cell area um2, report text)."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    liberty = liberty_path()
    netlist, log = synthesise(workdir, liberty)
    area = cell_area_um2(log.read_text())
    period, rise, fall = div_waveform(n, f_ref)
    script = workdir / "power.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        "link_design thorn_logic",
        f"create_clock -name REF -period {1e9 / f_ref:.4f} [get_ports ref_clk]",
        f"create_clock -name DIV -period {period:.4f} -waveform {{{rise:.4f} {fall:.4f}}} [get_ports div_clk]",
        f"set_power_activity -input -activity {INPUT_ACTIVITY}",
        "report_power",
        "",
    ]))
    result = subprocess.run(["sta", "-no_splash", "-exit", str(script)], cwd=workdir,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (workdir / "power.rpt").write_text(text)
    if result.returncode != 0:
        raise PowerError(f"OpenSTA failed ({result.returncode}): {text.strip()[-400:]}")
    return parse_power(text), area, text
