"""The pump on transistors at ss from CP_EN's rise: equal pulses give equal charge, and VDUM stays
at VCTRL (the pump bench's decks)."""
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CELLS = ROOT / "build" / "cells"
KIT_CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

VDD = 1.71

OFF_LINE_PCT = 2.0
VDUM_MV = 15.0


@pytest.fixture(scope="module")
def printed(tmp_path_factory, corner_header):
    missing = [cell for cell in ("cp", "bias") if not (CELLS / f"{cell}.spice").exists()]
    if missing:
        pytest.fail(f"build/cells lacks {', '.join(missing)}: run make netlist first")
    work = tmp_path_factory.mktemp("pump")
    (work / "header.spice").write_text("\n".join(corner_header("ss", "high", 125)) + "\n")
    (work / "cells.spice").write_text(f".include {KIT_CELLS}\n" + "".join(
        (CELLS / f"{cell}.spice").read_text() for cell in ("cp", "bias")))
    env = dict(os.environ, SIGNOFF_HEADER=str(work / "header.spice"), SIGNOFF_NETLIST=str(work / "cells.spice"),
               SIGNOFF_VDD=str(VDD), SIGNOFF_DIR=str(work))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "pump.py")], env=env, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


@pytest.mark.parametrize("case", ["lag", "lead"])
def test_equal_pulses_give_equal_charge(printed, case):
    name = f"{case}_charge_off_line_pct"
    assert name in printed, f"the pump bench printed no {name}"
    assert printed[name] < OFF_LINE_PCT, (
        f"case {case}: a window's charge lies {printed[name]:.2f}% off the line through the windows")


@pytest.mark.parametrize("case", ["lag", "lead"])
def test_dummy_node_follows_vctrl(printed, case):
    name = f"{case}_vdum_max_mv"
    assert name in printed, f"the pump bench printed no {name}"
    assert printed[name] < VDUM_MV, f"case {case}: VDUM lies {printed[name]:.1f} mV from VCTRL as a window starts"


def test_first_windows_are_counted(printed):
    for case in ("lag", "lead"):
        charges = [printed.get(f"{case}_charge_fc_{k:02d}") for k in range(1, 41)]
        assert None not in charges, f"case {case}: the pump bench printed fewer than 40 windows"
        assert all((charge > 0) == (case == "lag") for charge in charges), f"case {case}: a window's charge has the wrong sign"
