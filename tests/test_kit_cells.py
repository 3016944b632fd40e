"""The kit's cells as Magic extracts them: the kit's port order, junction areas and wiring."""
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import kit_cells  # noqa: E402

KIT = kit_cells.KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def kit_block(name):
    """The kit's plain netlist of one cell, as (name, block)."""
    lines, inside = [], False
    for line in KIT.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0] == ".ends":
                break
    assert lines, f"{name} is not in the kit's netlist"
    return name, "\n".join(lines)


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    blocks = [kit_block("sky130_fd_sc_hd__dfrtp_1"), ("own", ".subckt own A Y\n.ends own")]
    return dict(kit_cells.swap(blocks, tmp_path_factory.mktemp("kit_cells")))


def test_ports_keep_the_kit_order(swapped):
    kit_header = kit_block("sky130_fd_sc_hd__dfrtp_1")[1].splitlines()[0]
    assert swapped["sky130_fd_sc_hd__dfrtp_1"].splitlines()[1] == kit_header


def test_devices_carry_junction_areas_and_the_cell_its_wiring(swapped):
    lines = swapped["sky130_fd_sc_hd__dfrtp_1"].splitlines()
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 28, f"{len(devices)} devices, the kit's netlist has 28"
    assert all(" ad=" in line and " as=" in line and " pd=" in line for line in devices)
    assert sum(line.startswith("C") for line in lines) > 20, "fewer than 20 wiring capacitors"


def test_other_blocks_stay_as_they_are(swapped):
    assert swapped["own"] == ".subckt own A Y\n.ends own"


def test_a_cell_with_no_layout_fails(tmp_path):
    with pytest.raises(kit_cells.ExtractionError, match="no layout"):
        kit_cells.extracted(["sky130_fd_sc_hd__nokit_1"], {"sky130_fd_sc_hd__nokit_1": ["A"]}, tmp_path)
