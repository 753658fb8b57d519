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


# The extraction and view packages and the reports draw nothing
SOURCES = sorted(path for path in (ROOT / "aeglay").rglob("*.py")
                 if not {"extract", "views"} & set(path.parts) and path.name != "reports.py") + [
    ROOT / "scripts" / "build_layout.py"]
# Cells that make fills after drawing them
FILLED = ("relaxation_clock",)


def draw(name, folder, tmp_path_factory, timeout=300):
    """Put a cell's GDS and record in a folder: copied from build/gds where make drew them after the
    last change of any layout source, else drawn here in a KLayout run with a TMPDIR of its own, and
    filled as make fills it."""
    built = ROOT / "build" / "gds"
    gds, record = built / f"{name}.gds", built / f"{name}.json"
    newest = max(path.stat().st_mtime for path in SOURCES)
    if gds.is_file() and record.is_file() and min(gds.stat().st_mtime, record.stat().st_mtime) > newest:
        progress(f"taking {name} from build/gds")
        shutil.copy(gds, folder / gds.name)
        shutil.copy(record, folder / record.name)
        return folder / gds.name
    # Keep the kit's preprocessed PCell modules apart from other KLayout runs
    scratch = tmp_path_factory.mktemp(f"klayout_tmp_{name}")
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()), TMPDIR=str(scratch), PDK=kit.KIT)
    klayout = shutil.which("klayout") or "klayout"
    drawn = folder / "drawn" if name in FILLED else folder
    drawn.mkdir(exist_ok=True)
    progress(f"drawing {name} in KLayout")
    subprocess.run([klayout, "-zz", "-r", str(ROOT / "scripts" / "build_layout.py"),
                    "-rd", f"cell={name}", "-rd", f"output={drawn}"],
                   check=True, env=environment, cwd=ROOT, timeout=timeout)
    if name in FILLED:
        # Fill the tile as make does
        progress(f"filling {name} in KLayout")
        subprocess.run([klayout, "-zz", str(drawn / f"{name}.gds"), "-r", str(ROOT / "aeglay" / "layout" / "fill.py"),
                        "-rd", f"output={folder / gds.name}"], check=True, env=environment, cwd=ROOT, timeout=timeout)
        shutil.copy(drawn / record.name, folder / record.name)
    return folder / f"{name}.gds"


@pytest.fixture(scope="session")
def pair_layout(tmp_path_factory):
    """The npn pair, with the kit's PCells, in a folder of its own."""
    folder = tmp_path_factory.mktemp("gds")
    draw("npn_pair", folder, tmp_path_factory)
    return folder / "npn_pair.gds", folder / "npn_pair.json"


CELLS = ["npn_pair", "cascode_pair", "follower_clamps", "reference_npn", "bias_npn", "tail_mirror", "bias_mirror",
         "load_strings", "reference_resistor", "timing_cap"]
# Cells drawn for the tile that hold no matched group, so the matching check has nothing of theirs to check
UNMATCHED = ["tail_sources", "cascode_resistor", "router_demo"]


@pytest.fixture(scope="session")
def cell_layouts(tmp_path_factory):
    """Every primitive cell of the tile, each taken once as draw() finds it."""
    folder = tmp_path_factory.mktemp("cells")
    for name in CELLS + UNMATCHED:
        draw(name, folder, tmp_path_factory)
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
