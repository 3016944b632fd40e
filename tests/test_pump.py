"""The pump on transistors at tt: its current by band, and the trim DAC parked with the pump."""
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CELLS = ROOT / "build" / "cells"
KIT_CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

VDD = 1.8
CODES = {"0": 0, "p31": 31, "m32": -32}

# legs in units: the base and 0.75 unit a band step, so that Icp follows 1/kappa of the ring
BASE_UNITS = 11
BAND_UNITS = 0.75


def pump_currents(workdir, header):
    """Current into VCTRL held at 0.9 V: by trim code with the pump enabled and parked, and UP and
    DN alone in bands 0 and 15."""
    library = workdir / "cells.spice"
    library.write_text("".join((CELLS / f"{cell}.spice").read_text() for cell in ("cp", "bias")))
    cell_ports = blocks.ports(library, "cp")
    levels = {f"b{bit}": 0 for bit in range(4)}
    levels.update(blocks.trim_levels(0))
    levels.update({"cp_en": 1, "los": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1})
    levels.update(blocks.preset_levels(cell_ports, None))
    lines = ["* pump with its trim DAC parked", *header, f".include {KIT_CELLS}", f".include {library}",
             f"vdd vdd 0 {VDD}", "xbias 0 ibn ibp vdd 0 bias"]
    lines += [f"v{name} {name} 0 {VDD if level else 0}" for name, level in levels.items()]
    lines += [blocks.instance("xcp", "cp", cell_ports, blocks.pump_nodes(cell_ports)), "vc vctrl 0 0.9",
              ".control", "set num_threads=1"]
    for enable in (1, 0):
        lines.append(f"alter vcp_en dc = {VDD * enable}")
        for label, code in CODES.items():
            lines += [f"alter v{name} dc = {VDD if level else 0}" for name, level in blocks.trim_levels(code).items()]
            lines += ["op", "let ivc = i(vc)", f"echo current_en{enable}_{label} = $&ivc"]
    lines += ["alter vcp_en dc = 1.8"] + [f"alter v{name} dc = 0" for name in blocks.trim_levels(0)]
    for band in (0, 15):
        lines += [f"alter vb{bit} dc = {VDD * (band >> bit & 1)}" for bit in range(4)]
        for switch, low in (("up", "upb"), ("dn", "dnb")):
            lines += [f"alter v{switch} dc = {VDD}", f"alter v{low} dc = 0", "op", "let ivc = i(vc)",
                      f"echo current_{switch}_b{band} = $&ivc", f"alter v{switch} dc = 0", f"alter v{low} dc = {VDD}"]
    lines += [".endc", ".end", ""]
    deck = workdir / "park.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    currents = {}
    for enable in (1, 0):
        for label in CODES:
            match = re.search(rf"current_en{enable}_{label} = ([-+0-9.eE]+)", result.stdout)
            assert match, f"no current printed for CP_EN {enable}, trim {label}"
            currents[enable, label] = float(match.group(1))
    for switch in ("up", "dn"):
        for band in (0, 15):
            match = re.search(rf"current_{switch}_b{band} = ([-+0-9.eE]+)", result.stdout)
            assert match, f"no current printed for {switch.upper()} in band {band}"
            currents[switch, band] = float(match.group(1))
    return currents


@pytest.fixture(scope="module")
def currents(tmp_path_factory, corner_header):
    if not (CELLS / "cp.spice").exists():
        pytest.fail("build/cells/cp.spice is missing: run make netlist first")
    return pump_currents(tmp_path_factory.mktemp("pump"), corner_header("tt", "nom", 27))


def test_pump_current_follows_the_band_legs(currents):
    wanted = (BASE_UNITS + 15 * BAND_UNITS) / BASE_UNITS
    for switch in ("up", "dn"):
        ratio = currents[switch, 15] / currents[switch, 0]
        assert ratio == pytest.approx(wanted, rel=0.03), (
            f"{switch.upper()} in band 15 is {ratio:.3f} times band 0's, the legs give {wanted:.3f}")


def test_trim_dac_parked_with_the_pump(currents):
    lsb = (currents[1, "p31"] - currents[1, "m32"]) / 63
    assert abs(lsb) > 1e-9, f"the trim DAC moves VCTRL's current by {lsb:.3e} A a code with the pump on"

    # parked, the end codes may move VCTRL's current by leakage only, well under one code
    for label in ("p31", "m32"):
        moved = currents[0, label] - currents[0, "0"]
        assert abs(moved) < 0.25 * abs(lsb), (
            f"trim {label} moves VCTRL's current by {moved:.3e} A with CP_EN low "
            f"({moved / lsb:.2f} LSB of {lsb:.3e} A)")
