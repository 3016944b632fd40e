import pytest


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
