# Shared test fixtures
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aeglay import kit  # noqa: E402


def progress(message):
    print(f"  .. {message}", flush=True)


@pytest.fixture(scope="session")
def pair_layout(tmp_path_factory):
    """Draw the npn pair once, with the kit's PCells, into a folder of its own."""
    folder = tmp_path_factory.mktemp("gds")
    # Keep the kit's preprocessed PCell modules apart from other KLayout runs
    scratch = tmp_path_factory.mktemp("klayout_tmp")
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()), TMPDIR=str(scratch))
    progress("drawing npn_pair in KLayout")
    subprocess.run([shutil.which("klayout") or "klayout", "-zz", "-r", str(ROOT / "scripts" / "build_layout.py"),
                    "-rd", "cell=npn_pair", "-rd", f"output={folder}"],
                   check=True, env=environment, cwd=ROOT, timeout=300)
    return folder / "npn_pair.gds", folder / "npn_pair.json"


CELLS = ["npn_pair", "cascode_pair", "follower_clamps", "reference_npn", "bias_npn", "tail_mirror", "bias_mirror",
         "load_strings", "reference_resistor", "timing_cap"]
# Cells drawn for the tile that hold no matched group, so the matching check has nothing of theirs to check
UNMATCHED = ["cascode_resistor", "router_demo"]


@pytest.fixture(scope="session")
def cell_layouts(tmp_path_factory):
    """Draw every primitive cell of the tile once, each in a KLayout run with a TMPDIR of its own."""
    folder = tmp_path_factory.mktemp("cells")
    for name in CELLS + UNMATCHED:
        scratch = tmp_path_factory.mktemp(f"klayout_tmp_{name}")
        environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()), TMPDIR=str(scratch))
        progress(f"drawing {name} in KLayout")
        subprocess.run([shutil.which("klayout") or "klayout", "-zz", "-r", str(ROOT / "scripts" / "build_layout.py"),
                        "-rd", f"cell={name}", "-rd", f"output={folder}"],
                       check=True, env=environment, cwd=ROOT, timeout=300)
    return {name: folder / f"{name}.gds" for name in CELLS + UNMATCHED}


def edit_layout(source, target, edit):
    """Copy a GDS through klayout.db, letting 'edit' change its top cell on the way."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    edit(layout, top)
    layout.write(str(target))
    shutil.copy(Path(source).with_suffix(".json"), Path(target).with_suffix(".json"))
    return Path(target)


def units_by_x(top):
    """Return the npn13G2 instances of the top cell, left to right."""
    instances = [instance for instance in top.each_inst() if instance.cell.name.startswith("npn13G2")]
    return sorted(instances, key=lambda instance: instance.trans.disp.x)
