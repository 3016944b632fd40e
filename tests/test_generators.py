"""The committed schematics are what their generators write."""
import filecmp
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPTS = ["converters.py", "output_path.py", "detector_pump.py", "ring_cells.py", "seldiv_cells.py"]


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    copy = tmp_path_factory.mktemp("regen")
    shutil.copytree(ROOT / "xschem", copy / "xschem")
    for script in SCRIPTS:
        subprocess.run([sys.executable, str(copy / "xschem" / "gen" / script)], cwd=copy, check=True)
    return copy / "xschem"


@pytest.mark.parametrize("path", sorted(p.name for p in (ROOT / "xschem").glob("*.s[cy][hm]")))
def test_committed_file_matches_its_generator(regenerated, path):
    assert filecmp.cmp(ROOT / "xschem" / path, regenerated / path, shallow=False), \
        f"xschem/{path} differs from what its generator writes"


def test_every_cell_has_a_generator():
    written = set()
    for script in SCRIPTS:
        text = (ROOT / "xschem" / "gen" / script).read_text()
        written.update(name for name in (p.stem for p in (ROOT / "xschem").glob("*.sch")) if f'"{name}"' in text)
    cells = {p.stem for p in (ROOT / "xschem").glob("*.sch")}
    assert cells == written
