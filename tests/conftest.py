import os
import pathlib

import pytest

COMBINED = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


@pytest.fixture(scope="session")
def corner_header():
    """The kit's model lines for a process corner, its passives (nom, low or high) and a
    temperature, as the sign-off writes a corner's header."""
    def lines(process, passive, temp):
        rescap = "res_typical__cap_typical" if passive == "nom" else f"res_{passive}__cap_{passive}"
        return [
            ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
            ".param process_mc_factor=1", ".param mismatch_factor=1",
            *(f".include {COMBINED / 'continuous' / name}.spice" for name in (
                f"parameters_fet_{process}", f"parameters_res_{passive}", f"parameters_cap_{passive}",
                "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                "models_capacitors")),
            f".include {COMBINED / 'corners' / f'{process}.spice'}",
            f".include {COMBINED / 'corners' / process / 'specialized_cells.spice'}",
            f".include {COMBINED / 'rescap' / f'{rescap}.spice'}",
            f".include {COMBINED / 'rescap' / f'{rescap}__lin.spice'}",
            f".temp {temp}",
        ]
    return lines


@pytest.fixture
def stub_corner(tmp_path):
    """Environment of a bench run at tt on a netlist of the given text, with an empty header."""
    def make(netlist_text):
        header = tmp_path / "header.spice"
        header.write_text("* header\n")
        netlist = tmp_path / "cells.spice"
        netlist.write_text(netlist_text)
        return {"PATH": "/usr/bin:/bin", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path / "run")}
    return make
