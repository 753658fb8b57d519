# VSS plane against its hand figure
#
# Extracts the filled tile with and without the VSS plane under C_T (signoff extract) and writes the
# capacitance of E1 and E2 to VSS in each, with the hand figures, to tests/cases/plane_capacitance.csv.
import argparse
import csv
import os
import shutil
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from aeglay import kit  # noqa: E402
from aeglay.checks import matching, plane  # noqa: E402
import net_capacitance  # noqa: E402

CONFIG = """# Written by scripts/plane_capacitance.py
include = "signoff/relaxation_clock.limits.toml"
name = "plane_{case}"
[library]
cells = ["relaxation_clock"]
layout = "{folder}/{case}/{{cell}}.gds"
schematic = "build/netlist/{{cell}}.spice"
[[cell]]
name = "relaxation_clock"
ports = "VDD VSS EN CLK"
"""


def without_plane(source, target):
    """Copy the tile with the plane's Metal4 under C_T taken out, and the Via4 left on nothing."""
    layout, top = matching.load(str(source), "relaxation_clock")
    area = plane.footprint(os.path.splitext(str(source))[0] + ".json", layout, top)
    metal4 = layout.layer(*kit.layer("Metal4"))
    via4 = layout.layer(*kit.layer("Via4"))
    shapes = top.shapes(metal4)
    removed = 0
    for shape in list(shapes.each()):
        if shape.bbox().overlaps(area) and shape.bbox().area() > area.area() // 2:
            shapes.erase(shape)
            removed += 1
    if removed != 1:
        raise SystemExit(f"plane_capacitance: found {removed} plane shapes under C_T, not one")
    left = db.Region(top.begin_shapes_rec(metal4))
    vias = top.shapes(via4)
    for shape in list(vias.each()):
        if not left.interacting(db.Region(shape.bbox())).count():
            vias.erase(shape)
    layout.write(str(target))


def extract(case, folder, gds):
    """Extract one copy with signoff and return its netlist."""
    os.makedirs(os.path.join(folder, case), exist_ok=True)
    shutil.copy(gds, os.path.join(folder, case, "relaxation_clock.gds"))
    config = os.path.join(folder, f"{case}.toml")
    with open(config, "w") as handle:
        handle.write(CONFIG.format(case=case, folder=os.path.relpath(folder, ROOT)))
    output = os.path.join(folder, case, "extracted")
    print(f"plane_capacitance: extracting the tile {case}", flush=True)
    subprocess.run(["signoff", "extract", config, "relaxation_clock", "--to", output], check=True, cwd=ROOT)
    return os.path.join(output, "relaxation_clock.spice")


def main(argv=None):
    parser = argparse.ArgumentParser(description="E1 and E2 to VSS with and without the VSS plane, by hand too.")
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds", "relaxation_clock.gds"))
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "plane"))
    parser.add_argument("--csv", default=os.path.join(ROOT, "tests", "cases", "plane_capacitance.csv"))
    arguments = parser.parse_args(argv)

    # Copies and extractions
    os.makedirs(arguments.folder, exist_ok=True)
    bare = os.path.join(arguments.folder, "without_plane.gds")
    without_plane(arguments.gds, bare)
    netlists = {"with_plane": extract("with_plane", arguments.folder, arguments.gds),
                "without_plane": extract("without_plane", arguments.folder, bare)}
    measured = {case: net_capacitance.summary(path, ["e1", "e2"]) for case, path in netlists.items()}

    # Hand figures from the bottom plates and the kit's rules
    hand = plane.hand_figures(plane.bottom_plates(arguments.gds), plane.magic_rules())
    rows = []
    for net in plane.STACK_NETS:
        name = net.lower()
        row = {"net": net,
               "with_plane_ff": round(measured["with_plane"][name]["ground"] * 1e15, 3),
               "without_plane_ff": round(measured["without_plane"][name]["ground"] * 1e15, 3),
               "hand_plane_ff": round(hand[net]["plane"], 3),
               "hand_substrate_ff": round(hand[net]["substrate"], 3)}
        rows.append(row)
        print(f"plane_capacitance: {net} to VSS {row['with_plane_ff']:.1f} fF with the plane, "
              f"{row['without_plane_ff']:.1f} fF without, {row['with_plane_ff'] - row['without_plane_ff']:.1f} fF "
              f"added against {hand[net]['added']:.1f} fF by hand", flush=True)
    with open(arguments.csv, "w", newline="") as handle:
        handle.write("# Written by scripts/plane_capacitance.py from signoff extract of the filled tile\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"plane_capacitance: wrote {arguments.csv}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
